"""Hand check of the margin bench's junction current on the committed inv_scdtp_1 case at TT 27 C."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from test_sc_margin import CASE, CASE_ISLAND, CELL, SOURCE, TEMP_C, VDD, header, islands, ps2nw_current
from zuni import junction, margin
from zuni.pincap import read_subckt
from zuni.spice import GMIN, SpiceError

WELL = "w"
FORCE = "vzuni_force"
FORCED_V = (-0.04, 0.04)

# close to what time_scale finds for this case at TT, fixed to skip its 17 s of first runs
SPAN_S = 4.4e-7
SLEW_S = 2.5e-7
RISING_SPANS = 3

HAND_TOLERANCE = 1e-3


def well_devices(subckt, well=WELL):
    """Every transistor with a drain, source or body on the well, read from the netlist on its own."""
    bodies = sorted({words[4].lower() for words in subckt.elements if words[0][0].lower() == "x" and len(words) > 4})
    found = [device for body in bodies for device in junction.devices_on(subckt, body)
             if well in (device.nets["d"], device.nets["s"], device.nets["b"])]
    if not found:
        raise SpiceError(f"subckt {subckt.name} has no junction on {well}")
    return found


def hand_terms(devices, parameters, levels, well=WELL):
    """Current into the well through each of its junctions, by device and side."""
    terms = {}
    for term in junction.input_current(devices, parameters, levels, TEMP_C, GMIN):
        device = next(device for device in devices if device.name == term.device)
        diffusion, body = device.nets[term.side], device.nets["b"]
        if (diffusion == well) == (body == well):
            continue
        # input_current counts a junction's current out of the body, which for an n+ diffusion on the
        # well is the current that the diffusion takes out of the well
        terms[(device.name, term.side)] = term.current if body == well else -term.current
    return terms


def net_levels(bench, values, well_v):
    found = {port.lower(): VDD for port in bench.power} | {port.lower(): 0.0 for port in bench.ground}
    return found | {bench.input.lower(): values["v(in)"], bench.output.lower(): values["v(out)"], WELL: well_v}


def bench_junctions(bench, values):
    return {(item.device, item.side): item.into_well * values[margin.junction_vector(item)]
            for item in bench.junctions[WELL]}


# runs

def dc_points(bench, devices, folder):
    """The well forced to each level with A low and no load, and the model parameters of its devices."""
    folder.mkdir(parents=True)
    probed = folder / "probed.spice"
    probed.write_text(margin.probed_netlist(bench, [f"{FORCE} {WELL} {bench.substrate} dc 0"]))
    deck = margin.deck(bench, header(folder), probed, VDD, margin.diode_card(), loads=0)
    deck = deck.replace(".end\n", "\n".join(junction.bare_lines(devices)) + "\n.end\n")
    names = margin.vectors(bench, switch=True) + [f"i(v.xdut.{FORCE})"]
    points = {}
    with margin.session(folder / "spice", deck) as spice:
        for volts in FORCED_V:
            spice.command(f"alter @v.xdut.{FORCE}[dc] = {volts:g}\nop")
            points[volts] = spice.values("print " + " ".join(names), names)
        parameters = junction.read_parameters(spice.command("\n".join(junction.showmod_lines(devices))), devices)
    return points, parameters


def margin_edges(folder):
    """Both input edges on the case through zuni.margin, as benches/sc_margin.py runs them.

    The falling run is exactly the bench's. The rising run is cut to a few spans to keep the test short,
    which is safe because stage_margins takes only the delay from it.
    """
    folder.mkdir(parents=True)
    bench = margin.describe(CASE, CELL, "Y", [("A", "W")], SOURCE, islands(folder))
    probed = folder / "probed.spice"
    probed.write_text(margin.probed_netlist(bench))
    names = margin.vectors(bench)
    ramp = SLEW_S / (margin.SLEW_HIGH - margin.SLEW_LOW)
    step = SPAN_S / margin.POINTS_PER_SPAN
    deck = margin.deck(bench, header(folder), probed, VDD, margin.diode_card())
    with margin.session(folder / "spice", deck) as spice:
        waves = [margin.edge(spice, names, VDD, True, ramp, RISING_SPANS * SPAN_S, step, "rise"),
                 margin.edge(spice, names, VDD, False, ramp, margin.HOLD_SPANS * SPAN_S, step, "fall")]
    return bench, waves, margin.stage_margins(bench, bench.stages[0], 0, waves)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sc_junction")
    bench = margin.describe(CASE, CELL, "Y", [("A", "W")], SOURCE, islands(folder), switch=True)
    devices = well_devices(bench.subckt)
    with ThreadPoolExecutor(2) as pool:
        dc = pool.submit(dc_points, bench, devices, folder / "dc")
        edges = pool.submit(margin_edges, folder / "edges")
        points, parameters = dc.result()
        yield {"bench": bench, "devices": devices, "points": points, "parameters": parameters,
               "edges": edges.result()}


# the well forced below ground

def test_each_junction_against_bsim4(runs):
    bench, values = runs["bench"], runs["points"][FORCED_V[0]]
    hand = hand_terms(runs["devices"], runs["parameters"], net_levels(bench, values, FORCED_V[0]))
    found = bench_junctions(bench, values)
    for key, current in sorted(hand.items()):
        print(f"{key[0]} {key[1]}: hand {current:.5e} A, ngspice {found.get(key, float('nan')):.5e} A")

    # a junction left out or listed twice by the bench changes this list
    assert sorted((item.device, item.side) for item in bench.junctions[WELL]) == sorted(hand)
    for key, current in hand.items():
        assert found[key] == pytest.approx(current, rel=HAND_TOLERANCE, abs=0), key


def test_diode_against_its_closed_form(runs):
    values = runs["points"][FORCED_V[0]]
    expected = ps2nw_current(CASE_ISLAND["area_um2"], CASE_ISLAND["perimeter_um"], -FORCED_V[0], TEMP_C)
    assert values[f"i(v.xdut.{margin.diode_source(0)})"] == pytest.approx(expected, rel=HAND_TOLERANCE, abs=0)


def test_forced_current_is_junctions_diode_and_switch(runs):
    """Everything that enters the forced well: the junctions, the ps2nw diode and the two switch channels.

    The capacitor's channel runs from the well to itself, and the PMOS channel runs from VPWR to Y.
    """
    bench, values = runs["bench"], runs["points"][FORCED_V[0]]
    junctions = sum(hand_terms(runs["devices"], runs["parameters"], net_levels(bench, values, FORCED_V[0])).values())
    diode = ps2nw_current(CASE_ISLAND["area_um2"], CASE_ISLAND["perimeter_um"], -FORCED_V[0], TEMP_C)
    channel = -sum(values[f"i(v.xdut.{margin.switch_source(k)})"] for k in range(len(bench.switches[WELL])))
    total = values[f"i(v.xdut.{FORCE})"]
    print(f"well at {FORCED_V[0] * 1e3:g} mV: junctions {junctions:.5e} A, diode {diode:.4e} A, "
          f"switch channels {channel:.4e} A, forced total {total:.5e} A")
    assert channel > 0
    assert junctions + diode + channel == pytest.approx(total, rel=HAND_TOLERANCE, abs=0)


@pytest.mark.parametrize("volts", FORCED_V)
def test_junction_signs(runs, volts):
    """Below ground the n+ diffusions on the well conduct from the substrate, and above it they leak the
    other way. The PMOS junctions stay forward either way, since VPWR and Y sit at the supply."""
    bench, values = runs["bench"], runs["points"][volts]
    hand = hand_terms(runs["devices"], runs["parameters"], net_levels(bench, values, volts))
    found = bench_junctions(bench, values)
    for device in runs["devices"]:
        for side in ("d", "s"):
            if (device.name, side) not in hand:
                continue
            expected = 1 if device.polarity < 0 or volts < 0 else -1
            assert np.sign(hand[(device.name, side)]) == expected, (device.name, side)
            assert np.sign(found[(device.name, side)]) == expected, (device.name, side)
    diode = values[f"i(v.xdut.{margin.diode_source(0)})"]
    assert np.sign(diode) == -np.sign(volts)


# the bench's figure at the well's lowest point

def lowest_point(bench, waves):
    falling = next(wave for wave in waves if not wave.rises)
    well = margin.probe(bench, bench.stages[0].well)
    first = int(np.searchsorted(falling.time, falling.edge_s))
    k = first + int(np.argmin(falling[well][first:]))
    return {name: float(values[k]) for name, values in falling.values.items()}, float(falling[well][k])


def test_bench_diode_at_the_lowest_point(runs):
    bench, waves, result = runs["edges"]
    values, well_v = lowest_point(bench, waves)
    assert well_v == result.well_low_v < 0
    assert values["v(in)"] == pytest.approx(0, abs=1e-3)
    expected = ps2nw_current(CASE_ISLAND["area_um2"], CASE_ISLAND["perimeter_um"], -well_v, TEMP_C)
    assert result.diode_a == pytest.approx(expected, rel=HAND_TOLERANCE, abs=0)


def test_bench_figure_against_hand_sum(runs):
    bench, waves, result = runs["edges"]
    values, well_v = lowest_point(bench, waves)
    hand = hand_terms(runs["devices"], runs["parameters"], net_levels(bench, values, well_v))
    diode = ps2nw_current(CASE_ISLAND["area_um2"], CASE_ISLAND["perimeter_um"], -well_v, TEMP_C)
    for key, current in sorted(hand.items()):
        print(f"{key[0]} {key[1]}: {current:.5e} A")
    print(f"lowest point: well {well_v * 1e3:.2f} mV, Y {values['v(out)'] * 1e3:.1f} mV; "
          f"hand {sum(hand.values()) + diode:.5e} A, bench {result.junction_a:.5e} A")
    assert result.junction_a == pytest.approx(sum(hand.values()) + diode, rel=0.01, abs=0)


# the hand sum's own inputs

def test_no_junction_on_the_well_fails():
    with pytest.raises(SpiceError, match="no junction on"):
        well_devices(read_subckt(CASE, CELL), "nowhere")


def test_hand_sum_needs_every_level(runs):
    bench, values = runs["bench"], runs["points"][FORCED_V[0]]
    partial = {net: volts for net, volts in net_levels(bench, values, FORCED_V[0]).items() if net != "y"}
    with pytest.raises(SpiceError, match="level of net y"):
        hand_terms(runs["devices"], runs["parameters"], partial)
