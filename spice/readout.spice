* ============================================================================
* readout.spice   amperometric readout: bias, integrator, hold buffer
* ============================================================================

.subckt readout vdd vss we vref vcm outp outn clk pd azi azs rst pre s0 s1
+ hold t0 t1 t2 t3 t4 t5

* bias and references
xbias vdd vss pd nbias pbias vbp bias

* integrator
xint vdd vss we vref out nbias pbias rst azi azs t0 t1 t2 t3 t4 t5
+ integrator

* hold buffer
xbuf vdd vss out vref vcm vbp clk pd pre s0 s1 hold outp outn nbias pbias
+ shbuf

* estimated wire loads between blocks
cwire_out  out  vss 20f
cwire_nb   nbias vss 30f
cwire_pb   pbias vss 30f
cwire_vbp  vbp  vss 20f

.ends readout
