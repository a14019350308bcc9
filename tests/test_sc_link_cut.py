import importlib.util
from pathlib import Path

import pytest

from zuni import characterise, history

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "tests" / "cases" / "sc_margin" / "inv_scdtp_1.spice"
_spec = importlib.util.spec_from_file_location("sc_link_cut", ROOT / "benches" / "sc_link_cut.py")
link_cut = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(link_cut)


def test_cut_moves_only_the_capacitor():
    text = NETLIST.read_text()
    cut = link_cut.cut_link(text)

    def capacitor(line):
        words = line.split()
        return len(words) >= 6 and words[5] == link_cut.CAPACITOR

    moved = [line.split() for line in cut.splitlines() if capacitor(line)]
    assert moved and all(words[1] == words[3] == "w_cut" and words[2] == "A" for words in moved)
    # every other line, the PMOS body and the switch on w among them, is left alone
    assert [line for line in cut.splitlines() if not capacitor(line)] == [
        line for line in text.splitlines() if not capacitor(line)]


@pytest.mark.parametrize("text,message", [
    (".subckt inv_scdtp_1 A VGND VPWR Y\nX0 Y A VPWR w sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n.ends\n", "no sky130_fd_pr__nfet_01v8"),
    (".subckt inv_scdtp_1 A VGND VPWR Y\nX0 w A Y VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n", "not on the well"),
    ("garbage\x00\n", "no sky130_fd_pr__nfet_01v8"),
])
def test_bad_netlists_fail(text, message):
    with pytest.raises(ValueError, match=message):
        link_cut.cut_link(text)


def test_clean_rise_matches_the_characteriser_and_the_cut_is_slower(tmp_path):
    # the clean netlist must give the characteriser's own figure, so the cut's shift is the fault's alone
    corner = characterise.Corner("tt_027C_0v40", "tt", 0.4, 27)
    arc = link_cut.ARCS[0]
    point = history.liberty_point(ROOT / "lib" / "zuni_wells__tt_027C_0v40.lib", "inv_scdtp_1", arc)
    cut = tmp_path / "cut.spice"
    cut.write_text(link_cut.cut_link(NETLIST.read_text()))
    clean = link_cut.measure(NETLIST, corner, arc, point, tmp_path / "clean")
    broken = link_cut.measure(cut, corner, arc, point, tmp_path / "cut")
    assert clean == pytest.approx(point.delay, rel=0.01, abs=0)
    assert 1.0 < broken / clean < 1.05
