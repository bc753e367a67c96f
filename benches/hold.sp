hold: input hold and comparator against the ramp over two conversions

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* blocks that a configuration does not list as cells come from their schematics
.include spice/bias.sp
.include spice/law_ref.sp
.include spice/integrator.sp
.include spice/ramp_load.sp
.include spice/comparator.sp
.include spice/input_hold.sp

.include benches/hold_chain.sp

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
.endc
.end
