.subckt integrator VDD VSS ib_int vmid src_on reset sink_on vlin

* control senses
xinv_src src_on_b src_on VDD VSS sg13g2_inv_1
xinv_sink sink_on_b sink_on VDD VSS sg13g2_inv_1

* pmos diode, two bias units (22 nA)
* l = 50u holds gm/id near 15, so 2.2 mv of vt sigma over 100 um^2 stays small
xpd_c ib_int ib_int pd_m VDD sg13_lv_pmos w=8u l=2u ng=2 as=2.32p ad=2.32p ps=16.6u pd=16.6u
xpd_b pd_m ib_int VDD VDD sg13_lv_pmos w=2u l=50u as=0.58p ad=0.58p ps=4.6u pd=4.6u
cw_pd_m pd_m VSS 2f

* source mirror
xps_b ps_m ib_int VDD VDD sg13_lv_pmos w=2u l=50u as=0.58p ad=0.58p ps=4.6u pd=4.6u
xps_c src ib_int ps_m VDD sg13_lv_pmos w=8u l=2u ng=2 as=2.32p ad=2.32p ps=16.6u pd=16.6u
cw_src src VSS 2f

* sink reference
* the sink diode is fed from the source's own pmos diode, so the bias chain's
* errors are common to source and sink and leave the centre alone
xpc_b pc_m ib_int VDD VDD sg13_lv_pmos w=2u l=50u as=0.58p ad=0.58p ps=4.6u pd=4.6u
xpc_c sink_ref ib_int pc_m VDD sg13_lv_pmos w=8u l=2u ng=2 as=2.32p ad=2.32p ps=16.6u pd=16.6u

* sink mirror
* w = 2u keeps the fixed 4 nm width error at 0.2%, l = 100u puts gm/id near 18
xnd_c sink_ref sink_ref nd_m VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.32p ad=2.32p ps=16.6u pd=16.6u
xnd_b nd_m sink_ref VSS VSS sg13_lv_nmos w=2u l=100u as=0.58p ad=0.58p ps=4.6u pd=4.6u
xns_b ns_m sink_ref VSS VSS sg13_lv_nmos w=2u l=100u as=0.58p ad=0.58p ps=4.6u pd=4.6u
xns_c snk sink_ref ns_m VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.32p ad=2.32p ps=16.6u pd=16.6u
cw_snk snk VSS 2f

* source steering; idle current goes to a dump node so the cascode stays settled
xsw_src vlin src_on_b src VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsw_src_dump VSS src_on src VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* sink steering
xsw_snk vlin sink_on snk VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsw_snk_dump VDD sink_on_b snk VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* reset to vmid
* w = 1u because at ss_cold its vgs sits near threshold and a narrower switch
* leaves 8 pF several millivolts short of vmid when reset opens
xsw_rst vlin reset vmid VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.6u pd=2.6u

* 8 pF integrating capacitor, one 4 pF plate per current unit
xcint1 vlin VSS cap_cmim w=52u l=52u
xcint2 vlin VSS cap_cmim w=52u l=52u
cw_vlin vlin VSS 15f

.ends integrator
