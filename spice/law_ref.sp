.subckt law_ref VDD VSS clk ib_int

* each branch carries I_B = U_T*ln(8)*f*C_S and the output is M units of
* I_B/2, so at the ramp's end x_m = (M/2)*ln(8)*256*C_S/(2*n*C_INT)
* to scale the output, change M (xout units, I_B/2 each) or C_S (xcs, about
* 0.23 nA of I_B per fF); the core's widths follow I_B, so its devices keep
* their current density

* non-overlapping phases, both active low
* refill_b puts the plate on VDD, deliver_b puts it on degen. each phase
* driver pulls up hard and down through a long device, so a switch opens
* well before the other closes. cross-coupled nand gates did the same with
* one more node each, which floated 0.2 V below VSS and stalled ngspice's
* time step at ss_cold
xclk_n clk_b clk VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.96u pd=0.96u
xclk_p clk_b clk VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xrefill_n refill_b clk VSS VSS sg13_lv_nmos w=0.15u l=2u as=0.05p ad=0.05p ps=0.96u pd=0.96u
xrefill_p refill_b clk VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xdeliver_n deliver_b clk_b VSS VSS sg13_lv_nmos w=0.15u l=2u as=0.05p ad=0.05p ps=0.96u pd=0.96u
xdeliver_p deliver_b clk_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* wiring of the phase nodes; without it the edges were so fast that the cell
* took a third more time steps
cw_clk_b clk_b VSS 1f
cw_refill_b refill_b VSS 1f
cw_deliver_b deliver_b VSS 1f

* switched capacitor from VDD to degen, about 205 fF in effect
* the bottom plate stays on VDD. the top plate's wiring, junctions and switch
* charge add about 3 fF at tt that do not follow the MIM's corner and grow with
* the supply, so at ff_hot the output runs about 5% above the MIM's share
* (law_ref bench: 0.948 of 47.5 nA x T/300.15 K with the MIM at 0.9)
xsw_refill plate refill_b VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.96u pd=0.96u
xsw_deliver degen deliver_b plate VDD sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.96u pd=0.96u
xcs plate VDD cap_cmim w=11.55u l=11.55u
cw_plate plate VSS 0.5f

xcore VDD VSS degen ib_int law_ref_core

.ends law_ref

* pmos pair, filter, nmos mirror, output and start-up, on degen
* the noise bench runs this core on a resistor in place of the switched
* capacitor, since .noise cannot take a switch
.subckt law_ref_core VDD VSS degen ib_int

* degen filter, about 2 pF
* each delivery moves degen by about 5 mV, and the ripple this leaves repeats
* every count, so it never moves one count against the next
xcf degen VDD cap_cmim w=37u l=37u
cw_degen degen VSS 5f

* pmos pair at 1:8, 4u/2u units under 4u/0.5u self-cascodes, two units in xpa
* both wells are on VDD, so xpb's source sits degen's drop below its well and
* the drop is U_T*ln(8) with no slope factor. with xpb's well on degen the
* drop was n_p*U_T*ln(8), and n_p rising with temperature bent the current
* up 1.4% at 70 C
xpa_b pa_m gate_p VDD VDD sg13_lv_pmos w=8u l=2u ng=2 as=2.32p ad=2.32p ps=17.2u pd=17.2u
xpa_c gate_p gate_p pa_m VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=2.32p ad=2.32p ps=17.2u pd=17.2u
xpb_b pb_m gate_p degen VDD sg13_lv_pmos w=64u l=2u ng=16 as=9.28p ad=9.28p ps=74.4u pd=74.4u
xpb_c gate_n gate_p pb_m VDD sg13_lv_pmos w=64u l=0.5u ng=16 as=9.28p ad=9.28p ps=74.4u pd=74.4u
cw_gate_p gate_p VSS 3f

* nmos mirror in units of I_B/4, each 8u/2u over 0.5u/40u
* the long, narrow lower device leaves it about 6 U_T of drain, so the unit
* sunk from gate_p at 1 V matches the diode within 2% at ff_hot
xnb_c gate_n gate_n nb_m VSS sg13_lv_nmos w=32u l=2u ng=4 as=9.28p ad=9.28p ps=66.4u pd=66.4u
xnb_b nb_m gate_n VSS VSS sg13_lv_nmos w=2u l=40u ng=4 as=0.58p ad=0.58p ps=6.32u pd=6.32u
xna_c gate_p gate_n na_m VSS sg13_lv_nmos w=32u l=2u ng=4 as=9.28p ad=9.28p ps=66.4u pd=66.4u
xna_b na_m gate_n VSS VSS sg13_lv_nmos w=2u l=40u ng=4 as=0.58p ad=0.58p ps=6.32u pd=6.32u
cw_gate_n gate_n VSS 3f

* output, M = 2 units of two fingers each into the integrator's pmos diode
xout1_c ib_int gate_n out1_m VSS sg13_lv_nmos w=16u l=2u ng=2 as=4.64p ad=4.64p ps=33.2u pd=33.2u
xout1_b out1_m gate_n VSS VSS sg13_lv_nmos w=1u l=40u ng=2 as=0.29p ad=0.29p ps=3.16u pd=3.16u
xout2_c ib_int gate_n out2_m VSS sg13_lv_nmos w=16u l=2u ng=2 as=4.64p ad=4.64p ps=33.2u pd=33.2u
xout2_b out2_m gate_n VSS VSS sg13_lv_nmos w=1u l=40u ng=2 as=0.29p ad=0.29p ps=3.16u pd=3.16u
cw_ib_int ib_int VSS 3f

* start-up
* a dead cell leaves gate_n at VSS, so the weak pull-up lifts kick and the
* kick device drags gate_p down into gate_n. the sense device is sixteen
* units, so it takes kick low only once the cell runs at a good share of its
* current. at 160 units it let go at 1.4 nA, from which the cell crept up for
* 35 us at ss_cold; at four the pull-up outran it at ff_hot and the cell was
* kicked again every 32 us
* the kick device's source is on gate_n, not VSS, so a running cell holds
* its gate about 0.15 V below its source and it leaks about 4 pA from gate_p
* at ff_hot. on VSS a thin-oxide device leaked 0.5 nA there
xkick gate_p kick gate_n VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.96u pd=0.96u
xsense kick gate_n VSS VSS sg13_lv_nmos w=1u l=5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpull kick gate_n VDD VDD sg13_lv_pmos w=0.15u l=100u as=0.05p ad=0.05p ps=0.96u pd=0.96u
cw_kick kick VSS 1f

.ends law_ref_core
