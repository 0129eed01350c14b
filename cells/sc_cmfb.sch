v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sc_cmfb.sch   switched-capacitor common-mode feedback} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -380 -620 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -590 0 0 {name=p2 lab=vss}
C {ipin.sym} -380 -560 0 0 {name=p3 lab=outp}
C {ipin.sym} -380 -530 0 0 {name=p4 lab=outn}
C {ipin.sym} -380 -500 0 0 {name=p5 lab=vcm}
C {ipin.sym} -380 -470 0 0 {name=p6 lab=cmref}
C {opin.sym} -380 -440 0 0 {name=p7 lab=cmc}
C {ipin.sym} -380 -410 0 0 {name=p8 lab=ph1}
C {ipin.sym} -380 -380 0 0 {name=p9 lab=ph1b}
C {ipin.sym} -380 -350 0 0 {name=p10 lab=ph2}
C {ipin.sym} -380 -320 0 0 {name=p11 lab=ph2b}
T {sense capacitors: 200 fF each, 5x the cmc gate load} 0 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 -600 0 0 {name=C1 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 -630 0 0 {name=l1 lab=cmc}
C {lab_pin.sym} 40 -570 0 0 {name=l2 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -600 0 0 {name=C2 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 -630 0 0 {name=l3 lab=cmc}
C {lab_pin.sym} 240 -570 0 0 {name=l4 lab=outn}
T {switched capacitors: 25 fF, a ninth of the error per clock} 0 -500 0 0 0.25 0.25 {}
T {(each loads its output like 1/(f Cs) = 40 MOhm, so a larger one costs hold gain)} 0 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 -400 0 0 {name=C3 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 -430 0 0 {name=l5 lab=sbp}
C {lab_pin.sym} 40 -370 0 0 {name=l6 lab=stp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -400 0 0 {name=C4 model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 -430 0 0 {name=l7 lab=sbn}
C {lab_pin.sym} 240 -370 0 0 {name=l8 lab=stn}
T {phase 1: charge Cs to vcm - cmref} 500 -700 0 0 0.25 0.25 {}
T {phase 2: Cs in parallel with the sense capacitors} 1300 -700 0 0 0.25 0.25 {}
T {switches: minimum CMOS pairs, phases and complements from nonoverlap} 500 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -600 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 -630 0 1 {name=l9 lab=stp}
C {lab_pin.sym} 520 -600 0 0 {name=l10 lab=ph1}
C {lab_pin.sym} 560 -570 0 1 {name=l11 lab=vcm}
C {lab_pin.sym} 560 -600 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 740 -600 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 -630 0 1 {name=l13 lab=vcm}
C {lab_pin.sym} 720 -600 0 0 {name=l14 lab=ph1b}
C {lab_pin.sym} 760 -570 0 1 {name=l15 lab=stp}
C {lab_pin.sym} 760 -600 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 540 -460 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 -490 0 1 {name=l17 lab=sbp}
C {lab_pin.sym} 520 -460 0 0 {name=l18 lab=ph1}
C {lab_pin.sym} 560 -430 0 1 {name=l19 lab=cmref}
C {lab_pin.sym} 560 -460 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 740 -460 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 -490 0 1 {name=l21 lab=cmref}
C {lab_pin.sym} 720 -460 0 0 {name=l22 lab=ph1b}
C {lab_pin.sym} 760 -430 0 1 {name=l23 lab=sbp}
C {lab_pin.sym} 760 -460 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 540 -320 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 -350 0 1 {name=l25 lab=stn}
C {lab_pin.sym} 520 -320 0 0 {name=l26 lab=ph1}
C {lab_pin.sym} 560 -290 0 1 {name=l27 lab=vcm}
C {lab_pin.sym} 560 -320 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 740 -320 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 -350 0 1 {name=l29 lab=vcm}
C {lab_pin.sym} 720 -320 0 0 {name=l30 lab=ph1b}
C {lab_pin.sym} 760 -290 0 1 {name=l31 lab=stn}
C {lab_pin.sym} 760 -320 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 540 -180 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 -210 0 1 {name=l33 lab=sbn}
C {lab_pin.sym} 520 -180 0 0 {name=l34 lab=ph1}
C {lab_pin.sym} 560 -150 0 1 {name=l35 lab=cmref}
C {lab_pin.sym} 560 -180 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 740 -180 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 -210 0 1 {name=l37 lab=cmref}
C {lab_pin.sym} 720 -180 0 0 {name=l38 lab=ph1b}
C {lab_pin.sym} 760 -150 0 1 {name=l39 lab=sbn}
C {lab_pin.sym} 760 -180 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -600 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 -630 0 1 {name=l41 lab=stp}
C {lab_pin.sym} 1320 -600 0 0 {name=l42 lab=ph2}
C {lab_pin.sym} 1360 -570 0 1 {name=l43 lab=outp}
C {lab_pin.sym} 1360 -600 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -600 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 -630 0 1 {name=l45 lab=outp}
C {lab_pin.sym} 1520 -600 0 0 {name=l46 lab=ph2b}
C {lab_pin.sym} 1560 -570 0 1 {name=l47 lab=stp}
C {lab_pin.sym} 1560 -600 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -460 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 -490 0 1 {name=l49 lab=sbp}
C {lab_pin.sym} 1320 -460 0 0 {name=l50 lab=ph2}
C {lab_pin.sym} 1360 -430 0 1 {name=l51 lab=cmc}
C {lab_pin.sym} 1360 -460 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -460 0 0 {name=M12 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 -490 0 1 {name=l53 lab=cmc}
C {lab_pin.sym} 1520 -460 0 0 {name=l54 lab=ph2b}
C {lab_pin.sym} 1560 -430 0 1 {name=l55 lab=sbp}
C {lab_pin.sym} 1560 -460 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -320 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 -350 0 1 {name=l57 lab=stn}
C {lab_pin.sym} 1320 -320 0 0 {name=l58 lab=ph2}
C {lab_pin.sym} 1360 -290 0 1 {name=l59 lab=outn}
C {lab_pin.sym} 1360 -320 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -320 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 -350 0 1 {name=l61 lab=outn}
C {lab_pin.sym} 1520 -320 0 0 {name=l62 lab=ph2b}
C {lab_pin.sym} 1560 -290 0 1 {name=l63 lab=stn}
C {lab_pin.sym} 1560 -320 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -180 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 -210 0 1 {name=l65 lab=sbn}
C {lab_pin.sym} 1320 -180 0 0 {name=l66 lab=ph2}
C {lab_pin.sym} 1360 -150 0 1 {name=l67 lab=cmc}
C {lab_pin.sym} 1360 -180 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -180 0 0 {name=M16 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 -210 0 1 {name=l69 lab=cmc}
C {lab_pin.sym} 1520 -180 0 0 {name=l70 lab=ph2b}
C {lab_pin.sym} 1560 -150 0 1 {name=l71 lab=sbn}
C {lab_pin.sym} 1560 -180 0 1 {name=l72 lab=vdd}
T {estimated wire loads} 0 -40 0 0 0.25 0.25 {}
C {parax_cap.sym} 20 60 0 0 {name=Cw1 gnd=0 value=3f m=1}
C {lab_pin.sym} 20 50 0 0 {name=l73 lab=cmc}
C {parax_cap.sym} 120 60 0 0 {name=Cw2 gnd=0 value=1f m=1}
C {lab_pin.sym} 120 50 0 0 {name=l74 lab=stp}
C {parax_cap.sym} 220 60 0 0 {name=Cw3 gnd=0 value=1f m=1}
C {lab_pin.sym} 220 50 0 0 {name=l75 lab=stn}
C {parax_cap.sym} 320 60 0 0 {name=Cw4 gnd=0 value=1f m=1}
C {lab_pin.sym} 320 50 0 0 {name=l76 lab=sbp}
C {parax_cap.sym} 420 60 0 0 {name=Cw5 gnd=0 value=1f m=1}
C {lab_pin.sym} 420 50 0 0 {name=l77 lab=sbn}
