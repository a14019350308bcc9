import dataclasses
import importlib.util
from pathlib import Path

import numpy
import pytest

from zuni import layout
from zuni.stick import parse

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "buf_sizing"
spec = importlib.util.spec_from_file_location(
    "buf_scdtp_2_extracted_sizing", ROOT / "benches" / "sizing" / "buf_scdtp_2_extracted_sizing.py")
buf = importlib.util.module_from_spec(spec)
spec.loader.exec_module(buf)

# copies of the cell as it was drawn for the sizing run
STICK = (CASES / "buf_scdtp_2.stick").read_text()
SOURCE = (CASES / "buf_scdtp_2.py").read_text()
NETLIST = (CASES / "buf_scdtp_2_extracted.spice").read_text()
MINIMUM = (0.42, 0.15)
DRAWN = buf.Size(4, 1, 8, 2, MINIMUM, MINIMUM)
VDD = buf.VDD


def statements(stick):
    return [line for line in stick.splitlines() if line and not line.startswith("#")]


def changed(old, new):
    return [line for before, line in zip(old.splitlines(), new.splitlines()) if before != line]


def variant(**changes):
    return buf.variant_sources(STICK, SOURCE, dataclasses.replace(DRAWN, **changes))


# drawn size and variant editing

def test_drawn_size_read_from_the_cell():
    assert buf.drawn_size(STICK, SOURCE) == DRAWN
    assert DRAWN.name == "n4s1_n8s2_c042x015_c042x015"


def test_drawn_size_gives_back_the_drawn_files():
    drawn = variant()
    assert (drawn.stick, drawn.source) == (STICK, SOURCE)
    assert drawn.arrangement == buf.DRAWN and drawn.refusal is None


def test_the_cell_as_drawn_now_is_still_understood():
    stick = (ROOT / "cells" / "buf_scdtp_2" / "buf_scdtp_2.stick").read_text()
    source = (ROOT / "cells" / "buf_scdtp_2" / "buf_scdtp_2.py").read_text()
    drawn = buf.variant_sources(stick, source, buf.drawn_size(stick, source))
    assert (drawn.stick, drawn.source) == (stick, source)


def test_more_fingers_move_stage_2_by_whole_columns():
    found = variant(nmos1=5, nmos2=10)
    lines = statements(found.stick)
    # an odd count ends on a drain, so the switch gets its own diffusion and stage 2 moves 3 columns
    assert "device ms1 nfet_01v8_lvt w=0.58 l=0.15 strip=n_low col=8.5" in lines
    assert "route li1 VGND: (8,n_low) (8,vgnd_low)" in lines
    assert "route li1 mid: (2.5,n_low) (2.5,3) (6.5,3) (6.5,n_low)" in lines
    assert "device mn2 nfet_01v8_lvt w=0.58 l=0.15 nf=10 strip=n_low col=12" in lines
    assert "device mp2 pfet_01v8 w=0.42 l=0.15 nf=2 strip=p_low col=15 well=W2" in lines
    assert "island W2 cols 14.5-16.5 tap=16.5" in lines
    assert "route li1 X: (12.5,n_low) (12.5,3) (20.5,3) (20.5,n_low)" in lines
    assert "route li1 X: (18.5,n_low) (18.5,3)" in lines
    assert "pin X li1 col 13 track 3 output" in lines
    assert "cell buf_scdtp_2 sites 25" in lines
    assert changed(SOURCE, found.source) == ["NMOS1_FINGERS = 5", "NMOS2_FINGERS = 10"]


def test_fewer_fingers_take_one_more_site_for_the_island():
    found = variant(nmos1=3, nmos2=6)
    assert "side edge" in found.refusal
    assert found.arrangement == buf.Arrangement(more_sites=1)
    assert "cell buf_scdtp_2 sites 20" in statements(found.stick)


def test_long_mc1_moves_above_the_switch_drain():
    found = variant(cap1=(0.42, 0.5))
    lines = statements(found.stick)
    assert "p-tap" in found.refusal
    assert found.arrangement == buf.Arrangement(mc1=buf.BY_SWITCH)
    assert "device mc1 nfet_01v8 w=0.42 l=0.5 strip=n_high col=7.5" in lines
    assert "route li1 W1: (6.5,itap) (6.5,n_high) (8.5,n_high)" in lines
    assert "route poly A: (1,npc_high) (7.5,npc_high)" in lines
    assert changed(SOURCE, found.source) == [
        "    mc1 = NMOS_1p8V_STD(w=0.42, l=0.5, nf=1)(d=W1, g=A, s=W1, b=VGND)"]


def test_long_mc2_widens_the_cell():
    found = variant(cap2=(0.42, 1.0))
    lines = statements(found.stick)
    assert found.arrangement == buf.DRAWN
    assert "device mc2 nfet_01v8 w=0.42 l=1 strip=n_high col=19" in lines
    assert "route li1 W2: (17.5,itap) (17.5,n_high) (20.5,n_high)" in lines
    assert "route poly mid: (18.5,npc_high) (19,npc_high)" in lines
    assert "cell buf_scdtp_2 sites 22" in lines


def test_mc2_gate_on_the_poly_contact_needs_no_poly_route():
    lines = statements(variant(cap2=(0.42, 0.5)).stick)
    assert "device mc2 nfet_01v8 w=0.42 l=0.5 strip=n_high col=18.5" in lines
    assert not [line for line in lines if line.startswith("route poly mid") and "npc_high" in line]


def test_second_stage_1_switch_finger_moves_stage_2_one_column():
    lines = statements(variant(switch1=2).stick)
    assert "device ms1 nfet_01v8_lvt w=0.58 l=0.15 nf=2 strip=n_low col=6" in lines
    assert "route li1 VGND: (7.5,n_low) (7.5,vgnd_low)" in lines
    assert "device mn2 nfet_01v8_lvt w=0.58 l=0.15 nf=8 strip=n_low col=10" in lines
    assert "cell buf_scdtp_2 sites 21" in lines


def test_one_stage_2_switch_finger_keeps_the_width():
    lines = statements(variant(switch2=1).stick)
    assert "device ms2 nfet_01v8_lvt w=0.58 l=0.15 strip=n_low col=17" in lines
    assert "route li1 VGND: (18.5,n_low) (18.5,vgnd_low)" not in lines
    assert "cell buf_scdtp_2 sites 20" in lines


@pytest.mark.parametrize("changes", [
    *({"nmos1": count, "nmos2": 2 * count} for count in buf.NMOS_FINGERS),
    *({"cap1": cap} for cap in buf.CAPACITORS), *({"cap2": cap} for cap in buf.CAPACITORS),
    *({"cap1": cap, "cap2": cap} for cap in buf.CAPACITORS),
    *({"switch1": first, "switch2": second} for first, second in buf.SWITCHES),
], ids=str)
def test_every_swept_variant_is_drawn_by_the_generator(changes, tmp_path):
    found = variant(**changes)
    path = tmp_path / "buf_scdtp_2.stick"
    path.write_text(found.stick)
    assert [island.net for island in layout.build(parse(str(path))).islands] == ["W1", "W2"]


@pytest.mark.parametrize("changes,message", [
    ({"switch1": 3}, "second well contact"),
    ({"nmos1": 2, "nmos2": 4}, "no drain under mp1"),
    ({"nmos2": 4}, "no drain under mp2"),
])
def test_sizes_the_layout_cannot_take_fail(changes, message):
    with pytest.raises(ValueError, match=message):
        variant(**changes)


@pytest.mark.parametrize("stick,source,message", [
    (STICK, SOURCE.replace("NMOS1_FINGERS = 4", "NMOS1_FINGERS = 5"), "disagree on mn1"),
    (STICK, SOURCE.replace("CAP_L = 0.15", "CAP_L = 0.3"), "disagree on mc1"),
    (STICK, SOURCE.replace("SWITCH2_FINGERS = 2", "SWITCH2_COUNT = 2"), "does not read"),
    (STICK, "\x00garbled", "does not read"),
    (STICK.replace("device mc2 nfet_01v8 ", "device mc2 nfet_01v8_lvt "), SOURCE, "no nfet_01v8 mc2"),
    (STICK.replace("island W2", "island W3"), SOURCE, "islands W1 and W2"),
    (STICK.replace("pin X li1", "pin Y li1"), SOURCE, "pins A and X"),
    (STICK.replace("polycont col=18.5 band=high", "polycont col=19 band=high"), SOURCE, "one more column for mid"),
    (STICK.replace("route li1 mid: (4.5,n_low) (4.5,p_low)", ""), SOURCE, "mid route from each mp1 drain"),
    (STICK.replace("route li1 VPWR: (12.5,p_low) (12.5,vpwr)", ""), SOURCE, "VPWR route from mp2"),
    (STICK.replace("route li1 X: (13.5,n_low) (13.5,p_low)", ""), SOURCE, "X route from each mp2 drain"),
    ("\x00garbled", SOURCE, "no nfet_01v8_lvt mn1"),
])
def test_bad_sources_fail(stick, source, message):
    with pytest.raises(ValueError, match=message):
        buf.variant_sources(stick, source, DRAWN)


def test_capacitor_call_that_cannot_be_resized_fails():
    source = SOURCE.replace("mc1 = NMOS_1p8V_STD(w=CAP_W, l=CAP_L, nf=1)", "mc1 = NMOS_1p8V_STD(l=CAP_L, w=CAP_W, nf=1)")
    assert buf.drawn_size(STICK, source) == DRAWN
    with pytest.raises(ValueError, match="no one-finger call of mc1"):
        buf.variant_sources(STICK, source, dataclasses.replace(DRAWN, cap1=(0.65, 0.15)))


def test_generator_refusal_names_line_and_column():
    assert buf.refusal(STICK) is None
    problem = buf.refusal(STICK.replace("cell buf_scdtp_2 sites 20", "cell buf_scdtp_2 sites 19"))
    assert problem.startswith("line ") and "side edge" in problem


# extracted netlist

def test_extracted_devices_match_the_drawn_size():
    buf.check_devices(NETLIST, DRAWN, SOURCE)


@pytest.mark.parametrize("netlist,size,message", [
    (NETLIST, dataclasses.replace(DRAWN, switch2=1), "extracted ms2"),
    (NETLIST, dataclasses.replace(DRAWN, nmos1=5), "extracted mn1"),
    (NETLIST, dataclasses.replace(DRAWN, cap2=(0.42, 0.5)), "extracted mc2"),
    (NETLIST.replace("X18 w1 A VGND", "X18 w1 mid VGND"), DRAWN, "unexpected transistor"),
    (NETLIST.replace("X1 mid A VPWR w1", "X1 mid A VPWR w2"), DRAWN, "unexpected transistor"),
    (NETLIST.replace("Cisland_W2", "Cwell2"), DRAWN, "no Cisland_W2"),
    (NETLIST.replace("w=0.42 l=0.15", "w=0.42 length=0.15", 1), DRAWN, "readable w and l"),
    ("\x00garbled\n", DRAWN, "extracted mp1"),
])
def test_extracted_devices_that_differ_fail(netlist, size, message):
    with pytest.raises(ValueError, match=message):
        buf.check_devices(netlist, size, SOURCE)


def test_deck_cell_senses_each_switch_on_its_ground_side():
    text, ports = buf.deck_cell(NETLIST)
    assert ports == ["A", "VGND", "VPWR", "X"]
    lines = text.splitlines()
    assert lines[-3:] == ["Vswitch1 switch_ground1 VGND 0", "Vswitch2 switch_ground2 VGND 0", ".ends buf_scdtp_2"]
    assert "X18 w1 A switch_ground1 VGND sky130_fd_pr__nfet_01v8_lvt" in text
    assert "X17 switch_ground2 mid w2 VGND sky130_fd_pr__nfet_01v8_lvt" in text
    assert "X6 w2 mid switch_ground2 VGND sky130_fd_pr__nfet_01v8_lvt" in text


@pytest.mark.parametrize("netlist,message", [
    (NETLIST.replace("Cisland_W1", "Cwell1"), "no Cisland_W1"),
    (NETLIST.replace("A VGND VPWR X", "A VGND VPWR Y"), "expected buf_scdtp_2"),
    (NETLIST + NETLIST, "exactly one subcircuit"),
    (NETLIST.replace("X18 w1 A VGND", "X18 w1 A mid"), "no switch between W1"),
    ("\x00garbled\n", "exactly one subcircuit"),
])
def test_bad_netlists_fail(netlist, message):
    with pytest.raises(ValueError, match=message):
        buf.deck_cell(netlist)


def test_edge_deck_drives_the_buffer_with_a_copy_and_loads_it_with_four():
    text, ports = buf.deck_cell(NETLIST)
    deck = buf.edge_deck(text, ports, buf.SS, a_rises=True)
    assert "Xdrv IN VGND VPWR A buf_scdtp_2" in deck and "Xdut A VGND VPWR X buf_scdtp_2" in deck
    assert sum(line.startswith("Xload") for line in deck.splitlines()) == 4
    assert "Vin IN 0 PWL(0 0 9e-06 0 1.8e-05 0.4)" in deck
    assert "optran 1 0 0 10m 10 0" in deck.splitlines()


# waveforms and figures

def waves(a_rises=True, x_end=None, well_end=0.0):
    """A run of 10 us: A at 1.05 us, X at 1.5 us, the rising stage's well reset from 0.2 V."""
    time_points = numpy.linspace(0, 10e-6, 1001)
    up = numpy.clip((time_points - 1e-6) / 1e-7, 0, 1)
    late = numpy.clip((time_points - 1.25e-6) / 0.5e-6, 0, 1)
    a = up if a_rises else 1 - up
    x = late if a_rises else 1 - late
    mid = 1 - numpy.clip((time_points - 1.1e-6) / 0.2e-6, 0, 1)
    mid = mid if a_rises else 1 - mid
    if x_end is not None:
        x = x + (x_end / VDD - x[-1]) * late
    reset = 0.2 * numpy.exp(-numpy.clip(time_points - 1.05e-6, 0, None) / 0.1e-6) + well_end
    kick = -0.05 * numpy.clip(1 - abs(time_points - 1.3e-6) / 0.2e-6, 0, 1)
    current = 5e-9 * numpy.exp(-numpy.clip(time_points - 1.05e-6, 0, None) / 0.1e-6) * (time_points > 1.05e-6)
    wells = (reset, kick) if a_rises else (kick, reset)
    currents = (current, -current / 10) if a_rises else (-current / 10, current)
    values = [up * VDD, a * VDD, x * VDD, mid * VDD, *wells, *currents]
    return time_points, dict(zip(buf.WAVES, values))


def test_rising_a_resets_w1_and_kicks_w2():
    figures = buf.edge_figures(*waves(), a_rises=True)
    assert figures["delay"] == pytest.approx(0.45e-6, rel=1e-3)
    w1, w2 = figures["W1"], figures["W2"]
    # 0.2 exp(-t / 0.1 us) reaches 10 mV 0.1 us ln 20 after A crossed at 1.05 us
    assert w1["reset"] == pytest.approx(0.1e-6 * numpy.log(20), rel=2e-2)
    assert w1["start"] == pytest.approx(0.2) and w1["peak"] == pytest.approx(5e-9, abs=0, rel=1e-6)
    assert w2["kick"] == pytest.approx(-0.05) and not w2["rises"]


def test_falling_a_resets_w2_from_the_rise_of_mid():
    figures = buf.edge_figures(*waves(a_rises=False), a_rises=False)
    # mid crosses half supply at 1.2 us, 0.15 us after A
    assert figures["W2"]["reset"] == pytest.approx(0.1e-6 * numpy.log(20) - 0.15e-6, rel=5e-2)
    assert figures["W1"]["kick"] == pytest.approx(-0.05)


@pytest.mark.parametrize("x_end,settles", [(0.9501 * 0.4, True), (0.9499 * 0.4, False)])
def test_x_short_of_its_rail_fails(x_end, settles):
    time_points, values = waves(x_end=x_end)
    if settles:
        assert buf.edge_figures(time_points, values, a_rises=True)["delay"] > 0
    else:
        with pytest.raises(buf.MeasureError, match="did not settle"):
            buf.edge_figures(time_points, values, a_rises=True)


def test_x_that_starts_off_its_rail_fails():
    with pytest.raises(buf.MeasureError, match="X starts at"):
        buf.edge_figures(*waves(), a_rises=False)


def test_mid_that_never_rises_fails():
    time_points, values = waves(a_rises=False)
    values["v(xdut.mid)"] = numpy.zeros_like(time_points)
    with pytest.raises(buf.MeasureError, match="no rising crossing"):
        buf.edge_figures(time_points, values, a_rises=False)


def stage_figures(high, held_start):
    rise = {"delay": 1.0, "W1": {"reset": 1.5, "start": 0.2, "high": high, "peak": 5e-9}, "W2": {"start": 0.001}}
    fall = {"delay": 2.0, "W1": {"start": held_start}, "W2": {"reset": 1.0, "start": 0.19, "high": 0.0, "peak": 8e-9}}
    return rise, fall


@pytest.mark.parametrize("high,held_start", [(0.004, 0.003), (0.003, 0.004)])
def test_level_is_the_higher_of_late_window_and_held_dc_point(high, held_start):
    result = buf.stage_reset(*stage_figures(high, held_start), buf.STAGES[0])
    assert result["level"] == pytest.approx(0.004, abs=0) and result["delay"] == 1.0 and result["reset"] == 1.5
    second = buf.stage_reset(*stage_figures(high, held_start), buf.STAGES[1])
    assert second["delay"] == 2.0 and second["level"] == pytest.approx(0.001, abs=0)


def result(reset=1.0, delay=1.0, level=0.005, peak=10e-9):
    return {"reset": reset, "delay": delay, "level": level, "peak": peak, "start": 0.2}


@pytest.mark.parametrize("figures,passes", [
    (result(reset=2.0), True),
    (result(reset=2.0002), False),
    (result(reset=None), False),
    (result(level=0.010), True),
    (result(level=0.01001), False),
    (result(peak=20e-9), True),
    (result(peak=20.01e-9), False),
])
def test_reset_rule_limits(figures, passes):
    assert buf.reset_passes(figures) == passes


def corners(tt=None, ss=None):
    found = {}
    for corner, given in ((buf.TT, tt), (buf.SS, ss)):
        for stage in buf.STAGES:
            found[(corner, stage.well)] = given if given and stage.well == "W2" else result()
    return found


def test_a_stage_that_misses_at_one_corner_fails_the_pair():
    assert buf.switch_passes(corners())
    assert not buf.switch_passes(corners(ss=result(reset=2.1)))
    missing = corners()
    del missing[(buf.SS, "W1")]
    with pytest.raises(buf.MeasureError, match="no W1 result at ss_n040C"):
        buf.switch_passes(missing)


@pytest.mark.parametrize("first,second", [(1.2, 1.6), (1.6, 1.2)])
def test_worst_ratio_in_either_order(first, second):
    results = {(buf.TT, "W1"): result(reset=first), (buf.SS, "W2"): result(reset=second)}
    assert buf.worst_ratio(results) == pytest.approx(0.8)
    with pytest.raises(buf.MeasureError):
        buf.worst_ratio({})


# choices

def row(size, rise, fall, **extra):
    return {"size": size, "rise": rise, "fall": fall, **extra}


def fingers(count):
    return dataclasses.replace(DRAWN, nmos1=count, nmos2=2 * count)


def test_narrowest_balanced_cell_then_fewest_fingers_in_either_order():
    rows = [row(fingers(5), 1.0, 1.0, sites=25), row(fingers(4), 1.0, 1.1, sites=20),
            row(fingers(3), 1.0, 1.1001, sites=20)]
    for order in (rows, rows[::-1]):
        chosen, verdict = buf.pick_fingers(order)
        assert chosen["size"].nmos1 == 4 and verdict == "balanced within 10%"
    tied = [row(fingers(4), 1.0, 1.0, sites=20), row(fingers(3), 1.08, 1.0, sites=20)]
    for order in (tied, tied[::-1]):
        assert buf.pick_fingers(order)[0]["size"].nmos1 == 3


def test_without_balance_the_closest_is_flagged():
    rows = [row(fingers(3), 1.0, 1.3, sites=20), row(fingers(5), 1.15, 1.0, sites=25)]
    for order in (rows, rows[::-1]):
        chosen, verdict = buf.pick_fingers(order)
        assert chosen["size"].nmos1 == 5 and verdict.startswith("NOT")
    assert buf.pick_fingers([]) == (None, None)


def capacitors(first, second):
    return dataclasses.replace(DRAWN, cap1=first, cap2=second)


def test_least_mean_delay_in_either_order_and_ties_to_the_smaller_area():
    rows = [row(capacitors(MINIMUM, MINIMUM), 1.0, 1.2), row(capacitors(MINIMUM, (0.42, 1.0)), 1.0, 1.1)]
    for order in (rows, rows[::-1]):
        assert buf.pick_capacitors(order)["size"] == capacitors(MINIMUM, (0.42, 1.0))
    tied = [row(capacitors((0.65, 0.5), MINIMUM), 1.0, 1.0), row(capacitors(MINIMUM, (0.42, 0.5)), 1.0, 1.0)]
    for order in (tied, tied[::-1]):
        assert buf.pick_capacitors(order)["size"] == capacitors(MINIMUM, (0.42, 0.5))
    assert buf.pick_capacitors([]) is None


def switches(first, second):
    return dataclasses.replace(DRAWN, switch1=first, switch2=second)


def test_narrowest_passing_pair_then_fewest_fingers_then_most_margin():
    failing = corners(tt=result(reset=2.5))
    rows = [{"size": switches(1, 1), "sites": 20, "results": failing},
            {"size": switches(1, 2), "sites": 20, "results": corners(ss=result(reset=1.9))},
            {"size": switches(2, 1), "sites": 21, "results": corners()},
            {"size": switches(2, 2), "sites": 21, "results": corners()}]
    for order in (rows, rows[::-1]):
        assert buf.pick_switches(order)["size"] == switches(1, 2)
    tied = [{"size": switches(1, 2), "sites": 20, "results": corners(ss=result(reset=1.9))},
            {"size": switches(2, 1), "sites": 20, "results": corners(ss=result(reset=1.5))}]
    for order in (tied, tied[::-1]):
        assert buf.pick_switches(order)["size"] == switches(2, 1)
    assert buf.pick_switches(rows[:1]) is None
