import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location(
    "inv_dtp_1_extracted_sizing", ROOT / "benches" / "sizing" / "inv_dtp_1_extracted_sizing.py")
extracted = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extracted)
sizing = extracted.sizing

STICK = (ROOT / "cells" / "inv_dtp_1" / "inv_dtp_1.stick").read_text()
SOURCE = (ROOT / "cells" / "inv_dtp_1" / "inv_dtp_1.py").read_text()
NETLIST = (CASES / "inv_dtp_1_extracted.spice").read_text()

# a second NMOS drawn at another width
SPLIT_STICK = STICK + "device mx nfet_01v8_lvt w=0.615 l=0.15 nf=2 strip=n_high col=4\n"


# variant sources

def test_drawn_size_read_from_the_cell():
    w_p, fingers, finger_width = extracted.drawn_size(STICK, SOURCE)
    assert (w_p, fingers) == (0.42, 4) and 0.42 <= finger_width <= 0.65


def test_variant_changes_only_the_nmos_fingers():
    stick, source = extracted.variant_sources(STICK, SOURCE, 0.5)
    assert extracted.drawn_size(stick, source) == (0.42, 4, 0.5)
    assert "device mp pfet_01v8 w=0.42 " in stick
    assert stick.count("nfet_01v8_lvt w=0.5 ") == 1
    changed = [pair for pair in zip(SOURCE.splitlines(), source.splitlines()) if pair[0] != pair[1]]
    assert [new for _, new in changed] == ["NMOS_FINGER_W = 0.5"]


@pytest.mark.parametrize("stick,source,message", [
    (STICK, SOURCE.replace("NMOS_FINGER_W = ", "NMOS_FINGER_W = 0.6 + "), "NMOS_FINGER_W must be set"),
    (STICK, SOURCE.replace("PMOS_W = ", "PMOS_WIDTH = "), "PMOS_W must be set"),
    (STICK, SOURCE + "\nNMOS_FINGER_W = 0.6\n", "NMOS_FINGER_W must be set"),
    (STICK.replace("nfet_01v8_lvt", "nfet_unknown"), SOURCE, "no nfet_01v8_lvt"),
    (SPLIT_STICK, SOURCE, "disagree"),
    ("\x00garbled", SOURCE, "no nfet_01v8_lvt"),
])
def test_bad_sources_fail(stick, source, message):
    with pytest.raises(ValueError, match=message):
        extracted.variant_sources(stick, source, 0.5)


def test_variant_names():
    assert extracted.variant_name(0.58) == "wf058" and extracted.variant_name(0.5) == "wf050"


# extracted netlist

def test_deck_cell_keeps_magic_netlist_and_reorders_ports():
    text = extracted.deck_cell(NETLIST)
    assert ".subckt inv_dtp_1_extracted A VGND VPWR Y" in text
    assert "Xcell A VGND VPWR Y inv_dtp_1_extracted" in text
    assert ".subckt inv_dtp_1 A Y VPWR VGND" in text
    assert text.count("Cisland_A ") == 1 and text.count("sky130_fd_pr__nfet_01v8_lvt") == 4


@pytest.mark.parametrize("netlist,message", [
    ("\n".join(line for line in NETLIST.splitlines() if not line.startswith("Cisland_A")), "no Cisland_A"),
    (NETLIST.replace("A VGND VPWR Y", "A VGND VPWR Z"), "expected inv_dtp_1"),
    (NETLIST.replace(".subckt inv_dtp_1 ", ".subckt inv_other "), "expected inv_dtp_1"),
    (NETLIST + NETLIST, "exactly one subcircuit"),
    (NETLIST.replace(".ends", "* .ends"), "exactly one subcircuit"),
    ("\x00garbled\n", "exactly one subcircuit"),
])
def test_bad_netlists_fail(netlist, message):
    with pytest.raises(ValueError, match=message):
        extracted.deck_cell(netlist)


def test_nmos_widths_and_wiring():
    assert extracted.nmos_widths(NETLIST) == [0.58] * 4
    # Cw2 (A to Y) counts on both nets, Cw3 (VGND to VPWR) on neither
    assert extracted.wiring_capacitance(NETLIST, "Y") * 1e15 == pytest.approx(0.27626 + 0.33381 + 0.05444, rel=1e-4)
    assert extracted.wiring_capacitance(NETLIST, "A") * 1e15 == pytest.approx(0.91453 + 0.15659 + 0.27626, rel=1e-4)
    with pytest.raises(ValueError, match="without a width"):
        extracted.nmos_widths(NETLIST.replace("w=0.58", "width=0.58"))


def test_jobs_carry_the_given_cell():
    cell_text = extracted.deck_cell(NETLIST)
    jobs = sizing.jobs_for((0.42, 4, 0.58), lambda process: cell_text)
    assert [name for name, _, _ in jobs] == [
        "fo4_tt_027C_wp042_nf4_wf058", "dtload_ss_n040C_wp042_nf4_wf058",
        "dtload_ff_085C_wp042_nf4_wf058", "dtload_tt_085C_wp042_nf4_wf058"]
    assert all(cell_text in text for _, text, _ in jobs)


# rows from run results

def results(y_high=0.4, y_low=0.0, low=1e-4):
    tag = sizing.tag((0.42, 4, 0.58))
    values = {f"fo4_tt_027C_{tag}": {"t_rise": 364e-9, "t_fall": 395e-9, "y_high": y_high, "y_low": y_low}}
    for corner in ("ss_n040C", "ff_085C", "tt_085C"):
        values[f"dtload_{corner}_{tag}"] = {"y_low": low}
    return values


def test_row_settles_at_its_limits():
    row, why = sizing.make_row((0.42, 4, 0.58), results(y_high=0.95 * sizing.VDD, y_low=0.05 * sizing.VDD))
    assert why is None and row["balanced"] and row["width"] == pytest.approx(0.42 + 2.32)
    assert row["ratio"] == pytest.approx(364 / 395)


@pytest.mark.parametrize("y_high,y_low", [(0.9499 * 0.4, 0.0), (0.4, 0.0501 * 0.4)])
def test_row_past_its_settling_limit_fails(y_high, y_low):
    row, why = sizing.make_row((0.42, 4, 0.58), results(y_high=y_high, y_low=y_low))
    assert row is None and "did not settle" in why


def test_row_without_runs_is_left_to_the_run_errors():
    values = results()
    del values["dtload_ss_n040C_wp042_nf4_wf058"]
    assert sizing.make_row((0.42, 4, 0.58), values) == (None, None)


def test_run_in_its_own_folder(tmp_path):
    deck = "* probe\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho RESULT y_low 2e-4\n.endc\n.end\n"
    name, values, why = sizing.run(("probe", deck, ("y_low",)), tmp_path)
    assert why is None and values["y_low"] == 2e-4
    assert (tmp_path / "probe.sp").exists() and (tmp_path / "probe.log").exists()
