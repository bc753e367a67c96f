.subckt comparator VDD VSS ib_cmp vinp vinn cmp cmp_on

* bias switch
* off, the mirror's gate line is parked at VDD and the reference sink is
* steered into a diode of its own, so the sink's drain stays put. A sink
* left to fall to VSS kicked the bias block's shared gate line at each
* turn-on, which moved vmid by 2 mV and the reach by 4% at tt
xoffp off cmp_on VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xoffn off cmp_on VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.044p ad=0.044p ps=0.88u pd=0.88u
xpass mirror off ib_cmp VDD sg13_lv_pmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpark mirror cmp_on VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xsteer spare cmp_on ib_cmp VDD sg13_lv_pmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xspare spare spare VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* pmos mirror, 100 nA a unit
xref mirror mirror VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* tail, 14 units
* 1.4 uA holds the centre-slope delay under 0.13 us at ss_cold
xtail1 cs mirror VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtail2 cs mirror VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtail3 cs mirror VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtail4 cs mirror VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtail5 cs mirror VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtail6 cs mirror VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtail7 cs mirror VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtail8 cs mirror VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtail9 cs mirror VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtail10 cs mirror VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtail11 cs mirror VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtail12 cs mirror VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtail13 cs mirror VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtail14 cs mirror VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* input pair with wells at cs
* cs rises with the ramp until the trip and pushes mirror-to-well charge onto the
* held input at vinn. 40/0.5 carries half the charge of 40/1, and its lower vgs
* leaves the tail 100 mV of room at ss_cold with 0.52 V in. Fingers stay at
* 5 um, because wider ones model a higher threshold.
xinp pdp vinp cs cs sg13_lv_pmos w=40u l=0.5u ng=8 as=11.6p ad=11.6p ps=80.58u pd=80.58u
xinn pdn vinn cs cs sg13_lv_pmos w=40u l=0.5u ng=8 as=11.6p ad=11.6p ps=80.58u pd=80.58u

* drain cascodes, gates at VSS
* they keep the pair's drain capacitance off dn and out1, which sets the delay;
* 4/1 shares the room with the pair at 0.3 V in
xcasp dn VSS pdp cs sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xcasn out1 VSS pdn cs sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* mirror load, 7 units a side
* the second stage device is one more unit of the same load, so the first stage
* trips at the mirror's own gate voltage at every corner. l = 3u keeps the
* units saturated at ff_hot, where 2u units sat at 0.1 V of drain and moved the
* trip by 0.7 mV.
xlda1 dn dn VSS VSS sg13_lv_nmos w=2u l=3u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlda2 dn dn VSS VSS sg13_lv_nmos w=2u l=3u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlda3 dn dn VSS VSS sg13_lv_nmos w=2u l=3u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlda4 dn dn VSS VSS sg13_lv_nmos w=2u l=3u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlda5 dn dn VSS VSS sg13_lv_nmos w=2u l=3u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlda6 dn dn VSS VSS sg13_lv_nmos w=2u l=3u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlda7 dn dn VSS VSS sg13_lv_nmos w=2u l=3u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xldb1 out1 dn VSS VSS sg13_lv_nmos w=2u l=3u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xldb2 out1 dn VSS VSS sg13_lv_nmos w=2u l=3u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xldb3 out1 dn VSS VSS sg13_lv_nmos w=2u l=3u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xldb4 out1 dn VSS VSS sg13_lv_nmos w=2u l=3u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xldb5 out1 dn VSS VSS sg13_lv_nmos w=2u l=3u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xldb6 out1 dn VSS VSS sg13_lv_nmos w=2u l=3u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xldb7 out1 dn VSS VSS sg13_lv_nmos w=2u l=3u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* second stage, one unit against one pmos unit
xcs out2 out1 VSS VSS sg13_lv_nmos w=2u l=3u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsrc out2 mirror VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* output inverter
* its pull-up is starved to two units, so the crowbar current near the trip
* stays at 200 nA; minimum devices keep the load on out2 small
xstv1 vinv mirror VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xstv2 vinv mirror VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xinvp cmp out2 vinv VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xinvn cmp out2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.044p ad=0.044p ps=0.88u pd=0.88u

* output clamps
* out1 held low and out2 high while off, so the second stage draws nothing and
* cmp is driven low; on release out1 and out2 start on the side that a ramp
* below the input gives, so cmp shows no edge as the bias comes up
xclamp1 out1 off VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.044p ad=0.044p ps=0.88u pd=0.88u
xclamp2 out2 cmp_on VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.044p ad=0.044p ps=0.88u pd=0.88u
xclamp3 cmp off VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.044p ad=0.044p ps=0.88u pd=0.88u

cw_mirror mirror VSS 5f
cw_spare spare VSS 2f
cw_off off VSS 3f
cw_cs cs VSS 5f
cw_pdp pdp VSS 2f
cw_pdn pdn VSS 2f
cw_dn dn VSS 3f
cw_out1 out1 VSS 3f
cw_out2 out2 VSS 2f
cw_cmp cmp VSS 5f
.ends
