v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch   constant-gm bias with start-up and references} -400 -420 0 0 0.4 0.4 {}
T {beta-multiplier core, 1 uA a branch} -200 -220 0 0 0.25 0.25 {}
T {MN1 and MP4 are the consumers' own unit devices, so nbias and pbias copy 1 uA directly. K = 4 from four repeated units, R1 (55.6 kOhm) sets 1 uA at tt} -200 -200 0 0 0.25 0.25 {}
T {start-up} -200 280 0 0 0.25 0.25 {}
T {x is precharged to vdd in power-down and follows vdd through CS1 on a supply ramp. MS1 pulls pbias down until nbias turns MS3 on and empties x, after which the branch carries no current} -200 300 0 0 0.25 0.25 {}
T {power-down, every bias gate to its rail} 800 -220 0 0 0.25 0.25 {}
T {Two unit NMOS diodes at 1 uA hold node dn near 0.6 V. The wide low-Vt MT lifts node r to about 1.05 V} 800 260 0 0 0.25 0.25 {}
T {vbp follower} 1200 260 0 0 0.25 0.25 {}
T {MR1 runs at twice the current density of MF1 to MF4, so vbp sits about 25 mV below node r. All are long for low flicker, and each sits in its own well. The follower sinks strongly but sources only the 2 uA of RO} 1200 280 0 0 0.25 0.25 {}
T {8 pF decoupling keeps a 1.6 pC hold-plate kick near 0.13 V} 1800 260 0 0 0.25 0.25 {}
T {estimated wire loads} -200 700 0 0 0.25 0.25 {}
C {iopin.sym} -380 -340 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -310 0 0 {name=p2 lab=vss}
C {ipin.sym} -380 -280 0 0 {name=p3 lab=pd}
C {opin.sym} -380 -250 0 0 {name=p4 lab=nbias}
C {opin.sym} -380 -220 0 0 {name=p5 lab=pbias}
C {opin.sym} -380 -160 0 0 {name=p7 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP3 W=5 L=1 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=nbias}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MP4 W=5 L=1 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -100 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 220 -70 0 1 {name=l7 lab=pbias}
C {lab_pin.sym} 220 -100 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MN1 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l9 lab=nbias}
C {lab_pin.sym} -20 40 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 20 70 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 40 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=MN2 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 10 0 1 {name=l13 lab=pbias}
C {lab_pin.sym} 180 40 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 220 70 0 1 {name=l15 lab=rs}
C {lab_pin.sym} 220 40 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 40 0 0 {name=MN3 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 10 0 1 {name=l17 lab=pbias}
C {lab_pin.sym} 300 40 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 340 70 0 1 {name=l19 lab=rs}
C {lab_pin.sym} 340 40 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 40 0 0 {name=MN4 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 10 0 1 {name=l21 lab=pbias}
C {lab_pin.sym} 420 40 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 460 70 0 1 {name=l23 lab=rs}
C {lab_pin.sym} 460 40 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 40 0 0 {name=MN5 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 10 0 1 {name=l25 lab=pbias}
C {lab_pin.sym} 540 40 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 580 70 0 1 {name=l27 lab=rs}
C {lab_pin.sym} 580 40 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 180 0 0 {name=R1 W=1 L=170.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 150 0 0 {name=l29 lab=rs}
C {lab_pin.sym} 200 210 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 180 180 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MS1 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l32 lab=pbias}
C {lab_pin.sym} -20 400 0 0 {name=l33 lab=x}
C {lab_pin.sym} 20 430 0 1 {name=l34 lab=sx}
C {lab_pin.sym} 20 400 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 540 0 0 {name=MS2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l36 lab=sx}
C {lab_pin.sym} -20 540 0 0 {name=l37 lab=pdb}
C {lab_pin.sym} 20 570 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 20 540 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MS3 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l40 lab=x}
C {lab_pin.sym} 180 400 0 0 {name=l41 lab=nbias}
C {lab_pin.sym} 220 430 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MS4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l45 lab=pdb}
C {lab_pin.sym} 420 430 0 1 {name=l46 lab=x}
C {lab_pin.sym} 420 400 0 1 {name=l47 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=CS1 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 600 430 0 0 {name=l49 lab=x}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MD1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 780 -100 0 0 {name=l51 lab=pd}
C {lab_pin.sym} 820 -70 0 1 {name=l52 lab=pdb}
C {lab_pin.sym} 820 -100 0 1 {name=l53 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 40 0 0 {name=MD2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 10 0 1 {name=l54 lab=pdb}
C {lab_pin.sym} 780 40 0 0 {name=l55 lab=pd}
C {lab_pin.sym} 820 70 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 820 40 0 1 {name=l57 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 40 0 0 {name=MD3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 10 0 1 {name=l58 lab=nbias}
C {lab_pin.sym} 980 40 0 0 {name=l59 lab=pd}
C {lab_pin.sym} 1020 70 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1020 40 0 1 {name=l61 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MD4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 980 -100 0 0 {name=l63 lab=pdb}
C {lab_pin.sym} 1020 -70 0 1 {name=l64 lab=pbias}
C {lab_pin.sym} 1020 -100 0 1 {name=l65 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MB1 W=5 L=1 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l67 lab=pbias}
C {lab_pin.sym} 820 430 0 1 {name=l68 lab=r}
C {lab_pin.sym} 820 400 0 1 {name=l69 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MB2 W=5 L=1 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 980 400 0 0 {name=l71 lab=pbias}
C {lab_pin.sym} 1020 430 0 1 {name=l72 lab=r}
C {lab_pin.sym} 1020 400 0 1 {name=l73 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 540 0 0 {name=MT W=40.0 L=1 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 510 0 1 {name=l74 lab=r}
C {lab_pin.sym} 780 540 0 0 {name=l75 lab=r}
C {lab_pin.sym} 820 570 0 1 {name=l76 lab=dn}
C {lab_pin.sym} 820 540 0 1 {name=l77 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 680 0 0 {name=MA1 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 650 0 1 {name=l78 lab=dn}
C {lab_pin.sym} 780 680 0 0 {name=l79 lab=dn}
C {lab_pin.sym} 820 710 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 820 680 0 1 {name=l81 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 680 0 0 {name=MA2 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 650 0 1 {name=l82 lab=dn}
C {lab_pin.sym} 980 680 0 0 {name=l83 lab=dn}
C {lab_pin.sym} 1020 710 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 1020 680 0 1 {name=l85 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=MR1 W=10 L=4 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l86 lab=r}
C {lab_pin.sym} 1180 400 0 0 {name=l87 lab=vg}
C {lab_pin.sym} 1220 430 0 1 {name=l88 lab=vg}
C {lab_pin.sym} 1220 400 0 1 {name=l89 lab=r}
C {sky130_fd_pr/nfet_01v8.sym} 1200 540 0 0 {name=MK W=16 L=4 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 510 0 1 {name=l94 lab=vg}
C {lab_pin.sym} 1180 540 0 0 {name=l95 lab=nbias}
C {lab_pin.sym} 1220 570 0 1 {name=l96 lab=sk}
C {lab_pin.sym} 1220 540 0 1 {name=l97 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 540 0 0 {name=MF1 W=10 L=4 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 510 0 1 {name=l106 lab=vbp}
C {lab_pin.sym} 1380 540 0 0 {name=l107 lab=vgf}
C {lab_pin.sym} 1420 570 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 1420 540 0 1 {name=l109 lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 540 0 0 {name=MF2 W=10 L=4 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 510 0 1 {name=l110 lab=vbp}
C {lab_pin.sym} 1580 540 0 0 {name=l111 lab=vgf}
C {lab_pin.sym} 1620 570 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 1620 540 0 1 {name=l113 lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 680 0 0 {name=MF3 W=10 L=4 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 650 0 1 {name=l114 lab=vbp}
C {lab_pin.sym} 1380 680 0 0 {name=l115 lab=vgf}
C {lab_pin.sym} 1420 710 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 1420 680 0 1 {name=l117 lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 680 0 0 {name=MF4 W=10 L=4 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 650 0 1 {name=l118 lab=vbp}
C {lab_pin.sym} 1580 680 0 0 {name=l119 lab=vgf}
C {lab_pin.sym} 1620 710 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 1620 680 0 1 {name=l121 lab=vbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 400 0 0 {name=CD1 model=cap_mim_m3_1 W=44.57 L=44.57 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 0 {name=l122 lab=vbp}
C {lab_pin.sym} 1800 430 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 400 0 0 {name=CD2 model=cap_mim_m3_1 W=44.57 L=44.57 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 370 0 0 {name=l124 lab=vbp}
C {lab_pin.sym} 1900 430 0 0 {name=l125 lab=vss}
C {parax_cap.sym} -200 780 0 0 {name=C1 gnd=0 value=10f m=1}
C {lab_pin.sym} -200 770 0 0 {name=l126 lab=nbias}
C {parax_cap.sym} -100 780 0 0 {name=C2 gnd=0 value=10f m=1}
C {lab_pin.sym} -100 770 0 0 {name=l127 lab=pbias}
C {parax_cap.sym} 0 780 0 0 {name=C3 gnd=0 value=1f m=1}
C {lab_pin.sym} 0 770 0 0 {name=l128 lab=x}
C {parax_cap.sym} 100 780 0 0 {name=C4 gnd=0 value=1f m=1}
C {lab_pin.sym} 100 770 0 0 {name=l129 lab=pdb}
C {parax_cap.sym} 200 780 0 0 {name=C5 gnd=0 value=2f m=1}
C {lab_pin.sym} 200 770 0 0 {name=l130 lab=rs}
C {parax_cap.sym} 300 780 0 0 {name=C6 gnd=0 value=1f m=1}
C {lab_pin.sym} 300 770 0 0 {name=l131 lab=r}
C {parax_cap.sym} 400 780 0 0 {name=C7 gnd=0 value=1f m=1}
C {lab_pin.sym} 400 770 0 0 {name=l132 lab=vg}
C {parax_cap.sym} 500 780 0 0 {name=C8 gnd=0 value=1f m=1}
C {lab_pin.sym} 500 770 0 0 {name=l133 lab=dn}
C {parax_cap.sym} 600 780 0 0 {name=C9 gnd=0 value=5f m=1}
C {lab_pin.sym} 600 770 0 0 {name=l134 lab=vbp}
T {vg low-pass} 2100 260 0 0 0.25 0.25 {}
T {RF1 to RF4 (about 25 MOhm) and CF (5 pF) put the corner near 1 kHz, where the V1 - V0 kernel still suppresses flicker} 2100 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2100 400 0 0 {name=RF1 W=0.35 L=6500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 370 0 0 {name=l201 lab=vg}
C {lab_pin.sym} 2100 430 0 0 {name=l202 lab=f1}
C {lab_pin.sym} 2080 400 0 0 {name=l203 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 400 0 0 {name=RF2 W=0.35 L=6500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 370 0 0 {name=l204 lab=f1}
C {lab_pin.sym} 2200 430 0 0 {name=l205 lab=f2}
C {lab_pin.sym} 2180 400 0 0 {name=l206 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2300 400 0 0 {name=RF3 W=0.35 L=6500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 370 0 0 {name=l207 lab=f2}
C {lab_pin.sym} 2300 430 0 0 {name=l208 lab=f3}
C {lab_pin.sym} 2280 400 0 0 {name=l209 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 400 0 0 {name=RF4 W=0.35 L=6500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 370 0 0 {name=l210 lab=f3}
C {lab_pin.sym} 2400 430 0 0 {name=l211 lab=vgf}
C {lab_pin.sym} 2380 400 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 400 0 0 {name=CF model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 370 0 0 {name=l213 lab=vgf}
C {lab_pin.sym} 2500 430 0 0 {name=l214 lab=vss}
T {MX1 to MX4 short every segment of the low-pass until the wake-up timer runs out, so CF and the resistors' own capacitance charge at the speed of vg. Minimum size keeps their charge on CF near 30 uV. MZ empties vg and vgf in power-down} 2100 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 540 0 0 {name=MX1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 510 0 1 {name=l301 lab=vg}
C {lab_pin.sym} 2080 540 0 0 {name=l302 lab=fast}
C {lab_pin.sym} 2120 570 0 1 {name=l303 lab=f1}
C {lab_pin.sym} 2120 540 0 1 {name=l304 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 540 0 0 {name=MX2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 510 0 1 {name=l305 lab=f1}
C {lab_pin.sym} 2180 540 0 0 {name=l306 lab=fast}
C {lab_pin.sym} 2220 570 0 1 {name=l307 lab=f2}
C {lab_pin.sym} 2220 540 0 1 {name=l308 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 540 0 0 {name=MX3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 510 0 1 {name=l309 lab=f2}
C {lab_pin.sym} 2280 540 0 0 {name=l310 lab=fast}
C {lab_pin.sym} 2320 570 0 1 {name=l311 lab=f3}
C {lab_pin.sym} 2320 540 0 1 {name=l312 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 540 0 0 {name=MX4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 510 0 1 {name=l313 lab=f3}
C {lab_pin.sym} 2380 540 0 0 {name=l314 lab=fast}
C {lab_pin.sym} 2420 570 0 1 {name=l315 lab=vgf}
C {lab_pin.sym} 2420 540 0 1 {name=l316 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 540 0 0 {name=MZ W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 510 0 1 {name=l219 lab=vg}
C {lab_pin.sym} 2480 540 0 0 {name=l220 lab=pd}
C {lab_pin.sym} 2520 570 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 2520 540 0 1 {name=l222 lab=vss}
T {follower load and MK degeneration} 2100 610 0 0 0.25 0.25 {}
T {RO (about 360 kOhm) sources the follower current without the flicker of a mirror from pbias. MO opens it in power-down. RK (65 kOhm) degenerates the long MK, which cuts both its own flicker and the share of MN1 that it mirrors} 2100 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 720 0 0 {name=MO W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 690 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 2080 720 0 0 {name=l224 lab=pd}
C {lab_pin.sym} 2120 750 0 1 {name=l225 lab=vo}
C {lab_pin.sym} 2120 720 0 1 {name=l226 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2300 720 0 0 {name=RO W=1 L=1100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 690 0 0 {name=l227 lab=vo}
C {lab_pin.sym} 2300 750 0 0 {name=l228 lab=vbp}
C {lab_pin.sym} 2280 720 0 0 {name=l229 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 720 0 0 {name=RK W=1 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 690 0 0 {name=l230 lab=sk}
C {lab_pin.sym} 2500 750 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 2480 720 0 0 {name=l232 lab=vss}
T {wake-up timer} 2100 860 0 0 0.25 0.25 {}
T {w is held at vdd in power-down and follows vdd through CW on a supply ramp. After enable the unit MW2 (1 uA) discharges CW (8 pF) and ends the bypass about 7 us later. Both scale with the bias current, as the charging of CF does. Long MI1 and MI2 limit the crossover current while w falls} 2100 880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1000 0 0 {name=MW1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 2080 1000 0 0 {name=l234 lab=pdb}
C {lab_pin.sym} 2120 1030 0 1 {name=l235 lab=w}
C {lab_pin.sym} 2120 1000 0 1 {name=l236 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 1000 0 0 {name=CW model=cap_mim_m3_1 W=63 L=63 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 970 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 2300 1030 0 0 {name=l238 lab=w}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1000 0 0 {name=MW2 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 970 0 1 {name=l239 lab=w}
C {lab_pin.sym} 2480 1000 0 0 {name=l240 lab=nbias}
C {lab_pin.sym} 2520 1030 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 2520 1000 0 1 {name=l242 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1140 0 0 {name=MI1 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1110 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 2080 1140 0 0 {name=l244 lab=w}
C {lab_pin.sym} 2120 1170 0 1 {name=l245 lab=wb}
C {lab_pin.sym} 2120 1140 0 1 {name=l246 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1280 0 0 {name=MI2 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1250 0 1 {name=l247 lab=wb}
C {lab_pin.sym} 2080 1280 0 0 {name=l248 lab=w}
C {lab_pin.sym} 2120 1310 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 2120 1280 0 1 {name=l250 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1140 0 0 {name=MI3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1110 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 2280 1140 0 0 {name=l252 lab=wb}
C {lab_pin.sym} 2320 1170 0 1 {name=l253 lab=fast}
C {lab_pin.sym} 2320 1140 0 1 {name=l254 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1280 0 0 {name=MI4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1250 0 1 {name=l255 lab=fast}
C {lab_pin.sym} 2280 1280 0 0 {name=l256 lab=wb}
C {lab_pin.sym} 2320 1310 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 2320 1280 0 1 {name=l258 lab=vss}
C {parax_cap.sym} 700 780 0 0 {name=C10 gnd=0 value=2f m=1}
C {lab_pin.sym} 700 770 0 0 {name=l260 lab=vgf}
C {parax_cap.sym} 800 780 0 0 {name=C11 gnd=0 value=1f m=1}
C {lab_pin.sym} 800 770 0 0 {name=l262 lab=sk}
C {parax_cap.sym} 900 780 0 0 {name=C12 gnd=0 value=1f m=1}
C {lab_pin.sym} 900 770 0 0 {name=l264 lab=vo}
C {parax_cap.sym} 1000 780 0 0 {name=C13 gnd=0 value=1f m=1}
C {lab_pin.sym} 1000 770 0 0 {name=l266 lab=w}
C {parax_cap.sym} 1100 780 0 0 {name=C14 gnd=0 value=1f m=1}
C {lab_pin.sym} 1100 770 0 0 {name=l268 lab=wb}
C {parax_cap.sym} 1200 780 0 0 {name=C15 gnd=0 value=1f m=1}
C {lab_pin.sym} 1200 770 0 0 {name=l270 lab=fast}
