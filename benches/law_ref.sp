law_ref: start-up, current against temperature, ripple on the ramp
* copy a starts from a supply ramp and feeds the integrator through one
* conversion's phases, so the ramp of counts 0 to 255 runs from 62.5 to 125 us
* copy b starts on a steady supply from the dead state

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/law_ref.sp
.include spice/integrator.sp

* copy a and the integrator have supplies of their own, to read copy a's
vdd vdd 0 pwl(0 0 5u {vdd})
vdd_ref vdd_ref 0 pwl(0 0 5u {vdd})

* count clock
* inverted here so that law_ref's clock rises 0.45 ns after each count
* starts, as the converter's buffered clock does
bclk clk_in 0 v = {vdd} / 2 * (1 + tanh(60 * sin(2 * pi * 4.096e6 * time - 0.0115 + pi)))
xclk clk clk_in vdd 0 sg13g2_inv_1

* reset 0-111, predischarge 112-245, pre-roll and ramp 246-511
vreset_in reset_in 0 pulse({vdd} 0 0 1n 1n 27.34375u 125u)
vsink_in sink_in 0 pulse({vdd} 0 27.34375u 1n 1n 32.71484375u 125u)
vsrc_in src_in 0 pulse({vdd} 0 60.05859375u 1n 1n 64.94140625u 125u)
xbuf_reset reset reset_in vdd 0 sg13g2_inv_1
xbuf_sink sink_on sink_in vdd 0 sg13g2_inv_1
xbuf_src src_on src_in vdd 0 sg13g2_inv_1

* copy a
* V_MID from a source near its typical value: the integrator's node is read
* only for its deviation from a straight line within each count
xref vdd_ref 0 clk ib_ref law_ref
vsense ib_int ib_ref 0
vvmid vmid 0 0.45
xint vdd 0 ib_int vmid src_on reset sink_on vlin integrator

* copy b, from the dead state
* no current, both gates off and degen at VDD; its output runs into a source
* at the integrator diode's level
vdd_dead vdd_dead 0 {vdd}
xclk_dead clk_dead clk_in vdd_dead 0 sg13g2_inv_1
xref_dead vdd_dead 0 clk_dead ib_dead law_ref
vsense_dead ib_dead 0 0.7
.ic v(xref_dead.xcore.gate_p)={vdd} v(xref_dead.xcore.pa_m)={vdd} v(xref_dead.xcore.pb_m)={vdd} v(xref_dead.degen)={vdd} v(xref_dead.plate)={vdd}
+ v(xref_dead.xcore.gate_n)=0 v(xref_dead.xcore.kick)=0 v(ib_dead)=0.7

* kick device's leakage
* a copy of xkick, sized as in law_ref, with its terminals driven to copy a's
* gate_p, kick and gate_n, so its drain current is the running cell's leakage
* from gate_p. a probe inside the cell would need a source in its netlist
ekick_drain kick_drain 0 xref.xcore.gate_p 0 1
ekick_gate kick_gate 0 xref.xcore.kick 0 1
ekick_source kick_source 0 xref.xcore.gate_n 0 1
vkick_sense kick_drain kick_drain_in 0
xkick_copy kick_drain_in kick_gate kick_source 0 sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.96u pd=0.96u

.option method=gear reltol=1e-4

.control
set num_threads=1
save i(vsense) i(vsense_dead) i(vdd_ref) v(vlin) i(vkick_sense)
tran 20n 125.5u uic

* leakage over the ramp's 256 counts
let kick_drain_pa = i(vkick_sense) * 1e12
meas tran kick_leak_pa avg kick_drain_pa from=62.5u to=125u

let i_out = i(vsense)
let i_dead = -i(vsense_dead)
let i_supply = -i(vdd_ref)
let vlin = v(vlin)
set wr_singlescale
set wr_vecnames
wrdata lawref.txt i_out i_dead i_supply vlin
.endc
.end
