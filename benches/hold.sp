hold: input hold and comparator against the ramp over two conversions

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* blocks that a configuration does not list as cells come from their schematics
.include spice/bias.sp
.include spice/law_ref.sp
.include spice/integrator.sp
.include spice/ramp_load.sp
.include spice/comparator.sp
.include spice/input_hold.sp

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

.control
set num_threads=1
optran 1 1 1 0 0 0
save v(held) v(cmp) v(vdd) i(vdd_hold) i(vdd_cmp)

* third conversion: track falls at 310.06 us, count 0 begins at 312.5 us and
* the ramp ends at 375 us; each input is reached by a step from across the
* range as tracking starts
let inputs = vector(3)
let firsts = vector(3)
compose inputs values 0.3 0.4 0.5
compose firsts values 0.5 0.3 0.3
let index = 0
foreach case low centre high
  let input_now = inputs[index]
  let first_now = firsts[index]
  alterparam vsample = $&input_now
  alterparam vafter = $&input_now
  alterparam vfirst = $&first_now
  reset
  tran 20n 375u uic

  let half = 0.5*v(vdd)[length(v(vdd))-1]
  let cmp_start = 1
  let t_trip = -1
  meas tran cmp_start find v(cmp) at=312.5u
  meas tran t_trip when v(cmp)=$&half rise=1 td=312.5u
  if cmp_start > half or t_trip < 312.5u
    echo "error: no comparator edge on the ramp at $&input_now V"
    quit 1
  end
  meas tran held_track find v(held) at=310u
  meas tran held_open find v(held) at=310.15u
  meas tran held_trip find v(held) at=t_trip
  let settling = 1000*(held_track - input_now)
  let pedestal = 1000*(held_open - input_now)
  let kick = 1000*(held_trip - held_open)
  let error = 1000*(held_trip - input_now)
  let trip_count = (t_trip - 312.5u)/244.140625n
  echo "trip_count_$case = $&trip_count"
  echo "settling_mv = $&settling"
  echo "pedestal_{$case}_mv = $&pedestal"
  echo "kick_{$case}_mv = $&kick"
  echo "held_error_{$case}_mv = $&error"
  echo "input_{$case}_v = $&input_now"

  if index = 0
    set pedestal_low = $&pedestal
    set kick_low = $&kick
  end
  if index = 1
    let hold_current = -i(vdd_hold)
    let cmp_current = -i(vdd_cmp)
    meas tran hold_average avg hold_current from=250u to=375u
    meas tran cmp_average avg cmp_current from=250u to=375u
    let hold_supply = 1e9*hold_average
    let cmp_supply = 1e6*cmp_average
    echo "hold_supply_na = $&hold_supply"
    echo "comparator_supply_ua = $&cmp_supply"
  end
  if index = 2
    let pedestal_span = pedestal - $pedestal_low
    let kick_span = kick - $kick_low
    echo "pedestal_span_mv = $&pedestal_span"
    echo "kick_span_mv = $&kick_span"
  end
  let index = index + 1
end

* droop with the ramp at rest below every held input, as before the trip, so
* only leakage moves the held node; the input moves 100 mV towards the centre
* as the switch opens, once from each end of the range
alterparam frozen = 1
let index = 0
foreach case up down
  let input_now = inputs[2*index]
  alterparam vsample = $&input_now
  alterparam vafter = 0.4
  alterparam vfirst = $&input_now
  reset
  tran 20n 375u uic

  let half = 0.5*v(vdd)[length(v(vdd))-1]
  let cmp_peak = 1
  meas tran cmp_peak max v(cmp) from=310.15u to=374.9u
  if cmp_peak > half
    echo "error: the comparator tripped with the ramp at rest, droop run $case"
    quit 1
  end
  meas tran held_open find v(held) at=310.15u
  meas tran held_end find v(held) at=374.9u
  let droop = 1000*(held_end - held_open)
  let across = 1000*(0.4 - input_now)
  echo "droop_mv = $&droop"
  echo "droop_{$case}_mv = $&droop"
  echo "droop_{$case}_across_mv = $&across"
  let window = 374.9 - 310.15
  echo "droop_window_us = $&window"
  let index = index + 1
end
.endc
.end
