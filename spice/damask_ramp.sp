* the including deck defines the d_cosim model card conversion_logic, since
* the library's path lies in the project's build folder

.subckt damask_ramp VDD VSS IREF VREF vin clk_in rst_in
+ code0 code1 code2 code3 code4 code5 code6 code7 valid underrange overrange done

* analog chain
xbias VDD VSS IREF ib_p ib_n ib_cmp vmid bias
xlaw VDD VSS clk ib_int law_ref
xint VDD VSS ib_int vmid src_on reset sink_on vlin integrator
xsinh VDD VSS ib_p ib_n vmid vlin ramp tail_gate_p tail_gate_p tail_gate_n tail_gate_n sinh_cell
xload VDD VSS VREF ramp ramp ramp_load
xhold VDD VSS vin track vheld input_hold
xcmp VDD VSS ib_cmp ramp vheld cmp cmp_on comparator
cw_ramp ramp VSS 10f
cw_vin vin VSS 10f

* clock buffer
xclk1 clk_b clk_in VDD VSS sg13g2_inv_1
xclk2 clk clk_b VDD VSS sg13g2_inv_1

* logic crossing
aclk [clk rst_in cmp] [d_clk d_rst d_cmp] logic_in
alogic [d_rst d_cmp d_clk]
+ [d_cmp_on d_done d_ovr d_udr d_valid d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_track d_sink d_reset d_src] conversion_logic
actl [d_src d_reset d_sink d_track d_cmp_on] [src_drv reset_drv sink_drv track_drv cmp_on_drv] logic_out
aout [d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7 d_valid d_udr d_ovr d_done]
+ [code0 code1 code2 code3 code4 code5 code6 code7 valid underrange overrange done] logic_out

* control line buffers
xsrc1 src_b src_drv VDD VSS sg13g2_inv_1
xsrc2 src_on src_b VDD VSS sg13g2_inv_1
xrst1 reset_b reset_drv VDD VSS sg13g2_inv_1
xrst2 reset reset_b VDD VSS sg13g2_inv_1
xsnk1 sink_b sink_drv VDD VSS sg13g2_inv_1
xsnk2 sink_on sink_b VDD VSS sg13g2_inv_1
xtrk1 track_b track_drv VDD VSS sg13g2_inv_1
xtrk2 track track_b VDD VSS sg13g2_inv_1
xcon1 cmp_on_b cmp_on_drv VDD VSS sg13g2_inv_1
xcon2 cmp_on cmp_on_b VDD VSS sg13g2_inv_1
cw_src src_on VSS 5f
cw_reset reset VSS 5f
cw_sink sink_on VSS 5f
cw_track track VSS 5f
cw_cmp_on cmp_on VSS 5f

* bridges at the supply's own levels; 100 ps edges and delays, so the logic's
* timing is set by the clock and not by the bridge defaults
.model logic_in adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=100p fall_delay=100p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p input_load=1f)

.ends damask_ramp
