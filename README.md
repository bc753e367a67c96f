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
2f8a1ac on this machine (8 cores), which ran `signoff run` on
`signoff/sinh_cell.toml` and on `signoff/damask_ramp.toml`. Both ended
SIGNOFF PASS: every row was met (49 of 49 in the converter's configuration),
both goals, with the specification's 6 uW stretch on total power, were met,
and each of the four planted faults was caught. `signoff/pending` lists one
row of the project's own, the logic's power budget by OpenSTA.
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
| step_ratio (end step over centre step) | 3 to 12 | 7.98 to 10.07 | ramp, every corner and tt at 0 and 70 C | met |
| step_ratio_extracted (sinh cell sign-off) | 3 to 12 | met at every corner | ramp of `signoff/sinh_cell.toml` | met |
| missing_codes | 0 | 0 | ramp, every corner | met |
| step_to_law (least step over the fitted law's) | at least 0.3 | 0.754 | ramp, ss_cold | met |
| noise (ramp node and comparator, 100 Hz to 10 MHz, ramp at mid-scale) | at most 150 uV | 83.7 uV | noise, ss_cold | met |
| centre_offset (input at the finest step less 0.4 V; the figure is read at the centre of the sinh law fitted to the ramp with equal weights, which lies below the ramp's finest step, so it reads low) | within ±8 mV at 3σ | −4.14 to 1.48 mV | centre, tt, 30 samples | met |
| power (analog supply and reference at 8 kS/s, largest whole-conversion power over convert_tt's inputs) | at most 12 uW | 4.378 uW (at 0.55 V; mean 3.954 uW) | convert_tt, tt | met |
| power_stretch (analog alone; the stretch is on total power, below) | at most 6 uW | 4.378 uW | convert_tt, tt | met |
| convert_typical, convert_corners (code less crossing count) | at most 8 | 1; 2 | convert_tt; convert, ss_cold | met |
| loop_margin (sinh cell's tail loops) | at least 45° | 48.2° | loop, ss_cold | met |
| sndr (coherent sine, −30 to −1 dBFS, two frequencies, 7 sine centres, 5 seeds) | at least 20 dB | 24.42 dB | model, ss_cold (at −30 dBFS) | met |
| sndr_stretch | at least 23 dB | 24.42 dB | model, ss_cold | met |
| model_agreement (model's levels against the transistors') | at most 1 local step | 0.403 | model, ff_hot | met |
| agreement_sides (project's own: levels latched on their far side) | 0 | 0 | model, every corner | met |
| logic_bench (testbench and reset test) | 0 failures | 0 | logic | met |
| flow_violations (routing, antenna, kit DRC) | 0 | 0 | flow | met |
| setup_slack, hold_slack (slow and fast Liberty, 5% derate) | at least 0 | 4.590 ns, 0.113 ns | flow | met |
| logic_power (routed logic at 4.096 MHz, typical Liberty) | at most 12 uW | 1.345 uW | flow | met |
| total_power_uw goal (power plus logic_power) | at most 12 uW | 5.723 uW | goals | met |
| total_power_stretch_uw goal (the specification's power stretch) | at most 6 uW | 5.723 uW | goals | met |
| range_flags, range_flags_typical (project's own) | 0 | 0 | convert, convert_tt | met |
| done_strobe (project's own) | 0 | 0 | convert, every corner | met |
| first_code, first_code_discard (project's own: codes flagged valid after rst is released as the supply settles, against the settled code; discarded conversions) | at most 1 code; 0 | 0; 0 | first_code, every corner | met |
| first_code_slow_edges, first_code_slow_discard (project's own: as first_code, with 10 ns clock edges) | at most 1 code; 0 | 0; 0 | first_code_slow, every corner | met |
| convert_random, convert_random_flags, convert_random_done (project's own: ten held levels from seed 124, 0.28 to 0.52 V, stepped both ways) | at most 8 codes; 0; 0 | 1; 0; 0 | convert_random, every corner | met |
| reach_low, reach_high (project's own, at 3σ) | at least 100 mV | 122.7 mV, 109.5 mV | centre, tt, 30 samples | met |
| step_ratio_margin (project's own: 15% of the 3 to 12 range to spare) | 3.45 to 10.4 | 7.98 to 10.07 | ramp, ff_hot | met |
| finest_step (project's own) | at most 0.35 mV | 0.348 mV | ramp, tt | met |
| weak_packet (project's own: codes spanned by still inputs at 0.4 V ± 3.16 mV, −30 dBFS) | at least 18 | 19 to 22 | ramp, ss_cold | met |
| reach_spread (project's own: mean reach of both ends) | 117 to 152 mV | 137.7 to 146.4 mV | ramp, ss_cold | met |
| reach_temperature (project's own: 0 and 70 C within 5% of 27 C at tt) | 129.7 to 143.3 mV | 137.3, 141.0 mV | ramp, tt at 0 and 70 C | met |
| noise_budget (project's own, ramp at mid-scale) | at most 100 uV | 83.7 uV | noise, ss_cold | met |
| law_ref_startup, law_ref_dead_start (project's own) | at most 40 us | 13.1 us, 11.7 us | law_ref, ss_cold; tt | met |
| law_ref_current, law_ref_ptat (project's own: current over 47.5 nA·T/300.15 K) | 0.97 to 1.03 | 1.003; 1.004 and 1.009 | law_ref, tt at 27, 0 and 70 C | met |
| law_ref_ripple, law_ref_power (project's own) | at most 0.05 step; at most 0.3 uW | 9e-5 step; 0.212 uW | law_ref, ss_cold; tt | met |
| law_ref_kick_leak (project's own: the start-up kick device's leakage from gate_p at 70 C) | at most 10 pA | 4.32 pA | law_ref, ff_hot | met |
| hold_kick (project's own, 0.40 V) | within ±2 mV | 0.336 mV | model (hold deck), ff_hot | met |
| hold_pedestal, hold_pedestal_span (project's own) | ±2 mV; ±0.12 mV | −0.0073 mV; −0.0155 mV | model (hold deck), ss_cold | met |
| hold_droop, hold_settling (project's own) | within ±0.12 mV | −0.0902 mV; −0.0179 mV | model (hold_droop and hold decks), ff_hot; ss_cold | met |
| comparator_delay, comparator_headroom (project's own) | ±0.15 us; at least 100 mV | 0.128 us; 109.2 mV | model (comparator deck), ss_cold | met |
| DRC, LVS, extraction of the sinh cell | no violation, match | met | `signoff/sinh_cell.toml` | met |
| latchup_ties, latchup_tie_distance, wide_metal_spacing, port_labels (project's own) | 0; at most 20 um; 0; 0 | 0; 3.7 um; 0; 0 | rules bench on the drawn cell | met |

The law is held flat: the integrator's current comes from law_ref, whose
switched MIM sets it proportional to absolute temperature and to the MIM's
corner, so the sinh argument at the ramp's ends stays near 2.9 and the law's
scale within 42.2 to 43.8 counts at every corner and temperature. The span
that the old law spent on margin now buys finer steps: the finest step is
0.348 mV at tt against a uniform 8-bit converter's 0.78 mV, a −30 dBFS packet
spans 19 to 22 codes against at most 10 for a uniform 8-bit converter, and SNDR at −30 dBFS is at least 24.42 dB,
4.4 dB above the sndr row. The noise shares at tt are 50.1 uV from the
integrator's current, 48.3 uV from the comparator, 34.8 uV from the ramp
node, 27.6 uV from V_MID sampled and 11.1 and 6.9 uV of kT/C on the hold and
the integrator, 83.6 uV in all. The noise row is taken with the ramp chain at
mid-scale. Toward the ends of the ramp the ramp node's noise grows with the
local step, and the same sum exceeds 150 uV there. The model's comparator
trips on each corner's measured ramp, while codes are read back through the
fitted law, so the law's misfit of up to a count is part of those SNDR
figures.

Power is within the specification's stretch. At tt the analog draws 4.378
uW at its worst input (0.55 V, above the range, which keeps the comparator
on to the end of the code window) and 3.954 uW on average over
convert_tt's eleven inputs, and the routed logic 1.345 uW by OpenSTA (flow bench),
5.723 uW in all against 6 uW. The comparator is biased only from count 480
until its trip is latched, V_MID's replica runs at 300 nA and the sinh
cell's pairs at 100 nA. The logic counts on a ripple counter behind one
event gate. OpenSTA counts part of the kit's flop and clock-gate internal
power twice, and at transistor level the same routed logic draws 0.768 uW
(`make logic-power` on commit 5f4a1c4: the kit's cell netlists with each
net's routed capacitance, short windows of each phase state weighted by the
counts each state lasts). By OpenSTA the logic stays above the 1.2 uW that
the architecture budgets for it, which `signoff/pending` lists. Each block's
share at tt, from `make power-blocks` on commit 3992231 with each block's
VDD pin on a sense source of its own:

| block | 0.55 V in (uW) | 0.40 V in (uW) |
|---|---|---|
| bias, with IREF | 0.862 | 0.862 |
| law_ref | 0.235 | 0.238 |
| integrator | 0.216 | 0.216 |
| sinh cell | 1.694 | 1.694 |
| load (delivered by VREF) | 0.151 | 0.151 |
| input hold | 0.0005 | 0.0005 |
| comparator | 1.113 | 0.693 |
| clock and phase buffers | 0.112 | 0.108 |
| analog in all | 4.383 | 3.961 |
| control logic, OpenSTA (flow bench) | 1.345 | 1.345 |
| control logic, transistor level (`make logic-power`) | 0.768 | 0.768 |

The sinh cell with its mirrors covers 118.0 by 31.55 um (3722.9 um²). Its
exponential pairs are in common centroid with dummies, the PMOS output
mirrors interdigitated, and a substrate tie row borders every NMOS row
(`make layout-png`, from `layout/plot.py`):

![sinh cell layout](doc/sinh_cell_layout.png)

The whole converter latched these codes at tt in the same run (convert_tt).
Steps are finer near 0.4 V than at the ends of the range.

| input (V) | 0.25 | 0.30 | 0.325 | 0.35 | 0.375 | 0.40 | 0.425 | 0.45 | 0.475 | 0.50 | 0.55 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| code | 0 | 16 | 29 | 46 | 73 | 130 | 186 | 213 | 229 | 242 | 255 |

The benches took these times in the clean-clone run of commit 2f8a1ac,
each from its run folder's making to the last file written in it, while the
sign-off ran 12 jobs at once on the 8 cores (`make test` gives signoff three
jobs for every two cores) and the model bench ran its own decks side by side
in each of its jobs. The time-out is the bench's `minutes`, 30 where none is
set, and each is at least twice the longest run. The whole of `.ci/run` took
90 min 9 s: the spec stage took 3699 s and the planted faults 1403 s,
with the model fault's three corners in one round. In the run of commit
96a8fa0 at 8 jobs the spec stage took 4254 s and the model fault ran in two
rounds of about 1050 s. The hold, hold_droop and comparator benches are not
run at sign-off: the model bench runs their decks at every corner for its
fit and prints their figures, which their rows read.

| bench | runs | longest run | time-out |
|---|---|---|---|
| ramp (sinh cell sign-off) | 3 corners | 258 s | 30 min |
| ramp | 3 corners and tt at 0 and 70 C | 561 s | 30 min |
| law_ref | 3 corners, tt at 0 and 70 C, ff_hot at 70 C | 192 s | 15 min |
| noise | 3 corners | 74 s | 30 min |
| centre | 30 samples at tt | 526 s | 30 min |
| loop | 3 corners | 8 s | 30 min |
| convert | 3 corners | 1129 s | 60 min |
| first_code | 3 corners | 1353 s | 60 min |
| first_code_slow | 3 corners | 1485 s | 60 min |
| convert_random | 3 corners | 2453 s | 120 min |
| convert_tt | tt | 2690 s | 120 min |
| model (ramp, comparator, hold, hold_droop and noise decks, then three agreement runs) | 3 corners | 2198 s | 120 min |
| logic | 1 | 17 s | 30 min |
| flow | 1 | 414 s | 30 min |

Every deck that holds law_ref runs at chgtol 5e-14 with rshunt 1e12 and 1 pF
on the reference pin: with the switched capacitor at the count clock, the
default charge tolerance held the time step at every clock edge, and the
failure log keeps what the looser settings moved and the runs that stopped.

Outside CI, `make crossings` runs each block's shortest bench, the model
bench and the centre bench at ss, 0 C, 1.08 V with passives best case and at
ff, 70 C, 1.08 V with passives worst case. It ran the hold and comparator
benches in place of the model bench until the model bench took over their
decks, and has not been run since. On the design of commit 39f1049 every row of the
specification's table that ran is met there, but two rows of the project's
own are not: the law's amplitude follows R_L's corner, so the mean reach
spans 118.0 to 160.5 mV over the crossings and corners (reach_spread allows
117 to 152 mV), and at the cold crossing with passives bcs reach_high falls
to 81.8 mV at 3σ against 100 mV. One centre sample at each crossing stopped
on a time step too small at a clock edge, so the run failed with the centre
rows there printed as not measured; the figures above are over the 29
samples that ran at each. The ramp and centre benches still take the count
clock from the smooth source that the convert decks left for a pulse
source. The mend for the reach is a pair current drawn from VREF across an
rppd of R_L's kind; the corners document, "Corners and crossings", keeps
the runs and the analysis.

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
| `make crossings` | outside CI: each block's shortest bench, the model bench (which runs the hold, hold_droop and comparator decks for their rows) and the centre bench's reach over 30 samples at the two crossing corners |
| `make logic-power` | outside CI, after `make flow`: the routed logic at transistor level in ngspice (the kit's cell netlists, each net's routed capacitance) over short windows of each phase state, weighted by the counts each lasts, with `flow/spice_power.py`; into `build/spice_power/` |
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
