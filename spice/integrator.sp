.subckt integrator VDD VSS ib_int vmid src_on reset sink_on vlin

* control senses
xinv_src src_on_b src_on VDD VSS sg13g2_inv_1
xinv_sink sink_on_b sink_on VDD VSS sg13g2_inv_1

* pmos diode, four bias units (47.5 nA)
* l = 50u holds gm/id near 15, so 1.6 mv of vt sigma over 200 um^2 stays small
xpd_c ib_int ib_int pd_m VDD sg13_lv_pmos w=16u l=2u ng=4 as=4.64p ad=4.64p ps=33.2u pd=33.2u
xpd_b pd_m ib_int VDD VDD sg13_lv_pmos w=4u l=50u as=1.16p ad=1.16p ps=9.2u pd=9.2u
cw_pd_m pd_m VSS 2f

* source mirror
xps_b ps_m ib_int VDD VDD sg13_lv_pmos w=4u l=50u as=1.16p ad=1.16p ps=9.2u pd=9.2u
xps_c src ib_int ps_m VDD sg13_lv_pmos w=16u l=2u ng=4 as=4.64p ad=4.64p ps=33.2u pd=33.2u
cw_src src VSS 2f

* sink reference
* the sink diode is fed from the source's own pmos diode, so the bias chain's
* errors are common to source and sink and leave the centre alone
xpc_b pc_m ib_int VDD VDD sg13_lv_pmos w=4u l=50u as=1.16p ad=1.16p ps=9.2u pd=9.2u
xpc_c sink_ref ib_int pc_m VDD sg13_lv_pmos w=16u l=2u ng=4 as=4.64p ad=4.64p ps=33.2u pd=33.2u

* sink mirror
* w = 4u keeps the fixed 4 nm width error at 0.1%, l = 100u puts gm/id near 18
* the output device is 4% wider than the diode, so the predischarge goes
* about five counts deeper and the ramp is centred near count 128 although
* vmid is still a few millivolts high when the reset opens
xnd_c sink_ref sink_ref nd_m VSS sg13_lv_nmos w=16u l=2u ng=4 as=4.64p ad=4.64p ps=33.2u pd=33.2u
xnd_b nd_m sink_ref VSS VSS sg13_lv_nmos w=4u l=100u as=1.16p ad=1.16p ps=9.2u pd=9.2u
xns_b ns_m sink_ref VSS VSS sg13_lv_nmos w=4.15u l=100u as=1.2p ad=1.2p ps=9.5u pd=9.5u
xns_c snk sink_ref ns_m VSS sg13_lv_nmos w=16u l=2u ng=4 as=4.64p ad=4.64p ps=33.2u pd=33.2u
cw_snk snk VSS 2f

* source steering; idle current goes to a dump node so the cascode stays settled
xsw_src vlin src_on_b src VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsw_src_dump VSS src_on src VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* sink steering
xsw_snk vlin sink_on snk VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsw_snk_dump VDD sink_on_b snk VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* reset to vmid
* w = 2u because at ss_cold its vgs sits near threshold and a narrower switch
* leaves the capacitor several millivolts short of vmid when reset opens
xsw_rst vlin reset vmid VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.6u pd=4.6u

* 14.4 pF integrating capacitor, one plate per current unit
* with 47.5 nA, this puts the sinh argument near 2.9 at the ramp's ends; the
* current is this large so that its relative shot noise, and with it the
* integrator's share of the ramp's noise, stays small
xcint1 vlin VSS cap_cmim w=49u l=49u
xcint2 vlin VSS cap_cmim w=49u l=49u
xcint3 vlin VSS cap_cmim w=49u l=49u
xcint4 vlin VSS cap_cmim w=49u l=49u
cw_vlin vlin VSS 15f

.ends integrator
