import dataclasses
import importlib.util
from pathlib import Path

import numpy
import pytest

from zuni import layout
from zuni.stick import parse

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sc_sizing"
spec = importlib.util.spec_from_file_location(
    "inv_scdtp_1_extracted_sizing", ROOT / "benches" / "sizing" / "inv_scdtp_1_extracted_sizing.py")
sc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sc)

# copies of the cell as it was drawn for the sizing run
STICK = (CASES / "inv_scdtp_1.stick").read_text()
SOURCE = (CASES / "inv_scdtp_1.py").read_text()
NETLIST = (CASES / "inv_scdtp_1_extracted.spice").read_text()
DRAWN = sc.Size(8, 2, 0.58, 0.42, 0.15, 1)
VDD = sc.VDD


def statements(stick):
    return [line for line in stick.splitlines() if line and not line.startswith("#")]


# drawn size and variant editing

def test_drawn_size_read_from_the_cell():
    assert sc.drawn_size(STICK, SOURCE) == DRAWN
    assert DRAWN.name == "n8_s2x058_c042x015x1"


def test_drawn_size_gives_back_the_drawn_files():
    assert sc.variant_sources(STICK, SOURCE, DRAWN) == (STICK, SOURCE)


def test_the_cell_as_drawn_now_is_still_understood():
    stick = (ROOT / "cells" / "inv_scdtp_1" / "inv_scdtp_1.stick").read_text()
    source = (ROOT / "cells" / "inv_scdtp_1" / "inv_scdtp_1.py").read_text()
    assert sc.variant_sources(stick, source, sc.drawn_size(stick, source)) == (stick, source)


def test_more_fingers_move_everything_right_of_the_nmos():
    stick, source = sc.variant_sources(STICK, SOURCE, dataclasses.replace(DRAWN, nmos_fingers=10))
    lines = statements(stick)
    assert "cell inv_scdtp_1 sites 16" in lines
    assert "device ms nfet_01v8_lvt w=0.58 l=0.15 nf=2 strip=n_low col=12" in lines
    assert "device mc nfet_01v8 w=0.42 l=0.15 strip=n_high col=13" in lines
    assert "route li1 Y: (2.5,n_low) (2.5,3) (10.5,3) (10.5,n_low)" in lines
    assert "pin A li1 col 14 track 3 input" in lines
    changed = [new for old, new in zip(SOURCE.splitlines(), source.splitlines()) if old != new]
    assert changed == ["NMOS_FINGERS = 10"]


def test_fewer_fingers_narrow_the_cell():
    stick, _ = sc.variant_sources(STICK, SOURCE, dataclasses.replace(DRAWN, nmos_fingers=6))
    assert "cell inv_scdtp_1 sites 12" in statements(stick)
    assert "pin A li1 col 10 track 3 input" in statements(stick)


@pytest.mark.parametrize("size", [dataclasses.replace(DRAWN, nmos_fingers=9),
                                  dataclasses.replace(DRAWN, switch_width=0.42)])
def test_switch_that_cannot_share_gets_its_own_diffusion(size):
    stick, _ = sc.variant_sources(STICK, SOURCE, size)
    switch = sc.stick_devices(stick)["ms"]
    _, logic = sc.contact_columns(sc.stick_devices(STICK)["mn"]["col"], 0.15, size.nmos_fingers)
    # its first contact 1.5 columns past the last NMOS contact, with a VGND route of its own
    assert switch["col"] - 1 == logic[-1] + 3
    assert f"route li1 VGND: ({sc.shown(switch['col'] - 1)},n_low) ({sc.shown(switch['col'] - 1)},vgnd_low)" in stick


def test_third_switch_finger_joins_the_well_on_track_3():
    stick, _ = sc.variant_sources(STICK, SOURCE, dataclasses.replace(DRAWN, switch_fingers=3))
    lines = statements(stick)
    assert "route li1 W: (12.5,n_low) (12.5,3) (10.5,3)" in lines
    assert "pin A li1 col 14 track 3 input" in lines


def test_long_capacitor_widens_the_cell():
    size = dataclasses.replace(DRAWN, cap_width=0.65, cap_length=2.0)
    stick, source = sc.variant_sources(STICK, SOURCE, size)
    lines = statements(stick)
    assert "device mc nfet_01v8 w=0.65 l=2 strip=n_high col=13" in lines
    assert "route li1 W: (10.5,itap) (10.5,n_high) (15.5,n_high)" in lines
    assert "cell inv_scdtp_1 sites 18" in lines
    assert "CAP_L = 2" in source.splitlines() and "CAP_W = 0.65" in source.splitlines()


@pytest.mark.parametrize("size", [
    *(dataclasses.replace(DRAWN, nmos_fingers=count) for count in sc.NMOS_FINGERS),
    *(dataclasses.replace(DRAWN, cap_width=w, cap_length=l, cap_fingers=nf) for w, l, nf in sc.CAPACITORS),
    *(dataclasses.replace(DRAWN, switch_fingers=nf, switch_width=w) for nf, w in sc.SWITCHES),
], ids=lambda size: size.name)
def test_every_swept_variant_is_drawn_by_the_generator(size, tmp_path):
    stick, _ = sc.variant_sources(STICK, SOURCE, size)
    path = tmp_path / "inv_scdtp_1.stick"
    path.write_text(stick)
    assert layout.build(parse(str(path))).islands[0].net == "W"


@pytest.mark.parametrize("stick,source,message", [
    (STICK, SOURCE.replace("NMOS_FINGERS = 8", "NMOS_FINGERS = 7"), "NMOS finger count"),
    (STICK, SOURCE.replace("CAP_L = 0.15", "CAP_L = 0.3"), "capacitor size"),
    (STICK, SOURCE.replace("SWITCH_FINGER_W = ", "SWITCH_W = "), "SWITCH_FINGER_W must be set"),
    (STICK.replace("device mc nfet_01v8 ", "device mc nfet_01v8_lvt "), SOURCE, "no nfet_01v8 mc"),
    (STICK.replace("pin A li1", "pin B li1"), SOURCE, "no pin_a statement"),
    (STICK.replace("route li1 Y: (4.5,n_low) (4.5,p_low)", ""), SOURCE, "NMOS drain that is routed|to the PMOS"),
    ("\x00garbled", SOURCE, "no nfet_01v8_lvt mn"),
])
def test_bad_sources_fail(stick, source, message):
    with pytest.raises(ValueError, match=message):
        sc.variant_sources(stick, source, DRAWN)


def test_too_few_fingers_to_reach_the_pmos_fail():
    with pytest.raises(ValueError, match="no drain under the PMOS"):
        sc.variant_sources(STICK, SOURCE, dataclasses.replace(DRAWN, nmos_fingers=2))


def test_generator_refusal_is_told_from_a_crash():
    log = "Traceback\nerror: build/sizing_sc/x/inv_scdtp_1.stick:6:1: w=0.42 does not fit\n"
    assert sc.generator_refusal(log) == "build/sizing_sc/x/inv_scdtp_1.stick:6:1: w=0.42 does not fit"
    assert sc.generator_refusal("error: magic failed on build/mag/inv_scdtp_1.mag\n") is None


# extracted netlist

def test_extracted_devices_match_the_drawn_size():
    sc.check_devices(NETLIST, DRAWN, SOURCE)


@pytest.mark.parametrize("netlist,size,message", [
    (NETLIST, dataclasses.replace(DRAWN, switch_fingers=3), "extracted switch"),
    (NETLIST, dataclasses.replace(DRAWN, nmos_fingers=9), "extracted logic"),
    (NETLIST, dataclasses.replace(DRAWN, cap_length=0.5), "extracted capacitor"),
    (NETLIST.replace("X7 w A w VGND", "X7 w A Y VGND"), DRAWN, "unexpected transistor"),
    (NETLIST.replace("Cisland_W", "Cwell"), DRAWN, "no Cisland_W"),
    (NETLIST.replace("w=0.42 l=0.15", "w=0.42 length=0.15", 1), DRAWN, "readable w and l"),
])
def test_extracted_devices_that_differ_fail(netlist, size, message):
    with pytest.raises(ValueError, match=message):
        sc.check_devices(netlist, size, SOURCE)


def test_long_capacitor_leaves_the_other_lengths_alone():
    # the capacitor last, so that its length is the one a loop would leave behind
    cap = next(line for line in NETLIST.splitlines() if "nfet_01v8 " in line)
    lines = [line for line in NETLIST.splitlines() if line != cap]
    last = max(k for k, line in enumerate(lines) if line.startswith("X"))
    lines.insert(last + 1, cap.replace("l=0.15", "l=0.5"))
    sc.check_devices("\n".join(lines), dataclasses.replace(DRAWN, cap_length=0.5), SOURCE)


def test_deck_cell_senses_the_switch_on_its_ground_side():
    text, ports = sc.deck_cell(NETLIST)
    assert ports == ["A", "VGND", "VPWR", "Y"]
    lines = text.splitlines()
    assert "Vswitch switch_ground VGND 0" in lines
    switches = [line for line in lines if " switch_ground " in line and line.startswith("X")]
    assert len(switches) == 2 and all(" w " in line for line in switches)
    assert lines[-1] == ".ends inv_scdtp_1"


@pytest.mark.parametrize("netlist,message", [
    (NETLIST.replace("Cisland_W", "Cwell"), "no Cisland_W"),
    (NETLIST.replace("A VGND VPWR Y", "A VGND VPWR Z"), "expected inv_scdtp_1"),
    (NETLIST + NETLIST, "exactly one subcircuit"),
    ("\n".join(line for line in NETLIST.splitlines() if "nfet_01v8_lvt" not in line or " w " not in line),
     "no switch"),
    ("\x00garbled\n", "exactly one subcircuit"),
])
def test_bad_netlists_fail(netlist, message):
    with pytest.raises(ValueError, match=message):
        sc.deck_cell(netlist)


def test_capacitor_alone_with_its_gate_on_in():
    assert sc.capacitor_lines(NETLIST) == [
        "X7 0 in 0 0 sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.4864 ps=5.76 w=0.42 l=0.15"]
    with pytest.raises(ValueError, match="no capacitor"):
        sc.capacitor_lines(NETLIST.replace("X7 w A w", "X7 w A Y"))


def test_edge_deck_drives_the_cell_with_a_copy_and_loads_it_with_four():
    text, ports = sc.deck_cell(NETLIST)
    deck = sc.edge_deck(text, ports, sc.TT, output_rises=False)
    assert "Xdrv IN VGND VPWR A inv_scdtp_1" in deck and "Xdut A VGND VPWR Y inv_scdtp_1" in deck
    assert sum(line.startswith("Xload") for line in deck.splitlines()) == 4
    assert "Vin IN 0 PWL(0 0.4 5e-08 0.4 1e-07 0)" in deck


# waveforms and figures

def table(columns, names=("time",) + sc.WAVES):
    rows = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    return "\n".join(rows) + "\n"


def fall_waves(y_end=0.0, well_end=0.0):
    time_points = numpy.linspace(0, 10e-6, 1001)
    a = numpy.clip((time_points - 1e-6) / 1e-7, 0, 1) * VDD
    y = VDD - numpy.clip((time_points - 1.25e-6) / 0.5e-6, 0, 1) * (VDD - y_end)
    well = 0.2 * numpy.exp(-numpy.clip(time_points - 1.05e-6, 0, None) / 0.1e-6) + well_end
    current = 1e-9 * numpy.exp(-time_points / 1e-6)
    return [time_points, numpy.where(time_points > 1e-6, 0, VDD), a, y, well, current]


def waves_file(folder, text):
    path = folder / "wave.txt"
    path.write_text(text)
    return path


def test_waves_read_by_name(tmp_path):
    waves = sc.read_waves(waves_file(tmp_path, table(fall_waves())))
    assert set(waves) == {"time", *sc.WAVES} and len(waves["time"]) == 1001


@pytest.mark.parametrize("text,message", [
    (table(fall_waves(), names=("time",) + sc.WAVES[:-1] + ("i(vdd)",)), "does not hold the vectors"),
    (table(fall_waves()).replace("0.000000000e+00", "nan", 1), "not finite"),
    (table(fall_waves()) + "1.0 2.0\n", "wave.txt: "),
    (table(fall_waves()).replace("e-06 ", "e-06x ", 1), "wave.txt: "),
    (table([[0.0]] * 6), "does not hold the vectors"),
    (table([[0.0, 0.0, 1.0], *([[0.0, 0.0, 0.0]] * 5)]), "does not increase"),
    ("\x00garbled\n", "does not hold the vectors"),
])
def test_bad_waves_fail(tmp_path, text, message):
    with pytest.raises(sc.MeasureError, match=message):
        sc.read_waves(waves_file(tmp_path, text))


def test_missing_waves_fail(tmp_path):
    with pytest.raises(sc.MeasureError, match="No such file"):
        sc.read_waves(tmp_path / "none.txt")


def test_crossing_interpolates_in_its_direction():
    time_points = numpy.array([0.0, 1.0, 2.0, 3.0])
    values = numpy.array([0.0, 0.4, 0.0, 0.4])
    assert sc.crossing(time_points, values, 0.1, rising=True) == pytest.approx(0.25)
    assert sc.crossing(time_points, values, 0.1, rising=False) == pytest.approx(1.75)
    assert sc.crossing(time_points, values, 0.1, rising=True, after=1.5) == pytest.approx(2.25)
    with pytest.raises(sc.MeasureError, match="no rising crossing"):
        sc.crossing(time_points, values, 0.5, rising=True)


def test_settle_time_from_the_last_exit_of_the_band():
    time_points = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    well = numpy.array([0.2, 0.03, 0.005, 0.02, 0.0, 0.0])
    # leaves the band again at 3, back at 3.5
    assert sc.settle_time(time_points, well, 0.0, band=0.01) == pytest.approx(3.5)
    assert sc.settle_time(time_points, well, 1.0, band=0.01) == pytest.approx(2.5)
    below = numpy.array([0.0, -0.03, -0.01, 0.0, 0.0, 0.0])
    assert sc.settle_time(time_points, below, 0.0, band=0.01) == pytest.approx(2.0)


@pytest.mark.parametrize("end,settled", [(0.0099, True), (0.0101, False), (-0.0101, False)])
def test_well_outside_the_band_at_the_end_never_settles(end, settled):
    time_points = numpy.array([0.0, 1.0, 2.0])
    well = numpy.array([0.2, 0.05, end])
    assert (sc.settle_time(time_points, well, 0.0, band=0.01) is not None) == settled


def test_fall_figures(tmp_path):
    figures = sc.edge_figures(sc.read_waves(waves_file(tmp_path, table(fall_waves()))), output_rises=False)
    assert figures["delay"] == pytest.approx(0.5e-6 - 0.05e-6, rel=1e-3)
    assert figures["well_start"] == pytest.approx(0.2) and figures["switch_peak"] == pytest.approx(1e-9, abs=0)
    # 0.2 exp(-t / 0.1 us) reaches 10 mV 0.1 us ln 20 after 1.05 us; A crossed at 1.05 us
    assert figures["settle"] == pytest.approx(0.1e-6 * numpy.log(20), rel=2e-2)


@pytest.mark.parametrize("y_end,settled", [(0.0499 * 0.4, True), (0.0501 * 0.4, False)])
def test_output_short_of_its_rail_fails(tmp_path, y_end, settled):
    waves = sc.read_waves(waves_file(tmp_path, table(fall_waves(y_end=y_end))))
    if settled:
        assert sc.edge_figures(waves, output_rises=False)["delay"] > 0
    else:
        with pytest.raises(sc.MeasureError, match="did not settle"):
            sc.edge_figures(waves, output_rises=False)


def test_output_that_starts_off_its_rail_fails(tmp_path):
    with pytest.raises(sc.MeasureError, match="Y starts at"):
        sc.edge_figures(sc.read_waves(waves_file(tmp_path, table(fall_waves()))), output_rises=True)


# choices

def row(size, rise, fall, **extra):
    return {"size": size, "rise": rise, "fall": fall, **extra}


def fingers(count):
    return dataclasses.replace(DRAWN, nmos_fingers=count)


def test_narrowest_balanced_cell_in_either_order():
    rows = [row(fingers(9), 1.0, 1.02, sites=17), row(fingers(8), 1.0, 1.1, sites=14),
            row(fingers(7), 1.0, 1.1001, sites=14)]
    for order in (rows, rows[::-1]):
        chosen, verdict = sc.pick_fingers(order)
        assert chosen["size"].nmos_fingers == 8 and verdict == "balanced within 10%"


def test_odd_count_that_widens_the_cell_loses_to_one_more_finger():
    rows = [row(fingers(7), 1.0, 1.08, sites=15), row(fingers(8), 1.0, 1.02, sites=14)]
    for order in (rows, rows[::-1]):
        assert sc.pick_fingers(order)[0]["size"].nmos_fingers == 8
    tied = [row(fingers(9), 1.0, 1.0, sites=16), row(fingers(10), 1.0, 1.0, sites=16)]
    for order in (tied, tied[::-1]):
        assert sc.pick_fingers(order)[0]["size"].nmos_fingers == 9


def test_without_balance_the_closest_is_flagged():
    rows = [row(fingers(6), 1.0, 1.3, sites=14), row(fingers(7), 1.0, 1.15, sites=15)]
    for order in (rows, rows[::-1]):
        chosen, verdict = sc.pick_fingers(order)
        assert chosen["size"].nmos_fingers == 7 and verdict.startswith("NOT")
    assert sc.pick_fingers([]) == (None, None)


def capacitor(width, length):
    return dataclasses.replace(DRAWN, cap_width=width, cap_length=length)


def test_least_mean_delay_in_either_order_and_ties_to_the_smaller_area():
    rows = [row(capacitor(0.42, 0.15), 1.0, 1.2), row(capacitor(0.65, 1.0), 1.05, 1.1)]
    for order in (rows, rows[::-1]):
        assert sc.pick_capacitor(order)["size"] == capacitor(0.65, 1.0)
    tied = [row(capacitor(0.65, 0.5), 1.0, 1.0), row(capacitor(0.42, 0.5), 1.0, 1.0)]
    for order in (tied, tied[::-1]):
        assert sc.pick_capacitor(order)["size"] == capacitor(0.42, 0.5)
    assert sc.pick_capacitor([]) is None


def corners(tt_settle, ss_settle=10e-6, tt_delay=0.25e-6, ss_delay=35e-6):
    return {sc.TT: {"settle": tt_settle, "delay": tt_delay}, sc.SS: {"settle": ss_settle, "delay": ss_delay}}


@pytest.mark.parametrize("figures,passes", [
    (corners(0.5e-6), True),
    (corners(0.5001e-6), False),
    (corners(0.1e-6, ss_settle=70.001e-6), False),
    (corners(None), False),
])
def test_switch_settles_within_two_fall_delays_at_each_corner(figures, passes):
    assert sc.switch_passes(figures) == passes


def test_switch_without_a_corner_fails():
    with pytest.raises(sc.MeasureError, match="no fall run at ss_n040C"):
        sc.switch_passes({sc.TT: {"settle": 0.1e-6, "delay": 0.25e-6}})


def switch(fingers, width):
    return dataclasses.replace(DRAWN, switch_fingers=fingers, switch_width=width)


def test_least_switch_width_that_passes_in_either_order():
    rows = [{"size": switch(1, 0.58), "fall": corners(0.6e-6), "sites": 14},
            {"size": switch(2, 0.42), "fall": corners(0.4e-6), "sites": 14},
            {"size": switch(2, 0.58), "fall": corners(0.3e-6), "sites": 14}]
    for order in (rows, rows[::-1]):
        assert sc.pick_switch(order)["size"] == switch(2, 0.42)
    assert sc.pick_switch(rows[:1]) is None


def test_narrower_cell_wins_over_a_narrower_switch():
    rows = [{"size": switch(2, 0.42), "fall": corners(0.4e-6), "sites": 16},
            {"size": switch(2, 0.58), "fall": corners(0.3e-6), "sites": 14}]
    for order in (rows, rows[::-1]):
        assert sc.pick_switch(order)["size"] == switch(2, 0.58)
