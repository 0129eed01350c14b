* ============================================================================
* fixture.spice   sources, electrode, sequencer and loads around readout
* ============================================================================

* The including deck sets cel, trim, en_off and the signal current isig,
* which it places from we to el.

.include $ROOT/spice/readout.spice
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/shbuf.spice

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

vdd    vdd    0      {vdd}
vref   vref_s 0      0.8
rref   vref_s vref   100
vcm    vcm_s  0      {vdd/2}
rcm    vcm_s  vcm    100

* ----------------------------------------------------------------------------
* Electrode: 100 kOhm and C_dl to vref - 0.1 V, 2 pF of pad
* ----------------------------------------------------------------------------

vel    el     0      0.7
rel    we     edl    100k
cdl    edl    el     {cel}
cpad   we     0      2p

* The macro sits in power-down before en rises, with SW_XS holding we on
* vref. The digital outputs are not yet valid in the operating point, so the
* electrode is started there by hand.
.ic v(we)=0.8 v(edl)=0.8

* ----------------------------------------------------------------------------
* Clock and controls through 1 kOhm, 5 ns edges
* ----------------------------------------------------------------------------

* The first rising clock edge after en is at 5.25 us, so tick 0 of the first
* cycle starts at 15.25 us and tick k of cycle c at 15.25 + 150 (c - 1) + k us.
vclk   clk_s  0      pulse(0 {vdd} 0.25u 5n 5n 495n 1u)
rclk   clk_s  clk    1k
vrstn  rstn_s 0      pwl(0 0  1u 0  1.005u {vdd})
rrstn  rstn_s rstn   1k
ven    en_s   0      pwl(0 0  4.3u 0  4.305u {vdd}  {en_off} {vdd}  {en_off+5n} 0)
ren    en_s   en     1k

* ----------------------------------------------------------------------------
* Sequencer in Icarus
* ----------------------------------------------------------------------------

aseqin  [clk rstn en] [dclk drstn den] seqin
.model seqin adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1n fall_delay=1n)
aseq    [dclk drstn den] [dpd dazi dazs drst dpre ds0 ds1 dhold dvalid] null seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
aseqout [dpd dazi dazs drst dpre ds0 ds1 dhold dvalid]
+       [pd azi azs rst pre s0 s1 hold valid] seqout
.model seqout dac_bridge(out_low=0 out_high={vdd} t_rise=5n t_fall=5n)

* ----------------------------------------------------------------------------
* Readout and its next stage
* ----------------------------------------------------------------------------

.param bit0 = {trim - 2*floor(trim/2)}
.param bit1 = {floor(trim/2) - 2*floor(trim/4)}
.param bit2 = {floor(trim/4) - 2*floor(trim/8)}
.param bit3 = {floor(trim/8) - 2*floor(trim/16)}
.param bit4 = {floor(trim/16) - 2*floor(trim/32)}
.param bit5 = {floor(trim/32) - 2*floor(trim/64)}
vt0    t0     0      {vdd*bit0}
vt1    t1     0      {vdd*bit1}
vt2    t2     0      {vdd*bit2}
vt3    t3     0      {vdd*bit3}
vt4    t4     0      {vdd*bit4}
vt5    t5     0      {vdd*bit5}

xdut   vdd 0 we vref vcm outp outn clk pd azi azs rst pre s0 s1 hold
+      t0 t1 t2 t3 t4 t5 readout
cloadp outp   0      2p
cloadn outn   0      2p
