"""Tests of each input's current at 85 C, its fanout_load and the netlist of a cell before layout."""

import json
import math
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from zuni import fanout, junction, liberty, schematic
from zuni.pincap import read_subckt
from zuni.spice import SpiceError
from zuni.verilog import text

from built import BUILD, built

ROOT = Path(__file__).resolve().parents[1]
FANOUT = BUILD / "fanout"
EXTRACTED = BUILD / "zuni_extracted"
CELLS = ("inv_dtp_1", "inv_scdtp_1", "buf_scdtp_2", "nor2_ncbdtp_1")
DT_PINS = {("inv_dtp_1", "A"), ("nor2_ncbdtp_1", "A"), ("nor2_ncbdtp_1", "B")}
CORNERS = ("tt_027C_0v40", "ss_n40C_0v40")
REFERENCE = 7e-9

PFET = "sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1176 ps=1.4 ad=0.1176 pd=1.4"
NFET = "sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1176 ps=1.4 ad=0.1176 pd=1.4"
NOR = f"""* NCB NOR2 and a gate-only inverter
.subckt nor_probe A B VGND VPWR Y
X0 mid A VPWR A {PFET}
X1 Y B mid WB {PFET}
X2 WB mid B VGND {NFET}
X3 Y A VGND VGND {NFET}
X4 Y B VGND VGND {NFET}
.ends nor_probe
.subckt gate_probe A VGND VPWR Y
X0 Y A VPWR VPWR {PFET}
X1 Y A VGND VGND {NFET}
.ends gate_probe
"""


def netlist(folder, body=NOR):
    path = folder / "cells.spice"
    path.write_text(body)
    return path


# fanout_load

@pytest.mark.parametrize("ratio,load", [(1.0, 1), (1.0001, 2), (2.0, 2), (2.0001, 3), (0.5, 1)])
def test_ratio_rounds_up(ratio, load):
    found, draws, count = fanout.fanout_load(ratio * REFERENCE, REFERENCE)
    assert found == pytest.approx(ratio) and draws and count == load


@pytest.mark.parametrize("ratio,draws", [(0.0, False), (-0.5, False), (0.0099, False), (0.0101, True)])
def test_pin_that_draws_none_counts_one(ratio, draws):
    _, found, count = fanout.fanout_load(ratio * REFERENCE, REFERENCE)
    assert found is draws and count == 1


@pytest.mark.parametrize("current,reference,message", [
    (None, REFERENCE, "pin's current is None"),
    ("7e-9", REFERENCE, "pin's current is '7e-9'"),
    (True, REFERENCE, "pin's current is True"),
    (math.nan, REFERENCE, "pin's current is nan"),
    (REFERENCE, math.inf, "reference current is inf"),
    (REFERENCE, 0.0, "reference current is 0 A"),
    (REFERENCE, -REFERENCE, "reference current is -7e-09 A"),
])
def test_missing_or_garbled_current(current, reference, message):
    with pytest.raises(SpiceError, match=message):
        fanout.fanout_load(current, reference)


def test_worst_state_in_both_orders():
    low = {"levels": {"B": 0.0}, "ngspice_a": 7.0e-9}
    high = {"levels": {"B": 0.4}, "ngspice_a": 7.1e-9}
    assert fanout.worst_state([low, high]) is high
    assert fanout.worst_state([high, low]) is high
    assert fanout.worst_state([dict(low), low]) is not low
    with pytest.raises(SpiceError, match="no input state"):
        fanout.worst_state([])
    with pytest.raises(SpiceError, match="is None, no current"):
        fanout.worst_state([low, {"levels": {}, "ngspice_a": None}])


# side inputs

def test_side_input_held_where_the_input_switches(tmp_path):
    subckt = read_subckt(netlist(tmp_path), "nor_probe")
    assert fanout.sensitising_holds("!(A+B)", subckt, "A", {}, 0.4) == {"B": 0.0}
    assert fanout.sensitising_holds("!(A&B)", subckt, "A", {}, 0.4) == {"B": 0.4}
    assert fanout.sensitising_holds("!(A+B)", subckt, "A", {"B": 0.1}, 0.4) == {"B": 0.1}
    with pytest.raises(SpiceError, match="2 states of B let A switch"):
        fanout.sensitising_holds("A^B", subckt, "A", {}, 0.4)
    with pytest.raises(SpiceError, match="B does not depend on A"):
        fanout.sensitising_holds("B", subckt, "A", {}, 0.4)
    cell, _ = fanout.describe_driver(netlist(tmp_path), "nor_probe", "A", "Y", {}, "!(A+B)")
    assert cell.held == {"B": 0.0} and fanout.low_drive("!(A+B)", cell, 0.4) == 0.4


# devices and states

def test_ncb_well_is_reached_through_its_switch(tmp_path):
    subckt = read_subckt(netlist(tmp_path), "nor_probe")
    assert junction.wells_reached(subckt, "A") == {"a"}
    assert junction.wells_reached(subckt, "B") == {"b", "wb"}
    assert [device.name for device in junction.devices_reached(subckt, "A")] == ["X0"]
    assert [device.name for device in junction.devices_reached(subckt, "B")] == ["X1"]
    assert junction.devices_reached(read_subckt(netlist(tmp_path), "gate_probe"), "A") == []


def test_every_state_of_the_other_inputs(tmp_path):
    path = netlist(tmp_path)
    subckt = read_subckt(path, "nor_probe")
    devices = {pin: junction.devices_reached(subckt, pin) for pin in ("A", "B")}
    driver, _ = fanout.describe(path, "nor_probe", "A", "Y", {"B": 0.0})
    load = fanout.load_of(driver, subckt, path, ("gate_probe", "A"), path)
    states = fanout.pin_states(subckt, {"Y": "!(A+B)"}, devices, load)
    assert [(state.pin, state.levels, state.instance, state.outputs, state.nets) for state in states] == [
        ("A", {"B": 0.0}, "pin0", {"Y": 0.4}, ("mid",)),
        ("A", {"B": 0.4}, "pin1", {"Y": 0.0}, ("mid",)),
        ("B", {"A": 0.0}, "pin2", {"Y": 0.4}, ("mid", "wb")),
        ("B", {"A": 0.4}, "pin3", {"Y": 0.0}, ("mid", "wb")),
    ]
    lines = fanout.pin_lines(subckt, states)
    assert "vpin2 pin2 0 0" in lines and "xpin2 0 pin2 0 supply pin2_Y nor_probe" in lines
    assert "xpin1 pin1 supply 0 supply pin1_Y nor_probe" in lines
    assert "let net_pin3_1 = v(xpin3.wb)" in fanout.pin_vectors(states)


def test_own_probe_is_shared(tmp_path):
    path = ROOT / "build" / "zuni_extracted" / "inv_dtp_1.spice"
    driver, subckt = fanout.describe(built(path), "inv_dtp_1", "A", "Y")
    load = fanout.load_of(driver, subckt, path)
    states = fanout.pin_states(subckt, {"Y": "!A"}, {"A": junction.devices_reached(subckt, "A")}, load)
    assert [state.instance for state in states] == ["probe"]
    assert fanout.pin_lines(subckt, states) == []


def test_garbled_pin_vector(tmp_path):
    subckt = read_subckt(netlist(tmp_path), "nor_probe")
    state = fanout.PinState("B", {"A": 0.0}, "pin0", {"Y": 0.4}, ("mid", "wb"))
    log = "\n".join(f"level_{k} = 1e-3" for k in range(4)) + "\ninput_27 = 1e-10\ninput_85 = 7e-9\n"
    good = log + "pin_pin0 = 7.2e-09\nnet_pin0_0 = 0.3977\nnet_pin0_1 = 0.0269\n"
    run = fanout.read_run(good, "tt", 2, [27, 85], [], [state])
    assert run.pins == {"pin0": 7.2e-9} and run.nets == {("pin0", "mid"): 0.3977, ("pin0", "wb"): 0.0269}
    with pytest.raises(SpiceError, match="no pin_pin0"):
        fanout.read_run(log, "tt", 2, [27, 85], [], [state])
    with pytest.raises(SpiceError, match="pin_pin0 = 7.2e-0x"):
        fanout.read_run(good.replace("7.2e-09", "7.2e-0x"), "tt", 2, [27, 85], [], [state])
    with pytest.raises(SpiceError, match="no net_pin0_1"):
        fanout.read_run(good.replace("net_pin0_1", "net_pin0_9"), "tt", 2, [27, 85], [], [state])
    with pytest.raises(SpiceError, match="read at 85 C"):
        fanout.read_run(good, "tt", 2, [27], [], [state])
    assert fanout.pin_hand_current(subckt, state, [], [], run.nets, 85) == 0.0


# netlist before layout

def test_schematic_fingers():
    cards = schematic.fingers("MMPA mid A VPWR A sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=2")
    assert cards == ["XMPA_0 mid A VPWR A sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
                     "XMPA_1 mid A VPWR A sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"]


@pytest.mark.parametrize("card,message", [
    ("MMP Y A VPWR A sky130_fd_pr__pfet_01v8 L=0.15", "has no w"),
    ("MMP Y A VPWR A sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1.5", "nf must be a whole count"),
    ("MMP Y A VPWR A other_pfet W=0.42 L=0.15", "no kit transistor card"),
    ("MMP Y A VPWR sky130_fd_pr__pfet_01v8 W=0.42", "no kit transistor card"),
    ("MMP Y A VPWR A sky130_fd_pr__pfet_01v8 W=wide L=0.15", "'wide' is no number"),
])
def test_schematic_garbled_card(card, message):
    with pytest.raises(SpiceError, match=message):
        schematic.fingers(card)


def test_schematic_netlist(tmp_path):
    cdl = "* generated\n\n.SUBCKT inv A VGND VPWR Y\nMMP Y A VPWR A sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1\n.ENDS\n"
    converted = schematic.convert(cdl, "inv.cdl").splitlines()
    assert converted[0] == "* generated by zuni.schematic from inv.cdl"
    assert converted[1:] == [".SUBCKT inv A VGND VPWR Y",
                             "XMP_0 Y A VPWR A sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
                             ".ENDS"]
    with pytest.raises(SpiceError, match="neither a transistor"):
        schematic.convert(cdl.replace(".ENDS", "R1 A Y 1k\n.ENDS"), "inv.cdl")
    assert schematic.main([str(tmp_path / "none.cdl"), "-o", str(tmp_path / "none.spice")]) == 1


# Liberty

def fanout_json(folder, pins=None, reference=REFERENCE, cell="probe", counted=("inv_dtp_1", "A")):
    pins = {"A": {"current_a": 1.5 * REFERENCE}} if pins is None else pins
    data = {"cell": cell, "reference": {"cell": counted[0], "pin": counted[1]},
            "corners": {"tt_027C_0v40": {"reference_a": reference, "pins": pins}}}
    (folder / "fanout").mkdir(exist_ok=True)
    (folder / "fanout" / "probe.json").write_text(data if isinstance(data, str) else json.dumps(data))
    return folder


PROBE = {"cell": "probe", "inputs": {"A": {}, "B": {}}}


def test_liberty_reads_each_input(tmp_path):
    fanout_json(tmp_path, {"A": {"current_a": 2.0001 * REFERENCE}, "B": {"current_a": 0.0}})
    assert liberty.fanout_loads(tmp_path, "probe", PROBE, "tt_027C_0v40") == {"A": 3, "B": 1}
    assert liberty.fanout_loads(tmp_path / "none", "probe", {"inputs": {}}, "tt_027C_0v40") == {}


@pytest.mark.parametrize("change,message", [
    (dict(pins={"A": {"current_a": REFERENCE}}), r"no current of probe/B .*KeyError\('B'\)"),
    (dict(pins={"A": {"current_a": REFERENCE}, "B": {"current": REFERENCE}}), "no current of probe/B"),
    (dict(pins={"A": {"current_a": REFERENCE}, "B": {"current_a": "nan"}}), "pin's current is 'nan'"),
    (dict(reference=None), "reference current is None"),
    (dict(cell="other"), "input currents of other, not of probe"),
    (dict(counted=("inv_scdtp_1", "A")), "inv_scdtp_1 A loads, not in inv_dtp_1 A loads"),
])
def test_liberty_garbled_currents(tmp_path, change, message):
    fanout_json(tmp_path, **change)
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.fanout_loads(tmp_path, "probe", PROBE, "tt_027C_0v40")


def test_liberty_missing_currents(tmp_path):
    with pytest.raises(liberty.LibertyError, match="probe has inputs, and .*probe.json gives no input currents"):
        liberty.fanout_loads(tmp_path, "probe", PROBE, "tt_027C_0v40")
    fanout_json(tmp_path)
    with pytest.raises(liberty.LibertyError, match="no input currents for ss_n40C_0v40"):
        liberty.fanout_loads(tmp_path, "probe", PROBE, "ss_n40C_0v40")
    (tmp_path / "fanout" / "probe.json").write_text('{"cell": "probe", "corners": {')
    with pytest.raises(liberty.LibertyError, match="no input currents for tt_027C_0v40"):
        liberty.fanout_loads(tmp_path, "probe", PROBE, "tt_027C_0v40")


# figures that make has simulated

def pins_of(cell, corner):
    data = json.loads(built(FANOUT / f"{cell}.json", EXTRACTED / f"{cell}.spice").read_text())
    return data["corners"][corner]["pins"], data["corners"][corner]["reference_a"]


@pytest.mark.parametrize("cell", CELLS)
def test_each_input_against_the_diode_equation(cell):
    """Once, at TT 85 C: a DT input within the hand check's tolerance, and an input that reaches no well at zero."""
    pins, reference = pins_of(cell, "tt_027C_0v40")
    for pin, figures in pins.items():
        measured, hand = figures["current_a"], figures["hand_a"]
        print(f"{cell} {pin} low at TT 85 C: ngspice {measured:.5e} A, hand {hand:.5e} A, "
              f"{figures['ratio']:.4g} of inv_dtp_1 A")
        if (cell, pin) in DT_PINS:
            assert figures["draws"] and measured / hand - 1 == pytest.approx(0, abs=fanout.HAND_CHECK_TOLERANCE)
        else:
            assert not figures["draws"] and hand == 0 and abs(measured) < fanout.NONE_FRACTION * reference


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_carries_each_fanout_load(corner):
    path = built(BUILD / "lib" / f"zuni_wells__{corner}.lib", *(FANOUT / f"{cell}.json" for cell in CELLS))
    library = parse_liberty(path.read_text())
    for group in library.get_groups("cell"):
        cell = text(group.args[0])
        pins, _ = pins_of(cell, corner)
        inputs = [pin for pin in group.get_groups("pin") if text(pin["direction"]) == "input"]
        assert inputs
        for pin in inputs:
            name = text(pin.args[0])
            assert int(text(pin["fanout_load"])) == pins[name]["fanout_load"]
            if (cell, name) == fanout.REFERENCE:
                assert pins[name]["ratio"] == 1 and pins[name]["fanout_load"] == 1
