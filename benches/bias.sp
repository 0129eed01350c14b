* bias: settling from power-down and start-up on a slow supply ramp
* ============================================================================
* bias.sp   bias settling and supply-ramp start-up
* ============================================================================

* ----------------------------------------------------------------------------
* Enable case: pd falls at 10 us after sitting in power-down
* ----------------------------------------------------------------------------

vdd1  vdd1  0  {vdd}
vld1  vld1  0  {vdd}
vpd1  pds1  0  pwl(0 {vdd} 10u {vdd} 10.005u 0)
rpd1  pds1  pd1  1k
xb1   vdd1  0  pd1  nbias1  pbias1  vbp1  bias

* unit copies, drains near their diodes' own levels
xun1  dn1  nbias1  0  0  sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xup1  dp1  pbias1  vld1  vld1  sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
vmn1  dn1  0  0.6
vmp1  dp1  0  {vdd-1}

* consumer gate loads, the last one the tail of vbp_replica
xln1a  dl1  nbias1  0  0  sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
xln1b  dl1  nbias1  0  0  sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
xln1c  dl1  nbias1  0  0  sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
xln1d  dl1  nbias1  0  0  sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
xln1e  dl1  nbias1  0  0  sky130_fd_pr__nfet_01v8 W=16 L=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.0181 nrs=0.0181
xlp1a  dl1  pbias1  vld1  vld1  sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xlp1b  dl1  pbias1  vld1  vld1  sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xlp1c  dl1  pbias1  vld1  vld1  sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xlp1d  dl1  pbias1  vld1  vld1  sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xlp1e  dl1  pbias1  vld1  vld1  sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
vdl1  dl1  0  0.9

* hold plates on vbp
xch1a  vbp1  vh1  sky130_fd_pr__cap_mim_m3_1 W=44.57 L=44.57 MF=1
xch1b  vbp1  vr1  sky130_fd_pr__cap_mim_m3_1 W=44.57 L=44.57 MF=1
vh1  vh1  0  pwl(0 0.8 30u 0.8 130u 1.2)
vr1  vr1  0  0.8

* ----------------------------------------------------------------------------
* Ramp case: vdd rises from 0 over 100 us with pd low
* ----------------------------------------------------------------------------

vdd2  vdd2  0  pwl(0 0 100u {vdd})
vld2  vld2  0  pwl(0 0 100u {vdd})
vpd2  pds2  0  0
rpd2  pds2  pd2  1k
xb2   vdd2  0  pd2  nbias2  pbias2  vbp2  bias

xun2  dn2  nbias2  0  0  sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xup2  dp2  pbias2  vld2  vld2  sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
vmn2  dn2  0  0.6
vmp2  dp2  0  {vdd-1}

xln2a  dl2  nbias2  0  0  sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
xln2b  dl2  nbias2  0  0  sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
xln2c  dl2  nbias2  0  0  sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
xln2d  dl2  nbias2  0  0  sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
xln2e  dl2  nbias2  0  0  sky130_fd_pr__nfet_01v8 W=16 L=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.0181 nrs=0.0181
xlp2a  dl2  pbias2  vld2  vld2  sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xlp2b  dl2  pbias2  vld2  vld2  sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xlp2c  dl2  pbias2  vld2  vld2  sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xlp2d  dl2  pbias2  vld2  vld2  sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xlp2e  dl2  pbias2  vld2  vld2  sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
vdl2  dl2  0  0.9

xch2a  vbp2  vr2  sky130_fd_pr__cap_mim_m3_1 W=44.57 L=44.57 MF=1
xch2b  vbp2  vr2  sky130_fd_pr__cap_mim_m3_1 W=44.57 L=44.57 MF=1
vr2  vr2  0  0.8

* Gear integration: trapezoidal rule rings in the ammeters' currents.
.option method=gear

.save i(vmn1) i(vmp1) i(vmn2) i(vmp2) i(vdd1) v(vbp1)

.control
tran 10n 130u 0 20n

* final values of the enable case
let n     = length(time)
let in1   = -i(vmn1)
let ip1   = i(vmp1)
let fin_n = in1[n-1]
let fin_p = ip1[n-1]

* settling, last time outside the 1% band
let out_n   = abs(in1/fin_n - 1) gt 0.01
let out_p   = abs(ip1/fin_p - 1) gt 0.01
let tlast_n = vecmax(time*out_n)
let tlast_p = vecmax(time*out_p)
let settle  = (max(tlast_n, tlast_p) - 10.0025e-6)*1e6

* vbp settling, 1 mV band about its level before the plate ramp at 30 us
let vbp1    = v(vbp1)
let before  = time lt 29.9e-6
let late    = (time gt 29.8e-6) & before
let vbpref  = mean(vbp1*late)/mean(late)
let out_v   = (abs(vbp1 - vbpref) gt 1e-3)*before
let vsettle = (vecmax(time*out_v) - 10.0025e-6)*1e6
let early   = (time gt 19.9e-6) & (time lt 20e-6)
let vdrift  = (vbpref - mean(vbp1*early)/mean(early))*1e6

* supply ramp against enable
let ramp_n = -i(vmn2)[n-1]/fin_n
let ramp_p = i(vmp2)[n-1]/fin_p
let ramp   = ramp_n
if abs(ramp_p - 1) > abs(ramp_n - 1)
  let ramp = ramp_p
end

let ibn  = fin_n*1e6
let ibp  = fin_p*1e6
let idd  = -i(vdd1)[n-1]*1e6
let vbpf = v(vbp1)[n-1]
let pdwin = (time gt 5e-6) & (time lt 9.9e-6)
let ipd   = vecmax(-i(vdd1)*pdwin)*1e6

if fin_n > 1e-7 & fin_p > 1e-7
  echo "settle_us = $&settle"
  echo "ramp_ratio = $&ramp"
end
echo "ibias_n_ua = $&ibn"
echo "ibias_p_ua = $&ibp"
echo "idd_bias_ua = $&idd"
echo "ipd_bias_ua = $&ipd"
echo "vbp = $&vbpf"
echo "vbp_settle_us = $&vsettle"
echo "vbp_drift_uv = $&vdrift"
.endc

.end
