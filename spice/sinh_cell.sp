.subckt sinh_cell VDD VSS ib_p ib_n vmid vlin iout drive_p gate_p drive_n gate_n

* pair p, partner draws i_b*exp(x)
* 5u/2u fingers at 15 nA each, the bias block's vmid replica follows this density
xref_p drain_p vmid tail_p VSS sg13_lv_nmos w=40u l=2u ng=8 as=11.6p ad=11.6p ps=80.58u pd=80.58u
xexp_p exp_p vlin tail_p VSS sg13_lv_nmos w=40u l=2u ng=8 as=11.6p ad=11.6p ps=80.58u pd=80.58u

* matched cascodes, both gated by ib_p, hold the two pair drains equal at x = 0
* whatever vdd and the mirror do; the reference's one is diode connected and
* only shifts ib_p a vgs above its drain
xshift_p ib_p ib_p drain_p VSS sg13_lv_nmos w=40u l=0.5u ng=8 as=11.6p ad=11.6p ps=80.58u pd=80.58u
xcasc_p diode_p ib_p exp_p VSS sg13_lv_nmos w=40u l=0.5u ng=8 as=11.6p ad=11.6p ps=80.58u pd=80.58u

* flipped-voltage-follower tail, ib_p drives the tail gate through a follower
* the follower's output (drive_p) and the tail gate (gate_p) are separate
* ports, joined by the level above, so the loop bench can open the loop there
xtail_p tail_p gate_p VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xfollow_p VDD ib_p drive_p VSS sg13_lv_nmos w=0.3u l=22u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* follower sink gated by the fixed common source of pair p (about 0.3 v), so its
* current rises where thresholds fall and ib_p keeps its place above tail_p
xload_p drive_p tail_p VSS VSS sg13_lv_nmos w=0.3u l=20u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* the sink alone allows a dead state (gate high, tail_p at 0, sink off), so a
* weak diode always discharges the tail gate
xstart_p drive_p drive_p VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.044p ad=0.044p ps=0.88u pd=0.88u
* dominant pole of the tail loop, about 150 fF
xcc_p ib_p VSS cap_cmim w=10u l=10u

* pair n, vlin on the reference, partner draws i_b*exp(-x)
xref_n drain_n vlin tail_n VSS sg13_lv_nmos w=40u l=2u ng=8 as=11.6p ad=11.6p ps=80.58u pd=80.58u
xexp_n exp_n vmid tail_n VSS sg13_lv_nmos w=40u l=2u ng=8 as=11.6p ad=11.6p ps=80.58u pd=80.58u
xshift_n ib_n ib_n drain_n VSS sg13_lv_nmos w=40u l=0.5u ng=8 as=11.6p ad=11.6p ps=80.58u pd=80.58u
xcasc_n diode_n ib_n exp_n VSS sg13_lv_nmos w=40u l=0.5u ng=8 as=11.6p ad=11.6p ps=80.58u pd=80.58u

* tail n, its follower sink shares the fixed tail_p
xtail_n tail_n gate_n VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xfollow_n VDD ib_n drive_n VSS sg13_lv_nmos w=0.3u l=22u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xload_n drive_n tail_p VSS VSS sg13_lv_nmos w=0.3u l=20u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xstart_n drive_n drive_n VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.044p ad=0.044p ps=0.88u pd=0.88u
xcc_n ib_n VSS cap_cmim w=10u l=10u

* source path, exp(x) into iout
* 4u fingers keep the diode in weak inversion, l = 4u keeps its pole near 0.1 us
xdiode_p diode_p diode_p VDD VDD sg13_lv_pmos w=16u l=4u ng=4 as=4.64p ad=4.64p ps=32.58u pd=32.58u
xout_p iout diode_p VDD VDD sg13_lv_pmos w=16u l=4u ng=4 as=4.64p ad=4.64p ps=32.58u pd=32.58u

* sink path, exp(-x) out of iout
xdiode_n diode_n diode_n VDD VDD sg13_lv_pmos w=16u l=4u ng=4 as=4.64p ad=4.64p ps=32.58u pd=32.58u
xcopy_out fold_out diode_n VDD VDD sg13_lv_pmos w=16u l=4u ng=4 as=4.64p ad=4.64p ps=32.58u pd=32.58u
* lv nmos gains about 13% from 0.18 v to 0.4 v of drain in weak inversion, so
* both halves of the fold mirror are cascoded from vmid and see the same drain
xfold_c fold_out vmid fold_m VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u
* narrow l = 8u puts fold_out a vds above fold_m so the cascode stays saturated
xfold_b fold_m fold_out VSS VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xout_n_c iout vmid out_m VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xout_n_b out_m fold_out VSS VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends sinh_cell
