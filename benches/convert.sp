convert: whole converter at both range ends and mid-scale
* inputs 0.30, 0.40 and 0.50 V
* written by benches/make_convert_decks.py
* the supply ramps from zero over 10 us and rst is released at 10 us;
* count 0 of the first conversion then begins at clock edge 298
* (72.8 us), and the input steps 40 us before each ramp, while the hold tracks
* the logic loads no code from the first 3 conversions after reset, and the power
* is taken from the second conversion after them

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.model conversion_logic d_cosim simulation="$ROOT/build/cosim/conversion_cosim.so" delay=1p
.include spice/damask_ramp.sp

vdd vdd 0 pwl(0 0 10.0000u {vdd})
vvref vref 0 {vref}
iref vdd iref 100n
* the reference pin's pad and wiring, about 1 pF: with the ideal source alone
* the node iref stopped runs on a time step too small at a clock edge
ciref iref 0 1p
* the clock is a 4.096 MHz square, 1.4 ns from 10 to 90 %, mid-rise 0.45 ns into
* each period. its corners are breakpoints, so every edge gets time points of
* its own. a smooth source (a tanh of a sine) let every edge pass inside one
* 30 ns step, since no node of the clock path or of law_ref's phase gates
* moves enough charge to reach chgtol; a step that ended partway up an edge
* stopped a run on a time step too small
vclk clk_in 0 pulse(0 {vdd} 243.7156n 1.7500n 1.7500n 120.3203n 244.140625n)
vrst rst_in 0 pwl(0 0 10.0000u {vdd} 10.0010u 0)
vsig sig 0 pwl(0 0.3 532.7539u 0.3 532.8539u 0.4 657.7539u 0.4 657.8539u 0.5)
rsig sig vin_cmp 1k

xadc vdd 0 iref vref vin_cmp clk_in rst_in
+ code0 code1 code2 code3 code4 code5 code6 code7 valid underrange overrange done damask_ramp

* reltol is relaxed to 1e-3 for the whole converter: a three-conversion run at
* tt latched the same codes as at 1e-4 in two thirds of the time
* the XSPICE bridges make ngspice cut trtol to 1, which costs every analog
* edge several times its time steps; xtrtol=7 restores the analog default and
* left the codes of the three-conversion run at tt unchanged in 0.41 of the time
* chgtol=5e-14: law_ref's switched capacitor made the time step follow the
* default 1e-14 C of charge error at every clock edge; at 1e-13 the convert
* bench at tt latched the same codes, and its power moved by 0.6%, in a fifth
* of the time. 5e-14 and rshunt=1e12, as in the ramp bench, against a time step
* too small
.option method=gear reltol=1e-3 xtrtol=7 chgtol=5e-14 rshunt=1e12

.control
set num_threads=1
save v(xadc.ramp) v(vin_cmp) v(xadc.reset_drv) v(valid) v(underrange) v(overrange) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) i(vdd) v(vdd) i(vvref) v(vref)
tran 30.517578125n 779.8789u
meas tran supply_a avg i(vdd) from=572.7539u to=697.7539u
meas tran supply_v find v(vdd) at=572.7539u
let supply_power = -supply_a * supply_v * 1e6
* the reference is counted only while it delivers: current that returns into
* it came from the supply, which is counted already
let reference_out = -i(vvref) * v(vref)
let reference_delivered = (reference_out + abs(reference_out)) / 2
meas tran reference_w avg reference_delivered from=572.7539u to=697.7539u
meas tran reference_a avg i(vvref) from=572.7539u to=697.7539u
let reference_power = reference_w * 1e6
let reference_current = -reference_a * 1e9
let power = supply_power + reference_power
echo "supply_uw = $&supply_power"
echo "reference_uw = $&reference_power"
echo "reference_mean_na = $&reference_current"
echo "power_uw = $&power"
linearize
let ramp = v(xadc.ramp)
let reset_mon = v(xadc.reset_drv)
set wr_singlescale
set wr_vecnames
wrdata convert.txt ramp vin_cmp reset_mon valid underrange overrange done code0 code1 code2 code3 code4 code5 code6 code7
.endc
.end
