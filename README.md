# damask-ramp

damask-ramp is an 8-bit companding single-slope ADC on IHP SG13G2 for the
baseband envelope of a duty-cycled sub-GHz wake-up receiver. A linear ramp from
an integrator drives a subthreshold translinear cell whose output current is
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
 bench I_REF ──► bias ──┬──────────────┬───────────────┬──────────────┐
                        │ I_INT, V_MID │ I_B (x2)      │              │ comparator bias
                        ▼              ▼               │              ▼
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
e7f7fff on this machine (8 cores), which ran `signoff run` on
`signoff/sinh_cell.toml` (SIGNOFF PASS) and on `signoff/damask_ramp.toml`
(SIGNOFF OPEN: only the model, logic and flow items listed in
`signoff/pending` stay open). The sinh cell is drawn and extracted in every
bench of both; the bias, integrator, load, input hold and comparator are
simulated from their hand-written netlists, with estimated wire loads. The
cell column says which. Bench and corner are named in each row. The noise
figure is an estimate from .noise, since ngspice has no periodic noise
analysis. Rows marked as the project's own come from the design review and
are not in the specification's table.

| row | limit | result | bench, worst corner | cell | status |
|---|---|---|---|---|---|
| step_ratio (end step over centre step) | 3 to 12 | 5.14 to 6.06 | ramp, every corner | extracted | met |
| step_ratio_extracted (sinh cell sign-off) | 3 to 12 | 5.14 to 6.06 | ramp of `signoff/sinh_cell.toml`, every corner | extracted | met |
| missing_codes | 0 | 0 | ramp, every corner | extracted | met |
| step_to_law (least step over the fitted law's) | at least 0.3 | 0.754 | ramp, ss_cold | extracted | met |
| noise (ramp node and comparator, 100 Hz to 10 MHz) | at most 150 uV | 139.2 uV | noise, ss_cold | extracted | met |
| centre_offset (input at the finest step less 0.4 V) | within ±8 mV at 3σ | −4.63 mV | centre, tt, 30 samples, hold in the path | extracted | met |
| power (analog supply at 8 kS/s) | at most 12 uW | 4.89 uW | convert_tt, tt | extracted | met (also the 6 uW stretch) |
| convert_typical (code less crossing count, nine inputs from 0.30 to 0.50 V) | at most 8 | 1 | convert_tt, tt | extracted | met |
| convert_corners (0.30, 0.40, 0.50 V) | at most 8 | 1 | convert, every corner | extracted | met |
| loop_margin (sinh cell's tail loops) | at least 45° | 49.8° | loop, ss_cold | extracted | met |
| range_flags (project's own: flags raised inside 0.30 to 0.50 V) | 0 | 0 | convert and convert_tt, every corner | extracted | met |
| done_strobe (project's own: code loads without one done strobe) | 0 | 0 | convert, every corner | extracted | met |
| reach_low (project's own: input reach below 0.4 V) | at least 100 mV at 3σ | 151.2 mV | centre, tt, 30 samples | extracted | met |
| reach_high (project's own: input reach above 0.4 V) | at least 100 mV at 3σ | 147.8 mV | centre, tt, 30 samples | extracted | met |
| hold_kick (project's own: held input at the trip less before, 0.40 V) | within ±2 mV | 0.372 mV | hold, ff_hot | extracted | met |
| hold_pedestal (project's own, 0.40 V) | within ±2 mV | −0.0069 mV | hold, ff_hot | extracted | met |
| hold_pedestal_span (project's own, 0.50 less 0.30 V) | within ±0.12 mV | −0.016 mV | hold, ss_cold | extracted | met |
| hold_droop (project's own, 100 mV across the open switch) | within ±0.12 mV | 0.082 mV | hold, ff_hot | extracted | met |
| hold_settling (project's own, 100 and 200 mV steps) | within ±0.12 mV | −0.019 mV | hold, ss_cold | extracted | met |
| comparator_delay (project's own, centre slope) | within ±0.15 us | 0.129 us | comparator, ss_cold | schematic | met |
| comparator_headroom (project's own, tail at 0.52 V in) | at least 100 mV | 110.3 mV | comparator, ss_cold | schematic | met |
| DRC, LVS, extraction of the sinh cell | no violation, match | no violation; 26 devices and 11 ports match; 216.6 fF of wiring | `signoff/sinh_cell.toml` | drawn | met |
| latchup_ties, latchup_tie_distance (project's own, LU.b) | 0; at most 20 um | 0; 3.7 um | rules bench on the drawn cell | drawn | met |
| wide_metal_spacing, port_labels (project's own) | 0; 0 | 0; 0 | rules bench on the drawn cell | drawn | met |
| sndr, model_agreement | 20 dB, 1 local step | not measured | model (not built) | | listed in `signoff/pending` |
| logic bench, flow slack, violations and power | see the specification | not measured | logic and flow (not built) | | listed in `signoff/pending` |

The sinh cell with its mirrors covers 118.0 by 31.55 um (3722.9 um²). Its
exponential pairs are in common centroid with dummies, the PMOS output
mirrors interdigitated, and a substrate tie row borders every NMOS row
(`make layout-png`, from `layout/plot.py`):

![sinh cell layout](doc/sinh_cell_layout.png)

The whole converter latched these codes at tt in the same run (convert_tt).
Steps are finer near 0.4 V than at the ends of the range.

| input (V) | 0.25 | 0.30 | 0.325 | 0.35 | 0.375 | 0.40 | 0.425 | 0.45 | 0.475 | 0.50 | 0.55 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| code | 7 | 28 | 42 | 61 | 88 | 128 | 169 | 196 | 214 | 228 | 248 |

The same run's benches took these times, each measured from its deck's
writing to the end of its log while the sign-off ran its benches side by
side on the 8 cores. The time-out is the bench's `minutes`, 30 where none is
set; every bench took less than half of it. The whole of `.ci/run` took
10 min 1 s.

| bench | runs | longest run | time-out |
|---|---|---|---|
| ramp (sinh cell sign-off) | 3 corners | 26 s | 30 min |
| rules (sinh cell sign-off) | 1 | under 1 s | 30 min |
| ramp | 3 corners | 32 s | 30 min |
| noise | 3 corners | 19 s | 30 min |
| centre | 30 samples at tt | 30 s | 30 min |
| loop | 3 corners | 3 s | 30 min |
| comparator | 3 corners | 8 s | 30 min |
| hold | 3 corners | 128 s | 30 min |
| convert | 3 corners | 167 s | 15 min |
| convert_tt | tt | 405 s | 25 min |

Outside CI, `make crossings` runs each block's shortest bench and the centre
bench at ss, 0 C, 1.08 V with passives best case and at ff, 70 C, 1.08 V
with passives worst case. Every row is met there; the runs, a miss of the
first among them and its mend are kept in the corners document, "Corners
and crossings".

## Use

From a clone:

| command | what it does |
|---|---|
| `make sim` | builds the control logic into an ngspice d_cosim model with Verilator and runs one whole conversion bench (0.30, 0.40 and 0.50 V) at typical |
| `make logic` | runs the control logic's self-checking testbench and reset test in Icarus Verilog, in `build/logic/` |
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
| `spice/` | one hand-written subcircuit a block (bias, integrator, sinh_cell, ramp_load, input_hold, comparator) and the top netlist `damask_ramp.sp`, which benches include |
| `rtl/` | conversion control and its d_cosim wrapper |
| `benches/` | ngspice decks, one per figure group; `make_convert_decks.py` writes the two whole-converter decks (and the model bench's agreement deck); `crossings.toml` names the crossing corners; `logic/` holds the control logic's self-checking testbench and reset test |
| `layout/` | `sinh_cell.py` draws the sinh cell, `rules.py` measures LU.b, wide-metal spacing and port labels on the drawn GDS, `plot.py` draws the PNG |
| `model/` | the model of errors and noise: the fitted sinh law, the comparator's delay against slope and level, the hold, the whole converter and the SNDR of a coherent sine |
| `measure/` | Python measurements on what the decks wrote (ramp, centre, whole conversions, block records), and the model bench that runs the block decks, fits the model and checks it against whole conversions |
| `flow/` | the control logic's run through the kit's stock OpenROAD flow, with its timing, DRC and power (`flow/run.py`) |
| `tests/` | pytest cases with known answers; `tests/cases/` holds the synthetic inputs, `tests/faults/` the planted faults |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `doc/` | design review, failure log, corners document and the layout picture |
