v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgate_ci.sch   transmission gate with half-size dummies} -400 -420 0 0 0.4 0.4 {}
T {low-Vt pair: a standard pair is nearly off from 0.8 V to 1.1 V at ss, 1.62 V, 0 C.} -140 -260 0 0 0.25 0.25 {}
T {1:2 keeps it below 12 kOhm from 0.3 V to 1.3 V there. The pfet is at its minimum L of 0.35.} -140 -240 0 0 0.25 0.25 {}
T {dummies: half width and same L, drain and source shorted, driven by the complement,} 220 -300 0 0 0.25 0.25 {}
T {so each absorbs half the channel charge that its switch releases on either side} 220 -280 0 0 0.25 0.25 {}
T {enable inverter: drives about 8 fF of gate on each phase} -140 80 0 0 0.25 0.25 {}
C {iopin.sym} -380 -340 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -310 0 0 {name=p2 lab=vss}
C {iopin.sym} -380 -280 0 0 {name=p3 lab=a}
C {iopin.sym} -380 -250 0 0 {name=p4 lab=b}
C {ipin.sym} -380 -220 0 0 {name=p5 lab=en}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -160 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 -160 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -130 0 1 {name=l3 lab=b}
C {lab_pin.sym} 20 -160 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -20 0 0 {name=M2 W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l5 lab=b}
C {lab_pin.sym} -20 -20 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 20 10 0 1 {name=l7 lab=a}
C {lab_pin.sym} 20 -20 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -160 0 0 {name=M3 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -190 0 1 {name=l9 lab=a}
C {lab_pin.sym} 240 -160 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 280 -130 0 1 {name=l11 lab=a}
C {lab_pin.sym} 280 -160 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -160 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -190 0 1 {name=l13 lab=b}
C {lab_pin.sym} 440 -160 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 480 -130 0 1 {name=l15 lab=b}
C {lab_pin.sym} 480 -160 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -20 0 0 {name=M5 W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -50 0 1 {name=l17 lab=a}
C {lab_pin.sym} 240 -20 0 0 {name=l18 lab=en}
C {lab_pin.sym} 280 10 0 1 {name=l19 lab=a}
C {lab_pin.sym} 280 -20 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -20 0 0 {name=M6 W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -50 0 1 {name=l21 lab=b}
C {lab_pin.sym} 440 -20 0 0 {name=l22 lab=en}
C {lab_pin.sym} 480 10 0 1 {name=l23 lab=b}
C {lab_pin.sym} 480 -20 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 160 0 0 {name=l26 lab=en}
C {lab_pin.sym} 20 190 0 1 {name=l27 lab=enb}
C {lab_pin.sym} 20 160 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l29 lab=enb}
C {lab_pin.sym} -20 300 0 0 {name=l30 lab=en}
C {lab_pin.sym} 20 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l32 lab=vss}
