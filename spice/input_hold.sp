.subckt input_hold VDD VSS vin track vheld

* switch phases
* the dummy's phase is taken after the switch gate, so the dummy closes only
* once the switch has let go of its channel charge
xinv_track track_b track VDD VSS sg13g2_inv_1
xinv_gate gate track_b VDD VSS sg13g2_inv_1
xinv_dummy gate_b gate VDD VSS sg13g2_inv_1

* sampling switch
* 1.5/0.13 gives 34 pF a time constant under 1 us at ss_cold with 0.5 V in;
* a wider switch needs a wider dummy, whose gate current lifts the held node
* at ff_hot
xsw vin gate vheld VSS sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u

* half-size dummy, both ends on vheld
xdummy vheld gate_b vheld VSS sg13_lv_nmos w=0.75u l=0.13u as=0.218p ad=0.218p ps=2.08u pd=2.08u

* hold capacitor, four of the kit's largest mims (about 34 pF)
* the comparator's gate current, up to 40 pA at ff_hot, sets the size through
* the droop; the kick on the held input falls to about 0.35 mV as well
xch1 vheld VSS cap_cmim w=75u l=75u
xch2 vheld VSS cap_cmim w=75u l=75u
xch3 vheld VSS cap_cmim w=75u l=75u
xch4 vheld VSS cap_cmim w=75u l=75u

cw_vin vin VSS 3f
cw_vheld vheld VSS 10f
cw_track_b track_b VSS 2f
cw_gate gate VSS 2f
cw_gate_b gate_b VSS 2f
.ends input_hold
