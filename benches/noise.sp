noise: ramp node and comparator noise at mid-scale, with the sampled terms
* the specification's sum in power: the ramp node's noise taken at the ramp
* node, the comparator's own noise at its output over its low-frequency gain,
* and the sampled terms; kT/C of the hold sits at the comparator's input
* already, the other sampled terms are referred to the ramp by the centre gain
* estimate from .noise: ngspice has no periodic noise analysis

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* law_ref's core on a resistor in place of its switched capacitor, since
* .noise cannot take a switch, so the integrator current's figure is an
* estimate from the resistor's thermal noise. the resistor is 1/(f*C_S) at
* 4.096 MHz for the 205 fF that the cell's switches deliver at tt, scaled with
* the MIM's corner as the switched capacitor is
.include spice/law_ref.sp
.subckt law_ref_resistor VDD VSS ib_int
rs VDD degen {1 / (4.096e6 * 205f * cap_carea / 1.5e-15)}
xcore VDD VSS degen ib_int law_ref_core
.ends law_ref_resistor

vdd vdd 0 {vdd}
vvref vref 0 {vref}
iref vdd iref 100n

* reset closed, source and sink steered to their dumps
vreset_in reset_in 0 0
vsink_in sink_in 0 {vdd}
vsrc_in src_in 0 {vdd}
xbuf_reset reset reset_in vdd 0 sg13g2_inv_1
xbuf_sink sink_on sink_in vdd 0 sg13g2_inv_1
xbuf_src src_on src_in vdd 0 sg13g2_inv_1
* the comparators' bias line high, as from count 480 to the trip
vcmp_on_in cmp_on_in 0 0
xbuf_cmp_on cmp_on cmp_on_in vdd 0 sg13g2_inv_1

xbias vdd 0 iref ib_p ib_n ib_cmp vmid bias
xlaw vdd 0 ib_int law_ref_resistor
* a probe that moves the sinh cell's input against the frozen integrator to
* read the centre gain
xint vdd 0 ib_int vmid src_on reset sink_on vlin_int integrator
vlin_probe vlin vlin_int 0
xsinh vdd 0 ib_p ib_n vmid vlin ramp tail_gate_p tail_gate_p tail_gate_n tail_gate_n sinh_cell
xload vdd 0 vref ramp ramp ramp_load
vvin vin_src 0 dc 0.4 ac 1
rvin vin_src vin 1k
vtrack_in track_in 0 0
xbuf_track track track_in vdd 0 sg13g2_inv_1
xhold vdd 0 vin track vheld input_hold
xcmp vdd 0 ib_cmp ramp vheld cmp cmp_on comparator
* ac current into the held node, to read the hold capacitance with the switch open
ichold 0 vheld dc 0 ac 0
* ac current into the integrator node, to read its capacitance at 1 GHz
icint 0 vlin_int dc 0 ac 0

* comparator alone
* a second comparator on its own bias copy, both inputs on fixed sources, so
* its output carries its own noise and its bias's; the ramp side is set to the
* trip point and the held side to the held input at the first comparator's trip
iref_cmp vdd iref_cmp 100n
xbias_cmp vdd 0 iref_cmp ib_p_cmp ib_n_cmp ib_cmp_alone vmid_cmp bias
vib_p_cmp ib_p_cmp 0 0.6
vib_n_cmp ib_n_cmp 0 0.6
vramp_fix ramp_fix 0 dc 0.4 ac 0
vheld_fix held_fix 0 dc 0.4
xcmp_alone vdd 0 ib_cmp_alone ramp_fix held_fix cmp_alone cmp_on comparator

* integrator source current
* a bias, law_ref and integrator copy with the source steered into a sense
* source at the corner's V_MID, set from the operating point below; its current noise is
* read through a noiseless transresistance of 1 ohm, and the fixed sense keeps
* vmid's own noise from driving current through the integrating capacitor
iref_src vdd iref_src 100n
xbias_src vdd 0 iref_src ib_p_src ib_n_src ib_cmp_src vmid_src bias
xlaw_src vdd 0 ib_int_src law_ref_resistor
vib_p_src ib_p_src 0 0.6
vib_n_src ib_n_src 0 0.6
vib_cmp_src vdd ib_cmp_src 0.6
xint_src vdd 0 ib_int_src vmid_src src_on_src reset_src sink_on_src vlin_src integrator
vsense vlin_src vfix_src 0
vfix_src vfix_src 0 0.44
hsense sense 0 vsense 1
vsrc_src_in src_src_in 0 0
vreset_src_in reset_src_in 0 {vdd}
vsink_src_in sink_src_in 0 {vdd}
xbuf_src_src src_on_src src_src_in vdd 0 sg13g2_inv_1
xbuf_reset_src reset_src reset_src_in vdd 0 sg13g2_inv_1
xbuf_sink_src sink_on_src sink_src_in vdd 0 sg13g2_inv_1

.control
set num_threads=1
optran 1 1 1 0 0 0

* every figure that must outlive its plot is kept as a variable
op
set vmid_v = $&v(vmid)
set ramp_v = $&v(ramp)
set supply_v = $&v(vdd)
echo "vmid_v = $vmid_v"
echo "ramp_centre_v = $ramp_v"
if $vmid_v < 0.2 | $vmid_v > 0.9
  echo "noise: vmid out of range, operating point not trusted"
  quit 1
end
if $ramp_v < 0.3 | $ramp_v > 0.5
  echo "noise: ramp not at mid-scale, operating point not trusted"
  quit 1
end

* centre gain
dc vlin_probe -1m 1m 1m
let gain = (v(ramp)[2] - v(ramp)[0]) / 2m
set gain_centre = $&gain
echo "centre_gain = $gain_centre"

* trip point, three passes
dc vvin 0.3 0.5 0.5m
meas dc trip when v(cmp)=0.5*v(vdd) cross=1
let lo = trip - 1m
let hi = trip + 1m
dc vvin $&lo $&hi 5u
meas dc trip when v(cmp)=0.5*v(vdd) cross=1
let lo = trip - 10u
let hi = trip + 10u
dc vvin $&lo $&hi 50n
meas dc trip when v(cmp)=0.5*v(vdd) cross=1
set trip_v = $&trip
alter vvin dc = $trip_v
op
let rel = v(cmp) / v(vdd)
set cmp_rel = $&rel
set held_v = $&v(vheld)
echo "trip_input_v = $trip_v"
echo "cmp_at_trip_rel = $cmp_rel"
if $cmp_rel < 0.1 | $cmp_rel > 0.9
  echo "noise: comparator not held at its trip point"
  quit 1
end

* the lone comparator's trip on its ramp side, held side at the held input
alter vheld_fix dc = $held_v
let lo = $ramp_v - 20m
let hi = $ramp_v + 20m
dc vramp_fix $&lo $&hi 0.1m
meas dc trip_alone when v(cmp_alone)=0.5*v(vdd) cross=1
let lo = trip_alone - 0.2m
let hi = trip_alone + 0.2m
dc vramp_fix $&lo $&hi 1u
meas dc trip_alone when v(cmp_alone)=0.5*v(vdd) cross=1
let lo = trip_alone - 2u
let hi = trip_alone + 2u
dc vramp_fix $&lo $&hi 10n
meas dc trip_alone when v(cmp_alone)=0.5*v(vdd) cross=1
set trip_alone_v = $&trip_alone
alter vramp_fix dc = $trip_alone_v

* integrator sense at the corner's V_MID
alter vfix_src dc = $vmid_v
op
let rel = v(cmp_alone) / v(vdd)
set cmp_alone_rel = $&rel
let source_a = abs(i(vsense))
set source_current = $&source_a
echo "comparator_trip_ramp_v = $trip_alone_v"
echo "comparator_at_trip_rel = $cmp_alone_rel"
echo "integrator_sense_v = $&v(vfix_src)"
if $cmp_alone_rel < 0.1 | $cmp_alone_rel > 0.9
  echo "noise: lone comparator not held at its trip point"
  quit 1
end
let rel = v(cmp) / v(vdd)
set cmp_rel = $&rel
if $cmp_rel < 0.1 | $cmp_rel > 0.9
  echo "noise: comparator left its trip point"
  quit 1
end

* low-frequency gains at the trip points: the chain's from the input, the
* lone comparator's from its ramp side
alter vramp_fix ac = 1
ac lin 1 100 100
let g = mag(v(cmp))
set gain_chain = $&g
let gdb = db(g)
set gain_chain_db = $&gdb
let g = mag(v(cmp_alone))
set gain_lf = $&g
let gdb = db(g)
echo "chain_gain_db = $gain_chain_db"
echo "comparator_gain_db = $&gdb"
if $gain_chain < 100
  echo "noise: chain gain too low for a trip point"
  quit 1
end
if $gain_lf < 100
  echo "noise: comparator gain too low for a trip point"
  quit 1
end
alter vramp_fix ac = 0

* integrator node capacitance
alter vvin ac = 0
alter icint ac = 1
ac lin 1 1g 1g
let c = 1 / (2 * pi * 1e9 * mag(v(vlin_int)))
set c_int = $&c
let c_pf = c * 1e12
echo "c_int_pf = $&c_pf"
alter icint ac = 0
alter vvin ac = 1

* comparator, input-referred by its own gain
alter vramp_fix ac = 1
noise v(cmp_alone) vramp_fix dec 20 100 10meg 1
let n = onoise_total / $gain_lf * 1e6
set comparator_uv = $&n
setplot previous
let comparator_density = onoise_spectrum / $gain_lf
set comparator_plot = $curplot
alter vramp_fix ac = 0

* ramp node
noise v(ramp) vvin dec 20 100 10meg 1
let n = onoise_total * 1e6
set ramp_uv = $&n
setplot previous
let comparator_density = {$comparator_plot}.comparator_density
if length(comparator_density) <> length(onoise_spectrum)
  echo "noise: ramp and comparator spectra on different grids"
  quit 1
end
let onoise_spectrum = sqrt(onoise_spectrum^2 + comparator_density^2)
print onoise_spectrum > noise_plot.txt

* vmid, sampled onto the integrator when reset opens: the pairs see live vmid
* 66.4 us later at the centre count, so the variance is that of the held value
* less the live one, the spectrum weighted by 4 sin^2(pi f 66.4 us)
noise v(vmid) vvin dec 20 100 10meg 1
setplot previous
let nn = length(frequency)
let fm = (frequency[1,nn-1] + frequency[0,nn-2]) / 2
let band = (onoise_spectrum[0,nn-2]^2 + onoise_spectrum[1,nn-1]^2) / 2 * (frequency[1,nn-1] - frequency[0,nn-2])
let held = 4 * sin(pi * fm * 66.4e-6)^2
let n = sqrt(mean(band * held) * length(band)) * $gain_centre * 1e6
set vmid_uv = $&n

* integrator source current
* thermal and flicker, integrated on the capacitor from the end of reset to
* the centre count: charge variance is the current spectrum through the
* window sin^2(pi f T)/(pi f)^2 with T = 65 us
* the source carries 47.5 nA at 27 C, scaled by absolute temperature and the
* MIM's corner: about 39 nA at 0 C with the MIM at 0.9, 60 nA at 70 C at 1.1
if $source_current < 30e-9 | $source_current > 75e-9
  echo "noise: integrator source current off, operating point not trusted"
  quit 1
end
noise v(sense) vvin dec 20 100 10meg 1
setplot previous
let nn = length(frequency)
let fm = (frequency[1,nn-1] + frequency[0,nn-2]) / 2
let band = (onoise_spectrum[0,nn-2]^2 + onoise_spectrum[1,nn-1]^2) / 2 * (frequency[1,nn-1] - frequency[0,nn-2])
let window = (sin(pi * fm * 65e-6) / (pi * fm))^2
let n = sqrt(mean(band * window) * length(band)) / $c_int * $gain_centre * 1e6
set integ_uv = $&n
let shot = sqrt(1.602177e-19 * $source_current * 65e-6) / $c_int * $gain_centre * 1e6
echo "integrator_shot_uv = $&shot"

* hold capacitance with the switch open
alter vtrack_in dc = $supply_v
alter vvin ac = 0
alter ichold ac = 1
op
ac lin 1 1g 1g
let c = 1 / (2 * pi * 1e9 * mag(v(vheld)))
set c_hold = $&c
let c_pf = c * 1e12
echo "c_hold_pf = $&c_pf"

* kT/C of the integrator and the hold
let kelvin = @rvin[temp] + 273.15
let ktc = sqrt(1.380649e-23 * kelvin / $c_int) * $gain_centre * 1e6
let kt_hold = sqrt(1.380649e-23 * kelvin / $c_hold) * 1e6

* power sum
let total = sqrt($ramp_uv^2 + $comparator_uv^2 + $vmid_uv^2 + ktc^2 + $integ_uv^2 + kt_hold^2)
echo "ramp_uv = $ramp_uv"
echo "comparator_uv = $comparator_uv"
echo "vmid_uv = $vmid_uv"
echo "ktc_uv = $&ktc"
echo "integrator_uv = $integ_uv"
echo "hold_ktc_uv = $&kt_hold"
echo "total_uv = $&total"
.endc
.end
