v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nonoverlap.sch   two nonoverlapping phases gated by pd} -400 -520 0 0 0.4 0.4 {}
C {iopin.sym} -380 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -410 0 0 {name=p2 lab=vss}
C {ipin.sym} -380 -380 0 0 {name=p3 lab=clk}
C {ipin.sym} -380 -350 0 0 {name=p4 lab=pd}
C {opin.sym} -380 -320 0 0 {name=p5 lab=ph1}
C {opin.sym} -380 -290 0 0 {name=p6 lab=ph1b}
C {opin.sym} -380 -260 0 0 {name=p7 lab=ph2}
C {opin.sym} -380 -230 0 0 {name=p8 lab=ph2b}
T {clock gate, g rests low in power-down so nothing behind it toggles} -200 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -140 0 0 {name=MGP1 W=1 L=0.25 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -170 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -220 -140 0 0 {name=l2 lab=pd}
C {lab_pin.sym} -180 -110 0 1 {name=l3 lab=gm}
C {lab_pin.sym} -180 -140 0 1 {name=l4 lab=vdd}
T {long L in every gate for leakage at ff and 70 C} -140 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -20 0 0 {name=MGP2 W=1 L=0.25 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -50 0 1 {name=l5 lab=gm}
C {lab_pin.sym} -220 -20 0 0 {name=l6 lab=clk}
C {lab_pin.sym} -180 10 0 1 {name=l7 lab=g}
C {lab_pin.sym} -180 -20 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -60 -20 0 0 {name=MGN1 W=0.42 L=0.25 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 -50 0 1 {name=l9 lab=g}
C {lab_pin.sym} -80 -20 0 0 {name=l10 lab=clk}
C {lab_pin.sym} -40 10 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -40 -20 0 1 {name=l12 lab=vss}
T {minimum width} 0 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 -20 0 0 {name=MGN2 W=0.42 L=0.25 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 -50 0 1 {name=l13 lab=g}
C {lab_pin.sym} 60 -20 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 100 10 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 100 -20 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 220 -140 0 0 {name=MGP3 W=0.84 L=0.25 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -170 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 200 -140 0 0 {name=l18 lab=g}
C {lab_pin.sym} 240 -110 0 1 {name=l19 lab=gi}
C {lab_pin.sym} 240 -140 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 220 -20 0 0 {name=MGN3 W=0.42 L=0.25 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -50 0 1 {name=l21 lab=gi}
C {lab_pin.sym} 200 -20 0 0 {name=l22 lab=g}
C {lab_pin.sym} 240 10 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 240 -20 0 1 {name=l24 lab=vss}
T {ph1 gate, pd forces the NOR low because gating clk alone can leave a phase high} -200 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 160 0 0 {name=MN1P1 W=1.26 L=0.25 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 130 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -220 160 0 0 {name=l26 lab=pd}
C {lab_pin.sym} -180 190 0 1 {name=l27 lab=a1}
C {lab_pin.sym} -180 160 0 1 {name=l28 lab=vdd}
T {three in series, wide for the rising edge} -140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 280 0 0 {name=MN1P2 W=1.26 L=0.25 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 250 0 1 {name=l29 lab=a1}
C {lab_pin.sym} -220 280 0 0 {name=l30 lab=ph2}
C {lab_pin.sym} -180 310 0 1 {name=l31 lab=c1}
C {lab_pin.sym} -180 280 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 400 0 0 {name=MN1P3 W=1.26 L=0.25 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 370 0 1 {name=l33 lab=c1}
C {lab_pin.sym} -220 400 0 0 {name=l34 lab=g}
C {lab_pin.sym} -180 430 0 1 {name=l35 lab=n1}
C {lab_pin.sym} -180 400 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -60 520 0 0 {name=MN1N1 W=0.42 L=0.25 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 490 0 1 {name=l37 lab=n1}
C {lab_pin.sym} -80 520 0 0 {name=l38 lab=g}
C {lab_pin.sym} -40 550 0 1 {name=l39 lab=vss}
C {lab_pin.sym} -40 520 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 80 520 0 0 {name=MN1N2 W=0.42 L=0.25 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 490 0 1 {name=l41 lab=n1}
C {lab_pin.sym} 60 520 0 0 {name=l42 lab=ph2}
C {lab_pin.sym} 100 550 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 100 520 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 520 0 0 {name=MN1N3 W=0.42 L=0.25 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 490 0 1 {name=l45 lab=n1}
C {lab_pin.sym} 200 520 0 0 {name=l46 lab=pd}
C {lab_pin.sym} 240 550 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 240 520 0 1 {name=l48 lab=vss}
T {ph1 delay, 20 ns gap at tt} 400 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 160 0 0 {name=MD1P1 W=0.84 L=6 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 380 160 0 0 {name=l50 lab=n1}
C {lab_pin.sym} 420 190 0 1 {name=l51 lab=d11}
C {lab_pin.sym} 420 160 0 1 {name=l52 lab=vdd}
T {long L, slow edge into the MOS load} 460 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 280 0 0 {name=MD1N1 W=0.42 L=6 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 250 0 1 {name=l53 lab=d11}
C {lab_pin.sym} 380 280 0 0 {name=l54 lab=n1}
C {lab_pin.sym} 420 310 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 420 280 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 280 0 0 {name=ML11 W=1.5 L=2 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 250 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 520 280 0 0 {name=l58 lab=d11}
C {lab_pin.sym} 560 310 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 560 280 0 1 {name=l60 lab=vss}
T {25 fF of gate} 600 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 160 0 0 {name=MD1P2 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 130 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 660 160 0 0 {name=l62 lab=d11}
C {lab_pin.sym} 700 190 0 1 {name=l63 lab=d12}
C {lab_pin.sym} 700 160 0 1 {name=l64 lab=vdd}
T {squares the slow edge with little crowbar current} 740 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 280 0 0 {name=MD1N2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 250 0 1 {name=l65 lab=d12}
C {lab_pin.sym} 660 280 0 0 {name=l66 lab=d11}
C {lab_pin.sym} 700 310 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 700 280 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 820 160 0 0 {name=MD1P3 W=0.84 L=6 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 130 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 800 160 0 0 {name=l70 lab=d12}
C {lab_pin.sym} 840 190 0 1 {name=l71 lab=d13}
C {lab_pin.sym} 840 160 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 820 280 0 0 {name=MD1N3 W=0.42 L=6 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 250 0 1 {name=l73 lab=d13}
C {lab_pin.sym} 800 280 0 0 {name=l74 lab=d12}
C {lab_pin.sym} 840 310 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 840 280 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 280 0 0 {name=ML13 W=1.5 L=2 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 250 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 940 280 0 0 {name=l78 lab=d13}
C {lab_pin.sym} 980 310 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 980 280 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 160 0 0 {name=MD1P4 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 130 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1080 160 0 0 {name=l82 lab=d13}
C {lab_pin.sym} 1120 190 0 1 {name=l83 lab=d14}
C {lab_pin.sym} 1120 160 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 280 0 0 {name=MD1N4 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 250 0 1 {name=l85 lab=d14}
C {lab_pin.sym} 1080 280 0 0 {name=l86 lab=d13}
C {lab_pin.sym} 1120 310 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1120 280 0 1 {name=l88 lab=vss}
T {ph1 drivers} 1300 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 160 0 0 {name=MO1P1 W=1 L=0.25 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 130 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1280 160 0 0 {name=l90 lab=d14}
C {lab_pin.sym} 1320 190 0 1 {name=l91 lab=ph1b}
C {lab_pin.sym} 1320 160 0 1 {name=l92 lab=vdd}
T {1.3 ns edges into 50 fF} 1360 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 280 0 0 {name=MO1N1 W=0.5 L=0.25 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 250 0 1 {name=l93 lab=ph1b}
C {lab_pin.sym} 1280 280 0 0 {name=l94 lab=d14}
C {lab_pin.sym} 1320 310 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1320 280 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 160 0 0 {name=MO1P2 W=1 L=0.25 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 130 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1420 160 0 0 {name=l98 lab=ph1b}
C {lab_pin.sym} 1460 190 0 1 {name=l99 lab=ph1}
C {lab_pin.sym} 1460 160 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 280 0 0 {name=MO1N2 W=0.5 L=0.25 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 250 0 1 {name=l101 lab=ph1}
C {lab_pin.sym} 1420 280 0 0 {name=l102 lab=ph1b}
C {lab_pin.sym} 1460 310 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1460 280 0 1 {name=l104 lab=vss}
T {ph2 gate, pd forces the NOR low because gating clk alone can leave a phase high} -200 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 760 0 0 {name=MN2P1 W=1.26 L=0.25 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 730 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} -220 760 0 0 {name=l106 lab=pd}
C {lab_pin.sym} -180 790 0 1 {name=l107 lab=a2}
C {lab_pin.sym} -180 760 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 880 0 0 {name=MN2P2 W=1.26 L=0.25 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 850 0 1 {name=l109 lab=a2}
C {lab_pin.sym} -220 880 0 0 {name=l110 lab=ph1}
C {lab_pin.sym} -180 910 0 1 {name=l111 lab=c2}
C {lab_pin.sym} -180 880 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 1000 0 0 {name=MN2P3 W=1.26 L=0.25 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 970 0 1 {name=l113 lab=c2}
C {lab_pin.sym} -220 1000 0 0 {name=l114 lab=gi}
C {lab_pin.sym} -180 1030 0 1 {name=l115 lab=n2}
C {lab_pin.sym} -180 1000 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -60 1120 0 0 {name=MN2N1 W=0.42 L=0.25 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 1090 0 1 {name=l117 lab=n2}
C {lab_pin.sym} -80 1120 0 0 {name=l118 lab=gi}
C {lab_pin.sym} -40 1150 0 1 {name=l119 lab=vss}
C {lab_pin.sym} -40 1120 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 80 1120 0 0 {name=MN2N2 W=0.42 L=0.25 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 1090 0 1 {name=l121 lab=n2}
C {lab_pin.sym} 60 1120 0 0 {name=l122 lab=ph1}
C {lab_pin.sym} 100 1150 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 100 1120 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 1120 0 0 {name=MN2N3 W=0.42 L=0.25 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1090 0 1 {name=l125 lab=n2}
C {lab_pin.sym} 200 1120 0 0 {name=l126 lab=pd}
C {lab_pin.sym} 240 1150 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 240 1120 0 1 {name=l128 lab=vss}
T {ph2 delay, 20 ns gap at tt} 400 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 760 0 0 {name=MD2P1 W=0.84 L=6 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 730 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 380 760 0 0 {name=l130 lab=n2}
C {lab_pin.sym} 420 790 0 1 {name=l131 lab=d21}
C {lab_pin.sym} 420 760 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 880 0 0 {name=MD2N1 W=0.42 L=6 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 850 0 1 {name=l133 lab=d21}
C {lab_pin.sym} 380 880 0 0 {name=l134 lab=n2}
C {lab_pin.sym} 420 910 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 420 880 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 880 0 0 {name=ML21 W=1.5 L=2 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 850 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 520 880 0 0 {name=l138 lab=d21}
C {lab_pin.sym} 560 910 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 560 880 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 760 0 0 {name=MD2P2 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 730 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 660 760 0 0 {name=l142 lab=d21}
C {lab_pin.sym} 700 790 0 1 {name=l143 lab=d22}
C {lab_pin.sym} 700 760 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 680 880 0 0 {name=MD2N2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 850 0 1 {name=l145 lab=d22}
C {lab_pin.sym} 660 880 0 0 {name=l146 lab=d21}
C {lab_pin.sym} 700 910 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 700 880 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 820 760 0 0 {name=MD2P3 W=0.84 L=6 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 730 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 800 760 0 0 {name=l150 lab=d22}
C {lab_pin.sym} 840 790 0 1 {name=l151 lab=d23}
C {lab_pin.sym} 840 760 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 820 880 0 0 {name=MD2N3 W=0.42 L=6 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 850 0 1 {name=l153 lab=d23}
C {lab_pin.sym} 800 880 0 0 {name=l154 lab=d22}
C {lab_pin.sym} 840 910 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 840 880 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 880 0 0 {name=ML23 W=1.5 L=2 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 850 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 940 880 0 0 {name=l158 lab=d23}
C {lab_pin.sym} 980 910 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 980 880 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 760 0 0 {name=MD2P4 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 730 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1080 760 0 0 {name=l162 lab=d23}
C {lab_pin.sym} 1120 790 0 1 {name=l163 lab=d24}
C {lab_pin.sym} 1120 760 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 880 0 0 {name=MD2N4 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 850 0 1 {name=l165 lab=d24}
C {lab_pin.sym} 1080 880 0 0 {name=l166 lab=d23}
C {lab_pin.sym} 1120 910 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1120 880 0 1 {name=l168 lab=vss}
T {ph2 drivers} 1300 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 760 0 0 {name=MO2P1 W=1 L=0.25 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 730 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 1280 760 0 0 {name=l170 lab=d24}
C {lab_pin.sym} 1320 790 0 1 {name=l171 lab=ph2b}
C {lab_pin.sym} 1320 760 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 880 0 0 {name=MO2N1 W=0.5 L=0.25 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 850 0 1 {name=l173 lab=ph2b}
C {lab_pin.sym} 1280 880 0 0 {name=l174 lab=d24}
C {lab_pin.sym} 1320 910 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1320 880 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 760 0 0 {name=MO2P2 W=1 L=0.25 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 730 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 1420 760 0 0 {name=l178 lab=ph2b}
C {lab_pin.sym} 1460 790 0 1 {name=l179 lab=ph2}
C {lab_pin.sym} 1460 760 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 880 0 0 {name=MO2N2 W=0.5 L=0.25 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 850 0 1 {name=l181 lab=ph2}
C {lab_pin.sym} 1420 880 0 0 {name=l182 lab=ph2b}
C {lab_pin.sym} 1460 910 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1460 880 0 1 {name=l184 lab=vss}
T {estimated wire loads} -200 1400 0 0 0.25 0.25 {}
C {parax_cap.sym} -200 1480 0 0 {name=CW0 gnd=0 value=1f m=1}
C {lab_pin.sym} -200 1470 0 0 {name=l185 lab=g}
C {parax_cap.sym} -120 1480 0 0 {name=CW1 gnd=0 value=1f m=1}
C {lab_pin.sym} -120 1470 0 0 {name=l186 lab=gi}
C {parax_cap.sym} -40 1480 0 0 {name=CW2 gnd=0 value=0.3f m=1}
C {lab_pin.sym} -40 1470 0 0 {name=l187 lab=gm}
C {parax_cap.sym} 40 1480 0 0 {name=CW3 gnd=0 value=1f m=1}
C {lab_pin.sym} 40 1470 0 0 {name=l188 lab=n1}
C {parax_cap.sym} 120 1480 0 0 {name=CW4 gnd=0 value=1f m=1}
C {lab_pin.sym} 120 1470 0 0 {name=l189 lab=n2}
C {parax_cap.sym} 200 1480 0 0 {name=CW5 gnd=0 value=1f m=1}
C {lab_pin.sym} 200 1470 0 0 {name=l190 lab=d11}
C {parax_cap.sym} 280 1480 0 0 {name=CW6 gnd=0 value=1f m=1}
C {lab_pin.sym} 280 1470 0 0 {name=l191 lab=d21}
C {parax_cap.sym} 360 1480 0 0 {name=CW7 gnd=0 value=1f m=1}
C {lab_pin.sym} 360 1470 0 0 {name=l192 lab=d12}
C {parax_cap.sym} 440 1480 0 0 {name=CW8 gnd=0 value=1f m=1}
C {lab_pin.sym} 440 1470 0 0 {name=l193 lab=d22}
C {parax_cap.sym} 520 1480 0 0 {name=CW9 gnd=0 value=1f m=1}
C {lab_pin.sym} 520 1470 0 0 {name=l194 lab=d13}
C {parax_cap.sym} 600 1480 0 0 {name=CW10 gnd=0 value=1f m=1}
C {lab_pin.sym} 600 1470 0 0 {name=l195 lab=d23}
C {parax_cap.sym} 680 1480 0 0 {name=CW11 gnd=0 value=1f m=1}
C {lab_pin.sym} 680 1470 0 0 {name=l196 lab=d14}
C {parax_cap.sym} 760 1480 0 0 {name=CW12 gnd=0 value=1f m=1}
C {lab_pin.sym} 760 1470 0 0 {name=l197 lab=d24}
C {parax_cap.sym} 840 1480 0 0 {name=CW13 gnd=0 value=2f m=1}
C {lab_pin.sym} 840 1470 0 0 {name=l198 lab=ph1}
C {parax_cap.sym} 920 1480 0 0 {name=CW14 gnd=0 value=2f m=1}
C {lab_pin.sym} 920 1470 0 0 {name=l199 lab=ph2}
C {parax_cap.sym} 1000 1480 0 0 {name=CW15 gnd=0 value=2f m=1}
C {lab_pin.sym} 1000 1470 0 0 {name=l200 lab=ph1b}
C {parax_cap.sym} 1080 1480 0 0 {name=CW16 gnd=0 value=2f m=1}
C {lab_pin.sym} 1080 1470 0 0 {name=l201 lab=ph2b}
