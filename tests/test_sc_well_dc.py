from pathlib import Path

import pytest

from zuni.spice import GMIN, SpiceError, model_library, read_values, run_batch

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "tests" / "cases" / "sc_margin" / "inv_scdtp_1.spice"


def well_levels(folder, process, temp_c, netlist=NETLIST):
    deck = "\n".join([
        f"* inv_scdtp_1 well at its DC point, {process} {temp_c} C",
        f'.lib "{model_library()}" {process}',
        f'.include "{netlist}"',
        f".option gmin={GMIN:g}",
        f".temp {temp_c}",
        "vsupply supply 0 0.4",
        "vin a 0 0.4",
        "xcell a 0 supply y inv_scdtp_1",
        ".control",
        "op",
        "let well_high = v(xcell.w)",
        "let out_low = v(y)",
        "print well_high out_low",
        ".endc",
        ".end",
    ]) + "\n"
    return read_values(run_batch(deck, folder), ["well_high", "out_low"])


def test_ss_well_held_at_ground_while_a_is_high(tmp_path):
    # The design review's claim was 203 mV at SS -40 C; the switch holds it far below the 10 mV row.
    levels = well_levels(tmp_path, "ss", -40)
    assert 0 <= levels["well_high"] < 1e-3
    assert levels["out_low"] < 0.04


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SpiceError):
        well_levels(tmp_path, "ss", -40, tmp_path / "none.spice")
