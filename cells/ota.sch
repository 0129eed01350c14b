v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota.sch   folded-cascode OTA with autozero pair} -400 -520 0 0 0.4 0.4 {}
C {iopin.sym} -380 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -410 0 0 {name=p2 lab=vss}
C {iopin.sym} -380 -380 0 0 {name=p3 lab=inp}
C {iopin.sym} -380 -350 0 0 {name=p4 lab=inn}
C {iopin.sym} -380 -320 0 0 {name=p5 lab=az}
C {iopin.sym} -380 -260 0 0 {name=p7 lab=out}
C {iopin.sym} -380 -230 0 0 {name=p8 lab=nbias}
C {iopin.sym} -380 -200 0 0 {name=p9 lab=pbias}
T {main pair, 20 uA tail} -100 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MT W=120 L=1 nf=24 mult=1 ad=34.8 as=34.8 pd=253.92 ps=253.92 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=cs}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
T {24 pbias units give 20 uA at its low Vsd} 60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -280 0 0 {name=M1 W=160 L=1 nf=16 mult=1 ad=46.4 as=46.4 pd=329.28 ps=329.28 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -310 0 1 {name=l5 lab=cs}
C {lab_pin.sym} -120 -280 0 0 {name=l6 lab=inp}
C {lab_pin.sym} -80 -250 0 1 {name=l7 lab=fa}
C {lab_pin.sym} -80 -280 0 1 {name=l8 lab=cs}
T {weak inversion for 200 uS, area for offset} -40 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -280 0 0 {name=M2 W=160 L=1 nf=16 mult=1 ad=46.4 as=46.4 pd=329.28 ps=329.28 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matches M1} 260 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -310 0 1 {name=l9 lab=cs}
C {lab_pin.sym} 180 -280 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 220 -250 0 1 {name=l11 lab=fb}
C {lab_pin.sym} 220 -280 0 1 {name=l12 lab=cs}
T {auxiliary pair} 600 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MA0 W=10 L=1 nf=2 mult=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 620 -370 0 1 {name=l15 lab=sa1}
C {lab_pin.sym} 620 -400 0 1 {name=l16 lab=vdd}
T {two pbias units, 2 uA of correction range} 660 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=MA1 W=10 L=1 nf=2 mult=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches MA0} 960 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -430 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 880 -400 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 920 -370 0 1 {name=l19 lab=sa2}
C {lab_pin.sym} 920 -400 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -280 0 0 {name=MX1 W=20 L=1 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -310 0 1 {name=l21 lab=sa1}
C {lab_pin.sym} 580 -280 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 620 -250 0 1 {name=l23 lab=fa}
C {lab_pin.sym} 620 -280 0 1 {name=l24 lab=sa1}
T {on inp, so az rests at vref, mid-window} 660 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -280 0 0 {name=MX2 W=20 L=1 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matches MX1} 960 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -310 0 1 {name=l25 lab=sa2}
C {lab_pin.sym} 880 -280 0 0 {name=l26 lab=az}
C {lab_pin.sym} 920 -250 0 1 {name=l27 lab=fb}
C {lab_pin.sym} 920 -280 0 1 {name=l28 lab=sa2}
C {sky130_fd_pr/res_high_po.sym} 760 -200 0 0 {name=RA W=0.35 L=486 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 760 -230 0 0 {name=l29 lab=sa1}
C {lab_pin.sym} 760 -170 0 0 {name=l30 lab=sa2}
C {lab_pin.sym} 740 -200 0 0 {name=l31 lab=vss}
T {sets gm_main / 53 with 2 uA tails; shorter than 620 um so that az reaches -9.5 mV at ff_hot} 800 -210 0 0 0.2 0.2 {}
T {folding sinks and cascodes} -100 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 0 0 0 {name=M3 W=20 L=2 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} -120 0 0 0 {name=l33 lab=da}
C {lab_pin.sym} -80 30 0 1 {name=l34 lab=pa}
C {lab_pin.sym} -80 0 0 1 {name=l35 lab=vdd}
T {long for output resistance} -40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M4 W=20 L=2 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches M3} 260 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l37 lab=da}
C {lab_pin.sym} 220 30 0 1 {name=l38 lab=pb}
C {lab_pin.sym} 220 0 0 1 {name=l39 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -100 120 0 0 {name=M5 W=20 L=1 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W of M3, L = 1 for headroom} -40 110 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 90 0 1 {name=l40 lab=pa}
C {lab_pin.sym} -120 120 0 0 {name=l41 lab=vcp}
C {lab_pin.sym} -80 150 0 1 {name=l42 lab=da}
C {lab_pin.sym} -80 120 0 1 {name=l43 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 120 0 0 {name=M6 W=20 L=1 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches M5} 260 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 90 0 1 {name=l44 lab=pb}
C {lab_pin.sym} 180 120 0 0 {name=l45 lab=vcp}
C {lab_pin.sym} 220 150 0 1 {name=l46 lab=out}
C {lab_pin.sym} 220 120 0 1 {name=l47 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -100 240 0 0 {name=M7 W=20 L=2 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 210 0 1 {name=l48 lab=da}
C {lab_pin.sym} -120 240 0 0 {name=l49 lab=ga}
C {lab_pin.sym} -80 270 0 1 {name=l50 lab=fa}
C {lab_pin.sym} -80 240 0 1 {name=l51 lab=vss}
T {weak inversion, low saturation voltage} -40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=M8 W=20 L=2 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches M7} 260 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 210 0 1 {name=l52 lab=out}
C {lab_pin.sym} 180 240 0 0 {name=l53 lab=gb}
C {lab_pin.sym} 220 270 0 1 {name=l54 lab=fb}
C {lab_pin.sym} 220 240 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 360 0 0 {name=M9 W=68 L=4 nf=17 mult=1 ad=19.72 as=19.72 pd=145.86 ps=145.86 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 330 0 1 {name=l56 lab=fa}
C {lab_pin.sym} -120 360 0 0 {name=l57 lab=nsink}
C {lab_pin.sym} -80 390 0 1 {name=l58 lab=na}
C {lab_pin.sym} -80 360 0 1 {name=l59 lab=vss}
T {17 sink units, L = 4 for flicker and match} -40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 360 0 0 {name=M10 W=68 L=4 nf=17 mult=1 ad=19.72 as=19.72 pd=145.86 ps=145.86 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches M9} 260 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 330 0 1 {name=l60 lab=fb}
C {lab_pin.sym} 180 360 0 0 {name=l61 lab=nsink}
C {lab_pin.sym} 220 390 0 1 {name=l62 lab=nb}
C {lab_pin.sym} 220 360 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -100 480 0 0 {name=RS1 W=1 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -100 450 0 0 {name=l64 lab=na}
C {lab_pin.sym} -100 510 0 0 {name=l65 lab=vss}
C {lab_pin.sym} -120 480 0 0 {name=l66 lab=vss}
T {about 50 mV, divides the sink noise by (1 + gm R)^2} -60 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 480 0 0 {name=RS2 W=1 L=9.4 model=res_high_po spiceprefix=X mult=1}
T {matches RS1} 240 470 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 450 0 0 {name=l67 lab=nb}
C {lab_pin.sym} 200 510 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 180 480 0 0 {name=l69 lab=vss}
T {cascode bias} 600 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MB3 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l71 lab=vcp}
C {lab_pin.sym} 920 30 0 1 {name=l72 lab=vcp}
C {lab_pin.sym} 920 0 0 1 {name=l73 lab=vdd}
T {long diode sets pa} 960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 120 0 0 {name=MB4 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 90 0 1 {name=l74 lab=vcp}
C {lab_pin.sym} 880 120 0 0 {name=l75 lab=nbias}
C {lab_pin.sym} 920 150 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 920 120 0 1 {name=l77 lab=vss}
T {one nbias unit} 960 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MB5 W=20 L=1 nf=4 mult=1 ad=5.8 as=5.8 pd=42.32 ps=42.32 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l79 lab=pbias}
C {lab_pin.sym} 1220 30 0 1 {name=l80 lab=nsink}
C {lab_pin.sym} 1220 0 0 1 {name=l81 lab=vdd}
T {4 pbias units, as their mismatch is copied to both sinks} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=MB6 W=16 L=4 nf=4 mult=1 ad=4.64 as=4.64 pd=34.32 ps=34.32 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 90 0 1 {name=l82 lab=nsink}
C {lab_pin.sym} 1180 120 0 0 {name=l83 lab=nsink}
C {lab_pin.sym} 1220 150 0 1 {name=l84 lab=nsr}
C {lab_pin.sym} 1220 120 0 1 {name=l85 lab=vss}
T {4 sink units of M9, degenerated alike} 1260 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 240 0 0 {name=RB6 W=1 L=39.95 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 210 0 0 {name=l86 lab=nsr}
C {lab_pin.sym} 1200 270 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1180 240 0 0 {name=l88 lab=vss}
T {RS1 times the sink to reference ratio} 1240 230 0 0 0.2 0.2 {}
T {cascode gain boost, fold nodes held at vfr} 1600 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MR1 W=5 L=1 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l90 lab=pbias}
C {lab_pin.sym} 1620 30 0 1 {name=l91 lab=vfr}
C {lab_pin.sym} 1620 0 0 1 {name=l92 lab=vdd}
T {one pbias unit} 1660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 120 0 0 {name=RR W=0.5 L=280 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 90 0 0 {name=l93 lab=vfr}
C {lab_pin.sym} 1600 150 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1580 120 0 0 {name=l95 lab=vss}
T {1 uA sets vfr near 0.2 V} 1640 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 240 0 0 {name=MR2 W=5 L=1 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {one pbias unit} 1660 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 210 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 1580 240 0 0 {name=l97 lab=pbias}
C {lab_pin.sym} 1620 270 0 1 {name=l98 lab=lsr}
C {lab_pin.sym} 1620 240 0 1 {name=l99 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 360 0 0 {name=MFR W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 330 0 1 {name=l100 lab=lsr}
C {lab_pin.sym} 1580 360 0 0 {name=l101 lab=vfr}
C {lab_pin.sym} 1620 390 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 1620 360 0 1 {name=l103 lab=lsr}
T {replica of MF1 and MF2} 1660 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=ML1 W=5 L=1 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {one pbias unit} 1960 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 -30 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 1880 0 0 0 {name=l105 lab=pbias}
C {lab_pin.sym} 1920 30 0 1 {name=l106 lab=lsa}
C {lab_pin.sym} 1920 0 0 1 {name=l107 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 120 0 0 {name=MF1 W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 90 0 1 {name=l108 lab=lsa}
C {lab_pin.sym} 1880 120 0 0 {name=l109 lab=fa}
C {lab_pin.sym} 1920 150 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 1920 120 0 1 {name=l111 lab=lsa}
T {level shift up from the fold node} 1960 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 240 0 0 {name=MQ11 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 210 0 1 {name=l112 lab=ga}
C {lab_pin.sym} 1880 240 0 0 {name=l113 lab=lsa}
C {lab_pin.sym} 1920 270 0 1 {name=l114 lab=ta}
C {lab_pin.sym} 1920 240 0 1 {name=l115 lab=vss}
T {low Vt keeps the tail in saturation, L = 4 for booster gain} 1960 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 240 0 0 {name=MQ12 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matches MQ11} 2260 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 210 0 1 {name=l116 lab=ka}
C {lab_pin.sym} 2180 240 0 0 {name=l117 lab=lsr}
C {lab_pin.sym} 2220 270 0 1 {name=l118 lab=ta}
C {lab_pin.sym} 2220 240 0 1 {name=l119 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 360 0 0 {name=MQ13 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 330 0 1 {name=l120 lab=ta}
C {lab_pin.sym} 1880 360 0 0 {name=l121 lab=nbias}
C {lab_pin.sym} 1920 390 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 1920 360 0 1 {name=l123 lab=vss}
T {one nbias unit} 1960 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 120 0 0 {name=MP11 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long load for booster gain} 2260 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 90 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 2180 120 0 0 {name=l125 lab=ka}
C {lab_pin.sym} 2220 150 0 1 {name=l126 lab=ka}
C {lab_pin.sym} 2220 120 0 1 {name=l127 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MP12 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches MP11} 2260 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 -30 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 2180 0 0 0 {name=l129 lab=ka}
C {lab_pin.sym} 2220 30 0 1 {name=l130 lab=ga}
C {lab_pin.sym} 2220 0 0 1 {name=l131 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2420 60 0 0 {name=CG1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l132 lab=ga}
C {lab_pin.sym} 2420 90 0 0 {name=l133 lab=vss}
T {slows the boost loop below the fold pole} 2460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=ML2 W=5 L=1 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {one pbias unit} 2560 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 -30 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 2480 0 0 0 {name=l135 lab=pbias}
C {lab_pin.sym} 2520 30 0 1 {name=l136 lab=lsb}
C {lab_pin.sym} 2520 0 0 1 {name=l137 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 120 0 0 {name=MF2 W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matches MF1} 2560 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 90 0 1 {name=l138 lab=lsb}
C {lab_pin.sym} 2480 120 0 0 {name=l139 lab=fb}
C {lab_pin.sym} 2520 150 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 2520 120 0 1 {name=l141 lab=lsb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 240 0 0 {name=MQ21 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matches MQ11} 2560 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 210 0 1 {name=l142 lab=gb}
C {lab_pin.sym} 2480 240 0 0 {name=l143 lab=lsb}
C {lab_pin.sym} 2520 270 0 1 {name=l144 lab=tb}
C {lab_pin.sym} 2520 240 0 1 {name=l145 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 240 0 0 {name=MQ22 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matches MQ11} 2860 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 210 0 1 {name=l146 lab=kb}
C {lab_pin.sym} 2780 240 0 0 {name=l147 lab=lsr}
C {lab_pin.sym} 2820 270 0 1 {name=l148 lab=tb}
C {lab_pin.sym} 2820 240 0 1 {name=l149 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 360 0 0 {name=MQ23 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one nbias unit} 2560 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 330 0 1 {name=l150 lab=tb}
C {lab_pin.sym} 2480 360 0 0 {name=l151 lab=nbias}
C {lab_pin.sym} 2520 390 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 2520 360 0 1 {name=l153 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 120 0 0 {name=MP21 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches MP11} 2860 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 90 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 2780 120 0 0 {name=l155 lab=kb}
C {lab_pin.sym} 2820 150 0 1 {name=l156 lab=kb}
C {lab_pin.sym} 2820 120 0 1 {name=l157 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MP22 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches MP11} 2860 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 -30 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 2780 0 0 0 {name=l159 lab=kb}
C {lab_pin.sym} 2820 30 0 1 {name=l160 lab=gb}
C {lab_pin.sym} 2820 0 0 1 {name=l161 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3020 60 0 0 {name=CG2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {matches CG1} 3060 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 30 0 0 {name=l162 lab=gb}
C {lab_pin.sym} 3020 90 0 0 {name=l163 lab=vss}
