Design failures
===============

Each failure met while the converter was brought up, with its cause and the
fix taken. Figures name the bench and corner that showed them.

Operating point guard rejected
   ``optran 1 1 1 100n 0 0`` stopped ngspice 45 with "Optran step size larger
   than final time", which voided every run of the deck. A zero step and zero
   time (``optran 1 1 1 0 0 0``) turn the transient fallback off without the
   error, and every deck that rests on an operating point uses that form.

Wide single fingers
   A 40 um single-finger PMOS modelled a threshold of 0.57 V against 0.41 V
   for the same width in 5 um fingers, and the comparator's tail collapsed at
   ss_cold. Single fingers of 40 to 80 um in the sinh cell likewise needed more
   gate voltage as they widened. Every wide device now uses fingers of 5 um or
   less.

Flipped-voltage-follower tail without room
   The sinh cell's pair source sat near 0.43 V at V_MID of 0.55 V, while the
   tail gate sat at 0.15 to 0.35 V, so a plain follower tail would have put the
   reference's drain below its source. The first cut held each reference at
   I_B with a current-comparison servo on the ib port instead.

Sinh cell output offset
   The first sinh cell had a -68 nA current into the load at V_MID, from mirror
   devices with unequal finger widths and from the weak-inversion NMOS drain
   voltage effect. Equal finger widths, a longer sink mirror and a trimmed copy
   brought it to -1.4 nA at tt and -6.2 nA at ff_hot (sinh cell DC bench).

Servo margin
   With 1.9 pF on the ib port the servo had 46 degrees of phase margin at tt.
   2.9 pF raised it to 58 degrees (``loop`` bench, tt).

V_MID spread and reset recovery
   V_MID from two stacked NMOS diodes at 44 nA was 0.33 V at ff_hot and 0.58 V
   at ss_cold, outside the sinh cell's headroom at both ends (the ``ramp``
   bench's operating point failed at ss_cold). The same node also recovered
   too slowly from the charge that each reset dumps from the integrator: the
   ramp bench showed V_MID 39 mV high as reset closed and still 9 mV high as it
   opened, so the ramp's centre moved by about 13 counts. V_MID is now a
   replica of the pair reference over an rppd at 500 nA, which holds the pairs'
   common source near 0.3 V at every corner and leaves about 1 mV as reset
   opens (ramp bench, tt).

Slow e^-x side of the sinh cell
   With the servo tail, the pair whose reference gate takes v_lin follows v_lin
   only as fast as the servo settles, about 3.3 us. The ramp kept falling for
   nine counts after the integrator turned upward, the first step was 0.17 of
   the sinh law and the low-end ratio was 2.3 (``ramp`` bench, tt).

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
