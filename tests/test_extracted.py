import os
import shutil
from pathlib import Path

import pytest

from zuni.extracted import add_islands, junction_capacitance

NETLIST = """* probe
.subckt inv_dtp_1 A VGND VPWR Y
X0 Y A VPWR A sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Cw0 A VGND 8.8e-16
.ends inv_dtp_1
"""
ROOT = Path(__file__).resolve().parents[1]
REPORT = {"cell": "inv_dtp_1", "islands": [{"net": "A", "area_um2": 1.8666, "perimeter_um": 5.5}]}


def test_junction_against_hand_calculation():
    # 0.09155 fF/um2 * 1.8666 / (1 + 0.2/0.5348)^0.4509 + 0.5822 fF/um * 5.5 / (1 + 0.2/0.5348)^0.2433
    # compared in fF, because pytest.approx allows 1e-12 absolute by default
    assert junction_capacitance(1.8666, 5.5) * 1e15 == pytest.approx(0.14808 + 2.96383, rel=1e-3, abs=0)
    assert junction_capacitance(1.8666, 5.5) * 1e15 != pytest.approx(2 * (0.14808 + 2.96383), rel=1e-3, abs=0)


def test_junction_falls_with_reverse_bias():
    assert junction_capacitance(2, 6, 0.4) < junction_capacitance(2, 6, 0.2) < junction_capacitance(2, 6, 0.0)


def test_island_capacitor_added_before_ends():
    text = add_islands(NETLIST, REPORT)
    lines = text.splitlines()
    assert lines[-2].startswith("Cisland_A A VGND 3.11")
    assert lines[-1].startswith(".ends")


def test_inner_island_net_gets_its_capacitor():
    netlist = NETLIST.replace("X0 Y A VPWR A", "X0 Y A VPWR w")
    text = add_islands(netlist, {"cell": "inv_dtp_1", "islands": [{"net": "W", "area_um2": 1.8666, "perimeter_um": 5.5}]})
    assert "Cisland_W w VGND 3.11" in text


def test_island_net_spelled_two_ways_fails():
    netlist = NETLIST.replace("X0 Y A VPWR A", "X0 Y w VPWR W")
    with pytest.raises(ValueError, match="matches W, w"):
        add_islands(netlist, {"cell": "inv_dtp_1", "islands": [{"net": "W", "area_um2": 1, "perimeter_um": 4}]})


@pytest.mark.parametrize("netlist,report,message", [
    (NETLIST.replace(".ends inv_dtp_1\n", ""), REPORT, "exactly one .ends"),
    (NETLIST.replace("inv_dtp_1 A", "inv_other A"), REPORT, "not of cell"),
    (NETLIST, {"cell": "inv_dtp_1", "islands": [{"net": "W", "area_um2": 1, "perimeter_um": 4}]}, "not in the netlist"),
    (add_islands(NETLIST, REPORT), REPORT, "already holds island"),
    ("garbage\x00\n", REPORT, "exactly one .ends"),
])
def test_bad_inputs_fail(netlist, report, message):
    with pytest.raises(ValueError, match=message):
        add_islands(netlist, report)


def test_missing_report_fails(tmp_path):
    from zuni.extracted import main
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "inv_dtp_1.spice").write_text(NETLIST)
    with pytest.raises(FileNotFoundError):
        main(["--build", str(tmp_path), "inv_dtp_1"])


# a fresh extraction: a cell that stops at a mismatch leaves no netlist from an earlier run

STALE = "* netlist of an earlier run\n"


def stale_build(build, cell="inv_dtp_1"):
    for path in (build / "extracted" / f"{cell}.spice", build / "zuni_extracted" / f"{cell}.spice"):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(STALE)


def fake_signoff(folder, script):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "signoff"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return str(folder)


@pytest.mark.parametrize("script,message", [
    ("echo 'FAIL  inv_dtp_1: the layout does not match the schematic'\nexit 1\n", "exit code 1"),
    ("exit 0\n", "wrote no netlist for inv_dtp_1"),
])
def test_failed_extraction_leaves_no_netlist(tmp_path, monkeypatch, capsys, script, message):
    from zuni.extracted import main
    build = tmp_path / "build"
    stale_build(build)
    monkeypatch.setenv("PATH", fake_signoff(tmp_path / "bin", script) + os.pathsep + os.environ["PATH"])
    assert main(["--build", str(build), "--signoff", "signoff/zuni.toml", "inv_dtp_1"]) == 1
    assert message in capsys.readouterr().err
    assert not list(build.rglob("*.spice"))


def test_missing_signoff_fails(tmp_path, monkeypatch, capsys):
    from zuni.extracted import main
    stale_build(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    assert main(["--build", str(tmp_path), "--signoff", "signoff/zuni.toml", "inv_dtp_1"]) == 1
    assert "signoff is not on PATH" in capsys.readouterr().err
    assert not list(tmp_path.rglob("*.spice"))


def test_mismatch_in_signoff_removes_the_old_netlist(tmp_path, monkeypatch):
    """signoff's own match on the committed inv_dtp_1 layout, against a schematic whose PMOS body is on VPWR."""
    from zuni.extracted import main
    assert shutil.which("signoff"), "signoff is not on PATH"
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "probe.toml").write_text(
        'kind = "cells"\nkit = "sky130"\n[library]\ncells = ["inv_dtp_1"]\n'
        'layout = "cells/{cell}.mag"\nschematic = "cells/{cell}.cdl"\n')
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells" / "inv_dtp_1" / "inv_dtp_1.mag", tmp_path / "cells")
    schematic = (ROOT / "cells" / "inv_dtp_1" / "inv_dtp_1.cdl").read_text()
    assert "MMP Y A VPWR A " in schematic
    (tmp_path / "cells" / "inv_dtp_1.cdl").write_text(schematic.replace("MMP Y A VPWR A ", "MMP Y A VPWR VPWR "))
    (tmp_path / "build" / "zuni_extracted").mkdir(parents=True)
    (tmp_path / "build" / "zuni_extracted" / "inv_dtp_1.spice").write_text(STALE)
    monkeypatch.chdir(tmp_path)
    assert main(["--signoff", "signoff/probe.toml", "inv_dtp_1"]) == 1
    assert not (tmp_path / "build" / "extracted" / "inv_dtp_1.spice").exists()
    assert not (tmp_path / "build" / "zuni_extracted" / "inv_dtp_1.spice").exists()

    # the same project with the true schematic extracts
    (tmp_path / "cells" / "inv_dtp_1.cdl").write_text(schematic)
    (tmp_path / "build" / "cells" / "inv_dtp_1").mkdir(parents=True)
    shutil.copy(ROOT / "build" / "cells" / "inv_dtp_1" / "inv_dtp_1.islands.json", tmp_path / "build" / "cells" / "inv_dtp_1")
    assert main(["--signoff", "signoff/probe.toml", "inv_dtp_1"]) == 0
    assert "Cisland_A A VGND" in (tmp_path / "build" / "zuni_extracted" / "inv_dtp_1.spice").read_text()
