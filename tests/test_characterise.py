import json
import math
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from zuni import characterise, liberty, verilog
from zuni.characterise import CharacterisationError, Unfinished
from zuni.spice import Session, SpiceError, model_library, read_values, run_batch

from built import BUILD, built

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
LIMITS = ROOT / "signoff" / "zuni.limits.toml"
INV_DTP_1 = ROOT / "build" / "zuni_extracted" / "inv_dtp_1.spice"

# switch_inverter.spice
R_UP, R_DOWN = 10e6, 4e6
C_OUT, C_IN = 10e-15, 2e-15
R_OFF = 1e15

# tail_inverter.spice: the switch inverter with t recharged from VPWR through Rtail once A falls
C_TAIL = 20e-15
TAIL_LOAD = 10e-15

# switch_nor2.spice: each input's pull-up, pull-down and pin capacitance, and each switch's off resistance
NOR_UP = {"A": 6e6, "B": 9e6}
NOR_DOWN = {"A": 4e6, "B": 7e6}
NOR_IN = {"A": 2e-15, "B": 3e-15}
NOR_OFF_UP = {"A": 1e15, "B": 2e15}
NOR_OFF_DOWN = {"A": 3e15, "B": 4e15}


def corner(name):
    return next(item for item in characterise.read_corners(LIMITS) if item.name == name)


def characterised(label, corner_name, netlist=INV_DTP_1):
    """A result that make's characteriser wrote, no older than the netlist it ran on."""
    return json.loads(built(BUILD / "char" / corner_name / f"{label}.json", netlist).read_text())


@pytest.fixture(scope="module")
def switch_inverter(tmp_path_factory):
    cell = characterise.make_cell("switch_inverter", CASES / "switch_inverter.spice", {"Y": "!A"})
    tt = corner("tt_027C_0v40")
    folder = tmp_path_factory.mktemp("switch_inverter")
    return characterise.characterise_pin(cell, tt, "A", folder, True), tt


# against hand calculations

def test_delays_are_ln2_rc_on_each_edge(switch_inverter):
    result, _ = switch_inverter
    arc = result["arcs"][0]
    assert arc["sense"] == "negative_unate"
    for row, _ in enumerate(result["slews"]):
        for column, load in enumerate(result["loads"]):
            rise = math.log(2) * R_UP * (C_OUT + load)
            fall = math.log(2) * R_DOWN * (C_OUT + load)
            assert arc["cell_rise"][row][column] == pytest.approx(rise, rel=0.02, abs=0)
            assert arc["cell_fall"][row][column] == pytest.approx(fall, rel=0.02, abs=0)


def test_output_slew_is_ln4_rc(switch_inverter):
    result, _ = switch_inverter
    arc = result["arcs"][0]
    load = result["loads"][2]
    assert arc["rise_transition"][2][2] == pytest.approx(math.log(4) * R_UP * (C_OUT + load), rel=0.02, abs=0)
    assert arc["fall_transition"][2][2] == pytest.approx(math.log(4) * R_DOWN * (C_OUT + load), rel=0.02, abs=0)


def test_energy_is_cv2_on_the_rise_only(switch_inverter):
    result, tt = switch_inverter
    arc = result["arcs"][0]
    switched = C_OUT * tt.vdd ** 2
    for row, _ in enumerate(result["slews"]):
        for column, _ in enumerate(result["loads"]):
            assert arc["rise_power"][row][column] == pytest.approx(switched, rel=0.05, abs=0)
            assert abs(arc["fall_power"][row][column]) < 0.05 * switched


def test_pin_capacitance_and_leakage(switch_inverter):
    result, tt = switch_inverter
    assert result["capacitance"]["rise"] == pytest.approx(C_IN, rel=0.01, abs=0)
    assert result["capacitance"]["fall"] == pytest.approx(C_IN, rel=0.01, abs=0)
    assert [state["when"] for state in result["leakage"]] == ["!A", "A"]
    for state in result["leakage"]:
        assert state["watts"] == pytest.approx(tt.vdd ** 2 / R_OFF, rel=0.01, abs=0)


def test_table_ranges_follow_fo1_and_fo8(switch_inverter):
    result, _ = switch_inverter
    survey = result["survey"]
    assert result["loads"][0] == pytest.approx(0.5 * C_IN, rel=1e-3, abs=0)
    assert result["loads"][-1] == pytest.approx(1.5 * 8 * C_IN, rel=1e-3, abs=0)
    assert result["slews"][-1] == pytest.approx(1.5 * survey["fo8"]["slew"], rel=1e-3, abs=0)
    assert result["slews"] == sorted(result["slews"]) and result["loads"] == sorted(result["loads"])


# two inputs

def parallel(*resistances):
    return 1 / sum(1 / value for value in resistances)


def nor_leakage(vdd, a, b):
    """VDD^2 over the switch NOR's resistance from VPWR to VGND in one input state."""
    up = sum(NOR_OFF_UP[pin] if high else NOR_UP[pin] for pin, high in (("A", a), ("B", b)))
    down = parallel(*(NOR_DOWN[pin] if high else NOR_OFF_DOWN[pin] for pin, high in (("A", a), ("B", b))))
    return vdd ** 2 / (up + down)


@pytest.fixture(scope="module")
def switch_nor2(tmp_path_factory):
    cell = characterise.make_cell("switch_nor2", CASES / "switch_nor2.spice", {"Y": "!(A+B)"})
    tt = corner("tt_027C_0v40")
    with ThreadPoolExecutor(2) as pool:
        merged = characterise.characterise_cell(cell, [tt], tmp_path_factory.mktemp("switch_nor2"), pool)
    return merged[tt.name], tt


def nor_arc(result, pin):
    arcs = [arc for arc in result["arcs"] if arc["related"] == pin]
    assert len(arcs) == 1, f"{len(arcs)} arcs of {pin}"
    return arcs[0]


@pytest.mark.parametrize("pin", ["A", "B"])
def test_nor_delays_are_ln2_rc_per_input_and_edge(switch_nor2, pin):
    result, _ = switch_nor2
    arc = nor_arc(result, pin)
    for row, _ in enumerate(result["slews"][pin]):
        for column, load in enumerate(result["loads"][pin]):
            rise = math.log(2) * (NOR_UP["A"] + NOR_UP["B"]) * (C_OUT + load)
            fall = math.log(2) * NOR_DOWN[pin] * (C_OUT + load)
            assert arc["cell_rise"][row][column] == pytest.approx(rise, rel=0.02, abs=0)
            assert arc["cell_fall"][row][column] == pytest.approx(fall, rel=0.02, abs=0)
    load = result["loads"][pin][2]
    assert arc["fall_transition"][2][2] == pytest.approx(math.log(4) * NOR_DOWN[pin] * (C_OUT + load), rel=0.02, abs=0)


@pytest.mark.parametrize("pin", ["A", "B"])
def test_nor_energy_is_cv2_on_the_rise_only(switch_nor2, pin):
    result, tt = switch_nor2
    arc = nor_arc(result, pin)
    switched = C_OUT * tt.vdd ** 2
    for row, _ in enumerate(result["slews"][pin]):
        for column, _ in enumerate(result["loads"][pin]):
            assert arc["rise_power"][row][column] == pytest.approx(switched, rel=0.05, abs=0)
            assert abs(arc["fall_power"][row][column]) < 0.05 * switched


def test_nor_pin_capacitance_of_each_input(switch_nor2):
    result, _ = switch_nor2
    assert set(result["inputs"]) == {"A", "B"}
    for pin, capacitance in result["inputs"].items():
        assert capacitance["rise"] == pytest.approx(NOR_IN[pin], rel=0.01, abs=0)
        assert capacitance["fall"] == pytest.approx(NOR_IN[pin], rel=0.01, abs=0)
    for pin in ("A", "B"):
        assert result["loads"][pin][0] == pytest.approx(0.5 * NOR_IN[pin], rel=1e-3, abs=0)


def test_nor_leakage_in_all_four_input_states(switch_nor2):
    result, tt = switch_nor2
    assert [state["when"] for state in result["leakage"]] == ["!A&!B", "!A&B", "A&!B", "A&B"]
    for state, (a, b) in zip(result["leakage"], [(0, 0), (0, 1), (1, 0), (1, 1)]):
        assert state["watts"] == pytest.approx(nor_leakage(tt.vdd, a, b), rel=0.01, abs=0)
    # the states with one input high differ twofold, so an exchanged input shows
    assert nor_leakage(tt.vdd, 1, 0) == pytest.approx(2 * nor_leakage(tt.vdd, 0, 1), rel=0.01)


def test_nor_arcs_have_their_sense_and_side_state(switch_nor2):
    result, _ = switch_nor2
    assert sorted(arc["related"] for arc in result["arcs"]) == ["A", "B"]
    for pin, side in (("A", "!B"), ("B", "!A")):
        arc = nor_arc(result, pin)
        assert arc["sense"] == "negative_unate" and arc["output"] == "Y"
        assert arc["states"] == [side] and arc["when"] is None


def test_nor_liberty_and_verilog_read_back(switch_nor2):
    result, tt = switch_nor2
    text = liberty.library(tt, {"switch_nor2": result}, {"switch_nor2": 10.0}, {}, "the switch NOR2")
    cell = parse_liberty(text).get_groups("cell")[0]
    pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}
    for pin in ("A", "B"):
        assert float(pins[pin]["capacitance"]) == pytest.approx(NOR_IN[pin] * 1e15, rel=0.01)
    timings = {str(group["related_pin"]).strip('"'): group for group in pins["Y"].get_groups("timing")}
    for pin in ("A", "B"):
        fall = timings[pin].get_group("cell_fall").get_array("values")[2][2] * 1e-9
        assert fall == pytest.approx(math.log(2) * NOR_DOWN[pin] * (C_OUT + result["loads"][pin][2]), rel=0.02)
    leakage = {str(group["when"]).strip('"'): float(group["value"]) * 1e-12 for group in cell.get_groups("leakage_power")}
    assert leakage["A&!B"] == pytest.approx(nor_leakage(tt.vdd, 1, 0), rel=0.01)
    assert leakage["!A&B"] == pytest.approx(nor_leakage(tt.vdd, 0, 1), rel=0.01)
    model = verilog.module(parse_liberty(text), "switch_nor2", "switch_nor2.lib")
    assert "assign Y = ~(A | B);" in model
    assert model.count("-=> Y)") == 2


def test_nor_input_that_switches_nothing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "WINDOW_TRIES", 2)
    cell = characterise.make_cell("loose_nor2", CASES / "loose_nor2.spice", {"Y": "!(A+B)"})
    tt = corner("tt_027C_0v40")
    with ThreadPoolExecutor(2) as pool:
        with pytest.raises(Unfinished, match="loose_nor2 Y is at"):
            characterise.characterise_cell(cell, [tt], tmp_path, pool)


def test_nor_function_or_ports_that_do_not_match_fail():
    netlist = CASES / "switch_nor2.spice"
    with pytest.raises(CharacterisationError, match="names C, no input"):
        characterise.make_cell("switch_nor2", netlist, {"Y": "!(A+C)"})
    with pytest.raises(CharacterisationError, match="ends too early"):
        characterise.make_cell("switch_nor2", netlist, {"Y": "!(A+"})
    with pytest.raises(CharacterisationError, match="names B, no input"):
        characterise.make_cell("nor2_without_b", CASES / "loose_nor2.spice", {"Y": "!(A+B)"})


def test_side_sources_in_lower_case():
    cell = characterise.make_cell("switch_nor2", CASES / "switch_nor2.spice", {"Y": "!(A+B)"})
    text = characterise.deck(cell, corner("tt_027C_0v40"), "A")
    assert "vside_b side_b 0 dc 0" in text
    assert "xcell in side_b 0 vdd out_Y switch_nor2" in text
    assert characterise.side_source("B") == "vside_b"


# energy windows

def tail_edges(folder, name):
    """Both edges of a tail inverter through settled_edge, or the error that stopped them."""
    cell = characterise.make_cell(name, CASES / "tail_inverter.spice", {"Y": "!A"})
    tt = corner("tt_027C_0v40")
    span = (math.log(2) + math.log(4)) * R_UP * (C_OUT + TAIL_LOAD)
    try:
        with characterise.Run(folder / name, characterise.deck(cell, tt, "A")) as spice:
            return [characterise.settled_edge(spice, cell, tt, "Y", rises, not rises, 50e-9, TAIL_LOAD, span)
                    for rises in (False, True)]
    except CharacterisationError as error:
        return error


@pytest.fixture(scope="module")
def tails(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tails")
    with ThreadPoolExecutor(2) as pool:
        return dict(zip(("tail_fast", "tail_slow"), pool.map(lambda name: tail_edges(folder, name),
                                                              ("tail_fast", "tail_slow"))))


def test_energy_takes_in_a_supply_tail_that_settles(tails):
    rise, fall = tails["tail_fast"]
    switched = (C_OUT + C_TAIL) * 0.4 ** 2
    assert rise["energy"] == pytest.approx(switched, rel=0.02, abs=0)
    assert abs(fall["energy"]) < 0.05 * switched


def test_supply_tail_past_the_longest_window_fails(tails):
    error = tails["tail_slow"]
    assert isinstance(error, CharacterisationError)
    assert "supply still gives" in str(error)


def test_kit_edge_keeps_its_timing_where_the_supply_never_settles(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "KIT_DOUBLINGS", 0)
    cell = characterise.make_cell("tail_slow", CASES / "tail_inverter.spice", {"Y": "!A"})
    tt = corner("tt_027C_0v40")
    span = (math.log(2) + math.log(4)) * R_UP * (C_OUT + TAIL_LOAD)
    with characterise.Run(tmp_path, characterise.deck(cell, tt, "A")) as spice:
        spice.step = "grid"
        rise = characterise.settled_edge(spice, cell, tt, "Y", False, True, 50e-9, TAIL_LOAD, span, kit=True)
        assert spice.unsettled == ["grid"]
        assert not characterise.supply_settled(rise, TAIL_LOAD, tt.vdd)
        assert rise["delay"] == pytest.approx(math.log(2) * R_UP * (C_OUT + TAIL_LOAD), rel=0.02, abs=0)


def test_unsettled_kit_supply_is_not_resolved(monkeypatch, tmp_path):
    tt = corner("tt_027C_0v40")
    cell = characterise.make_cell("switch_nor2", CASES / "switch_nor2.spice", {"Y": "!(A+B)"})
    steady = [{"when": "!A", "dc_a": -1e-14, "transient_a": -1e-14}]
    unsettled = {"A": [], "B": ["FO1 and FO8"]}

    def measured(cell, at, pin, folder, with_leakage, grid=None, kit=False):
        return {"cell": cell.name, "corner": at.name, "pin": pin, "capacitance": {"rise": 1e-15, "fall": 1e-15},
                "slews": [1e-7], "loads": [1e-15], "arcs": [], "survey": {}, "transient_op": [],
                "supply_unsettled": unsettled[pin], "steady_supply": steady, "seconds": 1.0}

    monkeypatch.setattr(characterise, "characterise_pin", measured)
    with ThreadPoolExecutor(2) as pool:
        merged = characterise.characterise_cell(cell, [tt], tmp_path, pool, kit=True)[tt.name]
        assert merged["supply_unsettled"] == ["FO1 and FO8"] and merged["supply_resolved"] is False
        unsettled["B"] = []
        merged = characterise.characterise_cell(cell, [tt], tmp_path, pool, kit=True)[tt.name]
        assert merged["supply_unsettled"] == [] and merged["supply_resolved"] is True


@pytest.mark.parametrize("rise,fall", [(-1e-15, 3e-15), (3e-15, -1e-15), (0.0, 2e-15), (2e-15, 0.0)])
def test_pin_capacitance_of_either_edge_that_is_not_positive_fails(tmp_path, monkeypatch, rise, fall):
    monkeypatch.setattr(characterise, "pin_capacitance",
                        lambda spice, corner, ramp, paired=False: {"rise": rise, "fall": fall})
    cell = characterise.make_cell("switch_inverter", CASES / "switch_inverter.spice", {"Y": "!A"})
    with pytest.raises(CharacterisationError, match="not both positive"):
        characterise.characterise_pin(cell, corner("tt_027C_0v40"), "A", tmp_path, False)


def test_supply_settled_at_its_share_in_either_direction():
    # 0.4 V and 1 fF: the limit is 10% of 0.04 + 0.16 fJ over a 1 us window, an excess of 50 pA
    found = {"energy": -4e-17, "supply_end": -1e-12, "window": 1e-6}
    for sign in (1, -1):
        assert characterise.supply_settled(dict(found, supply_tail=-1e-12 + sign * 49.5e-12), 1e-15, 0.4)
        assert not characterise.supply_settled(dict(found, supply_tail=-1e-12 + sign * 50.5e-12), 1e-15, 0.4)
    assert not characterise.supply_settled(dict(found, supply_tail=math.nan), 1e-15, 0.4)
    with pytest.raises(KeyError):
        characterise.supply_settled(found, 1e-15, 0.4)


def test_supply_resolved_at_five_percent_in_either_order():
    inside = {"when": "!A", "dc_a": -1e-14, "transient_a": -1.049e-14}
    past = {"when": "A", "dc_a": -2e-15, "transient_a": -2.102e-15}
    assert characterise.supply_resolved([inside])
    assert not characterise.supply_resolved([inside, past])
    assert not characterise.supply_resolved([past, inside])
    assert not characterise.supply_resolved([dict(inside, transient_a=math.nan)])
    with pytest.raises(CharacterisationError, match="no steady supply run"):
        characterise.supply_resolved([])


# leakage held in each state

def test_leakage_that_has_not_settled_fails(tmp_path):
    tt = corner("tt_027C_0v40")
    cell = characterise.make_cell("drifting_inverter", CASES / "drifting_inverter.spice", {"Y": "!A"})
    with characterise.Run(tmp_path, characterise.deck(cell, tt, "A")) as spice:
        with pytest.raises(CharacterisationError, match="drifting_inverter with !A: held for 200 s .* has not settled"):
            characterise.leakage(spice, cell, tt, "A")


def test_held_leakage_keeps_the_dc_point_beside_it(switch_inverter):
    result, _ = switch_inverter
    for state in result["leakage"]:
        assert state["watts"] == pytest.approx(state["dc_watts"], rel=0.01, abs=0)


# gmin

def test_ss_leakage_moves_under_5_percent_with_gmin_tenfold_lower(tmp_path):
    ss = corner("ss_n40C_0v40")
    stated = characterised("inv_dtp_1", ss.name)["leakage"]
    cell = characterise.make_cell("inv_dtp_1", INV_DTP_1, {"Y": "!A"})
    with Session(tmp_path, characterise.deck(cell, ss, "A", characterise.GMIN / 10)) as spice:
        lower = characterise.leakage(spice, cell, ss, "A")
    assert [state["when"] for state in stated] == [state["when"] for state in lower]
    for first, second in zip(stated, lower):
        assert second["watts"] == pytest.approx(first["watts"], rel=0.05, abs=0)


# slowest side state

def entry(delay, slew=1.0):
    return {"delay": delay, "slew": slew, "energy": 0.0}


def test_slowest_side_state_in_either_order():
    fast = [[entry(1.0, slew=10.0), entry(5.0)]]
    slow = [[entry(2.0, slew=20.0), entry(4.0)]]
    for tables in ([fast, slow], [slow, fast]):
        chosen = characterise.slowest(tables)
        assert chosen[0][0]["delay"] == 2.0 and chosen[0][0]["slew"] == 20.0
        assert chosen[0][1]["delay"] == 5.0
    with pytest.raises(CharacterisationError):
        characterise.slowest([])


def test_span_estimate_through_fo1_and_fo8_for_each_edge():
    fo1 = {"load": 1.0, "rise": 10.0, "fall": 30.0}
    fo8 = {"load": 8.0, "rise": 24.0, "fall": 30.0}
    assert characterise.span_estimate(fo1, fo8, 4.5, "rise") == pytest.approx(17.0, rel=1e-9, abs=0)
    assert characterise.span_estimate(fo1, fo8, 4.5, "fall") == pytest.approx(30.0, rel=1e-9, abs=0)
    assert characterise.span_estimate(fo1, fo8, 0.0, "rise") == pytest.approx(8.0, rel=1e-9, abs=0)
    assert characterise.span_estimate(fo1, {"load": 8.0, "rise": 1.0}, 100.0, "rise") == pytest.approx(5.0, rel=1e-9, abs=0)


# failures

def test_missing_netlist_fails():
    with pytest.raises(CharacterisationError, match="no such netlist"):
        characterise.make_cell("inv_dtp_1", CASES / "missing.spice", {"Y": "!A"})


def test_netlist_without_ends_fails():
    with pytest.raises(CharacterisationError, match="no .ends"):
        characterise.make_cell("garbled", CASES / "garbled.spice", {"Y": "!A"})


def test_function_naming_no_input_fails():
    with pytest.raises(CharacterisationError, match="no input"):
        characterise.make_cell("switch_inverter", CASES / "switch_inverter.spice", {"Y": "!B"})
    with pytest.raises(CharacterisationError, match="no output port"):
        characterise.make_cell("switch_inverter", CASES / "switch_inverter.spice", {"Z": "!A"})


def test_garbled_log_fails():
    with pytest.raises(SpiceError, match="no zd"):
        read_values("zq = 1e-15\n", ["zd"])
    with pytest.raises(SpiceError, match="zd = nan"):
        read_values("zd = nan\n", ["zd"])
    with pytest.raises(SpiceError, match="zd = 1.2.3"):
        read_values("zd = 1.2.3\n", ["zd"])


def test_failed_ngspice_run_fails(tmp_path):
    with pytest.raises(SpiceError, match="ngspice failed"):
        with Session(tmp_path, "* broken\nxone a b nosuchcell\n.end\n") as spice:
            spice.command("op")


def test_output_that_never_switches_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "WINDOW_TRIES", 2)
    cell = characterise.make_cell("stuck_inverter", CASES / "stuck_inverter.spice", {"Y": "!A"})
    with pytest.raises(Unfinished, match="stuck_inverter Y is at 0.4 V") as error:
        characterise.characterise_pin(cell, corner("tt_027C_0v40"), "A", tmp_path, False)
    assert error.value.window == pytest.approx(characterise.FIRST_WINDOW_S * characterise.WINDOW_GROWTH)
    assert error.value.load == pytest.approx(characterise.FIRST_LOAD_F)


def test_kit_window_keeps_doubling(tmp_path, monkeypatch):
    """The switch inverter needs about 4 R C (600 ns) to settle: past the 10 and 80 ns windows that a library
    cell gets here, and inside the fourth of a kit cell's doublings (1.28 us)."""
    monkeypatch.setattr(characterise, "FIRST_WINDOW_S", 10e-9)
    monkeypatch.setattr(characterise, "WINDOW_TRIES", 2)
    monkeypatch.setattr(characterise, "KIT_DOUBLINGS", 4)
    tt = corner("tt_027C_0v40")
    cell = characterise.make_cell("switch_inverter", CASES / "switch_inverter.spice", {"Y": "!A"})
    with characterise.Run(tmp_path / "library", characterise.deck(cell, tt, "A")) as spice:
        with pytest.raises(Unfinished) as error:
            characterise.first_window(spice, cell, tt, "Y", "negative_unate")
    assert error.value.window == pytest.approx(80e-9)
    with characterise.Run(tmp_path / "kit", characterise.deck(cell, tt, "A")) as spice:
        span, _ = characterise.first_window(spice, cell, tt, "Y", "negative_unate", kit=True)
    rise = math.log(2) * R_UP * (C_OUT + characterise.FIRST_LOAD_F)
    assert span > rise

    monkeypatch.setattr(characterise, "KIT_DOUBLINGS", 2)
    with characterise.Run(tmp_path / "short", characterise.deck(cell, tt, "A")) as spice:
        with pytest.raises(Unfinished) as error:
            characterise.first_window(spice, cell, tt, "Y", "negative_unate", kit=True)
    assert error.value.window == pytest.approx(320e-9)


def test_cell_function_read_from_source(tmp_path):
    assert characterise.cell_functions(ROOT / "cells" / "inv_dtp_1" / "inv_dtp_1.py") == {"Y": "!A"}
    source = tmp_path / "cell.py"
    source.write_text("FUNCTION = 3\n")
    with pytest.raises(CharacterisationError, match="no FUNCTION"):
        characterise.cell_functions(source)
    source.write_text("def broken(:\n")
    with pytest.raises(CharacterisationError):
        characterise.cell_functions(source)


def test_corners_from_the_limits_file(tmp_path):
    names = [item.name for item in characterise.read_corners(LIMITS)]
    assert names == ["tt_027C_0v40", "ss_n40C_0v40"]
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = 1\n")
    with pytest.raises(CharacterisationError):
        characterise.read_corners(garbled)
    partial = tmp_path / "partial.toml"
    partial.write_text('[[corner]]\nname = "tt"\nvdd = 0.4\ntemp = 27\n')
    with pytest.raises(CharacterisationError, match="no 'process'"):
        characterise.read_corners(partial)
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "cells"\n')
    with pytest.raises(CharacterisationError, match="no \\[\\[corner\\]\\]"):
        characterise.read_corners(empty)


# the kit cell's figures, which signoff does not simulate again

KIT = "sky130_fd_sc_hd__inv_1"
BUF = "sky130_fd_sc_hd__buf_2"


def kit_record(kit, grid, corner_name):
    return characterised(characterise.kit_label(kit, grid), corner_name, BUILD / "extracted" / f"{kit}.spice")


def test_kit_leakage_against_a_batch_run(tmp_path):
    result = kit_record(KIT, "inv_dtp_1", "tt_027C_0v40")
    netlist = ROOT / "build" / "extracted" / f"{KIT}.spice"
    for state in result["leakage"]:
        volts = 0.0 if state["when"] == "!A" else 0.4
        deck = "\n".join([f"* {KIT} leakage, {state['when']}", f'.lib "{model_library()}" tt', f'.include "{netlist}"',
                          f".option gmin={characterise.GMIN:g}", ".temp 27", "vdd vdd 0 0.4", f"va a 0 {volts}",
                          f"x1 a 0 0 vdd vdd y {KIT}", ".control", "op",
                          f"let power = -0.4 * i(vdd) - {volts} * i(va)", "print power", ".endc", ".end"])
        power = read_values(run_batch(deck, tmp_path / state["when"].replace("!", "not_")), ["power"])["power"]
        assert state["watts"] == pytest.approx(power, rel=0.02, abs=0)


@pytest.mark.parametrize("kit,grid,output,function", [(KIT, "inv_dtp_1", "Y", "!A"), (BUF, "buf_scdtp_2", "X", "A")])
def test_kit_energy_against_a_longer_window(tmp_path, kit, grid, output, function):
    tt = corner("tt_027C_0v40")
    result = kit_record(kit, grid, tt.name)
    cell = characterise.make_cell(kit, ROOT / "build" / "extracted" / f"{kit}.spice", {output: function})
    arc = result["arcs"][0]
    slew, load = result["slews"]["A"][2], result["loads"]["A"][3]
    found = {}
    with Session(tmp_path, characterise.deck(cell, tt, "A")) as spice:
        for input_rises in (True, False):
            rises = input_rises != function.startswith("!")
            kind = "rise" if rises else "fall"
            found[kind] = characterise.settled_edge(spice, cell, tt, output, input_rises, rises, slew, load,
                                                    4 * (arc[f"cell_{kind}"][2][3] + arc[f"{kind}_transition"][2][3]))
    print(f"{kit}: rise {arc['rise_power'][2][3]:.4g} J in the table, {found['rise']['energy']:.4g} J in 4 times the "
          f"window; fall {arc['fall_power'][2][3]:.4g} J, {found['fall']['energy']:.4g} J")
    assert arc["cell_rise"][2][3] == pytest.approx(found["rise"]["delay"], rel=0.02, abs=0)
    assert arc["rise_power"][2][3] == pytest.approx(found["rise"]["energy"], rel=0.05, abs=0)
    assert arc["rise_power"][2][3] + arc["fall_power"][2][3] == pytest.approx(
        found["rise"]["energy"] + found["fall"]["energy"], rel=0.05, abs=0)


# an input with a standing current: the DC sweep and the paired ramps each remove it

@pytest.mark.parametrize("paired", [False, True])
def test_pin_capacitance_without_the_standing_current(tmp_path, paired):
    tt = corner("tt_027C_0v40")
    cell = characterise.make_cell("leaky_input_inverter", CASES / "leaky_input_inverter.spice", {"Y": "!A"})
    with characterise.Run(tmp_path, characterise.deck(cell, tt, "A")) as spice:
        found = characterise.pin_capacitance(spice, tt, characterise.PIN_RAMP_S, paired=paired)
    # the resistor passes 20 fC over each 10 us ramp, which would read as 50 fF if it were left in
    for edge in ("rise", "fall"):
        assert found[edge] == pytest.approx(C_IN, rel=0.01, abs=0)


# buf_2 at SS -40 C: DC points through the transient op, a supply current that ngspice does not resolve

def test_kit_pin_capacitance_from_paired_ramps_against_a_dc_sweep_through_a_longer_transient_op(tmp_path):
    ss = corner("ss_n40C_0v40")
    result = kit_record(BUF, "buf_scdtp_2", ss.name)
    assert result["finished"] is True and result["transient_op"] == []
    cell = characterise.make_cell(BUF, ROOT / "build" / "extracted" / f"{BUF}.spice", {"X": "A"})
    ramp = max(characterise.PIN_RAMP_S, characterise.PIN_RAMP_SPAN * result["survey"]["A"]["first_span_s"])
    longer = characterise.KIT_TRANSIENT_OP.replace(" 10 0", " 40 0")
    assert longer != characterise.KIT_TRANSIENT_OP
    with characterise.Run(tmp_path, characterise.deck(cell, ss, "A"), longer) as spice:
        spice.step = "pin capacitance"
        found = characterise.pin_capacitance(spice, ss, ramp)
        assert spice.transient_op == ["pin capacitance"]
    for edge in ("rise", "fall"):
        print(f"{BUF} at {ss.name}, {edge}: {result['inputs']['A'][edge]:.5g} F, {found[edge]:.5g} F with 40 s")
        assert result["inputs"]["A"][edge] == pytest.approx(found[edge], rel=0.01, abs=0)


def test_kit_supply_at_ss_is_not_resolved():
    ss = corner("ss_n40C_0v40")
    result = kit_record(BUF, "buf_scdtp_2", ss.name)
    states = result["steady_supply"]["A"]
    assert [state["when"] for state in states] == ["!A", "A"]
    assert result["supply_resolved"] is False
    assert not characterise.supply_resolved(states)
    typical = kit_record(BUF, "buf_scdtp_2", "tt_027C_0v40")
    assert typical["supply_resolved"] is True and characterise.supply_resolved(typical["steady_supply"]["A"])


# kit cells on the grids of library cells

def test_kit_on_two_grids(tmp_path):
    build = tmp_path / "build"
    (build / "extracted").mkdir(parents=True)
    shutil.copy(CASES / "switch_inverter.spice", build / "extracted")
    tt = corner("tt_027C_0v40")
    grids = {"grid_a": ([50e-9, 100e-9], [5e-15, 10e-15]), "grid_b": ([60e-9, 120e-9], [8e-15, 16e-15])}
    (build / "char" / tt.name).mkdir(parents=True)
    for name, (slews, loads) in grids.items():
        grid = {"slews": {"A": slews}, "loads": {"A": loads}}
        (build / "char" / tt.name / f"{name}.json").write_text(json.dumps(grid))
    assert characterise.main(["--build", str(build), "--corner", tt.name, "--kit", "switch_inverter", "Y=!A",
                              "--kit-grid", "grid_a", "--kit-grid", "grid_b"]) == 0
    for name, (slews, loads) in grids.items():
        data = json.loads((build / "char" / tt.name / f"switch_inverter_on_{name}.json").read_text())
        assert data["grid"] == name and data["slews"] == {"A": slews} and data["loads"] == {"A": loads}
        assert (build / "char" / tt.name / f"switch_inverter_on_{name}" / "A" / "deck.sp").is_file()
    assert not (build / "char" / tt.name / "switch_inverter.json").exists()
    assert characterise.kit_label("switch_inverter") == "switch_inverter"


def test_kit_on_a_two_input_grid_takes_each_pin_its_own(tmp_path, capsys):
    build = tmp_path / "build"
    (build / "extracted").mkdir(parents=True)
    shutil.copy(CASES / "switch_nor2.spice", build / "extracted")
    tt = corner("tt_027C_0v40")
    folder = build / "char" / tt.name
    folder.mkdir(parents=True)
    slews = {"A": [50e-9, 100e-9], "B": [70e-9, 140e-9]}
    loads = {"A": [5e-15, 10e-15], "B": [8e-15, 16e-15]}
    (folder / "nor_grid.json").write_text(json.dumps({"slews": slews, "loads": loads}))
    (folder / "half_grid.json").write_text(json.dumps({"slews": {"A": slews["A"]}, "loads": {"A": loads["A"]}}))
    kit = ["--build", str(build), "--corner", tt.name, "--jobs", "2", "--kit", "switch_nor2", "Y=!(A+B)"]
    assert characterise.main(kit + ["--kit-grid", "nor_grid"]) == 0
    data = json.loads((folder / "switch_nor2_on_nor_grid.json").read_text())
    assert data["slews"] == slews and data["loads"] == loads
    for arc in data["arcs"]:
        fall = math.log(2) * NOR_DOWN[arc["related"]] * (C_OUT + loads[arc["related"]][1])
        assert arc["cell_fall"][1][1] == pytest.approx(fall, rel=0.02, abs=0)
    assert [state["when"] for state in data["leakage"]] == ["!A&!B", "!A&B", "A&!B", "A&B"]
    assert set(data["steady_supply"]) == {"A", "B"} and data["supply_resolved"] is True

    capsys.readouterr()
    assert characterise.main(kit + ["--kit-grid", "half_grid"]) == 1
    assert "half_grid.json gives no slew and load index for pin B of A B" in capsys.readouterr().err
    assert not (folder / "switch_nor2_on_half_grid.json").exists()


def test_kit_grid_needs_a_kit_and_a_grid(tmp_path, capsys):
    assert characterise.main(["--build", str(tmp_path), "--kit-grid", "inv_dtp_1"]) == 1
    assert "--kit-grid is given without a --kit cell" in capsys.readouterr().err
    (tmp_path / "extracted").mkdir()
    shutil.copy(CASES / "switch_inverter.spice", tmp_path / "extracted")
    assert characterise.main(["--build", str(tmp_path), "--corner", "tt_027C_0v40", "--kit", "switch_inverter", "Y=!A",
                              "--kit-grid", "grid_none"]) == 1
    assert "grid_none.json gives no slew and load index" in capsys.readouterr().err


def test_kit_failure_is_recorded_at_its_corner(monkeypatch, tmp_path):
    tt, ss = corner("tt_027C_0v40"), corner("ss_n40C_0v40")
    cell = characterise.make_cell("switch_inverter", CASES / "switch_inverter.spice", {"Y": "!A"})
    failing = {ss.name}

    def measured(cell, at, pin, folder, with_leakage, grid=None, kit=False):
        if at.name in failing:
            raise SpiceError(f"{folder}: ngspice failed: Warning: Dynamic gmin stepping failed")
        return {"cell": cell.name, "corner": at.name, "pin": pin, "leakage": [{"when": "!A", "watts": 1e-15}],
                "capacitance": {"rise": 1e-15, "fall": 1e-15}, "slews": [1e-7], "loads": [1e-15], "arcs": [],
                "survey": {}, "transient_op": [], "seconds": 1.0}

    monkeypatch.setattr(characterise, "characterise_pin", measured)
    with ThreadPoolExecutor(2) as pool:
        merged = characterise.characterise_cell(cell, [tt, ss], tmp_path, pool, kit=True)
        assert merged[tt.name]["finished"] is True and "failed" not in merged[tt.name]
        assert merged[ss.name]["finished"] is False and merged[ss.name]["failed"] is True
        assert "gmin stepping failed" in merged[ss.name]["reason"]
        with pytest.raises(SpiceError, match="gmin stepping failed"):
            characterise.characterise_cell(cell, [tt, ss], tmp_path, pool, kit=False)
        failing.add(tt.name)
        with pytest.raises(CharacterisationError, match="failed at every corner"):
            characterise.characterise_cell(cell, [tt, ss], tmp_path, pool, kit=True)


def test_transient_op_only_for_a_kit_cell(monkeypatch, tmp_path):
    tt = corner("tt_027C_0v40")
    cell = characterise.make_cell("switch_inverter", CASES / "switch_inverter.spice", {"Y": "!A"})

    def measured(cell, at, pin, folder, with_leakage, grid=None, kit=False):
        return {"cell": cell.name, "corner": at.name, "pin": pin, "leakage": [{"when": "!A", "watts": 1e-15}],
                "capacitance": {"rise": 1e-15, "fall": 1e-15}, "slews": [1e-7], "loads": [1e-15], "arcs": [],
                "survey": {}, "transient_op": ["pin capacitance"], "seconds": 1.0}

    monkeypatch.setattr(characterise, "characterise_pin", measured)
    with ThreadPoolExecutor(1) as pool:
        merged = characterise.characterise_cell(cell, [tt], tmp_path, pool, kit=True)
        assert merged[tt.name]["transient_op"] == ["pin capacitance"]
        with pytest.raises(CharacterisationError, match="only a kit cell may use"):
            characterise.characterise_cell(cell, [tt], tmp_path, pool, kit=False)


@pytest.mark.parametrize("taken,runs", [(40.0, 2), (49.0, 2), (50.0, 1), (60.0, 1)])
def test_edge_far_shorter_than_expected_runs_again_with_its_own_span(monkeypatch, taken, runs):
    spans = []

    def window_edge(spice, cell, corner, output, input_rises, output_rises, slew, load, span, kit=False):
        spans.append(span)
        return {"delay": taken / 2, "slew": taken / 2}

    monkeypatch.setattr(characterise, "window_edge", window_edge)
    characterise.settled_edge(None, None, None, "Y", True, False, 1.0, 1.0, 100.0)
    assert spans == [100.0, taken][:runs]
