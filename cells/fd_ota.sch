v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fd_ota.sch   fully differential folded-cascode OTA} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -380 -620 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -590 0 0 {name=p2 lab=vss}
C {ipin.sym} -380 -560 0 0 {name=p3 lab=inp}
C {ipin.sym} -380 -530 0 0 {name=p4 lab=inn}
C {opin.sym} -380 -500 0 0 {name=p5 lab=outp}
C {opin.sym} -380 -470 0 0 {name=p6 lab=outn}
C {ipin.sym} -380 -440 0 0 {name=p7 lab=cmc}
C {opin.sym} -380 -410 0 0 {name=p8 lab=cmref}
C {ipin.sym} -380 -380 0 0 {name=p9 lab=nbias}
C {ipin.sym} -380 -350 0 0 {name=p10 lab=pbias}
T {input pair: low Vt, 4 uA each, W=20 L=2 for offset} 0 -700 0 0 0.25 0.25 {}
T {(pair sigma 1 mV; the L=1 mirrors add the rest)} 0 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 -600 0 0 {name=M1 W=20 L=2 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 -630 0 1 {name=l1 lab=f1}
C {lab_pin.sym} 20 -600 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 60 -570 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 60 -600 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 -600 0 0 {name=M2 W=20 L=2 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 -630 0 1 {name=l5 lab=f2}
C {lab_pin.sym} 220 -600 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 260 -570 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 260 -600 0 1 {name=l8 lab=vss}
T {tail: 8 units of nbias (8 uA)} 0 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 -440 0 0 {name=M3 W=16 L=1 nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 -470 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 120 -440 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 160 -410 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 160 -440 0 1 {name=l12 lab=vss}
T {folding sources: 6 units of pbias (6 uA each)} 500 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -600 0 0 {name=M4 W=30 L=1 nf=6 mult=1 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 -630 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 520 -600 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 560 -570 0 1 {name=l15 lab=f1}
C {lab_pin.sym} 560 -600 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 740 -600 0 0 {name=M5 W=30 L=1 nf=6 mult=1 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 -630 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 720 -600 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 760 -570 0 1 {name=l19 lab=f2}
C {lab_pin.sym} 760 -600 0 1 {name=l20 lab=vdd}
T {PMOS cascodes: 2 uA, short L for a high fold pole} 500 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -440 0 0 {name=M6 W=5 L=0.5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 -470 0 1 {name=l21 lab=f1}
C {lab_pin.sym} 520 -440 0 0 {name=l22 lab=vcp}
C {lab_pin.sym} 560 -410 0 1 {name=l23 lab=outn}
C {lab_pin.sym} 560 -440 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 740 -440 0 0 {name=M7 W=5 L=0.5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 -470 0 1 {name=l25 lab=f2}
C {lab_pin.sym} 720 -440 0 0 {name=l26 lab=vcp}
C {lab_pin.sym} 760 -410 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 760 -440 0 1 {name=l28 lab=vdd}
T {NMOS cascodes: wide, keep the sinks 0.2 V above vss} 500 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -280 0 0 {name=M8 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 -310 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 520 -280 0 0 {name=l30 lab=vcn}
C {lab_pin.sym} 560 -250 0 1 {name=l31 lab=n1}
C {lab_pin.sym} 560 -280 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 -280 0 0 {name=M9 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 -310 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 720 -280 0 0 {name=l34 lab=vcn}
C {lab_pin.sym} 760 -250 0 1 {name=l35 lab=n2}
C {lab_pin.sym} 760 -280 0 1 {name=l36 lab=vss}
T {sinks: 2 units, gate from the CMFB (2 uA each)} 500 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -120 0 0 {name=M10 W=4 L=1 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 -150 0 1 {name=l37 lab=n1}
C {lab_pin.sym} 520 -120 0 0 {name=l38 lab=cmc}
C {lab_pin.sym} 560 -90 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 560 -120 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 -120 0 0 {name=M11 W=4 L=1 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 -150 0 1 {name=l41 lab=n2}
C {lab_pin.sym} 720 -120 0 0 {name=l42 lab=cmc}
C {lab_pin.sym} 760 -90 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 760 -120 0 1 {name=l44 lab=vss}
T {cascode gates: 1 uA into narrow long diodes} 1000 -700 0 0 0.25 0.25 {}
T {(vcp near vdd - 1.3 V, vcn near 0.95 V)} 1000 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -600 0 0 {name=M12 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -630 0 1 {name=l45 lab=vcp}
C {lab_pin.sym} 1020 -600 0 0 {name=l46 lab=nbias}
C {lab_pin.sym} 1060 -570 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1060 -600 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -600 0 0 {name=M13 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -630 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1220 -600 0 0 {name=l50 lab=vcp}
C {lab_pin.sym} 1260 -570 0 1 {name=l51 lab=vcp}
C {lab_pin.sym} 1260 -600 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -440 0 0 {name=M14 W=5 L=1 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -470 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1020 -440 0 0 {name=l54 lab=pbias}
C {lab_pin.sym} 1060 -410 0 1 {name=l55 lab=vcn}
C {lab_pin.sym} 1060 -440 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -440 0 0 {name=M15 W=0.5 L=8 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -470 0 1 {name=l57 lab=vcn}
C {lab_pin.sym} 1220 -440 0 0 {name=l58 lab=vcn}
C {lab_pin.sym} 1260 -410 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1260 -440 0 1 {name=l60 lab=vss}
T {half-scale replica of one side: its diode gives the sink} 1500 -700 0 0 0.25 0.25 {}
T {gate for outputs at vcm (the CMFB reference)} 1500 -680 0 0 0.25 0.25 {}
T {inputs split across inp and inn so the tail follows the input common mode} 1500 -660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -580 0 0 {name=M16 W=15 L=1 nf=3 mult=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 -610 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1520 -580 0 0 {name=l62 lab=pbias}
C {lab_pin.sym} 1560 -550 0 1 {name=l63 lab=fr}
C {lab_pin.sym} 1560 -580 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -580 0 0 {name=M17 W=2.5 L=0.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 -610 0 1 {name=l65 lab=fr}
C {lab_pin.sym} 1720 -580 0 0 {name=l66 lab=vcp}
C {lab_pin.sym} 1760 -550 0 1 {name=l67 lab=cmref}
C {lab_pin.sym} 1760 -580 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1540 -420 0 0 {name=M18 W=5 L=2 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1560 -450 0 1 {name=l69 lab=fr}
C {lab_pin.sym} 1520 -420 0 0 {name=l70 lab=inp}
C {lab_pin.sym} 1560 -390 0 1 {name=l71 lab=tr}
C {lab_pin.sym} 1560 -420 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 -420 0 0 {name=M19 W=5 L=2 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1760 -450 0 1 {name=l73 lab=fr}
C {lab_pin.sym} 1720 -420 0 0 {name=l74 lab=inn}
C {lab_pin.sym} 1760 -390 0 1 {name=l75 lab=tr}
C {lab_pin.sym} 1760 -420 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -260 0 0 {name=M20 W=4 L=1 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 -290 0 1 {name=l77 lab=tr}
C {lab_pin.sym} 1520 -260 0 0 {name=l78 lab=nbias}
C {lab_pin.sym} 1560 -230 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1560 -260 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -260 0 0 {name=M21 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 -290 0 1 {name=l81 lab=cmref}
C {lab_pin.sym} 1720 -260 0 0 {name=l82 lab=cmref}
C {lab_pin.sym} 1760 -230 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1760 -260 0 1 {name=l84 lab=vss}
T {own load: 4 pF MIM per output, bottom plate to vss} 1000 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -180 0 0 {name=C1 model=cap_mim_m3_1 W=44.57 L=44.57 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 -210 0 0 {name=l85 lab=outp}
C {lab_pin.sym} 1040 -150 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -180 0 0 {name=C2 model=cap_mim_m3_1 W=44.57 L=44.57 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 -210 0 0 {name=l87 lab=outn}
C {lab_pin.sym} 1240 -150 0 0 {name=l88 lab=vss}
T {estimated wire loads} 0 -40 0 0 0.25 0.25 {}
C {parax_cap.sym} 20 60 0 0 {name=Cw1 gnd=0 value=2f m=1}
C {lab_pin.sym} 20 50 0 0 {name=l89 lab=inp}
C {parax_cap.sym} 120 60 0 0 {name=Cw2 gnd=0 value=2f m=1}
C {lab_pin.sym} 120 50 0 0 {name=l90 lab=inn}
C {parax_cap.sym} 220 60 0 0 {name=Cw3 gnd=0 value=2f m=1}
C {lab_pin.sym} 220 50 0 0 {name=l91 lab=f1}
C {parax_cap.sym} 320 60 0 0 {name=Cw4 gnd=0 value=2f m=1}
C {lab_pin.sym} 320 50 0 0 {name=l92 lab=f2}
C {parax_cap.sym} 420 60 0 0 {name=Cw5 gnd=0 value=5f m=1}
C {lab_pin.sym} 420 50 0 0 {name=l93 lab=outp}
C {parax_cap.sym} 520 60 0 0 {name=Cw6 gnd=0 value=5f m=1}
C {lab_pin.sym} 520 50 0 0 {name=l94 lab=outn}
C {parax_cap.sym} 620 60 0 0 {name=Cw7 gnd=0 value=3f m=1}
C {lab_pin.sym} 620 50 0 0 {name=l95 lab=cmc}
C {parax_cap.sym} 720 60 0 0 {name=Cw8 gnd=0 value=2f m=1}
C {lab_pin.sym} 720 50 0 0 {name=l96 lab=tail}
C {parax_cap.sym} 820 60 0 0 {name=Cw9 gnd=0 value=2f m=1}
C {lab_pin.sym} 820 50 0 0 {name=l97 lab=cmref}
