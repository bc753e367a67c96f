* ramp integrator: matched composite-cascode source and sink, steered to dump
* nodes when idle so their cascodes stay settled, and a reset switch to vmid
* the control lines arrive buffered by kit inverters, each in both senses

.subckt integrator VDD VSS ib_int ib_sink vmid src_on reset sink_on vlin

* control senses
xinv_src src_on_b src_on VDD VSS sg13g2_inv_1
xinv_sink sink_on_b sink_on VDD VSS sg13g2_inv_1

* source mirror, one bias unit (11 nA); long l for 3% source-to-sink matching
xpd_c ib_int ib_int pd_m VDD sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.6u pd=8.6u
xpd_b pd_m ib_int VDD VDD sg13_lv_pmos w=1u l=20u as=0.29p ad=0.29p ps=2.6u pd=2.6u
xps_b ps_m ib_int VDD VDD sg13_lv_pmos w=1u l=20u as=0.29p ad=0.29p ps=2.6u pd=2.6u
xps_c src ib_int ps_m VDD sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.6u pd=8.6u
cw_src src VSS 2f

* source steering
xsw_src vlin src_on_b src VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsw_src_dump VSS src_on src VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* sink mirror, matched to the source
xnd_c ib_sink ib_sink nd_m VSS sg13_lv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.6u pd=8.6u
xnd_b nd_m ib_sink VSS VSS sg13_lv_nmos w=1u l=20u as=0.29p ad=0.29p ps=2.6u pd=2.6u
xns_b ns_m ib_sink VSS VSS sg13_lv_nmos w=1u l=20u as=0.29p ad=0.29p ps=2.6u pd=2.6u
xns_c snk ib_sink ns_m VSS sg13_lv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.6u pd=8.6u
cw_snk snk VSS 2f

* sink steering
xsw_snk vlin sink_on snk VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsw_snk_dump VDD sink_on_b snk VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* reset to vmid; minimum size keeps its charge injection under 0.1 fC
xsw_rst vlin reset vmid VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* 4 pF integrating capacitor
xcint vlin VSS cap_cmim w=52u l=52u
cw_vlin vlin VSS 10f

.ends integrator
