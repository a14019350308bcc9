import numpy
import pytest

from zuni import sizing
from zuni.sizing import SS, TT, Cell, Parameter, Row, Size, Well
from zuni.spice import SpiceError, read_values, run_batch

from tests.built import ROOT

CASES = ROOT / "tests" / "cases"
VDD = sizing.VDD

INVERTER = Cell("inv_scdtp_1", ("A",), "Y", wells=(Well("W", "A"),))
BUFFER = Cell("buf_scdtp_2", ("A",), "X", inverting=False, wells=(Well("W1", "A"), Well("W2", "mid")))
NOR = Cell("nor2", ("A", "B"), "Y")
SC_NETLIST = (CASES / "sc_sizing" / "inv_scdtp_1_extracted.spice").read_text()
SC_SOURCE = (CASES / "sc_sizing" / "inv_scdtp_1.py").read_text()
BUF_NETLIST = (CASES / "buf_sizing" / "buf_scdtp_2_extracted.spice").read_text()
BUF_SOURCE = (CASES / "buf_sizing" / "buf_scdtp_2.py").read_text()
DTP_NETLIST = (CASES / "inv_dtp_1_extracted.spice").read_text()
NOR_NETLIST = (CASES / "sizing" / "nor2_a_top.sp").read_text().replace("WN", "0.58")


# picks

def test_balance_at_limit_either_edge_slower():
    assert sizing.balanced(100e-9, 110e-9) and sizing.balanced(110e-9, 100e-9)
    assert not sizing.balanced(100e-9, 110.2e-9) and not sizing.balanced(110.2e-9, 100e-9)


def row(rise, fall, cell=Cell("inv", ("A",), "Y"), sites=9, low=1e-4, over="worst", **values):
    """A row of one-input delays, or of per-input (rise, fall) pairs when rise and fall are dicts."""
    found = Row(cell, "drawn", Size.of(**values), sites, over=over)
    rises = rise if isinstance(rise, dict) else {pin: rise for pin in cell.inputs}
    falls = fall if isinstance(fall, dict) else {pin: fall for pin in cell.inputs}
    for pin in cell.inputs:
        found.edges[(TT, pin, not cell.inverting)] = {"delay": rises[pin], "wells": {}}
        found.edges[(TT, pin, cell.inverting)] = {"delay": falls[pin], "wells": {}}
        found.lows[(SS, pin)] = low
    return found


def test_smallest_balanced_in_either_order():
    small, large = row(100e-9, 108e-9, nf=4, w=0.58), row(100e-9, 101e-9, nf=4, w=0.65)
    for order in ([small, large], [large, small]):
        chosen, verdict = sizing.pick_balanced(order, lambda r: r["w"])
        assert chosen is small and verdict == "balanced within 10%"


def test_narrowest_cell_before_fewest_fingers():
    rows = [row(1.0, 1.02, sites=17, nf=9), row(1.0, 1.1, sites=14, nf=8), row(1.0, 1.1001, sites=14, nf=7)]
    for order in (rows, rows[::-1]):
        assert sizing.pick_balanced(order, lambda r: (r.sites, r["nf"]))[0]["nf"] == 8
    tied = [row(1.0, 1.0, sites=16, nf=10), row(1.0, 1.0, sites=16, nf=9)]
    for order in (tied, tied[::-1]):
        assert sizing.pick_balanced(order, lambda r: (r.sites, r["nf"]))[0]["nf"] == 9


@pytest.mark.parametrize("low,picked", [(sizing.LOW_LIMIT, 0.5), (sizing.LOW_LIMIT * 1.001, 0.65)])
def test_low_level_just_past_its_limit_is_skipped(low, picked):
    rows = [row(100e-9, 101e-9, low=low, w=0.5), row(100e-9, 101e-9, w=0.65)]
    for order in (rows, rows[::-1]):
        chosen, _ = sizing.pick_balanced(order, lambda r: r["w"], [lambda r: r.low(SS) <= sizing.LOW_LIMIT])
        assert chosen["w"] == picked


def test_closest_to_balance_when_none_balances():
    rise_slow, fall_slow = row(130e-9, 100e-9, w=0.5), row(100e-9, 125e-9, w=0.6)
    for order in ([rise_slow, fall_slow], [fall_slow, rise_slow]):
        chosen, verdict = sizing.pick_balanced(order, lambda r: r["w"])
        assert chosen is fall_slow and verdict.startswith("NOT")
    assert sizing.pick_balanced([], lambda r: r["w"]) == (None, None)


def test_least_mean_delay_in_either_order_and_ties_to_the_smaller_area():
    rows = [row(1.0, 1.2, cap=(0.42, 0.15)), row(1.05, 1.1, cap=(0.65, 1.0))]
    area = lambda r: r["cap"][0] * r["cap"][1]  # noqa: E731
    for order in (rows, rows[::-1]):
        assert sizing.pick_least_delay(order, area)["cap"] == (0.65, 1.0)
    tied = [row(1.0, 1.0, cap=(0.65, 0.5)), row(1.0, 1.0, cap=(0.42, 0.5))]
    for order in (tied, tied[::-1]):
        assert sizing.pick_least_delay(order, area)["cap"] == (0.42, 0.5)
    assert sizing.pick_least_delay([], area) is None


# two inputs

def test_worst_and_mean_over_inputs_in_either_order():
    rises, falls = {"A": 300e-9, "B": 200e-9}, {"A": 100e-9, "B": 140e-9}
    for first, second in ((rises, falls), ({"A": 200e-9, "B": 300e-9}, {"A": 140e-9, "B": 100e-9})):
        worst = row(first, second, cell=NOR)
        assert worst.rise() == 300e-9 and worst.fall() == 140e-9
        mean = row(first, second, cell=NOR, over="mean")
        assert mean.rise() == pytest.approx(250e-9) and mean.fall() == pytest.approx(120e-9)
    # balanced on the mean over inputs (250 against 240 ns) but not on the worst (300 against 240 ns)
    worst = row(rises, {"A": 240e-9, "B": 240e-9}, cell=NOR, w=0.5)
    mean = row(rises, {"A": 240e-9, "B": 240e-9}, cell=NOR, over="mean", w=0.5)
    assert not sizing.balanced(worst.rise(), worst.fall()) and sizing.balanced(mean.rise(), mean.fall())


def test_two_input_rows_pick_by_the_worst_input():
    # each is balanced on its mean input, only the second on its worst
    lopsided = row({"A": 100e-9, "B": 130e-9}, {"A": 110e-9, "B": 110e-9}, cell=NOR, w=0.5)
    even = row({"A": 115e-9, "B": 116e-9}, {"A": 110e-9, "B": 110e-9}, cell=NOR, w=0.6)
    for order in ([lopsided, even], [even, lopsided]):
        assert sizing.pick_balanced(order, lambda r: r["w"])[0] is even


# well reset

def result(reset=1.0, delay=1.0, level=0.005, peak=10e-9):
    return {"reset": reset, "delay": delay, "level": level, "peak": peak, "start": 0.2, "end": 0.0}


@pytest.mark.parametrize("figures,passes", [
    (result(reset=2.0), True), (result(reset=2.0002), False), (result(reset=None), False),
    (result(level=0.010), True), (result(level=0.01001), False),
    (result(peak=20e-9), True), (result(peak=20.01e-9), False),
])
def test_reset_rule_limits(figures, passes):
    assert sizing.reset_passes(figures) == passes


def well_run(delay, well_figures):
    return {"delay": delay, "wells": well_figures}


def buffer_row(w2_reset=1.0, ss_w1_reset=1.5, held_start=0.003, high=0.004, **values):
    found = Row(BUFFER, "drawn", Size.of(**values), 20)
    for corner in (TT, SS):
        w1_reset = ss_w1_reset if corner == SS else 1.5
        found.edges[(corner, "A", True)] = well_run(1.0, {
            "W1": {"rises": True, "reset": w1_reset, "start": 0.2, "end": 0.0, "high": high, "peak": 5e-9},
            "W2": {"rises": False, "start": 0.001, "kick": -0.05}})
        found.edges[(corner, "A", False)] = well_run(2.0, {
            "W1": {"rises": False, "start": held_start, "kick": -0.04},
            "W2": {"rises": True, "reset": w2_reset, "start": 0.19, "end": 0.0, "high": 0.0, "peak": 8e-9}})
    return found


@pytest.mark.parametrize("high,held_start", [(0.004, 0.003), (0.003, 0.004)])
def test_level_is_the_higher_of_late_window_and_held_dc_point(high, held_start):
    results = buffer_row(high=high, held_start=held_start).resets((TT,))
    first, second = results[(TT, "A", "W1")], results[(TT, "A", "W2")]
    assert first["level"] == pytest.approx(0.004, abs=0) and first["delay"] == 1.0 and first["reset"] == 1.5
    assert second["delay"] == 2.0 and second["level"] == pytest.approx(0.001, abs=0)


@pytest.mark.parametrize("first,second", [(1.2, 1.6), (1.6, 1.2)])
def test_worst_reset_in_either_order(first, second):
    assert buffer_row(w2_reset=2 * first, ss_w1_reset=second).worst_reset() == pytest.approx(0.8)


def test_a_run_missing_at_one_corner_fails():
    found = buffer_row()
    del found.edges[(SS, "A", False)]
    with pytest.raises(sizing.MeasureError, match="no A runs of both edges at ss_n040C"):
        found.resets((TT, SS))


def test_narrowest_passing_then_fewest_fingers_then_most_margin():
    failing = buffer_row(w2_reset=4.5, switch1=1, switch2=1)
    rows = [failing, buffer_row(ss_w1_reset=1.9, switch1=1, switch2=2),
            buffer_row(switch1=2, switch2=1), buffer_row(switch1=2, switch2=2)]
    rows[2].sites = rows[3].sites = 21
    prefer = lambda r: (r.sites, r["switch1"] + r["switch2"], r.worst_reset())  # noqa: E731
    for order in (rows, rows[::-1]):
        chosen = sizing.pick_reset(order, prefer, (TT, SS))
        assert (chosen["switch1"], chosen["switch2"]) == (1, 2)
    tied = [buffer_row(ss_w1_reset=1.9, switch1=1, switch2=2), buffer_row(ss_w1_reset=1.5, switch1=2, switch2=1)]
    for order in (tied, tied[::-1]):
        assert sizing.pick_reset(order, prefer, (TT, SS))["switch1"] == 2
    assert sizing.pick_reset([failing], prefer, (TT, SS)) is None


# sizes and sources

def test_size_names_and_unknown_parameters():
    size = Size.of(nmos=8, cap=(0.42, 0.15, 1), switch=(2, 0.58))
    assert size.name == "nmos-8_cap-042x015x1_switch-2x058"
    assert size.replace(nmos=9)["nmos"] == 9 and size.replace(nmos=9)["cap"] == (0.42, 0.15, 1)
    with pytest.raises(ValueError, match="no parameter fingers"):
        size.replace(fingers=3)


@pytest.mark.parametrize("text,message", [
    ("NMOS_FINGERS = 8\nNMOS_FINGERS = 8\n", "exactly once"),
    ("NMOS_FINGER = 8\n", "exactly once"),
    ("\x00garbled", "exactly once"),
])
def test_a_constant_set_other_than_once_fails(text, message):
    with pytest.raises(ValueError, match=message):
        sizing.set_constant(text, "NMOS_FINGERS", 9)


def test_parameter_edits_reach_both_source_and_stick():
    layout = sizing.Layout.drawn(CASES / "sc_sizing" / "inv_scdtp_1.stick")
    assert layout.stick.startswith("# SC-DTPMOS inverter")
    parameter = Parameter("switch_width", "ms", ("w",), ("SWITCH_FINGER_W",))
    stick, source, note = sizing.variant_sources(layout, [parameter], Size.of(switch_width=0.65))
    assert note is None and "device ms nfet_01v8_lvt w=0.65 l=0.15 nf=2 strip=n_low col=10" in stick.splitlines()
    assert [line for line in source.splitlines() if line not in layout.source.splitlines()] == ["SWITCH_FINGER_W = 0.65"]
    sizing.check_agreement(stick, source, "inv_scdtp_1")


def test_a_parameter_that_edits_only_the_stick_fails():
    layout = sizing.Layout.drawn(CASES / "sc_sizing" / "inv_scdtp_1.stick")
    parameter = Parameter("switch_width", "ms", ("w",), ("CAP_W",))
    with pytest.raises(ValueError, match="disagree on m"):
        sizing.variant_sources(layout, [parameter], Size.of(switch_width=0.65))


def test_drawn_size_of_a_layout():
    layout = sizing.Layout.drawn(CASES / "buf_sizing" / "buf_scdtp_2.stick")
    parameters = [Parameter("nmos2", "mn2", ("nf",), ("NMOS2_FINGERS",)), Parameter("cap1", "mc1", ("w", "l"))]
    assert sizing.drawn_size(layout, parameters) == Size.of(nmos2=8, cap1=(0.42, 0.15))


@pytest.mark.parametrize("old,new,message", [
    ("NMOS_FINGERS = 8", "NMOS_FINGERS = 7", "disagree on mn"),
    ("CAP_L = 0.15", "CAP_L = 0.3", "disagree on mc"),
    ("SWITCH_FINGER_W = ", "SWITCH_W = ", "does not read"),
    ("    mc = ", "    mcap = ", "source has no nfet_01v8 mc"),
])
def test_stick_and_source_that_disagree_fail(old, new, message):
    with pytest.raises(ValueError, match=message):
        sizing.check_agreement((CASES / "sc_sizing" / "inv_scdtp_1.stick").read_text(),
                               SC_SOURCE.replace(old, new), "inv_scdtp_1")


def test_garbled_source_fails():
    with pytest.raises(ValueError, match="does not read"):
        sizing.check_agreement((CASES / "sc_sizing" / "inv_scdtp_1.stick").read_text(), "\x00garbled", "inv_scdtp_1")


# extracted netlists

def test_extracted_devices_match_their_sources():
    sizing.check_devices(SC_NETLIST, SC_SOURCE, "inv_scdtp_1", ["W"])
    sizing.check_devices(BUF_NETLIST, BUF_SOURCE, "buf_scdtp_2", ["W1", "W2"])


@pytest.mark.parametrize("netlist,source,message", [
    (SC_NETLIST, SC_SOURCE.replace("SWITCH_FINGERS = 2", "SWITCH_FINGERS = 3"), "extracted ms"),
    (SC_NETLIST, SC_SOURCE.replace("NMOS_FINGERS = 8", "NMOS_FINGERS = 9"), "extracted mn"),
    (SC_NETLIST, SC_SOURCE.replace("CAP_L = 0.15", "CAP_L = 0.5"), "extracted mc"),
    (SC_NETLIST.replace("X7 w A w VGND", "X7 w A Y VGND"), SC_SOURCE, "unexpected transistor"),
    (SC_NETLIST.replace("Cisland_W", "Cwell"), SC_SOURCE, "no Cisland_W"),
    (SC_NETLIST.replace("w=0.42 l=0.15", "w=0.42 length=0.15", 1), SC_SOURCE, "readable w and l"),
    ("\x00garbled\n", SC_SOURCE, "extracted mp"),
])
def test_extracted_devices_that_differ_fail(netlist, source, message):
    with pytest.raises(ValueError, match=message):
        sizing.check_devices(netlist, source, "inv_scdtp_1", ["W"])


def test_buffer_stage_nets_are_told_apart():
    with pytest.raises(ValueError, match="unexpected transistor"):
        sizing.check_devices(BUF_NETLIST.replace("X1 mid A VPWR w1", "X1 mid A VPWR w2"), BUF_SOURCE,
                             "buf_scdtp_2", ["W1", "W2"])


def test_wiring_capacitance():
    # Cw2 (A to Y) counts on both nets, Cw3 (VGND to VPWR) on neither
    assert sizing.wiring_capacitance(DTP_NETLIST, "Y") * 1e15 == pytest.approx(0.27626 + 0.33381 + 0.05444, rel=1e-4)
    assert sizing.wiring_capacitance(DTP_NETLIST, "A") * 1e15 == pytest.approx(0.91453 + 0.15659 + 0.27626, rel=1e-4)


def test_generator_refusal_is_told_from_a_crash():
    log = "Traceback\nerror: build/sizing/x/inv_scdtp_1.stick:6:1: w=0.42 does not fit\n"
    assert sizing.generator_refusal(log) == "build/sizing/x/inv_scdtp_1.stick:6:1: w=0.42 does not fit"
    assert sizing.generator_refusal("error: magic failed on build/mag/inv_scdtp_1.mag\n") is None


# decks

def test_deck_cell_senses_each_switch_on_its_ground_side():
    text, ports = sizing.deck_cell(BUF_NETLIST, BUFFER)
    assert ports == ["A", "VGND", "VPWR", "X"]
    lines = text.splitlines()
    assert lines[-3:] == ["Vsense_w1 sense_w1 VGND 0", "Vsense_w2 sense_w2 VGND 0", ".ends buf_scdtp_2"]
    assert "X18 w1 A sense_w1 VGND sky130_fd_pr__nfet_01v8_lvt" in text
    assert "X17 sense_w2 mid w2 VGND sky130_fd_pr__nfet_01v8_lvt" in text
    text, _ = sizing.deck_cell(SC_NETLIST, INVERTER)
    assert sum(line.startswith("X") and " sense_w " in line for line in text.splitlines()) == 2


@pytest.mark.parametrize("netlist,message", [
    (SC_NETLIST.replace("A VGND VPWR Y", "A VGND VPWR Z"), "expected inv_scdtp_1"),
    (SC_NETLIST + SC_NETLIST, "exactly one subcircuit"),
    ("\n".join(line for line in SC_NETLIST.splitlines() if "nfet_01v8_lvt" not in line or " w " not in line),
     "no switch between W"),
    ("\x00garbled\n", "exactly one subcircuit"),
])
def test_bad_netlists_fail(netlist, message):
    with pytest.raises(ValueError, match=message):
        sizing.deck_cell(netlist, INVERTER)


def test_edge_deck_drives_the_cell_with_a_copy_and_loads_it_with_four():
    text, ports = sizing.deck_cell(SC_NETLIST, INVERTER)
    deck = sizing.edge_deck(INVERTER, text, ports, TT, sizing.scaled(0.25e-6), "A", input_rises=True)
    assert "Xdrv IN VGND VPWR A inv_scdtp_1" in deck and "Xdut A VGND VPWR Y inv_scdtp_1" in deck
    assert sum(line.startswith("Xload") for line in deck.splitlines()) == 4
    assert "Vin IN 0 PWL(0 0.4 5e-08 0.4 1e-07 0)" in deck and "Vside" not in deck
    assert "wrdata wave.txt v(in) v(a) v(y) v(xdut.w) i(v.xdut.vsense_w)" in deck


def test_buffer_edge_deck_follows_its_input():
    text, ports = sizing.deck_cell(BUF_NETLIST, BUFFER)
    deck = sizing.edge_deck(BUFFER, text, ports, SS, sizing.scaled(45e-6), "A", input_rises=True)
    assert "Vin IN 0 PWL(0 0 9e-06 0 1.8e-05 0.4)" in deck
    assert "optran 1 0 0 10m 10 0" in deck.splitlines()
    assert "v(xdut.w2) i(v.xdut.vsense_w2) v(xdut.mid)" in deck


def test_two_input_decks_hold_the_other_input_on_every_copy():
    text, ports = sizing.deck_cell(NOR_NETLIST, NOR)
    deck = sizing.edge_deck(NOR, text, ports, TT, sizing.scaled(0.3e-6), "B", input_rises=False)
    assert "Vside SIDE 0 0" in deck.splitlines()
    assert "Xdrv SIDE IN B VPWR VGND nor2" in deck and "Xdut SIDE B Y VPWR VGND nor2" in deck
    assert [line for line in deck.splitlines() if line.startswith("Xload")] == [
        f"Xload{k} SIDE Y L{k} VPWR VGND nor2" for k in range(1, 5)]
    low = sizing.low_deck(NOR, text, ports, SS, "A")
    assert "Vin A 0 0.4" in low and "Xdut A SIDE Y VPWR VGND nor2" in low and "print v(Y)" in low


def test_capacitor_alone_with_its_gate_on_in():
    assert sizing.capacitor_lines(SC_NETLIST, "W") == [
        "X7 0 in 0 0 sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.4864 ps=5.76 w=0.42 l=0.15"]
    with pytest.raises(ValueError, match="no capacitor"):
        sizing.capacitor_lines(SC_NETLIST.replace("X7 w A w", "X7 w A Y"), "W")


# waveforms and figures

def fall_waves(y_end=0.0):
    """A rises at 1.05 us, Y falls 0.45 us later, W is reset from 0.2 V."""
    time_points = numpy.linspace(0, 10e-6, 1001)
    a = numpy.clip((time_points - 1e-6) / 1e-7, 0, 1) * VDD
    y = VDD - numpy.clip((time_points - 1.25e-6) / 0.5e-6, 0, 1) * (VDD - y_end)
    well = 0.2 * numpy.exp(-numpy.clip(time_points - 1.05e-6, 0, None) / 0.1e-6)
    current = 1e-9 * numpy.exp(-time_points / 1e-6)
    return [time_points, numpy.where(time_points > 1e-6, 0, VDD), a, y, well, current]


def table(columns, names=None):
    names = names or ["time"] + sizing.vectors(INVERTER, "A")
    rows = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in line) for line in zip(*columns)]
    return "\n".join(rows) + "\n"


def waves_file(folder, text):
    (folder / "wave.txt").write_text(text)
    return folder / "wave.txt"


def read(path):
    return sizing.read_waves(path, sizing.vectors(INVERTER, "A"))


@pytest.mark.parametrize("text,message", [
    (table(fall_waves(), names=["time"] + sizing.vectors(INVERTER, "A")[:-1] + ["i(vdd)"]), "does not hold"),
    (table(fall_waves()).replace("0.000000000e+00", "nan", 1), "not finite"),
    (table(fall_waves()) + "1.0 2.0\n", "wave.txt: "),
    (table([[0.0, 0.0, 1.0], *([[0.0, 0.0, 0.0]] * 5)]), "does not increase"),
    ("\x00garbled\n", "does not hold"),
])
def test_bad_waves_fail(tmp_path, text, message):
    with pytest.raises(sizing.MeasureError, match=message):
        read(waves_file(tmp_path, text))


def test_missing_waves_fail(tmp_path):
    with pytest.raises(sizing.MeasureError, match="No such file"):
        read(tmp_path / "none.txt")


def test_crossing_interpolates_in_its_direction():
    time_points, values = numpy.array([0.0, 1.0, 2.0, 3.0]), numpy.array([0.0, 0.4, 0.0, 0.4])
    assert sizing.crossing(time_points, values, 0.1, rising=True) == pytest.approx(0.25)
    assert sizing.crossing(time_points, values, 0.1, rising=False) == pytest.approx(1.75)
    assert sizing.crossing(time_points, values, 0.1, rising=True, after=1.5) == pytest.approx(2.25)
    with pytest.raises(sizing.MeasureError, match="no rising crossing"):
        sizing.crossing(time_points, values, 0.5, rising=True)


@pytest.mark.parametrize("end,settled", [(0.0099, True), (0.0101, False), (-0.0101, False)])
def test_well_outside_the_band_at_the_end_never_settles(end, settled):
    time_points, well = numpy.array([0.0, 1.0, 2.0]), numpy.array([0.2, 0.05, end])
    assert (sizing.settle_time(time_points, well, 0.0) is not None) == settled


def test_settle_time_from_the_last_exit_of_the_band():
    time_points = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    assert sizing.settle_time(time_points, numpy.array([0.2, 0.03, 0.005, 0.02, 0.0, 0.0]), 1.0) == pytest.approx(2.5)


def test_fall_figures(tmp_path):
    figures = sizing.edge_figures(INVERTER, "A", read(waves_file(tmp_path, table(fall_waves()))), input_rises=True)
    assert figures["delay"] == pytest.approx(0.45e-6, rel=1e-3)
    well = figures["wells"]["W"]
    assert well["rises"] and well["start"] == pytest.approx(0.2) and well["peak"] == pytest.approx(1e-9, abs=0)
    # 0.2 exp(-t / 0.1 us) reaches 10 mV 0.1 us ln 20 after A crosses at 1.05 us
    assert well["reset"] == pytest.approx(0.1e-6 * numpy.log(20), rel=2e-2)


@pytest.mark.parametrize("y_end,settled", [(0.0499 * 0.4, True), (0.0501 * 0.4, False)])
def test_output_short_of_its_rail_fails(tmp_path, y_end, settled):
    waves = read(waves_file(tmp_path, table(fall_waves(y_end=y_end))))
    if settled:
        assert sizing.edge_figures(INVERTER, "A", waves, input_rises=True)["delay"] > 0
    else:
        with pytest.raises(sizing.MeasureError, match="did not settle"):
            sizing.edge_figures(INVERTER, "A", waves, input_rises=True)


def test_output_that_starts_off_its_rail_fails(tmp_path):
    with pytest.raises(sizing.MeasureError, match="Y starts at"):
        sizing.edge_figures(INVERTER, "A", read(waves_file(tmp_path, table(fall_waves()))), input_rises=False)


def buffer_waves(a_rises=True):
    """A at 1.05 us, X 0.45 us later, the rising stage's well reset from 0.2 V and the other kicked."""
    time_points = numpy.linspace(0, 10e-6, 1001)
    up, late = numpy.clip((time_points - 1e-6) / 1e-7, 0, 1), numpy.clip((time_points - 1.25e-6) / 0.5e-6, 0, 1)
    mid = 1 - numpy.clip((time_points - 1.1e-6) / 0.2e-6, 0, 1)
    reset = 0.2 * numpy.exp(-numpy.clip(time_points - 1.05e-6, 0, None) / 0.1e-6)
    kick = -0.05 * numpy.clip(1 - abs(time_points - 1.3e-6) / 0.2e-6, 0, 1)
    current = 5e-9 * numpy.exp(-numpy.clip(time_points - 1.05e-6, 0, None) / 0.1e-6) * (time_points > 1.05e-6)
    a, x, mid = (up, late, mid) if a_rises else (1 - up, 1 - late, 1 - mid)
    wells, currents = ((reset, kick), (current, -current / 10)) if a_rises else ((kick, reset), (-current / 10, current))
    values = {"v(in)": up * VDD, "v(a)": a * VDD, "v(x)": x * VDD, "v(xdut.w1)": wells[0],
              "i(v.xdut.vsense_w1)": currents[0], "v(xdut.w2)": wells[1], "i(v.xdut.vsense_w2)": currents[1],
              "v(xdut.mid)": mid * VDD}
    return {"time": time_points, **values}


def test_rising_a_resets_w1_and_kicks_w2():
    figures = sizing.edge_figures(BUFFER, "A", buffer_waves(), input_rises=True)
    w1, w2 = figures["wells"]["W1"], figures["wells"]["W2"]
    assert w1["reset"] == pytest.approx(0.1e-6 * numpy.log(20), rel=2e-2)
    assert w2["kick"] == pytest.approx(-0.05) and not w2["rises"]
    assert w2["reverse_peak"] == pytest.approx(0.5e-9, rel=1e-6)


def test_falling_a_resets_w2_from_the_rise_of_mid():
    figures = sizing.edge_figures(BUFFER, "A", buffer_waves(a_rises=False), input_rises=False)
    # mid crosses half supply at 1.2 us, 0.15 us after A
    assert figures["wells"]["W2"]["reset"] == pytest.approx(0.1e-6 * numpy.log(20) - 0.15e-6, rel=5e-2)
    assert figures["wells"]["W1"]["kick"] == pytest.approx(-0.05)


def test_mid_that_never_rises_is_no_reset():
    waves = buffer_waves(a_rises=False)
    waves["v(xdut.mid)"] = numpy.zeros_like(waves["time"])
    figures = sizing.edge_figures(BUFFER, "A", waves, input_rises=False)
    assert not figures["wells"]["W2"]["rises"] and "kick" not in figures["wells"]["W2"]


# runs

def test_a_garbled_or_failing_deck_fails(tmp_path):
    assert "v(a) = 1.0" in run_batch("* probe\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n",
                                     tmp_path / "good").replace("v(a) = 1.000000e+00", "v(a) = 1.0")
    with pytest.raises(SpiceError):
        run_batch("* broken\nxbad a b nosuchsubckt\n.end\n", tmp_path / "bad")


def test_a_low_level_that_ngspice_does_not_print_fails():
    assert read_values("v(y) = 1.5e-05\n", ["v(y)"]) == {"v(y)": 1.5e-05}
    with pytest.raises(SpiceError, match="gave no v\\(y\\)"):
        read_values("v(x) = 1.5e-05\n", ["v(y)"])
    with pytest.raises(SpiceError, match="gave v\\(y\\) = nan"):
        read_values("v(y) = nan\n", ["v(y)"])


def test_missing_tool_fails(monkeypatch, capsys):
    monkeypatch.setattr(sizing, "TOOLS", ("ngspice", "no-such-tool"))
    assert sizing.main(lambda: 0) == 1
    assert "no-such-tool not found" in capsys.readouterr().err


def test_a_shared_constant_needs_every_device_it_sizes():
    layout = sizing.Layout.drawn(CASES / "buf_sizing" / "buf_scdtp_2.stick")
    parameters = [Parameter(f"{name}_w", name, ("w",), ("FINGER_W",)) for name in ("mn1", "ms1", "mn2", "ms2")]
    size = sizing.drawn_size(layout, parameters)
    stick, source, _ = sizing.variant_sources(layout, parameters, size.replace(mn1_w=0.5, ms1_w=0.5, mn2_w=0.5, ms2_w=0.5))
    assert stick.count("nfet_01v8_lvt w=0.5 ") == 4 and "FINGER_W = 0.5" in source.splitlines()
    with pytest.raises(ValueError, match="disagree on m"):
        sizing.variant_sources(layout, parameters, size.replace(mn1_w=0.5))
