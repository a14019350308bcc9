"""Tests of the pin capacitance measurement, and the hand check of inv_dtp_1's pin capacitance as characterised."""

import functools
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from zuni import characterise, pincap
from zuni.extracted import junction_capacitance
from zuni.spice import SpiceError

from built import BUILD, built

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PROJECT = ROOT / "build" / "zuni_extracted" / "inv_dtp_1.spice"
MAGIC = ROOT / "build" / "extracted" / "inv_dtp_1.spice"
ISLANDS = ROOT / "build" / "cells" / "inv_dtp_1" / "inv_dtp_1.islands.json"
CHARACTERISED = BUILD / "char" / "tt_027C_0v40" / "inv_dtp_1.json"
BUILT = (PROJECT, MAGIC, ISLANDS, CHARACTERISED)


def cli(*arguments):
    command = [sys.executable, "-m", "zuni.pincap", *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)


def cli_measure(netlist, cell, pin):
    done = cli(netlist, cell, pin)
    assert done.returncode == 0, done.stderr
    found = re.fullmatch(rf"{pin} rise_fF=(\S+) fall_fF=(\S+) mean_fF=(\S+)\n", done.stdout)
    assert found, done.stdout
    return pincap.PinCapacitance(pin, float(found[1]) * 1e-15, float(found[2]) * 1e-15)


# pytest.approx has an absolute tolerance of 1e-12, so values are compared in fF rather than farads
def femtofarads(farads):
    return farads * 1e15


# Loading the models takes seconds with nothing printed, so this lowered limit always runs out. It is set
# in a process of its own to keep it off the other runs.
def timed_out(netlist, cell, pin):
    code = ("from zuni import pincap, spice\nspice.SAFETY_TIMEOUT_S = 0.01\n"
            f"pincap.measure({str(netlist)!r}, {cell!r}, {pin!r})\n")
    return subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, timeout=900)


def one_transistor(folder, model):
    path = folder / f"{model}.spice"
    path.write_text(f"* one transistor with its gate on A\n.subckt probe A VGND VPWR Y\n"
                    f"X0 Y A VGND VGND {model} w=0.58 l=0.15 ad=0.2233 as=0.2233 pd=1.35 ps=1.35\n.ends probe\n")
    return path


def need_build():
    missing = [str(path.relative_to(ROOT)) for path in BUILT if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing: run make first")


def characterised():
    """Pin A at TT as make's characteriser measured it, by the same charge over swing, and the ramp it took."""
    record = json.loads(built(CHARACTERISED, PROJECT).read_text())
    expected = pincap.corner(pincap.VDD)
    at = record["corner"]
    if (at["process"], at["vdd"], at["temp"]) != (expected.process, expected.vdd, expected.temp):
        pytest.fail(f"{CHARACTERISED.relative_to(ROOT)} is at {at}, not at {expected}")
    found = record["inputs"]["A"]
    ramp = max(characterise.PIN_RAMP_S, characterise.PIN_RAMP_SPAN * record["survey"]["A"]["first_span_s"])
    return pincap.PinCapacitance("A", found["rise"], found["fall"]), ramp


# every ngspice run of this file starts at once, each on one thread
@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The measurement on plain capacitors and on inputs that must fail, and beside the characterised figure of
    inv_dtp_1 a run with a ramp four times as long, one on Magic's own netlist and the hand estimate."""
    unknown = one_transistor(tmp_path_factory.mktemp("unknown"), "sky130_fd_pr__nfet_01v8_none")
    jobs = {"five": (cli_measure, CASES / "pincap_5f.spice", "cap_probe", "A"),
            "ten": (pincap.measure, CASES / "pincap_10f.spice", "cap_probe", "A"),
            "garbled": (pincap.measure, CASES / "pincap_garbled.spice", "cap_probe", "A"),
            "unknown model": (pincap.estimate, unknown, "probe", "A"),
            "timed out": (timed_out, CASES / "pincap_5f.spice", "cap_probe", "A")}
    if all(path.is_file() for path in BUILT):
        _, ramp = characterised()
        jobs |= {"slow": (functools.partial(pincap.measure, ramp=4 * ramp), PROJECT, "inv_dtp_1", "A"),
                 "magic": (pincap.measure, MAGIC, "inv_dtp_1", "A"),
                 "estimate": (pincap.estimate, PROJECT, "inv_dtp_1", "A", ISLANDS)}
    with ThreadPoolExecutor(min(len(jobs), os.cpu_count() or 1)) as pool:
        yield {key: pool.submit(*job) for key, job in jobs.items()}


# inv_dtp_1

def test_hand_check(runs):
    need_build()
    (measured, _), terms = characterised(), runs["estimate"].result()
    total = sum(term.farads for term in terms)
    print(measured.line())
    for term in terms:
        print(f"  {term.name:<24} {term.farads * 1e15:8.4f} fF  {term.basis}")
    print(f"A estimate_fF={total * 1e15:.4f}")
    error = pincap.disagreement(measured.mean, terms)
    assert pincap.agrees(error), f"measured {measured.mean * 1e15:.3f} fF is {error * 100:+.1f}% off the estimate"


def test_ramp_is_slow_enough(runs):
    need_build()
    measured, _ = characterised()
    assert femtofarads(runs["slow"].result().mean) == pytest.approx(femtofarads(measured.mean), rel=0.005)


def test_island_over_magic(runs):
    need_build()
    assert "cisland_" not in MAGIC.read_text().lower(), f"{MAGIC.relative_to(ROOT)} already holds an island capacitor"
    (project, _), magic = characterised(), runs["magic"].result()
    print(f"project {project.line()}\nMagic   {magic.line()}")
    islands = [island for island in json.loads(ISLANDS.read_text())["islands"] if island["net"] == "A"]
    assert len(islands) == 1
    island = junction_capacitance(islands[0]["area_um2"], islands[0]["perimeter_um"])
    assert femtofarads(project.mean - magic.mean) == pytest.approx(femtofarads(island), rel=0.10)


# plain capacitors

def test_five_femtofarads(runs):
    five = runs["five"].result()
    assert femtofarads(five.rise) == pytest.approx(5, rel=0.02)
    assert femtofarads(five.fall) == pytest.approx(5, rel=0.02)


def test_ten_is_twice_five(runs):
    assert femtofarads(runs["ten"].result().mean) == pytest.approx(2 * femtofarads(runs["five"].result().mean), rel=0.02)


# inputs that must fail

def test_garbled_netlist(runs):
    with pytest.raises(SpiceError, match="not a valid"):
        runs["garbled"].result()


def test_unknown_model(runs):
    with pytest.raises(SpiceError, match="unknown subckt"):
        runs["unknown model"].result()


def test_missing_netlist(tmp_path):
    with pytest.raises(SpiceError, match="no such netlist"):
        pincap.measure(tmp_path / "none.spice", "cap_probe", "A")
    done = cli(tmp_path / "none.spice", "cap_probe", "A")
    assert done.returncode != 0 and "no such netlist" in done.stderr


def test_missing_subckt():
    with pytest.raises(SpiceError, match="no subckt inv_dtp_1"):
        pincap.measure(CASES / "pincap_5f.spice", "inv_dtp_1", "A")


def test_missing_pin():
    with pytest.raises(SpiceError, match="no port B"):
        pincap.measure(CASES / "pincap_5f.spice", "cap_probe", "B")


def test_unclosed_subckt(tmp_path):
    cut = tmp_path / "cut.spice"
    cut.write_text((CASES / "pincap_5f.spice").read_text().replace(".ends cap_probe\n", ""))
    with pytest.raises(SpiceError, match="no .ends"):
        pincap.measure(cut, "cap_probe", "A")


def test_missing_or_garbled_measure():
    log = "q_rise = -3.4e-15 from= 2e-06 to= 1.2e-05\nq_dc = 4.7e-12\n"
    assert pincap.read_values(log, ["q_rise", "q_dc"]) == {"q_rise": -3.4e-15, "q_dc": 4.7e-12}
    with pytest.raises(SpiceError, match="no q_fall"):
        pincap.read_values(log, ["q_rise", "q_fall"])
    with pytest.raises(SpiceError, match="q_fall = nan"):
        pincap.read_values(log + "q_fall = nan\n", ["q_fall"])


def test_missing_model_library(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpiceError, match="stopped during|could not find"):
        pincap.measure(CASES / "pincap_5f.spice", "cap_probe", "A")
    with pytest.raises(SpiceError, match="stopped during|could not find"):
        pincap.estimate(one_transistor(tmp_path, "sky130_fd_pr__nfet_01v8"), "probe", "A")


def test_ngspice_missing(monkeypatch, tmp_path):
    netlist = one_transistor(tmp_path, "sky130_fd_pr__nfet_01v8")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="not installed"):
        pincap.measure(CASES / "pincap_5f.spice", "cap_probe", "A")
    with pytest.raises(SpiceError, match="not installed"):
        pincap.estimate(netlist, "probe", "A")


def test_ngspice_time_out(runs):
    done = runs["timed out"].result()
    assert done.returncode != 0 and "SpiceError" in done.stderr and "gave no answer" in done.stderr, done.stderr


def test_agreement_limit():
    assert pincap.agrees(0.0999) and pincap.agrees(-0.0999)
    assert not pincap.agrees(0.1001) and not pincap.agrees(-0.1001)
