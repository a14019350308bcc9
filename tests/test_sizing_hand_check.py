"""The sizing bench's FO4 fall delay held against load charge over NMOS on-current."""

import importlib.util
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("inv_dtp_1_sizing", ROOT / "benches" / "sizing" / "inv_dtp_1_sizing.py")
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)

# One 0.65 um NMOS finger, so the fall is about twice as slow as the rise and a swapped edge shows up as a
# factor of 2 as well.
CANDIDATE = (0.42, 1, 0.65)

# The hand figure leaves out the input slope, the DUT's own drain and Miller charge and the PMOS that is still
# turning off, and each of these only lengthens the delay. The lower bound allows for I_on taken at the middle
# of the half swing. A factor of 2 either way, or the rise reported as the fall, lands outside.
RATIO_RANGE = (0.9, 1.6)

HEADER = f""".lib {sizing.MODELS} tt
.option gmin={sizing.GMIN:g}
.temp 27
"""

ON_CURRENT = f"""* NMOS finger on-current at VGS = VDD, VDS = VDD/2 + VDD/4
{HEADER}
{sizing.device("mn", "nfet_01v8_lvt", "d", "g", "0", "0", CANDIDATE[2])}
Vg g 0 {sizing.VDD}
Vd d 0 {0.75 * sizing.VDD}
.control
op
echo "RESULT i_on $&i(Vd)"
.endc
.end
"""

# Y ramps from VDD to VDD/2 on the time scale of the real fall, with the loads free to switch
LOAD_CHARGE = f"""* charge into four loads from VDD down to VDD/2
{HEADER}
{sizing.cell(CANDIDATE, "tt")}
Vdd VPWR 0 {sizing.VDD}
Vss VGND 0 0
Vy Y 0 PWL(0 {sizing.VDD} 1u {sizing.VDD} 1.4u {sizing.VDD / 2})
Xload1 Y L1 VPWR VGND inv_dtp_1
Xload2 Y L2 VPWR VGND inv_dtp_1
Xload3 Y L3 VPWR VGND inv_dtp_1
Xload4 Y L4 VPWR VGND inv_dtp_1
.control
tran 1n 1.4u 0 1n
meas tran charge INTEG i(Vy) FROM=1u TO=1.4u
echo "RESULT charge $&charge"
.endc
.end
"""


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    jobs = [("fo4", sizing.fo4_deck(sizing.cell(CANDIDATE, "tt")), ("t_rise", "t_fall", "y_high", "y_low")),
            ("on_current", ON_CURRENT, ("i_on",)),
            ("load_charge", LOAD_CHARGE, ("charge",))]
    folders = []
    for name, _, _ in jobs:
        folder = tmp_path_factory.mktemp(name)
        (folder / ".spiceinit").write_text(sizing.SPICEINIT)
        folders.append(folder)
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        outcomes = list(pool.map(sizing.run, jobs, folders))
    for name, values, why in outcomes:
        assert why is None, f"{name}: {why}"
    return {key: value for _, values, _ in outcomes for key, value in values.items()}


def test_fall_delay_against_hand_figure(figures):
    assert figures["y_high"] > 0.95 * sizing.VDD and figures["y_low"] < 0.05 * sizing.VDD
    on_current = -figures["i_on"]
    charge = figures["charge"]
    assert on_current > 0 and charge > 0
    hand = charge / on_current
    low, high = RATIO_RANGE
    assert low <= figures["t_fall"] / hand <= high, f"t_fall {figures['t_fall']:.3e} s, hand {hand:.3e} s"

    # the check must tell the edges apart
    assert not low <= figures["t_rise"] / hand <= high
