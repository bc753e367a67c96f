sinh cell servo loop margins
.param vmid_dc=0.55 n_slope=1.4

vdd VDD 0 {vdd}
vref VREF 0 {vref}
vmid vmid 0 {vmid_dc}
vx xpoint 0 0
blin vlin 0 v = v(vmid) + v(xpoint) * {n_slope} * 8.617333e-5 * (temper + 273.15)
ibias_p VDD ib_p 120n
ibias_n VDD ib_n 120n
xdut VDD 0 ib_p ib_n vmid vlin ramp sinh_cell
xload VDD 0 VREF ramp ramp ramp_load

* the cell's tail devices are switched off in .control and stood in for here
* sizes must match xtail_p and xtail_n of sinh_cell, checked below
xtail_p_open xdut.tail_p gate_p 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xtail_n_open xdut.tail_n gate_n 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* loop breaks, closed at dc
lbreak_p ib_p gate_p 1G
cinject_p gate_p inject_p 1G
vinject_p inject_p 0 dc 0 ac 0
lbreak_n ib_n gate_n 1G
cinject_n gate_n inject_n 1G
vinject_n inject_n 0 dc 0 ac 0

.control
set num_threads=1
set units=degrees
optran 1 1 1 0 0 0

let wl_cell = @n.xdut.xtail_p.nsg13_lv_nmos[w] * 1e6 + @n.xdut.xtail_p.nsg13_lv_nmos[l] * 1e9
let wl_open = @n.xtail_p_open.nsg13_lv_nmos[w] * 1e6 + @n.xtail_p_open.nsg13_lv_nmos[l] * 1e9
let wl_celln = @n.xdut.xtail_n.nsg13_lv_nmos[w] * 1e6 + @n.xdut.xtail_n.nsg13_lv_nmos[l] * 1e9
let wl_openn = @n.xtail_n_open.nsg13_lv_nmos[w] * 1e6 + @n.xtail_n_open.nsg13_lv_nmos[l] * 1e9
if (abs(wl_cell - wl_open) > 1e-6) | (abs(wl_celln - wl_openn) > 1e-6)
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
  if (v(ib_p) < 0.1) | (v(ib_p) > vdd - 0.35) | (v(ib_n) < 0.1) | (v(ib_n) > vdd - 0.35)
    echo "error: servo bias off at x = $xval"
    let failed = failed + 1
  end
  print v(vlin) v(vmid) v(ib_p) v(ib_n) v(xdut.tail_p) v(xdut.tail_n) v(xdut.sense_p) v(xdut.sense_n) v(ramp)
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
      let gain = -v(ib_p) / v(gate_p)
    else
      let gain = -v(ib_n) / v(gate_n)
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
