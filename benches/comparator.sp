comparator testbench
.param vinn_dc=0.4 slope=1.9e3 lead='slope*2.5u' tstart=0.5u tstop=4.5u
.param on_before=1 ton=5u

vdd vdd 0 {vdd}
* the bias block's own sink on a supply of its own, so that the comparator's
* supply is read alone and the sink's drain falls to VSS while it is off
vdd_bias vdd_bias 0 {vdd}
iref vdd_bias iref 100n
xbias vdd_bias 0 iref ib_p ib_n ib vmid bias
vib_p ib_p 0 0.6
vib_n ib_n 0 0.6

vramp ramp 0 pwl(0 {vinn_dc-lead} {tstart} {vinn_dc-lead} {tstop} {vinn_dc-lead+slope*(tstop-tstart)})
voff trim ramp dc 0 ac 1
rinp trim inp 1k
vinn ref 0 {vinn_dc}
rinn ref inn 1k

* the bias line is high from the start, or, in the turn-on case, low until ton
vcmp_on cmp_on 0 pwl(0 {on_before*vdd} {ton} {on_before*vdd} {ton+1n} {vdd})

xdut vdd 0 ib inp inn cmp cmp_on comparator

acmp [cmp] [cmp_d] cmp_bridge
.model cmp_bridge adc_bridge(in_low='0.5*vdd' in_high='0.5*vdd')

.option method=gear reltol=1e-4

.control
set num_threads=1
optran 1 1 1 0 0 0
save inp inn cmp vdd#branch xdut.out1 xdut.out2 xdut.cs xdut.mirror

let slopes = vector(6)
let levels = vector(6)
compose slopes values 1.9e3 12e3 1.9e3 12e3 1.9e3 12e3
compose levels values 0.4 0.4 0.25 0.25 0.55 0.55
let index = 0
foreach case centre end centre_low end_low centre_high end_high
  let slope_now = slopes[index]
  let level_now = levels[index]
  alterparam slope = $&slope_now
  alterparam vinn_dc = $&level_now
  reset
  tran 2n 4.5u
  let tcross = -1
  let tcmp = -1
  let difference = v(inp) - v(inn)
  meas tran tcross when difference=0 rise=1
  meas tran tcmp when v(cmp)=0.5*v(vdd) rise=1
  if tcross < 0 or tcmp < 0 or v(cmp)[0] > 0.5*v(vdd)[0]
    echo "error: no comparator edge in case $case"
    quit 1
  end
  let delay = (tcmp - tcross)*1e6
  echo "delay_{$case}_us = $&delay"
  echo "level_{$case}_v = $&level_now"
  echo "slope_{$case}_v_per_s = $&slope_now"
  let supply = -vdd#branch
  let before = -1
  let after = -1
  meas tran before avg supply from=1u to=2u
  meas tran after avg supply from=4u to=4.5u
  if index = 0
    let supply_ua = 1e6*before
    if after > before
      let supply_ua = 1e6*after
    end
    echo "supply_ua = $&supply_ua"
  end
  let index = index + 1
end

* trip point, gain and noise at vinn = 0.4 v
alterparam vinn_dc = 0.4
alterparam lead = 0
reset
op
let half = 0.5*v(vdd)
set halfv = $&half
dc voff -10m 10m 20u
let trip = 1
let trip_cmp = 1
meas dc trip when v(xdut.out2)=$halfv fall=1
meas dc trip_cmp when v(cmp)=$halfv rise=1
if trip > 0.5 or trip_cmp > 0.5
  echo "error: no trip point within 10 mV"
  quit 1
end
set trip_out2 = $&trip
set trip_inverter = $&trip_cmp

let low = $trip_inverter - 100u
let high = $trip_inverter + 100u
dc voff $&low $&high 0.2u
meas dc trip_cmp when v(cmp)=$halfv rise=1
let offset_mv = 1000*trip_cmp
echo "offset_mv = $&offset_mv"

let low = $trip_out2 - 100u
let high = $trip_out2 + 100u
dc voff $&low $&high 0.2u
meas dc trip when v(xdut.out2)=$halfv fall=1
alter voff dc = $&trip
op
let out1 = v(xdut.out1)
let out2 = v(xdut.out2)
echo "trip_out1_v = $&out1"
echo "trip_out2_v = $&out2"
if out2 < 0.2 or out2 > v(vdd) - 0.2
  echo "error: operating point is off the trip point"
  quit 1
end
ac lin 1 1 1
let gain_db = db(v(xdut.out2))
echo "gain_db = $&gain_db"
set gain_value = $&gain_db
noise v(xdut.out2) voff dec 20 100 10meg 1
let noise_uv = 1e6*onoise_total/10^($gain_value/20)
echo "noise_uv = $&noise_uv"

* tail headroom at 0.52 V, the top of the input range with 20 mV to spare
alterparam vinn_dc = 0.52
reset
op
let tail_vsd = v(vdd) - v(xdut.cs)
let tail_vdsat = @n.xdut.xtail1.nsg13_lv_pmos[vdss]
let tail_margin_mv = 1000*(tail_vsd - tail_vdsat)
echo "tail_margin_mv = $&tail_margin_mv"

* cascode and pair headroom at the bottom of the input range
alterparam vinn_dc = 0.3
reset
op
let cascode_vsd = v(xdut.pdn) - v(xdut.out1)
let cascode_vdsat = @n.xdut.xcasn.nsg13_lv_pmos[vdss]
let cascode_margin_mv = 1000*(cascode_vsd - cascode_vdsat)
echo "cascode_margin_mv = $&cascode_margin_mv"
let pair_vsd = v(xdut.cs) - v(xdut.pdn)
let pair_vdsat = @n.xdut.xinn.nsg13_lv_pmos[vdss]
let pair_margin_mv = 1000*(pair_vsd - pair_vdsat)
echo "pair_margin_mv = $&pair_margin_mv"

* turn-on: the bias line rises at 5 us with the ramp side 40 mV below a 0.3 V
* input, as at count 480; settled once the supply current stays within 1% and
* the tail node within 1 mV of their values 40 us on
alterparam on_before = 0
alterparam vinn_dc = 0.3
alterparam slope = 0
alterparam lead = 40m
reset
tran 5n 45u
let supply = -vdd#branch
let off_current = 1
meas tran off_current avg supply from=4u to=5u
let off_na = 1e9*off_current
echo "off_supply_na = $&off_na"
let cmp_peak = 1
meas tran cmp_peak max v(cmp) from=0 to=45u
if cmp_peak > 0.5*v(vdd)[0]
  echo "error: cmp rose while the comparator was off or turning on"
  quit 1
end
let last = length(supply) - 1
let supply_end = supply[last]
let cs_end = v(xdut.cs)[last]
let supply_out = abs(supply - supply_end) - 0.01*supply_end
let cs_out = abs(v(xdut.cs) - cs_end) - 1m
let settled_supply = -1
let settled_cs = -1
meas tran settled_supply when supply_out=0 fall=last
meas tran settled_cs when cs_out=0 fall=last
if settled_supply < 5u or settled_cs < 5u
  echo "error: the turn-on never settled"
  quit 1
end
let settle = settled_supply
if settled_cs > settle
  let settle = settled_cs
end
let settle_us = 1e6*(settle - 5u)
let on_ua = 1e6*supply_end
echo "on_supply_ua = $&on_ua"
echo "settle_us = $&settle_us"
.endc
.end
