# damask-ramp

damask-ramp is an 8-bit companding single-slope ADC on IHP SG13G2 for the
baseband envelope of a duty-cycled sub-GHz wake-up receiver. A linear ramp from
an integrator, whose current from a switched-capacitor reference is
proportional to absolute temperature so that the law holds flat over
temperature and corners, drives a subthreshold translinear cell whose output
current is
2·I_B·sinh((v_lin − V_MID)/(n·U_T)). An rppd load returned to the 0.4 V
reference turns that current into the comparison ramp, so the steps near
mid-scale are several times finer than at the ends. An input hold samples
the input onto 34 pF of MIM capacitance while the ramp is at rest (counts 256
to 501) and holds it through the ramp, so every code of a moving envelope
belongs to one instant. A continuous-time comparator compares the ramp with
the held input, and the conversion control in SystemVerilog latches the count
of a 4.096 MHz clock when it trips: 512 counts a conversion, 8 kS/s, from a
1.2 V supply (1.08 to 1.32 V, 0 to 70 °C).

```
 bench I_REF ──► bias ──────────────────┬────┬─────────────────────────────────────┐
                                        │    │ I_B (x2)                            │ comparator bias
 clk ──► law_ref ─I_INT──┐        V_MID │    │                                     │
                         ▼              ▼    ▼                                     ▼
   phases ─────► integrator ──v_lin──► sinh cell ──i_sinh──► load ──v_ramp──► comparator ──► cmp
   (src_on, reset, sink_on)          (2 exp. pairs)   (rppd ‖ cap to VREF)   ▲ vheld         │
        ▲                                               vin ──► input hold ──┘               │
        │                                         (track, from the control)                  ▼
        └──────────────────────── conversion control (SystemVerilog, d_cosim) ◄──── clk 4.096 MHz
                                   └──► code[7:0], valid, underrange, overrange, done
```

The [datasheet](doc/datasheet.rst) is the converter's reference manual: pins,
phases, operating conditions, results at every corner and plots.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit
84866bd on this machine (8 cores), which ran `signoff run` on
`signoff/sinh_cell.toml` and on `signoff/damask_ramp.toml`. The sinh cell's
configuration ended SIGNOFF PASS. In the converter's, every row was met (43
of 43) and the goals check was open only on total_power_stretch_uw, the
specification's 6 uW stretch on total power (analog plus logic), which is
listed in `signoff/pending` with its figure; but its faults check failed and
the run ended SIGNOFF FAIL: under the planted sink fault the ramp bench's
script stopped on the weak packet, so step_ratio read as not measured rather
than missed. The commit after it gives the weak packet the converter's own
end codes for inputs beyond the ramp, which changes no figure of the design,
and under the fault step_ratio then reads 1 and is missed (the failure log).
No whole `.ci/run` had finished on that commit when this was written.
The sinh cell is drawn and extracted in every bench of both configurations;
the bias, law_ref, integrator, load, input hold and comparator are simulated
from their hand-written netlists, with estimated wire loads. The model rows
come from the Python model of errors and noise, fitted at each corner to
that corner's block runs and checked against whole conversions in the same
bench. The noise figure is an estimate from .noise, since ngspice has no
periodic noise analysis. Rows marked as the project's own come from the
design reviews and are not in the specification's table. The datasheet gives
every row at every corner.

| row | limit | result | bench, worst corner | status |
|---|---|---|---|---|
| step_ratio (end step over centre step) | 3 to 12 | 7.44 to 10.34 | ramp, every corner and tt at 0 and 70 C | met |
| step_ratio_extracted (sinh cell sign-off) | 3 to 12 | met at every corner | ramp of `signoff/sinh_cell.toml` | met |
| missing_codes | 0 | 0 | ramp, every corner | met |
| step_to_law (least step over the fitted law's) | at least 0.3 | 0.790 | ramp, ss_cold | met |
| noise (ramp node and comparator, 100 Hz to 10 MHz) | at most 150 uV | 84.9 uV | noise, tt | met |
| centre_offset (input at the finest step less 0.4 V) | within ±8 mV at 3σ | −4.20 to 2.69 mV | centre, tt, 30 samples | met |
| power (analog supply and reference at 8 kS/s) | at most 12 uW | 5.67 uW | convert_tt, tt | met |
| power_stretch (analog alone; the stretch is on total power, below) | at most 6 uW | 5.67 uW | convert_tt, tt | met |
| convert_typical, convert_corners (code less crossing count) | at most 8 | 1 | convert_tt, convert | met |
| loop_margin (sinh cell's tail loops) | at least 45° | 48.7° | loop, ss_cold | met |
| sndr (coherent sine, −30 to −1 dBFS, two frequencies, 7 sine centres, 5 seeds) | at least 20 dB | 24.51 dB | model, tt and ss_cold (at −30 dBFS) | met |
| sndr_stretch | at least 23 dB | 24.51 dB | model, tt and ss_cold | met |
| model_agreement (model's levels against the transistors') | at most 1 local step | 0.707 | model, ss_cold | met |
| agreement_sides (project's own: levels latched on their far side) | 0 | 0 | model, every corner | met |
| logic_bench (testbench and reset test) | 0 failures | 0 | logic | met |
| flow_violations (routing, antenna, kit DRC) | 0 | 0 | flow | met |
| setup_slack, hold_slack (slow and fast Liberty, 5% derate) | at least 0 | 4.617 ns, 0.102 ns | flow | met |
| logic_power (routed logic at 4.096 MHz, typical Liberty) | at most 12 uW | 5.93 uW | flow | met |
| total_power_uw goal (power plus logic_power) | at most 12 uW | 11.60 uW | goals | met |
| total_power_stretch_uw goal (the specification's power stretch) | at most 6 uW | 11.60 uW | goals | **missed**, listed in `signoff/pending` |
| range_flags, range_flags_typical (project's own) | 0 | 0 | convert, convert_tt | met |
| done_strobe (project's own) | 0 | 0 | convert, every corner | met |
| first_code, first_code_discard (project's own: codes flagged valid after rst is released as the supply settles, against the settled code; discarded conversions) | at most 1 code; 0 | 0; 0 | first_code, every corner | met |
| reach_low, reach_high (project's own, at 3σ) | at least 100 mV | 113.4 mV, 113.2 mV | centre, tt, 30 samples | met |
| step_ratio_margin (project's own: 15% of the 3 to 12 range to spare) | 3.45 to 10.4 | 7.64 to 10.34 | ramp, ff_hot | met |
| finest_step (project's own) | at most 0.35 mV | 0.347 mV | ramp, tt | met |
| weak_packet (project's own: codes spanned by still inputs at 0.4 V ± 3.16 mV, −30 dBFS) | at least 18 | 20 to 22 | ramp, tt and ss_cold | met |
| reach_spread (project's own: mean reach of both ends) | 117 to 152 mV | 136.3 to 144.5 mV | ramp, ss_cold | met |
| reach_temperature (project's own: 0 and 70 C within 5% of 27 C at tt) | 129.7 to 143.3 mV | 135.7, 139.6 mV | ramp, tt at 0 and 70 C | met |
| noise_budget (project's own) | at most 100 uV | 84.9 uV | noise, tt | met |
| law_ref_startup, law_ref_dead_start (project's own) | at most 40 us | 12.8 us, 12.0 us | law_ref, ss_cold; tt at 0 C | met |
| law_ref_current, law_ref_ptat (project's own: current over 47.5 nA·T/300.15 K) | 0.97 to 1.03 | 1.003; 1.004 and 1.009 | law_ref, tt at 27, 0 and 70 C | met |
| law_ref_ripple, law_ref_power (project's own) | at most 0.05 step; at most 0.3 uW | 8e-5 step; 0.212 uW | law_ref, ss_cold; tt | met |
| hold_kick (project's own, 0.40 V) | within ±2 mV | 0.318 mV | hold, ff_hot | met |
| hold_pedestal, hold_pedestal_span (project's own) | ±2 mV; ±0.12 mV | −0.0066 mV; −0.0160 mV | hold, ss_cold | met |
| hold_droop, hold_settling (project's own) | within ±0.12 mV | 0.0813 mV; −0.0181 mV | hold, ff_hot; ss_cold | met |
| comparator_delay, comparator_headroom (project's own) | ±0.15 us; at least 100 mV | 0.129 us; 110.3 mV | comparator, ss_cold | met |
| DRC, LVS, extraction of the sinh cell | no violation, match | met | `signoff/sinh_cell.toml` | met |
| latchup_ties, latchup_tie_distance, wide_metal_spacing, port_labels (project's own) | 0; at most 20 um; 0; 0 | 0; 3.7 um; 0; 0 | rules bench on the drawn cell | met |

Since that run law_ref's start-up kick has become a thin-oxide device with
its source on gate_n, and two whole-converter benches have been added:
convert_random (ten held levels drawn from seed 124, 0.28 to 0.52 V, stepped
both ways) and first_code_slow (the first codes after reset with 10 ns clock
edges). These benches were run one at a time at each corner with
`signoff sim` on one core, on commit 5d21084. Every law_ref row was met
again (law_ref_startup 13.1 us at ss_cold, law_ref_ptat 1.004 and 1.009 at
tt), and under the planted start-up fault law_ref_startup read 120.5 us at
ss_cold, the whole run, and was missed.

| row | limit | result | bench, worst corner | status |
|---|---|---|---|---|
| law_ref_kick_leak (project's own: the kick device's leakage from gate_p at 70 C) | at most 10 pA | 0.14 pA; 4.32 pA | law_ref, tt at 70 C; ff_hot | met |
| convert_random, convert_random_flags, convert_random_done (project's own) | at most 8 codes; 0; 0 | 1; 0; 0 | convert_random, every corner | met |
| first_code_slow_edges, first_code_slow_discard (project's own) | at most 1 code; 0 | 0; 0 | first_code_slow, every corner | met |

The longest runs took 13 min 18 s for convert_random (ss_cold, time-out
40 min) and 7 min 40 s for first_code_slow (ff_hot, time-out 20 min). The
law_ref bench took 4 min 5 s for its three runs at tt (27, 0 and 70 C),
against a time-out of 15 min a run.

The law is held flat: the integrator's current comes from law_ref, whose
switched MIM sets it proportional to absolute temperature and to the MIM's
corner, so the sinh argument at the ramp's ends stays near 2.9 and the law's
scale within 42.4 to 44.0 counts at every corner and temperature. The span
that the old law spent on margin now buys finer steps: the finest step is
0.347 mV at tt against a uniform 8-bit converter's 0.78 mV, a −30 dBFS packet
spans 20 to 22 codes against at most 10 for a uniform 8-bit converter, and SNDR at −30 dBFS is at least 24.51 dB,
4.5 dB above the sndr row. The noise shares at tt are 50.0 uV from the
integrator's current, 48.9 uV from the comparator, 34.7 uV from the ramp
node, 30.5 uV from V_MID sampled and 11.1 and 6.9 uV of kT/C on the hold and
the integrator, 84.9 uV in all. The model's comparator trips on each corner's
measured ramp, while codes are read back through the fitted law, so the law's
misfit of up to a count is part of those SNDR figures.

Power is not yet where the specification's stretch wants it. The analog
draws 5.51 uW from the supply and 0.16 uW from the reference at tt (5.67
uW), above the 5 uW that would leave the logic 1 uW of a 6 uW total: law_ref
(0.21 uW) and an integrator current doubled against its noise added to it.
The routed logic takes 1.345 uW by OpenSTA (flow bench, commit 2c840c5),
which counts part of the kit's flop and clock-gate internal power twice (the
design review, third round). Of that figure the ripple counter takes 0.862
uW, the comparator's synchroniser with its gate on the free clock 0.235 uW
and the first stage's clock inverter 0.032 uW, so by OpenSTA the logic stays
above the 1.2 uW budget of the architecture's second step. At transistor
level the same build draws 0.768 uW (`make logic-power`, commit 5f4a1c4),
from short windows of each phase state weighted by the counts each lasts at
the activity run's mean trip (count 131):

| state | counts simulated | counts weighted | power (uW) |
|---|---|---|---|
| pre-roll, counts 502 to 511 | 10 | 10 | 1.870 |
| window opens, counts 0 to 7 | 8 | 8 | 2.343 |
| ramp before the trip, synchroniser running | 8 | 119 | 0.953 |
| trip, counts 132 to 139 | 8 | 8 | 1.629 |
| ramp after the trip | 7 | 121 | 0.541 |
| reset phase and code load, counts 256 to 263 | 8 | 8 | 2.024 |
| reset phase | 7 | 102 | 0.608 |
| predischarge starts, counts 366 to 373 | 8 | 8 | 1.200 |
| predischarge | 4 | 120 | 0.572 |
| cmp_on rises, counts 478 to 485 | 8 | 8 | 0.954 |

With the analog's 5.67 uW that is 7.02 uW by OpenSTA's figure against the 6
uW stretch.

The sinh cell with its mirrors covers 118.0 by 31.55 um (3722.9 um²). Its
exponential pairs are in common centroid with dummies, the PMOS output
mirrors interdigitated, and a substrate tie row borders every NMOS row
(`make layout-png`, from `layout/plot.py`):

![sinh cell layout](doc/sinh_cell_layout.png)

The whole converter latched these codes at tt in the same run (convert_tt).
Steps are finer near 0.4 V than at the ends of the range.

| input (V) | 0.25 | 0.30 | 0.325 | 0.35 | 0.375 | 0.40 | 0.425 | 0.45 | 0.475 | 0.50 | 0.55 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| code | 0 | 14 | 26 | 44 | 71 | 128 | 184 | 211 | 227 | 240 | 255 |

The same run's benches took these times, each measured from its deck's
writing to the end of its log while the sign-off ran its benches side by
side on the 8 cores. The time-out is the bench's `minutes`, 30 where none is
set; every bench took less than half of it. The whole of `.ci/run` took
52 min 7 s, of which the planted faults took 24 min 36 s (the model fault
reruns the model bench at every corner).

| bench | runs | longest run | time-out |
|---|---|---|---|
| ramp (sinh cell sign-off) | 3 corners | 135 s | 30 min |
| ramp | 3 corners and tt at 0 and 70 C | 154 s | 30 min |
| law_ref | 3 corners and tt at 0 and 70 C | 100 s | 15 min |
| noise | 3 corners | 26 s | 30 min |
| centre | 30 samples at tt | 176 s | 30 min |
| loop | 3 corners | 3 s | 30 min |
| comparator | 3 corners | 6 s | 30 min |
| hold | 3 corners | 351 s | 30 min |
| convert | 3 corners | 216 s | 20 min |
| first_code | 3 corners | 183 s | 20 min |
| convert_tt | tt | 418 s | 30 min |
| model | 3 corners | 821 s | 60 min |
| logic | 1 | 4 s | 30 min |
| flow | 1 | 264 s | 30 min |

Every deck that holds law_ref runs at chgtol 5e-14 with rshunt 1e12 and 1 pF
on the reference pin: with the switched capacitor at the count clock, the
default charge tolerance held the time step at every clock edge, and the
failure log keeps what the looser settings moved and the runs that stopped.

Outside CI, `make crossings` runs each block's shortest bench and the centre
bench at ss, 0 C, 1.08 V with passives best case and at ff, 70 C, 1.08 V
with passives worst case. On this design every row of the specification's
table is met there, but two rows of the project's own are not: the law's
amplitude follows R_L's corner, so the mean reach spans 116.2 to 158.7 mV
over the crossings and corners (reach_spread allows 117 to 152 mV), and at
the cold crossing with passives bcs reach_low and reach_high fall to 98.7 and
88.4 mV at 3σ against 100 mV. The mend is a pair current drawn from VREF
across an rppd of R_L's kind; the corners document, "Corners and crossings",
keeps the runs and the analysis.

## Use

From a clone:

| command | what it does |
|---|---|
| `make sim` | builds the control logic into an ngspice d_cosim model with Verilator and runs one whole conversion bench (0.30, 0.40 and 0.50 V) at typical |
| `make logic` | runs the control logic's self-checking testbench and reset test in Icarus Verilog, in `build/logic/` |
| `make flow` | runs the control logic through the kit's stock OpenROAD flow and prints its violations, slack and power, in `build/flow/` |
| `make layout` | draws the sinh cell from the kit's PCells into `build/layout/sinh_cell.gds` (never committed) |
| `make layout-png` | draws `doc/sinh_cell_layout.png` from that GDS |
| `make test` | the test command: runs the measurement and layout-rule tests (pytest), then `signoff run` on `signoff/sinh_cell.toml` and on `signoff/damask_ramp.toml`, the whole sign-off |
| `make crossings` | outside CI: each block's shortest bench and the centre bench's reach over 30 samples at the two crossing corners |
| `make power-blocks` | outside CI: the whole converter at typical with each block on a supply of its own, at 0.55 and 0.40 V in, from `benches/power_blocks.sp` (written by `benches/make_power_deck.py`) |
| `make datasheet` | after `make test`, draws the datasheet's plots and writes its results table (`doc/datasheet_*.png`, `doc/datasheet_results.rst`) from the sign-off runs in `build/signoff/`, with `doc/datasheet.py` |

The project needs `signoff`, the sign-off command installed on the design
machines, with ngspice 45 (with XSPICE and its vlnggen script), Verilator,
Icarus Verilog, g++, GNU make, the IHP SG13G2 PDK under `$PDK_ROOT`, and Python 3 with the
packages in `requirements.txt` (numpy, pytest, klayout, which draws and
measures the layout, and matplotlib, which draws the datasheet's plots). `.ci/run` installs what is missing and runs
`make test`, and fails unless each configuration ends SIGNOFF PASS or
SIGNOFF OPEN. The last line of a sign-off run is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`, which is the one list of unmet figures and of
parts not built yet.

## Layout of the repository

| folder | content |
|---|---|
| `spice/` | one hand-written subcircuit a block (bias, law_ref, integrator, sinh_cell, ramp_load, input_hold, comparator) and the top netlist `damask_ramp.sp`, which benches include |
| `rtl/` | conversion control and its d_cosim wrapper |
| `benches/` | ngspice decks, one per figure group; `make_convert_decks.py` writes the two whole-converter decks (and the model bench's agreement deck); `crossings.toml` names the crossing corners; `logic/` holds the control logic's self-checking testbench and reset test |
| `layout/` | `sinh_cell.py` draws the sinh cell, `rules.py` measures LU.b, wide-metal spacing and port labels on the drawn GDS, `plot.py` draws the PNG |
| `model/` | the model of errors and noise: the fitted sinh law, the comparator's delay against slope and level, the hold, the whole converter and the SNDR of a coherent sine |
| `measure/` | Python measurements on what the decks wrote (ramp, centre, whole conversions, block records), and the model bench that runs the block decks, fits the model and checks it against whole conversions |
| `flow/` | the control logic's run through the kit's stock OpenROAD flow, with its timing, DRC and power (`flow/run.py`) |
| `tests/` | pytest cases with known answers; `tests/cases/` holds the synthetic inputs, `tests/faults/` the planted faults |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet, its generator `datasheet.py` and its generated plots and results table, the design review, the failure log, the corners document and the layout picture |
