sinh cell tail loop margins
.param n_slope=1.4

vdd vdd 0 {vdd}
iref vdd iref 100n
xbias vdd 0 iref ib_int ib_p ib_n ib_cmp vmid bias
rint ib_int vdd 1
rcmp ib_cmp vdd 1

vref vref 0 {vref}
vx xpoint 0 0
blin vlin_src 0 v = v(vmid) + v(xpoint) * {n_slope} * 8.617333e-5 * (temper + 273.15)
rlin vlin_src vlin 1k
xdut vdd 0 ib_p ib_n vmid vlin ramp sinh_cell
xload vdd 0 vref ramp ramp ramp_load

* stand-in tails, switched in for the cell's own in .control
* sizes must match xtail_p and xtail_n of sinh_cell, checked below
xtail_p_open xdut.tail_p drive_p 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xtail_n_open xdut.tail_n drive_n 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* dummies put the tail gate capacitance back on the returned node
vdummy dummy 0 0.3
xtail_p_dummy dummy xdut.gate_p 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xtail_n_dummy dummy xdut.gate_n 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* loop breaks at the tail gates, closed at dc
lbreak_p xdut.gate_p drive_p 1G
cinject_p drive_p inject_p 1G
vinject_p inject_p 0 dc 0 ac 0
lbreak_n xdut.gate_n drive_n 1G
cinject_n drive_n inject_n 1G
vinject_n inject_n 0 dc 0 ac 0

.control
set num_threads=1
set units=degrees
optran 1 1 1 0 0 0

let wl_cell = @n.xdut.xtail_p.nsg13_lv_nmos[w] * 1e6 + @n.xdut.xtail_p.nsg13_lv_nmos[l] * 1e9
let wl_open = @n.xtail_p_open.nsg13_lv_nmos[w] * 1e6 + @n.xtail_p_open.nsg13_lv_nmos[l] * 1e9
let wl_celln = @n.xdut.xtail_n.nsg13_lv_nmos[w] * 1e6 + @n.xdut.xtail_n.nsg13_lv_nmos[l] * 1e9
let wl_openn = @n.xtail_n_open.nsg13_lv_nmos[w] * 1e6 + @n.xtail_n_open.nsg13_lv_nmos[l] * 1e9
let wl_dummy = @n.xtail_p_dummy.nsg13_lv_nmos[w] * 1e6 + @n.xtail_p_dummy.nsg13_lv_nmos[l] * 1e9
let wl_dummyn = @n.xtail_n_dummy.nsg13_lv_nmos[w] * 1e6 + @n.xtail_n_dummy.nsg13_lv_nmos[l] * 1e9
if (abs(wl_cell - wl_open) > 1e-6) | (abs(wl_celln - wl_openn) > 1e-6) | (abs(wl_cell - wl_dummy) > 1e-6) | (abs(wl_celln - wl_dummyn) > 1e-6)
  echo "error: stand-in tails differ from the cell"
  quit 1
end
alter @n.xdut.xtail_p.nsg13_lv_nmos[mult] = 1e-9
alter @n.xdut.xtail_n.nsg13_lv_nmos[mult] = 1e-9

let worst = 1000
let failed = 0
foreach xval -2.7 -2.5 0 2.5
  alter vx dc = $xval
  op
  let ref_p = @n.xdut.xref_p.nsg13_lv_nmos[ids] * 1e9
  let ref_n = @n.xdut.xref_n.nsg13_lv_nmos[ids] * 1e9
  print v(vlin) v(vmid) v(ib_p) v(ib_n) v(xdut.tail_p) v(xdut.tail_n) v(xdut.drain_p) v(xdut.drain_n) v(xdut.gate_p) v(xdut.gate_n) v(ramp)
  echo "reference currents $&ref_p nA (p) and $&ref_n nA (n)"
  * the bias cascode holds its current within 0.3% up to 0.2 v under vdd
  if (v(ib_p) < 0.1) | (v(ib_n) < 0.1) | (v(ib_p) > vdd - 0.25) | (v(ib_n) > vdd - 0.25) | (ref_p < 100) | (ref_n < 100)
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
      let gain = -v(xdut.gate_p) / v(drive_p)
    else
      let gain = -v(xdut.gate_n) / v(drive_n)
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
