v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgate.sch   transmission gate with own enable inverter} -320 -320 0 0 0.4 0.4 {}
T {low-Vt pair, 1:2 as in tgate_ci, below 12 kOhm from 0.3 V to 1.3 V at ss, 1.62 V, 0 C.} -80 -220 0 0 0.25 0.25 {}
T {pre must charge 4 pF to vref within one tick, which a standard pair misses there.} -80 -200 0 0 0.25 0.25 {}
T {enable inverter: minimum size, drives about 6 fF of gate} 220 -200 0 0 0.25 0.25 {}
C {iopin.sym} -300 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -230 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -200 0 0 {name=p3 lab=a}
C {iopin.sym} -300 -170 0 0 {name=p4 lab=b}
C {ipin.sym} -300 -140 0 0 {name=p5 lab=en}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=b}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 40 0 0 {name=M2 W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=a}
C {lab_pin.sym} -20 40 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 20 10 0 1 {name=l7 lab=b}
C {lab_pin.sym} 20 40 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=en}
C {lab_pin.sym} 320 -70 0 1 {name=l11 lab=enb}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 40 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 10 0 1 {name=l13 lab=enb}
C {lab_pin.sym} 280 40 0 0 {name=l14 lab=en}
C {lab_pin.sym} 320 70 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 40 0 1 {name=l16 lab=vss}
