sinh cell tail loop margins
.param n_slope=1.4

vdd vdd 0 {vdd}
iref vdd iref 100n
xbias vdd 0 iref ib_p ib_n ib_cmp vmid bias
rcmp ib_cmp vdd 1

vref vref 0 {vref}
vx xpoint 0 0
blin vlin_src 0 v = v(vmid) + v(xpoint) * {n_slope} * 8.617333e-5 * (temper + 273.15)
rlin vlin_src vlin 1k
xdut vdd 0 ib_p ib_n vmid vlin ramp drive_p gate_p drive_n gate_n sinh_cell
xload vdd 0 vref ramp ramp ramp_load

* each loop is opened between the follower output and the tail gate, which
* the cell brings out as separate ports; closed at dc, open above a few hertz
lbreak_p drive_p gate_p 1G
cinject_p gate_p inject_p 1G
vinject_p inject_p 0 dc 0 ac 0
lbreak_n drive_n gate_n 1G
cinject_n gate_n inject_n 1G
vinject_n inject_n 0 dc 0 ac 0

* the follower output loses the tail gate's capacitance at the break, so a
* device of the tail's size (4u/1u) puts it back
vdummy dummy 0 0.3
xtail_p_dummy dummy drive_p 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xtail_n_dummy dummy drive_n 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

.control
set num_threads=1
set units=degrees
optran 1 1 1 0 0 0

let worst = 1000
let failed = 0
foreach xval -2.7 -2.5 0 2.5
  alter vx dc = $xval
  op
  print v(vlin) v(vmid) v(ib_p) v(ib_n) v(gate_p) v(gate_n) v(ramp)
  * every bias unit of the pair reference flows through the reference
  * device, so a bias cascode held in saturation means the loop carries i_b
  if (v(ib_p) < 0.1) | (v(ib_n) < 0.1) | (v(ib_p) > vdd - 0.25) | (v(ib_n) > vdd - 0.25) | (v(gate_p) < 0.05) | (v(gate_n) < 0.05)
    echo "error: tail loop bias off at x = $xval"
    let failed = failed + 1
  end
  foreach side 1 2
    if $side = 1
      alter vinject_p ac = 1
      alter vinject_n ac = 0
    else
      alter vinject_p ac = 0
      alter vinject_n ac = 1
    end
    ac dec 40 10 1g
    if $side = 1
      let gain = -v(drive_p) / v(gate_p)
    else
      let gain = -v(drive_n) / v(gate_n)
    end
    let gain_db = db(gain)
    let gain_ph = cph(gain)
    let gain_dc = gain_db[0]
    let above = gain_db gt 0
    let count = mean(above) * length(above)
    let last = length(gain_db) - 1
    if (gain_db[0] > 0) & (gain_db[last] < 0) & (count <= last)
      let k = count - 1
      let fraction = gain_db[k] / (gain_db[k] - gain_db[k + 1])
      let unity = frequency[k] + fraction * (frequency[k + 1] - frequency[k])
      let margin = 180 + gain_ph[k] + fraction * (gain_ph[k + 1] - gain_ph[k])
      if gain_db[k + 1] > 0
        let failed = failed + 1
      end
      echo "loop $side x = $xval: dc gain $&gain_dc dB, unity $&unity Hz, margin $&margin deg"
      if margin < worst
        let worst = margin
      end
    else
      echo "error: loop $side at x = $xval found no unity crossing"
      let failed = failed + 1
    end
  end
end

if failed > 0
  quit 1
end
echo "phase_margin_deg = $&worst"
.endc
.end
