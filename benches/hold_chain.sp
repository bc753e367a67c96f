* the ramp chain, input hold and comparator with their sources and options,
* shared by the hold and hold_droop benches, which include it after the cells

.param vfirst=0.5 vsample=0.3 vafter=0.3 frozen=0

* the hold and the comparator have supplies of their own, to read their currents
vdd vdd 0 pwl(0 0 5u {vdd})
vdd_hold vdd_hold 0 pwl(0 0 5u {vdd})
vdd_cmp vdd_cmp 0 pwl(0 0 5u {vdd})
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

* reset 0-111, predischarge 112-245, pre-roll and ramp 246-511, track 0-245
* with frozen = 1 the source never starts, so the ramp rests at its lowest point
vreset_in reset_in 0 pulse({vdd} 0 0 1n 1n 27.34375u 125u)
vsink_in sink_in 0 pulse({vdd} 0 27.34375u 1n 1n 32.71484375u 125u)
vsrc_in src_in 0 pulse({vdd} {vdd*frozen} 60.05859375u 1n 1n 64.94140625u 125u)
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
xhold vdd_hold 0 vin track held input_hold
xcmp vdd_cmp 0 ib_cmp ramp held cmp cmp_on comparator
cw_ramp ramp 0 10f
cw_vin vin 0 10f

* the input steps to its sample as the third conversion starts tracking, and
* in the droop runs moves by 100 mV once the switch is open
* the third conversion, because at ss_cold the second ramp still lags the
* steady ones by many counts and can miss 0.5 V
vvin vin_src 0 pwl(0 {vfirst} 250u {vfirst} 250.1u {vsample} 310.2u {vsample} 310.3u {vafter})
rvin vin_src vin 1k

* reltol=1e-3: with law_ref's switched capacitor at the count clock the bench
* at reltol 1e-4 and the default chgtol ran past 30 minutes at ss_cold.
* against a run at reltol 1e-4 with chgtol 1e-13 (20 minutes), the run at
* 1e-3 moved every hold row at ss_cold by 0.0003 mV at most, in a quarter of
* the time. chgtol and rshunt as in the ramp bench, against a time step too
* small; on the 34 pF hold capacitor rshunt's 0.4 pA moves the held input by
* 1 uV in a hold
.option method=gear reltol=1e-3 chgtol=5e-14 rshunt=1e12
