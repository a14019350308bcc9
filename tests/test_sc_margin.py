"""Tests of the SC-DTPMOS margin bench: netlist probing, waveform measures, the supply search and hand checks."""

import json
import math
import os
import re
import runpy
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from zuni import margin
from zuni.extracted import PS2NW_MODEL, kit_value
from zuni.pincap import read_subckt
from zuni.spice import GMIN, SpiceError, model_library
from zuni.verilog import text

from built import SPEC_RUNS, bench_figures, built, shown

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sc_margin"
CASE = CASES / "inv_scdtp_1.spice"
NO_SWITCH = CASES / "inv_scdtp_1_no_switch.spice"
PROJECT = ROOT / "build" / "zuni_extracted" / "inv_scdtp_1.spice"
PROJECT_ISLANDS = ROOT / "build" / "cells" / "inv_scdtp_1" / "inv_scdtp_1.islands.json"
LIBERTY = ROOT / "build" / "lib" / "zuni_wells__tt_027C_0v40.lib"
SOURCE = ROOT / "cells" / "inv_scdtp_1" / "inv_scdtp_1.py"
BENCH = ROOT / "benches" / "sc_margin.py"
CORNER = "tt_027C_0v40"

CELL = "inv_scdtp_1"
VDD = 0.4
TEMP_C = 27
KELVIN = 273.15
BOLTZMANN_OVER_Q = 8.617333e-5

# the island of the 14-site layout that the case netlists come from
CASE_ISLAND = {"net": "W", "area_um2": 1.3054, "perimeter_um": 4.58}


def islands(folder, entries=(CASE_ISLAND,)):
    path = folder / "islands.json"
    path.write_text(json.dumps({"cell": CELL, "islands": list(entries)}))
    return path


def header(folder):
    path = folder / "header.spice"
    path.write_text(f'* tt at {TEMP_C} C\n.lib "{model_library()}" tt\n.option seed=1 gmin={GMIN:g}\n'
                    f".temp {TEMP_C}\n.param vdd={VDD}\n")
    return path


def bench_process(*arguments, netlist, folder, env=None):
    environment = {"SIGNOFF_HEADER": str(header(folder)), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_DIR": str(folder / "run"), "SIGNOFF_VDD": str(VDD), "SIGNOFF_CORNER": "tt_027C_0v40"}
    environment.update(env or {})
    command = [sys.executable, str(BENCH), CELL, "--output", "Y", "--stage", "A:W", *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800,
                          env={**{key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")},
                               **{key: value for key, value in environment.items() if value is not None}})


def figures(stdout):
    return dict(re.findall(r"^(\w+) = (\S+)$", stdout, re.M))


def describe(tmp_path, netlist=CASE, switch=True):
    return margin.describe(netlist, CELL, "Y", [("A", "W")], SOURCE, islands(tmp_path), switch)


# stages and netlists

@pytest.mark.parametrize("bad", ["A", ":W", "A:", "A:W:X"])
def test_stage_needs_input_and_well(bad):
    with pytest.raises(margin.MarginError):
        margin.parse_stage(bad)


def test_stage_read():
    assert margin.parse_stage("mid:W2") == ("mid", "W2")


def test_describe_finds_both_switch_fingers(tmp_path):
    bench = describe(tmp_path)
    assert (bench.input, bench.output, bench.output_follows) == ("A", "Y", False)
    assert bench.stages == [margin.Stage("A", "w")]
    # one finger has its drain on the well, the other its source
    switches = {switch.device: switch.terminal for switch in bench.switches["w"]}
    assert switches == {"X6": 3, "X8": 1}


def test_well_junctions_of_the_cell(tmp_path):
    bench = describe(tmp_path)
    found = {(junction.device, junction.side): junction.into_well for junction in bench.junctions["w"]}
    # PMOS body on the well, both switch fingers' well side and both sides of the capacitor
    assert found == {("X0", "d"): 1, ("X0", "s"): 1, ("X6", "d"): 1, ("X8", "s"): 1, ("X7", "d"): 1, ("X7", "s"): 1}


def test_lookalikes_are_no_switch():
    subckt = read_subckt(CASES / "lookalikes.spice", "lookalikes")
    with pytest.raises(margin.MarginError, match="no switch from w"):
        margin.find_switches(subckt, margin.Stage("A", "w"), ["VGND"])


def test_junction_sides_and_signs():
    subckt = read_subckt(CASES / "lookalikes.spice", "lookalikes")
    found = {(junction.device, junction.side): junction.into_well for junction in margin.well_junctions(subckt, "w")}
    assert found == {("X0", "d"): 1, ("X0", "s"): 1, ("X1", "d"): 1, ("X2", "s"): 1, ("X3", "d"): 1,
                     ("X4", "d"): 1, ("X4", "s"): 1, ("X5", "s"): -1, ("X6", "d"): -1, ("X6", "s"): -1}


def test_switch_search_fails_without_a_switch(tmp_path):
    with pytest.raises(margin.MarginError, match="no switch"):
        describe(tmp_path, NO_SWITCH)


def test_margins_need_no_switch(tmp_path):
    bench = describe(tmp_path, NO_SWITCH, switch=False)
    assert bench.switches == {}
    assert "vzuni_switch" not in margin.probed_netlist(bench)


@pytest.mark.parametrize("netlist, message", [
    (CASES / "no_ends.spice", "no .ends"),
    (CASES / "unknown_device.spice", "no kit transistor"),
    (CASES / "missing.spice", "no such netlist"),
])
def test_garbled_netlist_fails(tmp_path, netlist, message):
    with pytest.raises(SpiceError, match=message):
        describe(tmp_path, netlist)


def test_well_must_be_in_the_netlist(tmp_path):
    with pytest.raises(margin.MarginError, match="no net W9"):
        margin.describe(CASE, CELL, "Y", [("A", "W9")], SOURCE, islands(tmp_path))


def test_well_must_be_inner(tmp_path):
    with pytest.raises(margin.MarginError, match="no SC stage"):
        margin.describe(CASE, CELL, "Y", [("Y", "A")], SOURCE, islands(tmp_path))


@pytest.mark.parametrize("content, message", [
    ("{not json", "no island report"),
    (json.dumps({"islands": [{"net": "W1", "area_um2": 1, "perimeter_um": 4}]}), "(?i)no island w"),
    (json.dumps({"islands": [{"net": "W", "area_um2": 0, "perimeter_um": 4}]}), "no positive area"),
    (json.dumps({"cells": []}), "no island report"),
])
def test_bad_island_report_fails(tmp_path, content, message):
    path = tmp_path / "islands.json"
    path.write_text(content)
    with pytest.raises(margin.MarginError, match=message):
        margin.describe(CASE, CELL, "Y", [("A", "W")], SOURCE, path)


def test_probed_netlist(tmp_path):
    bench = describe(tmp_path)
    path = tmp_path / "probed.spice"
    path.write_text(margin.probed_netlist(bench))
    probed = read_subckt(path, CELL)
    assert probed.ports == read_subckt(CASE, CELL).ports
    cards = {words[0]: words for words in probed.elements}
    # each finger's ground side goes through its own 0 V source, and nothing else moves
    assert cards["X6"][1:5] == ["w", "A", "zuni_switch0", "VGND"]
    assert cards["X8"][1:5] == ["zuni_switch1", "A", "w", "VGND"]
    assert cards["vzuni_switch0"] == ["vzuni_switch0", "zuni_switch0", "VGND", "0"]
    assert cards["vzuni_switch1"] == ["vzuni_switch1", "zuni_switch1", "VGND", "0"]
    assert cards["dzuni_ps2nw0"] == ["dzuni_ps2nw0", "zuni_ps2nw0", "w", margin.MODEL, "area=1.3054", "pj=4.58"]
    assert cards["vzuni_ps2nw0"] == ["vzuni_ps2nw0", "VGND", "zuni_ps2nw0", "0"]
    original = read_subckt(CASE, CELL).elements
    assert len(probed.elements) == len(original) + 4
    assert [words for words in probed.elements if words[0] not in ("X6", "X8") and "zuni" not in words[0]] == \
        [words for words in original if words[0] not in ("X6", "X8")]


def test_diode_card_has_no_capacitance():
    card = margin.diode_card()
    assert card.startswith(f".model {margin.MODEL} d")
    assert re.search(r"^\+ cj = 0$", card, re.M) and re.search(r"^\+ cjsw = 0$", card, re.M)
    assert "junction_mult" not in card and "ikr" not in card
    assert re.search(r"^\+ js = 4\.21e-018$", card, re.M)


@pytest.mark.parametrize("path, message", [
    (CASES / "ps2nw_no_cj.spice", "no cj and cjsw"),
    (CASES / "no_model.spice", "no diode model"),
    (CASES / "missing_model.spice", "No such file"),
])
def test_bad_diode_model_fails(path, message):
    with pytest.raises(margin.MarginError, match=message):
        margin.diode_card(path)


# waveform measures

def test_crossing_interpolates():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.1, 0.3, 0.1])
    assert margin.crossing(time, values, 0.2) == pytest.approx(1.5)
    assert margin.crossing(time, values, 0.2, rising=False) == pytest.approx(2.5)
    assert margin.crossing(time, values, 0.2, after=2.0) == pytest.approx(2.5)
    assert margin.crossing(time, values, 0.4) is None


def decay(end, start=0.2, tau=1.0):
    time = np.linspace(0.0, 20.0, 20001)
    return time, end + (start - end) * np.exp(-time / tau)


@pytest.mark.parametrize("end, inside", [(0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)])
def test_reset_just_inside_and_just_past_the_band(end, inside):
    time, values = decay(end)
    found = margin.settle_time(time, values, margin.RESET_BAND_V, 0.0)
    assert (found is not None) == inside


def test_reset_time_of_an_exponential():
    time, values = decay(0.0)
    assert margin.settle_time(time, values, 0.010, 0.0) == pytest.approx(math.log(20), rel=1e-4)


def test_reset_counts_the_last_exit():
    # the well dips below the band, comes back above it and then settles
    time = np.linspace(0.0, 10.0, 10001)
    values = np.where(time < 5, 0.2 - 0.04 * time, 0.012 * np.exp(-(time - 5)))
    found = margin.settle_time(time, values, 0.010, 0.0)
    assert found == pytest.approx(5 + math.log(1.2), abs=2e-3)


def test_reset_undershoot_counts_on_the_negative_side():
    time = np.linspace(0.0, 10.0, 10001)
    values = -0.03 * np.exp(-time)
    assert margin.settle_time(time, values, 0.010, 0.0) == pytest.approx(math.log(3), rel=1e-3)


def test_reset_inside_from_the_start():
    time = np.linspace(0.0, 1.0, 11)
    assert margin.settle_time(time, np.full(11, 0.001), 0.010, 0.3) == 0.3


def test_lowest_and_highest():
    time = np.linspace(0.0, 4.0, 5)
    values = np.array([-0.3, 0.2, -0.1, 0.4, 0.0])
    assert margin.lowest(time, values, 0.5) == (-0.1, 2.0)
    assert margin.lowest(time, values, 0.0) == (-0.3, 0.0)
    assert margin.highest(time, values, 0.5, 2.5) == 0.2
    assert margin.highest(time, values, 0.5, 3.0) == 0.4
    with pytest.raises(margin.MarginError):
        margin.highest(time, values, 4.5, 5.0)


@pytest.mark.parametrize("content, message", [
    ("time v(in) v(out)\n0 0 0.4\n1 0.2 0.3\n2 0.4 0\n", None),
    ("time v(in)\n0 0\n1 0.2\n2 0.4\n", "does not hold"),
    ("time v(out) v(in)\n0 0 0.4\n1 0.2 0.3\n2 0.4 0\n", "does not hold"),
    ("time v(in) v(out)\n0 0 0.4\n1 nan 0.3\n2 0.4 0\n", "not finite"),
    ("time v(in) v(out)\n0 0 0.4\n1 0.2\n2 0.4 0\n", "wave.txt"),
    ("time v(in) v(out)\n0 0 0.4\n", "does not hold"),
])
def test_waveform_file(tmp_path, content, message):
    path = tmp_path / "wave.txt"
    path.write_text(content)
    if message is None:
        time, values = margin.read_waveforms(path, ["v(in)", "v(out)"])
        assert list(time) == [0, 1, 2] and list(values["v(out)"]) == [0.4, 0.3, 0]
    else:
        with pytest.raises(margin.MarginError, match=message):
            margin.read_waveforms(path, ["v(in)", "v(out)"])


def test_missing_waveform_file(tmp_path):
    with pytest.raises(margin.MarginError):
        margin.read_waveforms(tmp_path / "none.txt", ["v(in)"])


def output_wave(start, end, rises, supply=VDD):
    time = np.linspace(0.0, 1.0, 101)
    return margin.Waveform(time, {"v(in)": np.zeros_like(time), "v(out)": np.linspace(start, end, 101)},
                           supply, rises, 0.5)


@pytest.mark.parametrize("end, settled", [(0.0399, True), (0.0401, False)])
def test_falling_output_just_inside_and_past_ten_percent(tmp_path, end, settled):
    bench = describe(tmp_path, switch=False)
    assert margin.settles(bench, output_wave(VDD, end, True), margin.SWING) == settled


@pytest.mark.parametrize("end, settled", [(0.3601, True), (0.3599, False)])
def test_rising_output_just_inside_and_past_ten_percent(tmp_path, end, settled):
    bench = describe(tmp_path, switch=False)
    assert margin.settles(bench, output_wave(0.0, end, False), margin.SWING) == settled


@pytest.mark.parametrize("start, at_rail", [(0.3601, True), (0.3599, False)])
def test_start_just_inside_and_past_ten_percent(tmp_path, start, at_rail):
    bench = describe(tmp_path, switch=False)
    assert margin.starts_at_rail(bench, output_wave(start, 0.0, True), margin.SWING) == at_rail


class FakeEdges:
    """Stands in for margin.edge: an inverter whose output crosses half supply `delays[rises]` after its input
    and takes `slews[rises]` from 20% to 80%. In a window shorter than `settles_at` it gets only halfway, and
    below `threshold` it sits at half supply."""

    def __init__(self, delays, slews, settles_at=0.0, threshold=0.0):
        self.delays, self.slews, self.settles_at, self.threshold = delays, slews, settles_at, threshold
        self.calls = []

    def __call__(self, spice, names, supply, rises, ramp, hold, step, label):
        self.calls.append((supply, rises, hold))
        time = np.linspace(0.0, hold, 4001)
        edge = 0.1 * hold
        swing = np.clip((time - edge - self.delays[rises]) / (self.slews[rises] / 0.6) + 0.5, 0, 1)
        if hold < self.settles_at:
            swing = np.minimum(swing, 0.5)
        out = supply * (1 - swing if rises else swing)
        if supply < self.threshold:
            out = np.full_like(time, supply / 2)
        driven = supply * (time >= edge) if rises else supply * (time < edge)
        return margin.Waveform(time, {"v(in)": driven, "v(out)": out}, supply, rises, edge)


@pytest.mark.parametrize("delays, slews", [({True: 3e-7, False: 2e-7}, {True: 1e-7, False: 2.5e-7}),
                                           ({True: 2e-7, False: 3e-7}, {True: 2.5e-7, False: 1e-7})])
def test_time_scale_takes_the_slower_edge(tmp_path, monkeypatch, delays, slews):
    bench = describe(tmp_path, switch=False)
    fake = FakeEdges(delays, slews, settles_at=5e-6)
    monkeypatch.setattr(margin, "edge", fake)
    span, slew = margin.time_scale(None, bench, VDD)
    assert span == pytest.approx(max(delays[rises] + slews[rises] for rises in (True, False)), rel=2e-3, abs=0)
    assert slew == pytest.approx(2.5e-7, rel=2e-3, abs=0)
    # 100 ns, 800 ns and 6.4 us windows for both edges
    assert [hold for _, _, hold in fake.calls] == pytest.approx([1e-7] * 2 + [8e-7] * 2 + [6.4e-6] * 2, rel=1e-9)


def test_time_scale_fails_when_nothing_settles(tmp_path, monkeypatch):
    bench = describe(tmp_path, switch=False)
    monkeypatch.setattr(margin, "edge", FakeEdges({True: 1e-7, False: 1e-7}, {True: 1e-7, False: 1e-7}, settles_at=1e3))
    with pytest.raises(margin.MarginError, match="does not settle"):
        margin.time_scale(None, bench, VDD)


def test_supply_check_starts_from_the_window_a_higher_supply_needed(tmp_path, monkeypatch):
    bench = describe(tmp_path, switch=False)
    span = 1e-6
    fake = FakeEdges({True: 1e-7, False: 1e-7}, {True: 1e-7, False: 1e-7},
                     settles_at=margin.SUPPLY_WINDOW_SPANS * span * margin.WINDOW_GROWTH ** 2)
    monkeypatch.setattr(margin, "edge", fake)
    check = margin.SupplyCheck(None, bench, span)
    assert check(0.3)
    assert len(fake.calls) == 6
    fake.calls.clear()
    assert check(0.2)
    assert len(fake.calls) == 2
    fake.calls.clear()
    # a higher supply than any seen so far starts again from the shortest window
    assert check(0.35)
    assert len(fake.calls) == 6


def test_supply_check_fails_below_the_threshold(tmp_path, monkeypatch):
    bench = describe(tmp_path, switch=False)
    fake = FakeEdges({True: 1e-7, False: 1e-7}, {True: 1e-7, False: 1e-7}, threshold=0.1)
    monkeypatch.setattr(margin, "edge", fake)
    check = margin.SupplyCheck(None, bench, 1e-6)
    assert check(0.1001)
    assert not check(0.0999)
    # a start off its rail fails at once, before any longer window
    assert fake.calls[-1][2] == pytest.approx(margin.SUPPLY_WINDOW_SPANS * 1e-6, rel=1e-9)


# whole stages on made-up waveforms

def stage_waves(bench, well_end=1e-4, dc_high=3e-4, settled_bump=0.0, low=-0.05, input_switches=True):
    """A rising and a falling run of an inverter: input edges at 1 s, output crossing half supply 0.4 s
    (rising input) and 0.25 s (falling input) later, the well decaying from 0.17 V with a 1 s time constant.
    """
    names = margin.vectors(bench)
    time = np.linspace(0.0, 20.0, 40001)
    ramp = np.clip((time - 0.9) / 0.2, 0, 1)
    rising = {name: np.zeros_like(time) for name in names}
    rising["v(in)"] = VDD * ramp if input_switches else np.zeros_like(time)
    rising["v(out)"] = VDD * (1 - np.clip((time - 1.2) / 0.4, 0, 1))
    rising["v(xdut.w)"] = np.where(time < 1.0, 0.17, well_end + (0.17 - well_end) * np.exp(-(time - 1.0)))
    rising["v(xdut.w)"] += settled_bump * (time > 15)
    falling = {name: np.zeros_like(time) for name in names}
    falling["v(in)"] = VDD * (1 - ramp)
    falling["v(out)"] = VDD * np.clip((time - 1.05) / 0.4, 0, 1)
    kick = np.exp(-((time - 1.3) / 0.1) ** 2)
    falling["v(xdut.w)"] = dc_high + (low - dc_high) * kick
    falling["i(v.xdut.vzuni_ps2nw0)"] = 1e-16 * kick
    for k, junction in enumerate(bench.junctions["w"]):
        falling[margin.junction_vector(junction)] = (k + 1) * 1e-12 * kick
    return [margin.Waveform(time, rising, VDD, True, 1.0), margin.Waveform(time, falling, VDD, False, 1.0)]


def test_stage_margins(tmp_path):
    bench = describe(tmp_path, switch=False)
    result = margin.stage_margins(bench, bench.stages[0], 0, stage_waves(bench))
    # the delay is the rising input's, not the 0.25 s of the falling one
    assert result.delay_s == pytest.approx(0.4, rel=1e-3)
    assert result.reset_s == pytest.approx(math.log((0.17 - 1e-4) / (0.010 - 1e-4)), rel=1e-3)
    assert result.reset_ratio == pytest.approx(result.reset_s / 0.4)
    assert result.well_high_v == pytest.approx(3e-4, abs=0)
    assert result.well_low_v == pytest.approx(-0.05, abs=1e-6)
    assert result.diode_a == pytest.approx(1e-16, rel=1e-3, abs=0)
    count = len(bench.junctions["w"])
    assert result.junction_a == pytest.approx(1e-16 + 1e-12 * count * (count + 1) / 2, rel=1e-3, abs=0)


@pytest.mark.parametrize("dc_high, bump, expected", [(3e-4, 0.0, 3e-4), (1e-5, 2e-3, 2e-3 + 1e-4)])
def test_well_high_is_the_greater_of_the_hold_and_the_dc_point(tmp_path, dc_high, bump, expected):
    bench = describe(tmp_path, switch=False)
    result = margin.stage_margins(bench, bench.stages[0], 0, stage_waves(bench, dc_high=dc_high, settled_bump=bump))
    assert result.well_high_v == pytest.approx(expected, rel=1e-3, abs=0)


def test_well_that_never_resets(tmp_path):
    bench = describe(tmp_path, switch=False)
    result = margin.stage_margins(bench, bench.stages[0], 0, stage_waves(bench, well_end=0.0101))
    assert result.reset_s is None and result.reset_ratio is None
    assert result.well_high_v > margin.RESET_BAND_V


def test_stage_input_that_does_not_switch_fails(tmp_path):
    bench = describe(tmp_path, switch=False)
    with pytest.raises(margin.MarginError, match="does not switch"):
        margin.stage_margins(bench, bench.stages[0], 0, stage_waves(bench, input_switches=False))


def test_runs_in_either_order(tmp_path):
    bench = describe(tmp_path, switch=False)
    waves = stage_waves(bench)
    first = margin.stage_margins(bench, bench.stages[0], 0, waves)
    second = margin.stage_margins(bench, bench.stages[0], 0, waves[::-1])
    assert first == second


# worst over the stages

def stage_result(well, ratio=1.0, high=1e-4, low=-0.05, diode=1e-16):
    return margin.StageResult(margin.Stage("A", well), 1.0, ratio, high, low, diode, 10 * diode)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_stages(order):
    results = [stage_result("W1", 1.9, 2e-3, -0.04, 2e-16), stage_result("W2", 1.2, 5e-3, -0.09, 1e-16)][::order]
    assert margin.worst_reset(results) == 1.9
    assert margin.worst_high(results) == 5e-3
    assert margin.worst_low(results) == -0.09
    assert margin.greatest(results, "diode_a") == 2e-16


@pytest.mark.parametrize("order", [1, -1])
def test_a_stage_that_never_resets_is_the_worst(order):
    results = [stage_result("W1", 1.9), stage_result("W2", None)][::order]
    assert margin.worst_reset(results) is None


def test_greatest_needs_every_stage():
    with pytest.raises(margin.MarginError):
        margin.greatest([stage_result("W1"), stage_result("W2")], "switch_peak_a")


# supply search

class Threshold:
    def __init__(self, volts):
        self.volts, self.asked = volts, []

    def __call__(self, supply):
        self.asked.append(supply)
        return supply >= self.volts


@pytest.mark.parametrize("volts", [0.0731, 0.1999, 0.2001, 0.3999])
def test_bisection_brackets_the_threshold(volts):
    check = Threshold(volts)
    found = margin.lowest_supply(check, 0.05, 0.4, 7)
    assert volts <= found < volts + 0.35 / 2 ** 7 + 1e-12
    assert len(check.asked) == 9


def test_bisection_when_the_top_fails():
    assert margin.lowest_supply(Threshold(0.41), 0.05, 0.4, 7) is None


def test_bisection_when_the_floor_passes():
    check = Threshold(0.01)
    assert margin.lowest_supply(check, 0.05, 0.4, 7) == 0.05
    assert check.asked == [0.4, 0.05]


# the bench's command line, where it fails before any simulation

@pytest.mark.parametrize("arguments, env, netlist, message", [
    ([], {"SIGNOFF_NETLIST": None}, CASE, "SIGNOFF_NETLIST is not set"),
    ([], {"SIGNOFF_VDD": "low"}, CASE, "no number"),
    ([], {}, CASES / "no_ends.spice", "no .ends"),
    (["--switch"], {}, NO_SWITCH, "no switch"),
    (["--stage", "A"], {}, CASE, "no INPUT:WELL"),
    (["--supply-steps", "0"], {}, CASE, "no count"),
])
def test_bench_fails_cleanly(tmp_path, arguments, env, netlist, message):
    done = bench_process("--islands", islands(tmp_path), *arguments, netlist=netlist, folder=tmp_path, env=env)
    assert done.returncode == 1
    assert message in done.stderr
    assert not figures(done.stdout)


def test_report_prints_failed_figures():
    lines = runpy.run_path(str(BENCH))["report"]([stage_result("W", None)], False, None)
    found = figures("\n".join(lines))
    assert found["reset_ratio"] == "failed" and found["min_vdd_v"] == "failed"
    assert float(found["well_high_mv"]) == pytest.approx(0.1)


# the bench as make signed it off, against hand checks and runs of their own

def line(bench, name, subckt, nodes):
    roles = {bench.input: "in", bench.output: "out"} | {port: "vdd" for port in bench.power} | \
        {port: "0" for port in bench.ground}
    return f"{name} {' '.join(nodes.get(roles[port], roles[port]) for port in bench.subckt.ports)} {subckt}"


def project_bench(switch=False):
    return margin.describe(PROJECT, CELL, "Y", [("A", "W")], SOURCE, PROJECT_ISLANDS, switch)


def small_signal(folder):
    """The well's capacitance and its coupling from A and from Y at 1 GHz, with A high, and a DC sweep of the
    supply with A high and with A low."""
    folder.mkdir(parents=True)
    bench = project_bench()
    well = bench.stages[0].well
    probed = folder / "probed.spice"
    probed.write_text(margin.probed_netlist(bench))
    injected = folder / "injected.spice"
    injected.write_text(margin.probed_netlist(bench, [f"izuni_ac {bench.substrate} {well} dc 0 ac 1"])
                        .replace(f".subckt {CELL} ", f".subckt {CELL}_injected ")
                        .replace(f".ends {CELL}", f".ends {CELL}_injected"))

    # xz: 1 A into the well; xa: 1 V on A; xy: 1 V on Y; xs1 and xs0: A high and low on a swept supply
    extra = [f'.include "{injected}"',
             line(bench, "xz", f"{CELL}_injected", {"in": "vdd", "out": "zy"}),
             *(line(bench, f"xzl{k}", CELL, {"in": "zy", "out": f"zl{k}"}) for k in range(4)),
             f"vha ha 0 dc {VDD} ac 1", line(bench, "xa", CELL, {"in": "ha", "out": "ay"}),
             *(line(bench, f"xal{k}", CELL, {"in": "ay", "out": f"al{k}"}) for k in range(4)),
             "vyy yy 0 dc 0 ac 1", line(bench, "xy", CELL, {"in": "vdd", "out": "yy"}),
             f"vsweep sweep 0 {VDD}", line(bench, "xs1", CELL, {"vdd": "sweep", "in": "sweep", "out": "s1"}),
             line(bench, "xs0", CELL, {"vdd": "sweep", "in": "0", "out": "s0"})]
    deck = margin.deck(bench, header(folder), probed, VDD, margin.diode_card(), loads=0)
    deck = deck.replace(".end\n", "\n".join(extra) + "\n.end\n")
    with margin.session(folder / "spice", deck) as spice:
        log = spice.command(f"ac lin 1 1e9 1e9\nprint real(v(xz.{well})) imag(v(xz.{well})) real(v(xa.{well})) "
                            f"real(v(xy.{well}))")
        spice.command("dc vsweep 0.04 0.2 0.0025\nwrdata sweep.txt v(s1) v(s0)")
    small = {name: float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", log, re.M)}
    admittance = 1 / complex(small[f"real(v(xz.{well}))"], small[f"imag(v(xz.{well}))"])
    return {"well_c": admittance.imag / (2 * math.pi * 1e9), "from_a": small[f"real(v(xa.{well}))"],
            "from_y": small[f"real(v(xy.{well}))"], "sweep": np.loadtxt(folder / "spice" / "sweep.txt", skiprows=1)}


def built_wave(path, names, rises):
    time, values = margin.read_waveforms(built(path, PROJECT), names)
    return margin.Waveform(time, values, VDD, rises, margin.crossing(time, values["v(in)"], VDD / 2, rises))


def built_run(name, switch, runs=SPEC_RUNS):
    """One of signoff's runs of the margin bench at TT, read back from its run folder: the waveforms, the
    output slew of its first runs and the stage's figures, which must give what the bench printed."""
    found = bench_figures(name, CORNER, PROJECT, PROJECT_ISLANDS, runs=runs)
    folder = runs / name / CORNER / ("switch" if switch else "margin")
    bench = project_bench(switch)
    first = [built_wave(folder / f"first_{edge}.txt", ["v(in)", "v(out)"], rises)
             for edge, rises in (("rise", True), ("fall", False))]
    slews = [margin.output_slew(bench, wave) for wave in first]

    names = margin.vectors(bench, switch)
    waves = [built_wave(folder / f"{edge}.txt", names, rises) for edge, rises in (("rise", True), ("fall", False))]
    result = margin.stage_margins(bench, bench.stages[0], 0, waves, switch)

    well = bench.stages[0].well.lower()
    if switch:
        expected = {"switch_peak_a": result.switch_peak_a, f"switch_peak_a_{well}": result.switch_peak_a}
    else:
        expected = {f"well_high_mv_{well}": result.well_high_v * 1e3, f"reset_s_{well}": result.reset_s,
                    f"delay_s_{well}": result.delay_s, f"well_low_v_{well}": result.well_low_v,
                    "diode_current_a": result.diode_a, "junction_current_a": result.junction_a}
    for key, value in expected.items():
        if key not in found or float(found[key]) != pytest.approx(value, rel=1e-5, abs=0):
            pytest.fail(f"the waveforms in {shown(folder)} give {key} = {value:.6g}, and the bench "
                        f"printed {found.get(key)}: run make first")
    return {"bench": bench, "figures": found, "waves": waves, "result": result, "slew": max(slews)}


@pytest.fixture(scope="module")
def signed_off():
    """The margin and switch runs of inv_scdtp_1 at TT from make's signoff run."""
    built(LIBERTY, PROJECT)
    return {"margin": built_run("margin_inv_scdtp_1", False), "switch": built_run("switch_inv_scdtp_1", True)}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The hand check's small-signal and DC runs, and the bench on the switch-deleted case, two at once."""
    built(PROJECT)
    built(PROJECT_ISLANDS)
    folder = tmp_path_factory.mktemp("sc_margin")
    (folder / "no_switch").mkdir()
    with ThreadPoolExecutor(2) as pool:
        deleted = pool.submit(bench_process, "--islands", islands(folder / "no_switch"), "--supply-steps", "1",
                              netlist=NO_SWITCH, folder=folder / "no_switch")
        small = pool.submit(small_signal, folder / "small")
        yield {"deleted": deleted.result(), "small": small.result()}


def test_run_that_does_not_give_its_printed_figures_fails(tmp_path):
    source = SPEC_RUNS / "margin_inv_scdtp_1" / CORNER
    copy = tmp_path / "margin_inv_scdtp_1" / CORNER
    shutil.copytree(built(source / "command.log").parent, copy)
    log = copy / "command.log"
    assert "\ndelay_s_w = " in log.read_text()
    log.write_text(log.read_text().replace("\ndelay_s_w = ", "\ndelay_s_w = 2"))
    with pytest.raises(pytest.fail.Exception, match="give delay_s_w = .* and the bench printed 2"):
        built_run("margin_inv_scdtp_1", False, tmp_path)


def test_bench_prints_every_figure(signed_off):
    found = {name: float(value) for name, value in signed_off["margin"]["figures"].items()}
    for name in ("well_high_mv", "reset_ratio", "min_vdd_v", "well_low_v", "diode_current_a", "junction_current_a",
                 "well_high_mv_w", "reset_ratio_w", "reset_s_w", "delay_s_w", "well_low_v_w"):
        assert math.isfinite(found[name]), name
    assert found["well_high_mv"] == found["well_high_mv_w"]
    assert found["reset_ratio"] == pytest.approx(found["reset_s_w"] / found["delay_s_w"], rel=1e-5)
    assert margin.SUPPLY_FLOOR_V < found["min_vdd_v"] <= VDD


def test_switch_deleted_fails_the_well_high_figure(runs):
    done = runs["deleted"]
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert float(found["well_high_mv"]) > 10
    assert found["reset_ratio"] == "failed"
    assert "still more than 10 mV from ground" in done.stderr


def test_lowest_supply_against_a_dc_sweep(signed_off, runs):
    """The bench's supply lies above the lowest one at which both DC levels are within 10% of the rails."""
    sweep = runs["small"]["sweep"]
    supply, high_in, low_in = sweep[:, 0], sweep[:, 1], sweep[:, 2]
    holds = (high_in <= margin.SWING * supply) & (low_in >= (1 - margin.SWING) * supply)
    assert holds[-1] and not holds[0]
    dc_lowest = supply[np.nonzero(~holds)[0][-1] + 1]
    found = float(signed_off["margin"]["figures"]["min_vdd_v"])
    assert dc_lowest - 0.0025 <= found <= 1.5 * dc_lowest


def test_delay_against_the_liberty(signed_off):
    """The bench's delay on A's rising edge against cell_fall at its own input slew and four pin loads."""
    run = signed_off["margin"]
    library = parse_liberty(LIBERTY.read_text())
    cell = next(group for group in library.get_groups("cell") if text(group.args[0]) == CELL)
    pin = next(group for group in cell.get_groups("pin") if text(group.args[0]) == "A")
    output = next(group for group in cell.get_groups("pin") if text(group.args[0]) == "Y")
    table = output.get_groups("timing")[0].get_groups("cell_fall")[0]
    slews = [float(value) for value in text(table.get("index_1")[0]).split(",")]
    loads = [float(value) for value in text(table.get("index_2")[0]).split(",")]
    values = np.array([[float(value) for value in text(row).split(",")] for row in table.get("values")])
    slew_ns, load_ff = run["slew"] * 1e9, 4 * float(pin.get("capacitance"))
    by_load = [np.interp(load_ff, loads, row) for row in values]
    expected = float(np.interp(slew_ns, slews, by_load)) * 1e-9
    assert run["result"].delay_s == pytest.approx(expected, rel=0.10, abs=0)


def ps2nw_current(area_um2, perimeter_um, forward_v, temp_c):
    """The kit's level-3 diode in closed form.

    With the kit's scale option and the model's own area factor, ngspice takes js per um2 and jsw per um of
    the numbers in the instance line. It scales the sidewall's saturation current with temperature by the
    sidewall emission coefficient ns, which the kit leaves at its default of 1, while both parts take n in
    the bias term; against ngspice's own DC sweep at 27 C this agrees to 1e-6 from 0 to 0.2 V.
    """
    value = {name: kit_value(PS2NW_MODEL, name) for name in ("js", "jsw", "n", "xti", "eg", "tref")}
    temp, nominal = temp_c + KELVIN, value["tref"] + KELVIN
    thermal = BOLTZMANN_OVER_Q * temp

    def scale(emission):
        return (temp / nominal) ** (value["xti"] / emission) * \
            math.exp((temp / nominal - 1) * value["eg"] / (emission * thermal))

    saturation = value["js"] * area_um2 * scale(value["n"]) + value["jsw"] * perimeter_um * scale(1.0)
    return saturation * math.expm1(forward_v / (value["n"] * thermal)) + GMIN * forward_v


def test_diode_current_against_its_closed_form(signed_off):
    run = signed_off["margin"]
    found = run["result"]
    island = run["bench"].islands[run["bench"].stages[0].well]
    expected = ps2nw_current(island.area_um2, island.perimeter_um, -found.well_low_v, TEMP_C)
    assert found.well_low_v < 0
    assert found.diode_a == pytest.approx(expected, rel=1e-3, abs=0)
    assert found.junction_a > found.diode_a


def test_well_low_against_charge_sharing(signed_off, runs):
    """The kick against the small-signal coupling from A and Y at the DC point with A high.

    That coupling overstates the kick, because the capacitor's and the PMOS's gate capacitance to the well
    both fall as A goes low, and the junctions start to recover the well during A's ramp. The bench reads
    about two thirds of it on the 14-site inv_scdtp_1 at TT, and a factor of 2 either way or a kick read
    from the rising run falls outside.
    """
    run, small = signed_off["margin"], runs["small"]
    falling = run["waves"][1]
    well = margin.probe(run["bench"], run["bench"].stages[0].well)
    at = falling.time[np.argmin(falling[well])]
    moved_a = margin.value_at(falling.time, falling["v(in)"], at) - falling["v(in)"][0]
    moved_y = margin.value_at(falling.time, falling["v(out)"], at) - falling["v(out)"][0]
    expected = small["from_a"] * moved_a + small["from_y"] * moved_y
    ratio = (run["result"].well_low_v - falling[well][0]) / expected
    assert 0.5 <= ratio <= 1.0


def after_ramp(run):
    """The rising run just after A's ramp ends, where no current couples in from A."""
    rising = run["waves"][0]
    end = rising.edge_s + run["slew"] / (margin.SLEW_HIGH - margin.SLEW_LOW) / 2
    k = int(np.searchsorted(rising.time, end * (1 + 1e-6)))
    return rising, k


def test_switch_peak_against_well_capacitance(signed_off, runs):
    """The switch's peak current against the well's C dV/dt, less the charge that the falling Y pushes in."""
    run, small = signed_off["switch"], runs["small"]
    rising, k = after_ramp(run)
    well = margin.probe(run["bench"], run["bench"].stages[0].well)
    step = rising.time[k + 1] - rising.time[k]
    slope_w = (rising[well][k + 1] - rising[well][k]) / step
    slope_y = (rising["v(out)"][k + 1] - rising["v(out)"][k]) / step
    expected = small["well_c"] * (-slope_w + small["from_y"] * slope_y)
    assert run["result"].switch_peak_a == pytest.approx(expected, rel=0.2, abs=0)


def test_reset_time_against_a_subthreshold_switch(signed_off, runs):
    """Reset from A's half-supply crossing: half the ramp, then the well discharged by a subthreshold switch.

    The switch carries I (1 - exp(-V/Vt)) with I its current as the ramp ends, so the well takes
    C / I [V - 0.01 V + Vt ln((1 - exp(-V/Vt)) / (1 - exp(-0.01 V/Vt)))] from the level V there down to 10 mV.
    """
    run, small = signed_off["switch"], runs["small"]
    rising, k = after_ramp(run)
    well = margin.probe(run["bench"], run["bench"].stages[0].well)
    thermal = BOLTZMANN_OVER_Q * (TEMP_C + KELVIN)
    level = rising[well][k]
    current = sum(rising[f"i(v.xdut.{margin.switch_source(index)})"][k] for index in range(2))
    band = margin.RESET_BAND_V
    tail = level - band + thermal * math.log(math.expm1(-level / thermal) / math.expm1(-band / thermal))
    expected = rising.time[k] - rising.edge_s + small["well_c"] / current * tail
    assert run["result"].reset_s == pytest.approx(expected, rel=0.3, abs=0)
