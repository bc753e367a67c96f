# damask-ramp

damask-ramp is an 8-bit companding single-slope ADC on IHP SG13G2 for the
baseband envelope of a duty-cycled sub-GHz wake-up receiver. A linear ramp from
an integrator drives a subthreshold translinear cell whose output current is
2·I_B·sinh((v_lin − V_MID)/(n·U_T)). An rppd load returned to the 0.4 V
reference turns that current into the comparison ramp, so the steps near
mid-scale are several times finer than at the ends. A continuous-time
comparator compares the ramp with the input, and the conversion control in
SystemVerilog latches the count of a 4.096 MHz clock when it trips: 512 counts
a conversion, 8 kS/s, from a 1.2 V supply (1.08 to 1.32 V, 0 to 70 °C).

```
 bench I_REF ──► bias ──┬──────────────┬───────────────┬──────────────┐
                        │ I_INT, V_MID │ I_B (x2)      │              │ comparator bias
                        ▼              ▼               │              ▼
   phases ─────► integrator ──v_lin──► sinh cell ──i_sinh──► load ──v_ramp──► comparator ──► cmp
   (src_on, reset, sink_on)          (2 exp. pairs)   (rppd ‖ cap to VREF)   ▲ vin           │
        ▲                                                                                    ▼
        └──────────────────────── conversion control (SystemVerilog, d_cosim) ◄──── clk 4.096 MHz
                                          └──► code[7:0], valid, underrange, overrange
```

## Results

Every figure below comes from one run of `signoff run signoff/damask_ramp.toml`
by `.ci/run` on a clean clone of commit 4c8d918, on the schematic netlists with
estimated wire loads (no layout is drawn yet). Bench and corner are named in
each row. The noise figure is an estimate from .noise, since ngspice has no
periodic noise analysis. Rows marked as the project's own come from the design
review and are not in the specification's table.

| row | limit | result | bench, corner | status |
|---|---|---|---|---|
| step_ratio (end step over centre step) | 3 to 12 | 5.31 to 5.81 | ramp, every corner | met |
| missing_codes | 0 | 0 | ramp, every corner | met |
| step_to_law (least step over the fitted law's) | at least 0.3 | 0.757 | ramp, ss_cold | met |
| noise (ramp node and comparator, 100 Hz to 10 MHz) | at most 150 uV | 118.2 uV | noise, ss_cold | met |
| centre_offset (input at the finest step less 0.4 V) | within ±8 mV at 3σ | −4.11 to +2.75 mV | centre, tt, 30 samples | met |
| power (analog supply at 8 kS/s) | at most 12 uW | 4.62 uW | convert_tt, tt | met (also the 6 uW stretch) |
| convert_typical (code less crossing count, nine inputs) | at most 8 | 1 | convert_tt, tt | met |
| convert_corners (0.30, 0.40, 0.50 V) | at most 8 | 1 | convert, every corner | met |
| loop_margin (sinh cell's tail loops) | at least 45° | 49.5° | loop, ss_cold | met |
| range_flags (project's own: flags raised inside 0.30 to 0.50 V) | 0 | 0 | convert and convert_tt, every corner | met |
| reach_low (project's own: input reach below 0.4 V) | at least 100 mV at 3σ | 142.4 mV | centre, tt, 30 samples | met |
| reach_high (project's own: input reach above 0.4 V) | at least 100 mV at 3σ | 120.4 mV | centre, tt, 30 samples | met |
| sndr, model_agreement | 20 dB, 1 local step | not measured | model (not built) | listed in `signoff/pending` |
| logic bench, flow slack, violations and power | see the specification | not measured | logic and flow (not built) | listed in `signoff/pending` |

The whole converter latched these codes at tt in the same run (convert_tt).
Steps are finer near 0.4 V than at the ends of the range.

| input (V) | 0.25 | 0.30 | 0.325 | 0.35 | 0.375 | 0.40 | 0.425 | 0.45 | 0.475 | 0.50 | 0.55 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| code | 7 | 28 | 42 | 61 | 88 | 131 | 175 | 203 | 221 | 235 | 255, overrange |

## Use

Two commands, from a clone:

| command | what it does |
|---|---|
| `make sim` | builds the control logic into an ngspice d_cosim model with Verilator and runs one whole conversion bench (0.30, 0.40 and 0.50 V) at typical |
| `make test` | runs the measurement tests (pytest), then `signoff run signoff/damask_ramp.toml`, the whole sign-off |

The project needs `signoff`, the sign-off command installed on the design
machines, with ngspice 45 (with XSPICE and its vlnggen script), Verilator,
g++, GNU make, the IHP SG13G2 PDK under `$PDK_ROOT`, and Python 3 with the
packages in `requirements.txt`. `.ci/run` installs what is missing and runs
`make test`. The last line of a sign-off run is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`, which is the one list of unmet figures and of
parts not built yet.

## Layout of the repository

| folder | content |
|---|---|
| `spice/` | one hand-written subcircuit a block (bias, integrator, sinh_cell, ramp_load, comparator) and the top netlist `damask_ramp.sp`, which benches include |
| `rtl/` | conversion control and its d_cosim wrapper |
| `benches/` | ngspice decks, one per figure group; `make_convert_decks.py` writes the two whole-converter decks |
| `model/` | Python measurements of the ramp, the centre and whole conversions, run after the decks |
| `tests/` | pytest cases with known answers; `tests/cases/` holds the synthetic inputs, `tests/faults/` the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and failure log |
