"""Tests of the NCB well history: the stack search, the pick, the history file, the bench and a hand check."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from zuni import history, ncb_history, standin
from zuni.characterise import Corner
from zuni.extracted import junction_capacitance
from zuni.history import HistoryError, Point
from zuni.ncb_history import Stack
from zuni.pincap import read_subckt
from zuni.spice import GMIN, Session, model_library

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ncb_history"
NETLIST = CASES / "nor2_ncbdtp_1.spice"
SOURCE = CASES / "nor2_function.py"
BENCH = ROOT / "benches" / "ncb_margin.py"
WRITER = ROOT / "benches" / "ncb_history.py"
CELL = "nor2_ncbdtp_1"

TT = Corner("tt_027C_0v40", "tt", 0.4, 27)
SS = Corner("ss_n40C_0v40", "ss", 0.4, -40)
CORNERS = (TT, SS)

# the control run against the Liberty, and the hand check's band, which a factor of 2 leaves
CONTROL_TOLERANCE = 1e-4
HAND_BAND = (0.8, 1.25)


def liberty(corner):
    return CASES / f"zuni_wells__{corner.name}.lib"


def stack():
    return ncb_history.find_stack(NETLIST, CELL, "Y")


def point(corner):
    return history.liberty_point(liberty(corner), CELL, stack().arc)


# the stack

def test_stack_of_the_cell():
    found = stack()
    assert (found.top, found.bottom, found.well, found.mid, found.switches) == ("A", "B", "wb", "mid", ("X4",))
    assert found.arc == history.Arc("A", "Y", False, True)


def test_stack_the_other_way_round():
    found = ncb_history.find_stack(CASES / "nor2_swapped.spice", CELL, "Y")
    assert (found.top, found.bottom, found.well) == ("B", "A", "wa")


def test_names_given_must_agree():
    found = ncb_history.find_stack(NETLIST, CELL, "y", top="a", bottom="b", well="WB")
    assert (found.output, found.top, found.bottom, found.well) == ("Y", "A", "B", "wb")
    with pytest.raises(HistoryError, match="no NCB stack with top B; the netlist has top A bottom B well wb"):
        ncb_history.find_stack(NETLIST, CELL, "Y", top="B")
    with pytest.raises(HistoryError, match="no NCB stack with well w"):
        ncb_history.find_stack(NETLIST, CELL, "Y", well="w")


def test_two_stacks_need_names():
    netlist = CASES / "nor2_two_stacks.spice"
    with pytest.raises(HistoryError, match="has 2 NCB stacks"):
        ncb_history.find_stack(netlist, CELL, "Y")
    assert ncb_history.find_stack(netlist, CELL, "Y", well="wc").switches == ("X9",)


def no_ends(folder):
    path = folder / "no_ends.spice"
    path.write_text(NETLIST.read_text().replace(f".ends {CELL}\n", ""))
    return path


@pytest.mark.parametrize("netlist, output, message", [
    (CASES / "nor2_no_switch.spice", "Y", "has no NCB stack"),
    (CASES / "nor2_switch_on.spice", "Y", "has no NCB stack"),
    (CASES / "nor2_third_input.spice", "Y", r"inputs besides A and B \(C\)"),
    (CASES / "nor2_unknown_model.spice", "Y", "no kit transistor"),
    (NETLIST, "X", "has no port X"),
    (CASES / "none.spice", "Y", "no such netlist"),
    (no_ends, "Y", "has no .ends"),
])
def test_netlist_that_fails(tmp_path, netlist, output, message):
    path = netlist(tmp_path) if callable(netlist) else netlist
    with pytest.raises(HistoryError, match=message):
        ncb_history.find_stack(path, CELL, output)


def test_function_must_be_a_nor_of_the_stack():
    ncb_history.check_function(stack(), "!(A+B)")
    ncb_history.check_function(stack(), "!(B|A)")
    with pytest.raises(HistoryError, match="no NOR"):
        ncb_history.check_function(stack(), "!(A&B)")
    with pytest.raises(HistoryError, match="not a function of A and B alone"):
        ncb_history.check_function(stack(), "!A")
    with pytest.raises(HistoryError, match=CELL):
        ncb_history.check_function(stack(), "!(A+")


# the pick and the file

CASE_STACK = Stack(CELL, ("A", "B", "VGND", "VPWR", "Y"), ("VPWR",), ("VGND",), "Y", "A", "B", "wb", "mid", ("X4",))
TT_POINT = Point(500e-9, 16e-15, 450e-9, 200e-9, 700e-9)
SS_POINT = Point(90e-6, 15e-15, 74e-6, 30e-6, 130e-6)


def rows(point, overs):
    return [{"multiple": multiple, "held": multiple * point.unit, "delay": point.delay * (1 + fraction),
             "wells": {"wb": 0.3, "mid": 0.1}, "start": {"wb": 0.39}} for multiple, fraction in overs]


def control(point, fraction=0.0):
    return {"delay": point.delay * (1 + fraction)}


def case_text(tt_overs, ss_overs=((1, 0.0), (50, 0.0))):
    studies = [(TT, "build/lib/zuni_wells__tt_027C_0v40.lib", TT_POINT, 1.6e-4, rows(TT_POINT, tt_overs),
                control(TT_POINT, 1e-5)),
               (SS, "build/lib/zuni_wells__ss_n40C_0v40.lib", SS_POINT, 6e-5, rows(SS_POINT, ss_overs),
                control(SS_POINT))]
    return ncb_history.history_text(f"build/zuni_extracted/{CELL}.spice", CASE_STACK, studies)


def chosen(tt_overs):
    return history.parse(case_text(tt_overs))["tt_027C_0v40"]


def test_just_past_the_limit_fails():
    # the file gives over_pct to 0.001%, so the step past the limit is one such count
    found = chosen([(1, 0.05002), (2, 0.05), (3, 0.01), (5, 0.0)])
    assert found.delays == 2
    assert found.pulse == pytest.approx(2 * TT_POINT.unit, rel=1e-6, abs=0)
    assert chosen([(1, -0.05002), (2, -0.05), (5, 0.0)]).delays == 2


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_unequal_delays_pick_the_shortest_passing_gap(order):
    overs = [(1, 0.01), (1.5, 0.2), (2, 0.07), (3, 0.02), (5, 0.0), (10, 0.003)][::order]
    found = chosen(overs)
    assert found.delays == 3 and not found.first
    assert found.width == pytest.approx(3 * TT_POINT.unit + TT_POINT.slew / 0.6, rel=1e-5, abs=0)
    assert case_text(overs) == case_text(overs[::-1])
    assert chosen([(1, 0.0), (2, 0.2), (3, 0.0)][::order]).delays == 3
    assert chosen([(1, 0.0), (2, 0.01), (3, 0.0)][::order]).first


def test_no_gap_holds():
    text = case_text([(1, 0.3), (10, 0.2), (50, 0.0501)])
    assert "shortest_us none\nshortest_fall_delays none\n" in text
    found = history.parse(text)
    assert found["tt_027C_0v40"] == history.Shortest(None, None, None, False, 0.0501)
    assert found["ss_n40C_0v40"].delays == 1 and found["ss_n40C_0v40"].longest == 0


def test_file_layout():
    lines = case_text([(1, 0.0), (50, 0.0)]).splitlines()
    assert lines[0] == f"# generated by benches/ncb_history.py from build/zuni_extracted/{CELL}.spice"
    assert ["fall_delays", "gap_us", "rise_ns", "over_pct", "wb_mv", "mid_mv"] in [line.split() for line in lines]
    for line in ("cell nor2_ncbdtp_1", "arc A fall Y rise", "stack A B wb", "limit_pct 5", "settle_ns 700",
                 "wb_dc_mv 0.16", "wb_start_mv 390.00", "cell_rise_ns 450", "cell_fall_ns 700",
                 "control_rise_ns 450.005", "control_over_pct 0.001"):
        assert line in lines


def garble(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("change, message", [
    (lambda text: garble(text, "benches/ncb_history.py", "benches/other_history.py"), "first line"),
    (lambda text: re.sub(r"^(fall_delays +)gap_us", r"\1pulse_us", text, count=1, flags=re.M), "no gap_us column"),
    (lambda text: garble(text, "shortest_us 0.7\n", "shortest_us none\n"), "given as none"),
    (lambda text: garble(text, "shortest_fall_delays 1\n", "shortest_fall_delays none\n"), "given as none"),
    (lambda text: garble(text, "shortest_us 0.7\n", "shortest_us nothing\n"), "no number"),
    (lambda text: garble(text, "settle_ns 700", "settle_ns none"), "no number"),
    (lambda text: re.sub(r"^( +)50 ", r"\g<1>5x ", text, count=1, flags=re.M), "not understood"),
])
def test_garbled_file(tmp_path, change, message):
    path = tmp_path / "garbled.history"
    path.write_text(change(case_text([(1, 0.0), (50, 0.0)])))
    with pytest.raises(HistoryError, match=message):
        history.read_shortest(path)


def test_none_where_a_gap_holds_and_a_figure_where_none_does():
    holding = case_text([(1, 0.0), (50, 0.0)])
    failing = case_text([(1, 0.3), (50, 0.3)])
    stated = re.search(r"shortest_us (\S+)\nshortest_fall_delays (\S+)", holding)
    with pytest.raises(HistoryError, match="no pulse holds"):
        history.parse(failing.replace("shortest_us none\nshortest_fall_delays none",
                                      f"shortest_us {stated[1]}\nshortest_fall_delays {stated[2]}", 1))


def test_missing_file(tmp_path):
    with pytest.raises(HistoryError, match="No such file"):
        history.read_shortest(tmp_path / "none.history")


# the command bench's figures

def load_bench():
    sys.path.insert(0, str(ROOT / "benches"))
    try:
        import ncb_margin
    finally:
        sys.path.remove(str(ROOT / "benches"))
    return ncb_margin


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_report_picks_the_shortest_passing_gap(order):
    found = dict(line.split(" = ") for line in load_bench().report(
        TT_POINT, 1.6e-4, rows(TT_POINT, [(1, 0.01), (2, 0.07), (3, 0.02), (50, -0.001)][::order]),
        control(TT_POINT, 0.002)))
    assert found["shortest_fall_delays"] == "3"
    assert float(found["shortest_gap_s"]) == pytest.approx(3 * TT_POINT.unit, rel=1e-5, abs=0)
    assert float(found["worst_over_pct"]) == pytest.approx(7, rel=1e-5, abs=0)
    assert float(found["longest_over_pct"]) == pytest.approx(-0.1, rel=1e-5, abs=0)
    assert float(found["well_dc_mv"]) == pytest.approx(0.16, rel=1e-5, abs=0)
    assert float(found["control_over_pct"]) == pytest.approx(0.2, rel=1e-5, abs=0)


def test_report_of_an_arc_that_never_holds():
    found = dict(line.split(" = ") for line in load_bench().report(
        TT_POINT, 1.6e-4, rows(TT_POINT, [(1, 0.01), (50, 0.05 + 1e-6)]), control(TT_POINT)))
    assert found["shortest_fall_delays"] == "failed" and found["shortest_gap_s"] == "failed"


# the command bench as signoff runs it

def header(folder, corner=TT, section=None):
    path = folder / "header.spice"
    path.write_text(f'* {corner.process} at {corner.temp:g} C\n.lib "{model_library()}" {section or corner.process}\n'
                    f".option seed=1 gmin={GMIN:g}\n.temp {corner.temp:g}\n.param vdd={corner.vdd}\n")
    return path


def bench_process(*arguments, netlist=NETLIST, folder, corner=TT, env=None, section=None):
    environment = {"SIGNOFF_HEADER": str(header(folder, corner, section)), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_DIR": str(folder / "run"), "SIGNOFF_VDD": str(corner.vdd), "SIGNOFF_CORNER": corner.name}
    environment.update(env or {})
    command = [sys.executable, str(BENCH), CELL, "Y", "--source", str(SOURCE.relative_to(ROOT)),
               "--liberty", str(CASES.relative_to(ROOT) / "zuni_wells__{corner}.lib"), *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600,
                          env={**{key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")},
                               **{key: value for key, value in environment.items() if value is not None}})


@pytest.mark.parametrize("arguments, env, netlist, section, message", [
    ([], {"SIGNOFF_NETLIST": None}, NETLIST, None, "SIGNOFF_NETLIST is not set"),
    ([], {"SIGNOFF_CORNER": None}, NETLIST, None, "SIGNOFF_CORNER is not set"),
    ([], {"SIGNOFF_CORNER": "ff_085C_0v40"}, NETLIST, None, "no such Liberty"),
    ([], {}, CASES / "nor2_no_switch.spice", None, "has no NCB stack"),
    (["--gaps", "1,x"], {}, NETLIST, None, "no list of numbers"),
    (["--gaps", "1,0"], {}, NETLIST, None, "longer than zero"),
    (["--top", "B"], {}, NETLIST, None, "no NCB stack with top B"),
    (["--gaps", "1"], {}, NETLIST, "nokit", "ngspice"),
])
def test_bench_fails_cleanly(tmp_path, arguments, env, netlist, section, message):
    done = bench_process(*arguments, netlist=netlist, folder=tmp_path, env=env, section=section)
    assert done.returncode == 1
    assert message in done.stderr
    assert " = " not in done.stdout


def printed(stdout):
    return dict(re.findall(r"^(\w+) = (\S+)$", stdout, re.M))


def test_bench_prints_every_figure(tmp_path):
    done = bench_process("--gaps", "1,50", folder=tmp_path)
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout)
    assert set(found) == {"shortest_fall_delays", "shortest_gap_s", "worst_over_pct", "longest_over_pct",
                          "control_over_pct", "cell_rise_s", "cell_fall_s", "well_dc_mv", "well_start_mv",
                          "well_longest_mv"}
    assert float(found["cell_rise_s"]) == pytest.approx(point(TT).delay, rel=1e-5, abs=0)


# the study on the schematic stand-in

def sweep(corner, folder):
    return ncb_history.sweep(stack(), NETLIST.resolve(), ncb_history.preamble(corner), corner.vdd, point(corner),
                             history.MULTIPLES, folder / corner.name)


@pytest.fixture(scope="module")
def studies(tmp_path_factory):
    """The full sweep at both corners, one ngspice run each."""
    folder = tmp_path_factory.mktemp("ncb_history")
    with ThreadPoolExecutor(2) as pool:
        jobs = {corner.name: pool.submit(sweep, corner, folder) for corner in CORNERS}
        return {name: job.result() for name, job in jobs.items()}


def pairs(corner, found):
    return [(row["held"], history.over(row["delay"], point(corner).delay)) for row in found[1]]


@pytest.mark.parametrize("corner", CORNERS, ids=[corner.name for corner in CORNERS])
def test_control_matches_the_liberty(studies, corner):
    """From the arc's own DC point the bench measures the Liberty's delay, so the sweep's excess is history."""
    control = studies[corner.name][2]
    assert control["delay"] == pytest.approx(point(corner).delay, rel=CONTROL_TOLERANCE, abs=0)


@pytest.mark.parametrize("fraction, passes", [(0.01 - 1e-9, True), (-0.01 + 1e-9, True), (0.01 + 1e-6, False),
                                              (-0.01 - 1e-6, False), (math.nan, False)])
def test_control_just_inside_and_past_its_limit(fraction, passes):
    if passes:
        assert ncb_history.check_control(CASE_STACK, TT.name, TT_POINT, control(TT_POINT, fraction)) == \
            pytest.approx(fraction, abs=1e-12)
    else:
        with pytest.raises(HistoryError, match="does not describe this netlist"):
            ncb_history.check_control(CASE_STACK, TT.name, TT_POINT, control(TT_POINT, fraction))


@pytest.mark.parametrize("corner", CORNERS, ids=[corner.name for corner in CORNERS])
def test_well_is_stranded_high(studies, corner):
    """The mechanism: the well is high after the long hold and is still high when A falls, against a
    DC point near ground."""
    level, found, _ = studies[corner.name]
    assert abs(level) < 0.005
    assert all(row["start"]["wb"] > 0.3 and row["wells"]["wb"] > 0.25 for row in found)
    assert all(row["wells"]["mid"] < row["start"]["wb"] for row in found)


@pytest.mark.parametrize("corner", CORNERS, ids=[corner.name for corner in CORNERS])
def test_minimum_switch_holds_after_no_gap(studies, corner):
    """The stand-in has a single 0.42 um switch, the size before the cell's own study. Its arc is 26% (TT) and
    30% (SS -40 C) over the Liberty after every gap up to 50 fall delays, which is why the drawn cell's switch
    is sized for recovery."""
    with pytest.raises(HistoryError, match="the longest pulse"):
        history.shortest(pairs(corner, studies[corner.name]))


def test_writer_round_trip(tmp_path):
    build = tmp_path / "build"
    (build / "zuni_extracted").mkdir(parents=True)
    (build / "lib").mkdir()
    (build / "zuni_extracted" / f"{CELL}.spice").write_text(NETLIST.read_text())
    for corner in CORNERS:
        (build / "lib" / liberty(corner).name).write_text(liberty(corner).read_text())
    out = tmp_path / f"{CELL}.history"
    command = [sys.executable, str(WRITER), CELL, "Y", "--gaps", "1,50", "--corner", TT.name, "--build", str(build),
               "--source", str(SOURCE), "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    assert history.read_shortest(out)[TT.name].pulse is None
    assert "stack A B wb" in out.read_text().splitlines()

    (build / "zuni_extracted" / f"{CELL}.spice").write_text(NETLIST.read_text())
    os.utime(build / "lib" / liberty(TT).name, (0, 0))
    out.unlink()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 1 and "is older than" in done.stderr and not out.exists()


# hand check of the well's discharge

DISCHARGE_FROM, DISCHARGE_TO = 0.30, 0.15


def crossing(time, values, level, after):
    k = int(np.argmax((time > after) & (values < level)))
    if k == 0:
        pytest.fail(f"the well does not fall through {level} V after {after:.4g} s")
    return time[k - 1] + (level - values[k - 1]) * (time[k] - time[k - 1]) / (values[k] - values[k - 1])


def discharge(folder):
    """B falls with A low, so mid stays near VPWR and the switch is fully on while the well falls."""
    found, reference = stack(), point(TT)
    ramp = reference.slew / 0.6
    stop = 2 * ramp + 20 * reference.unit
    with Session(folder, ncb_history.deck(found, NETLIST.resolve(), TT.vdd, ncb_history.preamble(TT))) as spice:
        spice.command("\n".join([
            f"alter cload = {reference.load:.6g}",
            f"alter @vbottom[pwl] = [ 0 {TT.vdd:g} {ramp:.6g} {TT.vdd:g} {2 * ramp:.6g} 0 {stop:.6g} 0 ]",
            f"tran {stop / 4000:.6g} {stop:.6g} 0 {reference.unit / 400:.6g}",
            "wrdata wave.txt v(out) v(xcell.wb) v(xcell.mid)"]))
    data = np.loadtxt(folder / "wave.txt")
    time, out, well, mid = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    start = crossing(time, well, DISCHARGE_FROM, 2 * ramp)
    end = crossing(time, well, DISCHARGE_TO, start)
    inside = (time >= start) & (time <= end)
    return {"seconds": end - start, "out_moved": np.interp(end, time, out) - np.interp(start, time, out),
            "mid": float(np.mean(mid[inside]))}


def well_terms(folder, mid):
    """The well's capacitance and its coupling from Y at 1 GHz with the well held at mid-swing, A and B low and
    Y at VPWR, and the switch's current from a bare copy at the same drain and gate voltages."""
    found = stack()
    level = (DISCHARGE_FROM + DISCHARGE_TO) / 2
    folder.mkdir(parents=True)
    held = folder / "held.spice"
    held.write_text(NETLIST.read_text().replace(f".ends {CELL}", f"vhold {found.well} 0 dc {level} ac 1\n.ends {CELL}"))
    switch = next(words for words in read_subckt(NETLIST, CELL).elements if words[0] == found.switches[0])
    lines = ncb_history.preamble(TT) + [f'.include "{held}"', f"vdd vdd 0 {TT.vdd:g}",
                                        f"xcell 0 0 0 vdd out {CELL}", f"vout out 0 dc {TT.vdd:g} ac 0",
                                        f"vgate gate 0 {mid:.6g}", f"vdrain drain 0 {level:g}",
                                        f"xbare drain gate 0 0 {' '.join(switch[5:])}", ".end"]
    omega = 2 * math.pi * 1e9
    with Session(folder / "spice", "\n".join(lines) + "\n") as spice:
        current = spice.values("op\nlet zi = -i(vdrain)\nprint zi", ["zi"])["zi"]
        well = spice.values("ac lin 1 1e9 1e9\nlet zc = -imag(i(v.xcell.vhold))\nprint zc", ["zc"])["zc"] / omega
        spice.command("alter @v.xcell.vhold[acmag] = 0\nalter @vout[acmag] = 1")
        coupling = spice.values("ac lin 1 1e9 1e9\nlet zc = imag(i(v.xcell.vhold))\nprint zc", ["zc"])["zc"] / omega
    return {"current": current, "well_c": well, "from_y": coupling}


def test_well_discharge_against_hand_calculation(tmp_path):
    """C dV / I, with the charge that the rising Y pushes into the well through the lower PMOS added.

    The switch runs with its drain above 3 kT/q, so its current is taken at the middle of the swing and at
    the mean gate voltage over the discharge. The well holds about 1.5 times its island capacitor, so an island
    left out or counted twice falls outside the band.
    """
    run = discharge(tmp_path / "discharge")
    terms = well_terms(tmp_path / "terms", run["mid"])
    island = float(re.search(r"^Cisland_WB wb VGND (\S+)$", NETLIST.read_text(), re.M)[1])
    assert island < terms["well_c"] < 2 * island
    assert terms["current"] > 0 and terms["from_y"] > 0
    expected = (terms["well_c"] * (DISCHARGE_FROM - DISCHARGE_TO) + terms["from_y"] * run["out_moved"]) \
        / terms["current"]
    ratio = run["seconds"] / expected
    assert HAND_BAND[0] <= ratio <= HAND_BAND[1], (run, terms, expected)


# the schematic stand-in

INVERTER_CDL = ROOT / "cells" / "inv_scdtp_1" / "inv_scdtp_1.cdl"
ISLAND = {"net": "W", "area_um2": 1.3054, "perimeter_um": 4.58}


def test_stand_in_splits_fingers_and_adds_the_island():
    text = standin.schematic_netlist(INVERTER_CDL, "inv_scdtp_1", [ISLAND])
    lines = text.splitlines()
    assert lines[0] == ".subckt inv_scdtp_1 A VGND VPWR Y"
    switches = [line for line in lines if line.split()[1:5] == ["w", "A", "VGND", "VGND"]]
    assert len(switches) == 2 and all("w=0.58 " in line + " " for line in switches)
    assert sum(line.split()[1:3] == ["Y", "A"] and "nfet" in line for line in lines) == 8
    assert "ad=0.1682 pd=1.7400 as=0.1682 ps=1.7400" in switches[0]
    capacitor = re.search(r"^Cisland_W w VGND (\S+)$", text, re.M)
    assert float(capacitor[1]) == pytest.approx(junction_capacitance(1.3054, 4.58), rel=1e-5, abs=0)


def test_stand_in_of_a_garbled_cdl_fails(tmp_path):
    path = tmp_path / "inv_scdtp_1.cdl"
    path.write_text(INVERTER_CDL.read_text().replace(" W=0.42 L=0.15 nf=1", " L=0.15 nf=1", 1))
    with pytest.raises(standin.StandinError, match="has no w"):
        standin.schematic_netlist(path, "inv_scdtp_1", [ISLAND])
    path.write_text(INVERTER_CDL.read_text().replace("W=4.64", "W=4.6x"))
    with pytest.raises(standin.StandinError, match="no number"):
        standin.schematic_netlist(path, "inv_scdtp_1", [ISLAND])
    with pytest.raises(standin.StandinError, match="island net X"):
        standin.schematic_netlist(INVERTER_CDL, "inv_scdtp_1", [dict(ISLAND, net="X")])
    with pytest.raises(standin.StandinError, match="no such netlist"):
        standin.schematic_netlist(tmp_path / "none.cdl", "inv_scdtp_1", [ISLAND])


@pytest.mark.parametrize("text", ["W:1.3", "W:1.3:x", ":1.3:4.6", "W:0:4.6", "W:1.3:-1"])
def test_stand_in_island_that_fails(text):
    with pytest.raises(argparse.ArgumentTypeError):
        standin.parse_island(text)
