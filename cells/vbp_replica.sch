v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vbp_replica.sch   low-impedance copy of vbp for the hold plates} -400 -420 0 0 0.4 0.4 {}
C {iopin.sym} -380 -340 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -310 0 0 {name=p2 lab=vss}
C {ipin.sym} -380 -280 0 0 {name=p3 lab=vbp}
C {ipin.sym} -380 -250 0 0 {name=p4 lab=nbias}
C {opin.sym} -380 -220 0 0 {name=p5 lab=vbq}
T {unity-gain five-transistor OTA} -200 -240 0 0 0.25 0.25 {}
T {The hold plates land here for one tick before they go back to vbp, so this node takes the 1.6 pC kick and vbp sees only its offset} -200 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 40 0 0 {name=M1 W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l1 lab=d}
C {lab_pin.sym} -20 40 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 70 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 40 0 1 {name=l4 lab=vss}
T {wide low-Vt pair in weak inversion for gm, and headroom at 1.07 V in at ss, 1.62 V, 0 C} 60 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 40 0 0 {name=M2 W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 10 0 1 {name=l5 lab=vbq}
C {lab_pin.sym} 180 40 0 0 {name=l6 lab=vbq}
C {lab_pin.sym} 220 70 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 220 40 0 1 {name=l8 lab=vss}
T {same as M1} 260 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=M3 W=10 L=4 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=d}
C {lab_pin.sym} 20 -70 0 1 {name=l11 lab=d}
C {lab_pin.sym} 20 -100 0 1 {name=l12 lab=vdd}
T {low Vt as in the follower (MR1 size), because a standard pfet needs 1.17 V of gate at ss, 1.62 V, 0 C and leaves M1 in triode} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=M4 W=10 L=4 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 180 -100 0 0 {name=l14 lab=d}
C {lab_pin.sym} 220 -70 0 1 {name=l15 lab=vbq}
C {lab_pin.sym} 220 -100 0 1 {name=l16 lab=vdd}
T {same as M3} 260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=MT W=16 L=1 nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l17 lab=tail}
C {lab_pin.sym} -20 180 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 20 210 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 180 0 1 {name=l20 lab=vss}
T {eight fingers of the 1 uA nbias unit, so the 1.6 pC slews back in 0.2 us. nbias falls to vss in power-down} 60 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 40 0 0 {name=CQ model=cap_mim_m3_1 W=44.57 L=44.57 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 10 0 0 {name=l21 lab=vbq}
C {lab_pin.sym} 400 70 0 0 {name=l22 lab=vss}
T {4 pF halves the first jump, so the pair leaves its linear range only briefly} 440 30 0 0 0.2 0.2 {}
T {estimated wire loads} -200 300 0 0 0.25 0.25 {}
C {parax_cap.sym} -200 380 0 0 {name=C1 gnd=0 value=2f m=1}
C {lab_pin.sym} -200 370 0 0 {name=l23 lab=d}
C {parax_cap.sym} -100 380 0 0 {name=C2 gnd=0 value=3f m=1}
C {lab_pin.sym} -100 370 0 0 {name=l24 lab=tail}
C {parax_cap.sym} 0 380 0 0 {name=C3 gnd=0 value=5f m=1}
C {lab_pin.sym} 0 370 0 0 {name=l25 lab=vbq}
