v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_array.sch   binary MIM branches of the feedback trim} -400 -520 0 0 0.4 0.4 {}
C {iopin.sym} -380 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -410 0 0 {name=p2 lab=vss}
C {iopin.sym} -380 -380 0 0 {name=p3 lab=top}
C {iopin.sym} -380 -350 0 0 {name=p4 lab=out}
C {iopin.sym} -380 -320 0 0 {name=p5 lab=vref}
C {ipin.sym} -380 -290 0 0 {name=p6 lab=t0}
C {ipin.sym} -380 -260 0 0 {name=p7 lab=t1}
C {ipin.sym} -380 -230 0 0 {name=p8 lab=t2}
C {ipin.sym} -380 -200 0 0 {name=p9 lab=t3}
C {ipin.sym} -380 -170 0 0 {name=p10 lab=t4}
C {ipin.sym} -380 -140 0 0 {name=p11 lab=t5}
T {bit 0, 30 fF} 0 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -160 0 0 {name=C0_0 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -190 0 0 {name=l1 lab=top}
C {lab_pin.sym} 0 -130 0 0 {name=l2 lab=b0}
T {one instance per unit so each draws its own mismatch, c0 on top} 40 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 760 0 0 {name=MSN0 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l3 lab=b0}
C {lab_pin.sym} -20 760 0 0 {name=l4 lab=t0}
C {lab_pin.sym} 20 790 0 1 {name=l5 lab=out}
C {lab_pin.sym} 20 760 0 1 {name=l6 lab=vss}
T {weak near 0.8 V at ss and 1.62 V, widened with the branch for tau below 10 ns} 60 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 140 760 0 0 {name=MSP0 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 730 0 1 {name=l7 lab=b0}
C {lab_pin.sym} 120 760 0 0 {name=l8 lab=t0b}
C {lab_pin.sym} 160 790 0 1 {name=l9 lab=out}
C {lab_pin.sym} 160 760 0 1 {name=l10 lab=vdd}
T {twice the NMOS} 200 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MRN0 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l11 lab=b0}
C {lab_pin.sym} -20 900 0 0 {name=l12 lab=t0b}
C {lab_pin.sym} 20 930 0 1 {name=l13 lab=vref}
C {lab_pin.sym} 20 900 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 140 900 0 0 {name=MRP0 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 870 0 1 {name=l15 lab=b0}
C {lab_pin.sym} 120 900 0 0 {name=l16 lab=t0}
C {lab_pin.sym} 160 930 0 1 {name=l17 lab=vref}
C {lab_pin.sym} 160 900 0 1 {name=l18 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 760 0 0 {name=MIP0 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 730 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 280 760 0 0 {name=l20 lab=t0}
C {lab_pin.sym} 320 790 0 1 {name=l21 lab=t0b}
C {lab_pin.sym} 320 760 0 1 {name=l22 lab=vdd}
T {minimum size, static input} 360 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 880 0 0 {name=MIN0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 850 0 1 {name=l23 lab=t0b}
C {lab_pin.sym} 280 880 0 0 {name=l24 lab=t0}
C {lab_pin.sym} 320 910 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 320 880 0 1 {name=l26 lab=vss}
T {bit 1, 60 fF} 700 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -160 0 0 {name=C1_0 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -190 0 0 {name=l27 lab=top}
C {lab_pin.sym} 700 -130 0 0 {name=l28 lab=b1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -60 0 0 {name=C1_1 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -90 0 0 {name=l29 lab=top}
C {lab_pin.sym} 700 -30 0 0 {name=l30 lab=b1}
C {sky130_fd_pr/nfet_01v8.sym} 700 760 0 0 {name=MSN1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 730 0 1 {name=l31 lab=b1}
C {lab_pin.sym} 680 760 0 0 {name=l32 lab=t1}
C {lab_pin.sym} 720 790 0 1 {name=l33 lab=out}
C {lab_pin.sym} 720 760 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 760 0 0 {name=MSP1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 730 0 1 {name=l35 lab=b1}
C {lab_pin.sym} 820 760 0 0 {name=l36 lab=t1b}
C {lab_pin.sym} 860 790 0 1 {name=l37 lab=out}
C {lab_pin.sym} 860 760 0 1 {name=l38 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 900 0 0 {name=MRN1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 870 0 1 {name=l39 lab=b1}
C {lab_pin.sym} 680 900 0 0 {name=l40 lab=t1b}
C {lab_pin.sym} 720 930 0 1 {name=l41 lab=vref}
C {lab_pin.sym} 720 900 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 900 0 0 {name=MRP1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 870 0 1 {name=l43 lab=b1}
C {lab_pin.sym} 820 900 0 0 {name=l44 lab=t1}
C {lab_pin.sym} 860 930 0 1 {name=l45 lab=vref}
C {lab_pin.sym} 860 900 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 760 0 0 {name=MIP1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 730 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 980 760 0 0 {name=l48 lab=t1}
C {lab_pin.sym} 1020 790 0 1 {name=l49 lab=t1b}
C {lab_pin.sym} 1020 760 0 1 {name=l50 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 880 0 0 {name=MIN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 850 0 1 {name=l51 lab=t1b}
C {lab_pin.sym} 980 880 0 0 {name=l52 lab=t1}
C {lab_pin.sym} 1020 910 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1020 880 0 1 {name=l54 lab=vss}
T {bit 2, 120 fF} 1400 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -160 0 0 {name=C2_0 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -190 0 0 {name=l55 lab=top}
C {lab_pin.sym} 1400 -130 0 0 {name=l56 lab=b2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -60 0 0 {name=C2_1 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -90 0 0 {name=l57 lab=top}
C {lab_pin.sym} 1400 -30 0 0 {name=l58 lab=b2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 40 0 0 {name=C2_2 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 10 0 0 {name=l59 lab=top}
C {lab_pin.sym} 1400 70 0 0 {name=l60 lab=b2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 140 0 0 {name=C2_3 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 110 0 0 {name=l61 lab=top}
C {lab_pin.sym} 1400 170 0 0 {name=l62 lab=b2}
C {sky130_fd_pr/nfet_01v8.sym} 1400 760 0 0 {name=MSN2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 730 0 1 {name=l63 lab=b2}
C {lab_pin.sym} 1380 760 0 0 {name=l64 lab=t2}
C {lab_pin.sym} 1420 790 0 1 {name=l65 lab=out}
C {lab_pin.sym} 1420 760 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1540 760 0 0 {name=MSP2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 730 0 1 {name=l67 lab=b2}
C {lab_pin.sym} 1520 760 0 0 {name=l68 lab=t2b}
C {lab_pin.sym} 1560 790 0 1 {name=l69 lab=out}
C {lab_pin.sym} 1560 760 0 1 {name=l70 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 900 0 0 {name=MRN2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l71 lab=b2}
C {lab_pin.sym} 1380 900 0 0 {name=l72 lab=t2b}
C {lab_pin.sym} 1420 930 0 1 {name=l73 lab=vref}
C {lab_pin.sym} 1420 900 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1540 900 0 0 {name=MRP2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 870 0 1 {name=l75 lab=b2}
C {lab_pin.sym} 1520 900 0 0 {name=l76 lab=t2}
C {lab_pin.sym} 1560 930 0 1 {name=l77 lab=vref}
C {lab_pin.sym} 1560 900 0 1 {name=l78 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 760 0 0 {name=MIP2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 730 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1680 760 0 0 {name=l80 lab=t2}
C {lab_pin.sym} 1720 790 0 1 {name=l81 lab=t2b}
C {lab_pin.sym} 1720 760 0 1 {name=l82 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 880 0 0 {name=MIN2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 850 0 1 {name=l83 lab=t2b}
C {lab_pin.sym} 1680 880 0 0 {name=l84 lab=t2}
C {lab_pin.sym} 1720 910 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1720 880 0 1 {name=l86 lab=vss}
T {bit 3, 240 fF} 2100 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -160 0 0 {name=C3_0 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -190 0 0 {name=l87 lab=top}
C {lab_pin.sym} 2100 -130 0 0 {name=l88 lab=b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -60 0 0 {name=C3_1 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -90 0 0 {name=l89 lab=top}
C {lab_pin.sym} 2100 -30 0 0 {name=l90 lab=b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 40 0 0 {name=C3_2 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 10 0 0 {name=l91 lab=top}
C {lab_pin.sym} 2100 70 0 0 {name=l92 lab=b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 140 0 0 {name=C3_3 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 110 0 0 {name=l93 lab=top}
C {lab_pin.sym} 2100 170 0 0 {name=l94 lab=b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 240 0 0 {name=C3_4 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 210 0 0 {name=l95 lab=top}
C {lab_pin.sym} 2100 270 0 0 {name=l96 lab=b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 340 0 0 {name=C3_5 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 310 0 0 {name=l97 lab=top}
C {lab_pin.sym} 2100 370 0 0 {name=l98 lab=b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 440 0 0 {name=C3_6 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 410 0 0 {name=l99 lab=top}
C {lab_pin.sym} 2100 470 0 0 {name=l100 lab=b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 540 0 0 {name=C3_7 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 510 0 0 {name=l101 lab=top}
C {lab_pin.sym} 2100 570 0 0 {name=l102 lab=b3}
C {sky130_fd_pr/nfet_01v8.sym} 2100 760 0 0 {name=MSN3 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 730 0 1 {name=l103 lab=b3}
C {lab_pin.sym} 2080 760 0 0 {name=l104 lab=t3}
C {lab_pin.sym} 2120 790 0 1 {name=l105 lab=out}
C {lab_pin.sym} 2120 760 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2240 760 0 0 {name=MSP3 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 730 0 1 {name=l107 lab=b3}
C {lab_pin.sym} 2220 760 0 0 {name=l108 lab=t3b}
C {lab_pin.sym} 2260 790 0 1 {name=l109 lab=out}
C {lab_pin.sym} 2260 760 0 1 {name=l110 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 900 0 0 {name=MRN3 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 870 0 1 {name=l111 lab=b3}
C {lab_pin.sym} 2080 900 0 0 {name=l112 lab=t3b}
C {lab_pin.sym} 2120 930 0 1 {name=l113 lab=vref}
C {lab_pin.sym} 2120 900 0 1 {name=l114 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2240 900 0 0 {name=MRP3 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 870 0 1 {name=l115 lab=b3}
C {lab_pin.sym} 2220 900 0 0 {name=l116 lab=t3}
C {lab_pin.sym} 2260 930 0 1 {name=l117 lab=vref}
C {lab_pin.sym} 2260 900 0 1 {name=l118 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 760 0 0 {name=MIP3 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 730 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 2380 760 0 0 {name=l120 lab=t3}
C {lab_pin.sym} 2420 790 0 1 {name=l121 lab=t3b}
C {lab_pin.sym} 2420 760 0 1 {name=l122 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 880 0 0 {name=MIN3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 850 0 1 {name=l123 lab=t3b}
C {lab_pin.sym} 2380 880 0 0 {name=l124 lab=t3}
C {lab_pin.sym} 2420 910 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 2420 880 0 1 {name=l126 lab=vss}
T {bit 4, 480 fF} 2800 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -160 0 0 {name=C4_0 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -190 0 0 {name=l127 lab=top}
C {lab_pin.sym} 2800 -130 0 0 {name=l128 lab=b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -60 0 0 {name=C4_1 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -90 0 0 {name=l129 lab=top}
C {lab_pin.sym} 2800 -30 0 0 {name=l130 lab=b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 40 0 0 {name=C4_2 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 10 0 0 {name=l131 lab=top}
C {lab_pin.sym} 2800 70 0 0 {name=l132 lab=b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 140 0 0 {name=C4_3 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 110 0 0 {name=l133 lab=top}
C {lab_pin.sym} 2800 170 0 0 {name=l134 lab=b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 240 0 0 {name=C4_4 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 210 0 0 {name=l135 lab=top}
C {lab_pin.sym} 2800 270 0 0 {name=l136 lab=b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 340 0 0 {name=C4_5 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 310 0 0 {name=l137 lab=top}
C {lab_pin.sym} 2800 370 0 0 {name=l138 lab=b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 440 0 0 {name=C4_6 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 410 0 0 {name=l139 lab=top}
C {lab_pin.sym} 2800 470 0 0 {name=l140 lab=b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 540 0 0 {name=C4_7 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 510 0 0 {name=l141 lab=top}
C {lab_pin.sym} 2800 570 0 0 {name=l142 lab=b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 -160 0 0 {name=C4_8 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2880 -190 0 0 {name=l143 lab=top}
C {lab_pin.sym} 2880 -130 0 0 {name=l144 lab=b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 -60 0 0 {name=C4_9 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2880 -90 0 0 {name=l145 lab=top}
C {lab_pin.sym} 2880 -30 0 0 {name=l146 lab=b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 40 0 0 {name=C4_10 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2880 10 0 0 {name=l147 lab=top}
C {lab_pin.sym} 2880 70 0 0 {name=l148 lab=b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 140 0 0 {name=C4_11 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2880 110 0 0 {name=l149 lab=top}
C {lab_pin.sym} 2880 170 0 0 {name=l150 lab=b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 240 0 0 {name=C4_12 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2880 210 0 0 {name=l151 lab=top}
C {lab_pin.sym} 2880 270 0 0 {name=l152 lab=b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 340 0 0 {name=C4_13 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2880 310 0 0 {name=l153 lab=top}
C {lab_pin.sym} 2880 370 0 0 {name=l154 lab=b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 440 0 0 {name=C4_14 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2880 410 0 0 {name=l155 lab=top}
C {lab_pin.sym} 2880 470 0 0 {name=l156 lab=b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 540 0 0 {name=C4_15 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2880 510 0 0 {name=l157 lab=top}
C {lab_pin.sym} 2880 570 0 0 {name=l158 lab=b4}
C {sky130_fd_pr/nfet_01v8.sym} 2800 760 0 0 {name=MSN4 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 730 0 1 {name=l159 lab=b4}
C {lab_pin.sym} 2780 760 0 0 {name=l160 lab=t4}
C {lab_pin.sym} 2820 790 0 1 {name=l161 lab=out}
C {lab_pin.sym} 2820 760 0 1 {name=l162 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2940 760 0 0 {name=MSP4 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 730 0 1 {name=l163 lab=b4}
C {lab_pin.sym} 2920 760 0 0 {name=l164 lab=t4b}
C {lab_pin.sym} 2960 790 0 1 {name=l165 lab=out}
C {lab_pin.sym} 2960 760 0 1 {name=l166 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 900 0 0 {name=MRN4 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 870 0 1 {name=l167 lab=b4}
C {lab_pin.sym} 2780 900 0 0 {name=l168 lab=t4b}
C {lab_pin.sym} 2820 930 0 1 {name=l169 lab=vref}
C {lab_pin.sym} 2820 900 0 1 {name=l170 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2940 900 0 0 {name=MRP4 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 870 0 1 {name=l171 lab=b4}
C {lab_pin.sym} 2920 900 0 0 {name=l172 lab=t4}
C {lab_pin.sym} 2960 930 0 1 {name=l173 lab=vref}
C {lab_pin.sym} 2960 900 0 1 {name=l174 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3100 760 0 0 {name=MIP4 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 730 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 3080 760 0 0 {name=l176 lab=t4}
C {lab_pin.sym} 3120 790 0 1 {name=l177 lab=t4b}
C {lab_pin.sym} 3120 760 0 1 {name=l178 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3100 880 0 0 {name=MIN4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 850 0 1 {name=l179 lab=t4b}
C {lab_pin.sym} 3080 880 0 0 {name=l180 lab=t4}
C {lab_pin.sym} 3120 910 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 3120 880 0 1 {name=l182 lab=vss}
T {bit 5, 960 fF} 3500 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 -160 0 0 {name=C5_0 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 -190 0 0 {name=l183 lab=top}
C {lab_pin.sym} 3500 -130 0 0 {name=l184 lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 -60 0 0 {name=C5_1 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 -90 0 0 {name=l185 lab=top}
C {lab_pin.sym} 3500 -30 0 0 {name=l186 lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 40 0 0 {name=C5_2 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 10 0 0 {name=l187 lab=top}
C {lab_pin.sym} 3500 70 0 0 {name=l188 lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 140 0 0 {name=C5_3 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 110 0 0 {name=l189 lab=top}
C {lab_pin.sym} 3500 170 0 0 {name=l190 lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 240 0 0 {name=C5_4 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 210 0 0 {name=l191 lab=top}
C {lab_pin.sym} 3500 270 0 0 {name=l192 lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 340 0 0 {name=C5_5 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 310 0 0 {name=l193 lab=top}
C {lab_pin.sym} 3500 370 0 0 {name=l194 lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 440 0 0 {name=C5_6 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 410 0 0 {name=l195 lab=top}
C {lab_pin.sym} 3500 470 0 0 {name=l196 lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 540 0 0 {name=C5_7 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 510 0 0 {name=l197 lab=top}
C {lab_pin.sym} 3500 570 0 0 {name=l198 lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3580 -160 0 0 {name=C5_8 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 3580 -190 0 0 {name=l199 lab=top}
C {lab_pin.sym} 3580 -130 0 0 {name=l200 lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3580 -60 0 0 {name=C5_9 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 3580 -90 0 0 {name=l201 lab=top}
C {lab_pin.sym} 3580 -30 0 0 {name=l202 lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3580 40 0 0 {name=C5_10 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 3580 10 0 0 {name=l203 lab=top}
C {lab_pin.sym} 3580 70 0 0 {name=l204 lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3580 140 0 0 {name=C5_11 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 3580 110 0 0 {name=l205 lab=top}
C {lab_pin.sym} 3580 170 0 0 {name=l206 lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3580 240 0 0 {name=C5_12 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 3580 210 0 0 {name=l207 lab=top}
C {lab_pin.sym} 3580 270 0 0 {name=l208 lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3580 340 0 0 {name=C5_13 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 3580 310 0 0 {name=l209 lab=top}
C {lab_pin.sym} 3580 370 0 0 {name=l210 lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3580 440 0 0 {name=C5_14 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 3580 410 0 0 {name=l211 lab=top}
C {lab_pin.sym} 3580 470 0 0 {name=l212 lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3580 540 0 0 {name=C5_15 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 3580 510 0 0 {name=l213 lab=top}
C {lab_pin.sym} 3580 570 0 0 {name=l214 lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3660 -160 0 0 {name=C5_16 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 3660 -190 0 0 {name=l215 lab=top}
C {lab_pin.sym} 3660 -130 0 0 {name=l216 lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3660 -60 0 0 {name=C5_17 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 3660 -90 0 0 {name=l217 lab=top}
C {lab_pin.sym} 3660 -30 0 0 {name=l218 lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3660 40 0 0 {name=C5_18 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 3660 10 0 0 {name=l219 lab=top}
C {lab_pin.sym} 3660 70 0 0 {name=l220 lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3660 140 0 0 {name=C5_19 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 3660 110 0 0 {name=l221 lab=top}
C {lab_pin.sym} 3660 170 0 0 {name=l222 lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3660 240 0 0 {name=C5_20 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 3660 210 0 0 {name=l223 lab=top}
C {lab_pin.sym} 3660 270 0 0 {name=l224 lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3660 340 0 0 {name=C5_21 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 3660 310 0 0 {name=l225 lab=top}
C {lab_pin.sym} 3660 370 0 0 {name=l226 lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3660 440 0 0 {name=C5_22 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 3660 410 0 0 {name=l227 lab=top}
C {lab_pin.sym} 3660 470 0 0 {name=l228 lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3660 540 0 0 {name=C5_23 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 3660 510 0 0 {name=l229 lab=top}
C {lab_pin.sym} 3660 570 0 0 {name=l230 lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3740 -160 0 0 {name=C5_24 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 3740 -190 0 0 {name=l231 lab=top}
C {lab_pin.sym} 3740 -130 0 0 {name=l232 lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3740 -60 0 0 {name=C5_25 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 3740 -90 0 0 {name=l233 lab=top}
C {lab_pin.sym} 3740 -30 0 0 {name=l234 lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3740 40 0 0 {name=C5_26 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 3740 10 0 0 {name=l235 lab=top}
C {lab_pin.sym} 3740 70 0 0 {name=l236 lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3740 140 0 0 {name=C5_27 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 3740 110 0 0 {name=l237 lab=top}
C {lab_pin.sym} 3740 170 0 0 {name=l238 lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3740 240 0 0 {name=C5_28 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 3740 210 0 0 {name=l239 lab=top}
C {lab_pin.sym} 3740 270 0 0 {name=l240 lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3740 340 0 0 {name=C5_29 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 3740 310 0 0 {name=l241 lab=top}
C {lab_pin.sym} 3740 370 0 0 {name=l242 lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3740 440 0 0 {name=C5_30 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 3740 410 0 0 {name=l243 lab=top}
C {lab_pin.sym} 3740 470 0 0 {name=l244 lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3740 540 0 0 {name=C5_31 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 3740 510 0 0 {name=l245 lab=top}
C {lab_pin.sym} 3740 570 0 0 {name=l246 lab=b5}
C {sky130_fd_pr/nfet_01v8.sym} 3500 760 0 0 {name=MSN5 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 730 0 1 {name=l247 lab=b5}
C {lab_pin.sym} 3480 760 0 0 {name=l248 lab=t5}
C {lab_pin.sym} 3520 790 0 1 {name=l249 lab=out}
C {lab_pin.sym} 3520 760 0 1 {name=l250 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3640 760 0 0 {name=MSP5 W=16 L=0.15 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3660 730 0 1 {name=l251 lab=b5}
C {lab_pin.sym} 3620 760 0 0 {name=l252 lab=t5b}
C {lab_pin.sym} 3660 790 0 1 {name=l253 lab=out}
C {lab_pin.sym} 3660 760 0 1 {name=l254 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3500 900 0 0 {name=MRN5 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 870 0 1 {name=l255 lab=b5}
C {lab_pin.sym} 3480 900 0 0 {name=l256 lab=t5b}
C {lab_pin.sym} 3520 930 0 1 {name=l257 lab=vref}
C {lab_pin.sym} 3520 900 0 1 {name=l258 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3640 900 0 0 {name=MRP5 W=16 L=0.15 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3660 870 0 1 {name=l259 lab=b5}
C {lab_pin.sym} 3620 900 0 0 {name=l260 lab=t5}
C {lab_pin.sym} 3660 930 0 1 {name=l261 lab=vref}
C {lab_pin.sym} 3660 900 0 1 {name=l262 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3800 760 0 0 {name=MIP5 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 730 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 3780 760 0 0 {name=l264 lab=t5}
C {lab_pin.sym} 3820 790 0 1 {name=l265 lab=t5b}
C {lab_pin.sym} 3820 760 0 1 {name=l266 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3800 880 0 0 {name=MIN5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 850 0 1 {name=l267 lab=t5b}
C {lab_pin.sym} 3780 880 0 0 {name=l268 lab=t5}
C {lab_pin.sym} 3820 910 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 3820 880 0 1 {name=l270 lab=vss}
T {as MSN0, returns the plate to vref} 60 890 0 0 0.2 0.2 {}
T {twice the NMOS} 200 890 0 0 0.2 0.2 {}
T {minimum size} 360 870 0 0 0.2 0.2 {}
T {1 um holds tau below 10 ns up to 120 fF} 760 750 0 0 0.2 0.2 {}
T {twice the NMOS} 900 750 0 0 0.2 0.2 {}
T {as MSN1, returns the plate to vref} 760 890 0 0 0.2 0.2 {}
T {twice the NMOS} 900 890 0 0 0.2 0.2 {}
T {minimum size, static input} 1060 750 0 0 0.2 0.2 {}
T {minimum size} 1060 870 0 0 0.2 0.2 {}
T {30 fF unit, 3.72 um square, one instance each} 740 -170 0 0 0.2 0.2 {}
T {1 um holds tau below 10 ns up to 120 fF} 1460 750 0 0 0.2 0.2 {}
T {twice the NMOS} 1600 750 0 0 0.2 0.2 {}
T {as MSN2, returns the plate to vref} 1460 890 0 0 0.2 0.2 {}
T {twice the NMOS} 1600 890 0 0 0.2 0.2 {}
T {minimum size, static input} 1760 750 0 0 0.2 0.2 {}
T {minimum size} 1760 870 0 0 0.2 0.2 {}
T {30 fF unit, 3.72 um square, one instance each} 1440 -170 0 0 0.2 0.2 {}
T {doubled with the branch, 240 fF} 2160 750 0 0 0.2 0.2 {}
T {twice the NMOS} 2300 750 0 0 0.2 0.2 {}
T {as MSN3, returns the plate to vref} 2160 890 0 0 0.2 0.2 {}
T {twice the NMOS} 2300 890 0 0 0.2 0.2 {}
T {minimum size, static input} 2460 750 0 0 0.2 0.2 {}
T {minimum size} 2460 870 0 0 0.2 0.2 {}
T {30 fF unit, 3.72 um square, one instance each} 2140 -170 0 0 0.2 0.2 {}
T {doubled with the branch, 480 fF} 2860 750 0 0 0.2 0.2 {}
T {twice the NMOS} 3000 750 0 0 0.2 0.2 {}
T {as MSN4, returns the plate to vref} 2860 890 0 0 0.2 0.2 {}
T {twice the NMOS} 3000 890 0 0 0.2 0.2 {}
T {minimum size, static input} 3160 750 0 0 0.2 0.2 {}
T {minimum size} 3160 870 0 0 0.2 0.2 {}
T {30 fF unit, 3.72 um square, one instance each} 2840 -170 0 0 0.2 0.2 {}
T {doubled with the branch, 960 fF} 3560 750 0 0 0.2 0.2 {}
T {twice the NMOS} 3700 750 0 0 0.2 0.2 {}
T {as MSN5, returns the plate to vref} 3560 890 0 0 0.2 0.2 {}
T {twice the NMOS} 3700 890 0 0 0.2 0.2 {}
T {minimum size, static input} 3860 750 0 0 0.2 0.2 {}
T {minimum size} 3860 870 0 0 0.2 0.2 {}
T {30 fF unit, 3.72 um square, one instance each} 3540 -170 0 0 0.2 0.2 {}
