"""Tests of the datasheet writer, and of its comparison point against a direct ngspice run."""

import json
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from zuni import characterise, datasheet
from zuni.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
CASES = ROOT / "tests" / "cases" / "datasheet"
CELL, KIT = "inv_dtp_1", "sky130_fd_sc_hd__inv_1"
CORNERS = characterise.read_corners(ROOT / "signoff" / "zuni.limits.toml")

# each library cell, its kit counterpart and the function both share
PAIRS = [("inv_dtp_1", KIT, "Y", "!A"), ("inv_scdtp_1", KIT, "Y", "!A"),
         ("buf_scdtp_2", "sky130_fd_sc_hd__buf_2", "X", "A")]

SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0]
TABLE = [[1.0, 2.0], [3.0, 5.0], [7.0, 11.0]]


def result(arcs, leakage=None):
    """A characteriser result of one pin with the 3 by 2 grid above."""
    return {"cell": "probe", "corner": {"name": "tt_027C_0v40", "vdd": 0.4}, "path": "probe.json",
            "finished": True, "functions": {"Y": "!A"}, "inputs": {"A": {"rise": 2.0, "fall": 2.0}},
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


# kit cell that has not finished within its last window

def test_unfinished_sentence():
    record = {"cell": KIT, "corner": {"name": "ss_n40C_0v40", "process": "ss", "vdd": 0.4, "temp": -40.0},
              "finished": False, "reason": "Y is at 0.2738 V after 0.21 s", "window_s": 0.2097152,
              "level_v": 0.2738216, "load_f": 5e-15}
    text = datasheet.unfinished(record, "Y")
    assert text == (f"{KIT} has not finished a transition at ss_n40C_0v40 within the last window tried, 210 ms, "
                    "with 5.00 fF on Y. Its output was then at 274 mV, 68% of VDD, so it has no table figures at "
                    "this corner.")
    assert "not switch" not in text
    for key in ("level_v", "load_f"):
        broken = {name: value for name, value in record.items() if name != key}
        with pytest.raises(DatasheetError, match=f"has no {key}"):
            datasheet.unfinished(broken, "Y")
    failed = {"cell": KIT, "corner": record["corner"], "finished": False, "failed": True,
              "reason": "A: ngspice failed: Warning: source stepping failed"}
    assert datasheet.unfinished(failed, "Y") == (f"{KIT} has no figures at ss_n40C_0v40, because its run there "
                                                 "failed (A: ngspice failed: Warning: source stepping failed).")
    del failed["reason"]
    with pytest.raises(DatasheetError, match="has no reason"):
        datasheet.unfinished(failed, "Y")


# kit cell whose supply current is not resolved, and DC points from the transient op

def steady(when, dc, transient):
    return {"when": when, "dc_a": dc, "transient_a": transient, "window_s": 27.2}


def test_unresolved_sentence_names_the_worst_state_in_either_order():
    corner = {"name": "ss_n40C_0v40", "process": "ss", "vdd": 0.4, "temp": -40.0}
    states = [steady("!A", -1.73e-18, -1.04e-17), steady("A", -1.73e-17, -3.64e-17)]
    for order in (states, states[::-1]):
        record = {"cell": KIT, "corner": corner, "finished": True, "supply_resolved": False,
                  "steady_supply": {"A": order}}
        assert datasheet.unresolved(record) == (
            f"At ss_n40C_0v40 ngspice does not resolve {KIT}'s supply current. Held with !A for 27.2 s, the cell "
            "drew a mean of 10.4 aA against 1.73 aA at its DC point, so its leakage and energy are not given at "
            "this corner.")
    for broken, message in (({"A": []}, "holds no state"), ({"A": [{"when": "A", "dc_a": -1e-17}]}, "has no transient_a"),
                            ({"A": [steady("A", -1e-17, "x")]}, "is 'x', not a number")):
        with pytest.raises(DatasheetError, match=message):
            datasheet.unresolved({"cell": KIT, "corner": corner, "steady_supply": broken})
    with pytest.raises(DatasheetError, match="has no steady_supply"):
        datasheet.unresolved({"cell": KIT, "corner": corner})


def test_transient_op_sentence():
    record = {"cell": KIT, "corner": {"name": "ss_n40C_0v40"}, "transient_op": ["pin capacitance"]}
    assert datasheet.transient_op(record) == (
        f"At ss_n40C_0v40 Newton's method does not find all of {KIT}'s DC points, so ngspice took them from its "
        f"transient op (``{characterise.KIT_TRANSIENT_OP}``, 10 s with the sources held) in the pin capacitance step.")
    for steps in ([], "pin capacitance", [3]):
        with pytest.raises(DatasheetError, match="not a list of steps"):
            datasheet.transient_op(dict(record, transient_op=steps))


def test_built_page_of_buf_scdtp_2_at_ss():
    """buf_2 switches at SS -40 C: the page gives its timing and marks its leakage and energy as not resolved."""
    path = BUILD / "cells" / "buf_scdtp_2" / "buf_scdtp_2.rst"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} missing: run make characterise first")
    slow = CORNERS[1].name
    section = path.read_text().split(f"\n{slow}\n", 1)[-1].split("\n.. image::", 1)[0]
    rows = {line[:23].strip(): line[23:].split("  ") for line in section.splitlines() if line[:1].isalpha()}
    for figure in ("rise delay", "fall delay", "rise slew", "fall slew"):
        assert figure in rows and len([cell for cell in rows[figure] if cell.strip()]) == 2, figure
    for figure in ("rise plus fall energy", "leakage when !A", "leakage when A", "leakage, mean of states"):
        assert rows[figure][-1].strip() == datasheet.UNRESOLVED, figure
    assert "ngspice does not resolve sky130_fd_sc_hd__buf_2's supply current" in section


# missing and garbled inputs

def test_missing_json(tmp_path):
    with pytest.raises(DatasheetError, match="no_such.json: No such file"):
        datasheet.read_result(tmp_path / "no_such.json", CELL, "tt_027C_0v40")


def test_garbled_json(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"cell": "inv_dtp_1", "corner": ')
    with pytest.raises(DatasheetError, match="garbled.json is not valid JSON"):
        datasheet.read_result(path, CELL, "tt_027C_0v40")
    path.write_text(json.dumps({"cell": CELL, "corner": {"name": "ss_n40C_0v40"}, "finished": True}))
    with pytest.raises(DatasheetError, match="holds inv_dtp_1 at ss_n40C_0v40, not inv_dtp_1 at tt_027C_0v40"):
        datasheet.read_result(path, CELL, "tt_027C_0v40")


CURRENTS = {27: 2.8e-9, -40: 1e-12, 85: 8.6e-9}


GATE_PIN = {"current_a": 0.0, "ratio": 0.0, "levels": {}, "fanout_load": 1}


def fanout_entry(count=6, at_cap=False, key="input_current", pins=None):
    return {"max_fanout": count, "at_cap": at_cap, "temperature": 85, "key": key,
            "pins": pins if pins is not None else {"A": dict(GATE_PIN)}}


def fanout_data(entries, load=("inv_dtp_1", "A")):
    """zuni.fanout's results for buf_probe X, one entry for each corner, with currents at 85 C and its own temperature."""
    corners = {}
    for corner, entry in zip(CORNERS, entries):
        entry = dict(entry)
        corners[corner.name] = entry
        entry[entry.pop("key")] = [{"temperature": temperature, "ngspice_a": CURRENTS[temperature]}
                                   for temperature in (corner.temp, 85)]
    return {"cell": "buf_probe", "input": "A", "output": "X", "netlist": "buf_probe.spice", "limit_pct": 10.0,
            "vdd": 0.4, "cap": 64, "load": {"cell": load[0], "pin": load[1], "netlist": f"{load[0]}.spice"},
            "corners": corners,
            "reference": {"cell": "inv_dtp_1", "pin": "A", "temperature": 85, "none_fraction": 0.01}}


def test_missing_keys():
    broken = result([flat_arc(1.0)])
    del broken["arcs"][0]["cell_fall"]
    with pytest.raises(DatasheetError, match="probe.json arc 0 has no cell_fall"):
        datasheet.timing(broken, {"A": {"slew": 2.0, "load": 15.0}})
    with pytest.raises(DatasheetError, match="has no watts"):
        datasheet.leakage(result([flat_arc(1.0)], [{"when": "A"}]))
    typical, slow = CORNERS
    hot = {"temperature": 85, "ngspice_a": 1e-8}
    fanout = {"corners": {typical.name: {"max_fanout": 6, "at_cap": False, "temperature": 85, "input_current": [hot]}}}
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

def netlist_of(cell):
    folder = "extracted" if cell.startswith("sky130_") else "zuni_extracted"
    path = BUILD / folder / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} missing: run make extract first")
    return path


def direct(folder, cell, output, function, corner, slew, load, spans):
    """Both output edges of one cell at exactly this slew and load, each from its DC point, each with its own
    expected delay plus slew. One span for both would set the faster edge's time step from the slower edge, and
    the kit's inv_1 at SS -40 C rises 750 times slower than it falls."""
    subject = characterise.make_cell(cell, netlist_of(cell), {output: function})
    inverting = function.startswith("!")
    transient_op = characterise.KIT_TRANSIENT_OP if cell.startswith("sky130_") else None
    with characterise.Run(folder, characterise.deck(subject, corner, "A"), transient_op) as spice:
        edges = {}
        for rises in (True, False):
            output_rises = rises != inverting
            edges["rise" if output_rises else "fall"] = characterise.settled_edge(
                spice, subject, corner, output, rises, output_rises, slew, load,
                spans["rise" if output_rises else "fall"])
        return edges


def pair_runs(folder, cell, name):
    """The datasheet figures of a library cell, or of its kit counterpart characterised on the cell's own grid,
    each with a run at exactly the comparison point, both corners at once."""
    kit, output, function = next((kit, output, function) for own, kit, output, function in PAIRS if own == cell)
    jobs = []
    for corner in CORNERS:
        path = BUILD / "char" / corner.name
        own = datasheet.read_result(path / f"{cell}.json", cell, corner.name)
        at = datasheet.conditions(own)
        record = datasheet.read_result(path / f"{characterise.kit_label(kit, cell)}.json", kit, corner.name)
        entry = own if name == cell else record
        if entry["finished"]:
            figures, _ = datasheet.timing(entry, at)
            resolved = entry["supply_resolved"] if name == kit else True
            jobs.append((corner, figures, resolved, at["A"]))

    with ThreadPoolExecutor(len(CORNERS)) as pool:
        runs = {}
        for corner, figures, resolved, at in jobs:
            spans = {edge: figures[f"{edge}_delay"] + figures[f"{edge}_slew"] for edge in ("rise", "fall")}
            run = pool.submit(direct, folder / f"{cell}_{name}_{corner.name}", name, output, function, corner,
                              at["slew"], at["load"], spans)
            runs[corner.name] = (figures, resolved, run)
        return {corner: (figures, run.result(), resolved) for corner, (figures, resolved, run) in runs.items()}


@pytest.fixture(scope="module")
def direct_runs(tmp_path_factory):
    """The runs of each cell and kit counterpart, made when a test first asks for them."""
    folder = tmp_path_factory.mktemp("direct")
    made = {}

    def runs(cell, name):
        if (cell, name) not in made:
            made[cell, name] = pair_runs(folder, cell, name)
        return made[cell, name]

    return runs


def compared(direct_runs, cell, name):
    found = direct_runs(cell, name)
    assert found, f"no figures of {name} beside {cell}"
    return found


# Both tests of one cell or kit counterpart share its runs, and the six of them can go to six workers.
COMPARED = [pytest.param(cell, name, marks=pytest.mark.xdist_group(f"direct_{name}_beside_{cell}"))
            for cell, kit, _, _ in PAIRS for name in (cell, kit)]


@pytest.mark.parametrize("cell,name", COMPARED)
def test_timing_against_ngspice(direct_runs, cell, name):
    """The interpolated delays and slews of the datasheet, against a run at exactly the comparison point."""
    for corner, (figures, measured, _) in compared(direct_runs, cell, name).items():
        for edge in ("rise", "fall"):
            print(f"{name} beside {cell}, {corner} {edge}: delay {figures[f'{edge}_delay']:.4g} s from the table, "
                  f"{measured[edge]['delay']:.4g} s direct; slew {figures[f'{edge}_slew']:.4g} s, "
                  f"{measured[edge]['slew']:.4g} s")
            assert figures[f"{edge}_delay"] == pytest.approx(measured[edge]["delay"], rel=0.03, abs=0), (corner, edge)
            assert figures[f"{edge}_slew"] == pytest.approx(measured[edge]["slew"], rel=0.03, abs=0), (corner, edge)


@pytest.mark.parametrize("cell,name", COMPARED)
def test_energy_against_ngspice(direct_runs, cell, name):
    """The interpolated rise plus fall energy of the datasheet, against a run at exactly the comparison point.
    A kit corner whose supply current ngspice does not resolve has no energy in the datasheet."""
    found = compared(direct_runs, cell, name)
    unresolved = [corner for corner, (_, _, resolved) in found.items() if not resolved]
    assert name != cell or not unresolved, f"{cell} has corners flagged unresolved: {unresolved}"
    assert len(unresolved) < len(found), f"no corner of {name} beside {cell} has a resolved energy"
    for corner, (figures, measured, resolved) in found.items():
        energy = measured["rise"]["energy"] + measured["fall"]["energy"]
        print(f"{name} beside {cell}, {corner}: energy {figures['energy']:.4g} J from the tables, "
              f"{energy:.4g} J direct ({figures['energy'] / energy - 1:+.1%})"
              + ("" if resolved else ", not resolved and not in the datasheet"))
        if resolved:
            assert figures["energy"] == pytest.approx(energy, rel=0.05, abs=0), corner


# fan-out of a cell with a DT input and of one without

def test_fanout_figures_of_a_load():
    typical, _ = CORNERS
    found = datasheet.fanout_figures(fanout_data([fanout_entry(key="load_current")] * 2), typical, "fanout.json")
    assert found["own"] is False and found["max_fanout"] == 6
    assert found["hot"] == pytest.approx(8.6e-9, rel=1e-9, abs=0)
    assert found["current"] == pytest.approx(2.8e-9, rel=1e-9, abs=0)
    assert datasheet.fanout_figures(fanout_data([fanout_entry()] * 2), typical, "fanout.json")["own"] is True
    assert datasheet.fanout_figures(fanout_data([fanout_entry(count=1)] * 2), typical, "fanout.json")["max_fanout"] == 1


@pytest.mark.parametrize("change,message", [
    (lambda entry: entry.update(max_fanout=0), "max_fanout is 0, not a positive whole number"),
    (lambda entry: entry.update(max_fanout=True), "max_fanout is True"),
    (lambda entry: entry.update(input_current=entry["load_current"]), "holds input_current and load_current"),
    (lambda entry: entry.pop("load_current"), "holds neither"),
    (lambda entry: entry.pop("at_cap"), "has no at_cap"),
    (lambda entry: entry.update(at_cap="no"), "at_cap is 'no'"),
    (lambda entry: entry["load_current"].pop(), "has no load_current at 85 C"),
])
def test_fanout_figures_that_fail(change, message):
    typical, _ = CORNERS
    data = fanout_data([fanout_entry(key="load_current")] * 2)
    change(data["corners"][typical.name])
    with pytest.raises(DatasheetError, match=message):
        datasheet.fanout_figures(data, typical, "fanout.json")


def fanout_section(data, results=None):
    fanout = {corner.name: datasheet.fanout_figures(data, corner, "build/fanout/buf_probe.json") for corner in CORNERS}
    fanout |= {"path": "build/fanout/buf_probe.json", "data": data}
    return "\n".join(datasheet.fanout_lines("buf_probe", CORNERS, results, fanout))


def test_fanout_section_for_a_gate_input():
    typical, slow = CORNERS
    text = fanout_section(fanout_data([fanout_entry(40, key="load_current"), fanout_entry(9, True, "load_current")]))
    print(text)
    assert "X will drive DT inputs in a block" in text
    assert "``python -m zuni.fanout buf_probe A X --load inv_dtp_1:A``" in text
    assert f"A      {typical.name}  none          none             0                 1" in text
    assert "the number of inv_dtp_1 inputs (A) that one X output can drive" in text
    assert "within 10% of VDD at 0.4 V. At 85 C and 0.2 V the same count leaves" in text
    assert "leakage" not in text
    assert f"{typical.name}  40          8.60 nA" in text and f"{slow.name}  9           8.60 nA" in text
    assert f"At {slow.name} the bench still held the limit at its cap of 64 loads" in text


def test_fanout_section_for_a_dt_input():
    typical, _ = CORNERS
    own = result([flat_arc(1.0)], [{"when": "!A", "watts": 2.8e-9 * 0.4 / 0.5}, {"when": "A", "watts": 1e-12}])
    results = {corner.name: own for corner in CORNERS}
    text = fanout_section(fanout_data([fanout_entry(20), fanout_entry(4)]), results)
    assert "A DT input draws a junction current" in text and "--load" not in text
    assert "within 10% of VDD at 0.4 V. At 85 C and 0.2 V the same count leaves" in text
    assert f"{typical.name}  20          2.80 nA at 27 C" in text
    assert f"With A low it makes up 50% at {typical.name}" in text
    assert "cap of" not in text


def test_fanout_load_of_each_input():
    typical, slow = CORNERS
    heavy = {"current_a": 8.0e-9, "ratio": 1.14, "levels": {"B": 0.4}, "fanout_load": 2}
    light = {"current_a": 5.85e-9, "ratio": 0.843, "levels": {"A": 0.0}, "fanout_load": 1}
    entries = [fanout_entry(10, key="load_current", pins={"A": heavy, "B": dict(light, fanout_load=2, ratio=1.01)}),
               fanout_entry(2, key="load_current", pins={"B": light, "A": heavy})]
    text = fanout_section(fanout_data(entries))
    print(text)
    assert "over that of inv_dtp_1 A, rounded up, is its fanout_load" in text
    assert f"A      {typical.name}  B high        8.00 nA          1.14              2" in text
    assert f"B      {typical.name}  A low         5.85 nA          1.01              2" in text
    assert f"B      {slow.name}  A low         5.85 nA          0.843             1" in text


@pytest.mark.parametrize("change,message", [
    (lambda pins: pins["A"].pop("fanout_load"), "pins A has no fanout_load"),
    (lambda pins: pins["A"].update(fanout_load=0), "fanout_load is 0, not a positive whole number"),
    (lambda pins: pins["A"].update(fanout_load=1.5), "fanout_load is 1.5"),
    (lambda pins: pins["A"].update(current_a="lots"), "current_a"),
])
def test_fanout_load_that_fails(change, message):
    data = fanout_data([fanout_entry(key="load_current")] * 2)
    change(data["corners"][CORNERS[0].name]["pins"])
    with pytest.raises(DatasheetError, match=message):
        fanout_section(data)


def test_fanout_load_of_other_inputs_at_each_corner_fails():
    entries = [fanout_entry(key="load_current"), fanout_entry(key="load_current", pins={"B": dict(GATE_PIN)})]
    with pytest.raises(DatasheetError, match=r"the corners give the inputs \['A'\] and \['B'\]"):
        fanout_section(fanout_data(entries))


def test_fanout_section_needs_one_kind():
    entries = [fanout_entry(20), fanout_entry(4, key="load_current")]
    with pytest.raises(DatasheetError, match="some corners hold input_current and others load_current"):
        fanout_section(fanout_data(entries))
    data = fanout_data([fanout_entry(key="load_current")] * 2)
    del data["load"]
    with pytest.raises(DatasheetError, match="buf_probe.json has no load"):
        fanout_section(data)


@pytest.mark.parametrize("vdd,message", [(None, "buf_probe.json has no vdd"),
                                         ("0.4 V", "buf_probe.json vdd is '0.4 V', not a number")])
def test_fanout_section_needs_the_supply(vdd, message):
    data = fanout_data([fanout_entry(20), fanout_entry(4)])
    if vdd is None:
        del data["vdd"]
    else:
        data["vdd"] = vdd
    with pytest.raises(DatasheetError, match=message):
        fanout_section(data)


# well history

def test_history_section():
    study = datasheet.read_history(CASES / "inv_scdtp_1.history", "inv_scdtp_1")
    assert (study["input"], study["input_edge"], study["output"], study["output_edge"]) == ("A", "fall", "Y", "rise")
    assert study["limit_pct"] == 5
    typical, slow = CORNERS
    text = "\n".join(datasheet.history_lines(study, [typical.name, slow.name], "Y"))
    print(text)
    assert "holds A high for a pulse of growing length and measures the rise delay" in text
    assert "within 5% of the Liberty's cell_rise" in text
    # the time at the high level, plus one 358 ns ramp for the width at 50%
    assert f"{typical.name}  500 ns      858 ns        2" in text
    assert f"{slow.name}  40.0 us     90.0 us       1" in text
    assert f"At {slow.name} this is the shortest pulse that was run" in text


def garbled_history(tmp_path, old, new):
    text = (CASES / "inv_scdtp_1.history").read_text()
    assert old in text
    path = tmp_path / "inv_scdtp_1.history"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old,new,message", [
    ("shortest_us 0.5", "shortest_us 0.25", "the shortest pulse is given as 0.25 us"),
    ("arc A fall Y rise", "arc A fall Y", "the arc 'A fall Y' is not INPUT EDGE OUTPUT EDGE"),
    ("arc A fall Y rise", "arc A low Y rise", "the arc 'A low Y rise'"),
    ("cell inv_scdtp_1", "cell inv_other", "a study of inv_other, not of inv_scdtp_1"),
    ("limit_pct 5", "limit_pct five", "no number"),
    ("          2       0.5  289.772     4.990", "          2       0.5  289.772     5.010", "given as 0.5 us"),
])
def test_history_that_fails(tmp_path, old, new, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_history(garbled_history(tmp_path, old, new), "inv_scdtp_1")


def test_history_of_another_output_or_corner():
    study = datasheet.read_history(CASES / "inv_scdtp_1.history", "inv_scdtp_1")
    names = [corner.name for corner in CORNERS]
    with pytest.raises(DatasheetError, match="studies output Y, not X"):
        datasheet.history_lines(study, names, "X")
    with pytest.raises(DatasheetError, match="covers"):
        datasheet.history_lines(study, names[:1], "Y")


def test_ncb_history_section():
    study = datasheet.read_history(CASES / "nor2_ncbdtp_1.history", "nor2_ncbdtp_1")
    assert study["generator"] == "benches/ncb_history.py"
    assert study["stack"] == {"top": "A", "bottom": "B", "well": "wb"}
    typical, slow = CORNERS
    text = "\n".join(datasheet.history_lines(study, [typical.name, slow.name], "Y"))
    print(text)
    assert "After a long hold with A low and B high, A rising and then B falling can leave wb high" in text
    assert "within 5% of the Liberty's cell_rise from A" in text
    # the gap, and the gap plus one 971.667 ns ramp from B to A at 50%
    assert f"{typical.name}  818 ns  1.79 us        1" in text
    assert f"{slow.name}  146 us  316 us         1" in text
    assert "At every corner this is the shortest gap that was run" in text


def ncb_history_without_a_holding_gap(tmp_path):
    """The slow corner's delays all 6.5% over the Liberty, so no gap holds there."""
    lines = (CASES / "nor2_ncbdtp_1.history").read_text().splitlines()
    start = lines.index("corner ss_n40C_0v40")
    for number in range(start, len(lines)):
        words = lines[number].split()
        if len(words) == 6 and words[0] != "fall_delays":
            words[3] = "6.500"
            lines[number] = "  ".join(words)
        elif words and words[0] in ("shortest_us", "shortest_fall_delays"):
            lines[number] = f"{words[0]} none"
    path = tmp_path / "nor2_ncbdtp_1.history"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ncb_history_with_no_holding_gap(tmp_path):
    study = datasheet.read_history(ncb_history_without_a_holding_gap(tmp_path), "nor2_ncbdtp_1")
    text = "\n".join(datasheet.history_lines(study, [corner.name for corner in CORNERS], "Y"))
    print(text)
    assert "ss_n40C_0v40  none up to the last gap (+6.5% there)" in text
    assert "tt_027C_0v40  818 ns" in text


def test_ncb_history_with_a_garbled_stack(tmp_path):
    text = (CASES / "nor2_ncbdtp_1.history").read_text()
    path = tmp_path / "nor2_ncbdtp_1.history"
    path.write_text(text.replace("stack A B wb", "stack A B"))
    with pytest.raises(DatasheetError, match="the stack 'A B' is not TOP BOTTOM WELL"):
        datasheet.read_history(path, "nor2_ncbdtp_1")


def test_committed_history_needs_the_build_copy(tmp_path):
    root, build = tmp_path / "root", tmp_path / "build"
    assert datasheet.built_history(build, "inv_scdtp_1", root) is None
    (root / "cells" / "inv_scdtp_1").mkdir(parents=True)
    shutil.copy(CASES / "inv_scdtp_1.history", root / "cells" / "inv_scdtp_1")
    with pytest.raises(DatasheetError, match="exists and .*build/cells/inv_scdtp_1/inv_scdtp_1.history does not"):
        datasheet.built_history(build, "inv_scdtp_1", root)
    (build / "cells" / "inv_scdtp_1").mkdir(parents=True)
    shutil.copy(CASES / "inv_scdtp_1.history", build / "cells" / "inv_scdtp_1")
    assert datasheet.built_history(build, "inv_scdtp_1", root)["limit_pct"] == 5
    with pytest.raises(DatasheetError, match="No such file"):
        datasheet.read_history(build / "none.history", "inv_scdtp_1")


# the kit counterpart on the cell's own grid

def char_build(folder, kit_grid="probe", kit_slews=SLEWS, finished=True):
    for corner in CORNERS:
        own = dict(result([flat_arc(1.0)]), corner={"name": corner.name})
        kit = dict(own, cell="kit_probe", grid=kit_grid, slews={"A": kit_slews}, finished=finished)
        folder.joinpath("char", corner.name).mkdir(parents=True, exist_ok=True)
        (folder / "char" / corner.name / "probe.json").write_text(json.dumps(own))
        (folder / "char" / corner.name / "kit_probe_on_probe.json").write_text(json.dumps(kit))
    return folder


def test_kit_on_the_cells_grid(tmp_path):
    results, kits = datasheet.collect(char_build(tmp_path), "probe", "kit_probe", CORNERS)
    assert {record["grid"] for record in kits.values()} == {"probe"}
    with pytest.raises(DatasheetError, match="run on the grid of other, not of probe"):
        datasheet.collect(char_build(tmp_path, kit_grid="other"), "probe", "kit_probe", CORNERS)
    with pytest.raises(DatasheetError, match="the slew index is not that of"):
        datasheet.collect(char_build(tmp_path, kit_slews=[1.0, 2.0, 4.1]), "probe", "kit_probe", CORNERS)
    datasheet.collect(char_build(tmp_path, kit_slews=None, finished=False), "probe", "kit_probe", CORNERS)
    (tmp_path / "char" / CORNERS[0].name / "kit_probe_on_probe.json").unlink()
    with pytest.raises(DatasheetError, match="kit_probe_on_probe.json: No such file"):
        datasheet.collect(tmp_path, "probe", "kit_probe", CORNERS)


def test_kit_areas_from_the_kit_lef():
    # the hd site is 0.46 by 2.72 um: inv_1 takes three sites and buf_2 four
    for name, sites in (("sky130_fd_sc_hd__inv_1", 3), ("sky130_fd_sc_hd__buf_2", 4)):
        macro = datasheet.lef_macro(datasheet.kit_lef(), name)
        assert (macro["width"], macro["height"]) == (pytest.approx(sites * 0.46), pytest.approx(2.72))
        assert {"A", "VGND", "VPWR"} <= set(macro["pins"])


# a cell with two inputs beside its kit counterpart

NOR_SLEWS = [1e-7, 2e-7, 4e-7]
NOR_LOADS = [5e-15, 1e-14, 2e-14]
NOR_STATES = ["!A&!B", "!A&B", "A&!B", "A&B"]


def flat(value):
    return [[value] * len(NOR_LOADS) for _ in NOR_SLEWS]


def nor_arc(pin, rise):
    """An arc whose tables hold one value each: the rise delay given, the fall delay half of it, the slews twice."""
    other = "B" if pin == "A" else "A"
    return {"output": "Y", "related": pin, "sense": "negative_unate", "when": None, "states": [f"!{other}"],
            "cell_rise": flat(rise), "cell_fall": flat(rise / 2), "rise_transition": flat(2 * rise),
            "fall_transition": flat(rise), "rise_power": flat(rise * 1e-8), "fall_power": flat(0.0)}


def nor_result(corner, cell, rises, watts, states=NOR_STATES, capacitance=(2e-15, 3e-15)):
    return {"cell": cell, "corner": {"name": corner.name, "vdd": corner.vdd}, "path": f"{corner.name}/{cell}.json",
            "finished": True, "netlist": f"{cell}.spice", "functions": {"Y": "!(A+B)"},
            "inputs": {pin: {"rise": value, "fall": value} for pin, value in zip("AB", capacitance)},
            "slews": {"A": NOR_SLEWS, "B": NOR_SLEWS}, "loads": {"A": NOR_LOADS, "B": NOR_LOADS},
            "arcs": [nor_arc(pin, rise) for pin, rise in rises.items()],
            "leakage": [{"when": when, "watts": value} for when, value in zip(states, watts)],
            "supply_resolved": True, "transient_op": [], "grid": "nor_probe"}


def nor_chain(corner, cell, pin, rise, finished=True):
    record = {"cell": cell, "corner": corner.name, "finished": finished, "output": "Y", "netlist": f"{cell}.spice",
              "pin": pin, "side": "!B" if pin == "A" else "!A", "half_period_s": 5 * rise}
    if finished:
        record.update({"period_s": 10 * rise, "energy_j": rise * 1e-8, "rise_delay_s": rise,
                       "fall_delay_s": rise / 2, "rise_slew_s": 2 * rise, "fall_slew_s": rise})
    else:
        record["reason"] = "n3 at 0.1 V with the input high"
    record["path"] = f"{corner.name}/{cell}_through_{pin}.json"
    return record


def nor_page(tmp_path, kits=None, chains=None):
    """A page of nor_probe beside kit_nor. The kit's arcs come in the other order and its states name B first, so
    only a match by pin and state puts each figure in its row."""
    own = {corner.name: nor_result(corner, "nor_probe", {"A": 1e-7, "B": 2e-7}, [1e-12, 2e-12, 3e-12, 4e-12])
           for corner in CORNERS}
    if kits is None:
        kits = {corner.name: nor_result(corner, "kit_nor", {"B": 3e-5, "A": 1e-5}, [4e-14, 3e-14, 2e-14, 1e-14],
                                        ["B&A", "!B&A", "B&!A", "!B&!A"], (1e-15, 1.5e-15)) for corner in CORNERS}
    if chains is None:
        chains = {corner.name: {pin: (nor_chain(corner, "nor_probe", pin, rise), nor_chain(corner, "kit_nor", pin, 50 * rise))
                                for pin, rise in (("A", 1e-7), ("B", 3e-7))} for corner in CORNERS}
    fanout = {corner.name: datasheet.fanout_figures(fanout_data([fanout_entry(key="load_current")] * 2), corner, "f.json")
              for corner in CORNERS}
    fanout |= {"path": "f.json", "data": fanout_data([fanout_entry(key="load_current")] * 2)}
    areas = {name: {"width": 1.0, "height": 2.72, "path": f"{name}.lef"} for name in ("nor_probe", "kit_nor")}
    pins = {"A": ("input", "signal"), "B": ("input", "signal"), "VGND": ("inout", "ground"),
            "VPWR": ("inout", "power"), "Y": ("output", "signal")}
    source = tmp_path / "nor_probe.py"
    source.write_text('"""A NOR2 probe."""\n')
    return datasheet.page("nor_probe", "kit_nor", CORNERS, own, kits, fanout, areas, pins, source,
                          ["char.json", "chain.json"], chains)


def rows_of(text, title):
    """The figure rows of the table under a heading, by their first column."""
    lines = text.split(f"\n{title}\n", 1)[1].splitlines()
    rules = [k for k, line in enumerate(lines) if line.startswith("==")][:3]
    return {line.split("  ")[0]: [cell.strip() for cell in line.split("  ")[1:] if cell.strip()]
            for line in lines[rules[1] + 1:rules[2]]}


def test_two_input_page_puts_each_kit_arc_and_state_beside_the_cells(tmp_path):
    text = nor_page(tmp_path)
    print(text)
    for corner in CORNERS:
        rows = rows_of(text, corner.name)
        assert rows["rise delay from A"] == ["100 ns", "10.0 us"]
        assert rows["rise delay from B"] == ["200 ns", "30.0 us"]
        assert rows["fall delay from B"] == ["100 ns", "15.0 us"]
        assert rows["rise slew from A"] == ["200 ns", "20.0 us"]
        assert rows["rise plus fall energy from B"] == ["2.00 fJ", "300 fJ"]
        assert rows["leakage when !A&!B"] == ["1.00 pW", "10.0 fW"]
        assert rows["leakage when !A&B"] == ["2.00 pW", "20.0 fW"]
        assert rows["leakage when A&!B"] == ["3.00 pW", "30.0 fW"]
        assert rows["leakage when A&B"] == ["4.00 pW", "40.0 fW"]
        assert rows["leakage, mean of states"] == ["2.50 pW", "25.0 fW"]
        assert "rise delay" not in rows
    assert "A     input                2.00 fF (kit_nor 1.00 fF)" in text
    assert "B     input                3.00 fF (kit_nor 1.50 fF)" in text
    assert "a load of 8.00 fF for arcs from A and 12.0 fF for arcs from B on Y" in text


def test_two_input_chain_section(tmp_path):
    text = nor_page(tmp_path).split("\nFO4 chain\n", 1)[1]
    assert "the chain through A holds B low, and the chain through B holds A low" in text
    assert "build/chain/CORNER/nor_probe_through_{A,B}.json and build/chain/CORNER/kit_nor_through_{A,B}.json" in text
    rows = rows_of(text, f"FO4 chain at {CORNERS[1].name}")
    assert rows["rise delay through A"] == ["100 ns", "5.00 us", "50"]
    assert rows["rise delay through B"] == ["300 ns", "15.0 us", "50"]
    assert rows["energy per cycle through B"] == ["3.00 fJ", "150 fJ", "50"]


def test_two_input_chain_that_the_kit_has_not_finished(tmp_path):
    chains = {corner.name: {"A": (nor_chain(corner, "nor_probe", "A", 1e-7), nor_chain(corner, "kit_nor", "A", 5e-6)),
                            "B": (nor_chain(corner, "nor_probe", "B", 3e-7),
                                  nor_chain(corner, "kit_nor", "B", 0.2, finished=False))}
              for corner in CORNERS}
    text = nor_page(tmp_path, chains=chains).split("\nFO4 chain\n", 1)[1]
    rows = rows_of(text, f"FO4 chain at {CORNERS[0].name}")
    assert rows["rise delay through B"] == ["300 ns", datasheet.UNFINISHED]
    assert rows["rise delay through A"] == ["100 ns", "5.00 us", "50"]
    assert (f"kit_nor has not finished on its chain through B at {CORNERS[0].name} within the last half period "
            "tried, 1.00 s, so it has no chain figures there.") in text


def kits_with(change):
    kits = {corner.name: nor_result(corner, "kit_nor", {"A": 1e-5, "B": 3e-5}, [1e-14, 2e-14, 3e-14, 4e-14])
            for corner in CORNERS}
    for record in kits.values():
        change(record)
    return kits


@pytest.mark.parametrize("change,message", [
    (lambda record: record["leakage"].pop(), r"gives leakage for \['!A&!B', '!A&B', 'A&!B'\], not"),
    (lambda record: record["leakage"].__setitem__(3, {"when": "A&!B", "watts": 1e-14}), "gives leakage for A&!B twice"),
    (lambda record: record["arcs"].pop(), "has no arc from B, negative_unate"),
    (lambda record: record["arcs"][1].update(related="A"), "has two arcs from A"),
    (lambda record: record["inputs"].pop("B"), "inputs has no B"),
])
def test_two_input_kit_that_fails(tmp_path, change, message):
    with pytest.raises(DatasheetError, match=message):
        nor_page(tmp_path, kits=kits_with(change))


def test_two_input_cell_needs_every_state_and_input(tmp_path):
    three = {corner.name: nor_result(corner, "nor_probe", {"A": 1e-7, "B": 2e-7}, [1e-12] * 3, NOR_STATES[:3])
             for corner in CORNERS}
    with pytest.raises(DatasheetError, match="not for every state of A and B"):
        datasheet.every_state(datasheet.leakage(three[CORNERS[0].name]), ["A", "B"], "probe.json")
    one_arc = nor_result(CORNERS[0], "nor_probe", {"A": 1e-7}, [1e-12] * 4)
    with pytest.raises(DatasheetError, match="has arcs from B that"):
        datasheet.per_arc_timing(one_arc, datasheet.conditions(one_arc),
                                 nor_result(CORNERS[0], "kit_nor", {"A": 1e-5, "B": 3e-5}, [1e-14] * 4))


def test_two_input_chain_records(tmp_path):
    for corner in CORNERS:
        folder = tmp_path / "chain" / corner.name
        folder.mkdir(parents=True)
        for cell in ("nor_probe", "kit_nor"):
            for pin in "AB":
                record = nor_chain(corner, cell, pin, 1e-7)
                (folder / f"{cell}_through_{pin}.json").write_text(json.dumps(record))
    found = datasheet.read_chains(tmp_path, "nor_probe", "kit_nor", CORNERS, ["A", "B"])
    assert [pair[0]["pin"] for pair in found[CORNERS[0].name].values()] == ["A", "B"]
    path = tmp_path / "chain" / CORNERS[1].name / "kit_nor_through_B.json"
    path.write_text(json.dumps(dict(nor_chain(CORNERS[1], "kit_nor", "B", 1e-7), pin="A")))
    with pytest.raises(DatasheetError, match="kit_nor_through_B.json runs through A, not B"):
        datasheet.read_chains(tmp_path, "nor_probe", "kit_nor", CORNERS, ["A", "B"])
    path.write_text(json.dumps(dict(nor_chain(CORNERS[1], "kit_nor", "B", 1e-7), side="A")))
    with pytest.raises(DatasheetError, match="holds 'A' on its chain"):
        datasheet.read_chains(tmp_path, "nor_probe", "kit_nor", CORNERS, ["A", "B"])
    path.unlink()
    with pytest.raises(DatasheetError, match="kit_nor_through_B.json: No such file"):
        datasheet.read_chains(tmp_path, "nor_probe", "kit_nor", CORNERS, ["A", "B"])
