chain: whole readout and sequencer, wake-up, +20, -20 and 0 nA, power-down
* ============================================================================
* chain.sp   whole readout and sequencer at trim code 32
* ============================================================================

.include $ROOT/spice/readout.spice
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/shbuf.spice

.param cel = 20p

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

vdd    vdd    0      {vdd}
vref   vref_s 0      0.8
rref   vref_s vref   100
vcm    vcm_s  0      {vdd/2}
rcm    vcm_s  vcm    100

* ----------------------------------------------------------------------------
* Electrode: 100 kOhm and C_dl to vref - 0.1 V, current across the whole
* ----------------------------------------------------------------------------

* Positive current leaves the we pin. Each step falls inside autozero, where
* SW_XS holds we on vref.
vel    el     0      0.7
rel    we     edl    100k
cdl    edl    el     {cel}
cpad   we     0      2p
isig   we     el     pwl(0 0  10u 0  10.1u 20n  170.25u 20n  170.35u -20n
+                        320.25u -20n  320.35u 0)

* ----------------------------------------------------------------------------
* Clock and controls through 1 kOhm, 5 ns edges
* ----------------------------------------------------------------------------

vclk   clk_s  0      pulse(0 {vdd} 0.25u 5n 5n 495n 1u)
rclk   clk_s  clk    1k
vrstn  rstn_s 0      pwl(0 0  1u 0  1.005u {vdd})
rrstn  rstn_s rstn   1k
ven    en_s   0      pwl(0 0  4.3u 0  4.305u {vdd}  375u {vdd}  375.005u 0)
ren    en_s   en     1k

* ----------------------------------------------------------------------------
* Sequencer in Icarus
* ----------------------------------------------------------------------------

aseqin [clk rstn en] [dclk drstn den] seqin
.model seqin adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1n fall_delay=1n)
aseq   [dclk drstn den] [dpd dazi dazs drst dpre ds0 ds1 dhold dvalid] null seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
aseqout [dpd dazi dazs drst dpre ds0 ds1 dhold dvalid]
+       [pd azi azs rst pre s0 s1 hold valid] seqout
.model seqout dac_bridge(out_low=0 out_high={vdd} t_rise=5n t_fall=5n)

* ----------------------------------------------------------------------------
* Readout at code 32, loaded by the next stage
* ----------------------------------------------------------------------------

vt0    t0     0      0
vt1    t1     0      0
vt2    t2     0      0
vt3    t3     0      0
vt4    t4     0      0
vt5    t5     0      {vdd}

xdut   vdd 0 we vref vcm outp outn clk pd azi azs rst pre s0 s1 hold
+      t0 t1 t2 t3 t4 t5 readout
cloadp outp   0      2p
cloadn outn   0      2p

.control
save v(outp) v(outn) v(valid) v(en) v(xdut.out) v(we) i(vdd)
tran 20n 500u

* results, read in tick 149 of each cycle
meas tran t_en      when v(en)=0.9 rise=1
meas tran t_valid1  when v(valid)=0.9 rise=1
meas tran t_valid2  when v(valid)=0.9 rise=2
meas tran t_valid3  when v(valid)=0.9 rise=3
meas tran out_p20   find v(outp,outn) at=$&t_valid1+0.7u
meas tran out_m20   find v(outp,outn) at=$&t_valid2+0.7u
meas tran out_zero  find v(outp,outn) at=$&t_valid3+0.7u

* supply, one whole cycle and in power-down with clk running
meas tran i_cycle   avg i(vdd) from=165.25u to=315.25u
meas tran i_pd      avg i(vdd) from=475u to=500u

let v_p20_mv  = out_p20*1e3
let v_m20_mv  = out_m20*1e3
let v_zero_mv = out_zero*1e3
let err_p = abs(out_p20/0.4 - 1)*100
let err_m = abs(out_m20/(-0.4) - 1)*100
let fs_error_pct  = err_p
if err_m > err_p
  let fs_error_pct = err_m
end
let zero_error_pa = abs(out_zero)/20e6*1e12
let idd_ua        = -i_cycle*1e6
let ipd_ua        = -i_pd*1e6
let first_valid_us = (t_valid1 - t_en)*1e6

echo "v_p20_mv = $&v_p20_mv"
echo "v_m20_mv = $&v_m20_mv"
echo "v_zero_mv = $&v_zero_mv"
echo "fs_error_pct = $&fs_error_pct"
echo "zero_error_pa = $&zero_error_pa"
echo "idd_ua = $&idd_ua"
echo "ipd_ua = $&ipd_ua"
echo "first_valid_us = $&first_valid_us"
.endc

.end
