import importlib.util
import json

import numpy
import pytest

from zuni import history, layout, sizing, sizing_layout
from zuni.sizing import SS, TT, Recovery, Size
from zuni.stick import parse

from tests.built import ROOT

CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("nor2_study", ROOT / "benches" / "sizing" / "nor2_ncbdtp_1.py")
STUDY = importlib.util.module_from_spec(spec)
spec.loader.exec_module(STUDY)

# a copy of the cell as it was drawn for the sizing run, and the same cell as first drawn with four switch fingers
NOR = sizing.Layout.drawn(CASES / "nor2_sizing" / "nor2_ncbdtp_1.stick", name="a_top", arrange=sizing_layout.ncb_switch)
NOR_DRAWN = sizing.drawn_size(NOR, STUDY.PARAMETERS)
FOUR_FINGERS = (CASES / "nor2_sizing" / "nor2_ncbdtp_1_nf4.stick").read_text()
OTHER = NOR.exchanged("b_top", STUDY.OTHER_ORDER)
FIGURES = CASES / "sizing" / "nor2_ncbdtp_1.figures"


def variant(cell=NOR, **changes):
    return sizing.variant_sources(cell, STUDY.PARAMETERS, sizing.drawn_size(cell, STUDY.PARAMETERS).replace(**changes))


def statements(stick):
    return [line for line in stick.splitlines() if line.strip() and not line.startswith("#")]


def drawn_by_generator(stick, folder):
    path = folder / "nor2_ncbdtp_1.stick"
    path.write_text(stick)
    return layout.build(parse(str(path)))


# switch finger editor

def test_drawn_switch_gives_back_the_drawn_files():
    assert NOR_DRAWN == Size.of(pmos_top=0.55, pmos_bottom=0.55, switch=(6, 0.58))
    assert variant() == (NOR.stick, NOR.source, None)


def test_four_fingers_give_the_cell_as_first_drawn():
    stick, source, note = variant(switch=(4, 0.58))
    assert stick == FOUR_FINGERS and note is None
    assert "NCB_FINGERS = 4" in source


def test_the_cell_as_drawn_now_is_still_understood():
    cell = sizing.Layout.drawn(ROOT / "cells" / "nor2_ncbdtp_1", arrange=sizing_layout.ncb_switch)
    drawn = sizing.drawn_size(cell, STUDY.PARAMETERS)
    assert sizing.variant_sources(cell, STUDY.PARAMETERS, drawn) == (cell.stick, cell.source, None)


@pytest.mark.parametrize("fingers,sites", [(4, 17), (5, 18), (6, 19), (7, 20)])
def test_each_finger_moves_the_cell_edge_by_one_site(fingers, sites, tmp_path):
    stick, _, _ = variant(switch=(fingers, 0.65))
    lines = statements(stick)
    assert f"cell nor2_ncbdtp_1 sites {sites}" in lines
    assert f"device mk nfet_01v8_lvt w=0.65 l=0.15 nf={fingers} strip=n_low col=12" in lines
    contacts = [11.5 + k for k in range(fingers + 1)]
    inputs, wells = contacts[0::2], contacts[1::2]
    assert [line for line in lines if line.startswith("route li1 B: (1")] == [
        f"route li1 B: ({col:g},n_low) ({col:g},npc_low)" for col in inputs]
    assert [line for line in lines if line.startswith("route met1 B:")][-1].endswith(f"({inputs[-1]:g},npc_low)")
    assert len([line for line in lines if line.startswith("route li1 WB:")]) == len(wells)
    assert f"route poly mid: (10.5,npc_low) ({12 + fingers - 1},npc_low)" in lines
    assert sizing_layout.refusal(stick, "nor2_ncbdtp_1") is None
    assert drawn_by_generator(stick, tmp_path).width == sites * layout.SITE


def test_the_last_contact_keeps_its_diffusion_off_the_edge():
    # the last contact's diffusion ends 0.125 um past its column and must stay 0.135 um from the edge
    for fingers in range(1, 12):
        contacts = sizing_layout.contact_columns(24, 0.15, fingers)[1]
        count = sizing_layout.ncb_sites(contacts)
        right = layout.col_x(contacts[-1]) + 125
        assert count * layout.SITE - right >= 135 > (count - 1) * layout.SITE - right


def test_width_alone_changes_only_the_switch_line():
    stick, source, _ = variant(switch=(6, 0.65))
    changed = [line for before, line in zip(NOR.stick.splitlines(), stick.splitlines()) if before != line]
    assert changed == ["device mk nfet_01v8_lvt w=0.65 l=0.15 nf=6 strip=n_low col=12"]
    assert "NCB_FINGER_W = 0.65" in source and "NCB_FINGERS = 6" in source


def test_pmos_width_is_drawn_in_place_with_the_switch_moved():
    stick, source, _ = variant(pmos_top=0.8, pmos_bottom=0.8, switch=(5, 0.58))
    assert "device mpa pfet_01v8 w=0.8 l=0.15 strip=p_low col=4 well=A" in stick
    assert "device mpb pfet_01v8 w=0.8 l=0.15 strip=p_low col=9.5 well=WB" in stick
    assert "PMOS_FINGER_W = 0.8" in source and "cell nor2_ncbdtp_1 sites 18" in stick


@pytest.mark.parametrize("old,new,message", [
    ("device mk nfet_01v8_lvt", "device mx nfet_01v8_lvt", "no nfet_01v8_lvt mk"),
    ("route li1 WB: (14.5,n_low) (14.5,itap) (12.5,itap)", "route li1 B: (14.5,n_low) (14.5,itap) (12.5,itap)",
     "not joined to one net"),
    ("route met1 B: (7.5,npc_low) (11.5,npc_low)\n", "", "no single met1 route"),
    ("island WB cols 9-10 tap=10", "island WX cols 9-10 tap=10", "no island WB"),
    ("route poly mid: (10.5,npc_low) (17,npc_low)", "route poly mid: (10.5,npc_low) (16,npc_low)",
     "no single poly route"),
])
def test_sticks_the_editor_cannot_follow_fail(old, new, message):
    assert old in NOR.stick
    with pytest.raises(ValueError, match=message):
        sizing_layout.ncb_switch(NOR.stick.replace(old, new), {"mk": dict(NOR_DRAWN.values)})


def test_garbled_stick_fails():
    with pytest.raises(ValueError):
        sizing_layout.ncb_switch(NOR.stick.replace("nf=6 strip=n_low col=12", "nf=six strip=n_low col=12"), {})


# the other stack order

def test_other_order_exchanges_the_inputs_and_names_its_generator():
    for text in (OTHER.stick, OTHER.source):
        assert text.startswith("# generated by zuni.sizing from layout a_top, with A as B, B as A, WB as WA\n")
    assert "island B cols 3.5-4.5 tap=4.5" in OTHER.stick and "island WA cols 9-10 tap=10" in OTHER.stick
    assert "pin B li1 col 6 track 5 input" in OTHER.stick and "pin A li1 col 7 track 4 input" in OTHER.stick
    assert "(d=mid, g=B, s=VPWR, b=B)" in OTHER.source and "(d=WA, g=mid, s=A, b=VGND)" in OTHER.source
    assert "NMOS_A_FINGER_W = 0.58" in OTHER.source


def test_other_order_takes_the_same_switch_edits(tmp_path):
    drawn = sizing_layout.drawn_ncb_switch(OTHER.stick)
    assert (drawn.input, drawn.well, drawn.mid) == ("A", "WA", "mid")
    stick, source, _ = variant(OTHER, switch=(5, 0.58))
    assert "route li1 WA: (16.5,n_low) (16.5,itap) (14.5,itap)" in stick
    assert "route met1 A: (13.5,npc_low) (15.5,npc_low)" in stick
    assert sorted(island.net for island in drawn_by_generator(stick, tmp_path).islands) == ["B", "WA"]


# recovery figure and pick

def gap(delay):
    return {"delay": delay}


def test_worst_excess_is_the_slowest_gap_in_either_order():
    rows = [gap(1.02e-6), gap(1.05e-6), gap(0.99e-6)]
    for order in (rows, rows[::-1]):
        assert sizing.worst_excess(order, gap(1e-6)) == pytest.approx(0.05)


@pytest.mark.parametrize("rows,control,message", [
    ([], gap(1e-6), "no gap"), ([gap(float("nan"))], gap(1e-6), "no positive"), ([gap(1e-6)], gap(0.0), "no positive")])
def test_history_runs_without_figures_fail(rows, control, message):
    with pytest.raises(sizing.MeasureError, match=message):
        sizing.worst_excess(rows, control)


def result(fingers, width, tt, ss=0.0):
    return Recovery("a_top", Size.of(switch=(fingers, width)), 19, {TT: tt, SS: ss})


def test_limit_is_the_history_row_less_the_control_allowance():
    assert sizing.RECOVERY_LIMIT == pytest.approx(history.LIMIT - 0.01)


@pytest.mark.parametrize("tt,ss,passes", [(0.04, 0.04, True), (0.0401, 0.0, False), (0.0, 0.0401, False),
                                          (-0.01, 0.0399, True)])
def test_recovery_just_past_its_limit_fails_at_either_corner(tt, ss, passes):
    assert sizing.recovery_passes(result(6, 0.58, tt, ss)) == passes


def test_least_switch_width_that_recovers_in_either_order():
    results = [result(4, 0.58, 0.059, 0.059), result(5, 0.58, 0.0401, 0.03), result(4, 0.65, 0.039, 0.02),
               result(6, 0.58, 0.03, 0.02), result(5, 0.65, 0.01, 0.01)]
    for order in (results, results[::-1]):
        chosen = sizing.pick_recovery(order, STUDY.switch_width)
        assert chosen["switch"] == (4, 0.65)


def test_no_switch_that_recovers_picks_none():
    assert sizing.pick_recovery([result(4, 0.58, 0.05), result(5, 0.58, 0.0, 0.041)], STUDY.switch_width) is None


def test_a_corner_without_a_recovery_figure_fails():
    missing = Recovery("a_top", Size.of(switch=(6, 0.58)), 19, {TT: 0.01})
    with pytest.raises(sizing.MeasureError, match="no recovery figure at ss_n040C"):
        sizing.pick_recovery([missing], STUDY.switch_width)


def test_history_point_from_the_fo4_runs_through_the_top_input():
    rise = {"delay": 400e-9, "input_slew": 500e-9, "output_slew": 700e-9}
    fall = {"delay": 450e-9, "input_slew": 300e-9, "output_slew": 600e-9}
    assert sizing.history_point(rise, fall, 16e-15) == history.Point(500e-9, 16e-15, 400e-9, 700e-9, 450e-9)


def test_transition_is_taken_between_20_and_80_percent():
    time_points = numpy.linspace(0, 1e-6, 1001)
    ramp = numpy.clip((time_points - 0.1e-6) / 0.5e-6, 0, 1) * sizing.VDD
    assert sizing.transition_time(time_points, ramp, True) == pytest.approx(0.3e-6, rel=1e-6)
    assert sizing.transition_time(time_points, sizing.VDD - ramp, False) == pytest.approx(0.3e-6, rel=1e-6)
    with pytest.raises(sizing.MeasureError, match="no falling crossing"):
        sizing.transition_time(time_points, ramp, False)


# balance over the mean of both inputs

NOR2 = STUDY.CELL


def record(pmos, rise_a, fall_a, rise_b, fall_b):
    return {"layout": "a_top", "size": [("pmos_top", pmos), ("pmos_bottom", pmos), ("switch", (6, 0.58))],
            "sites": 19, "corners": {},
            "delays": {("A", True): rise_a, ("A", False): fall_a, ("B", True): rise_b, ("B", False): fall_b}}


@pytest.mark.parametrize("fall_b,balanced", [(1.099e-6, True), (1.101e-6, False)])
def test_mean_fall_just_past_ten_percent_of_the_mean_rise(fall_b, balanced):
    # mean rise 1.0 us, mean fall (0.9 + fall_b) / 2 against 1.1 us allowed
    chosen = sizing.balance_rows(NOR2, [record(0.5, 0.8e-6, 0.9e-6, 1.2e-6, fall_b + 0.2e-6)], "mean")[0]
    assert chosen.rise() == pytest.approx(1.0e-6)
    assert sizing.balanced(chosen.rise(), chosen.fall()) == balanced


def test_least_pmos_that_balances_the_means_in_either_order():
    rows = sizing.balance_rows(NOR2, [record(0.42, 1.0e-6, 0.8e-6, 1.6e-6, 1.0e-6),
                                      record(0.5, 0.9e-6, 0.95e-6, 1.3e-6, 1.1e-6),
                                      record(0.55, 0.85e-6, 1.0e-6, 1.2e-6, 1.05e-6)], "mean")
    for order in (rows, rows[::-1]):
        chosen, verdict = sizing.pick_balanced(order, lambda row: row["pmos_top"])
        assert chosen["pmos_top"] == 0.5 and verdict == "balanced within 10%"


# figures file

def test_figures_round_trip(tmp_path):
    text = ("# generated by benches/sizing/nor2_ncbdtp_1.py\n"
            "recovery a_top pmos_top=0.55 pmos_bottom=0.55 switch=6/0.58 sites=19 tt_027C=0.031 ss_n040C=0.025\n"
            "balance b_top pmos_top=0.5 pmos_bottom=0.5 switch=6/0.58 sites=19 rise_A=1e-06 fall_A=9e-07 "
            "rise_B=1.2e-06 fall_B=8e-07\n")
    (tmp_path / "figures").write_text(text)
    found = sizing.read_figures(tmp_path / "figures")
    recovery = sizing.recovery_results(found["recovery"])[0]
    assert recovery.size == Size.of(pmos_top=0.55, pmos_bottom=0.55, switch=(6, 0.58))
    assert recovery.worst == {TT: 0.031, SS: 0.025} and recovery.sites == 19
    row = sizing.balance_rows(NOR2, found["balance"], "mean")[0]
    assert row.delay("B", True) == pytest.approx(1.2e-6) and row.fall() == pytest.approx(0.85e-6)


@pytest.mark.parametrize("text,message", [
    ("recovery a_top switch=6/0.58 tt_027C=0.03\n", "name its generator"),
    ("# generated by x\nrecovery a_top switch=6/0.58 tt_027C=three\n", ":2: could not convert"),
    ("# generated by x\nrecovery a_top switch=6/0.58 sites=19\n", "a size or a figure is missing"),
    ("# generated by x\nbalance a_top switch=6/0.58 tt_027C=0.03\n", "a size or a figure is missing"),
    ("# generated by x\nlevel a_top switch=6/0.58\n", "no recovery or balance record"),
    ("# generated by x\nrecovery a_top switch 6/0.58 tt_027C=0.03\n", "not enough values"),
])
def test_garbled_figures_fail(tmp_path, text, message):
    (tmp_path / "figures").write_text(text)
    with pytest.raises(ValueError, match=message):
        sizing.read_figures(tmp_path / "figures")


def test_missing_figures_fail(tmp_path):
    with pytest.raises(ValueError, match="No such file"):
        sizing.read_figures(tmp_path / "none")


# the study's own figures

def study_figures():
    found = sizing.read_figures(FIGURES)
    return sizing.recovery_results(found["recovery"]), sizing.balance_rows(NOR2, found["balance"], "mean")


# picks stated in the sizing document: (order, switch, PMOS width)
STATED_PICKS = [("a_top", (8, 0.65), 0.55), ("b_top", (8, 0.65), 0.55)]


def test_the_study_figures_give_the_stated_picks():
    recoveries, rows = study_figures()
    for name, switch, pmos in STATED_PICKS:
        chosen = sizing.pick_recovery([result for result in recoveries if result.layout == name], STUDY.switch_width)
        assert chosen["switch"] == switch
        mine = [row for row in rows if row.layout == name]
        assert {row["switch"] for row in mine} == {switch}
        assert sizing.pick_balanced(mine, lambda row: row["pmos_top"])[0]["pmos_top"] == pmos


# low level with the largest max_fanout

def fanout_result(tmp_path, **changes):
    found = {"cell": "nor2_ncbdtp_1", "output": "Y",
             "corners": {"tt_027C_0v40": {"max_fanout": 10}, "ss_n40C_0v40": {"max_fanout": 2}}}
    found.update(changes)
    path = tmp_path / "fanout.json"
    path.write_text(json.dumps(found))
    return path


def test_largest_max_fanout_of_either_corner(tmp_path):
    assert sizing.largest_fanout(fanout_result(tmp_path), "nor2_ncbdtp_1", "Y") == 10
    swapped = {"tt_027C_0v40": {"max_fanout": 2}, "ss_n40C_0v40": {"max_fanout": 10}}
    assert sizing.largest_fanout(fanout_result(tmp_path, corners=swapped), "nor2_ncbdtp_1", "Y") == 10


@pytest.mark.parametrize("changes,message", [
    ({"cell": "inv_dtp_1"}, "not nor2_ncbdtp_1/Y"),
    ({"corners": {}}, "no positive max_fanout"),
    ({"corners": {"tt_027C_0v40": {"max_fanout": 0}}}, "no positive max_fanout"),
    ({"corners": {"tt_027C_0v40": {"max_fanout": "10"}}}, "no positive max_fanout"),
    ({"corners": {"tt_027C_0v40": {}}}, "no fan-out result"),
])
def test_fanout_results_that_do_not_serve_fail(tmp_path, changes, message):
    with pytest.raises(ValueError, match=message):
        sizing.largest_fanout(fanout_result(tmp_path, **changes), "nor2_ncbdtp_1", "Y")


def test_garbled_or_missing_fanout_result_fails(tmp_path):
    (tmp_path / "fanout.json").write_text("{ not json")
    for path in (tmp_path / "fanout.json", tmp_path / "none.json"):
        with pytest.raises(ValueError, match="no fan-out result"):
            sizing.largest_fanout(path, "nor2_ncbdtp_1", "Y")


def test_low_deck_takes_the_count_of_loads():
    text, ports = sizing.deck_cell((CASES / "sizing" / "nor2_a_top.sp").read_text().replace("WN", "0.58"),
                                   sizing.Cell("nor2", ("A", "B"), "Y"))
    deck = sizing.low_deck(sizing.Cell("nor2", ("A", "B"), "Y"), text, ports, SS, "A", loads=10)
    assert sum(line.startswith("Xload") for line in deck.splitlines()) == 10
    assert "driving 10 copies on A" in deck


def test_both_orders_give_the_same_figures_with_the_inputs_exchanged():
    recoveries, rows = study_figures()
    by_order = {name: {result.size: result.worst for result in recoveries if result.layout == name}
                for name in ("a_top", "b_top")}
    assert by_order["a_top"].keys() == by_order["b_top"].keys() and len(by_order["a_top"]) == 14
    for size, worst in by_order["a_top"].items():
        for corner, value in worst.items():
            assert by_order["b_top"][size][corner] == pytest.approx(value, abs=1e-4)
    delays = {(row.layout, row.size): row for row in rows}
    for (name, size), row in delays.items():
        if name == "a_top":
            other = delays[("b_top", size)]
            for rises in (True, False):
                assert other.delay("A", rises) == pytest.approx(row.delay("B", rises), rel=1e-3)
                assert other.delay("B", rises) == pytest.approx(row.delay("A", rises), rel=1e-3)


def test_the_drawn_switch_is_the_study_pick_and_recovers_within_the_limit():
    cell = sizing.Layout.drawn(ROOT / "cells" / "nor2_ncbdtp_1", arrange=sizing_layout.ncb_switch)
    switch = sizing.drawn_size(cell, STUDY.PARAMETERS)["switch"]
    recoveries, _ = study_figures()
    drawn = [result for result in recoveries if result.layout == "a_top" and result["switch"] == switch]
    assert len(drawn) == 1 and sizing.recovery_passes(drawn[0])
    # the 6 x 0.58 um switch drawn before the study was past 4% at both corners
    before = [result for result in recoveries if result.layout == "a_top" and result["switch"] == (6, 0.58)]
    assert len(before) == 1 and not sizing.recovery_passes(before[0])
