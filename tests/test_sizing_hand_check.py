"""The sizing bench's FO4 fall delay held against load charge over NMOS on-current."""

import importlib.util
from concurrent.futures import ThreadPoolExecutor

import pytest

from zuni import sizing
from zuni.spice import GMIN, model_library, read_values, run_batch

from tests.built import ROOT

spec = importlib.util.spec_from_file_location("inv_dtp_1_study", ROOT / "benches" / "sizing" / "inv_dtp_1.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

# one worker runs both simulated sizing checks, so that each keeps to its own three ngspice processes
pytestmark = pytest.mark.xdist_group("sizing_simulated")

# One 0.65 um NMOS finger, so the fall is about twice as slow as the rise and a swapped edge shows up as a
# factor of 2 as well.
SIZE = sizing.Size.of(w_p=0.42, nf=1, w_f=0.65)
VDD = sizing.VDD

# The hand figure leaves out the input slope, the DUT's own drain and Miller charge and the PMOS that is still
# turning off, and each of these only lengthens the delay. The lower bound allows for I_on taken at the middle
# of the half swing. A factor of 2 either way, or the rise reported as the fall, lands outside.
RATIO_RANGE = (0.9, 1.6)

HEADER = f""".lib "{model_library()}" tt
.option gmin={GMIN:g}
.temp 27
"""

ON_CURRENT = f"""* NMOS finger on-current at VGS = VDD, VDS = VDD/2 + VDD/4
{HEADER}
{sizing.schematic_device("mn", "nfet_01v8_lvt", "d", "g", "0", "0", 0.65)}
Vg g 0 {VDD}
Vd d 0 {0.75 * VDD}
.control
op
print i(Vd)
.endc
.end
"""

# Y ramps from VDD to VDD/2 on the time scale of the real fall, with the loads free to switch
LOAD_CHARGE = f"""* charge into four loads from VDD down to VDD/2
{HEADER}
{study.schematic(SIZE, "tt")}
Vdd VPWR 0 {VDD}
Vss VGND 0 0
Vy Y 0 PWL(0 {VDD} 1u {VDD} 1.4u {VDD / 2})
Xload1 Y L1 VPWR VGND inv_dtp_1
Xload2 Y L2 VPWR VGND inv_dtp_1
Xload3 Y L3 VPWR VGND inv_dtp_1
Xload4 Y L4 VPWR VGND inv_dtp_1
.control
tran 1n 1.4u 0 1n
meas tran charge INTEG i(Vy) FROM=1u TO=1.4u
.endc
.end
"""


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hand")
    edges = [(rises, sizing.edge_deck(study.CELL, *sizing.deck_cell(study.schematic(SIZE, "tt"), study.CELL),
                                      sizing.TT, study.TIMING[sizing.TT], "A", rises)) for rises in (True, False)]
    jobs = [(f"edge_{rises}", deck) for rises, deck in edges] + [("on", ON_CURRENT), ("charge", LOAD_CHARGE)]
    with ThreadPoolExecutor(max_workers=sizing.JOBS) as pool:
        outputs = dict(zip([name for name, _ in jobs], pool.map(lambda job: run_batch(job[1], folder / job[0]), jobs)))
    found = {"i_on": -read_values(outputs["on"], ["i(vd)"])["i(vd)"],
             "charge": read_values(outputs["charge"], ["charge"])["charge"]}
    for rises in (True, False):
        waves = sizing.read_waves(folder / f"edge_{rises}" / "wave.txt", sizing.vectors(study.CELL, "A"))
        found["t_fall" if rises else "t_rise"] = sizing.edge_figures(study.CELL, "A", waves, rises)["delay"]
    return found


def test_fall_delay_against_hand_figure(figures):
    assert figures["i_on"] > 0 and figures["charge"] > 0
    hand = figures["charge"] / figures["i_on"]
    low, high = RATIO_RANGE
    assert low <= figures["t_fall"] / hand <= high, f"t_fall {figures['t_fall']:.3e} s, hand {hand:.3e} s"

    # the check must tell the edges apart
    assert not low <= figures["t_rise"] / hand <= high
