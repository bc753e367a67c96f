.subckt comparator VDD VSS ib_cmp vinp vinn cmp

* pmos mirror from ib_cmp, 100 nA a unit
xref ib_cmp ib_cmp VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* tail, 12 units
xtail1 cs ib_cmp VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtail2 cs ib_cmp VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtail3 cs ib_cmp VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtail4 cs ib_cmp VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtail5 cs ib_cmp VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtail6 cs ib_cmp VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtail7 cs ib_cmp VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtail8 cs ib_cmp VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtail9 cs ib_cmp VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtail10 cs ib_cmp VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtail11 cs ib_cmp VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtail12 cs ib_cmp VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* input pair with wells at cs
* 40 um2 a side for offset and flicker noise, 5 um fingers because wider ones model a higher threshold
xinp dn vinp cs cs sg13_lv_pmos w=40u l=1u ng=8 as=11.6p ad=11.6p ps=80.58u pd=80.58u
xinn out1 vinn cs cs sg13_lv_pmos w=40u l=1u ng=8 as=11.6p ad=11.6p ps=80.58u pd=80.58u

* mirror load, 6 units a side
* the second stage device is one more unit of the same load, so the first stage
* trips at the mirror's own gate voltage at every corner.
xlda1 dn dn VSS VSS sg13_lv_nmos w=2.5u l=2u as=0.725p ad=0.725p ps=5.58u pd=5.58u
xlda2 dn dn VSS VSS sg13_lv_nmos w=2.5u l=2u as=0.725p ad=0.725p ps=5.58u pd=5.58u
xlda3 dn dn VSS VSS sg13_lv_nmos w=2.5u l=2u as=0.725p ad=0.725p ps=5.58u pd=5.58u
xlda4 dn dn VSS VSS sg13_lv_nmos w=2.5u l=2u as=0.725p ad=0.725p ps=5.58u pd=5.58u
xlda5 dn dn VSS VSS sg13_lv_nmos w=2.5u l=2u as=0.725p ad=0.725p ps=5.58u pd=5.58u
xlda6 dn dn VSS VSS sg13_lv_nmos w=2.5u l=2u as=0.725p ad=0.725p ps=5.58u pd=5.58u
xldb1 out1 dn VSS VSS sg13_lv_nmos w=2.5u l=2u as=0.725p ad=0.725p ps=5.58u pd=5.58u
xldb2 out1 dn VSS VSS sg13_lv_nmos w=2.5u l=2u as=0.725p ad=0.725p ps=5.58u pd=5.58u
xldb3 out1 dn VSS VSS sg13_lv_nmos w=2.5u l=2u as=0.725p ad=0.725p ps=5.58u pd=5.58u
xldb4 out1 dn VSS VSS sg13_lv_nmos w=2.5u l=2u as=0.725p ad=0.725p ps=5.58u pd=5.58u
xldb5 out1 dn VSS VSS sg13_lv_nmos w=2.5u l=2u as=0.725p ad=0.725p ps=5.58u pd=5.58u
xldb6 out1 dn VSS VSS sg13_lv_nmos w=2.5u l=2u as=0.725p ad=0.725p ps=5.58u pd=5.58u

* second stage, one unit against one pmos unit
xcs out2 out1 VSS VSS sg13_lv_nmos w=2.5u l=2u as=0.725p ad=0.725p ps=5.58u pd=5.58u
xsrc out2 ib_cmp VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* output inverter
* its pull-up is starved to two units, so the crowbar current near the trip stays at 200 nA.
xstv1 vinv ib_cmp VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xstv2 vinv ib_cmp VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xinvp cmp out2 vinv VDD sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xinvn cmp out2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

cw_cmp cmp VSS 5f
.ends
