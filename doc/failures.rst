Design failures
===============

Each failure met while the converter was brought up, with its cause and the
fix taken. Figures name the bench and corner that showed them. A bench run
outside the project's own benches (a block swept alone, or a deck kept in a
working folder) is named as such.

Operating point guard rejected
   ``optran 1 1 1 100n 0 0`` stopped ngspice 45 with "Optran step size larger
   than final time", which voided every run of the deck. A zero step and zero
   time (``optran 1 1 1 0 0 0``) turn the transient fallback off without the
   error, and every deck that rests on an operating point uses that form.

Wide single fingers
   A 40 um single-finger PMOS modelled a threshold of 0.57 V against 0.41 V
   for the same width in 5 um fingers, and the comparator's tail collapsed at
   ss_cold (comparator block bench, before it was added to the project). Single fingers of 40 to 80 um in the sinh cell likewise needed more
   gate voltage as they widened. Every wide device now uses fingers of 5 um or
   less.

Flipped-voltage-follower tail without room
   The sinh cell's pair source sat near 0.43 V at V_MID of 0.55 V, while the
   tail gate sat at 0.15 to 0.35 V, so a plain follower tail would have put the
   reference's drain below its source. The first cut held each reference at
   I_B with a current-comparison servo on the ib port instead, which was too
   slow (below).

Sinh cell output offset
   The first sinh cell had a -68 nA current into the load at V_MID, from mirror
   devices with unequal finger widths and from the weak-inversion NMOS drain
   voltage effect. Equal finger widths, a longer sink mirror and a trimmed copy
   brought it to -1.4 nA at tt and -6.2 nA at ff_hot (a DC sweep of the sinh
   cell alone, run outside the project's benches).

Servo margin
   With 1.9 pF on the ib port the servo had 46 degrees of phase margin at tt.
   2.9 pF raised it to 58 degrees (``loop`` bench, tt).

V_MID spread and reset recovery
   V_MID from two stacked NMOS diodes at 44 nA was 0.33 V at ff_hot and 0.58 V
   at ss_cold (an operating point of the bias block alone, run outside the
   project's benches), outside the sinh cell's headroom at both ends (the ``ramp``
   bench's operating point failed at ss_cold). The same node also recovered
   too slowly from the charge that each reset dumps from the integrator: the
   ramp bench (a copy that also recorded V_MID, tt) showed V_MID 39 mV high as
   reset closed and still 9 mV high as it opened, so the ramp's centre moved by about 13 counts. V_MID is now a
   replica of the pair reference over a long NMOS diode at 500 nA, which holds
   the pairs' common source between 0.26 and 0.36 V over the corners and has
   recovered fully as reset opens (ramp bench, tt). An rppd in place of the
   long diode held the common source tighter, but it turned the mirror
   chain's current noise into 123 uV at the ramp (``noise`` bench, tt), since
   a resistor passes every relative current change at its full 0.3 V drop and
   a diode only at n·U_T.

Slow e^-x side of the sinh cell
   With the servo tail, the pair whose reference gate takes v_lin follows v_lin
   only as fast as the servo settles, about 3.3 us. The ramp kept falling for
   nine counts after the integrator turned upward, the first step was 0.17 of
   the sinh law and the low-end ratio was 2.3 (``ramp`` bench, tt). Each pair
   now has a flipped-voltage-follower tail whose gate is driven from the
   reference's drain through an NMOS source follower, so the loop is local and
   the output follows v_lin within about 0.2 us. The first step is now 0.84 of
   the law and both end ratios lie near 5 (``ramp`` bench, tt).

Follower tail in triode
   With the ib node straight on the tail gate, the gate sat only 16 mV above
   the pair's common source and the reference ran in triode, so the law's gain
   was wrong. The NMOS source follower between them gives the reference its
   drain voltage.

Partner current from drain-induced barrier lowering
   With the reference's drain near 0.4 V and the partner's at VDD less a PMOS
   gate-source voltage, the partner carried 1.5 to 3.8 times I_B at x = 0,
   depending on supply and corner. Matched NMOS cascodes gated by the ib node
   now hold both pair drains equal.

Follower sink latch-up at ss_cold
   With the follower's sink gated by the pair's common source, the cell could
   rest with the tail gate high, the common source at 0 V and the sink off,
   giving no output at ss_cold. A weak start diode (0.15/10 um) on each tail
   gate removes that state. Its gate load first cut the margin of pair P at
   x = -2.7 to 32 degrees; a 4/1 um tail and about 150 fF on the ib node
   restored 51 degrees (``loop`` bench, tt).

Fold mirror gain
   The NMOS mirror that turns the e^-x current into a sink had 13% more gain
   at 0.4 V of drain than at 0.18 V, plus a finger-width mismatch, for a 40 nA
   centre offset. Equal finger widths and cascodes on both halves brought the
   offset to 1.6 to 6.1 nA over the corners (a DC sweep of the sinh cell with
   the bias block, run outside the project's benches).

Operating point lost in mismatch samples
   With the transient fallback off, 3 of the 30 mismatch samples of the
   centre bench found no operating point for the whole chain, and the row had
   no value. The ramp and centre runs now start from a supply ramp with every
   node at zero, so they need no operating point, and the first conversion
   shows start-up.

Source-to-sink mismatch
   With the integrator's source and sink mirrored from separate bias legs,
   each a 1/20 um unit at 11 nA in weak inversion, the source-to-sink error
   had a sigma near 3.6%. The finest step moved by 4.6 counts (sigma) and the
   input reach above the reference fell to 82 mV at 3 sigma (``centre`` bench,
   tt, 30 samples). The sink's diode is now fed from the source's own PMOS
   diode, the current and the capacitor are doubled (22 nA, 8 pF) and the four
   mirror devices are 2/50 um (PMOS) and 2/100 um (NMOS). The error's sigma is
   0.9% (a deck that measured the two currents directly over 30 samples, run
   outside the project's benches), and the reach is 142 mV below and 120 mV
   above the reference at 3 sigma (``centre`` bench). A 44 nA and 16 pF version was dropped, because the larger charge
   dumped on V_MID at each reset left V_MID 1.7 mV off as reset opened (a copy
   of the ``ramp`` bench that also recorded V_MID, tt).

Reset switch too weak at ss_cold
   With 8 pF to reset, a 0.3 um reset switch, whose gate drive sits near
   threshold at ss_cold, left v_lin 6 mV short of V_MID as reset opened, and
   the crossing came 14 counts late (``ramp`` bench, ss_cold). The switch is
   now 1 um wide.

Comparator offset from the second stage
   A short-channel second-stage device left 1 to 2 mV of systematic offset,
   about 0.6 us of delay on the centre slope; replica second stages taking
   300 nA loaded the first stage with 20 to 70 fF and gave 0.4 to 0.5 us; second
   stage units at 125 nA against a 100 nA load unit moved the offset by -5 mV,
   so the comparator tripped before the crossing. Every unit of tail, load and
   second stage now carries the same 100 nA and has the same length
   (comparator bench, tt).

Verilator model not built
   vlnggen names its library after the first argument ending in ``.v`` and
   found none among ``.sv`` sources, so it wrote a hidden library. It also
   exits with status 0 when a step fails. The Makefile links the wrapper in
   under a ``.v`` name, removes the old library first and checks that the new
   one exists.

Conversion start read early
   The conversion measurement took count 0 from the reset line's edge as read
   from a sampled record, and an edge interpolated between samples landed a
   quarter count early, so every crossing count was one too high. The start is
   now snapped to the clock edge that the output follows.

Whole-converter benches too slow for CI
   convert_tt (eleven conversions) had not finished after its 25-minute
   time-out in a clean-clone CI run, and convert took 3.7 minutes at tt
   with the machine otherwise idle. The XSPICE bridges make ngspice cut
   trtol from 7 to 1, so every analog edge took several times its time
   steps. ``.option xtrtol=7`` restores the analog default: the
   three-conversion deck at tt took 92 s against 223 s and latched the same
   codes (28, 131, 235). A larger maximum time step changed nothing, and
   clock edges of 5 ns in place of 1 ns made the run slower, so both were
   left as they were (``convert`` deck at tt, run by hand).

Integrator noise read through V_MID
   The first current-noise deck returned the integrator's sense source to
   V_MID, so V_MID's own noise drove current through the integrating
   capacitor into the sense, and the bias chain's V_MID devices showed up as
   integrator noise (101 uV at the ramp at tt). The sense now returns to a
   fixed source, which gives 75 uV at tt, against 44 uV for shot noise alone
   (``noise`` bench, tt). Flicker of the 2/50 um PMOS mirror pair and of the
   bias legs that feed it dominates in the 65 us window.

Layout shorts from duplicated strips
   The kit's MOS PCell draws some source and drain strips twice, and halves
   that abut put strips at positions such as 28.909999 and 28.91 um. The
   drawing script counted these as separate strips, wired the wrong one, and
   LVS found VDD shorted to iout. Strips are now merged by position rounded to
   1 nm (``signoff run`` of the sinh cell, lvs).

Layout rule misses in the first drawing
   Via pads of 0.39 um on 0.3 um Metal2 buses left 0.04 um notches (M2.b), a
   lone 0.3 um Metal2 pad fell under the minimum area (M2.d), a strip from a
   capacitor's top plate made a step that KLayout measured as too narrow
   (TM1.a), and pin boxes were wider than the 0.29 um gate bars they marked
   (Pin.e). Pads now match the bus width, lone pads use the larger stack,
   the strip shares the plate's edge, and pin boxes are 0.2 um (``signoff
   run`` of the sinh cell, drc).

Whole converter slow again with the hold and the drawn cell
   With the input hold in the path and the extracted sinh cell (100
   per-finger devices against about 30 in the schematic), the
   three-conversion deck took 272 s at tt, against 148 s with the schematic
   cell. Three quarters of the time points sat at the corners of the clock's
   pulse source: each corner is a breakpoint, and the step restarts from its
   smallest there. The clock is now a smooth square, half the supply times
   one plus tanh of 60 times a sine at 4.096 MHz, with 1.4 ns edges from 10 to
   90% and a 50% duty. The deck took 151 s and latched the same codes, 28,
   132 and 236 (``signoff sim`` of ``convert`` at tt, extracted cell). The
   trapezoidal method with the same clock took a third of the time, but a
   three-conversion run latched 27, 132 and 236 with a code error of 3, so
   gear stays (``convert`` deck run by hand at tt).

Kick on the hold capacitor
   The first comparator, with its input pair's wells at the common source,
   kicked 9.3 mV into a 2 pF hold capacitor at 0.40 V (``hold`` bench, tt).
   Wells at VDD brought it to 2.9 mV, but the tail then kept only 49 mV of
   headroom at ss_cold. The pair is now 40/0.5 um in eight fingers, wells at
   the common source, with PMOS drain cascodes (gates at VSS) between the
   pair and its loads, and the hold capacitor is 34 pF of four 75 um
   cap_cmim squares. The kick is 0.34 mV at 0.40 V at tt,
   ss_cold and ff_hot, and at most 0.58 mV at 0.50 V (``hold`` bench, each
   corner, extracted cell).

Droop from the pair's gate current
   Gate tunnelling into the 40/0.5 um pair draws 40 to 60 pA from the held
   node, which drooped 0.56 mV over a held ramp at ff_hot on the first, smaller
   hold capacitor (``hold`` bench, ff_hot). 34 pF holds it to 0.085 mV or
   less. The first droop figure was read with the comparator already past its
   trip, where its input current differs; droop is now read with 100 mV
   across the open switch and the comparator below its trip.

Tail headroom at the low end of the ramp
   The comparator's tail kept 75 mV at 0.55 V of common mode at ss_cold.
   The headroom row is read at 0.52 V, where the ramp still lies inside the
   input range's reach, and the tail keeps 110 mV there at ss_cold and at
   ss, 0 C, 1.08 V (``comparator`` bench; crossing run of the same bench).

Negative comparator delay at ff_hot
   With short load units the first stage's loads sat in triode at ff_hot, the
   systematic offset moved, and the comparator tripped 0.151 us before the
   ramp crossed the input (``comparator`` bench, ff_hot). Load units of
   2/3 um keep saturation; the delay row is now two-sided, within 0.15 us.

Delay from a larger pair
   An 80/0.5 um pair without drain cascodes lowered the kick but grew the
   delay past the limit, from its gate capacitance on the first stage's
   output. A 2 fF wire load on the second stage added 22 ns. A 14-unit tail
   and a minimum inverter after the second stage brought the delay on the
   centre slope to 0.066 to 0.129 us over the corners (``comparator`` bench).

Top of the range short at the hot, low-supply crossing
   At ff, 70 C, 1.08 V with passives at their worst case the ramp reached
   only 0.504 V with no mismatch, and over 30 samples reach_high was 96.1 to
   114.3 mV, 90.0 mV at 3 sigma against 100 mV (first ``make crossings``
   run). The sinh cell's current is least there against the load's
   worst-case resistance, and the ramp's centre sat about four counts late,
   near count 132, which took four counts from the top half. R_L is now
   110 kOhm and predischarge starts at count 368, so the ramp is centred near
   count 128. The second run gave reach_high 105.8 mV at 3 sigma there, with
   every other row met at both crossings (corners document).

Noise margin thinned by the longer load
   R_L of 110 kOhm raises the ramp's gain from v_lin by a tenth, and with it
   every term referred through the centre gain: the noise row read 145.4 uV
   of 150 uV at ss_cold, against 137.1 uV at tt (``noise`` bench at every
   corner). A second 58 um cap_cmim on V_MID, about 10 pF in all, brought
   V_MID's share from 87.9 to 78.1 uV and the total to 139.2 uV at ss_cold
   (``noise`` bench at ss_cold and tt). The share falls by less than the
   square root of two, since the mirror's flicker noise, not kT/C, carries
   part of it. The V_MID window is now 66.4 us, the time from the end of reset
   at count 368 to the centre count.

Ramp recorded before it was steady
   The ramp bench recorded the second conversion after power-up. A run of the
   same deck for five conversions showed the third and every later ramp
   leading the second by about a third of a count (0.19 mV at the centre and
   1.0 mV at the ends at tt), although V_MID had settled. The whole converter's
   ramps lead the bench's by the same amount, so the model's levels sat 0.2 to
   0.4 of a step away from the transistors'. The ramp and centre benches now
   record the fourth conversion (count 0 at 437.5 us). With V_MID on four
   capacitors, a five-conversion run of the deck at ss_cold showed the second
   ramp six counts and the third 0.16 of a count behind the steady ones, and
   the fourth on them.

Sinh law fitted in volts
   The least-squares fit in volts is ruled by the coarse steps at the ends and
   left up to 1.16 local steps of residual near counts 96 to 112 at tt. The
   model's level at the centre was then 1.16 steps from the transistors'
   (model bench, tt, first run), over the one-step limit. The model now fits
   the law in counts, each residual weighted by the inverse of the law's own
   step, which leaves 0.26 steps at the centre and 0.34 at 0.30 V. The ramp
   bench's step rows keep the fit in volts, since they judge steps in volts.

SNDR at the edge of its limit at ss_cold
   The first model bench runs gave 20.06 dB at ss_cold at -30 dBFS, against
   the 20 dB limit (20.97 dB at tt, 20.89 dB at ff_hot). A -30 dBFS sine spans
   about eleven of the finest steps, which had grown to 0.58 mV with the
   110 kOhm load, and the noise (139 uV at ss_cold) was about as large as the
   quantisation. Two further cuts were tried. The integrator's PMOS mirror
   lengthened from 50 to 100 um (132.2 uV), and with it twice the current onto
   twice the capacitor (116.6 uV), but each lowered the source current at the
   hot, low-supply crossing and moved the ramp's centre, and reach_low there
   fell to 96.2 mV at 3 sigma (crossing run of the doubled integrator, against
   the 100 mV row). Both were taken out. V_MID has four 58 um capacitors
   instead of two (133.3 uV at ss_cold), which moves the ramp at neither
   crossing. The model bench then gave 20.29 dB at tt, 20.12 dB at ss_cold
   and 21.47 dB at ff_hot. At -30 dBFS the figure moves by several tenths of
   a dB as the levels shift against the sine: at tt it fell from 20.97 to
   20.29 dB although the noise fell from 133.5 to 129.2 uV, as the law's
   centre moved by 0.4 of a count.

Control logic over its power budget
   The first routed control logic drew 7.25 uW at the typical Liberty, with
   only the code register and the trip capture clock-gated, and the total
   power goal read 12.14 uW against 12. Twenty free-running flops and their
   clock tree were most of it. Clock gates on the phase lines (clocked only
   when one changes), on the synchroniser (clocked from count 509 to the end
   of the window) and on the done and armed flops brought it to 5.90 uW
   (``flow`` bench). A clock tree of the flow's default large buffers cost
   about 1.2 uW more than one of sg13g2_buf_1, so the flow builds the tree
   from sg13g2_buf_1 only.

Model fault read as a broken bench
   The model bench first ended with an error when an input latched on its
   level's far side. Under the planted track fault the sign-off then took
   model_agreement as not measured rather than missed, so the fault counted
   as not caught (first clean-clone run, level errors of 8 to 33 steps). The
   bench now prints far_side_levels and exits normally, and the project's own
   row agreement_sides holds it to zero.

First codes read before the ramp chain settled
   The logic loaded a code from the first whole ramp after reset. With rst
   released 10 us after the supply started, at ss_cold the first ramp clamped
   and its code was 255 with valid high; the second crossed four counts late
   and the third a fifth of a count (``first_code`` bench, ss_cold, on the
   integrator of that time). Waiting for V_MID alone was not enough, since
   the pairs' references and V_MID settle over whole conversions. The logic
   now discards three conversions after reset, and the first_code and
   first_code_discard rows judge every valid code against the run's last.

Logic power read on discarded conversions
   Once the logic discarded three conversions, the flow bench's activity run
   covered conversions that load no code, so its power figure left out the
   load and the result register. The activity run now records four loaded
   conversions after the discarded ones, the count of discarded conversions
   read from the RTL.

Model agreement judged on discarded conversions
   The model bench's agreement run compared the model's code with
   conversions that the logic discards and loads nothing from. Its run now
   has as many settling conversions as the logic discards, so every judged
   conversion loads its code.

Start-up of the law reference that let go too early or too late
   The law reference's start-up senses the cell's own current and releases
   its kick once the cell runs. With a sense device of 160 units it let go at
   1.4 nA, from which the cell crept up for 35 us at ss_cold; with four units
   the pull-up outran it at ff_hot and the cell was kicked again every 32 us,
   a relaxation oscillation on the integrator's current (``law_ref`` bench).
   Sixteen units release at a good share of the current at every corner.

Leaking start-up kick
   A thin-oxide kick device with its source on VSS leaked 0.5 nA from the
   pair's gate at 70 C, a current error that grew with temperature
   (``law_ref`` bench, 70 C). A thick-oxide device stopped the leak, but it
   brought its own layer and spacings into the drawn core. The kick device
   is thin-oxide again, at the least size, with its source on gate_n in place
   of VSS. A running cell holds gate_n above kick (0.17 V against 0.03 V at
   ff_hot), so the device's gate sits below its source. The ``law_ref`` bench
   drives a copy of the device to the running cell's gate_p, kick and gate_n
   and prints its drain current over the ramp (kick_leak_pa), 4.32 pA at
   ff_hot and 0.14 pA at tt, 70 C. Other copies on the same nodes, in a
   scratch deck from that bench averaged from 20 to 40 us, gave these
   currents at ff_hot and at tt, 70 C: 519 pA and 45 pA with the source on
   VSS, 71 pA and 6.4 pA for a stack of four on VSS, 32 pA and 0.72 pA for a
   1 um channel on gate_n, and 4.8 pA and 0.52 pA for the thick-oxide device.
   Pulling gate_p into gate_n also lifts the mirror, so the kick still starts
   the cell (law_ref_startup 13.1 us at ss_cold).

Pair drop with a slope factor
   With the 1:8 pair's wide device in a well on its own source (degen), the
   drop across the switched capacitor was n_p·U_T·ln 8, and n_p rising with
   temperature bent the current up 1.4% at 70 C (``law_ref`` bench, 70 C).
   Both wells are on VDD, so the drop is U_T·ln 8.

Mirror error with temperature in the law reference
   The nmos mirror's unit that sinks from the pair's gate sits at about 1 V of
   drain and its diode at a few tenths. With short lower devices in the
   self-cascodes, the lower devices had too little drain to hide that
   difference, and the unit and the diode parted as the drain conductance
   rose at ff_hot (``law_ref`` bench). Long, narrow lower devices (0.5 by
   40 um a finger) leave each about 6 U_T of drain, and the unit matches the
   diode within 2% at ff_hot.

Phase logic from the kit's cells
   At 4.096 MHz the kit's standard cells for the switched capacitor's two
   phases drew about 0.25 uW, about three times the power of gates drawn at
   the least size. The phases come from minimum-size inverters; the whole
   cell draws 0.21 uW at tt (``law_ref`` bench, tt).

Time step stalled by the phase gates
   Cross-coupled nand gates for the non-overlapping phases left a node
   between their stacked devices that floated 0.2 V below VSS and stalled
   ngspice's time step at a clock edge at ss_cold (``law_ref`` bench). Skewed
   inverters, each pulling up hard and down through a long device, give the
   same non-overlap with no node between stacked devices.

Noise rose with the law reference
   When the law reference first fed the re-centred integrator, its core ran
   at about half the integrator's current, and the ramp's noise total rose
   (``noise`` bench, tt). The core now runs at the integrator's own 47.5 nA,
   on a switched capacitor of about 205 fF with each device doubled.

Step ratio past its margin at ff_hot
   With the sinh argument at the ramp's end near 3.0, the end-to-centre step
   ratio was 10.76 at ff_hot, above the 10.4 that leaves 15% to spare under
   the specification's 12 (``ramp`` bench, ff_hot). The argument is now near
   2.9.

Sinh cell's tail loop with smaller pairs
   Pairs of six units (67 nA) into 107 kOhm left the sinh cell's tail loop
   42.2 degrees of phase margin at ss_cold (``loop`` bench, ss_cold). The
   pairs are back to ten units (111 nA) into 60 kOhm, which keeps the law's
   amplitude.

Top of the range short at the cold crossing
   An intermediate re-centring left reach_high at 99.3 mV at 3 sigma at ss,
   0 C, 1.08 V with passives bcs (centre bench over 30 samples, that
   crossing), short of 100 mV. A larger sinh argument and a smaller R_L
   restored it.

Second ramp late at ss_cold
   With the re-centred integrator and its larger capacitor, at ss_cold the
   second ramp after reset still crossed 16 counts late (``hold`` bench, ss_cold),
   and the hold bench judged the second conversion. It judges the third, as
   the logic loads no code before the fourth.

Benches past their time-outs with the law reference
   With law_ref in the decks, the hold bench at reltol 1e-4 had not finished
   after 30 minutes at ss_cold (``hold`` bench, ss_cold), a ramp bench run
   took 8 to 10 minutes and the convert bench 644 s at tt. The switched
   capacitor's edges at every count set the time step through the default
   charge tolerance of 1e-14 C: a 150 us cut of the ramp deck at ss_cold, run
   alone, took 20,401 time points (5,882 rejected) against 9,602 with an
   ideal current in law_ref's place, and 7,604 (20 rejected) with chgtol
   1e-13. Every deck that holds law_ref ran at chgtol 1e-13, and the hold
   bench at reltol 1e-3; each deck states what moved against the tighter
   settings (codes unchanged, the ramp's figures within 0.4%, the hold's rows
   within 0.0003 mV), and the convert bench at tt took 128 s. The decks now
   run at chgtol 5e-14 (next note).

Model levels off by a count on the sinh law
   With the re-centred ramp, whose finest step is 0.33 mV, the model's levels
   missed the whole converter's by up to 1.02 local steps at ff_hot (0.90 at
   tt, 0.94 at ss_cold; ``model`` bench, model_agreement against at most 1).
   The model tripped its comparator on the fitted sinh law, and the measured
   ramp departs from that law by up to 0.9 of a count (at ff_hot +0.8 counts
   at count 13, -0.8 at 64, +0.9 at 100), which the finer steps no longer
   hide. The comparator now trips on the measured ramp (the law plus its
   residual at each count), and codes are still read back through the law.
   On the same runs, read again offline, the worst level error fell to 0.40,
   0.76 and 0.28 local steps at tt, ss_cold and ff_hot, and the least SNDR
   moved from 24.62, 24.23 and 24.73 dB to 24.54, 24.53 and 25.04 dB.

Time steps too small with the looser charge tolerance
   At chgtol 1e-13 three runs stopped on a time step too small at a clock
   edge: the ramp bench at ss, 0 C, 1.08 V with passives bcs at 152.5 us
   (node iref), the sinh cell sign-off's extracted ramp bench at ss_cold at
   293.8 us (node clk, on a clean-clone run), and one of the 60 centre
   samples of ``make crossings`` (ff_hot_low_wcs, sample 14, node clk). Each
   was reproduced alone. rshunt 1e12 cleared the first only. Clock sources
   with 4.3 ns edges in place of 1.4 ns cleared the second, but they slowed
   law_ref's settling at ss_cold: the ramp bench's fourth conversion then
   lagged the sixth by 2.2 counts at its start (0.02 with the sharper clock),
   and the model missed the whole converter by 1.94 local steps there, so
   that change was taken back. chgtol 5e-14 alone and trtol 3 alone each
   passed all three runs. trtol 3 also brought episodes in which law_ref's
   current rose for some microseconds at ss_cold (its mirror gate up by
   5.7 mV; the ramp bench's third and fifth conversions about two counts off
   the sixth from count 150 on), which the runs at trtol 7 did not show, so
   it was left out. Every deck with law_ref runs at chgtol 5e-14 with rshunt
   1e12.

Time step too small at the reference pin
   At chgtol 5e-14 with rshunt 1e12 the hold bench at tt stopped on a time
   step too small at 142.5 us, node iref (clean-clone run of commit
   82faa8b), and so did the model bench's copy of it. The pin was driven by
   an ideal 100 nA source with nothing else on it but the bias block's
   diode. 1 pF on the pin, about what its pad and wiring carry, let the same
   deck run through; every deck with law_ref has it.

Sink fault read as a broken bench
   In the clean-clone run of commit 84866bd the planted sink fault (the sink
   mirror's long device drawn twice as wide) was not counted as caught: its
   ramp never reached the weak packet's top, the ramp bench's script stopped
   there, and step_ratio went from met to not measured instead of missed.
   The weak packet now takes the converter's own codes for inputs beyond the
   ramp (the last code for one never reached, code 0 for one passed at count
   0), so the script prints every figure; under the fault step_ratio reads 1
   at tt and is missed (``ramp`` bench at tt on a patched copy).

Clock edges stepped over in the whole-converter decks
   Held inputs near 0.44 V, which trip the comparator about count 204 (a
   scratch deck from the convert deck generator, ten levels 0.35 mV apart,
   tt), stopped on a time step too small at 1397.2 us, a clock edge at count
   305 of the eleventh conversion, and ngspice named no node. A copy that
   saved every node stopped at the same instant. Its last accepted point came
   27 ns after the one before and lay partway up the clock edge (clk_in at
   0.61 V, law_ref's phases already switching). In a record of the time points
   from 100 to 200 us, all 819 clock edges had been crossed in one step of the
   30.5 ns maximum. The decks' smooth clock (a tanh of a sine) has no
   breakpoints, and at chgtol 5e-14 no node of the clock path or of law_ref's
   phase gates moves enough charge to limit the step, so a step could end
   anywhere on an edge. The earlier stops at clock edges, each cleared by a
   tolerance, fit the same cause, since every tolerance moves where the steps
   land. The convert decks now take the clock from a pulse source with the
   same 1.4 ns edges, whose corners are breakpoints. Every edge then gets
   steps of 0.7 ns, the scratch deck ran through with 36 time points a period
   against 9, and it took 6.8 minutes against 5.5. Wire capacitance on clk and
   clk_b (10 and 2 fF) also let it run through, but the edges were still
   stepped over, so that change was not kept.

Ramp that moved between conversions at ss_cold
   With the smooth clock, the ramp at ss_cold moved from one conversion to the
   next by up to a third of a count at 0.40 V in and by 1 mV at count 255,
   both with 1.4 ns and with 10 ns edges (``first_code`` and
   ``first_code_slow`` benches, ss_cold). The last two codes differed (128 and
   129), so no settled code was defined. At tt it moved by less than 0.1
   count. With each edge inside one step, the charge that law_ref's switched
   capacitor delivers is set by where that step ends. With the pulse clock the
   last three conversions at ss_cold crossed at 127.64, 127.63 and 127.63
   counts, and every valid code was 128 (``first_code`` bench, ss_cold).

Time step too small after the comparator's bias switch
   With the comparator's bias switched by cmp_on through a 1/0.13 PMOS in
   series with its mirror's diode, the ramp bench at tt and 70 C stopped on
   a time step too small at 58.59 us, node iref, at a clock edge some 4 us
   after the first turn-on (``ramp`` bench at tt, temp 70). Nothing switched
   at that instant. A 2 pF reference pin and a swapped source and drain on
   the switch were tried on the first 58.7 us of the same deck: the pin
   capacitor let it through, the swap did not. The switch at 1/0.5 let the
   whole deck run through with the pin left at 1 pF, and it is kept.

Comparator's reference sink kicked the bias line at turn-on
   With the comparator off, its reference sink was cut from the mirror and
   its drain fell to VSS, so at each turn-on the sink's long self-cascoded
   devices drew charge from the bias block's shared IREF gate line. Against
   a sink steered into a spare PMOS diode while off, vmid sat 2.0 mV higher,
   the law's centre 2.3 counts later and the mean reach 143.3 mV against
   137.7 mV, 4% wider (``ramp`` bench at tt, both with V_MID's replica at
   27 units and the pairs at 9). The sink is now steered into a diode of its
   own while the comparator is off, so it draws its 100 nA all frame.

V_MID replica too weak to recover from the reset
   With V_MID's replica cut from 45 units (500 nA) to 18 (200 nA), the
   reset's charge was not gone when the reset opened: vlin started 8.6 mV
   nearer vmid, the ramp bench at tt read a finest step of 0.352 mV and
   step ratios of 7.20 and 10.41, missing both rows, and the same bench at
   70 C stopped on a time step too small at 30.5 us, node iref (``ramp``
   bench at tt). The series diode is a long device in strong inversion, so
   its conductance, which sets the recovery, falls with the current at a
   fixed vmid. At 27 units (300 nA), with the pairs at 9 units, vlin started
   3.7 mV nearer vmid than at 45 units, the law's centre came four counts
   early (count 122.1 against 126.2), the step ratios moved from 7.65 and
   8.70 to 7.19 and 9.63, and the mean reach at 70 C read 143.4 mV against
   at most 143.3 (``ramp`` bench at tt, with tt at 0 and 70 C). The
   integrator's sink output device is now 4% wider than its diode, so the
   predischarge runs about five counts deeper and the law is centred at
   count 128.3 at tt and 127.6 at ff_hot, with the replica at 27 units.

Step ratio past its margin with 100 nA pairs
   With the pairs cut from 10 units (111 nA) to 9 (100 nA) and R_L raised
   from 60 to 67 kOhm to hold the law's amplitude, the law's scale at ff_hot
   fell from 42.41 to 41.80 counts and the upper step ratio rose from 10.34
   to 10.70, above the 10.4 of its margin (``ramp`` bench, ff_hot). That end
   had the larger ratio because the law was centred at count 125. With the
   deeper predischarge of the note above, the ratios at ff_hot are 8.82 and
   10.07 with the smaller pairs.

Logic windows stopped at a clock edge
   The routed logic's transistor-level windows (``make logic-power``) first
   started from the activity run's levels with ``uic``, and most stopped on a
   time step too small part-way through a clock edge, 0.2 to 1.4 us in.
   Neither trap nor gear, reltol 1e-4, rshunt, a finer time step, 3 ns clock
   edges, 10 fF on the drive and load nodes nor ideal sources on the inputs
   helped. Nodes between stacked devices, which no level sets, had drifted
   past the rails. Held at the activity run's levels for an initial solution
   instead, the windows ran further but still stopped now and then, at a time
   point that moved with the start and with some options (KLU and cshunt did
   not move it).
   Each run is now read over the whole counts it covers, and a window that
   stops goes on in a new run from the next count, started from the activity
   run's levels there.

Logic power above its target
   The routed logic read 1.417 uW by OpenSTA (``flow`` bench, 187238a)
   against the 1.2 uW budget of the architecture's second step (power in all
   under 6 uW). Area-led mapping took it to 1.389 uW, and a
   placement at 70% utilisation gained nothing more (1.388 uW, working copies
   after 187238a), so that was taken back. The phase lines and the reset
   synchroniser on gates of their own, with clock trees on the capture and
   load clocks alone, brought it to 1.345 uW (``flow`` bench, 2c840c5). Of
   that, OpenSTA gives the ripple counter 0.862 uW, the synchroniser with its
   gate 0.235 uW and the first stage's clock inverter 0.032 uW, 1.129 uW
   before any other cell, so the target is not met without fewer stages or
   synchroniser flops.

Centre samples stopped at the crossings
   ``make crossings`` on commit 39f1049 lost one centre sample at each
   crossing to a time step too small at the node iref (ss_cold_bcs sample 10
   at 37.7 us, ff_hot_low_wcs sample 30 at 536.5 us), so the centre rows there
   were printed as not measured. The ramp and centre benches still take the
   count clock from a smooth source, which lets a time step end partway up a
   clock edge, the cause found for the whole-converter decks. Not mended yet:
   the ramp deck's clock is to move to the pulse source of the convert decks,
   and the crossings are to be run again.

Whole CI run past two hours
   A clean-clone ``.ci/run`` of commit 60e331a took 121 min 28 s, against
   the two hours that CI allows. The planted model fault runs the model
   bench at every corner on two cores, so its three corners took two rounds
   of about 29 minutes (faults 3448 s, after the spec stage's 3561 s). The
   model bench ran its four block decks one after another, 15 minutes a
   corner, though none needs another. They now run side by side: at tt, on
   that run's header and netlist, the four took 8 min 57 s and printed the
   same figures and the same ramp table (block decks run by hand). The
   agreement run still follows them, since it needs the fitted model. The
   clean-clone run of b5d95dc then took 104 min 2 s (spec 3407 s, faults
   2582 s).

Whole CI run past two hours again
   The CI run of commit 3cab098, whose design and benches were those of
   b5d95dc, did not finish within its 7200 s: its spec stage took 4139 s,
   against 3407 s in the run of b5d95dc here. That machine ran the sinh
   cell's three ramp runs, with nothing else running, in 251 s, and this one
   in 258 to 260 s in the next runs, so runs alone were as fast there; the
   spec stage, which fills every core, took 21% longer. The faults took two
   rounds of the model bench, in which the hold deck (five transients in one
   run) set the length of the block decks and the single agreement run
   (nine conversions) followed them. Mends: the hold
   deck's droop runs became a deck of their own (hold_droop), which printed
   the same lines at tt; the model bench runs its five block decks side by
   side and the agreement as three runs side by side, one for each level,
   each with its own three settling conversions (at tt the codes were the
   same and the level errors moved by 0.008 steps at most, for about 800 s
   more work a corner); the hold, hold_droop and comparator decks, which ran
   twice at every corner, run only inside the model bench, whose figures
   their rows read; and the project's longest benches lead its rows, since
   signoff starts benches in the order rows name them. The clean-clone run
   of 96a8fa0 took 4254 s in its spec stage and still ran the model fault in
   two rounds of about 1050 s, since signoff gives each of the four faults
   two of its 8 jobs; it was stopped in the second round, 95 minutes in.
   ``make test`` now gives signoff three jobs for every two cores,
   so that each fault has three and the model fault's corners run in one
   round, and the time-outs of the whole-converter benches and the model
   bench were doubled, since in the run of 96a8fa0 convert, first_code_slow,
   convert_random and convert_tt took more than half of theirs. The
   clean-clone run of 2f8a1ac then took 90 min 9 s (spec 3699 s, faults
   1403 s, the model fault in one round), with every bench under half of
   its time-out.
