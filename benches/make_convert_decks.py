"""Writes convert_tt.sp, convert.sp, convert_random.sp, first_code.sp and first_code_slow.sp, whose input steps follow the conversion timing."""

from pathlib import Path

import math
import random

PERIOD = 1 / 4.096e6
RELEASE = 80e-6
SUPPLY_RISE = 10e-6
DISCARDED = 3
FIRST_CODE_CONVERSIONS = DISCARDED + 3
FRAME = 512 * PERIOD
SETTLE = 40e-6
# each conversion's power frame starts at count 264 of the frame before, as
# measure/timing.py expects
FRAME_FIRST = 264 - 512
MOVE_BEFORE = 1e-6
HERE = Path(__file__).resolve().parent

TT_INPUTS = [0.300, 0.325, 0.350, 0.375, 0.400, 0.425, 0.450, 0.475, 0.500, 0.250, 0.550]
CORNER_INPUTS = [0.300, 0.400, 0.500]

# held levels drawn from a fixed seed, each stepped to at a drawn count while
# the hold tracks
RANDOM_SEED = 124
RANDOM_LEVELS = 10
RANDOM_SPAN = (0.280, 0.520)
TRACK_COUNTS = (264, 460)
CLOCK_EDGE = 1.4e-9
SLOW_EDGE = 10e-9


def us(seconds):
    return f"{seconds * 1e6:.4f}u"


def first_count0(release):
    """Count 0 of the first conversion: rst passes two synchroniser flops, then the count runs on from 256."""
    return (math.ceil(release / PERIOD) + 1 + 256) * PERIOD


def input_steps(levels, moves=None, release=RELEASE, step_counts=None):
    """Each level is set while the hold tracks (at the given count of the frame before, or 40 us before
    count 0); a move, where given, comes once the hold has opened."""
    moves = moves or [0.0] * len(levels)
    points = [f"0 {levels[0]}"]
    last = levels[0]
    for index, (level, move) in enumerate(zip(levels, moves)):
        count0 = first_count0(release) + FRAME * index
        if index and level != last:
            step = count0 - SETTLE if step_counts is None else count0 - (512 - step_counts[index]) * PERIOD
            points.append(f"{us(step)} {last} {us(step + 100e-9)} {level}")
            last = level
        if move:
            step = count0 - MOVE_BEFORE
            points.append(f"{us(step)} {last} {us(step + 100e-9)} {level + move:.6f}")
            last = round(level + move, 6)
    return "pwl(" + " ".join(points) + ")"


def random_case(seed=RANDOM_SEED, count=RANDOM_LEVELS):
    """Levels in RANDOM_SPAN to the millivolt, each new, with both directions of step and inputs beyond
    0.30 to 0.50 V at both ends; the count at which each is stepped to lies in TRACK_COUNTS."""
    draw = random.Random(seed)
    levels = []
    while len(levels) < count:
        level = round(draw.uniform(*RANDOM_SPAN), 3)
        if level not in levels:
            levels.append(level)
    steps = [round(draw.uniform(*TRACK_COUNTS)) for _ in levels]
    rises = sum(after > before for before, after in zip(levels, levels[1:]))
    if not (min(levels) < 0.290 and max(levels) > 0.510 and 0 < rises < count - 1):
        raise ValueError(f"seed {seed} gives levels {levels}, which do not cover the range both ways")
    return levels, steps


def clock_line(edge=CLOCK_EDGE):
    """A pulse source whose linear edges take `edge` from 10 to 90 %, each mid-rise 0.45 ns into its period.

    The first edge comes a period late, so that the delay stays positive."""
    ramp = edge / 0.8
    delay = PERIOD + 0.45e-9 - ramp / 2
    high = PERIOD / 2 - ramp
    return (f"vclk clk_in 0 pulse(0 {{vdd}} {delay * 1e9:.4f}n {ramp * 1e9:.4f}n {ramp * 1e9:.4f}n "
            f"{high * 1e9:.4f}n {PERIOD * 1e9:.6f}n)")


def power_lines(count0, conversions):
    """Supply and reference power over each conversion's whole frame, into power.txt."""
    lines = ['echo "begin end supply reference" > power.txt']
    for index in range(conversions):
        begin = count0 + FRAME * index + FRAME_FIRST * PERIOD
        if begin < 0:
            continue
        end = begin + FRAME
        lines += [
            f"let supply_{index} = -1",
            f"let reference_{index} = -1",
            f"meas tran supply_{index} avg supply_power from={begin:.9e} to={end:.9e}",
            f"meas tran reference_{index} avg reference_delivered from={begin:.9e} to={end:.9e}",
            f'echo "{begin:.9e} {end:.9e} $&supply_{index} $&reference_{index}" >> power.txt',
        ]
    return "\n".join(lines)


def deck(title, note, levels, moves=None, probes=(), release=RELEASE, discarded=0, step_counts=None,
         clock_edge=CLOCK_EDGE):
    """The first `discarded` levels are converted while the logic loads nothing, and the power is taken after them."""
    conversions = len(levels)
    count0 = first_count0(release)
    stop = count0 + FRAME * (conversions - 1) + 320 * PERIOD + 4e-6
    if release > SUPPLY_RISE:
        reset_line = f"pwl(0 0 1u {{vdd}} {us(release)} {{vdd}} {us(release + 1e-9)} 0)"
    else:
        reset_line = f"pwl(0 0 {us(release)} {{vdd}} {us(release + 1e-9)} 0)"
    discard_note = ""
    if discarded:
        discard_note = (
            f"\n* the logic loads no code from the first {discarded} conversions after reset"
        )
    return f"""{title}
* {note}
* written by benches/make_convert_decks.py
* the supply ramps from zero over {SUPPLY_RISE * 1e6:.0f} us and rst is released at {release * 1e6:.0f} us;
* count 0 of the first conversion then begins at clock edge {round(count0 / PERIOD)}
* ({count0 * 1e6:.1f} us), and the input steps {"40 us before each ramp" if step_counts is None else "at its drawn count"}, while the hold tracks{discard_note}
* power.txt holds the supply's and the reference's power over each conversion's
* whole frame of 512 counts, from count 264 of the frame before

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.model conversion_logic d_cosim simulation="$ROOT/build/cosim/conversion_cosim.so" delay=1p
.include spice/damask_ramp.sp

vdd vdd 0 pwl(0 0 {us(SUPPLY_RISE)} {{vdd}})
vvref vref 0 {{vref}}
iref vdd iref 100n
* the reference pin's pad and wiring, about 1 pF: with the ideal source alone
* the node iref stopped runs on a time step too small at a clock edge
ciref iref 0 1p
* the clock is a 4.096 MHz square, {clock_edge * 1e9:.1f} ns from 10 to 90 %, mid-rise 0.45 ns into
* each period. its corners are breakpoints, so every edge gets time points of
* its own. a smooth source (a tanh of a sine) let every edge pass inside one
* 30 ns step, since no node of the clock path or of law_ref's phase gates
* moves enough charge to reach chgtol; a step that ended partway up an edge
* stopped a run on a time step too small
{clock_line(clock_edge)}
vrst rst_in 0 {reset_line}
vsig sig 0 {input_steps(levels, moves, release, step_counts)}
rsig sig vin_cmp 1k

xadc vdd 0 iref vref vin_cmp clk_in rst_in
+ code0 code1 code2 code3 code4 code5 code6 code7 valid underrange overrange done damask_ramp

* reltol is relaxed to 1e-3 for the whole converter: a three-conversion run at
* tt latched the same codes as at 1e-4 in two thirds of the time
* the XSPICE bridges make ngspice cut trtol to 1, which costs every analog
* edge several times its time steps; xtrtol=7 restores the analog default and
* left the codes of the three-conversion run at tt unchanged in 0.41 of the time
* chgtol=5e-14: law_ref's switched capacitor made the time step follow the
* default 1e-14 C of charge error at every clock edge; at 1e-13 the convert
* bench at tt latched the same codes, and its power moved by 0.6%, in a fifth
* of the time. 5e-14 and rshunt=1e12, as in the ramp bench, against a time step
* too small
.option method=gear reltol=1e-3 xtrtol=7 chgtol=5e-14 rshunt=1e12

.control
set num_threads=1
save{''.join(f' v(xadc.{probe})' for probe in probes)} v(xadc.ramp) v(vin_cmp) v(xadc.reset_drv) v(valid) v(underrange) v(overrange) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) i(vdd) v(vdd) i(vvref) v(vref)
tran 30.517578125n {us(stop)}
* the reference is counted only while it delivers: current that returns into
* it came from the supply, which is counted already
let supply_power = -i(vdd) * v(vdd)
let reference_out = -i(vvref) * v(vref)
let reference_delivered = (reference_out + abs(reference_out)) / 2
{power_lines(count0, conversions)}
linearize
let ramp = v(xadc.ramp)
let reset_mon = v(xadc.reset_drv)
{''.join(f'let {probe} = v(xadc.{probe})' + chr(10) for probe in probes)}set wr_singlescale
set wr_vecnames
wrdata convert.txt{''.join(' ' + probe for probe in probes)} ramp vin_cmp reset_mon valid underrange overrange done code0 code1 code2 code3 code4 code5 code6 code7
.endc
.end
"""


if __name__ == "__main__":
    (HERE / "convert_tt.sp").write_text(
        deck(
            "convert_tt: whole converter, nine inputs across the range and two beyond",
            "the nine inputs from 0.30 to 0.50 V are judged; 0.25 and 0.55 V record the out-of-range codes and flags",
            [TT_INPUTS[0]] * DISCARDED + TT_INPUTS,
            release=SUPPLY_RISE,
            discarded=DISCARDED,
        )
    )
    (HERE / "convert.sp").write_text(
        deck(
            "convert: whole converter at both range ends and mid-scale",
            "inputs 0.30, 0.40 and 0.50 V",
            [CORNER_INPUTS[0]] * DISCARDED + CORNER_INPUTS,
            release=SUPPLY_RISE,
            discarded=DISCARDED,
        )
    )
    levels, steps = random_case()
    (HERE / "convert_random.sp").write_text(
        deck(
            "convert_random: whole converter, held levels drawn from a fixed seed",
            f"seed {RANDOM_SEED}: {len(levels)} levels from {RANDOM_SPAN[0]:.2f} to {RANDOM_SPAN[1]:.2f} V, each"
            "\n* stepped to at a drawn count while the hold tracks",
            [levels[0]] * DISCARDED + levels,
            release=SUPPLY_RISE,
            discarded=DISCARDED,
            step_counts=[0] * DISCARDED + steps,
        )
    )
    (HERE / "first_code.sp").write_text(
        deck(
            "first_code: whole converter from power-up, rst released as the supply settles",
            "input held at 0.40 V; every conversion from the first after reset is recorded",
            [0.400] * FIRST_CODE_CONVERSIONS,
            release=SUPPLY_RISE,
            discarded=DISCARDED,
        )
    )
    (HERE / "first_code_slow.sp").write_text(
        deck(
            "first_code_slow: whole converter from power-up with 10 ns clock edges",
            "input held at 0.40 V; every conversion from the first after reset is recorded",
            [0.400] * FIRST_CODE_CONVERSIONS,
            release=SUPPLY_RISE,
            discarded=DISCARDED,
            clock_edge=SLOW_EDGE,
        )
    )
