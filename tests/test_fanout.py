"""Tests of the DT fan-out search, its signoff bench, the Liberty reader and the junction current hand calculation."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from zuni import fanout, junction
from zuni.spice import SpiceError, model_library, run_batch

from built import BUILD, bench_figures, built

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PROJECT = ROOT / "build" / "zuni_extracted" / "inv_dtp_1.spice"
SC_NETLIST = ROOT / "build" / "zuni_extracted" / "buf_scdtp_2.spice"
LIBERTY = CASES / "fanout.lib"
BENCH = ROOT / "benches" / "dt_fanout.py"
FANOUT = BUILD / "fanout"
TT_LIBERTY = BUILD / "lib" / "zuni_wells__tt_027C_0v40.lib"
HOT_TT = "tt_027C_0v40_temp_85"

LIMIT = 0.04
CAP = 8


def levels_passing_at(count, cap=CAP, step=0.004):
    """Rising levels whose count `count` sits just under the limit and count + 1 just over it."""
    levels = {k: LIMIT + (k - count - 0.5) * step for k in range(cap + 2)}
    levels[count] = LIMIT * (1 - 1e-9)
    if count + 1 <= cap + 1:
        levels[count + 1] = LIMIT * (1 + 1e-9)
    levels[0] = min(levels[0], 1e-4)
    return levels


def reversed_keys(levels):
    return dict(sorted(levels.items(), reverse=True))


def bench(*arguments, env=None):
    command = [sys.executable, str(BENCH), *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, **(env or {})))


def signoff_environment(folder, header=None, netlist=PROJECT):
    folder.mkdir(parents=True, exist_ok=True)
    if header is None:
        header = folder / "header.spice"
        header.write_text(f'* tt at 85 C\n.lib "{model_library()}" tt\n.option gmin={fanout.GMIN:g}\n.temp 85\n')
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder / "run"),
            "SIGNOFF_VDD": "0.4", "SIGNOFF_CORNER": "tt_027C_0v40", "SIGNOFF_TEMP": "85"}


def figures(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.M)}


def tiny_netlist(folder, text):
    path = folder / "cells.spice"
    path.write_text(text)
    return path


PFET = "sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1176 ps=1.4 ad=0.1176 pd=1.4"
NFET = "sky130_fd_pr__nfet_01v8_lvt w=0.58 l=0.15 as=0.0899 ps=0.89 ad=0.0899 pd=0.89"
CELLS = f"""* driver and loads for the deck tests
.subckt buf_probe A VGND VPWR X
.ends buf_probe
.subckt nor_probe A B VGND VPWR Y
.ends nor_probe
.subckt dt_probe A VGND VPWR Y
X0 Y A VPWR A {PFET}
X1 Y A VGND VGND {NFET}
.ends dt_probe
.subckt gate_probe A VGND VPWR Y
X0 Y A VPWR VPWR {PFET}
X1 Y A VGND VGND {NFET}
.ends gate_probe
"""


@pytest.fixture(scope="module")
def runs():
    """inv_dtp_1 loaded with its own input and buf_scdtp_2 with inv_dtp_1's, as make ran them at TT: the stepped
    deck of zuni.fanout and signoff's bench with the Liberty's max_fanout in separate instances."""
    cell, subckt = fanout.describe(built(PROJECT), "inv_dtp_1", "A", "Y")
    devices = junction.devices_on(subckt, "A")
    own = json.loads(built(FANOUT / "inv_dtp_1.json", PROJECT).read_text())
    log = built(FANOUT / "inv_dtp_1" / "tt" / "deck.log", PROJECT).read_text()
    switched = fanout.read_run(log, "tt", own["cap"], [27, fanout.HOT_C], devices)
    return {"cell": cell, "devices": devices, "own": own, "switched": switched,
            "separate": bench_figures("dt_fanout_inv_dtp_1", HOT_TT, PROJECT, TT_LIBERTY),
            "buffer": json.loads(built(FANOUT / "buf_scdtp_2.json", SC_NETLIST, PROJECT).read_text()),
            "buffer_separate": bench_figures("dt_fanout_buf_scdtp_2", HOT_TT, SC_NETLIST, PROJECT, TT_LIBERTY)}


# search

@pytest.mark.parametrize("count", [1, 3, CAP - 1])
def test_limit_just_passed(count):
    levels = levels_passing_at(count)
    assert fanout.max_fanout(levels, LIMIT, CAP) == count
    assert fanout.max_fanout(reversed_keys(levels), LIMIT, CAP) == count


def test_level_on_the_limit_holds():
    levels = levels_passing_at(3)
    levels[4] = LIMIT
    assert fanout.max_fanout(levels, LIMIT, CAP) == 4


def test_first_failure_ends_the_search():
    levels = levels_passing_at(3)
    levels[6] = LIMIT / 2
    assert fanout.max_fanout(levels, LIMIT, CAP) == 3
    assert fanout.max_fanout(reversed_keys(levels), LIMIT, CAP) == 3


def test_no_load_holds():
    assert fanout.max_fanout(levels_passing_at(0), LIMIT, CAP) == 0


def test_cap():
    every = {k: k * 1e-4 for k in range(CAP + 2)}
    assert fanout.max_fanout(every, LIMIT, CAP) == CAP
    assert fanout.max_fanout(reversed_keys(every), LIMIT, CAP) == CAP
    assert fanout.max_fanout(levels_passing_at(CAP), LIMIT, CAP) == CAP


def test_driver_not_low():
    levels = levels_passing_at(3)
    levels[0] = 0.39
    with pytest.raises(SpiceError, match="not held low"):
        fanout.max_fanout(levels, LIMIT, CAP)


def test_missing_step():
    levels = levels_passing_at(3)
    del levels[5]
    with pytest.raises(SpiceError, match="must run from 0 to 9"):
        fanout.max_fanout(levels, LIMIT, CAP)


# inputs and runs that must fail

def test_missing_netlist(tmp_path):
    with pytest.raises(SpiceError, match="no such netlist"):
        fanout.characterise(tmp_path / "none.spice", "inv_dtp_1", "A", "Y", folder=tmp_path)
    done = subprocess.run([sys.executable, "-m", "zuni.fanout", "inv_dtp_1", "A", "Y", "--build", tmp_path],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "no such netlist" in done.stderr
    assert not (tmp_path / "fanout" / "inv_dtp_1.json").exists()


def test_failed_run(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "no_pdk"))
    done = subprocess.run([sys.executable, "-m", "zuni.fanout", "inv_dtp_1", "A", "Y", "--cap", "2",
                           "--netlist", PROJECT, "--build", tmp_path],
                          cwd=ROOT, capture_output=True, text=True, timeout=120, env=environment)
    assert done.returncode != 0
    assert "ngspice failed" in done.stderr and "library file" in done.stderr
    assert not (tmp_path / "fanout" / "inv_dtp_1.json").exists()


def test_ngspice_error(tmp_path):
    with pytest.raises(SpiceError, match="ngspice failed"):
        run_batch("* broken\nx1 a b no_such_cell\n.control\nop\n.endc\n.end\n", tmp_path)
    assert (tmp_path / "deck.log").is_file()


def test_ngspice_missing(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="not installed"):
        run_batch("* nothing\n.end\n", tmp_path)


def test_ngspice_time_out(tmp_path):
    with pytest.raises(SpiceError, match="ran over"):
        run_batch(f'* slow\n.lib "{model_library()}" tt\n.end\n', tmp_path, timeout=0.01)


def test_garbled_log():
    _, subckt = fanout.describe(PROJECT, "inv_dtp_1", "A", "Y")
    devices = junction.devices_on(subckt, "A")
    good = "\n".join(f"level_{k} = {k * 1e-3:e}" for k in range(4)) + "\ninput_27 = 1.3e-10\n"
    good += "\n".join(junction.showmod_lines(devices)).replace("echo ", "").replace("showmod", "* showmod") + "\n"
    with pytest.raises(SpiceError, match="no tnom"):
        fanout.read_run(good, "tt", 2, [27], devices)
    with pytest.raises(SpiceError, match=r"level_2 = 2\.0e-0x"):
        fanout.read_run(good.replace("level_2 = 2.000000e-03", "level_2 = 2.0e-0x"), "tt", 2, [27], devices)
    with pytest.raises(SpiceError, match="no level_3"):
        fanout.read_run(good.replace("level_3", "levl_3"), "tt", 2, [27], devices)
    with pytest.raises(SpiceError, match="input_27 = nan"):
        fanout.read_run(good.replace("1.3e-10", "nan"), "tt", 2, [27], devices)
    with pytest.raises(SpiceError, match="no model parameters"):
        fanout.read_run(good.replace("bare device 0", "bare"), "tt", 2, [27], devices)


def test_other_input_must_be_held(tmp_path):
    netlist = tmp_path / "nor2_probe.spice"
    netlist.write_text(".subckt nor2_probe A B VGND VPWR Y\n.ends nor2_probe\n")
    with pytest.raises(SpiceError, match="hold B"):
        fanout.describe(netlist, "nor2_probe", "A", "Y")
    cell, _ = fanout.describe(netlist, "nor2_probe", "A", "Y", {"B": 0.0})
    assert fanout.instance(cell, "load1", "in1", "open1") == "xload1 in1 held_B 0 supply open1 nor2_probe"
    with pytest.raises(SpiceError, match="must be signals"):
        fanout.describe(netlist, "nor2_probe", "A", "VPWR", {"B": 0.0})


# Liberty

def test_liberty_max_fanout():
    assert fanout.liberty_max_fanout(LIBERTY, "inv_dtp_1", "Y") == 13
    assert fanout.liberty_max_fanout(LIBERTY, "inv_other", "Y") == 7


def test_liberty_missing_cell():
    with pytest.raises(SpiceError, match="no cell inv_dtp_2"):
        fanout.liberty_max_fanout(LIBERTY, "inv_dtp_2", "Y")


def test_liberty_missing_attribute():
    with pytest.raises(SpiceError, match="pin Y of cell inv_bare has no max_fanout"):
        fanout.liberty_max_fanout(LIBERTY, "inv_bare", "Y")


def test_liberty_missing_pin():
    with pytest.raises(SpiceError, match="no pin Z"):
        fanout.liberty_max_fanout(LIBERTY, "inv_dtp_1", "Z")


def test_liberty_fraction():
    with pytest.raises(SpiceError, match="no whole count"):
        fanout.liberty_max_fanout(LIBERTY, "inv_half", "Y")


def test_liberty_missing_file(tmp_path):
    with pytest.raises(SpiceError, match="no such Liberty"):
        fanout.liberty_max_fanout(tmp_path / "none.lib", "inv_dtp_1", "Y")


# signoff bench

def test_bench_without_max_fanout(tmp_path):
    done = bench("inv_dtp_1", "A", "Y", "--liberty", LIBERTY.relative_to(ROOT).with_name("none.lib"),
                 env=signoff_environment(tmp_path))
    assert done.returncode != 0 and "no such Liberty" in done.stderr
    done = bench("inv_bare", "A", "Y", "--liberty", LIBERTY, env=signoff_environment(tmp_path))
    assert done.returncode != 0 and "has no max_fanout" in done.stderr
    assert figures(done.stdout) == {}


def test_bench_failed_simulation(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f'* no models\n.lib "{tmp_path / "none.lib.spice"}" tt\n')
    done = bench("inv_dtp_1", "A", "Y", "--loads", 2, env=signoff_environment(tmp_path, header))
    assert done.returncode != 0 and "ngspice failed" in done.stderr
    assert figures(done.stdout) == {}


def test_bench_without_signoff(tmp_path):
    environment = {key: "" for key in signoff_environment(tmp_path)}
    done = bench("inv_dtp_1", "A", "Y", "--loads", 2, env=environment)
    assert done.returncode != 0 and "SIGNOFF_HEADER is not set" in done.stderr


def test_switched_loads_match_separate_instances(runs):
    printed = {name: float(value) for name, value in runs["separate"].items()}
    loads = int(printed["loads"])
    assert loads == printed["loads"] == runs["own"]["corners"]["tt_027C_0v40"]["max_fanout"]
    switched = runs["switched"].levels[loads] / fanout.VDD * 100
    print(f"low level with {loads} loads: switched {switched:.4f}%, separate {printed['low_pct']}%")
    assert printed["low_pct"] == pytest.approx(switched, rel=1e-3)


# junction current

def test_hand_calculation_at_tt_27(runs):
    run = runs["switched"]
    measured = run.currents[27]
    hand, terms = fanout.hand_current(runs["cell"], runs["devices"], run.parameters, 27)
    for term in terms:
        print(f"{term.device} {term.side}: {term.forward:.3f} V forward, Is {term.saturation:.4e} A, "
              f"{term.current:.4e} A")
    print(f"A low, TT 27 C: ngspice {measured:.5e} A, hand {hand:.5e} A")
    assert [term.side for term in terms] == ["s", "d"] and all(term.forward == pytest.approx(0.4) for term in terms)
    assert measured / hand - 1 == pytest.approx(0, abs=fanout.HAND_CHECK_TOLERANCE)


def test_hot_current_is_larger(runs):
    currents = runs["switched"].currents
    assert currents[85] > 10 * currents[27] > 0


def test_perimeter_convention():
    parameters = {"jss": 2e-5, "jsws": 8e-10, "jswgs": 0.0, "njs": 1.36, "xtis": 5.2, "ijthsfwd": 0.1,
                  "tnom": 300.15, "permod": 1, "diomod": 1, "xw": 0.0, "xl": 0.0, "dwj": 0.0,
                  "wlc": 0.0, "wwc": 0.0, "wwlc": 0.0, "wln": 1.0, "wwn": 1.0}
    geometry = {"w": 0.42, "l": 0.15, "as": 0.2142, "ps": 1.86}
    with_gate = junction.saturation_current(parameters, geometry, "s", 27)
    without_gate = junction.saturation_current(dict(parameters, permod=0), geometry, "s", 27)
    area = 0.2142e-12 * 2e-5
    assert with_gate == pytest.approx(area + 1.44e-6 * 8e-10, rel=1e-9, abs=0)
    assert without_gate == pytest.approx(area + 1.86e-6 * 8e-10, rel=1e-9, abs=0)
    assert junction.temperature_scale(parameters, "s", 27) == pytest.approx(1)
    assert junction.temperature_scale(parameters, "s", 85) > 50


def test_json_schema(tmp_path):
    path = tmp_path / "inv_dtp_1.json"
    path.write_text(json.dumps({"corners": {"tt_027C_0v40": {"max_fanout": 13}}}))
    assert fanout.json_max_fanout(path, "tt_027C_0v40") == 13
    with pytest.raises(SpiceError, match="no max_fanout for corner ss_n40C_0v40"):
        fanout.json_max_fanout(path, "ss_n40C_0v40")


# loads of another cell

@pytest.mark.parametrize("text", ["inv_dtp_1", ":A", "inv_dtp_1:", "inv_dtp_1:A:Y"])
def test_garbled_load_pin(text):
    with pytest.raises(argparse.ArgumentTypeError, match="no CELL:PIN"):
        fanout.load_pin(text)


def test_load_pin():
    assert fanout.load_pin("inv_dtp_1:A") == ("inv_dtp_1", "A")


def test_load_leaves_one_output_open(tmp_path):
    netlist = tiny_netlist(tmp_path, CELLS)
    with pytest.raises(SpiceError, match="exactly one open output besides A, and has B Y"):
        fanout.describe_load(netlist, "nor_probe", "A")
    cell, _ = fanout.describe_load(netlist, "nor_probe", "a", {"b": 0.0})
    assert (cell.input, cell.output, cell.held) == ("A", "Y", {"B": 0.0})
    with pytest.raises(SpiceError, match="must be a signal"):
        fanout.describe_load(netlist, "dt_probe", "VPWR")


@pytest.mark.parametrize("function,hold,drive", [
    ("!A", {}, 0.4),
    ("A", {}, 0.0),
    ("!(A|B)", {"B": 0.0}, 0.4),
    ("!(A|B)", {"B": 0.2}, 0.4),
])
def test_driver_input_holds_the_output_low(tmp_path, function, hold, drive):
    cell, _ = fanout.describe(tiny_netlist(tmp_path, CELLS), "nor_probe", "A", "Y", hold or {"B": 0.0})
    assert fanout.low_drive(function, cell, 0.4) == drive


@pytest.mark.parametrize("function,hold,message", [
    # B just above mid-supply is a logic one, and then A no longer moves the output
    ("!(A|B)", {"B": 0.2001}, "does not follow A"),
    ("!(A|C)", {"B": 0.0}, "needs C held"),
    ("!(A", {"B": 0.0}, "ends too early|unbalanced"),
])
def test_driver_input_that_fails(tmp_path, function, hold, message):
    cell, _ = fanout.describe(tiny_netlist(tmp_path, CELLS), "nor_probe", "A", "Y", hold)
    with pytest.raises(SpiceError, match=message):
        fanout.low_drive(function, cell, 0.4)


def test_functions_from_the_cell_sources():
    assert fanout.cell_function("buf_scdtp_2", "X") == "A"
    assert fanout.cell_function("inv_scdtp_1", "y") == "!A"
    with pytest.raises(SpiceError, match="no function for Z"):
        fanout.cell_function("inv_scdtp_1", "Z")
    with pytest.raises(SpiceError, match="No such file|no_such_cell"):
        fanout.cell_function("no_such_cell", "Y")


def test_gate_input_is_no_load_of_its_own(tmp_path):
    netlist = tiny_netlist(tmp_path, CELLS)
    cell, subckt = fanout.describe(netlist, "gate_probe", "A", "Y")
    with pytest.raises(SpiceError, match="A of gate_probe is no DT input.*--load CELL:PIN"):
        fanout.dt_devices(fanout.load_of(cell, subckt, netlist))
    with pytest.raises(SpiceError, match="no transistor with its body on y"):
        fanout.dt_devices(fanout.load_of(cell, subckt, netlist, ("dt_probe", "Y"), netlist))
    loaded = fanout.load_of(cell, subckt, netlist, ("dt_probe", "A"), netlist)
    assert [device.name for device in fanout.dt_devices(loaded)] == ["X0"]


def test_deck_with_loads_of_another_cell(tmp_path):
    netlist = tiny_netlist(tmp_path, CELLS)
    other = tmp_path / "other.spice"
    other.write_text(CELLS)
    driver, subckt = fanout.describe(netlist, "nor_probe", "A", "Y", {"B": 0.0})
    load = fanout.load_of(driver, subckt, netlist, ("nor_probe", "B"), other, {"A": 0.4})
    devices = []
    deck = fanout.process_deck(driver, load, devices, netlist, "tt", 2, [27], 0.4).splitlines()
    assert deck.count(f'.include "{netlist.resolve()}"') == 1 and deck.count(f'.include "{other.resolve()}"') == 1
    assert "vheld_B held_B 0 0.0" in deck and "vload_held_A load_held_A 0 0.4" in deck
    assert "xdriver drive held_B 0 supply out nor_probe" in deck
    assert "xload3 load_held_A in3 0 supply open3 nor_probe" in deck
    assert "xprobe load_held_A probe 0 supply probe_out nor_probe" in deck

    buffer, subckt = fanout.describe(netlist, "buf_probe", "A", "X")
    load = fanout.load_of(buffer, subckt, netlist, ("dt_probe", "A"), netlist)
    deck = fanout.bench_deck(buffer, load, "header.spice", netlist, 2, 0.0, 0.4).splitlines()
    assert deck.count(f'.include "{netlist.resolve()}"') == 1
    assert "vdrive drive 0 0" in deck and "xdriver drive 0 supply out buf_probe" in deck
    assert [line for line in deck if line.startswith("xload")] == ["xload1 out 0 supply open1 dt_probe",
                                                                   "xload2 out 0 supply open2 dt_probe"]


def test_bench_with_a_load_that_is_no_dt_input(tmp_path):
    done = bench("buf_scdtp_2", "A", "X", "--load", "inv_dtp_1:Y", "--loads", 2,
                 env=signoff_environment(tmp_path, netlist=SC_NETLIST))
    assert done.returncode != 0 and "no transistor with its body on y" in done.stderr
    assert figures(done.stdout) == {}
    done = bench("buf_scdtp_2", "A", "X", "--load", "inv_none:A", "--loads", 2,
                 env=signoff_environment(tmp_path, netlist=SC_NETLIST))
    assert done.returncode != 0 and "inv_none.spice: no such netlist" in done.stderr
    done = bench("buf_scdtp_2", "A", "X", "--loads", 2, env=signoff_environment(tmp_path, netlist=SC_NETLIST))
    assert done.returncode != 0 and "A of buf_scdtp_2 is no DT input" in done.stderr


def test_own_load_refused_before_any_run(tmp_path):
    done = subprocess.run([sys.executable, "-m", "zuni.fanout", "buf_scdtp_2", "A", "X", "--netlist", SC_NETLIST,
                           "--build", tmp_path], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "A of buf_scdtp_2 is no DT input" in done.stderr
    assert not (tmp_path / "fanout").exists() or not any((tmp_path / "fanout").iterdir())


def test_sc_result_names_its_load(runs):
    result = runs["buffer"]
    print(fanout.report(result))
    load = result["load"]
    assert (load["cell"], load["pin"]) == ("inv_dtp_1", "A")
    assert (ROOT / load["netlist"]).resolve() == PROJECT.resolve()
    assert result["input_v"] == 0.0
    corner = result["corners"]["tt_027C_0v40"]
    assert "input_current" not in corner
    assert [row["temperature"] for row in corner["load_current"]] == [27, 85]
    assert "inv_dtp_1 A low, 27 C" in fanout.report(result)


def test_sc_load_current_against_hand_calculation(runs):
    for row in runs["buffer"]["corners"]["tt_027C_0v40"]["load_current"]:
        if row["temperature"] == 27:
            assert row["ngspice_a"] / row["hand_a"] - 1 == pytest.approx(0, abs=fanout.HAND_CHECK_TOLERANCE)


def test_sc_switched_loads_match_separate_instances(runs):
    """The buffer's low level at its max_fanout of inv_dtp_1 loads: the stepped deck against the signoff bench."""
    corner = runs["buffer"]["corners"]["tt_027C_0v40"]
    assert 1 < corner["max_fanout"] < fanout.CAP
    printed = {name: float(value) for name, value in runs["buffer_separate"].items()}
    print(f"buf_scdtp_2 X with {corner['max_fanout']} inv_dtp_1 loads: switched {corner['low_pct']:.4f}%, "
          f"separate {printed['low_pct']}%")
    assert printed["loads"] == corner["max_fanout"]
    assert printed["low_pct"] == pytest.approx(corner["low_pct"], rel=1e-3)
