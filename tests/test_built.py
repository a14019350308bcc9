"""Tests of the reader of make's figures."""

import os

import pytest

import built


def made(path, text="x = 1\n", age_s=0):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    stamp = path.stat().st_mtime - age_s
    os.utime(path, (stamp, stamp))
    return path


def test_fresh_file_is_given_back(tmp_path):
    source = made(tmp_path / "netlist.spice", age_s=60)
    path = made(tmp_path / "figures.json")
    assert built.built(path, source) == path


def test_missing_file_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="figures.json missing: run make first"):
        built.built(tmp_path / "figures.json")
    path = made(tmp_path / "figures.json")
    with pytest.raises(pytest.fail.Exception, match="netlist.spice missing: run make first"):
        built.built(path, tmp_path / "netlist.spice")


def test_file_older_than_its_source_fails(tmp_path):
    path = made(tmp_path / "figures.json", age_s=1)
    source = made(tmp_path / "netlist.spice")
    with pytest.raises(pytest.fail.Exception, match="figures.json is older than .*netlist.spice: run make first"):
        built.built(path, source)


def test_bench_figures_as_signoff_reads_them(tmp_path):
    made(tmp_path / "probe" / "tt" / "command.log", "probe: a note\nlow_pct = 9.883\nreset = failed\nloads=4\n")
    assert built.bench_figures("probe", "tt", runs=tmp_path) == {"low_pct": "9.883", "reset": "failed"}


@pytest.mark.parametrize("text", ["", "probe: ngspice failed\n", "low_pct: 9.883\n"])
def test_bench_without_figures_fails(tmp_path, text):
    made(tmp_path / "probe" / "tt" / "command.log", text)
    with pytest.raises(pytest.fail.Exception, match="holds no figure"):
        built.bench_figures("probe", "tt", runs=tmp_path)
    with pytest.raises(pytest.fail.Exception, match="missing: run make first"):
        built.bench_figures("probe", "ss", runs=tmp_path)
