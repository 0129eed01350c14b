* ============================================================================
* integrator.spice   autozeroed integrating TIA with trimmed feedback
* ============================================================================

.subckt integrator vdd vss we vref out nbias pbias rst azi azs t0 t1 t2 t3
+ t4 t5
xcore   vdd vss we we vref out az az nbias pbias rst azi azs t0 t1 t2 t3 t4
+       t5 integrator_core

.ends integrator

* The loop benches open the main input (inn) or the auxiliary input (aza)
* of this core, so both loops are measured on the same netlist.
.subckt integrator_core vdd vss we inn vref out az aza nbias pbias rst azi
+ azs t0 t1 t2 t3 t4 t5

* ----------------------------------------------------------------------------
* Control drivers
* ----------------------------------------------------------------------------

* Two inverters per control, so the sequencer's bridge sees one gate.
xdrst1  vdd vss rst    rstn   inv
xdrst2  vdd vss rstn   rstd   inv
xdazi1  vdd vss azi    azin   inv
xdazi2  vdd vss azin   azid   inv
xdazs1  vdd vss azs    azsn   inv
xdazs2  vdd vss azsn   azsd   inv

* ----------------------------------------------------------------------------
* Amplifier and feedback
* ----------------------------------------------------------------------------

xota    vdd vss vref inn aza out nbias pbias ota

* C_F0, 4.04 pF, top plate on the summing node
xcf0    we out sky130_fd_pr__cap_mim_m3_1 W=44.79 L=44.79 MF=1
xtrim   vdd vss we out vref t0 t1 t2 t3 t4 t5 trim_array

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------

xswrst  vdd vss we  out  rstd tgate_ci

* SW_XS is built from low-Vt devices. A standard tgate is nearly off at
* 0.8 V at ss, 1.62 V and 0 C, and its resistance lets the main pair follow
* out through C_F, which slows the autozero loop about tenfold. Half-size
* dummies on both sides take back the channel charge at tick 31, which the
* 1 nF electrode would otherwise return inside the window.
xswxsn  we azid vref vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xswxsp  we azin vref vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1
+       ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
xdxsnw  we azin we vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdxsnr  vref azin vref vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdxspw  we azid we vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xdxspr  vref azid vref vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xswaz   vdd vss out az   azsd tgate_ci

* C_OFF, 0.5 pF
xcoff   az vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1

.ends integrator_core
