"""Figures that make has just written under build/, for the tests that hold them against a second check."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
SPEC_RUNS = BUILD / "signoff" / "zuni" / "spec"


def shown(path):
    try:
        return str(Path(path).relative_to(ROOT))
    except ValueError:
        return str(path)


def built(path, *sources):
    """A file that make writes. A missing one fails the test, and so does one older than a file it was made from,
    because its figures may then be of another netlist or Liberty."""
    path = Path(path)
    for needed in (path, *sources):
        if not Path(needed).is_file():
            pytest.fail(f"{shown(needed)} missing: run make first")
    for source in sources:
        if path.stat().st_mtime < Path(source).stat().st_mtime:
            pytest.fail(f"{shown(path)} is older than {shown(source)}: run make first")
    return path


def printed(text):
    """Every 'name = value' line, the form in which a command bench prints its figures."""
    return dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))


def bench_figures(bench, where, *sources, runs=SPEC_RUNS):
    """What a command bench printed in its run at one corner (a folder such as tt_027C_0v40_temp_85) under
    make's signoff run."""
    log = built(runs / bench / where / "command.log", *sources)
    found = printed(log.read_text())
    if not found:
        pytest.fail(f"{shown(log)} holds no figure")
    return found
