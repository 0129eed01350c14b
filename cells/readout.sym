v {xschem version=3.4.7 file_version=1.2}
K {type=primitive
format="@name @@vdd @@vss @@we @@vref @@vcm @@outp @@outn @@clk @@pd @@azi @@azs @@rst @@pre @@s0 @@s1 @@hold @@t0 @@t1 @@t2 @@t3 @@t4 @@t5 readout"
template="name=x1"
}
T {readout.sym   symbol of the amperometric readout macro} -160 -320 0 0 0.3 0.3 {hide=true}
T {@symname} 0 -30 0 0 0.4 0.4 {hcenter=true}
T {@name} 0 0 0 0 0.3 0.3 {hcenter=true}
L 4 -160 -240 160 -240 {}
L 4 -160 240 160 240 {}
L 4 -160 -240 -160 240 {}
L 4 160 -240 160 240 {}
B 5 -2.5 -262.5 2.5 -257.5 {name=vdd dir=inout}
L 4 0 -260 0 -240 {}
T {vdd} 0 -236 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 257.5 2.5 262.5 {name=vss dir=inout}
L 4 0 240 0 260 {}
T {vss} 0 222 0 0 0.2 0.2 {hcenter=true}
B 5 -182.5 -202.5 -177.5 -197.5 {name=we dir=in}
L 4 -180 -200 -160 -200 {}
T {we} -155 -204 0 0 0.2 0.2 {}
B 5 -182.5 -182.5 -177.5 -177.5 {name=vref dir=in}
L 4 -180 -180 -160 -180 {}
T {vref} -155 -184 0 0 0.2 0.2 {}
B 5 -182.5 -162.5 -177.5 -157.5 {name=vcm dir=in}
L 4 -180 -160 -160 -160 {}
T {vcm} -155 -164 0 0 0.2 0.2 {}
B 5 177.5 -202.5 182.5 -197.5 {name=outp dir=out}
L 4 160 -200 180 -200 {}
T {outp} 155 -204 0 1 0.2 0.2 {}
B 5 177.5 -182.5 182.5 -177.5 {name=outn dir=out}
L 4 160 -180 180 -180 {}
T {outn} 155 -184 0 1 0.2 0.2 {}
B 5 -182.5 -122.5 -177.5 -117.5 {name=clk dir=in}
L 4 -180 -120 -160 -120 {}
T {clk} -155 -124 0 0 0.2 0.2 {}
B 5 -182.5 -102.5 -177.5 -97.5 {name=pd dir=in}
L 4 -180 -100 -160 -100 {}
T {pd} -155 -104 0 0 0.2 0.2 {}
B 5 -182.5 -82.5 -177.5 -77.5 {name=azi dir=in}
L 4 -180 -80 -160 -80 {}
T {azi} -155 -84 0 0 0.2 0.2 {}
B 5 -182.5 -62.5 -177.5 -57.5 {name=azs dir=in}
L 4 -180 -60 -160 -60 {}
T {azs} -155 -64 0 0 0.2 0.2 {}
B 5 -182.5 -42.5 -177.5 -37.5 {name=rst dir=in}
L 4 -180 -40 -160 -40 {}
T {rst} -155 -44 0 0 0.2 0.2 {}
B 5 -182.5 -22.5 -177.5 -17.5 {name=pre dir=in}
L 4 -180 -20 -160 -20 {}
T {pre} -155 -24 0 0 0.2 0.2 {}
B 5 -182.5 -2.5 -177.5 2.5 {name=s0 dir=in}
L 4 -180 0 -160 0 {}
T {s0} -155 -4 0 0 0.2 0.2 {}
B 5 -182.5 17.5 -177.5 22.5 {name=s1 dir=in}
L 4 -180 20 -160 20 {}
T {s1} -155 16 0 0 0.2 0.2 {}
B 5 -182.5 37.5 -177.5 42.5 {name=hold dir=in}
L 4 -180 40 -160 40 {}
T {hold} -155 36 0 0 0.2 0.2 {}
B 5 -182.5 77.5 -177.5 82.5 {name=t0 dir=in}
L 4 -180 80 -160 80 {}
T {t0} -155 76 0 0 0.2 0.2 {}
B 5 -182.5 97.5 -177.5 102.5 {name=t1 dir=in}
L 4 -180 100 -160 100 {}
T {t1} -155 96 0 0 0.2 0.2 {}
B 5 -182.5 117.5 -177.5 122.5 {name=t2 dir=in}
L 4 -180 120 -160 120 {}
T {t2} -155 116 0 0 0.2 0.2 {}
B 5 -182.5 137.5 -177.5 142.5 {name=t3 dir=in}
L 4 -180 140 -160 140 {}
T {t3} -155 136 0 0 0.2 0.2 {}
B 5 -182.5 157.5 -177.5 162.5 {name=t4 dir=in}
L 4 -180 160 -160 160 {}
T {t4} -155 156 0 0 0.2 0.2 {}
B 5 -182.5 177.5 -177.5 182.5 {name=t5 dir=in}
L 4 -180 180 -160 180 {}
T {t5} -155 176 0 0 0.2 0.2 {}
