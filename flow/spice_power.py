#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "build" / "flow"
RESULTS = FLOW / "work" / "results" / "ihp-sg13g2" / "conversion_control" / "base"
NETLIST = RESULTS / "6_final.v"
SPEF = RESULTS / "6_final.spef"
VCD = FLOW / "power" / "activity.vcd"
OUT = ROOT / "build" / "spice_power"

PERIOD = 244.140625e-9
COUNTS = 512
VDD = 1.2
PREROLL_FIRST = 502
EDGE = 1.4e-9

# solver options, each tried in turn on a run that stops on a time step too
# small before it covers a count. Such a stop comes part-way through a clock
# edge, at a time point that moves with the options and the start.
OPTIONS = (
    "method=gear reltol=1e-4",
    "method=gear reltol=1e-4 rshunt=1e12",
    "method=trap reltol=1e-3",
    "method=gear reltol=1e-3 chgtol=5e-14 rshunt=1e12",
)
# runs start this many counts ahead of their first count, 0.3 with the
# clock low and the count settled, and further back where every set of
# options stops within the first count
LEADS = (0.3, 1.3, 2.3)
STEADY = {"ramp_before_trip", "ramp_after_trip", "reset", "predischarge"}
STEADY_COUNTS = 4

# phase states
# each window runs from the clock edge that starts its first count. A window
# that holds an event (a phase change, a capture, the trip, the load) stands
# for its own counts, and the steady windows for the rest of their phase.
# TRIP is the count in which the comparator rises.
EVENT_COUNTS = 8
STATES = (
    ("preroll", "counts 502 to 511: track falls, the synchroniser starts"),
    ("window_open", "counts 0 to 7: the window opens, captures at 2 and 3"),
    ("ramp_before_trip", "steady, synchroniser running"),
    ("trip", "counts TRIP - 4 to TRIP + 3: trip captured, synchroniser and cmp_on stop"),
    ("ramp_after_trip", "steady, counter alone"),
    ("load", "counts 256 to 263: reset phase starts, code loaded, done"),
    ("reset", "steady, counter alone"),
    ("predischarge_start", "counts 366 to 373: reset ends, sink starts"),
    ("predischarge", "steady, counter alone"),
    ("cmp_on", "counts 478 to 485: cmp_on rises"),
)

# the flop's and the clock gate's storage nodes, from which the rest of each
# cell's nodes are found
FLOP = "sg13g2_dfrbpq_1"
GATE = "sg13g2_lgcp_1"

# the kit's output pin names, which the flow may leave open (a clock tree's
# dummy loads)
OUTPUTS = {"Y", "X", "Q", "Q_N", "GCLK", "L_HI", "L_LO"}


class SpiceError(Exception):
    pass


def windows(trip):
    """First count and length of each state's window, and the counts it
    stands for in a conversion whose comparator rises in count trip."""
    if not 24 <= trip <= 188:
        raise SpiceError(f"a trip at count {trip} leaves no steady ramp window")
    table = {
        "preroll": (502, 10, 10),
        "window_open": (0, EVENT_COUNTS, EVENT_COUNTS),
        "ramp_before_trip": ((8 + trip - 4) // 2 - 4, 8, trip - 12),
        "trip": (trip - 4, EVENT_COUNTS, EVENT_COUNTS),
        "ramp_after_trip": (200, 8, 252 - trip),
        "load": (256, EVENT_COUNTS, EVENT_COUNTS),
        "reset": (300, 8, 102),
        "predischarge_start": (366, EVENT_COUNTS, EVENT_COUNTS),
        "predischarge": (400, 8, 120),
        "cmp_on": (478, EVENT_COUNTS, EVENT_COUNTS),
    }
    return {name: table[name] for name, _ in STATES}


def weighted_power(figures, trip):
    share = {name: weight for name, (_, _, weight) in windows(trip).items()}
    if sum(share.values()) != COUNTS:
        raise SpiceError(f"the states' counts add to {sum(share.values())}, not {COUNTS}")
    missing = set(share) - set(figures)
    if missing:
        raise SpiceError(f"no figure for {', '.join(sorted(missing))}")
    return sum(figures[name] * share[name] for name in share) / COUNTS


def subcircuits(text):
    """Pin order and transistors (drain, gate, source, polarity) of each cell."""
    cells = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = (words[2:], [])
        elif keyword == ".ends":
            name = None
        elif name and keyword.startswith("x") and len(words) > 5:
            polarity = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}.get(words[5])
            if polarity:
                cells[name][1].append((words[1], words[2], words[3], polarity))
    if not cells:
        raise SpiceError("no .subckt line in the cell library")
    return cells


def settle(transistors, known):
    """Levels of a cell's nodes, switch by switch, from the levels given for
    its pins and storage nodes. A node that reaches nodes of one level alone
    through conducting devices takes that level; one that reaches none is
    left out."""
    levels = dict(known)
    for _ in range(64):
        reached = {}
        for level in (True, False):
            rail = "VDD" if level else "VSS"
            seen = {rail} | {node for node, high in known.items() if high == level}
            frontier = list(seen)
            while frontier:
                node = frontier.pop()
                for drain, gate, source, polarity in transistors:
                    if gate not in levels or levels[gate] != (polarity == "n"):
                        continue
                    for near, far in ((drain, source), (source, drain)):
                        if near == node and far not in seen and far not in known and far not in ("VDD", "VSS"):
                            seen.add(far)
                            frontier.append(far)
            for node in seen - set(known) - {"VDD", "VSS"}:
                reached.setdefault(node, set()).add(level)
        found = {node: next(iter(rails)) for node, rails in reached.items() if len(rails) == 1}
        if all(levels.get(node) == level for node, level in found.items()):
            return levels
        levels.update(found)
    raise SpiceError("a cell's node levels do not settle")


def storage(cell, pins):
    """Levels of a flop's or clock gate's storage nodes from its pins, in
    which a clock gate's clock must be low; None for any other cell."""
    if cell == FLOP:
        q = pins["Q"]
        clock = pins["CLK"]
        data = pins["D"] and pins["RESET_B"]
        master = q if clock else data
        return {"net5": q, "net2": not q, "net1": not q, "net4": master, "net6": not master,
                "clkpos": clock, "clkneg": not clock, "Db": not data}
    if cell == GATE:
        if pins["CLK"]:
            raise SpiceError("a clock gate's clock is high at the start of a window")
        enable = pins["GATE"]
        return {"CLKB": True, "CLKBB": False, "int_GATE": enable, "net1": not enable, "net3": True}
    return None


def clean(name):
    return name.strip().lstrip("\\").strip()


def instances(text):
    found = []
    for cell, name, body in re.findall(r"^\s*(sg13g2_\w+)\s+(\\\S+\s|\S+)\s*\((.*?)\);", text, re.M | re.S):
        pins = {pin: clean(net) for pin, net in re.findall(r"\.(\w+)\(([^()]*)\)", body)}
        if any(not net for net in pins.values()):
            raise SpiceError(f"an unconnected pin on {clean(name)}")
        found.append((cell, clean(name), pins))
    if not found:
        raise SpiceError("no kit cell in the netlist")
    return found


def ports(text):
    found = {}
    for direction, width, names in re.findall(r"^\s*(input|output)\s+(\[\d+:\d+\]\s+)?([^;]+);", text, re.M):
        for name in names.split(","):
            name = name.strip()
            if width:
                high, low = sorted(map(int, re.findall(r"\d+", width)), reverse=True)
                for index in range(low, high + 1):
                    found[f"{name}[{index}]"] = direction
            else:
                found[name] = direction
    return found


def net_capacitances(text):
    """Each net's total capacitance in farads, the first figure of its *D_NET line."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", text, re.M)
    if not unit:
        raise SpiceError("no *C_UNIT line in the SPEF")
    scale = float(unit[1]) * {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9}[unit[2].upper()]
    names = {f"*{index}": clean(name.replace("\\", "")) for index, name in
             re.findall(r"^\*(\d+)\s+(\S+)", text.split("*PORTS")[0].split("*NAME_MAP")[-1], re.M)}
    capacitances = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        capacitances[names.get(key, clean(key.replace("\\", "")))] = float(value) * scale
    if not capacitances:
        raise SpiceError("no *D_NET line in the SPEF")
    return capacitances


def vcd_state(text, times):
    """Each signal's value at each of the given times (in seconds), keyed by
    its scope below the design and its name, and the times of every change."""
    header, _, body = text.partition("$enddefinitions")
    if not body:
        raise SpiceError("no $enddefinitions in the VCD")
    scale = re.search(r"\$timescale\s+(\d+)\s*(\w+)\s+\$end", header)
    if not scale:
        raise SpiceError("no $timescale in the VCD")
    tick = int(scale[1]) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[scale[2]]
    names = {}
    scope = []
    for words in (line.split() for line in header.splitlines()):
        if words[:2] == ["$scope", "module"]:
            scope.append(clean(words[2]))
        elif words[:1] == ["$upscope"]:
            scope.pop()
        elif words[:1] == ["$var"] and words[2] == "1":
            names.setdefault(words[3], []).append(("/".join(scope[2:]), clean(words[4])))
        elif words[:1] == ["$var"] and re.fullmatch(r"\[\d+:0\]", words[5]):
            for index in range(int(words[2])):
                names.setdefault(f"{words[3]}:{index}", []).append(
                    ("/".join(scope[2:]), f"{clean(words[4])}[{index}]"))
    values = {}
    changes = {}
    snapshots = [{} for _ in times]
    order = sorted(range(len(times)), key=lambda index: times[index])
    pending = 0
    now = 0.0
    for line in body.splitlines():
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line[0] == "#":
            now = int(line[1:]) * tick
            while pending < len(order) and times[order[pending]] < now:
                snapshots[order[pending]] = dict(values)
                pending += 1
        elif line[0] in "01xz" and line[1:] in names:
            values[line[1:]] = line[0]
            changes.setdefault(line[1:], []).append((now, line[0]))
        elif line[0] == "b":
            bits, code = line[1:].split()
            for index, value in enumerate(reversed(bits.rjust(64, "0"))):
                if f"{code}:{index}" in names:
                    values[f"{code}:{index}"] = value
                    changes.setdefault(f"{code}:{index}", []).append((now, value))
    while pending < len(order):
        snapshots[order[pending]] = dict(values)
        pending += 1

    def expand(table):
        return {key: table[code] for code, keys in names.items() if code in table for key in keys}

    return [expand(snapshot) for snapshot in snapshots], expand(changes)


def spice_name(net):
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net)


def edge_times(changes, name, value="1"):
    return [time for time, level in changes.get(name, []) if level == value]


def count_edge(start, conversion, count):
    """Time of the clock edge that starts a count, from the edge that starts
    count 502 in the first recorded pre-roll."""
    offset = count - PREROLL_FIRST if count >= PREROLL_FIRST else count + COUNTS - PREROLL_FIRST
    return start + (conversion * COUNTS + offset) * PERIOD


def trip_counts(changes, start, end):
    """The count of the comparator's rise in each ramp recorded whole up to end."""
    rises = edge_times(changes, ("", "cmp"))
    trips = []
    conversion = 0
    while count_edge(start, conversion, 256) <= end:
        ramp = count_edge(start, conversion, 0)
        inside = [time for time in rises if ramp <= time < ramp + 256 * PERIOD]
        if len(inside) != 1:
            raise SpiceError(f"{len(inside)} comparator rises in the ramp of conversion {conversion}")
        trips.append(int((inside[0] - ramp) // PERIOD))
        conversion += 1
    if not trips:
        raise SpiceError("no ramp recorded whole")
    return trips


def deck(name, first_edge, counts, lead, cells, capacitances, state, changes, netlist_ports,
         library_cells, library, models):
    """A deck that starts lead counts (a whole number and 0.3) before the
    edge that starts the window,
    with the clock low and the count settled, every node at the level that
    the activity run has there."""
    start = first_edge - lead * PERIOD
    stop = (lead + counts) * PERIOD
    nets = {net for _, _, pins in cells for net in pins.values()}
    level = lambda high: VDD if high else 0
    lines = [f"logic power, {name}: routed control logic over {counts} counts after {lead} counts",
             "* written by flow/spice_power.py",
             f".lib {models} mos_tt",
             f".include {library}",
             ".temp 27",
             "vlogic vdd_logic 0 1.2",
             "vdrive vdd_drive 0 1.2"]
    conditions = []

    # drive and loads
    # the clock is a pulse source with 1.4 ns edges, whose corners make each
    # edge a time point (a smooth square stopped the run on a time step too
    # small at its second edge), and rst and cmp follow
    # the activity run with 1 ns edges; each reaches the logic through two kit
    # inverters, and every output drives one. Each node outside the routed
    # logic has 2 fF, since a bare inverter node stopped the run on a time
    # step too small at the first clock edge.
    delay = ((lead % 1) * PERIOD - EDGE / 2) * 1e9
    lines.append(f"vclk clk_source 0 pulse(0 {VDD} {delay:.4f}n {EDGE * 1e9}n {EDGE * 1e9}n "
                 f"{(PERIOD / 2 - EDGE) * 1e9:.6f}n {PERIOD * 1e9:.6f}n)")
    for port, direction in sorted(netlist_ports.items()):
        node = spice_name(port)
        if direction == "output":
            lines.append(f"xload_{node} load_{node} {node} vdd_drive 0 sg13g2_inv_1")
            lines.append(f"cload_{node} load_{node} 0 2f")
            conditions.append(f"v(load_{node})={level(state.get(('', port)) != '1')}")
            continue
        high = state.get(("", port)) == "1"
        source = "clk_source" if port == "clk" else f"source_{node}"
        if port != "clk":
            points = [f"0 {level(high)}"]
            for time, value in changes.get(("", port), []):
                if start < time < start + stop:
                    after = level(value == "1")
                    points.append(f"{(time - start) * 1e9:.4f}n {VDD - after} "
                                  f"{(time - start) * 1e9 + 1:.4f}n {after}")
            lines.append(f"v{node} {source} 0 pwl({' '.join(points)})")
        lines.append(f"xdrive_a_{node} drive_{node} {source} vdd_drive 0 sg13g2_inv_1")
        lines.append(f"xdrive_b_{node} {node} drive_{node} vdd_drive 0 sg13g2_inv_1")
        lines.append(f"cdrive_{node} drive_{node} 0 2f")
        conditions.append(f"v(drive_{node})={level(not high)}")

    # routed cells and wiring
    for cell, instance, pins in cells:
        if cell not in library_cells:
            raise SpiceError(f"no subcircuit for {cell}")
        order, _ = library_cells[cell]
        nodes = []
        for pin in order:
            if pin == "VDD":
                nodes.append("vdd_logic")
            elif pin == "VSS":
                nodes.append("0")
            elif pin in pins:
                nodes.append(spice_name(pins[pin]))
            elif pin in OUTPUTS:
                nodes.append(f"open_{spice_name(instance)}_{pin}")
                lines.append(f"copen_{spice_name(instance)}_{pin} open_{spice_name(instance)}_{pin} 0 2f")
            else:
                raise SpiceError(f"pin {pin} of {instance} ({cell}) is not connected")
        lines.append(f"x{spice_name(instance)} {' '.join(nodes)} {cell}")
    for index, net in enumerate(sorted(nets)):
        if net not in capacitances:
            raise SpiceError(f"no capacitance for net {net} in the SPEF")
        lines.append(f"cwire{index} {spice_name(net)} 0 {capacitances[net]:.4e}")

    # initial levels
    # every node, those inside the cells too, is held at its level for the
    # initial solution, which then leaves the devices' own inner nodes in
    # step. Runs started from the levels alone (uic) stopped on a time step
    # too small at a falling clock edge.
    for net in sorted(nets):
        value = state.get(("", net))
        if value not in ("0", "1"):
            raise SpiceError(f"net {net} has no known level at the start of {name}")
        conditions.append(f"v({spice_name(net)})={level(value == '1')}")
    for cell, instance, pins in cells:
        order, transistors = library_cells[cell]
        known = {pin: state[("", net)] == "1" for pin, net in pins.items()}
        seeds = storage(cell, known)
        levels = settle(transistors, {**known, **(seeds or {})})
        for node, high in sorted(levels.items()):
            if node not in order:
                conditions.append(f"v(x{spice_name(instance)}.{node})={level(high)}")
    for index in range(0, len(conditions), 6):
        lines.append(".ic " + " ".join(conditions[index:index + 6]))

    lines += [
        ".option OPTIONS",
        ".control",
        "set num_threads=1",
        "save i(vlogic)",
        f"tran 0.5n {stop * 1e9:.4f}n 0 5n",
        "wrdata supply.txt i(vlogic)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def average_power(text, first, counts):
    """Average supply power in uW over the whole counts from time first that
    the supply current (time and current columns) covers, at most counts,
    and the number of those counts."""
    rows = [tuple(map(float, line.split()[:2])) for line in text.splitlines()
            if line.strip() and not line.lstrip().startswith(("#", "t"))]
    if len(rows) < 2:
        return None, 0
    # the times carry nine digits, so a run that reached its stop may end
    # a little short of it
    whole = min(counts, int((rows[-1][0] - first) / PERIOD + 1e-4))
    if whole < 1:
        return None, 0
    end = first + whole * PERIOD
    charge = 0.0
    for (time_a, current_a), (time_b, current_b) in zip(rows, rows[1:]):
        low, high = max(time_a, first), min(time_b, end)
        if high <= low:
            continue
        slope = (current_b - current_a) / (time_b - time_a)
        at_low = current_a + slope * (low - time_a)
        at_high = current_a + slope * (high - time_a)
        charge += (at_low + at_high) / 2 * (high - low)
    return -charge / (end - first) * VDD * 1e6, whole


def simulate(folder, label, text):
    """Average supply power in uW over the whole counts that a run of the
    deck covers, those counts and the options it ran with. Each set of
    OPTIONS is tried in turn until a run covers a count."""
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                       + "".join(f"osdi '{path}'\n" for path in osdi))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    counts, lead = re.search(r"over (\d+) counts after (\S+) counts", text).groups()
    counts, lead = int(counts), float(lead)
    for attempt, options in enumerate(OPTIONS):
        deck = folder / f"{label}_{attempt}.sp"
        log = folder / f"{label}_{attempt}.log"
        kept = folder / f"{label}_{attempt}_supply.txt"
        text_run = text.replace(".option OPTIONS", f".option {options}")

        # a run of the same deck that finished is read again, not repeated
        if not (deck.is_file() and deck.read_text() == text_run and log.is_file()
                and "No. of Data Rows" in log.read_text(errors="replace")):
            deck.write_text(text_run)
            kept.unlink(missing_ok=True)
            supply = folder / "supply.txt"
            supply.unlink(missing_ok=True)
            with open(log, "w") as out:
                subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                               stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
            if supply.is_file():
                supply.rename(kept)
        if not kept.is_file():
            continue
        figure, whole = average_power(kept.read_text(), lead * PERIOD, counts)
        if figure is not None:
            return figure, whole, options
    raise SpiceError(f"no run of {folder / label} covered a count")


def measure(name, first, counts, build):
    """A window's average supply power in uW, the counts it covers and the
    options each of its runs took. A run that stops on a time step too small
    is followed by one that starts, from the activity run's levels, at the
    next count it left; a steady window ends at the first stop once it has
    STEADY_COUNTS counts."""
    energy = 0.0
    covered = 0
    used = []
    while covered < counts:
        for lead in LEADS:
            try:
                figure, whole, options = simulate(OUT / name, f"{name}_{first + covered}_{lead}",
                                                  build(name, first + covered, counts - covered, lead))
                break
            except SpiceError:
                if lead == LEADS[-1]:
                    raise
        energy += figure * whole
        covered += whole
        used.append(options)
        if name in STEADY and covered >= STEADY_COUNTS:
            break
    return energy / covered, covered, used


def main():
    for path in (NETLIST, SPEF, VCD):
        if not path.is_file():
            raise SpiceError(f"{path} is missing; run the flow bench first")
    kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2")
    models = kit / "libs.tech/ngspice/models/cornerMOSlv.lib"
    library = kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    verilog = NETLIST.read_text()
    cells = instances(verilog)
    netlist_ports = ports(verilog)
    capacitances = net_capacitances(SPEF.read_text())
    library_cells = subcircuits(library.read_text())
    vcd = VCD.read_text()

    # the edge that starts count 502 is the last clock rise before track falls
    _, changes = vcd_state(vcd, [])
    clock_rises = edge_times(changes, ("", "clk"))
    track_falls = [time for time in edge_times(changes, ("", "track"), "0")
                   if clock_rises and time > clock_rises[0]]
    if not track_falls:
        raise SpiceError("no fall of track after a rise of clk in the activity run")
    start = max(time for time in clock_rises if time < track_falls[0])

    # windows from the first recorded conversion, weighted at the mean trip
    # of all recorded ones
    trips = trip_counts(changes, start, clock_rises[-1])
    trip = trips[0]
    mean_trip = sum(trips) / len(trips)
    plan = windows(trip)

    def build(name, first, counts, lead):
        edge = count_edge(start, 0, first)
        state = vcd_state(vcd, [edge - lead * PERIOD])[0][0]
        return deck(name, edge, counts, lead, cells, capacitances, state, changes, netlist_ports,
                    library_cells, library, models)

    jobs = int(sys.argv[sys.argv.index("-j") + 1]) if "-j" in sys.argv else 2
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = dict(zip(plan, pool.map(lambda name: measure(name, plan[name][0], plan[name][1], build),
                                       plan)))
    figures = {name: figure for name, (figure, _, _) in runs.items()}

    share = {name: weight for name, (_, _, weight) in windows(round(mean_trip)).items()}
    lines = [f"trip_counts = {' '.join(map(str, trips))}",
             f"{'state':<20}{'first':>7}{'counts':>8}{'weight':>8}{'uW':>10}  options"]
    for name, (first, _, _) in plan.items():
        figure, counts, options = runs[name]
        lines.append(f"{name:<20}{first:>7}{counts:>8}{share[name]:>8}{figure:>10.4f}  {', '.join(options)}")
    lines.append(f"power_uw = {weighted_power(figures, round(mean_trip)):.4f}")
    (OUT / "results.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except SpiceError as error:
        print(f"spice_power: {error}", file=sys.stderr)
        sys.exit(1)
