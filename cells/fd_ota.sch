v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fd_ota.sch   fully differential folded-cascode hold amplifier} -400 -520 0 0 0.4 0.4 {}
C {iopin.sym} -380 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -410 0 0 {name=p2 lab=vss}
C {ipin.sym} -380 -380 0 0 {name=p3 lab=inp}
C {ipin.sym} -380 -350 0 0 {name=p4 lab=inn}
C {opin.sym} -380 -320 0 0 {name=p5 lab=outp}
C {opin.sym} -380 -290 0 0 {name=p6 lab=outn}
C {ipin.sym} -380 -260 0 0 {name=p7 lab=cmc}
C {opin.sym} -380 -230 0 0 {name=p8 lab=cmref}
C {ipin.sym} -380 -200 0 0 {name=p9 lab=nbias}
C {ipin.sym} -380 -170 0 0 {name=p10 lab=pbias}
T {input pair, low Vt, 1 uA each} 0 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -400 0 0 {name=M1 W=20 L=0.5 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=f1}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vss}
T {wide and short, which gave the least noise per device} 60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -260 0 0 {name=M2 W=20 L=0.5 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=l5 lab=f2}
C {lab_pin.sym} -20 -260 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 20 -230 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 20 -260 0 1 {name=l8 lab=vss}
T {same as M1} 60 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 0 {name=M3A W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l9 lab=tail}
C {lab_pin.sym} -20 -120 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 20 -90 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -120 0 1 {name=l12 lab=vss}
T {one 1 uA unit of nbias, single finger to match M20} 60 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=M3B W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -10 0 1 {name=l13 lab=tail}
C {lab_pin.sym} -20 20 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 20 50 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 20 0 1 {name=l16 lab=vss}
T {same as M3A} 60 10 0 0 0.2 0.2 {}
T {folding sources at 2 uA} 500 -480 0 0 0.25 0.25 {}
T {Sources and sinks are kept far below the input gm,} 500 -460 0 0 0.25 0.25 {}
T {because their current noise reaches the output unattenuated.} 500 -440 0 0 0.25 0.25 {}
T {The sink carries the fold less half the tail, and slewing follows it.} 500 160 0 0 0.25 0.25 {}
T {At 0.5 uA the tail mismatch of one sample halved it, so a whole unit is kept.} 500 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -360 0 0 {name=M22 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -390 0 1 {name=l17 lab=pg}
C {lab_pin.sym} 480 -360 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 520 -330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 520 -360 0 1 {name=l20 lab=vss}
T {one 1 uA unit of nbias} 560 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -220 0 0 {name=M23 W=4 L=16 nf=8 mult=1 ad=0.58 as=0.725 pd=6.32 ps=7.9 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -250 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 480 -220 0 0 {name=l22 lab=pg}
C {lab_pin.sym} 520 -190 0 1 {name=l23 lab=pg}
C {lab_pin.sym} 520 -220 0 1 {name=l24 lab=vdd}
T {eight fingers of 0.125 uA} 560 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -80 0 0 {name=M4 W=8 L=16 nf=16 mult=1 ad=1.16 as=1.305 pd=12.64 ps=14.22 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -110 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 480 -80 0 0 {name=l26 lab=pg}
C {lab_pin.sym} 520 -50 0 1 {name=l27 lab=f1}
C {lab_pin.sym} 520 -80 0 1 {name=l28 lab=vdd}
T {sixteen fingers of M23} 560 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 60 0 0 {name=M5 W=8 L=16 nf=16 mult=1 ad=1.16 as=1.305 pd=12.64 ps=14.22 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 480 60 0 0 {name=l30 lab=pg}
C {lab_pin.sym} 520 90 0 1 {name=l31 lab=f2}
C {lab_pin.sym} 520 60 0 1 {name=l32 lab=vdd}
T {sixteen fingers of M23} 560 50 0 0 0.2 0.2 {}
T {cascodes at 0.5 uA} 1000 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=M6 W=5 L=0.5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l33 lab=f1}
C {lab_pin.sym} 980 -400 0 0 {name=l34 lab=vcp}
C {lab_pin.sym} 1020 -370 0 1 {name=l35 lab=outn}
C {lab_pin.sym} 1020 -400 0 1 {name=l36 lab=vdd}
T {short L keeps the fold pole high} 1060 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -260 0 0 {name=M7 W=5 L=0.5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -290 0 1 {name=l37 lab=f2}
C {lab_pin.sym} 980 -260 0 0 {name=l38 lab=vcp}
C {lab_pin.sym} 1020 -230 0 1 {name=l39 lab=outp}
C {lab_pin.sym} 1020 -260 0 1 {name=l40 lab=vdd}
T {same as M6} 1060 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -120 0 0 {name=M8 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -150 0 1 {name=l41 lab=outn}
C {lab_pin.sym} 980 -120 0 0 {name=l42 lab=vcn}
C {lab_pin.sym} 1020 -90 0 1 {name=l43 lab=n1}
C {lab_pin.sym} 1020 -120 0 1 {name=l44 lab=vss}
T {short L keeps the n1 pole high} 1060 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 20 0 0 {name=M9 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -10 0 1 {name=l45 lab=outp}
C {lab_pin.sym} 980 20 0 0 {name=l46 lab=vcn}
C {lab_pin.sym} 1020 50 0 1 {name=l47 lab=n2}
C {lab_pin.sym} 1020 20 0 1 {name=l48 lab=vss}
T {same as M8} 1060 10 0 0 0.2 0.2 {}
T {sinks at 1 uA, gate from the CMFB} 1500 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -400 0 0 {name=M10 W=1.68 L=16 nf=4 mult=1 ad=0.2436 as=0.3654 pd=2.84 ps=4.26 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l49 lab=n1}
C {lab_pin.sym} 1480 -400 0 0 {name=l50 lab=cmc}
C {lab_pin.sym} 1520 -370 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1520 -400 0 1 {name=l52 lab=vss}
T {long for low gm, twice the width of the 0.5 uA cut to keep its headroom} 1560 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -260 0 0 {name=M11 W=1.68 L=16 nf=4 mult=1 ad=0.2436 as=0.3654 pd=2.84 ps=4.26 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -290 0 1 {name=l53 lab=n2}
C {lab_pin.sym} 1480 -260 0 0 {name=l54 lab=cmc}
C {lab_pin.sym} 1520 -230 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1520 -260 0 1 {name=l56 lab=vss}
T {same as M10} 1560 -270 0 0 0.2 0.2 {}
T {cascode gate bias} 2000 -480 0 0 0.25 0.25 {}
T {(vcp near vdd - 1.45 V, vcn near 0.98 V)} 2000 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -380 0 0 {name=M12 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -410 0 1 {name=l57 lab=vcp}
C {lab_pin.sym} 1980 -380 0 0 {name=l58 lab=nbias}
C {lab_pin.sym} 2020 -350 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2020 -380 0 1 {name=l60 lab=vss}
T {one 1 uA unit of nbias} 2060 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -240 0 0 {name=M13 W=1 L=8 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -270 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1980 -240 0 0 {name=l62 lab=vcp}
C {lab_pin.sym} 2020 -210 0 1 {name=l63 lab=vcp}
C {lab_pin.sym} 2020 -240 0 1 {name=l64 lab=vdd}
T {long diode leaves M4 about 0.45 V} 2060 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -100 0 0 {name=M14 W=5 L=1 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1980 -100 0 0 {name=l66 lab=pbias}
C {lab_pin.sym} 2020 -70 0 1 {name=l67 lab=vcn}
C {lab_pin.sym} 2020 -100 0 1 {name=l68 lab=vdd}
T {one 1 uA unit of pbias} 2060 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 40 0 0 {name=M15 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 10 0 1 {name=l69 lab=vcn}
C {lab_pin.sym} 1980 40 0 0 {name=l70 lab=vcn}
C {lab_pin.sym} 2020 70 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2020 40 0 1 {name=l72 lab=vss}
T {long diode leaves M10 about 0.35 V} 2060 30 0 0 0.2 0.2 {}
T {replica of one side at full scale} 2500 -480 0 0 0.25 0.25 {}
T {Its diode gives the sink gate for outputs at vcm (cmref).} 2500 -460 0 0 0.25 0.25 {}
T {The inputs split across inp and inn, so the tail follows the input common mode.} 2500 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -360 0 0 {name=M16 W=8 L=16 nf=16 mult=1 ad=1.16 as=1.305 pd=12.64 ps=14.22 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -390 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2480 -360 0 0 {name=l74 lab=pg}
C {lab_pin.sym} 2520 -330 0 1 {name=l75 lab=fr}
C {lab_pin.sym} 2520 -360 0 1 {name=l76 lab=vdd}
T {as M4} 2560 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -220 0 0 {name=M17 W=5 L=0.5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -250 0 1 {name=l77 lab=fr}
C {lab_pin.sym} 2480 -220 0 0 {name=l78 lab=vcp}
C {lab_pin.sym} 2520 -190 0 1 {name=l79 lab=cmref}
C {lab_pin.sym} 2520 -220 0 1 {name=l80 lab=vdd}
T {as M6} 2560 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -80 0 0 {name=M18 W=10 L=0.5 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 -110 0 1 {name=l81 lab=fr}
C {lab_pin.sym} 2480 -80 0 0 {name=l82 lab=inp}
C {lab_pin.sym} 2520 -50 0 1 {name=l83 lab=tr}
C {lab_pin.sym} 2520 -80 0 1 {name=l84 lab=vss}
T {half of M1} 2560 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 60 0 0 {name=M19 W=10 L=0.5 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 30 0 1 {name=l85 lab=fr}
C {lab_pin.sym} 2480 60 0 0 {name=l86 lab=inn}
C {lab_pin.sym} 2520 90 0 1 {name=l87 lab=tr}
C {lab_pin.sym} 2520 60 0 1 {name=l88 lab=vss}
T {half of M1} 2560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=M20 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 170 0 1 {name=l89 lab=tr}
C {lab_pin.sym} 2480 200 0 0 {name=l90 lab=nbias}
C {lab_pin.sym} 2520 230 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2520 200 0 1 {name=l92 lab=vss}
T {as M3A} 2560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 340 0 0 {name=M21 W=1.68 L=16 nf=4 mult=1 ad=0.2436 as=0.3654 pd=2.84 ps=4.26 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 310 0 1 {name=l93 lab=cmref}
C {lab_pin.sym} 2480 340 0 0 {name=l94 lab=cmref}
C {lab_pin.sym} 2520 370 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2520 340 0 1 {name=l96 lab=vss}
T {as M10} 2560 330 0 0 0.2 0.2 {}
T {own load, 4 pF MIM per output} 0 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 320 0 0 {name=C1 model=cap_mim_m3_1 W=44.57 L=44.57 MF=1 spiceprefix=X}
T {with the 2 pF next stage, 6 pF limits the hold noise} 80 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 40 290 0 0 {name=l97 lab=outp}
C {lab_pin.sym} 40 350 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 320 0 0 {name=C2 model=cap_mim_m3_1 W=44.57 L=44.57 MF=1 spiceprefix=X}
T {same as C1} 280 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 290 0 0 {name=l99 lab=outn}
C {lab_pin.sym} 240 350 0 0 {name=l100 lab=vss}
T {estimated wire loads} 0 520 0 0 0.25 0.25 {}
C {parax_cap.sym} 0 600 0 0 {name=Cw1 gnd=0 value=2f m=1}
C {lab_pin.sym} 0 590 0 0 {name=l101 lab=inp}
C {parax_cap.sym} 80 600 0 0 {name=Cw2 gnd=0 value=2f m=1}
C {lab_pin.sym} 80 590 0 0 {name=l102 lab=inn}
C {parax_cap.sym} 160 600 0 0 {name=Cw3 gnd=0 value=3f m=1}
C {lab_pin.sym} 160 590 0 0 {name=l103 lab=f1}
C {parax_cap.sym} 240 600 0 0 {name=Cw4 gnd=0 value=3f m=1}
C {lab_pin.sym} 240 590 0 0 {name=l104 lab=f2}
C {parax_cap.sym} 320 600 0 0 {name=Cw5 gnd=0 value=5f m=1}
C {lab_pin.sym} 320 590 0 0 {name=l105 lab=outp}
C {parax_cap.sym} 400 600 0 0 {name=Cw6 gnd=0 value=5f m=1}
C {lab_pin.sym} 400 590 0 0 {name=l106 lab=outn}
C {parax_cap.sym} 480 600 0 0 {name=Cw7 gnd=0 value=3f m=1}
C {lab_pin.sym} 480 590 0 0 {name=l107 lab=cmc}
C {parax_cap.sym} 560 600 0 0 {name=Cw8 gnd=0 value=2f m=1}
C {lab_pin.sym} 560 590 0 0 {name=l108 lab=tail}
C {parax_cap.sym} 640 600 0 0 {name=Cw9 gnd=0 value=2f m=1}
C {lab_pin.sym} 640 590 0 0 {name=l109 lab=cmref}
C {parax_cap.sym} 720 600 0 0 {name=Cw10 gnd=0 value=4f m=1}
C {lab_pin.sym} 720 590 0 0 {name=l110 lab=pg}
C {parax_cap.sym} 800 600 0 0 {name=Cw11 gnd=0 value=2f m=1}
C {lab_pin.sym} 800 590 0 0 {name=l111 lab=fr}
