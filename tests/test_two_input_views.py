import copy
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from zuni import liberty, verilog
from zuni.characterise import Corner

TT = Corner("tt_027C_0v40", "tt", 0.4, 27.0)


def table(first, step):
    return [[first + step * (5 * row + column) for column in range(5)] for row in range(5)]


def arc(related, sense, rise, fall, when=None):
    """An arc whose tables start at rise and fall ns and grow by 1 ns an entry."""
    return {"output": "Y", "related": related, "sense": sense, "when": when,
            "cell_rise": table(rise * 1e-9, 1e-9), "rise_transition": table(50e-9, 1e-9),
            "cell_fall": table(fall * 1e-9, 1e-9), "fall_transition": table(60e-9, 1e-9),
            "rise_power": table(0.8e-15, 0.01e-15), "fall_power": table(-0.1e-15, 0.0)}


# A and B with their own capacitances, indices and delays, and a leakage of its own in every state
NOR = {
    "cell": "nor_probe", "corner": {"name": "tt_027C_0v40"}, "finished": True,
    "functions": {"Y": "!(A+B)"},
    "inputs": {"A": {"rise": 2.0e-15, "fall": 2.2e-15}, "B": {"rise": 3.0e-15, "fall": 3.4e-15}},
    "leakage": [{"when": "!A&!B", "watts": 40e-12}, {"when": "!A&B", "watts": 30e-12},
                {"when": "A&!B", "watts": 20e-12}, {"when": "A&B", "watts": 10e-12}],
    "slews": {"A": [1e-7, 2e-7, 4e-7, 8e-7, 1.6e-6], "B": [3e-7, 6e-7, 1.2e-6, 2.4e-6, 4.8e-6]},
    "loads": {"A": [1e-15, 2e-15, 4e-15, 8e-15, 16e-15], "B": [5e-15, 10e-15, 20e-15, 40e-15, 80e-15]},
    "arcs": [arc("A", "negative_unate", 100, 200), arc("B", "negative_unate", 300, 400)],
}

# each input is positive unate in one state of the other and negative unate in the other
XOR = dict(copy.deepcopy(NOR), cell="xor_probe", functions={"Y": "A^B"}, arcs=[
    arc("A", "positive_unate", 10, 20, "(!B)"), arc("A", "negative_unate", 30, 40, "(B)"),
    arc("B", "positive_unate", 50, 60, "(!A)"), arc("B", "negative_unate", 70, 80, "(A)")])


def written(result):
    return liberty.library(TT, {result["cell"]: result}, {result["cell"]: 10.0}, {}, "a test")


def cell_of(text):
    cell = parse_liberty(text).get_groups("cell")[0]
    return cell, {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}


def unquoted(value):
    return str(value).strip('"')


# Liberty

def test_pin_group_for_each_input():
    _, pins = cell_of(written(NOR))
    assert set(pins) == {"A", "B", "Y"}
    for pin, rise, fall in (("A", 2.0, 2.2), ("B", 3.0, 3.4)):
        assert unquoted(pins[pin]["direction"]) == "input"
        assert float(pins[pin]["rise_capacitance"]) == pytest.approx(rise)
        assert float(pins[pin]["fall_capacitance"]) == pytest.approx(fall)
    assert unquoted(pins["Y"]["function"]) == "!(A+B)"
    assert float(pins["Y"]["max_capacitance"]) == pytest.approx(80.0)


def test_timing_group_for_each_related_pin_with_its_own_index():
    _, pins = cell_of(written(NOR))
    timings = {unquoted(group["related_pin"]): group for group in pins["Y"].get_groups("timing")}
    assert set(timings) == {"A", "B"}
    for pin, first, slew, load in (("A", 100.0, 100.0, 16.0), ("B", 300.0, 300.0, 80.0)):
        group = timings[pin]
        assert unquoted(group["timing_sense"]) == "negative_unate"
        assert group["when"] is None
        rise = group.get_group("cell_rise")
        assert rise.get_array("index_1")[0][0] == pytest.approx(slew)
        assert rise.get_array("index_2")[0][4] == pytest.approx(load)
        assert rise.get_array("values")[0][0] == pytest.approx(first)
        assert group.get_group("cell_fall").get_array("values")[0][0] == pytest.approx(first + 100.0)
    powers = {unquoted(group["related_pin"]) for group in pins["Y"].get_groups("internal_power")}
    assert powers == {"A", "B"}


def test_leakage_power_for_each_state_with_its_when():
    cell, _ = cell_of(written(NOR))
    found = {unquoted(group["when"]): float(group["value"]) for group in cell.get_groups("leakage_power")}
    assert found == {"!A&!B": pytest.approx(40.0), "!A&B": pytest.approx(30.0), "A&!B": pytest.approx(20.0),
                     "A&B": pytest.approx(10.0)}
    assert float(cell["cell_leakage_power"]) == pytest.approx(25.0)


def test_arcs_with_when_and_both_senses():
    _, pins = cell_of(written(XOR))
    found = {(unquoted(group["related_pin"]), unquoted(group["when"])): group for group in pins["Y"].get_groups("timing")}
    assert set(found) == {("A", "(!B)"), ("A", "(B)"), ("B", "(!A)"), ("B", "(A)")}
    assert unquoted(found["A", "(!B)"]["timing_sense"]) == "positive_unate"
    assert unquoted(found["A", "(B)"]["timing_sense"]) == "negative_unate"
    assert unquoted(found["A", "(B)"]["sdf_cond"]) == "(B)"
    assert found["B", "(A)"].get_group("cell_fall").get_array("values")[0][0] == pytest.approx(80.0)
    whens = {(unquoted(group["related_pin"]), unquoted(group["when"])) for group in pins["Y"].get_groups("internal_power")}
    assert whens == set(found)


def broken(change):
    result = copy.deepcopy(NOR)
    change(result)
    return result


@pytest.mark.parametrize("result,message", [
    (broken(lambda result: result["leakage"].pop(1)), "input state !A&B falls under 0 leakage states"),
    (broken(lambda result: result["leakage"].append({"when": "B", "watts": 1e-12})),
     "input state !A&B falls under 2 leakage states"),
    (broken(lambda result: result["leakage"][0].update(when="!A&!C")), "names a pin that is no input"),
    (broken(lambda result: result["leakage"][0].update(when="!A&")), "no readable when"),
    (broken(lambda result: result["arcs"].pop()), "has arcs from A, not from A B"),
    (broken(lambda result: result["arcs"].pop(0)), "has arcs from B, not from A B"),
    (broken(lambda result: result["inputs"].pop("B")), "names a pin that is no input"),
    (broken(lambda result: result["slews"].pop("B")), "the arc from B has no input pin or no index"),
    (broken(lambda result: result["arcs"][1]["cell_fall"].pop()), "table cell_fall of B is not 5 by 5"),
])
def test_two_input_results_that_must_fail(result, message):
    with pytest.raises(liberty.LibertyError, match=message):
        written(result)


# Verilog

def test_verilog_paths_for_each_input():
    text = verilog.module(parse_liberty(written(NOR)), "nor_probe", "probe.lib")
    assert f"module nor_probe (Y, A, B" in text
    assert "assign Y = ~(A | B);" in text
    assert "(A -=> Y) = (112.0000, 212.0000);" in text
    assert "(B -=> Y) = (312.0000, 412.0000);" in text


def test_verilog_paths_with_conditions():
    text = verilog.module(parse_liberty(written(XOR)), "xor_probe", "probe.lib")
    assert "assign Y = (A ^ B);" in text
    assert "if (~B) (A +=> Y) = (22.0000, 32.0000);" in text
    assert "if (B) (A -=> Y) = (42.0000, 52.0000);" in text
    assert "if (A) (B -=> Y) = (82.0000, 92.0000);" in text


def icarus(folder, cell, result, steps):
    """The output edges of the cell's model in Icarus, as (time in ns, level), while the bench sets A and B in
    turn, 1000 ns apart."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    (folder / f"{cell}.v").write_text(verilog.module(parse_liberty(written(result)), cell, "probe.lib"))
    changes = "\n".join(f"    #1000 {pin.lower()} = 1'b{value};" for pin, value in steps)
    (folder / "bench.v").write_text(
        "`timescale 1ns / 1ps\nmodule bench;\n  reg a = 1'b0, b = 1'b0;\n  wire y;\n"
        f"  {cell} dut (.Y(y), .A(a), .B(b));\n  initial begin\n{changes}\n    #1000 $finish;\n  end\n"
        "  always @(y) $display(\"edge %0.3f %b\", $realtime, y);\nendmodule\n")
    subprocess.run(["iverilog", "-gspecify", "-o", "bench.vvp", "bench.v", f"{cell}.v"], cwd=folder, check=True)
    output = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True, check=True).stdout
    return [(float(line.split()[1]), line.split()[2]) for line in output.splitlines() if line.startswith("edge")][1:]


def test_nor_delays_show_in_icarus_per_input(tmp_path):
    edges = icarus(tmp_path, "nor_probe", NOR, [("A", 1), ("A", 0), ("B", 1), ("B", 0)])
    assert edges == [(1212.0, "0"), (2112.0, "1"), (3412.0, "0"), (4312.0, "1")]


def test_xor_delays_show_in_icarus_per_state(tmp_path):
    edges = icarus(tmp_path, "xor_probe", XOR, [("A", 1), ("A", 0), ("B", 1), ("A", 1), ("A", 0)])
    assert edges == [(1022.0, "1"), (2032.0, "0"), (3062.0, "1"), (4052.0, "0"), (5042.0, "1")]
