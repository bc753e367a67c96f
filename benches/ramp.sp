ramp chain, input hold and comparator over six conversions
* the supply ramps from zero with every node at zero, so no operating point is
* needed and the first conversions show start-up; phases come from pulses
* through kit inverters
* the fourth conversion is recorded, so count 0 of its ramp begins at 1792
* counts (437.5 us); V_MID and the integrator's start settle over the first
* three, as the logic's discard of three conversions assumes
* the ramp bench reads the ramp at every count, and the centre bench reads the
* comparator's trip with the input at 0.4 V; the fifth and sixth conversions,
* at 0.32 and 0.48 V, give the centre bench the comparator's excess on steeper
* slopes, after start-up and clear of the fourth

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* blocks that a configuration does not list as cells come from their schematics
.include spice/bias.sp
.include spice/law_ref.sp
.include spice/integrator.sp
.include spice/ramp_load.sp
.include spice/comparator.sp
.include spice/input_hold.sp

vdd vdd 0 pwl(0 0 5u {vdd})
vvref vref 0 {vref}
iref vdd iref 100n
* the reference pin's pad and wiring, about 1 pF: with the ideal source alone
* the node iref stopped runs on a time step too small at a clock edge
ciref iref 0 1p

* count clock, a smooth 4.096 MHz square inverted through a kit inverter, so
* that law_ref's clock rises 0.45 ns after each count starts, as the
* converter's buffered clock does
bclk clk_in 0 v = {vdd} / 2 * (1 + tanh(60 * sin(2 * pi * 4.096e6 * time - 0.0115 + pi)))
xclk clk clk_in vdd 0 sg13g2_inv_1

* reset 0-111, predischarge 112-245, pre-roll and ramp 246-511; the hold
* tracks in 0-245
vreset_in reset_in 0 pulse({vdd} 0 0 1n 1n 27.34375u 125u)
vsink_in sink_in 0 pulse({vdd} 0 27.34375u 1n 1n 32.71484375u 125u)
vsrc_in src_in 0 pulse({vdd} 0 60.05859375u 1n 1n 64.94140625u 125u)
vtrack_in track_in 0 pulse({vdd} 0 0 1n 1n 60.05859375u 125u)
xbuf_reset reset reset_in vdd 0 sg13g2_inv_1
xbuf_sink sink_on sink_in vdd 0 sg13g2_inv_1
xbuf_src src_on src_in vdd 0 sg13g2_inv_1
xbuf_track track track_in vdd 0 sg13g2_inv_1
* comparator bias line from count 480 (224 counts into the period) to the end
* of the window at count 257, as the logic holds it for an input beyond the
* range; the logic drops it earlier, four counts after a trip, once every
* figure read here has passed
vcmp_on_in cmp_on_in 0 pulse({vdd} 0 54.6875u 1n 1n 70.80078125u 125u)
xbuf_cmp_on cmp_on cmp_on_in vdd 0 sg13g2_inv_1

xbias vdd 0 iref ib_p ib_n ib_cmp vmid bias
xlaw vdd 0 clk ib_int law_ref
xint vdd 0 ib_int vmid src_on reset sink_on vlin integrator
xsinh vdd 0 ib_p ib_n vmid vlin ramp tail_gate_p tail_gate_p tail_gate_n tail_gate_n sinh_cell
xload vdd 0 vref ramp ramp ramp_load
* input steps while the hold tracks
vvin vin_src 0 pwl(0 0.4 505u 0.4 505.1u 0.32 630u 0.32 630.1u 0.48)
rvin vin_src vin 1k
xhold vdd 0 vin track vheld input_hold
xcmp vdd 0 ib_cmp ramp vheld cmp cmp_on comparator

* reltol is relaxed to 1e-3: law_ref's clock edges took the run at 1e-4 past
* 20 minutes at tt. on law_ref's first sizing in the converter, the law's
* amplitude and scale at tt moved by 0.1% at most between the two settings
* chgtol=5e-14: the default 1e-14 C of charge error set the time step at every
* clock edge. at 1e-13 the law's centre, scale and amplitude, the finest step,
* the reach and the comparator's excess at tt moved by 0.4% at most against
* the default, in a third of the time, but three runs stopped on a time step
* too small at a clock edge (the failure log); 5e-14 passed all three again
* rshunt=1e12 gives every node 1 pA per volt to ground, which cleared one of
* them alone
.option method=gear reltol=1e-3 chgtol=5e-14 rshunt=1e12

.control
set num_threads=1
save v(ramp) v(cmp) v(vmid) v(vlin)
tran 20n 750.2u uic
meas tran vmid_v find v(vmid) at=440u
meas tran vlin_start_v find v(vlin) at=437.5u
meas tran vlin_end_v find v(vlin) at=500u
wrdata ramp.txt v(ramp)
set wr_singlescale
set wr_vecnames
let ramp = v(ramp)
let cmp = v(cmp)
wrdata centre.txt ramp cmp
.endc
.end
