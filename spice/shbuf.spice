* ============================================================================
* shbuf.spice   flip-around sample-and-hold buffer for V1 - V0
* ============================================================================

.subckt shbuf vdd vss in vref vcm vbp clk pd pre s0 s1 hold outp outn nbias
+ pbias

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------

* CMFB clock
* The switched capacitors refresh only while the buffer samples (samp high,
* ticks 38 to 143 and the wake-up), and both phases rest open in hold and in
* power-down (sampb high), so no clock edge reaches the outputs while the
* result is read. Clocked through the hold, each sense phase (ph2) kicked the
* outputs apart by about 2 mV. The sense capacitors keep the common mode
* through the hold, and the 106 refreshes of the next sample phase remove the
* flip's charge again.
xnclk  vdd vss clk sampb ph2 ph2b ph1 ph1b nonoverlap

* The hold edge gets its own nonoverlap cell, so the buffer-side plates leave
* vbp before the integrator-side plates reach the outputs, and the outputs are
* released before the plates return to vbp.
xnhold vdd vss hold pd flip flipb samp sampb nonoverlap

* Return phases for the buffer-side plates, dump while pre is high and keep
* otherwise. Both follow edges that the sequencer moves together with hold, so
* keep opens before samp closes at tick 38.
xnpre  vdd vss pre pd dump dumpb keep keepb nonoverlap

* ----------------------------------------------------------------------------
* Hold capacitors and switches
* ----------------------------------------------------------------------------

* integrator side
xpre0  vdd vss a0 vref pre tgate
xpre1  vdd vss a1 vref pre tgate
xs0    vdd vss in a0 s0 tgate_ci
xs1    vdd vss in a1 s1 tgate_ci

* C_H0 and C_H1, top plates on the fd_ota inputs
xch0   inp a0 sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xch1   inn a1 sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

* flip-around in hold
xf0    vdd vss a0 outn flip tgate
xf1    vdd vss a1 outp flip tgate

* buffer side on vbx, outputs shorted, while hold is low
xb0    vdd vss inp vbx samp tgate_ci
xb1    vdd vss inn vbx samp tgate_ci
xsh    vdd vss outp outn samp tgate

* ----------------------------------------------------------------------------
* Plate return
* ----------------------------------------------------------------------------

* The plates come back from the hold common mode (vcm + vbp - (V0 + V1)/2)
* carrying up to 1.6 pC. They land on the replica vbq for tick 38 and move to
* vbp at tick 39, so vbp sees only the offset between the two and the filtered
* follower in bias keeps its noise.
xrep   vdd vss vbp nbias vbq vbp_replica
xdump  vdd vss vbx vbq dump tgate
xkeep  vdd vss vbx vbp keep tgate

cw_vbx   vbx    vss  5f
cw_vbq   vbq    vss  5f
cw_dump  dump   vss  3f
cw_keep  keep   vss  3f

* ----------------------------------------------------------------------------
* Amplifier and common-mode feedback
* ----------------------------------------------------------------------------

xota   vdd vss inp inn outp outn cmc cmref nbias pbias fd_ota
xcmfb  vdd vss outp outn vcm cmref cmc ph1 ph1b ph2 ph2b sc_cmfb

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

cw_in    in     vss  10f
cw_a0    a0     vss  8f
cw_a1    a1     vss  8f
cw_inp   inp    vss  4f
cw_inn   inn    vss  4f
cw_outp  outp   vss  10f
cw_outn  outn   vss  10f
cw_vbp   vbp    vss  10f
cw_ph1   ph1    vss  5f
cw_ph2   ph2    vss  5f
cw_flip  flip   vss  3f
cw_samp  samp   vss  5f

* switch terminals, moved up from tgate and tgate_ci
cw_sw_in    in     vss  1.6f
cw_sw_a0    a0     vss  1.8f
cw_sw_a1    a1     vss  1.8f
cw_sw_vref  vref   vss  1f
cw_sw_inp   inp    vss  0.8f
cw_sw_inn   inn    vss  0.8f
cw_sw_vbp   vbp    vss  1.6f
cw_sw_outp  outp   vss  1f
cw_sw_outn  outn   vss  1f

.ends shbuf
