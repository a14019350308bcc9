import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from zuni import generate, layout
from zuni.layout import Rect, edge_problem, island_problem, lvtn_problem, spacing_problem
from zuni.stick import StickError, parse

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "stick"
CELLS = sorted(p for p in (ROOT / "cells").iterdir() if (p / f"{p.name}.stick").exists())

# case file, line, column and a piece of the message
BAD = [
    ("unknown_token", 5, 24, "unknown token 'size=2'"),
    ("too_tall", 3, 1, "does not fit strip n_low"),
    ("island_edge", 4, 1, "from a side edge"),
    ("no_tap", 2, 1, "has no tap"),
    ("off_grid", 13, 26, "off the track grid"),
    ("diagonal", 12, 26, "horizontal or vertical"),
    ("narrow", 3, 1, "under the nfet_01v8_lvt minimum"),
    ("short_gate", 2, 1, "under poly.1a"),
    ("short", 13, 1, "shorts nets A, Y (the other statement is line 8, column 1)"),
    ("ptap_close", 5, 1, "p-tap at column 1.5 is too close to mn (the other statement is line 3, column 1)"),
    ("too_wide", 1, 1, "wider than 13.3 um"),
    ("diff_edge", 4, 1, "of a side edge"),
    ("garbled", 2, 1, "unknown token"),
    ("diff_spacing", 4, 1, "diffusion of mx is closer than difftap.3 (0.27 um) to mn (the other statement is line 3, column 1)"),
    # the kit's gate pitch, just past each rule
    ("licon11", 3, 1, "the diffusion contact at column 2.5 is 0.050 um from the gate at column 3, under licon.11"),
    ("poly2", 6, 1, "the poly contact at column 6 and the gate at column 5 of n_low are 0.205 um apart, under poly.2 (0.21 um) "
                    "(the other statement is line 3, column 1)"),
    ("li3", 8, 1, "the contact at column 3.5 of p_low and A are 0.060 um apart, under li.3 (0.17 um) "
                  "(the other statement is line 2, column 1)"),
    ("half_pin", 13, 15, "not a whole column"),
    ("quarter", 3, 56, "'3.25' is not a whole or half column"),
    ("bad_pitch", 3, 44, "pitch is a whole number of columns"),
    # LVTN stays in the lower half, cut at site boundaries round each nfet_01v8
    ("lvtn_shared", 2, 1, "the lvt gate at x = 1.150 um is within lvtn.4b (0.18 um) of the LVTN cut round an nfet_01v8 "
                          "(the other statement is line 3, column 1)"),
    ("lvt_upper", 2, 1, "nfet_01v8_lvt sits in strip n_low only"),
    ("poly_edge", 4, 1, "poly of the poly contact at column 8 is 0.065 um from a side edge, under half of poly.2"),
    # every NMOS strip that holds a device holds a p-tap
    ("ptap_missing", 3, 1, "strip n_low holds mn but no p-tap; every cell taps its own substrate"),
    ("cap_untapped", 2, 1, "strip n_high holds mc but no p-tap; every cell taps its own substrate"),
    # two statements in conflict
    ("width_clash", 3, 1, "devices sharing column 4.5 of n_low differ in width (the other statement is line 2, column 1)"),
    ("gate_twice", 3, 1, "column 4 of n_low already holds a gate (the other statement is line 2, column 1)"),
    ("licon11_shared", 3, 1, "the diffusion contact at column 3.5 is 0.050 um from the gate at column 3, under licon.11 "
                             "(0.055 um) (the other statement is line 2, column 1)"),
    ("island_twice", 4, 1, "net A has a second island (the other statement is line 3, column 1)"),
    ("island_spacing", 5, 1, "island B is closer than nwell.2a (1.27 um) to island A (the other statement is line 4, column 1)"),
    ("well_reach", 2, 1, "mp reaches outside columns 4-5 of its well (the other statement is line 3, column 1)"),
    ("well_halves", 4, 1, "a well's devices must sit in one half of the cell (the other statement is line 3, column 1)"),
]

# a conflict with its two statements swapped: case, the lines swapped, then where the refusal stands and the other line
SWAPPED = [
    ("short", 8, 13, 13, 8),
    ("li3", 2, 8, 8, 2),
    ("poly2", 3, 6, 6, 3),
    ("diff_spacing", 3, 4, 4, 3),
    ("ptap_close", 3, 5, 3, 5),
    ("width_clash", 2, 3, 3, 2),
    ("gate_twice", 2, 3, 3, 2),
    ("licon11_shared", 2, 3, 2, 3),
    ("island_twice", 3, 4, 4, 3),
    ("island_spacing", 4, 5, 5, 4),
    ("well_halves", 2, 3, 4, 3),
    ("lvtn_shared", 2, 3, 3, 2),
]


def run_generator(stick, build):
    return subprocess.run([sys.executable, "-m", "zuni.generate", "--no-magic", "--build", str(build), str(stick)],
                          cwd=ROOT, capture_output=True, text=True)


def test_good_case_builds(tmp_path):
    result = run_generator(CASES / "good.stick", tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "mag" / "probe.mag").exists()


@pytest.mark.parametrize("name,line,column,message", BAD)
def test_bad_stick_names_place_and_writes_nothing(tmp_path, name, line, column, message):
    path = CASES / f"{name}.stick"
    result = run_generator(path, tmp_path)
    assert result.returncode != 0
    assert f"{path}:{line}:{column}:" in result.stderr
    assert message in result.stderr
    assert not any(p.is_file() for p in tmp_path.rglob("*"))


@pytest.mark.parametrize("name,first,second,line,other", SWAPPED)
def test_conflict_names_both_statements_either_order(tmp_path, name, first, second, line, other):
    lines = (CASES / f"{name}.stick").read_text().splitlines(keepends=True)
    lines[first - 1], lines[second - 1] = lines[second - 1], lines[first - 1]
    path = tmp_path / f"{name}.stick"
    path.write_text("".join(lines))
    result = run_generator(path, tmp_path / "build")
    assert result.returncode != 0
    assert f"{path}:{line}:1:" in result.stderr
    assert f"(the other statement is line {other}, column 1)" in result.stderr


def test_one_statement_names_no_other():
    with pytest.raises(StickError) as error:
        layout.build(parse(str(CASES / "licon11.stick")))
    assert error.value.other is None
    assert "other statement" not in str(error.value)
    assert StickError("a.stick", 3, 1, "clash", (3, 1)).other is None
    assert StickError("a.stick", 3, 1, "clash", (2, 5)).other == (2, 5)


# p-taps

def test_strip_with_neither_devices_nor_ptap_builds(tmp_path):
    result = run_generator(CASES / "empty_strip.stick", tmp_path)
    assert result.returncode == 0, result.stderr
    cell = layout.build(parse(str(CASES / "empty_strip.stick")))
    assert all(s.y1 > layout.HEIGHT // 2 for s in cell.shapes if s.layer == "psubdiff")


def test_cell_without_its_lower_ptap_is_refused(tmp_path):
    source = ROOT / "cells" / "inv_scdtp_1" / "inv_scdtp_1.stick"
    lines = source.read_text().splitlines(keepends=True)
    tap = [k for k, text in enumerate(lines) if text.split() == ["ptap", "strip=n_low", "col=0"]]
    device = next(k for k, text in enumerate(lines) if text.startswith("device") and "strip=n_low" in text)
    assert len(tap) == 1 and device < tap[0]
    del lines[tap[0]]
    path = tmp_path / source.name
    path.write_text("".join(lines))
    result = run_generator(path, tmp_path / "build")
    assert result.returncode != 0
    assert f"{path}:{device + 1}:1: strip n_low holds mn but no p-tap" in result.stderr
    assert not (tmp_path / "build").exists() or not any(p.is_file() for p in (tmp_path / "build").rglob("*"))


# the same cases at each limit build

@pytest.mark.parametrize("name,old,new", [
    ("licon11", "l=0.19", "l=0.18"),
    ("poly2", "l=0.18", "l=0.17"),
])
def test_rule_cases_at_limit_build(tmp_path, name, old, new):
    text = (CASES / f"{name}.stick").read_text()
    assert old in text
    at_limit = tmp_path / f"{name}.stick"
    at_limit.write_text(text.replace(old, new))
    result = run_generator(at_limit, tmp_path / "build")
    assert result.returncode == 0, result.stderr


def contact_and_gate_x(cell, strip_y):
    contacts = sorted((s.x1 + s.x2) // 2 for s in cell.shapes if s.layer == "ndiffc" and s.y1 < strip_y)
    gates = sorted((s.x1 + s.x2) // 2 for s in cell.shapes if s.layer == "nmoslvt" and s.y1 < strip_y)
    return contacts, gates


def test_long_gate_sets_contacts_two_half_columns_out():
    cell = layout.build(parse(str(CASES / "long_gate.stick")))
    contacts, gates = contact_and_gate_x(cell, 1000)
    assert gates == [1610]
    assert contacts == [1610 - 460, 1610 + 460]
    # at 0.18 um one half column still holds licon.11
    assert layout.contact_offset(180) == 1 and layout.contact_offset(190) == 2


def test_default_pitch_is_the_kits():
    cell = layout.build(parse(str(CASES / "good.stick")))
    contacts, gates = contact_and_gate_x(cell, 1000)
    assert gates == [1610, 2070]
    assert contacts == [1380, 1840, 2300]


def test_missing_file(tmp_path):
    result = run_generator(tmp_path / "absent.stick", tmp_path / "build")
    assert result.returncode != 0
    assert re.search(r"absent\.stick:0:0: cannot read", result.stderr)
    assert not (tmp_path / "build").exists() or not any(p.is_file() for p in (tmp_path / "build").rglob("*"))


def test_parser_errors_carry_place(tmp_path):
    path = tmp_path / "first.stick"
    path.write_text("device mp pfet_01v8 w=0.42 l=0.15 strip=p_low col=5 well=A\n")
    with pytest.raises(StickError) as error:
        parse(str(path))
    assert (error.value.line, error.value.column) == (1, 1)


# rules table, just past each limit

def island(x1, x2, net="A"):
    return Rect("nwell", x1, 1305, x2, 2525, net)


def test_island_edge_rule_at_limit():
    width = 5060
    assert island_problem(island(1460, width - 1460), width, []) is None
    assert "1.455 um from a side edge" in island_problem(island(1455, width - 1460), width, [])[0]
    assert "1.455 um from a side edge" in island_problem(island(1460, width - 1455), width, [])[0]


def test_island_spacing_rule_at_limit():
    width = 13000
    first = island(1460, 3000, "A")
    first.origin = (4, 1)
    second = island(4265, 6000, "B")
    second.origin = (5, 1)
    assert island_problem(island(4270, 6000, "B"), width, [first]) is None
    message, origin, other = island_problem(second, width, [first])
    assert "nwell.2a" in message and (origin, other) == ((5, 1), (4, 1))


@pytest.mark.parametrize("layer,limit", [("locali", 170), ("metal1", 140), ("poly", 210)])
def test_spacing_rule_at_limit(layer, limit):
    def pair(gap):
        return [Rect(layer, 0, 0, 170, 500, "A"), Rect(layer, 170 + gap, 0, 340 + gap, 500, "Y")]
    assert spacing_problem(pair(limit)) is None
    assert "apart, under" in spacing_problem(pair(limit - 5))[0]


def test_spacing_names_both_statements_either_order():
    a = Rect("poly", 0, 0, 170, 500, None, (3, 1), "the gate")
    b = Rect("poly", 370, 0, 540, 500, None, (6, 1), "the poly contact")
    assert spacing_problem([a, b])[1:] == ((6, 1), (3, 1))
    assert spacing_problem([b, a])[1:] == ((6, 1), (3, 1))
    # a rail of the template has no statement
    rail = Rect("poly", 370, 0, 540, 500, "VGND")
    assert spacing_problem([a, rail])[1:] == ((3, 1), None)


def test_short_between_nets_is_found_either_order():
    a = Rect("locali", 0, 0, 170, 500, "A", (8, 1))
    y = Rect("locali", 100, 400, 900, 570, "Y", (13, 1))
    assert spacing_problem([a, y]) == ("locali shorts nets A, Y", (13, 1), (8, 1))
    assert spacing_problem([y, a]) == ("locali shorts nets A, Y", (13, 1), (8, 1))


def test_short_names_the_shapes_that_touch():
    a = Rect("locali", 0, 0, 170, 500, "A", (2, 1))
    y = Rect("locali", 100, 400, 900, 570, "Y", (5, 1))
    later = Rect("locali", 0, -300, 170, 0, "A", (9, 1))
    assert spacing_problem([later, a, y])[1:] == ((5, 1), (2, 1))
    assert spacing_problem([y, a, later])[1:] == ((5, 1), (2, 1))


def test_short_through_an_unnamed_shape_names_both_nets():
    a = Rect("locali", 0, 0, 170, 500, "A", (8, 1))
    contact = Rect("locali", 0, 500, 170, 900, None, (3, 1), "the contact")
    y = Rect("locali", 0, 900, 170, 1300, "Y", (13, 1))
    assert spacing_problem([a, contact, y])[1:] == ((13, 1), (8, 1))
    assert spacing_problem([y, contact, a])[1:] == ((13, 1), (8, 1))


def test_tap_area_rule():
    length = layout.tap_length()
    assert 170 * length / 1e6 >= layout.R["psd.10b"]
    assert 170 * (length - 10) / 1e6 < layout.R["psd.10b"]


# committed views

@pytest.mark.parametrize("cell", CELLS, ids=[c.name for c in CELLS])
def test_mag_regenerates_byte_for_byte(tmp_path, cell):
    result = run_generator(cell / f"{cell.name}.stick", tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "mag" / f"{cell.name}.mag").read_bytes() == (cell / f"{cell.name}.mag").read_bytes()


@pytest.mark.parametrize("cell", CELLS, ids=[c.name for c in CELLS])
def test_magic_and_gdstk_gds_agree(tmp_path, cell):
    assert shutil.which("magic"), "magic is not on PATH"
    klayout_python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    assert Path(klayout_python).exists(), f"no Python with the klayout module at {klayout_python}"
    status = generate.main(["--build", str(tmp_path), "--gdstk", str(cell / f"{cell.name}.stick")])
    assert status == 0
    magic_gds = tmp_path / "gds" / f"{cell.name}.gds"
    gdstk_gds = tmp_path / "gds" / f"{cell.name}.gdstk.gds"
    result = subprocess.run([klayout_python, str(ROOT / "zuni" / "gdsxor.py"), str(magic_gds), str(gdstk_gds)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "XOR clean" in result.stdout


def test_xor_finds_a_difference(tmp_path):
    cell = layout.build(parse(str(CASES / "good.stick")))
    from zuni import gdswrite
    gdswrite.write(cell, tmp_path / "a.gds")
    cell.shapes.append(Rect("metal1", 1000, 1000, 1200, 1200))
    gdswrite.write(cell, tmp_path / "b.gds")
    klayout_python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    result = subprocess.run([klayout_python, str(ROOT / "zuni" / "gdsxor.py"), str(tmp_path / "a.gds"), str(tmp_path / "b.gds")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "layer 68/20" in result.stdout


def test_xor_fails_on_missing_file(tmp_path):
    klayout_python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    result = subprocess.run([klayout_python, str(ROOT / "zuni" / "gdsxor.py"), str(tmp_path / "a.gds"), str(tmp_path / "b.gds")],
                            capture_output=True, text=True)
    assert result.returncode != 0


@pytest.mark.parametrize("gate,rule", [
    # beside the band, along the gate's S/D direction: lvtn.3b
    (Rect("nmos", 1235, 235, 1385, 655), None),
    (Rect("nmos", 1230, 235, 1380, 655), "lvtn.3b"),
    # above the band: lvtn.3a
    (Rect("nmos", 500, 1245, 650, 1665), None),
    (Rect("nmos", 500, 1240, 650, 1660), "lvtn.3a"),
])
def test_lvtn_spacing_at_limit(gate, rule):
    band = Rect("LVTN", 0, 0, 1000, 1065)
    problem = lvtn_problem([band], [gate])
    if rule is None:
        assert problem is None
    else:
        assert rule in problem[0]


def test_lvtn_spacing_names_the_gate_and_the_band():
    band = Rect("LVTN", 0, 0, 1000, 1065, origin=(2, 1))
    gate = Rect("nmos", 1230, 235, 1380, 655, origin=(3, 1))
    assert lvtn_problem([band], [gate])[1:] == ((3, 1), (2, 1))


def test_lvtn_piece_under_width_is_refused():
    assert lvtn_problem([Rect("LVTN", 0, 0, 380, 1065)], []) is None
    assert "lvtn.1a" in lvtn_problem([Rect("LVTN", 0, 0, 375, 1065)], [])[0]
    # the piece carries the statement of its nearest lvt device, which the refusal names
    assert lvtn_problem([Rect("LVTN", 0, 0, 375, 1065, origin=(5, 1))], [])[1] == (5, 1)


def test_lvtn_band_is_full_width_and_cut_at_site_boundaries():
    cell = layout.build(parse(str(ROOT / "cells" / "inv_scdtp_1" / "inv_scdtp_1.stick")))
    bands = cell.hints["LVTN"]
    assert [(b.x1, b.y1, b.x2, b.y2) for b in bands] == [(0, 0, cell.width, 1065)]


@pytest.mark.parametrize("x1,refused", [(105, False), (100, True)])
def test_edge_rule_at_limit(x1, refused):
    shape = Rect("poly", x1, 0, x1 + 150, 500, "A", (3, 1))
    assert (edge_problem([shape], 4140) is not None) == refused
    mirrored = Rect("poly", 4140 - x1 - 150, 0, 4140 - x1, 500, "A", (3, 1))
    assert (edge_problem([mirrored], 4140) is not None) == refused


def test_lvtn_cut_round_an_nfet_01v8_in_the_lower_strip():
    cell = layout.build(parse(str(CASES / "lvtn_cut.stick")))
    bands = sorted((b.x1, b.y1, b.x2, b.y2) for b in cell.hints["LVTN"])
    # the gate at 2.455 to 2.605 um, lvtn.3b out and on to the site boundaries
    assert bands == [(0, 0, 1840, 1065), (3220, 0, 4140, 1065)]


@pytest.mark.xfail(strict=True, reason="listed miss: spacing inside one net (a notch) is not checked; Magic's li.3 found "
                                       "this one, 0.06 um between the poly contact's li1 and the route beside it")
def test_notch_in_one_net_is_refused(tmp_path):
    result = run_generator(CASES / "notch.stick", tmp_path)
    assert result.returncode != 0
    assert "li.3" in result.stderr
