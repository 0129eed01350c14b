v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inv.sch   minimum CMOS inverter} -400 -420 0 0 0.4 0.4 {}
T {minimum size, 1:2 for near-equal edges} -100 -200 0 0 0.25 0.25 {}
C {iopin.sym} -380 -340 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -310 0 0 {name=p2 lab=vss}
C {ipin.sym} -380 -280 0 0 {name=p3 lab=a}
C {opin.sym} -380 -250 0 0 {name=p4 lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=y}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l5 lab=y}
C {lab_pin.sym} -20 40 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 70 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 40 0 1 {name=l8 lab=vss}
