.subckt bias VDD VSS IREF ib_p ib_n ib_cmp vmid

* reference diode, 9 units of 11.1 nA for the 100 nA reference
* each unit is a long current device under a wide short cascode sharing its
* gate (self-cascode), so a cascode costs about 0.1 V of headroom, not a vgs
xnref_c IREF IREF nref_m VSS sg13_lv_nmos w=36u l=2u ng=9 as=3.5p ad=3.5p ps=44u pd=44u
xnref_b nref_m IREF VSS VSS sg13_lv_nmos w=9u l=20u ng=9 as=0.88p ad=0.88p ps=20u pd=20u
cw_iref IREF VSS 5f

* comparator reference, 9 units (100 nA) sunk from its pmos diode
xncmp_c ib_cmp IREF ncmp_m VSS sg13_lv_nmos w=36u l=2u ng=9 as=3.5p ad=3.5p ps=44u pd=44u
xncmp_b ncmp_m IREF VSS VSS sg13_lv_nmos w=9u l=20u ng=9 as=0.88p ad=0.88p ps=20u pd=20u
cw_ib_cmp ib_cmp VSS 3f

* pmos side, 9 units (100 nA) into a 9-unit pmos diode
xnp_c pref IREF np_m VSS sg13_lv_nmos w=36u l=2u ng=9 as=3.5p ad=3.5p ps=44u pd=44u
xnp_b np_m IREF VSS VSS sg13_lv_nmos w=9u l=20u ng=9 as=0.88p ad=0.88p ps=20u pd=20u
xpref_c pref pref pref_m VDD sg13_lv_pmos w=36u l=2u ng=9 as=3.5p ad=3.5p ps=44u pd=44u
xpref_b pref_m pref VDD VDD sg13_lv_pmos w=9u l=20u ng=9 as=0.88p ad=0.88p ps=20u pd=20u
cw_pref pref VSS 5f

* sinh cell pair currents, 9 units (100 nA) each
* the pair current with R_L sets the law's amplitude, and the sinh cell's
* exponential branches draw it times cosh(x), so it is kept low; below about
* 8 units the sinh cell's tail loops fall under 45 degrees of margin at ss_cold
xpp_c ib_p pref pp_m VDD sg13_lv_pmos w=36u l=2u ng=9 as=3.5p ad=3.5p ps=44u pd=44u
xpp_b pp_m pref VDD VDD sg13_lv_pmos w=9u l=20u ng=9 as=0.88p ad=0.88p ps=20u pd=20u
cw_ib_p ib_p VSS 3f
xpn_c ib_n pref pn_m VDD sg13_lv_pmos w=36u l=2u ng=9 as=3.5p ad=3.5p ps=44u pd=44u
xpn_b pn_m pref VDD VDD sg13_lv_pmos w=9u l=20u ng=9 as=0.88p ad=0.88p ps=20u pd=20u
cw_ib_n ib_n VSS 3f

* mid-scale voltage: a replica of the sinh cell's pair reference (5u/2u
* fingers at 12.5 nA each) over a long nmos diode, so the pairs' common source
* sits near 0.3 V; diodes rather than a resistor keep the mirror chain's
* current noise small at vmid
* at 27 units (300 nA) vmid is still about 4 mV high from the reset's charge
* when the reset opens, since the long diode's conductance falls with its
* current. The integrator's sink is sized for that offset, so a change here
* moves the law's centre
xpmid_c vmid pref pmid_m VDD sg13_lv_pmos w=108u l=2u ng=27 as=10.5p ad=10.5p ps=129u pd=129u
xpmid_b pmid_m pref VDD VDD sg13_lv_pmos w=27u l=20u ng=27 as=2.6p ad=2.6p ps=57u pd=57u
xnmid vmid vmid nmid_low VSS sg13_lv_nmos w=120u l=2u ng=24 as=11.6p ad=11.6p ps=145u pd=145u
xnmid_low nmid_low nmid_low VSS VSS sg13_lv_nmos w=2u l=17u ng=2 as=0.58p ad=0.58p ps=4.6u pd=4.6u
* vmid is sampled onto the integrator capacitor, so its noise must be filtered hard
* four of them (about 20 pF): with two, the noise left too little room for the
* SNDR limit at ss_cold; the mirror's own flicker keeps each doubling's gain
* short of sqrt(2)
xcmid1 vmid VSS cap_cmim w=58u l=58u
xcmid2 vmid VSS cap_cmim w=58u l=58u
xcmid3 vmid VSS cap_cmim w=58u l=58u
xcmid4 vmid VSS cap_cmim w=58u l=58u
cw_vmid vmid VSS 10f

.ends bias
