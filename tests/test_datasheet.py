"""Tests of the datasheet writer, and of its comparison point against a direct ngspice run."""

import json
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from zuni import characterise, datasheet
from zuni.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
CELL, KIT = "inv_dtp_1", "sky130_fd_sc_hd__inv_1"
NETLISTS = {CELL: BUILD / "zuni_extracted" / f"{CELL}.spice", KIT: BUILD / "extracted" / f"{KIT}.spice"}
CORNERS = characterise.read_corners(ROOT / "signoff" / "zuni.limits.toml")

SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0]
TABLE = [[1.0, 2.0], [3.0, 5.0], [7.0, 11.0]]


def result(arcs, leakage=None):
    """A characteriser result of one pin with the 3 by 2 grid above."""
    return {"cell": "probe", "corner": {"name": "tt_027C_0v40", "vdd": 0.4}, "path": "probe.json",
            "switches": True, "functions": {"Y": "!A"}, "inputs": {"A": {"rise": 2.0, "fall": 2.0}},
            "slews": {"A": SLEWS}, "loads": {"A": LOADS}, "arcs": arcs,
            "leakage": leakage or [{"when": "!A", "watts": 1.0}]}


def flat_arc(value):
    names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
    return {"output": "Y", "related": "A", **{name: [[value] * len(LOADS) for _ in SLEWS] for name in names}}


# table lookup

def test_bilinear_inside():
    assert datasheet.bilinear(SLEWS, LOADS, TABLE, 3.0, 15.0) == pytest.approx((3 + 5 + 7 + 11) / 4)
    assert datasheet.bilinear(SLEWS, LOADS, TABLE, 2.0, 20.0) == 5.0


def test_bilinear_outside():
    # past the top corner: 9 and 14 at slew 5, then on to load 30
    assert datasheet.bilinear(SLEWS, LOADS, TABLE, 5.0, 30.0) == pytest.approx(19.0)
    # below the first load: 2 and 3.5 at slew 1.5, then back to load 5
    assert datasheet.bilinear(SLEWS, LOADS, TABLE, 1.5, 5.0) == pytest.approx(1.25)


def test_bilinear_refuses_a_bad_table():
    with pytest.raises(DatasheetError, match="not 3 by 2"):
        datasheet.bilinear(SLEWS, LOADS, TABLE[:2], 3.0, 15.0)
    with pytest.raises(DatasheetError, match="does not increase"):
        datasheet.bilinear([1.0, 1.0, 4.0], LOADS, TABLE, 3.0, 15.0)
    with pytest.raises(DatasheetError, match=r"\[1\]\[1\] is None"):
        datasheet.bilinear(SLEWS, LOADS, [[1.0, 2.0], [3.0, None], [7.0, 11.0]], 3.0, 15.0)


def test_comparison_point():
    at = datasheet.conditions(result([flat_arc(1.0)]))
    assert at == {"A": {"slew": 2.0, "load": 8.0}}
    with pytest.raises(DatasheetError, match="no middle"):
        datasheet.middle([1.0, 2.0])


# worst and mean

def test_worst_and_mean_in_both_orders():
    assert datasheet.worst([1e-7, 3e-7]) == datasheet.worst([3e-7, 1e-7]) == 3e-7
    assert datasheet.mean([1e-12, 4e-12]) == datasheet.mean([4e-12, 1e-12]) == pytest.approx(2.5e-12, rel=1e-9, abs=0)
    for arcs in ([flat_arc(1.0), flat_arc(2.0)], [flat_arc(2.0), flat_arc(1.0)]):
        figures, extrapolated = datasheet.timing(result(arcs), {"A": {"slew": 3.0, "load": 15.0}})
        assert figures["rise_delay"] == figures["fall_slew"] == 2.0
        assert figures["energy"] == 4.0
        assert extrapolated == []
    states = [{"when": "!A", "watts": 5e-11}, {"when": "A", "watts": 1e-12}]
    for order in (states, states[::-1]):
        found = datasheet.leakage(result([flat_arc(1.0)], order))
        assert found == {"!A": 5e-11, "A": 1e-12}
        assert datasheet.mean(list(found.values())) == pytest.approx(2.55e-11, rel=1e-9, abs=0)


def test_extrapolation_is_named():
    _, extrapolated = datasheet.timing(result([flat_arc(1.0)]), {"A": {"slew": 0.5, "load": 15.0}})
    assert extrapolated == ["slew"]


# kit cell that does not switch

def test_no_switch_sentence():
    record = {"cell": KIT, "corner": {"name": "ss_n40C_0v40", "process": "ss", "vdd": 0.4, "temp": -40.0},
              "switches": False, "reason": "Y is at 0.2738 V after 0.21 s", "window_s": 0.2097152,
              "level_v": 0.2738216}
    text = datasheet.no_switch(record, "Y")
    assert text == (f"{KIT} does not switch at ss_n40C_0v40. At the end of the longest window tried, 210 ms, "
                    "its output Y was at 274 mV, 68% of VDD, so it has no figures at this corner.")
    del record["level_v"]
    with pytest.raises(DatasheetError, match="has no level_v"):
        datasheet.no_switch(record, "Y")


# missing and garbled inputs

def test_missing_json(tmp_path):
    with pytest.raises(DatasheetError, match="no_such.json: No such file"):
        datasheet.read_result(tmp_path / "no_such.json", CELL, "tt_027C_0v40")


def test_garbled_json(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"cell": "inv_dtp_1", "corner": ')
    with pytest.raises(DatasheetError, match="garbled.json is not valid JSON"):
        datasheet.read_result(path, CELL, "tt_027C_0v40")
    path.write_text(json.dumps({"cell": CELL, "corner": {"name": "ss_n40C_0v40"}, "switches": True}))
    with pytest.raises(DatasheetError, match="holds inv_dtp_1 at ss_n40C_0v40, not inv_dtp_1 at tt_027C_0v40"):
        datasheet.read_result(path, CELL, "tt_027C_0v40")


def test_missing_keys():
    broken = result([flat_arc(1.0)])
    del broken["arcs"][0]["cell_fall"]
    with pytest.raises(DatasheetError, match="probe.json arc 0 has no cell_fall"):
        datasheet.timing(broken, {"A": {"slew": 2.0, "load": 15.0}})
    with pytest.raises(DatasheetError, match="has no watts"):
        datasheet.leakage(result([flat_arc(1.0)], [{"when": "A"}]))
    typical, slow = CORNERS
    hot = {"temperature": 85, "ngspice_a": 1e-8}
    fanout = {"corners": {typical.name: {"max_fanout": 6, "temperature": 85, "input_current": [hot]}}}
    with pytest.raises(DatasheetError, match=f"fanout.json {typical.name} has no input_current at 27 C"):
        datasheet.fanout_figures(fanout, typical, "fanout.json")
    del fanout["corners"][typical.name]["max_fanout"]
    with pytest.raises(DatasheetError, match=f"fanout.json {typical.name} has no max_fanout"):
        datasheet.fanout_figures(fanout, typical, "fanout.json")
    with pytest.raises(DatasheetError, match=f"fanout.json corners has no {slow.name}"):
        datasheet.fanout_figures(fanout, slow, "fanout.json")
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.si(float("nan"), "s")


def test_garbled_run_writes_nothing(tmp_path, capsys):
    for corner in CORNERS:
        folder = tmp_path / "char" / corner.name
        folder.mkdir(parents=True)
        (folder / f"{CELL}.json").write_text("{ garbled")
    assert datasheet.main(["--build", str(tmp_path), "--out", str(tmp_path / "out"), CELL, "--kit", KIT]) == 1
    assert "is not valid JSON" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# comparison point against ngspice

def direct(folder, cell, corner, slew, load, span):
    """Both edges of one inverter at exactly this slew and load, each from its DC point."""
    path = NETLISTS[cell]
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} missing: run make extract first")
    subject = characterise.make_cell(cell, path, {"Y": "!A"})
    with characterise.Session(folder, characterise.deck(subject, corner, "A")) as spice:
        return {("fall" if rises else "rise"): characterise.settled_edge(spice, subject, corner, "Y", rises, not rises,
                                                                         slew, load, span)
                for rises in (True, False)}


def test_comparison_against_ngspice(tmp_path):
    """The interpolated delays and slews of the datasheet, against a run at exactly the comparison point.

    The kit cell's TT figures lie outside its own table, so this also checks the extrapolation.
    """
    jobs = []
    for corner in CORNERS:
        own = datasheet.read_result(BUILD / "char" / corner.name / f"{CELL}.json", CELL, corner.name)
        at = datasheet.conditions(own)
        kit = datasheet.read_result(BUILD / "char" / corner.name / f"{KIT}.json", KIT, corner.name)
        for cell, entry in ((CELL, own), (KIT, kit)):
            if entry["switches"]:
                figures, _ = datasheet.timing(entry, at)
                jobs.append((cell, corner, figures, at["A"]))

    with ThreadPoolExecutor(min(len(jobs), os.cpu_count() or 1)) as pool:
        runs = []
        for cell, corner, figures, at in jobs:
            longest = max(figures["rise_delay"] + figures["rise_slew"], figures["fall_delay"] + figures["fall_slew"])
            runs.append(pool.submit(direct, tmp_path / corner.name / cell, cell, corner, at["slew"], at["load"],
                                    longest))
        for (cell, corner, figures, at), run in zip(jobs, runs):
            measured = run.result()
            for edge in ("rise", "fall"):
                print(f"{cell} {corner.name} {edge}: delay {figures[f'{edge}_delay']:.4g} s from the table, "
                      f"{measured[edge]['delay']:.4g} s direct; slew {figures[f'{edge}_slew']:.4g} s, "
                      f"{measured[edge]['slew']:.4g} s")
                assert figures[f"{edge}_delay"] == pytest.approx(measured[edge]["delay"], rel=0.03, abs=0), (cell, corner.name)
                assert figures[f"{edge}_slew"] == pytest.approx(measured[edge]["slew"], rel=0.03, abs=0), (cell, corner.name)
