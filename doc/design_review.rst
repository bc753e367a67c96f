Design review
=============

The plan was reviewed against the requirements alone before any circuit was
drawn, and read again later against the specification. Each finding below was
worked as a concrete failing case. The table keeps the finding, its
severity, the fix taken, and the test or run that covers it now. A finding whose cover is a part not built yet says so, and that
part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The load filter keeps the ramp falling after the integrator turns
       upward at count 0, so the first steps are negative (one missing code,
       least step to law below zero, low-end ratio 2.75).
     - blocking
     - A 10-count pre-roll (counts 502 to 511) with predischarge from 368 to
       501 and reset from 256 to 367, so v_lin crosses V_MID at count 124 and
       the ramp, about four counts behind it, is centred near count 128. The
       first transistor ramp showed a much longer lag than the filter's, from
       the sinh cell's e^-x servo; see the failure log.
     - ``ramp`` bench at every corner (missing_codes, min_step_to_law,
       worst_step_count); ``tests/test_ramp.py`` V-turn case through a
       two-count lag, which must report one missing code.
   * - R2
     - Full scale barely reaches 0.50 V at ff_hot, and the hot low-supply
       crossing misses the range.
     - serious
     - 2·R_L·I_B of 24 mV (I_B of 120 nA); integrator mirrors long and in
       moderate to strong inversion; the crossing is to be run outside CI and
       kept in the corners document.
     - ``convert`` bench at every corner with 0.30 and 0.50 V; ``centre``
       bench records the reach at counts 0 and 255 over 30 samples. The
       crossing runs are kept in the corners document.
   * - R3
     - Out-of-range inputs, late edges and reset give wrong or wrapped codes.
     - serious
     - Only the first rising edge of the synchronised comparator in counts 2
       to 257 is taken; code is the count less 2, clipped; underrange when the
       comparator was already high before the window, overrange when no edge
       comes; reset loads count 256 and valid waits for a whole ramp.
     - ``convert_tt`` records 0.25 and 0.55 V. The edge cases at counts 0,
       1, 254, 255 and 256, chatter in reset and a mid-frame reset were run
       once in an ngspice d_cosim deck outside the project; the ``logic``
       bench keeps them, with a trip at every count, and its Icarus reset
       test checks the phase after reset.
   * - R4
     - The noise bench misses V_MID's sampled noise, kT/C_INT and the
       integrator's accumulated current noise.
     - serious
     - 5 pF of cap_cmim on V_MID, later 20 pF; the noise bench adds each sampled term,
       referred by the corner's measured centre gain, and prints each share.
     - ``noise`` bench at every corner (ramp_uv, comparator_uv, vmid_uv,
       ktc_uv, integrator_uv, total_uv).
   * - R5
     - One comparator delay misplaces the end transitions by a local step.
     - serious
     - Centre delay at most 0.15 us; the model is to take the delay as a
       function of slope and be compared with whole conversions.
     - Comparator bench (delay on the centre and end slopes at three levels);
       ``model`` bench at every corner, whose level_error_steps compares the
       model with whole conversions at both ends of the input range and the
       centre, and which also prints the error with the centre delay held
       constant (level_error_constant_delay_steps).
   * - R6
     - A failed operating point in the noise and loop benches passes silently.
     - minor
     - Both decks turn the transient fallback off (``optran 1 1 1 0 0 0``),
       print the operating point figures they rest on, and end with an error
       when V_MID, the ramp, the trip point, the comparator gain or a servo
       bias is off. The transient benches need no operating point: they start
       from a supply ramp with every node at zero.
     - ``noise`` and ``loop`` benches. A run with the operating point forced
       to fail is not kept as a test yet.
   * - R7
     - Logic power was budgeted 3.5 times too low.
     - minor
     - Latch-based clock gates on the code register and flags, the trip
       capture, the phase lines (clocked only when one changes), the
       synchroniser (clocked from count 509 to the window's end) and the done
       and armed flops. The 2 uW budget is not reached: the counter and the
       reset synchroniser still run every clock.
     - ``flow`` bench (power_uw at the typical Liberty with the activity of
       four conversions) and the total_power_uw goal.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The comparator sees the input live, so the sampling instant moves with
       the code by up to 25 us at -1 dBFS. For a sine this gives even-order
       distortion that a model sampling at one instant cannot show.
     - serious
     - The model must find where the moving sine crosses each ramp, at a
       stated frequency in the envelope band, and gate SNDR on that. A hold
       switch and capacitor on the input follow if SNDR then misses 20 dB.
     - The input hold (third review, V1). The ``model`` bench samples the
       sine as the hold opens and carries its movement through the open
       switch's leakage up to the trip, at 123.0 Hz and 3599.6 Hz; its
       agreement inputs move by 20 mV once the hold has opened, so a
       converter that follows the live input latches on the wrong side of
       the level. The model fault (the track line inverted in the top
       netlist) is caught by model_agreement.
   * - S2
     - No row required the ramp to cover the input range, so a ramp that
       reaches only ±90 mV passed every row.
     - serious
     - An input from 0.30 to 0.50 V that the ramp never crosses leaves the
       code error undefined, which fails the conversion row. Every flag raised
       inside the range is counted and held to zero by the project's own rows,
       and the centre bench holds the input reach at each end to at least
       100 mV at 3 sigma over mismatch.
     - ``convert_tt`` and ``convert`` (flagged_in_range), ``centre``
       (reach_low_mv, reach_high_mv); ``tests/test_convert.py``.
   * - S3
     - The agreement figure measured the distance from an input to the
       model's interval for the latched code, which forgives up to one more
       step, so levels almost two steps apart could pass.
     - serious
     - Inputs are to be placed one local step below and above chosen model
       levels (both ends and the centre); each pair must latch codes on
       opposite sides of its level.
     - ``model`` bench at every corner: the inputs sit on the model's
       neighbouring levels at the levels nearest 0.30 and 0.50 V and at the
       finest step; a level whose input below or above latched a code on its
       far side is counted by the project's own row agreement_sides, and the
       level error is read from each comparator edge;
       ``tests/test_agreement.py``.

Third review
------------

The first whole-converter build was read again with a revised plan that adds
the input hold and draws the sinh cell. The figures of each failing case come
from the review's own runs on the first build (an ideal sinh quantiser for
V1, the first comparator against the tt ramp on 2 pF held by an ideal switch
for V2, a clean-clone CI run for V3, the ramp bench at the hot, low-supply
crossing for V9).

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - With no hold each code has its own sampling instant: an ideal sinh
       quantiser fed a live sine at -1 dBFS gives 19.8 dB at 1 kHz and
       7.4 dB near 4 kHz, against 45 dB with the input held.
     - blocking
     - A sixth block, the input hold: an NMOS switch with a half-size dummy
       and 34 pF of cap_cmim, tracking in counts 256 to 501 and holding from 502 to 255 on
       a track line from the logic through kit inverters.
     - ``hold`` and ``hold_droop`` decks, run at every corner inside the
       ``model`` bench; ``convert_tt``, ``convert`` and ``centre`` with the
       hold in the path; ``model`` bench (SNDR of a
       sine that moves through the conversion, at a low and a near-Nyquist
       frequency).
   * - V2
     - The comparator's kick on the floating hold capacitor, about 11 mV at
       0.40 V with the pair's wells at its tail, breaks centre_offset.
     - blocking
     - A shorter input pair (40/0.5 um, half the gate-to-well charge of
       40/1) with drain cascodes, and C_H raised to 34 pF (four 75 by 75 um
       MIMs); rows of the project's own on the kick at
       0.40 V (within 2 mV), the pedestal, its span over the range, the droop
       with 100 mV across the open switch, and the settling.
     - ``hold`` and ``hold_droop`` decks, run at every corner inside the
       ``model`` bench, whose copies of their figures the rows read
       (hold_kick, hold_pedestal, hold_pedestal_span, hold_droop,
       hold_settling); ``centre`` bench
       (centre_offset over 30 samples, the hold in the path).
   * - V3
     - CI timed out on a clean clone: convert_tt had not finished after 25
       minutes, convert took 7.5 minutes a corner.
     - serious
     - ``.option xtrtol=7`` in the whole-converter decks, and a clock drawn
       as a smooth tanh of a sine with edges of about 1.4 ns instead of a pulse whose
       corners are breakpoints. The codes were compared before and after. In
       the clean-clone CI run of commit e7f7fff convert_tt took 405 s and
       convert 167 s a corner at most.
     - CI on a clean clone; each bench's run time in the README, from the
       clean-clone run of 2f8a1ac, where every bench took under half of its
       time-out; the failure log holds the comparisons.
   * - V4
     - The loop bench altered tail devices by name, which extraction
       renumbers.
     - serious
     - Each tail gate is a pair of ports that the top netlist joins; the
       loop bench opens each loop there with a 1 GH inductor, closed at DC and
       open above a few hertz.
     - ``loop`` bench at every corner on the extracted cell (loop_margin).
   * - V5
     - The integrator's noise counted shot noise only.
     - serious
     - .noise of the source current, thermal and flicker, integrated through
       sin²(πfT)/(πf)² with T = 65 us.
     - ``noise`` bench at every corner (integrator_uv).
   * - V6
     - kT/C_H would be scaled by the centre gain.
     - minor
     - kT/C_H is added unscaled.
     - ``noise`` bench (hold_ktc_uv).
   * - V7
     - The done strobe had no way out of the logic.
     - minor
     - done is a port of the top netlist and a bit of d_cosim's output
       vector.
     - ``convert`` bench (done_strobe: every code load must raise done for
       one count). The ``logic`` bench checks done in every count, and its
       Icarus reset test checks that done is never unknown after reset.
   * - V8
     - No row read the comparator bench, so the sign-off never ran it.
     - minor
     - Rows of the project's own on the delay on the centre slope (within
       ±0.15 us, two-sided) and on the tail's headroom (at least 100 mV).
     - ``comparator`` deck, run at every corner inside the ``model``
       bench, whose copies of its figures the rows read (comparator_delay,
       comparator_headroom).
   * - V9
     - The top of the range had 5 mV to spare at ff, 70 C, 1.08 V with
       passives wcs.
     - serious
     - The crossings run each block's shortest bench and the centre bench's
       reach over 30 samples. The first crossing run missed reach_high there
       (90.0 mV at 3 sigma); R_L went from 100 to 110 kOhm and the ramp was
       recentred on count 128.
     - ``make crossings``, kept in the corners document.

Fourth review
-------------

The whole specification as built, with every locked row met, was read again
against the specification. The review ran the project's CI on a clean clone,
the OOK packet and two-tone cases through the transistors at tt and ss_cold
and through the model at every corner, the model's SNDR over seven sine
centres and ten noise seeds, a per-branch current audit of the analog at tt
and OpenSTA's power report per instance. The netlists, benches and waveforms
were read again, and the convert deck was rerun with reset released early.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The first code after reset was wrong but flagged valid: with rst
       released 10 us after the supply started, at ss_cold the first ramp
       clamped and its code was 255 with valid high, and the second was 133
       against a settled 129.
     - serious
     - The logic loads no code from the first three conversions after reset,
       so valid and done first rise with the fourth; the datasheet states the
       reset conditions. The whole-converter decks release rst as the supply
       settles.
     - ``first_code`` bench at every corner (first_code, first_code_discard);
       the ``logic`` bench's discard and restart cases.
   * - W2
     - The noise row's figure was taken at the comparator output, so the ramp
       node's noise passed the comparator's response and counted low, and the
       printed comparator share was not the comparator's noise.
     - serious
     - The comparator's share comes from a second comparator on fixed sources
       over its own gain, the ramp node's is integrated at the ramp node, and
       the sampled terms are added in power, each printed under its own name;
       the integrator source is sensed at the corner's own V_MID.
     - ``noise`` bench at every corner (noise, noise_budget).
   * - W3
     - The power stretch was read on the analog alone; with the logic the
       converter drew 10.79 uW against the specification's 6 uW on total
       power.
     - serious
     - The goal total_power_stretch_uw (analog plus logic) is judged, and
       listed as unmet in signoff/pending with its figure and run until the
       power work meets it; the README and datasheet give the total.
     - goals of the converter's sign-off configuration.
   * - W4
     - The compression was spent on margin: the ramp's reach moved 1.93 to 1
       over the crossings, since the sinh argument followed U_T and C_INT.
     - serious
     - The integrator's current comes from law_ref, a self-biased cell whose
       resistor is a MIM switched at the count clock, so the sinh argument
       rests on a device ratio, a count and a MIM ratio. The span freed was
       spent on a smaller reach, a larger end-to-centre ratio and finer steps
       near the centre.
     - ``ramp`` bench at every corner (reach_spread, step_ratio_margin,
       finest_step, weak_packet) and at 0 and 70 C at tt (reach_temperature);
       ``law_ref`` bench (law_ref_ptat); ``make crossings``.
   * - W5
     - The SNDR row held by 0.1 dB at ss_cold.
     - serious
     - Finer steps at the centre (W4) and the noise below 100 uV in the
       specification's sum: more integrator current on more capacitance, 10 pF
       on the ramp node. The model bench takes the least SNDR over sine
       centres within 0.3 mV of the reference and five seeds.
     - ``model`` bench at every corner (sndr, sndr_stretch); ``noise`` bench
       (noise_budget).
   * - W6
     - OpenSTA counts part of the kit's flop and clock-gate internal power
       twice.
     - serious for the power goal
     - None in this review: the logic's power figure is still OpenSTA's. A
       transistor-level figure belongs to the power work.
     - Open; total_power_stretch_uw stays listed as unmet.
   * - W7
     - The logic drew more than the analog, most of it in flops and clock
       buffers on the free 4.096 MHz clock.
     - serious for the power goal
     - None in this review; the power work takes it up.
     - Open; total_power_stretch_uw stays listed as unmet.
   * - W8
     - The corners document called the sign-off passives typical; reach_high
       subtracted the centre slope's comparator excess; the noise bench sensed
       the integrator at a fixed 0.44 V; the reference's current was counted
       in no power figure.
     - minor
     - The text names wcs at ss_cold and bcs at ff_hot; each end's reach
       subtracts the excess at that end's slope; the integrator is sensed at
       the corner's V_MID; the whole-converter benches print the power the
       reference delivers and count it in power_uw.
     - The corners document; ``centre`` and ``noise`` benches;
       ``convert_tt`` bench (power).

Fifth review
------------

The design with the law held flat (every locked row met, the power stretch
open) was read again against the plan for power, power-down and full scale.
The review ran the project's CI on a clean clone, the held-out OOK packet
through the transistors at tt and ss_cold, the routed logic at transistor
level in short windows after reset, and law_ref alone with its clock
stopped. X1 to X3 belong to the power-down mode, which is not built yet, and
stay open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - With the count clock stopped at either level, law_ref's core current
       dies and the start-up holds gate_p low through the diode: 13.1 uA from
       the supply at tt against 0.19 uA running.
     - serious
     - Open. The power-down mode parks gate_p at VDD and gate_n and kick at
       VSS and cuts the pull-up, and the cell starts from dead on enable.
     - Open; no bench yet.
   * - X2
     - The kit's typical Liberty puts the routed logic's leakage near 20 nA,
       twice the sleep budget.
     - serious for power-down
     - Open. A power switch on the logic's supply with clamped outputs, or a
       logic lean enough to fit, measured at transistor level.
     - Open; no bench yet.
   * - X3
     - The first valid code comes 2,053 periods (501 us) after reset is
       released, and the reset state shorts C_INT to V_MID, whose replica
       needs about 39 us to recharge it at ss_cold.
     - serious for power-down
     - Open. The wake-up enters the cycle where the ramp needs it and
       discards only what the ramp needs.
     - Open; ``first_code`` covers the power-up start only.
   * - X4
     - With the comparator on only in its window its power depends on the
       input, so a sweep-averaged power row reads low, and an idle comparator
       left its output floating into a kit cell's input.
     - serious for the power budget
     - The logic's cmp_on line switches the comparator's bias from count
       480, while the hold still tracks, until the trip is latched or the
       window ends. While off, the mirror's gate line is parked at VDD, the
       reference sink is steered into a diode of its own and out1, out2 and
       cmp are clamped so cmp stays low. power_uw is the largest
       whole-frame power over convert_tt's inputs, 0.25 and 0.55 V among
       them, with the mean beside it.
     - ``convert_tt`` (power, power_stretch, power_mean_uw); ``comparator``
       bench at every corner (the turn-on case); ``hold`` and ``ramp``
       benches.
   * - X5
     - The first valid code could depend on the clock's edge rate, and the
       datasheet gave no edge limit.
     - minor
     - first_code_slow runs the power-up start with 10 ns clock edges, and
       the datasheet gives 10 ns as the tested limit.
     - ``first_code_slow`` bench at every corner (first_code_slow_edges,
       first_code_slow_discard).
   * - X6
     - The whole-converter deck stopped on a time step too small at a clock
       edge on an input sequence it had never run.
     - serious
     - The smooth clock source let each edge pass inside one 30 ns step, so a
       step could end partway up an edge. The decks now take the clock from
       a pulse source whose corners are breakpoints, and the tolerances were
       left as they were.
     - ``convert_random`` bench at every corner (ten held levels from seed
       124, 0.28 to 0.52 V, stepped both ways at drawn counts).
   * - X7
     - law_ref's kick device was thick-oxide.
     - minor
     - A thin-oxide device of the least size with its source on gate_n, so
       a running cell holds its gate below its source. Its leakage from
       gate_p is printed by the law_ref bench from a copy of the device on
       the running cell's nodes.
     - ``law_ref`` bench at every corner (law_ref_kick_leak at tt, 70 C, and
       ff_hot); the planted start-up fault.
   * - X8
     - The logic's power was read from a figure 1.5 times the transistors',
       and the free clock's load took most of it.
     - minor
     - A ripple counter that steps on the falling edge, the synchroniser
       gated on the free clock, one event gate in front of the gates of
       the phase lines, capture, discard, result and reset synchroniser, and
       clock trees on the capture and load clocks alone. OpenSTA's figure
       stays the row's; a transistor-level run of short windows in each
       phase state stands beside it.
     - ``flow`` bench (logic_power); ``make logic-power``, outside CI.
   * - X9
     - The noise and centre_offset figures were given without their
       conditions: noise at mid-scale, centre_offset at the equal-weight
       fit's centre, below the finest step.
     - minor
     - README and datasheet state both.
     - Documents only.

The routed logic reads 1.345 uW by OpenSTA, above the 1.2 uW budget that
the architecture gives it (``flow`` bench, commit 2c840c5): by OpenSTA the
ripple counter takes 0.862 uW and the synchroniser with its gate 0.235 uW,
and three attempts are kept in the failure log. At transistor level the same
build draws 0.768 uW (``make logic-power``, commit 5f4a1c4, the kit's cell
netlists with each net's routed capacitance, windows of each phase state
weighted by the counts each lasts at the activity run's mean trip, count
131). With the analog's 4.378 uW at the worst input (``convert_tt``, tt,
commit 3992231) the total is 5.72 uW by OpenSTA, within the 6 uW stretch.

Changes to the plan
-------------------

The circuits departed from the plan where the kit or a measurement showed the
plan would fail. Each change was checked by the benches named.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Reason
     - Covered by
   * - The sinh cell's tails are flipped-voltage-follower loops whose gate is
       driven through an NMOS source follower, with cascodes holding both
       pair drains equal.
     - The pair's common source sits above a plain follower tail's gate, and
       a current-comparison servo was too slow for the e^-x pair.
     - ``ramp`` and ``loop`` benches at every corner.
   * - V_MID is a replica of the pair reference over a long NMOS diode at
       500 nA.
     - Stacked diodes at 44 nA spread V_MID from 0.33 to 0.58 V over the
       corners and recovered too slowly from each reset. A resistor in place
       of the long diode passed the mirror chain's current noise to V_MID.
     - ``noise`` bench (vmid_uv) and ``ramp`` bench at every corner.
   * - I_INT is 22 nA and C_INT 8 pF. The sink's reference is copied from the
       source's own PMOS diode inside the integrator, so the bias block has no
       ib_sink output and the integrator no ib_sink port.
     - Separate bias legs for source and sink gave a 3.6% source-to-sink
       error (sigma) and too little reach above the reference.
     - ``centre`` bench (reach_low, reach_high, 30 samples).
   * - The input hold is 34 pF of cap_cmim behind an NMOS switch with a
       half-size dummy, driven by track through kit inverters.
     - 2 pF gave a kick near 11 mV in the review's run (V2); the larger
       capacitor divides the kick and the pair's gate current droop.
     - ``hold`` and ``hold_droop`` decks at every corner, inside the
       ``model`` bench.
   * - The comparator's input pair is 40/0.5 um with drain cascodes; its
       wells stay at its tail.
     - The pair's gate-to-well charge kicked the held input, and 40/1 left
       too little tail headroom at ss_cold with 0.52 V in; the cascodes keep
       the pair's drain capacitance off the first stage's outputs.
     - ``hold`` and ``comparator`` decks at every corner, inside the
       ``model`` bench.
   * - The tail headroom is measured at 0.52 V, above the range's top, and
       the comparator's delay row is two-sided.
     - At ff_hot the comparator trips slightly ahead of the ramp's crossing,
       so a one-sided row passed a negative delay of any size.
     - ``comparator`` deck inside the ``model`` bench (comparator_delay,
       comparator_headroom).
   * - Each sinh tail gate is a pair of ports joined in the top netlist.
     - The loop bench must open the loops on the extracted cell.
     - ``loop`` bench at every corner.
   * - The layout rules' port-label check reads the cell's netlist for its
       port names.
     - A port list written twice could drift from the netlist.
     - ``tests/test_rules.py``; sinh_cell sign-off.
   * - The whole-converter decks use a smooth clock and ``xtrtol=7``.
     - The pulse's corners were breakpoints held for about three quarters
       of the time points.
     - ``convert`` and ``convert_tt``; failure log.
   * - R_L is 110 kOhm (rppd 1 by 428 um) and predischarge starts at count
       368, 134 counts before the ramp.
     - The first crossing run left reach_high at 90 mV at 3 sigma at ff,
       70 C, 1.08 V with passives wcs, and the ramp's centre sat about four
       counts late.
     - ``centre`` bench at tt in the sign-off and at both crossings
       (``make crossings``, kept in the corners document).
   * - V_MID carries about 20 pF of cap_cmim, four 58 um squares.
     - With R_L at 110 kOhm one square left the noise row 4.6 uV inside its
       limit at ss_cold, and two left the SNDR row 0.06 dB above its limit
       there (``noise`` and ``model`` benches; the failure log). A doubled
       integrator and a longer source mirror cut the noise further but
       narrowed the ramp at the hot, low-supply crossing, and were left out.
     - ``noise`` and ``model`` benches at every corner.
   * - The ramp and centre benches record the fourth conversion after power-up.
     - At ss_cold the third ramp still lagged the steady ones by 0.8 of a
       count, which the model took for a level error.
     - ``ramp``, ``centre`` and ``model`` benches.
   * - The model fits the sinh law in counts, and its agreement run settles
       the converter with two conversions before the judged ones.
     - The fit in volts left about one local step of residual at the
       centre, and the first conversion after reset is not yet steady.
     - ``model`` bench; ``tests/test_model.py``.
   * - Five latch-based clock gates in the control logic (code register and
       flags, trip capture, phase lines, synchroniser, done and armed).
     - With two gates the routed logic drew 7.25 uW and the total power goal
       missed 12 uW.
     - ``flow`` bench (power_uw) and the total_power_uw goal.
   * - I_INT comes from law_ref, a 1:8 PMOS pair whose degeneration is a
       MIM of about 205 fF switched at the count clock: 47.5 nA at 27 C,
       proportional to absolute temperature and to the MIM's corner, onto
       14.4 pF of C_INT. R_L is 60 kOhm (rppd 1 by 234 um), the pairs carry
       111 nA and the ramp node has 10 pF.
     - With a fixed I_INT the sinh argument at the ramp's ends followed U_T
       and C_INT, and the reach moved 1.93 to 1 over the crossings (W4). The
       switched capacitor makes the argument rest on a device ratio, the
       count and a MIM ratio; the larger current on the larger capacitor
       and the filtered ramp node bring the noise below 100 uV (W5).
     - ``law_ref`` bench at every corner and at 0 and 70 C; ``ramp`` bench
       (reach_spread, reach_temperature, step_ratio_margin, finest_step,
       weak_packet); ``noise`` bench (noise_budget); ``model`` bench.
   * - The logic loads no code from the first three conversions after
       reset.
     - The ramp chain settles over whole conversions after power-up, and the
       first code was flagged valid (W1).
     - ``first_code`` bench at every corner; ``logic`` bench.
   * - Every deck that holds law_ref runs at chgtol 5e-14 with rshunt
       1e12, and the hold bench at reltol 1e-3.
     - The switched capacitor's edges set the time step through the default
       charge tolerance, and the hold bench ran past its time-out.
     - Comparisons stated in each deck; failure log.
   * - The comparator is biased by the logic's cmp_on line from count 480
       until its trip is latched or the code window ends, with its output
       clamped low while off.
     - At about 1.8 uA all frame it was the largest analog branch, and it is
       needed only from before count 0 to its trip.
     - ``comparator`` deck at every corner, inside the ``model`` bench
       (turn-on case); ``convert_tt`` (power); ``hold`` deck and ``ramp``
       bench.
   * - V_MID's replica runs at 300 nA, the sinh cell's pairs at 100 nA each
       into a 67 kOhm load, and the integrator's sink output is 4% wider than
       its diode.
     - Analog power at the worst input from 4.83 to 4.38 uW at tt. V_MID is
       still about 4 mV high from the reset's charge as the reset opens, and
       the deeper predischarge puts the law's centre back near count 128.
     - ``ramp``, ``first_code`` and ``convert_tt`` benches; failure log.
   * - The control logic counts on a ripple counter that steps on the
       falling clock edge, behind one event gate, with clock trees on the
       capture and load clocks alone.
     - Eleven flops and eleven buffers on the free clock took most of the
       logic's power (X8).
     - ``logic`` and ``flow`` benches; ``make logic-power``.
   * - The whole-converter decks take the clock from a pulse source with
       1.4 ns edges, whose corners are breakpoints.
     - The smooth clock let each edge pass inside one time step, and a step
       that ended partway up an edge stopped runs (X6).
     - ``convert_random`` bench at every corner; failure log.
