damask-ramp datasheet
=====================

damask-ramp is an 8-bit companding single-slope ADC on IHP SG13G2 (sg13_lv
devices) for the baseband envelope of a duty-cycled sub-GHz wake-up receiver.
Its steps near mid-scale are several times finer than at the ends of the
input range, so a packet far below full scale still spans many codes. It
converts at 8 kS/s from a 4.096 MHz clock and a 1.2 V supply.

Design
------

An integrator charges 14.4 pF of cap_cmim from a 47.5 nA PMOS cascode source, so
its output v_lin rises linearly through each ramp. The source's reference,
law_ref, is a self-biased weak-inversion cell: a 1:8 PMOS pair whose
degeneration is a MIM of about 205 fF switched at the count clock, so its
current is U_T·ln 8·f·C_S, proportional to absolute temperature and to the
MIM's corner. Since the integrator's capacitor is MIM too, the sinh argument
at the ramp's ends rests on a device ratio, the count and a MIM ratio, and
holds near 2.9 at every corner and temperature. The sinh cell compares
v_lin with V_MID, a bias level held on about 20 pF, in two subthreshold
exponential mirror pairs whose currents subtract at one node:

   i = 2·I_B·sinh((v_lin − V_MID)/(n·U_T))

An rppd load of 67 kOhm returned to VREF, filtered by 10 pF of cap_cmim, turns
that current into the comparison ramp. The input hold samples vin onto 34 pF
of cap_cmim behind an NMOS switch with a half-size dummy, and a
continuous-time comparator (a PMOS input pair with drain cascodes, a mirror
load, a common-source second stage and an inverter) compares the ramp with
the held input. The comparator is biased only while it is needed, from count
480 until its trip is latched or the code window ends; while it is off its
output is clamped low. The conversion control, written in SystemVerilog, counts the
clock, drives the integrator's source, reset and sink and the hold's track
line, and stores the count at which the comparator trips. The bias block
mirrors the current into IREF to the sinh cell and the comparator, and sets
V_MID.

Companding law
~~~~~~~~~~~~~~

Because v_lin is linear in the count k, the ramp follows a hyperbolic sine of
the count:

   v(k) = V0 + A·sinh((k − k0)/ks)

V0 lies at the reference and k0 near count 128, where v_lin crosses V_MID.
The step at count k is A/ks·cosh((k − k0)/ks), so the finest step lies at the
centre and the steps grow as cosh toward both ends. A still input x latches
the code of the count in which the ramp first reaches it, close to
k0 + ks·asinh((x − V0)/A). The four constants move with process, supply and
temperature. The model bench fits them to each corner's ramp, weighting every
residual by the inverse of its local step so that the fine steps near the
centre rule the fit, and the fitted laws are given with the results. The
ramp is not a pure sinh: with the load's 0.6 us lag and the pairs' own
mismatch of slope between the ends, it departs from the fitted law by up to
about a count. The model's comparator therefore trips on the measured ramp,
while codes are read back through the fitted law as a receiver would, so the
misfit is part of the model's SNDR.

Conversion phases
~~~~~~~~~~~~~~~~~

One conversion is 512 counts of the 4.096 MHz clock (244.14 ns a count),
125 us in all. The ramp rises in counts 0 to 255. The integrator is then
reset to V_MID, discharged below it by its sink and started again ten counts
before count 0, so that the ramp is already moving upward when the code
window opens. The input hold tracks vin while the ramp is at rest and holds
it from count 502, ten counts before the ramp, to the end of the ramp.

The comparator output passes a two-flop synchroniser, so its first rising
edge is taken in counts 2 to 257 and the code is that count less 2, the count
in which the ramp crossed the held input. The code register and its flags
load at the end of count 258, and done is high for the one count that
follows.

The logic's cmp_on line turns the comparator on at count 480, while the hold
still tracks, so that its turn-on kick lands on the tracking input. It turns
it off once the trip is latched, four counts after the count in which the
ramp crossed the held input, or after count 257 when no trip came in the
window. The comparator's power therefore depends on the
input, and is largest for an input above the range.

Pins
----

The top netlist is the subcircuit damask_ramp.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Pin
     - Type
     - Function
   * - VDD
     - supply
     - 1.2 V, from 1.08 to 1.32 V
   * - VSS
     - supply
     - ground
   * - IREF
     - analog in
     - bias current, 100 nA into the pin
   * - VREF
     - analog in
     - 0.4 V reference. The ramp load returns to it, so it carries the
       load's current, which reverses at mid-ramp.
   * - vin
     - analog in
     - input, 0.30 to 0.50 V, loaded by the 34 pF hold capacitor while the
       hold tracks
   * - clk_in
     - digital in
     - 4.096 MHz clock
   * - rst_in
     - digital in
     - reset, active high, asserted asynchronously and released through a
       two-flop synchroniser
   * - code0 to code7
     - digital out
     - code, code0 the least significant bit
   * - valid
     - digital out
     - high from the first code loaded after reset
   * - underrange
     - digital out
     - the comparator was high before the window opened (code 0)
   * - overrange
     - digital out
     - no comparator edge came in the window (code 255)
   * - done
     - digital out
     - high for one count as each new code appears

Digital pins swing between VSS and VDD.

Phases
------

.. list-table::
   :header-rows: 1
   :widths: 16 16 34 34

   * - Counts
     - Phase
     - Integrator
     - Input hold
   * - 0 to 255
     - ramp
     - source on, code window open
     - holds
   * - 256 to 367
     - reset
     - reset switch closed
     - tracks
   * - 368 to 501
     - predischarge
     - sink on
     - tracks
   * - 502 to 511
     - pre-roll
     - source on
     - holds

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Count
     - Event in the control logic
   * - 2 to 257
     - the first rising edge of the synchronised comparator is taken, and
       the code is the count less 2
   * - 258
     - code, valid, underrange and overrange load at the end of the count,
       and done is high for the next count
   * - 256 after reset
     - the count that reset loads, so the integrator is reset before its
       first ramp

Operating conditions
--------------------

The sign-off runs its benches at three corners. A few rows run at one
corner only, as the results table shows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - VDD
     - Temperature
     - Resistors, capacitors, HBTs
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.08 V
     - 0 C
     - wcs
   * - ff_hot
     - ff
     - 1.32 V
     - 70 C
     - bcs

At every corner the converter runs with these conditions:

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - VREF
     - 0.4 V
   * - IREF
     - 100 nA into the pin
   * - clk_in
     - 4.096 MHz
   * - clk_in edges, 10 to 90 %
     - at most 10 ns (the benches use 1.4 ns, and first_code_slow 10 ns)
   * - conversion rate
     - 8 kS/s
   * - input range
     - 0.30 to 0.50 V
   * - full scale (0 dBFS)
     - 100 mV of amplitude about VREF
   * - input source
     - 1 kOhm in the testbenches

The crossings of the specification's ranges (ss at 0 C with best-case
passives, ff at 70 C and 1.08 V with worst-case passives) are run outside the
sign-off, and their results are kept in the corners document, "Corners and
crossings".

Results
-------

.. include:: datasheet_results.rst

In that run the SNDR rows hold at every corner: the least figure, at
-30 dBFS, is 24.57 dB at tt, 24.42 dB at ss_cold and 25.16 dB at ff_hot, so
the 23 dB stretch row is met with 1.4 dB to spare and the 20 dB row with
4.4 dB. Each figure is the least over both frequencies, sine centres within
0.3 mV of the reference and five noise seeds.

The noise row is taken with the ramp chain at mid-scale. Toward the ends of
the ramp the ramp node's noise grows with the local step, and the same sum
exceeds 150 uV there.

The centre_offset figure is read at the centre of the sinh law fitted to the
ramp with equal weights. That centre lies below the ramp's finest step, so
the figure reads low.

Power
-----

The converter draws 4.378 uW of analog power at tt with an input above the
range, which keeps the comparator on to the end of the code window, and
3.954 uW on average over the convert_tt bench's eleven inputs. The routed
logic adds 1.345 uW by OpenSTA (flow bench), 5.723 uW in all against the
specification's 6 uW stretch on total power. These three figures come from
the sign-off run of the results table. The table
gives each block's share at tt, each block's VDD pin on a sense source of
its own, averaged over whole conversions (``make power-blocks`` on commit
3992231). The load's row is the power that VREF delivers.

.. list-table::
   :header-rows: 1

   * - Block
     - 0.55 V in (uW)
     - 0.40 V in (uW)
   * - bias, with IREF
     - 0.862
     - 0.862
   * - law_ref
     - 0.235
     - 0.238
   * - integrator
     - 0.216
     - 0.216
   * - sinh cell
     - 1.694
     - 1.694
   * - load (from VREF)
     - 0.151
     - 0.151
   * - input hold
     - 0.0005
     - 0.0005
   * - comparator
     - 1.113
     - 0.693
   * - clock and phase buffers
     - 0.112
     - 0.108
   * - analog in all
     - 4.383
     - 3.961
   * - control logic, OpenSTA
     - 1.345
     - 1.345
   * - control logic, transistor level
     - 0.768
     - 0.768

The logic's row in the results table is OpenSTA's figure from the flow
bench, which counts part of the kit's flop and clock-gate internal power
twice. The transistor-level figure comes from ``make logic-power``: the
routed netlist on the kit's cell netlists, with each net's routed
capacitance, run in ngspice over short windows of each phase state and
weighted by the counts each state lasts at a trip near count 131 (commit
5f4a1c4 on the routed build of 2c840c5). The logic draws most at the
window's opening, the trip and the code load (1.6 to 2.3 uW over those
counts) and 0.54 to 0.95 uW while it only counts.

Plots
-----

Every plot is drawn from the same sign-off run as the results table.

.. figure:: datasheet_transfer.png
   :width: 100%

   Code against a still input at each corner. The lines are the model's
   transition levels, fitted to each corner's block runs by the model bench.
   The points, where those benches ran, are codes that the whole converter
   latched in transistors (the convert_tt bench at tt and the convert bench
   at every corner).

.. figure:: datasheet_steps.png
   :width: 100%

   Step against code at each corner: the ramp at count k + 1 less the ramp
   at count k, read from one conversion of the ramp bench. The dashed and
   dotted lines are tt at 0 and 70 C, from the same bench's runs for the
   reach_temperature row: with the integrator's current proportional to
   absolute temperature, the steps barely move over the range.

.. figure:: datasheet_noise.png
   :width: 100%

   Input-referred noise density at each corner from the noise bench, with
   the ramp chain frozen at mid-scale. It is the power sum of the ramp
   node's .noise density and the comparator's own, taken at the output of a
   second comparator held at its trip point by fixed sources on both inputs
   and divided by its low-frequency gain. The comparator's part falls with
   its gain above its bandwidth. The sampled terms of the noise row (V_MID, kT/C of
   the integrator and the hold, and the integrator's current noise) are
   added to it as totals and do not appear here. ngspice has no periodic
   noise analysis, so the spectrum is an estimate from .noise.

.. figure:: datasheet_sndr.png
   :width: 100%

   SNDR of a coherent sine against its amplitude at each corner, from the
   model bench, with codes read back through the corner's fitted law. Each
   point is the lesser of the two frequencies (123.0 Hz, near fs/64, and
   3599.6 Hz, near 0.45·fs). The dashed line is an ideal uniform 8-bit
   quantiser over 0.30 to 0.50 V with no noise, run through the same sine
   sweep and taken the same way. The dotted lines mark the limits of the
   sndr row and its stretch row.

.. figure:: sinh_cell_layout.png
   :width: 100%

   The drawn sinh cell with its mirrors. Each exponential pair is placed in
   common centroid with dummies, the PMOS output mirrors are interdigitated,
   and a substrate tie row borders every NMOS row.

Using the codes
---------------

Reconstruction
~~~~~~~~~~~~~~

A code c is read back as the law at the middle of its count,
V0 + A·sinh((c + 0.5 − k0)/ks), which is how the SNDR rows are measured. The
law must be the one of the operating conditions, since its constants move
over the corners (the fitted laws are given with the results). The model's
transition levels also carry the comparator's delay and the hold's pedestal
and kick, which the law alone leaves out.

The input is sampled as the hold opens at the start of count 502. Its code
loads at the end of count 258, 269 counts (65.7 us) later. The input must
settle onto the hold capacitor within the 246 counts of tracking (60 us).

Underrange and overrange
~~~~~~~~~~~~~~~~~~~~~~~~

An input below the ramp at count 0 finds the comparator already high when
the window opens. The code is then 0 and underrange is set. An input above
the ramp at count 255 gives no edge in the window, so the code is 255 and
overrange is set. Both flags load with the code and stay until the next load.
No flag is raised for an input from 0.30 to 0.50 V (the range_flags rows),
and the centre bench holds the input reach on each side of the reference.

valid and done
~~~~~~~~~~~~~~

After reset the count starts at 256, in the reset phase, and the outputs are
low. V_MID, the pairs' references and law_ref settle over the first
conversions after power-up, so the logic loads no code from the first three
whole ramps. valid rises with the first code, which loads at count 258 of
the fourth conversion, about 2053 clock periods (501 us) after rst_in is
released. It stays high until the next reset.

Reset conditions: hold rst_in high while VDD rises, with the clock running,
and release it once VDD is within 1.08 to 1.32 V with IREF and VREF present.
The first_code bench ramps the supply over 10 us, releases rst_in as it
arrives, and checks every valid code against the settled code (within one
code, at every corner). A receiver that
sleeps with the supply removed waits the same 501 us for its first code after
waking. done is high for one count as
each new code appears, once every 512 counts. A code stays on code0 to code7
from its load to the next, so it can be read at any time between two done
strobes.
