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
dd7ed1e on this machine (8 cores), which ran `signoff run` on
`signoff/sinh_cell.toml` and on `signoff/damask_ramp.toml`. Both ended
SIGNOFF PASS. The sinh cell is drawn and extracted in every bench of both;
the bias, integrator, load, input hold and comparator are simulated from
their hand-written netlists, with estimated wire loads. The model rows come
from the Python model of errors and noise, fitted at each corner to that
corner's block runs and checked against whole conversions in the same
bench. The noise figure is an estimate from .noise, since ngspice has no
periodic noise analysis. Rows marked as the project's own come from the
design review and are not in the specification's table. The datasheet gives
every row at every corner.

| row | limit | result | bench, worst corner | status |
|---|---|---|---|---|
| step_ratio (end step over centre step) | 3 to 12 | 5.12 to 6.09 | ramp, every corner | met |
| step_ratio_extracted (sinh cell sign-off) | 3 to 12 | 5.12 to 6.09 | ramp of `signoff/sinh_cell.toml` | met |
| missing_codes | 0 | 0 | ramp, every corner | met |
| step_to_law (least step over the fitted law's) | at least 0.3 | 0.798 | ramp, ss_cold | met |
| noise (ramp node and comparator, 100 Hz to 10 MHz) | at most 150 uV | 133.3 uV | noise, ss_cold | met |
| centre_offset (input at the finest step less 0.4 V) | within ±8 mV at 3σ | −4.33 mV | centre, tt, 30 samples | met |
| power (analog supply at 8 kS/s) | at most 12 uW | 4.89 uW | convert_tt, tt | met |
| power_stretch | at most 6 uW | 4.89 uW | convert_tt, tt | met |
| convert_typical, convert_corners (code less crossing count) | at most 8 | 1 | convert_tt, convert | met |
| loop_margin (sinh cell's tail loops) | at least 45° | 49.8° | loop, ss_cold | met |
| sndr (coherent sine, −30 to −1 dBFS, two frequencies) | at least 20 dB | 20.12 dB | model, ss_cold (at −30 dBFS) | met |
| sndr_stretch | at least 23 dB | 20.12 dB | model, ss_cold | missed (stretch, listed in `signoff/pending`) |
| model_agreement (model's levels against the transistors') | at most 1 local step | 0.674 | model, ss_cold | met |
| agreement_sides (project's own: levels latched on their far side) | 0 | 0 | model, every corner | met |
| logic_bench (testbench and reset test) | 0 failures | 0 | logic | met |
| flow_violations (routing, antenna, kit DRC) | 0 | 0 | flow | met |
| setup_slack, hold_slack (slow and fast Liberty, 5% derate) | at least 0 | 4.618 ns, 0.103 ns | flow | met |
| logic_power (routed logic at 4.096 MHz, typical Liberty) | at most 12 uW | 5.90 uW | flow | met |
| total_power_uw goal (power plus logic_power) | at most 12 uW | 10.79 uW | goals | met |
| range_flags, range_flags_typical (project's own) | 0 | 0 | convert, convert_tt | met |
| done_strobe (project's own) | 0 | 0 | convert, every corner | met |
| reach_low, reach_high (project's own, at 3σ) | at least 100 mV | 149.2 mV, 150.0 mV | centre, tt, 30 samples | met |
| hold_kick (project's own, 0.40 V) | within ±2 mV | 0.372 mV | hold, ff_hot | met |
| hold_pedestal, hold_pedestal_span (project's own) | ±2 mV; ±0.12 mV | −0.0069 mV; −0.0158 mV | hold, ff_hot; ss_cold | met |
| hold_droop, hold_settling (project's own) | within ±0.12 mV | 0.0814 mV; −0.0189 mV | hold, ff_hot; ss_cold | met |
| comparator_delay, comparator_headroom (project's own) | ±0.15 us; at least 100 mV | 0.129 us; 110.3 mV | comparator, ss_cold | met |
| DRC, LVS, extraction of the sinh cell | no violation, match | met | `signoff/sinh_cell.toml` | met |
| latchup_ties, latchup_tie_distance, wide_metal_spacing, port_labels (project's own) | 0; at most 20 um; 0; 0 | 0; 3.7 um; 0; 0 | rules bench on the drawn cell | met |

The SNDR row is met with 0.12 dB to spare at ss_cold. At −30 dBFS a sine
spans about eleven of the finest steps, so the figure moves by several
tenths of a dB as the levels shift against it; the failure log keeps the
runs. The [datasheet](doc/datasheet.rst) has the plots of the transfer
curve, the steps, the noise spectrum and SNDR against amplitude.

The sinh cell with its mirrors covers 118.0 by 31.55 um (3722.9 um²). Its
exponential pairs are in common centroid with dummies, the PMOS output
mirrors interdigitated, and a substrate tie row borders every NMOS row
(`make layout-png`, from `layout/plot.py`):

![sinh cell layout](doc/sinh_cell_layout.png)

The whole converter latched these codes at tt in the same run (convert_tt).
Steps are finer near 0.4 V than at the ends of the range.

| input (V) | 0.25 | 0.30 | 0.325 | 0.35 | 0.375 | 0.40 | 0.425 | 0.45 | 0.475 | 0.50 | 0.55 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| code | 7 | 28 | 42 | 61 | 87 | 128 | 169 | 195 | 214 | 227 | 247 |

The same run's benches took these times, each measured from its deck's
writing to the end of its log while the sign-off ran its benches side by
side on the 8 cores. The time-out is the bench's `minutes`, 30 where none is
set; every bench took less than half of it. The whole of `.ci/run` took
31 min 28 s, of which the planted faults took 16 min 14 s (the model fault
reruns the model bench at every corner on two cores).

| bench | runs | longest run | time-out |
|---|---|---|---|
| ramp (sinh cell sign-off) | 3 corners | 62 s | 30 min |
| ramp | 3 corners | 59 s | 30 min |
| noise | 3 corners | 17 s | 30 min |
| centre | 30 samples at tt | 66 s | 30 min |
| loop | 3 corners | 5 s | 30 min |
| comparator | 3 corners | 8 s | 30 min |
| hold | 3 corners | 129 s | 30 min |
| convert | 3 corners | 184 s | 15 min |
| convert_tt | tt | 449 s | 25 min |
| model | 3 corners | 570 s | 30 min |
| logic | 1 | 4 s | 30 min |
| flow | 1 | 135 s | 30 min |

Outside CI, `make crossings` runs each block's shortest bench and the centre
bench at ss, 0 C, 1.08 V with passives best case and at ff, 70 C, 1.08 V
with passives worst case. Every row is met there in its fourth run, on the
design of commit dd7ed1e; the runs, the misses among them and their mends
are kept in the corners document, "Corners and crossings".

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
