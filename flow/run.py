#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "flow"
WORK = BUILD / "work"
SDC = ROOT / "flow" / "conversion_control.sdc"
DESIGN = "conversion_control"
RTL = ROOT / "rtl" / "conversion_control.sv"
GATES = {f"{name}_cell" for name in re.findall(r"^\s*clock_gate\s+(\w+)\s*\(", RTL.read_text(), re.M)}
OPENROAD = ("openroad", "-exit", "-no_init")
STA = ("sta", "-exit")

# comparator trips in successive conversions, about mid-ramp
TRIPS = (120, 136, 112, 144)

TRACKS = """\
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""

# before CTS: the flow's repair_clock_inverters clones every inverter on a
# clock net, and OpenROAD then crashes on the generated clocks that the SDC
# puts on the ripple stages' inverters, so those are kept. Trees are built on
# the capture and load clocks alone, which drive more than the kit's fanout
# limit of 8, found from the gates' outputs since synthesis names each net
# after any one of its pins.
CTS_SETUP = """\
set_dont_touch [get_cells stage_*_invert]
set nets {}
foreach gate {capture_gate load_gate} {
  lappend nets [get_full_name [get_nets -of_objects [get_pins ${gate}_cell/GCLK]]]
}
set ::env(CTS_ARGS) "$::env(CTS_ARGS) -clk_nets {$nets}"
"""

FASTROUTE = """\
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
"""

TESTBENCH = """\
`timescale 1ns / 1fs
module activity;
  reg clk = 1'b0;
  reg rst = 1'b1;
  reg cmp = 1'b0;
  wire src_on, reset, sink_on, track, cmp_on, valid, underrange, overrange, done;
  wire [7:0] code;
  integer trips [0:3];
  integer count = -1;
  integer conversion = 0;
  integer ramps = 0;
  reg track_last = 1'b0;

  conversion_control dut (
    .clk(clk), .rst(rst), .cmp(cmp), .src_on(src_on), .reset(reset),
    .sink_on(sink_on), .track(track), .cmp_on(cmp_on), .code(code), .valid(valid),
    .underrange(underrange), .overrange(overrange), .done(done)
  );

  initial $sdf_annotate("activity.sdf", dut);

  always begin
    #122.070313 clk = 1'b1;
    #122.070312 clk = 1'b0;
  end

  initial begin
    TRIP_COUNTS
    #1000 rst = 1'b0;
  end

  // the count follows the control from the fall of track at count 502, and
  // activity is recorded from the first ramp whose code is loaded
  always @(negedge clk) begin
    if (track_last && !track) begin
      ramps = ramps + 1;
      if (ramps == DISCARDED + 1) begin
        $dumpfile("activity.vcd");
        $dumpvars(0, dut);
      end
      count = 502;
    end else if (count >= 0)
      count = (count + 1) % 512;
    track_last = track;

    // the comparator trips on the ramp
    if (count == trips[conversion % 4])
      #40 cmp = 1'b1;
    if (count == 256 && ramps > DISCARDED)
      conversion = conversion + 1;
  end

  // and its output is clamped low while its bias line is off
  always @(negedge cmp_on)
    #5 cmp = 1'b0;

  always @(negedge done)
    if (count >= 0)
      $display("code %0d", code);

  initial begin
    wait (ramps == DISCARDED + 1);
    #(4 * 512 * 244.140625);
    $finish;
  end
endmodule
"""


class FlowError(Exception):
    pass


def discarded_conversions():
    found = re.search(r"^\s*localparam int DISCARDED = (\d+);", RTL.read_text(), re.M)
    if not found:
        raise FlowError(f"no DISCARDED count in {RTL}")
    return int(found[1])


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return Path(value)


def run(command, log, cwd, accept=(0,)):
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(log, "w") as out:
        result = subprocess.run([str(part) for part in command], cwd=cwd,
                                stdout=out, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=environment)
    if result.returncode not in accept:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.returncode, Path(log).read_text(errors="replace")


def tool(command, name, script, folder):
    tcl = folder / f"{name}.tcl"
    tcl.write_text(script)
    _, text = run([*command, tcl], folder / f"{name}.log", folder)
    errors = [line for line in text.splitlines() if re.match(r"(Error|\[ERROR)", line)]
    if errors:
        raise FlowError(f"{name}: {errors[0]}")
    return text


def number(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FlowError(f"no {what} found")
    return float(found[-1])


def main():
    flow_home = setting("FLOW_HOME")
    pdk_root = setting("PDK_ROOT")
    platform = flow_home / "platforms" / "ihp-sg13g2"
    results = WORK / "results" / "ihp-sg13g2" / DESIGN / "base"
    logs = WORK / "logs" / "ihp-sg13g2" / DESIGN / "base"
    reports = WORK / "reports" / "ihp-sg13g2" / DESIGN / "base"
    netlist = results / "6_final.v"
    spef = results / "6_final.spef"

    # stock flow
    shutil.rmtree(BUILD, ignore_errors=True)
    WORK.mkdir(parents=True)
    (WORK / "tracks.tcl").write_text(TRACKS)
    (WORK / "fastroute.tcl").write_text(FASTROUTE)
    (WORK / "cts_setup.tcl").write_text(CTS_SETUP)
    run(["make", "-f", flow_home / "Makefile", f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
         f"WORK_HOME={WORK}", "NUM_CORES=2"], BUILD / "flow.log", WORK)
    for result in ("6_final.odb", "6_final.gds", "6_final.v", "6_final.spef"):
        if not (results / result).is_file():
            raise FlowError(f"the flow left no {result}")

    # routed netlist
    instances = re.findall(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\(", netlist.read_text(), re.MULTILINE)
    gates = {name for cell, name in instances if cell == "sg13g2_lgcp_1"}
    if gates != GATES:
        raise FlowError(f"clock gates in the routed netlist: {sorted(gates)}")
    layout = (results / "6_final.def").read_text()
    die = re.search(r"^DIEAREA \( (\d+) (\d+) \) \( (\d+) (\d+) \)", layout, re.MULTILINE)
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+)", layout, re.MULTILINE)
    if not die or not units:
        raise FlowError("no die area in 6_final.def")
    width = (int(die[3]) - int(die[1])) / int(units[1])
    height = (int(die[4]) - int(die[2])) / int(units[1])

    # detailed routing
    routing = number(r"Number of violations = (\d+)", (logs / "5_2_route.log").read_text(),
                     "violation count in the detailed router's log")
    markers = (reports / "5_route_drc.rpt").read_text().count("violation type")
    if markers != routing:
        raise FlowError(f"the router's log counts {routing:.0f} violations, its report {markers}")

    # antennas
    checks = BUILD / "checks"
    checks.mkdir()
    text = tool(OPENROAD, "antennas",
                f"read_db {results / '6_final.odb'}\ncheck_antennas\n", checks)
    antenna_nets = number(r"ANT-0002\] Found (\d+) net violations", text, "antenna net count")
    antenna_pins = number(r"ANT-0001\] Found (\d+) pin violations", text, "antenna pin count")

    # kit DRC without the density rules, which are global rules of the whole
    # die and are met by the fill that the kit's filler places inside the seal ring
    drc = BUILD / "drc"
    drc_script = pdk_root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    _, text = run([sys.executable, drc_script, f"--path={results / '6_final.gds'}",
                   f"--run_dir={drc}", "--mp=1", "--no_density"],
                  BUILD / "drc.log", BUILD, accept=(0, 1))
    databases = list(drc.glob("*.lyrdb"))
    if "Total DRC Run time" not in text or "generated an exception" in text or len(databases) != 1:
        raise FlowError("the kit's DRC did not finish, see build/flow/drc.log")
    items = ElementTree.parse(databases[0]).getroot().find("items")
    if items is None:
        raise FlowError(f"no items in {databases[0]}")
    kit_drc = len(items)
    if kit_drc:
        rules = sorted({item.findtext("category", "").strip("'") for item in items})
        print(f"kit DRC rules broken: {' '.join(rules)}", file=sys.stderr)

    # timing, one corner at a time, with the SDC's 5% derates on cells and nets.
    # One extraction serves both corners, since the kit's rules have one corner.
    timing = BUILD / "timing"
    timing.mkdir()
    slack = {}
    for corner, library in (("slow", "sg13g2_stdcell_slow_1p08V_125C.lib"),
                            ("fast", "sg13g2_stdcell_fast_1p32V_m40C.lib")):
        text = tool(STA, corner, f"""\
read_liberty {platform / 'lib' / library}
read_verilog {netlist}
link_design {DESIGN}
read_spef {spef}
read_sdc {SDC}
set_propagated_clock [all_clocks]
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
""", timing)
        setup_check = re.search(r"check_setup begin\n(.*)check_setup end", text, re.DOTALL)
        if not setup_check or setup_check[1].strip():
            raise FlowError(f"check_setup at the {corner} corner, see {timing / corner}.log")
        slack[corner] = (number(r"^worst slack max (\S+)", text, f"setup slack at {corner}"),
                         number(r"^worst slack min (\S+)", text, f"hold slack at {corner}"))

    # activity from the routed netlist with typical delays (SDF) over four whole
    # conversions after the discarded ones, the comparator tripping at the
    # counts in TRIPS.
    # Icarus reads neither conditional delays nor the header's operating point,
    # so both are cut from the SDF.
    power = BUILD / "power"
    power.mkdir()
    typical = platform / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    session = f"""\
read_liberty {typical}
read_verilog {netlist}
link_design {DESIGN}
read_spef {spef}
read_sdc {SDC}
set_propagated_clock [all_clocks]
"""
    tool(STA, "sdf", session + "write_sdf -include_typ -digits 4 -no_timestamp typ.sdf\n", power)
    sdf = (power / "typ.sdf").read_text()
    sdf = re.sub(r"\n\s*\(COND [^\n]*\n\s*\(IOPATH [^\n]*\)\)", "", sdf)
    sdf = re.sub(r"\n\s*\((VOLTAGE|PROCESS|TEMPERATURE) [^\n]*\)", "", sdf)
    if "COND" in sdf:
        raise FlowError("conditional delays left in the SDF")
    (power / "activity.sdf").write_text(sdf)
    counts = " ".join(f"trips[{index}] = {trip};" for index, trip in enumerate(TRIPS))
    bench = TESTBENCH.replace("TRIP_COUNTS", counts).replace("DISCARDED", str(discarded_conversions()))
    (power / "activity.v").write_text(bench)
    cells = pdk_root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    run(["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-o", "activity.vvp",
         "activity.v", netlist, cells / "sg13g2_stdcell.v", cells / "sg13g2_udp.v"],
        power / "compile.log", power)
    _, text = run(["vvp", "-n", "activity.vvp"], power / "activity.log", power)
    if "SDF ERROR" in text or not (power / "activity.vcd").is_file():
        raise FlowError("the activity run failed, see build/flow/power/activity.log")
    codes = tuple(int(code) for code in re.findall(r"^code (\d+)$", text, re.MULTILINE))
    if codes != TRIPS:
        raise FlowError(f"the routed netlist latched codes {codes}, not {TRIPS}")

    # power at typical from that activity, as OpenSTA reads the kit's Liberty
    text = tool(STA, "power", session + f"""\
read_vcd -scope activity/dut activity.vcd
report_activity_annotation -report_unannotated
report_power -digits 6
""", power)
    unannotated = number(r"^unannotated\s+(\d+)", text, "annotation report")
    if unannotated:
        raise FlowError(f"{unannotated:.0f} pins without activity, see build/flow/power/power.log")
    total = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.MULTILINE)
    if not total:
        raise FlowError("no total in the power report")
    internal, switching, leakage, power_total = (float(value) * 1e6 for value in total.groups())

    print(f"cells = {len(instances)}")
    print(f"clock_gates = {len(gates)}")
    print(f"die_width_um = {width:.2f}")
    print(f"die_height_um = {height:.2f}")
    print(f"routing_violations = {routing:.0f}")
    print(f"antenna_violations = {antenna_nets:.0f}")
    print(f"antenna_pin_violations = {antenna_pins:.0f}")
    print(f"kit_drc_violations = {kit_drc}")
    print(f"violations = {routing + antenna_nets + kit_drc:.0f}")
    for corner, (setup, hold) in slack.items():
        print(f"setup_slack_{corner}_ns = {setup:.3f}")
        print(f"hold_slack_{corner}_ns = {hold:.3f}")
    print(f"setup_slack_ns = {min(setup for setup, _ in slack.values()):.3f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slack.values()):.3f}")
    print(f"power_internal_uw = {internal:.3f}")
    print(f"power_switching_uw = {switching:.3f}")
    print(f"power_leakage_uw = {leakage:.4f}")
    print(f"power_uw = {power_total:.3f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
