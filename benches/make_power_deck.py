"""Writes power_blocks.sp: the whole converter at the worst input and at mid-scale, each block's supply read on its own."""

import re
from pathlib import Path

import make_convert_decks as convert

HERE = Path(__file__).resolve().parent
TOP = HERE.parent / "spice" / "damask_ramp.sp"

# instance name prefix, block
BLOCKS = [
    ("xbias", "bias"),
    ("xlaw", "law_ref"),
    ("xint", "integrator"),
    ("xsinh", "sinh_cell"),
    ("xload", "load"),
    ("xhold", "input_hold"),
    ("xcmp", "comparator"),
    ("xclk", "buffers"),
    ("xsrc", "buffers"),
    ("xrst", "buffers"),
    ("xsnk", "buffers"),
    ("xtrk", "buffers"),
    ("xcon", "buffers"),
]
NAMES = list(dict.fromkeys(block for _, block in BLOCKS))
LEVELS = [0.400] * convert.DISCARDED + [0.550, 0.400]


def block_of(line):
    name = line.split()[0].lower()
    found = [block for prefix, block in BLOCKS if name.startswith(prefix)]
    if len(found) != 1:
        raise SystemExit(f"{TOP}: no single block for instance {name}")
    return found[0]


def split_top():
    """The top netlist with each block's VDD pin on a node of its own, fed through a 0 V sense source."""
    lines = TOP.read_text().splitlines()
    result = []
    for index, line in enumerate(lines):
        words = line.split()
        continuation = index + 1 < len(lines) and lines[index + 1].startswith("+")
        if words and words[0].lower().startswith("x") and not continuation:
            if words.count("VDD") != 1:
                raise SystemExit(f"{TOP}: instance line without one VDD pin: {line}")
            line = re.sub(r"\bVDD\b", f"vdd_{block_of(line)}", line)
        if words and words[0].lower() == ".ends":
            result += [f"vsense_{block} VDD vdd_{block} 0" for block in NAMES]
        result.append(line)
    text = "\n".join(result)
    if any(f"vdd_{block}" not in text for block in NAMES):
        raise SystemExit(f"{TOP}: a block of the list has no instance")
    return text + "\n"


def power_lines(count0):
    """Each block's mean supply power over the frames of the last two conversions."""
    lines = ["let vdd_now = v(vdd)[length(v(vdd)) - 1]"]
    for index, level in enumerate(LEVELS):
        if index < convert.DISCARDED:
            continue
        begin = count0 + convert.FRAME * index + convert.FRAME_FIRST * convert.PERIOD
        end = begin + convert.FRAME
        tag = f"{round(level * 1e3)}mv"
        span = f"from={begin:.9e} to={end:.9e}"
        for block in NAMES:
            lines += [
                f"let {block}_current = i(v.xadc.vsense_{block})",
                f"meas tran {block}_{tag}_a avg {block}_current {span}",
                f"let {block}_{tag}_uw = {block}_{tag}_a * vdd_now * 1e6",
            ]
        lines += [
            f"meas tran iref_{tag}_a avg i(vsense_iref) {span}",
            f"let bias_{tag}_uw = bias_{tag}_uw + iref_{tag}_a * vdd_now * 1e6",
            f"meas tran reference_{tag}_w avg reference_delivered {span}",
            f"let load_{tag}_uw = load_{tag}_uw + reference_{tag}_w * 1e6",
            f"meas tran supply_{tag}_a avg i(vdd) {span}",
            f"let total_{tag}_uw = -supply_{tag}_a * vdd_now * 1e6 + reference_{tag}_w * 1e6",
            f"let sum_{tag}_uw = " + " + ".join(f"{block}_{tag}_uw" for block in NAMES),
        ]
        lines += [f'echo "{block}_{tag}_uw = $&{block}_{tag}_uw"' for block in NAMES]
        lines += [f'echo "total_{tag}_uw = $&total_{tag}_uw"', f'echo "sum_{tag}_uw = $&sum_{tag}_uw"']
    return "\n".join(lines)


def deck():
    text = convert.deck(
        "power_blocks: whole converter at 0.55 V (beyond the range, comparator on to the window's end) and at 0.40 V",
        "each block's supply pin on a sense source of its own; the reference's delivered power is counted with the load",
        LEVELS,
        release=convert.SUPPLY_RISE,
        discarded=convert.DISCARDED,
    )
    count0 = convert.first_count0(convert.SUPPLY_RISE)
    replaced = {
        ".include spice/damask_ramp.sp\n": split_top(),
        "iref vdd iref 100n\n": "vsense_iref vdd vdd_iref 0\niref vdd_iref iref 100n\n",
        "* power.txt holds the supply's and the reference's power over each conversion's\n"
        "* whole frame of 512 counts, from count 264 of the frame before\n":
        "* each block's power is read over the same frames as the convert decks' power\n",
        "* written by benches/make_convert_decks.py\n": "* written by benches/make_power_deck.py\n",
    }
    for old, new in replaced.items():
        if old not in text:
            raise SystemExit(f"the convert deck has no line {old.strip()!r}")
        text = text.replace(old, new)
    start = text.index("echo \"begin end supply reference\" > power.txt")
    stop = text.index("linearize")
    text = text[:start] + power_lines(count0) + "\n" + text[stop:]
    saves = " ".join(f"i(v.xadc.vsense_{block})" for block in NAMES)
    return text.replace("\nsave ", f"\nsave {saves} i(vsense_iref) ", 1)


if __name__ == "__main__":
    (HERE / "power_blocks.sp").write_text(deck())
