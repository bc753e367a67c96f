Corners and crossings
=====================

The sign-off runs every bench at three corners: tt (27 C, 1.2 V, typical
passives), ss_cold (ss, 0 C, 1.08 V, resistors, capacitors and HBTs at their
worst case) and ff_hot (ff, 70 C, 1.32 V, passives at their best case). At
those two the passives move with the transistors. The specification's ranges
also allow the passives to move against the transistors. ``make crossings``
runs two such corners outside CI:

* ss_cold_bcs: ss transistors, 0 C, 1.08 V, resistors, capacitors and HBTs
  at their best case;
* ff_hot_low_wcs: ff transistors, 70 C, 1.08 V, passives at their worst
  case.

At each it runs the shortest bench of every block (ramp, loop, noise,
comparator, hold) with no mismatch, then the centre bench over 30 mismatch
samples, and judges them against the same rows as the sign-off. The sinh
cell is the extracted one in every run below. Every run is kept, with the
misses among them.

First run: reach_high missed
----------------------------

Design as of the first drawn cell: R_L 100 kOhm, predischarge from count 364,
so the ramp's fitted law centred near count 132. ``make crossings``,
6 min 40 s on this machine. Where the run's record kept only the worst of the
two corners, the other is given as a bound.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - row
     - ss_cold_bcs
     - ff_hot_low_wcs
     - status
   * - ramp span (ramp bench)
     - 0.169 to 0.602 V
     - 0.279 to 0.504 V
     - recorded
   * - step_ratio (3 to 12)
     - 5.68 to 8.11
     - 3.82 to 4.00
     - met
   * - step_to_law (at least 0.3)
     - 0.489
     - at least 0.489
     - met
   * - noise (at most 150 uV)
     - 125.7 uV
     - 127.5 uV
     - met
   * - loop_margin (at least 45 deg)
     - 50.18 deg
     - 71.65 deg
     - met
   * - hold_kick at 0.40 V (within 2 mV)
     - 0.504 mV
     - 0.216 mV
     - met
   * - hold_droop (within 0.12 mV)
     - -0.024 to -0.0065 mV
     - -0.0568 to 0.0301 mV
     - met
   * - hold_pedestal_span (within 0.12 mV)
     - -0.0118 mV
     - -0.0008 mV
     - met
   * - hold_settling (within 0.12 mV)
     - within 0.0141 mV
     - within 0.0141 mV
     - met
   * - comparator_delay (within 0.15 us)
     - 0.129 us
     - 0.053 us
     - met
   * - comparator_headroom (at least 100 mV)
     - 110.3 mV
     - 249.8 mV
     - met
   * - centre_offset (within 8 mV at 3 sigma, 30 samples)
     - -6.93 mV
     - within 6.93 mV
     - met
   * - reach_low (at least 100 mV at 3 sigma)
     - at least 106.1 mV
     - 106.1 mV
     - met
   * - reach_high (at least 100 mV at 3 sigma)
     - at least 90.0 mV
     - **90.0 mV** (samples 96.1 to 114.3 mV, sigma 4.78 mV)
     - **missed**

At ff_hot_low_wcs the sinh cell's output current is smallest against the
load's worst-case resistance, so the ramp's swing above V_REF was short; the
law's centre at count 132.3 took four counts more from the top half.

Mend
----

* R_L from 100 to 110 kOhm (rppd, 1 by 428 um), which lengthens the ramp
  by a tenth at every corner;
* predischarge from count 368 instead of 364, with reset from 256 to 367, so
  the linear ramp crosses V_MID at count 124 and the ramp, about four counts
  behind it, is centred near count 128.

Neither narrows the input range or eases a row. The ramp bench after the
mend, at every sign-off corner and both crossings, kept every ramp row met,
with the law's centre at counts 126.1 to 131.1.

Second run: every row met
-------------------------

Design after the mend, with one 5 pF cap_cmim on V_MID. ``make crossings``
on this machine, 6 min 4 s in all, with the sign-off benches hold and
comparator running beside it.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - row
     - ss_cold_bcs
     - ff_hot_low_wcs
     - status
   * - ramp span (ramp bench)
     - 0.166 to 0.642 V
     - 0.275 to 0.522 V
     - recorded
   * - law centre (counts)
     - 128.0
     - 128.6
     - recorded
   * - step_ratio (3 to 12)
     - 5.31 to 8.69
     - 3.76 to 4.03
     - met
   * - missing_codes (0)
     - 0
     - 0
     - met
   * - step_to_law (at least 0.3)
     - 0.488
     - 0.827
     - met
   * - noise (at most 150 uV)
     - 135.95 uV
     - 136.19 uV
     - met
   * - loop_margin (at least 45 deg)
     - 50.18 deg
     - 71.65 deg
     - met
   * - hold_kick at 0.40 V (within 2 mV)
     - 0.510 mV
     - 0.222 mV
     - met
   * - kick at 0.30 and 0.50 V (recorded)
     - 0.298 and 0.721 mV
     - 0.051 and 0.399 mV
     - recorded
   * - hold_pedestal (within 2 mV)
     - -0.0046 mV
     - -0.0035 mV
     - met
   * - hold_pedestal_span (within 0.12 mV)
     - -0.0118 mV
     - -0.0008 mV
     - met
   * - hold_droop (within 0.12 mV)
     - -0.0244 to -0.0067 mV
     - -0.0594 to 0.0277 mV
     - met
   * - hold_settling (within 0.12 mV)
     - -0.0143 to -0.0017 mV
     - -0.0028 to -0.0009 mV
     - met
   * - comparator_delay (within 0.15 us)
     - 0.129 us
     - 0.053 us
     - met
   * - comparator_headroom (at least 100 mV)
     - 110.3 mV
     - 249.8 mV
     - met
   * - centre_offset (within 8 mV at 3 sigma, 30 samples)
     - -7.28 mV
     - -3.52 to 1.32 mV over the samples
     - met
   * - reach_low (at least 100 mV at 3 sigma)
     - 215.9 to 248.0 mV over the samples, sigma 7.88 mV
     - 109.9 mV (samples 114.3 to 135.6 mV, sigma 5.26 mV)
     - met
   * - reach_high (at least 100 mV at 3 sigma)
     - 219.2 to 277.9 mV over the samples, sigma 15.5 mV
     - 105.8 mV (samples 112.7 to 133.8 mV, sigma 5.53 mV)
     - met

The margins left are small in two places: centre_offset at ss_cold_bcs
(0.72 mV inside the limit: a mean near -3.2 mV and a sigma of 1.37 mV
over the samples) and reach_high at ff_hot_low_wcs (5.8 mV). Both are kept as rows of
the crossing runs. The noise grew with the larger R_L, from 127.5 to
136.2 uV at ff_hot_low_wcs, 13.8 uV inside the limit.

The same centre bench at tt, run with the crossings after the mend, gave
centre_offset -3.95 to 0.61 mV over the samples and reach_low and reach_high
of at least 153.8 and 158.6 mV.

Third run: with the second V_MID capacitor
------------------------------------------

The longer load raised the noise at the sign-off corner ss_cold to 145.4 uV
of 150 uV, so V_MID gained a second 58 um cap_cmim (see the failure log).
``make crossings`` again, design of commit e7f7fff, 5 min
40 s in all with nothing beside it. Every row stayed met. The mismatch
samples differ from the second run's, since the netlist gained a device.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - row
     - ss_cold_bcs
     - ff_hot_low_wcs
     - status
   * - ramp span (ramp bench)
     - 0.166 to 0.641 V
     - 0.275 to 0.522 V
     - recorded
   * - law centre (counts)
     - 128.2
     - 128.6
     - recorded
   * - step_ratio (3 to 12)
     - 5.29 to 8.65
     - 3.77 to 4.03
     - met
   * - missing_codes (0)
     - 0
     - 0
     - met
   * - step_to_law (at least 0.3)
     - 0.488
     - 0.831
     - met
   * - noise (at most 150 uV)
     - 130.99 uV (V_MID 67.3 uV)
     - 133.02 uV (V_MID 69.2 uV)
     - met
   * - loop_margin (at least 45 deg)
     - 50.22 deg
     - 71.69 deg
     - met
   * - hold_kick at 0.40 V (within 2 mV)
     - 0.511 mV
     - 0.222 mV
     - met
   * - kick at 0.30 and 0.50 V (recorded)
     - 0.299 and 0.721 mV
     - 0.052 and 0.400 mV
     - recorded
   * - hold_pedestal (within 2 mV)
     - -0.0046 mV
     - -0.0036 mV
     - met
   * - hold_pedestal_span (within 0.12 mV)
     - -0.0117 mV
     - -0.0008 mV
     - met
   * - hold_droop (within 0.12 mV)
     - -0.0241 to -0.0064 mV
     - -0.0596 to 0.0275 mV
     - met
   * - hold_settling (within 0.12 mV)
     - -0.0141 to -0.0016 mV
     - -0.0028 to -0.0009 mV
     - met
   * - comparator_delay (within 0.15 us)
     - 0.129 us
     - 0.053 us
     - met
   * - comparator_headroom (at least 100 mV)
     - 110.3 mV
     - 249.8 mV
     - met
   * - centre_offset (within 8 mV at 3 sigma, 30 samples)
     - -7.26 mV
     - -2.36 to 1.99 mV over the samples
     - met
   * - reach_low (at least 100 mV at 3 sigma)
     - 224.6 to 249.7 mV over the samples, sigma 7.06 mV
     - 112.3 mV (samples 118.3 to 136.8 mV, sigma 4.76 mV)
     - met
   * - reach_high (at least 100 mV at 3 sigma)
     - 213.1 to 263.3 mV over the samples, sigma 14.2 mV
     - 107.2 mV (samples 113.8 to 129.5 mV, sigma 4.81 mV)
     - met

Fourth run: four V_MID capacitors and a steady ramp
---------------------------------------------------

V_MID gained two more 58 um cap_cmim for the SNDR row's margin at ss_cold,
and the ramp and centre benches now record the fourth conversion after
power-up (see the failure log). ``make crossings`` on this machine, 9 min
24 s in all with nothing beside it, design of commit dd7ed1e. Every row
stayed met.

A run between the third and this one, with the integrator's current and
capacitor doubled and its PMOS mirror lengthened, missed reach_low at
ff_hot_low_wcs (96.2 mV at 3 sigma); that integrator was taken out, and the
failure log keeps the case.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - row
     - ss_cold_bcs
     - ff_hot_low_wcs
     - status
   * - ramp span (ramp bench)
     - 0.170 to 0.648 V
     - 0.277 to 0.524 V
     - recorded
   * - law centre (counts)
     - 127.0
     - 127.8
     - recorded
   * - step_ratio (3 to 12)
     - 5.49 to 8.85
     - 3.74 to 4.08
     - met
   * - missing_codes (0)
     - 0
     - 0
     - met
   * - step_to_law (at least 0.3)
     - 0.519
     - 0.836
     - met
   * - noise (at most 150 uV)
     - 126.55 uV (V_MID 59.2 uV)
     - 129.05 uV (V_MID 61.2 uV)
     - met
   * - loop_margin (at least 45 deg)
     - 50.22 deg
     - 71.71 deg
     - met
   * - hold_kick at 0.40 V (within 2 mV)
     - 0.515 mV
     - 0.224 mV
     - met
   * - kick at 0.30 and 0.50 V (recorded)
     - 0.303 and 0.726 mV
     - 0.053 and 0.402 mV
     - recorded
   * - hold_pedestal (within 2 mV)
     - -0.0043 mV
     - -0.0036 mV
     - met
   * - hold_pedestal_span (within 0.12 mV)
     - -0.0111 mV
     - -0.0007 mV
     - met
   * - hold_droop (within 0.12 mV)
     - -0.0230 to -0.0053 mV
     - -0.0611 to 0.0259 mV
     - met
   * - hold_settling (within 0.12 mV)
     - -0.0135 to -0.0016 mV
     - -0.0028 to -0.0009 mV
     - met
   * - comparator_delay (within 0.15 us)
     - 0.129 us
     - 0.053 us
     - met
   * - comparator_headroom (at least 100 mV)
     - 110.3 mV
     - 249.8 mV
     - met
   * - centre_offset (within 8 mV at 3 sigma, 30 samples)
     - -6.58 to 0.32 mV
     - -3.79 to 2.35 mV
     - met
   * - reach_low (at least 100 mV at 3 sigma)
     - 200.9 to 264.3 mV
     - 111.2 to 140.5 mV
     - met
   * - reach_high (at least 100 mV at 3 sigma)
     - 209.0 to 295.5 mV
     - 108.5 to 139.2 mV
     - met

The 3 sigma rows give the bounds about the mean over the 30 samples. The
smallest margins are reach_high at ff_hot_low_wcs (8.5 mV) and centre_offset
at ss_cold_bcs (1.42 mV).

Fifth run: the law held flat
----------------------------

The integrator's current now comes from law_ref (47.5 nA at 27 C onto
14.4 pF), R_L is 60 kOhm with 10 pF on the ramp node, and the pairs carry
111 nA. ``make crossings`` on this machine ran the design and decks of
commit 8e25572, with chgtol 1e-13 and rshunt 1e12 in the decks that hold
law_ref: the block benches in 5 min 55 s and the centre bench in 40 min 53 s,
beside a sign-off run. The decks have since been tightened to chgtol 5e-14
against time steps too small (see the failure log); the figures
below are from the run at 1e-13. The ramp bench also ran each crossing at 0
and 70 C, since the
reach_temperature row carries them; those runs are recorded, not judged.

A run before it, at chgtol 1e-13 alone, stopped on a time step too small in
the ramp bench at ss_cold_bcs and on the noise bench's current guard (60 nA
allowed, about 60 nA drawn) at ff_hot_low_wcs; both were mended before this
run and the failure log keeps the first.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - row
     - ss_cold_bcs
     - ff_hot_low_wcs
     - status
   * - ramp span (ramp bench)
     - 0.281 to 0.514 V
     - 0.250 to 0.568 V
     - recorded
   * - law centre and scale (counts)
     - 128.7, 43.7
     - 125.3, 43.3
     - recorded
   * - law amplitude
     - 12.73 mV
     - 17.05 mV
     - recorded
   * - step_ratio (3 to 12) and step_ratio_margin (3.45 to 10.4)
     - 8.37 to 8.53
     - 7.56 to 9.68
     - met
   * - missing_codes (0)
     - 0
     - 0
     - met
   * - step_to_law (at least 0.3)
     - 0.866
     - 0.737
     - met
   * - finest step (the finest_step row, 0.35 mV, is judged at tt)
     - 0.292 mV
     - 0.394 mV
     - recorded
   * - weak_packet (at least 18 codes)
     - 24
     - 19
     - met
   * - reach_spread (117 to 152 mV)
     - **116.2 mV**
     - **158.7 mV**
     - **missed**
   * - mean reach at 0 and 70 C (recorded)
     - 116.2 and 118.8 mV
     - 148.9 and 158.7 mV
     - recorded
   * - noise (at most 150 uV) and noise_budget (at most 100 uV)
     - 80.0 uV (V_MID 28.0 uV)
     - 90.5 uV (V_MID 28.4 uV)
     - met
   * - loop_margin (at least 45 deg)
     - 48.87 deg
     - 71.05 deg
     - met
   * - hold_kick at 0.40 V (within 2 mV)
     - 0.262 mV
     - 0.266 mV
     - met
   * - kick at 0.30 and 0.50 V (recorded)
     - 0.059 and 0.479 mV
     - 0.092 and 0.443 mV
     - recorded
   * - hold_pedestal (within 2 mV)
     - -0.0060 mV
     - -0.0042 mV
     - met
   * - hold_pedestal_span (within 0.12 mV)
     - -0.0145 mV
     - -0.0028 mV
     - met
   * - hold_droop (within 0.12 mV)
     - -0.0283 to -0.0159 mV
     - -0.0870 to 0.0028 mV
     - met
   * - hold_settling (within 0.12 mV)
     - -0.0158 to -0.0017 mV
     - -0.0039 to -0.0015 mV
     - met
   * - comparator_delay (within 0.15 us)
     - 0.129 us
     - 0.053 us
     - met
   * - comparator_headroom (at least 100 mV)
     - 110.3 mV
     - 249.8 mV
     - met
   * - centre_offset (within 8 mV at 3 sigma, 30 samples)
     - -3.95 to 2.74 mV
     - -4.87 to 2.46 mV (29 samples)
     - met
   * - reach_low (at least 100 mV at 3 sigma)
     - **98.7 mV** (samples 108.2 to 132.2 mV, sigma 6.85 mV)
     - 132.8 mV
     - **missed** at ss_cold_bcs
   * - reach_high (at least 100 mV at 3 sigma)
     - **88.4 mV** (samples 95.8 to 130.7 mV, sigma 7.60 mV)
     - 142.4 mV
     - **missed** at ss_cold_bcs

The 3 sigma rows give the bounds about the mean over the samples. At
ff_hot_low_wcs one of the 30 centre samples (sample 14) stopped on a time
step too small at a clock edge, so its statistics are over 29; the failure
log keeps the case.

The law holds flat: its scale stays within 43.3 to 43.7 counts at both
crossings against 43.9 at tt, so the sinh argument at the ends no longer
moves with U_T or with C_INT. What is left is the law's amplitude, 2·I_B·R_L:
the pairs' current comes from the fixed reference current, so the amplitude
follows R_L's corner, 12.7 mV with passives bcs against 17.1 mV with wcs.
The mean reach spans 116.2 to 158.7 mV over the crossings and the three
sign-off corners, 1.37 to 1, where the reach_spread limits allow 1.3; both
crossings fall just outside them, and at ss_cold_bcs, with the smallest
amplitude, the reach falls under 100 mV at 3 sigma on both sides. Within
this architecture a larger amplitude or sinh argument would lift the cold
crossing's reach but break the finest step at tt (0.347 mV against 0.35) or
the step ratio's margin at ff_hot (10.33 against 10.4). The mend is a pair
current drawn from VREF across an rppd of R_L's kind, so that the amplitude
rests on a resistor ratio; it is not built yet. Every row of the
specification's own table is met at both crossings; the misses are of the
project's own rows.

Sixth run: power trims
----------------------

The comparator is now biased only from count 480 until its trip is latched,
V_MID's replica runs at 300 nA, the pairs carry 100 nA each into a 67 kOhm
load, and the integrator's sink output is 4% wider than its diode.
``make crossings`` on this machine ran the design and decks of commit
39f1049, at chgtol 5e-14 with rshunt 1e12, three runs at once: the block
benches in about 12 min and the centre bench in 71 min, beside a sign-off run. The ramp bench also ran each crossing at 0 and 70 C; those
runs are recorded, not judged.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - row
     - ss_cold_bcs
     - ff_hot_low_wcs
     - status
   * - ramp span (ramp bench)
     - 0.271 to 0.507 V
     - 0.245 to 0.566 V
     - recorded
   * - law centre and scale (counts)
     - 132.0, 43.7
     - 126.4, 43.0
     - recorded
   * - law amplitude
     - 12.88 mV
     - 16.91 mV
     - recorded
   * - step_ratio (3 to 12) and step_ratio_margin (3.45 to 10.4)
     - 8.08 to 8.97
     - 7.74 to 9.72
     - met
   * - missing_codes (0)
     - 0
     - 0
     - met
   * - step_to_law (at least 0.3)
     - 0.849
     - 0.701
     - met
   * - finest step (the finest_step row, 0.35 mV, is judged at tt)
     - 0.295 mV
     - 0.394 mV
     - recorded
   * - weak_packet (at least 18 codes)
     - 23
     - 19
     - met
   * - reach_spread (117 to 152 mV)
     - 118.0 mV
     - **160.5 mV**
     - **missed** at ff_hot_low_wcs
   * - mean reach at 0 and 70 C (recorded)
     - 118.0 and 120.1 mV
     - 150.4 and 160.5 mV
     - recorded
   * - noise (at most 150 uV) and noise_budget (at most 100 uV)
     - 79.4 uV (V_MID 25.9 uV)
     - 89.5 uV (V_MID 25.1 uV)
     - met
   * - loop_margin (at least 45 deg)
     - 48.51 deg
     - 70.92 deg
     - met
   * - hold_kick at 0.40 V (within 2 mV)
     - 0.287 mV
     - 0.273 mV
     - met
   * - kick at 0.30 and 0.50 V (recorded)
     - 0.082 and 0.504 mV
     - 0.098 and 0.450 mV
     - recorded
   * - hold_pedestal (within 2 mV)
     - -0.0068 mV
     - -0.0045 mV
     - met
   * - hold_pedestal_span (within 0.12 mV)
     - -0.0152 mV
     - -0.0030 mV
     - met
   * - hold_droop (within 0.12 mV)
     - -0.0311 to -0.0222 mV
     - -0.0973 to -0.0097 mV
     - met
   * - hold_settling (within 0.12 mV)
     - -0.0170 to -0.0020 mV
     - -0.0041 to -0.0016 mV
     - met
   * - comparator_delay (within 0.15 us)
     - 0.128 us
     - 0.063 us
     - met
   * - comparator_headroom (at least 100 mV)
     - 109.2 mV
     - 247.3 mV
     - met
   * - centre_offset (within 8 mV at 3 sigma)
     - -4.01 to 1.66 mV (29 samples)
     - -4.83 to 1.24 mV (29 samples)
     - met over the samples that ran
   * - reach_low (at least 100 mV at 3 sigma)
     - 109.9 mV (29 samples)
     - 139.6 mV (29 samples)
     - met over the samples that ran
   * - reach_high (at least 100 mV at 3 sigma)
     - **81.8 mV** (29 samples, 90.7 to 125.7 mV, sigma 7.39 mV)
     - 138.5 mV (29 samples)
     - **missed** at ss_cold_bcs

The 3 sigma rows give the bounds about the mean over the samples that ran.
One centre sample at each crossing stopped on a time step too small at the
node iref (ss_cold_bcs sample 10 at 37.7 us, ff_hot_low_wcs sample 30 at
536.5 us), so the run printed the three centre rows as not measured and
``make crossings`` failed. The ramp and centre benches still take the count
clock from a smooth source, the cause that the failure log gives for the
stops of the whole-converter decks at clock edges; their decks have not yet
moved to the pulse clock.

The smaller pair current and the larger load keep the law's amplitude
(12.9 mV with passives bcs against 12.7 mV before), and the law's scale
stays within 43.0 to 43.7 counts. The mean reach spans 118.0 to 160.5 mV over
the crossings, so the spread is still above the reach_spread limits at
ff_hot_low_wcs, and reach_high at 3 sigma is further below 100 mV at
ss_cold_bcs than in the fifth run (81.8 mV against 88.4 mV), since the law's
centre sits four counts later there (132.0 against 128.7). Both stay for the
pair current drawn from VREF across an rppd of R_L's kind. Every row of the
specification's own table that ran is met at both crossings.
