import json
import re

import pytest

from zuni import characterise
from zuni.spice import GMIN, model_library, run_batch

from built import BUILD, ROOT, built

LIMITS = ROOT / "signoff" / "zuni.limits.toml"
NETLIST = BUILD / "zuni_extracted" / "nor2_ncbdtp_1.spice"

# With A and B high, mid and the NCB well both float, and at SS -40 C they sit where attoamp currents balance.
# The held figure moves with the time step and the tolerances, so the second run is held to 15%, which would
# still catch the DC point at ngspice's default tolerances (45.5 aW, 23% under the held 59.0 aW) and a factor
# of 2.
HOLD_S = 400
LIMIT = 0.15


def second_hold(folder, corner):
    deck = "\n".join([
        "* nor2_ncbdtp_1 held with A and B high, from its operating point",
        f'.lib "{model_library()}" {corner.process}',
        f'.include "{NETLIST.resolve()}"',
        f".option gmin={GMIN:g} itl1={characterise.DC_ITERATIONS} reltol=1e-5 abstol=1e-18",
        f".temp {corner.temp:g}",
        f"vdd vdd 0 {corner.vdd:g}",
        f"va a 0 {corner.vdd:g}",
        f"vb b 0 {corner.vdd:g}",
        "x1 a b 0 vdd y nor2_ncbdtp_1",
        "cload y 0 5f",
        ".control",
        f"tran {HOLD_S / 40000:g} {HOLD_S:g} 0 0.5 uic",
        f"let power = -{corner.vdd:g} * (i(vdd) + i(va) + i(vb))",
        f"meas tran zp avg power from={HOLD_S * 3 / 4:g} to={HOLD_S:g}",
        ".endc",
        ".end"]) + "\n"
    found = re.search(r"^zp\s*=\s*(\S+)", run_batch(deck, folder), re.M)
    if not found:
        pytest.fail(f"no held power in {folder}")
    return float(found[1])


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: ngspice does not resolve this state's leakage; the Liberty's 59.0 aW hold "
                          "(reltol 1e-6, steps up to 1 s) against 77.2 aW from this hold (reltol 1e-5, steps up to 0.5 s)")
def test_both_inputs_high_at_ss_against_a_second_hold(tmp_path):
    slow = next(corner for corner in characterise.read_corners(LIMITS) if corner.name == "ss_n40C_0v40")
    record = json.loads(built(BUILD / "char" / slow.name / "nor2_ncbdtp_1.json", NETLIST).read_text())
    table = {entry["when"]: entry for entry in record["leakage"]}
    second = second_hold(tmp_path, slow)
    print(f"A&B at {slow.name}: Liberty {table['A&B']['watts']:.4g} W (DC point {table['A&B']['dc_watts']:.4g} W), "
          f"second hold {second:.4g} W")
    assert table["A&B"]["watts"] == pytest.approx(second, rel=LIMIT, abs=0)
    # the neighbouring state draws over twice as much, so a state read in the wrong row shows
    assert table["A&!B"]["watts"] > 2 * table["A&B"]["watts"]
