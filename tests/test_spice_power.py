import pytest

from flow import spice_power

BUFFER = """\
.subckt sg13g2_buf_1 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 m=1
XN1 X net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP1 X net1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP0 net1 A VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
XN0 Y A net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN1 net1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
"""

NETLIST = """\
module conversion_control (clk,
    code);
 input clk;
 output [1:0] code;

 wire _000_;

 sg13g2_buf_1 _101_ (.X(_000_),
    .A(clk));
 sg13g2_nand2_1 \\code[0]_cell  (.A(_000_),
    .B(clk),
    .Y(code[0]));
endmodule
"""

SPEF = """\
*SPEF "ieee 1481-1999"
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 _000_
*2 code\\[0\\]

*PORTS
code[0] O

*D_NET *1 0.00125
*CONN
*END

*D_NET *2 0.0005
*CONN
*END
"""

VCD = """\
$timescale 1ps $end
$scope module activity $end
$scope module dut $end
$var wire 1 ! clk $end
$var wire 2 " code [1:0] $end
$scope module \\code[0]_cell $end
$var wire 1 # A $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
0!
b01 "
0#
#1000
1!
1#
#2000
0!
b10 "
"""


def test_windows_cover_a_conversion():
    for trip in range(24, 189):
        plan = spice_power.windows(trip)
        assert [name for name, _ in spice_power.STATES] == list(plan)
        assert sum(weight for _, _, weight in plan.values()) == spice_power.COUNTS
        assert plan["trip"][0] == trip - 4
        before, counts, _ = plan["ramp_before_trip"]
        assert before >= 8 and before + counts <= trip - 4
        assert plan["ramp_after_trip"][0] >= trip + 4


def test_windows_need_steady_ramp_counts():
    with pytest.raises(spice_power.SpiceError):
        spice_power.windows(10)
    with pytest.raises(spice_power.SpiceError):
        spice_power.windows(250)


def test_weighted_power_is_a_count_weighted_mean():
    names = [name for name, _ in spice_power.STATES]
    assert spice_power.weighted_power(dict.fromkeys(names, 2.5), 128) == pytest.approx(2.5)
    figures = dict.fromkeys(names, 0.0)
    figures["reset"] = 5.12
    assert spice_power.weighted_power(figures, 128) == pytest.approx(5.12 * 102 / 512)
    del figures["load"]
    with pytest.raises(spice_power.SpiceError):
        spice_power.weighted_power(figures, 128)


def test_subcircuits_give_pins_and_devices():
    cells = spice_power.subcircuits(BUFFER)
    pins, devices = cells["sg13g2_buf_1"]
    assert pins == ["X", "A", "VDD", "VSS"]
    assert ("net1", "A", "VSS", "n") in devices
    assert len(devices) == 4


def test_settle_finds_inner_nodes():
    cells = spice_power.subcircuits(BUFFER)
    _, buffer = cells["sg13g2_buf_1"]
    assert spice_power.settle(buffer, {"A": False, "X": False})["net1"] is True
    assert spice_power.settle(buffer, {"A": True, "X": True})["net1"] is False
    _, nand = cells["sg13g2_nand2_1"]
    assert spice_power.settle(nand, {"A": True, "B": True, "Y": False})["net1"] is False
    assert "net1" not in spice_power.settle(nand, {"A": True, "B": False, "Y": True}) or \
        spice_power.settle(nand, {"A": True, "B": False, "Y": True})["net1"] is True
    assert "net1" not in spice_power.settle(nand, {"A": False, "B": False, "Y": True})


def test_storage_of_a_flop_follows_its_clock():
    low = spice_power.storage(spice_power.FLOP, {"CLK": False, "D": True, "RESET_B": True, "Q": False})
    assert low["net5"] is False and low["net4"] is True and low["clkneg"] is True
    high = spice_power.storage(spice_power.FLOP, {"CLK": True, "D": True, "RESET_B": True, "Q": False})
    assert high["net4"] is False and high["clkpos"] is True
    held = spice_power.storage(spice_power.FLOP, {"CLK": False, "D": True, "RESET_B": False, "Q": False})
    assert held["net4"] is False and held["Db"] is True
    assert spice_power.storage("sg13g2_inv_1", {"A": True, "Y": False}) is None
    with pytest.raises(spice_power.SpiceError):
        spice_power.storage(spice_power.GATE, {"CLK": True, "GATE": False})


def test_netlist_instances_and_ports():
    cells = spice_power.instances(NETLIST)
    assert cells[0] == ("sg13g2_buf_1", "_101_", {"X": "_000_", "A": "clk"})
    assert cells[1] == ("sg13g2_nand2_1", "code[0]_cell", {"A": "_000_", "B": "clk", "Y": "code[0]"})
    assert spice_power.ports(NETLIST) == {"clk": "input", "code[0]": "output", "code[1]": "output"}


def test_spef_capacitances_in_farads():
    capacitances = spice_power.net_capacitances(SPEF)
    assert capacitances["_000_"] == pytest.approx(1.25e-15)
    assert capacitances["code[0]"] == pytest.approx(0.5e-15)


def test_vcd_levels_and_changes():
    states, changes = spice_power.vcd_state(VCD, [0.5e-9, 1.5e-9, 3e-9])
    assert [state[("", "clk")] for state in states] == ["0", "1", "0"]
    assert [state[("", "code[0]")] for state in states] == ["1", "1", "0"]
    assert states[1][("code[0]_cell", "A")] == "1"
    assert spice_power.edge_times(changes, ("", "clk")) == pytest.approx([1e-9])
    assert spice_power.edge_times(changes, ("", "code[1]")) == pytest.approx([2e-9])


def test_count_edges_and_trips():
    period = spice_power.PERIOD
    assert spice_power.count_edge(0.0, 0, 502) == 0.0
    assert spice_power.count_edge(0.0, 0, 0) == pytest.approx(10 * period)
    assert spice_power.count_edge(0.0, 1, 256) == pytest.approx((512 + 266) * period)
    rises = [(0.0, "0")] + [((10 + 512 * index + trip + 0.6) * period, "1")
                            for index, trip in enumerate((120, 136))]
    trips = spice_power.trip_counts({("", "cmp"): rises}, 0.0, (512 + 300) * period)
    assert trips == [120, 136]


def test_average_power_takes_whole_counts():
    period = spice_power.PERIOD
    first = 0.3 * period
    rows = [(index * period / 10, -1e-6) for index in range(0, 60)]
    text = "\n".join(f" {time:.12e} {current:.6e}" for time, current in rows)
    figure, counts = spice_power.average_power(text, first, 8)
    assert counts == 5
    assert figure == pytest.approx(1.2)
    ramp = "\n".join(f"{index * period / 10:.12e} {-index * 1e-7:.6e}" for index in range(0, 200))
    figure, counts = spice_power.average_power(ramp, first, 2)
    assert counts == 2
    assert figure == pytest.approx(1e-7 * 10 * (0.3 + 1.0) * 1.2 * 1e6)
    assert spice_power.average_power("", first, 8) == (None, 0)


def test_average_power_counts_a_run_that_reached_its_stop():
    period = spice_power.PERIOD
    first = 0.3 * period
    stop = 1.3 * period
    text = f"{0.0:.8e} -1e-6\n{stop:.8e} -1e-6\n"
    assert spice_power.average_power(text, first, 1)[1] == 1
