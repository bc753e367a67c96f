.subckt sinh_cell VDD VSS ib_p ib_n vmid vlin iout

* pair p, partner draws i_b*exp(x)
* wide 5u fingers keep 8n to 1.9u in weak inversion, 80 um2 for matching
xref_p sense_p vmid tail_p VSS sg13_lv_nmos w=40u l=2u ng=8 as=11.6p ad=11.6p ps=80.58u pd=80.58u
xexp_p diode_p vlin tail_p VSS sg13_lv_nmos w=40u l=2u ng=8 as=11.6p ad=11.6p ps=80.58u pd=80.58u
* narrow tail lifts ib_p clear of the sink's saturation
xtail_p tail_p ib_p VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* servo p, reference current against the bias current at ib_p
* the sense diode matches diode_p so both pair drains sit alike at x = 0
xsense_p sense_p sense_p VDD VDD sg13_lv_pmos w=16u l=8u ng=4 as=4.64p ad=4.64p ps=32.58u pd=32.58u
xcopy_p fold_p sense_p VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xfold_p fold_p fold_p VSS VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsink_p ib_p fold_p VSS VSS sg13_lv_nmos w=16u l=8u ng=4 as=4.64p ad=4.64p ps=32.58u pd=32.58u
* dominant pole of the servo, about 2.9 pF
xcc_p ib_p VSS cap_cmim w=44u l=44u

* pair n, vlin on the reference, partner draws i_b*exp(-x)
xref_n sense_n vlin tail_n VSS sg13_lv_nmos w=40u l=2u ng=8 as=11.6p ad=11.6p ps=80.58u pd=80.58u
xexp_n diode_n vmid tail_n VSS sg13_lv_nmos w=40u l=2u ng=8 as=11.6p ad=11.6p ps=80.58u pd=80.58u
xtail_n tail_n ib_n VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* servo n
xsense_n sense_n sense_n VDD VDD sg13_lv_pmos w=16u l=8u ng=4 as=4.64p ad=4.64p ps=32.58u pd=32.58u
xcopy_n fold_n sense_n VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xfold_n fold_n fold_n VSS VSS sg13_lv_nmos w=4u l=8u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsink_n ib_n fold_n VSS VSS sg13_lv_nmos w=16u l=8u ng=4 as=4.64p ad=4.64p ps=32.58u pd=32.58u
xcc_n ib_n VSS cap_cmim w=44u l=44u

* source path, exp(x) into iout
* long l for output resistance, vsd stays above 0.45 v at 1.08 v
xdiode_p diode_p diode_p VDD VDD sg13_lv_pmos w=16u l=8u ng=4 as=4.64p ad=4.64p ps=32.58u pd=32.58u
xout_p iout diode_p VDD VDD sg13_lv_pmos w=16u l=8u ng=4 as=4.64p ad=4.64p ps=32.58u pd=32.58u

* sink path, exp(-x) out of iout
* the copy is trimmed from 1/4 to offset the nmos output's drain bias at 0.4 v,
* because lv nmos in weak inversion gains about 10% from 0.18 v to 0.4 v of drain
xdiode_n diode_n diode_n VDD VDD sg13_lv_pmos w=16u l=8u ng=4 as=4.64p ad=4.64p ps=32.58u pd=32.58u
xcopy_out fold_out diode_n VDD VDD sg13_lv_pmos w=3.61u l=8u ng=1 as=1.05p ad=1.05p ps=7.8u pd=7.8u
* l = 16u keeps fold_out above 0.1 v hot, w/l = 2 leaves 1.8u at 0.22 v
xfold_out fold_out fold_out VSS VSS sg13_lv_nmos w=2u l=16u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xout_n iout fold_out VSS VSS sg13_lv_nmos w=8u l=16u ng=4 as=2.32p ad=2.32p ps=16.58u pd=16.58u

cw_tail_p tail_p VSS 5f
cw_tail_n tail_n VSS 5f
cw_sense_p sense_p VSS 3f
cw_sense_n sense_n VSS 3f
cw_fold_p fold_p VSS 2f
cw_fold_n fold_n VSS 2f
cw_diode_p diode_p VSS 3f
cw_diode_n diode_n VSS 3f
cw_fold_out fold_out VSS 2f
cw_iout iout VSS 5f
.ends sinh_cell
