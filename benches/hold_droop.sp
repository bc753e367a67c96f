hold_droop: input hold and comparator with the ramp at rest, the input moved across the open switch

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

* third conversion, as in the hold bench: track falls at 310.06 us and the
* hold stays open to 374.9 us
let inputs = vector(3)
compose inputs values 0.3 0.4 0.5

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
