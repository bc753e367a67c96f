power_blocks: whole converter at 0.55 V (beyond the range, comparator on to the window's end) and at 0.40 V
* each block's supply pin on a sense source of its own; the reference's delivered power is counted with the load
* written by benches/make_power_deck.py
* the supply ramps from zero over 10 us and rst is released at 10 us;
* count 0 of the first conversion then begins at clock edge 298
* (72.8 us), and the input steps 40 us before each ramp, while the hold tracks
* the logic loads no code from the first 3 conversions after reset
* each block's power is read over the same frames as the convert decks' power

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.model conversion_logic d_cosim simulation="$ROOT/build/cosim/conversion_cosim.so" delay=1p
* the including deck defines the d_cosim model card conversion_logic, since
* the library's path lies in the project's build folder

.subckt damask_ramp VDD VSS IREF VREF vin clk_in rst_in
+ code0 code1 code2 code3 code4 code5 code6 code7 valid underrange overrange done

* analog chain
xbias vdd_bias VSS IREF ib_p ib_n ib_cmp vmid bias
xlaw vdd_law_ref VSS clk ib_int law_ref
xint vdd_integrator VSS ib_int vmid src_on reset sink_on vlin integrator
xsinh vdd_sinh_cell VSS ib_p ib_n vmid vlin ramp tail_gate_p tail_gate_p tail_gate_n tail_gate_n sinh_cell
xload vdd_load VSS VREF ramp ramp ramp_load
xhold vdd_input_hold VSS vin track vheld input_hold
xcmp vdd_comparator VSS ib_cmp ramp vheld cmp cmp_on comparator
cw_ramp ramp VSS 10f
cw_vin vin VSS 10f

* clock buffer
xclk1 clk_b clk_in vdd_buffers VSS sg13g2_inv_1
xclk2 clk clk_b vdd_buffers VSS sg13g2_inv_1

* logic crossing
aclk [clk rst_in cmp] [d_clk d_rst d_cmp] logic_in
alogic [d_rst d_cmp d_clk]
+ [d_cmp_on d_done d_ovr d_udr d_valid d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_track d_sink d_reset d_src] conversion_logic
actl [d_src d_reset d_sink d_track d_cmp_on] [src_drv reset_drv sink_drv track_drv cmp_on_drv] logic_out
aout [d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7 d_valid d_udr d_ovr d_done]
+ [code0 code1 code2 code3 code4 code5 code6 code7 valid underrange overrange done] logic_out

* control line buffers
xsrc1 src_b src_drv vdd_buffers VSS sg13g2_inv_1
xsrc2 src_on src_b vdd_buffers VSS sg13g2_inv_1
xrst1 reset_b reset_drv vdd_buffers VSS sg13g2_inv_1
xrst2 reset reset_b vdd_buffers VSS sg13g2_inv_1
xsnk1 sink_b sink_drv vdd_buffers VSS sg13g2_inv_1
xsnk2 sink_on sink_b vdd_buffers VSS sg13g2_inv_1
xtrk1 track_b track_drv vdd_buffers VSS sg13g2_inv_1
xtrk2 track track_b vdd_buffers VSS sg13g2_inv_1
xcon1 cmp_on_b cmp_on_drv vdd_buffers VSS sg13g2_inv_1
xcon2 cmp_on cmp_on_b vdd_buffers VSS sg13g2_inv_1
cw_src src_on VSS 5f
cw_reset reset VSS 5f
cw_sink sink_on VSS 5f
cw_track track VSS 5f
cw_cmp_on cmp_on VSS 5f

* bridges at the supply's own levels; 100 ps edges and delays, so the logic's
* timing is set by the clock and not by the bridge defaults
.model logic_in adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=100p fall_delay=100p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p input_load=1f)

vsense_bias VDD vdd_bias 0
vsense_law_ref VDD vdd_law_ref 0
vsense_integrator VDD vdd_integrator 0
vsense_sinh_cell VDD vdd_sinh_cell 0
vsense_load VDD vdd_load 0
vsense_input_hold VDD vdd_input_hold 0
vsense_comparator VDD vdd_comparator 0
vsense_buffers VDD vdd_buffers 0
.ends damask_ramp

vdd vdd 0 pwl(0 0 10.0000u {vdd})
vvref vref 0 {vref}
vsense_iref vdd vdd_iref 0
iref vdd_iref iref 100n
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
vsig sig 0 pwl(0 0.4 407.7539u 0.4 407.8539u 0.55 532.7539u 0.55 532.8539u 0.4)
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
save i(v.xadc.vsense_bias) i(v.xadc.vsense_law_ref) i(v.xadc.vsense_integrator) i(v.xadc.vsense_sinh_cell) i(v.xadc.vsense_load) i(v.xadc.vsense_input_hold) i(v.xadc.vsense_comparator) i(v.xadc.vsense_buffers) i(vsense_iref) v(xadc.ramp) v(vin_cmp) v(xadc.reset_drv) v(valid) v(underrange) v(overrange) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) i(vdd) v(vdd) i(vvref) v(vref)
tran 30.517578125n 654.8789u
* the reference is counted only while it delivers: current that returns into
* it came from the supply, which is counted already
let supply_power = -i(vdd) * v(vdd)
let reference_out = -i(vvref) * v(vref)
let reference_delivered = (reference_out + abs(reference_out)) / 2
let vdd_now = v(vdd)[length(v(vdd)) - 1]
let bias_current = i(v.xadc.vsense_bias)
meas tran bias_550mv_a avg bias_current from=3.872070313e-04 to=5.122070312e-04
let bias_550mv_uw = bias_550mv_a * vdd_now * 1e6
let law_ref_current = i(v.xadc.vsense_law_ref)
meas tran law_ref_550mv_a avg law_ref_current from=3.872070313e-04 to=5.122070312e-04
let law_ref_550mv_uw = law_ref_550mv_a * vdd_now * 1e6
let integrator_current = i(v.xadc.vsense_integrator)
meas tran integrator_550mv_a avg integrator_current from=3.872070313e-04 to=5.122070312e-04
let integrator_550mv_uw = integrator_550mv_a * vdd_now * 1e6
let sinh_cell_current = i(v.xadc.vsense_sinh_cell)
meas tran sinh_cell_550mv_a avg sinh_cell_current from=3.872070313e-04 to=5.122070312e-04
let sinh_cell_550mv_uw = sinh_cell_550mv_a * vdd_now * 1e6
let load_current = i(v.xadc.vsense_load)
meas tran load_550mv_a avg load_current from=3.872070313e-04 to=5.122070312e-04
let load_550mv_uw = load_550mv_a * vdd_now * 1e6
let input_hold_current = i(v.xadc.vsense_input_hold)
meas tran input_hold_550mv_a avg input_hold_current from=3.872070313e-04 to=5.122070312e-04
let input_hold_550mv_uw = input_hold_550mv_a * vdd_now * 1e6
let comparator_current = i(v.xadc.vsense_comparator)
meas tran comparator_550mv_a avg comparator_current from=3.872070313e-04 to=5.122070312e-04
let comparator_550mv_uw = comparator_550mv_a * vdd_now * 1e6
let buffers_current = i(v.xadc.vsense_buffers)
meas tran buffers_550mv_a avg buffers_current from=3.872070313e-04 to=5.122070312e-04
let buffers_550mv_uw = buffers_550mv_a * vdd_now * 1e6
meas tran iref_550mv_a avg i(vsense_iref) from=3.872070313e-04 to=5.122070312e-04
let bias_550mv_uw = bias_550mv_uw + iref_550mv_a * vdd_now * 1e6
meas tran reference_550mv_w avg reference_delivered from=3.872070313e-04 to=5.122070312e-04
let load_550mv_uw = load_550mv_uw + reference_550mv_w * 1e6
meas tran supply_550mv_a avg i(vdd) from=3.872070313e-04 to=5.122070312e-04
let total_550mv_uw = -supply_550mv_a * vdd_now * 1e6 + reference_550mv_w * 1e6
let sum_550mv_uw = bias_550mv_uw + law_ref_550mv_uw + integrator_550mv_uw + sinh_cell_550mv_uw + load_550mv_uw + input_hold_550mv_uw + comparator_550mv_uw + buffers_550mv_uw
echo "bias_550mv_uw = $&bias_550mv_uw"
echo "law_ref_550mv_uw = $&law_ref_550mv_uw"
echo "integrator_550mv_uw = $&integrator_550mv_uw"
echo "sinh_cell_550mv_uw = $&sinh_cell_550mv_uw"
echo "load_550mv_uw = $&load_550mv_uw"
echo "input_hold_550mv_uw = $&input_hold_550mv_uw"
echo "comparator_550mv_uw = $&comparator_550mv_uw"
echo "buffers_550mv_uw = $&buffers_550mv_uw"
echo "total_550mv_uw = $&total_550mv_uw"
echo "sum_550mv_uw = $&sum_550mv_uw"
let bias_current = i(v.xadc.vsense_bias)
meas tran bias_400mv_a avg bias_current from=5.122070312e-04 to=6.372070312e-04
let bias_400mv_uw = bias_400mv_a * vdd_now * 1e6
let law_ref_current = i(v.xadc.vsense_law_ref)
meas tran law_ref_400mv_a avg law_ref_current from=5.122070312e-04 to=6.372070312e-04
let law_ref_400mv_uw = law_ref_400mv_a * vdd_now * 1e6
let integrator_current = i(v.xadc.vsense_integrator)
meas tran integrator_400mv_a avg integrator_current from=5.122070312e-04 to=6.372070312e-04
let integrator_400mv_uw = integrator_400mv_a * vdd_now * 1e6
let sinh_cell_current = i(v.xadc.vsense_sinh_cell)
meas tran sinh_cell_400mv_a avg sinh_cell_current from=5.122070312e-04 to=6.372070312e-04
let sinh_cell_400mv_uw = sinh_cell_400mv_a * vdd_now * 1e6
let load_current = i(v.xadc.vsense_load)
meas tran load_400mv_a avg load_current from=5.122070312e-04 to=6.372070312e-04
let load_400mv_uw = load_400mv_a * vdd_now * 1e6
let input_hold_current = i(v.xadc.vsense_input_hold)
meas tran input_hold_400mv_a avg input_hold_current from=5.122070312e-04 to=6.372070312e-04
let input_hold_400mv_uw = input_hold_400mv_a * vdd_now * 1e6
let comparator_current = i(v.xadc.vsense_comparator)
meas tran comparator_400mv_a avg comparator_current from=5.122070312e-04 to=6.372070312e-04
let comparator_400mv_uw = comparator_400mv_a * vdd_now * 1e6
let buffers_current = i(v.xadc.vsense_buffers)
meas tran buffers_400mv_a avg buffers_current from=5.122070312e-04 to=6.372070312e-04
let buffers_400mv_uw = buffers_400mv_a * vdd_now * 1e6
meas tran iref_400mv_a avg i(vsense_iref) from=5.122070312e-04 to=6.372070312e-04
let bias_400mv_uw = bias_400mv_uw + iref_400mv_a * vdd_now * 1e6
meas tran reference_400mv_w avg reference_delivered from=5.122070312e-04 to=6.372070312e-04
let load_400mv_uw = load_400mv_uw + reference_400mv_w * 1e6
meas tran supply_400mv_a avg i(vdd) from=5.122070312e-04 to=6.372070312e-04
let total_400mv_uw = -supply_400mv_a * vdd_now * 1e6 + reference_400mv_w * 1e6
let sum_400mv_uw = bias_400mv_uw + law_ref_400mv_uw + integrator_400mv_uw + sinh_cell_400mv_uw + load_400mv_uw + input_hold_400mv_uw + comparator_400mv_uw + buffers_400mv_uw
echo "bias_400mv_uw = $&bias_400mv_uw"
echo "law_ref_400mv_uw = $&law_ref_400mv_uw"
echo "integrator_400mv_uw = $&integrator_400mv_uw"
echo "sinh_cell_400mv_uw = $&sinh_cell_400mv_uw"
echo "load_400mv_uw = $&load_400mv_uw"
echo "input_hold_400mv_uw = $&input_hold_400mv_uw"
echo "comparator_400mv_uw = $&comparator_400mv_uw"
echo "buffers_400mv_uw = $&buffers_400mv_uw"
echo "total_400mv_uw = $&total_400mv_uw"
echo "sum_400mv_uw = $&sum_400mv_uw"
linearize
let ramp = v(xadc.ramp)
let reset_mon = v(xadc.reset_drv)
set wr_singlescale
set wr_vecnames
wrdata convert.txt ramp vin_cmp reset_mon valid underrange overrange done code0 code1 code2 code3 code4 code5 code6 code7
.endc
.end
