import importlib.util

import pytest

from zuni import layout, sizing, sizing_layout
from zuni.stick import parse

from tests.built import ROOT

CASES = ROOT / "tests" / "cases"


def study(name):
    spec = importlib.util.spec_from_file_location(f"{name}_study", ROOT / "benches" / "sizing" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


INVERTER, BUFFER, DTP = study("inv_scdtp_1"), study("buf_scdtp_2"), study("inv_dtp_1")

# copies of the cells as they were drawn for the sizing runs
SC = sizing.Layout.drawn(CASES / "sc_sizing" / "inv_scdtp_1.stick", arrange=sizing_layout.sc_inverter)
BUF = sizing.Layout.drawn(CASES / "buf_sizing" / "buf_scdtp_2.stick", arrange=sizing_layout.sc_buffer)
SC_DRAWN = sizing.drawn_size(SC, INVERTER.PARAMETERS)
BUF_DRAWN = sizing.drawn_size(BUF, BUFFER.PARAMETERS)


def statements(stick):
    return [line for line in stick.splitlines() if line and not line.startswith("#")]


def changed(old, new):
    return [line for before, line in zip(old.splitlines(), new.splitlines()) if before != line]


def inverter(**changes):
    return sizing.variant_sources(SC, INVERTER.PARAMETERS, SC_DRAWN.replace(**changes))


def buffer(**changes):
    return sizing.variant_sources(BUF, BUFFER.PARAMETERS, BUF_DRAWN.replace(**changes))


def drawn_by_generator(stick, folder, name):
    path = folder / f"{name}.stick"
    path.write_text(stick)
    return [island.net for island in layout.build(parse(str(path))).islands]


# inv_dtp_1: the finger width in place

def test_dtp_variant_changes_only_the_nmos_fingers():
    cell = sizing.Layout.drawn(ROOT / "cells" / "inv_dtp_1")
    drawn = sizing.drawn_size(cell, DTP.PARAMETERS)
    assert drawn == sizing.Size.of(finger_width=0.58)
    stick, source, note = sizing.variant_sources(cell, DTP.PARAMETERS, drawn.replace(finger_width=0.5))
    assert note is None and "device mp pfet_01v8 w=0.42 " in stick and stick.count("nfet_01v8_lvt w=0.5 ") == 1
    assert changed(cell.source, source) == ["NMOS_FINGER_W = 0.5"]


# inv_scdtp_1

def test_drawn_inverter_gives_back_the_drawn_files():
    assert SC_DRAWN == sizing.Size.of(nmos=8, cap=(0.42, 0.15, 1), switch=(2, 0.58))
    assert inverter() == (SC.stick, SC.source, None)


def test_the_cells_as_drawn_now_are_still_understood():
    for name, module, arrange in (("inv_scdtp_1", INVERTER, sizing_layout.sc_inverter),
                                  ("buf_scdtp_2", BUFFER, sizing_layout.sc_buffer)):
        cell = sizing.Layout.drawn(ROOT / "cells" / name, arrange=arrange)
        drawn = sizing.drawn_size(cell, module.PARAMETERS)
        assert sizing.variant_sources(cell, module.PARAMETERS, drawn) == (cell.stick, cell.source, None)


def test_more_fingers_move_everything_right_of_the_nmos():
    stick, source, _ = inverter(nmos=10)
    lines = statements(stick)
    assert "cell inv_scdtp_1 sites 16" in lines
    assert "device ms nfet_01v8_lvt w=0.58 l=0.15 nf=2 strip=n_low col=12" in lines
    assert "device mc nfet_01v8 w=0.42 l=0.15 strip=n_high col=13" in lines
    assert "route li1 Y: (2.5,n_low) (2.5,3) (10.5,3) (10.5,n_low)" in lines
    assert "pin A li1 col 14 track 3 input" in lines
    assert changed(SC.source, source) == ["NMOS_FINGERS = 10"]


def test_fewer_fingers_narrow_the_cell():
    lines = statements(inverter(nmos=6)[0])
    assert "cell inv_scdtp_1 sites 12" in lines and "pin A li1 col 10 track 3 input" in lines


@pytest.mark.parametrize("changes", [{"nmos": 9}, {"switch": (2, 0.42)}])
def test_switch_that_cannot_share_gets_its_own_diffusion(changes):
    stick, _, _ = inverter(**changes)
    switch = sizing_layout.stick_devices(stick)["ms"]
    _, logic = sizing_layout.contact_columns(sizing_layout.stick_devices(SC.stick)["mn"]["col"], 0.15,
                                             changes.get("nmos", 8))
    # its first contact 1.5 columns past the last NMOS contact, with a VGND route of its own
    assert switch["col"] - 1 == logic[-1] + 3
    column = sizing_layout.shown(switch["col"] - 1)
    assert f"route li1 VGND: ({column},n_low) ({column},vgnd_low)" in stick


def test_third_switch_finger_joins_the_well_on_track_3():
    lines = statements(inverter(switch=(3, 0.58))[0])
    assert "route li1 W: (12.5,n_low) (12.5,3) (10.5,3)" in lines and "pin A li1 col 14 track 3 input" in lines


def test_long_capacitor_widens_the_cell():
    stick, source, _ = inverter(cap=(0.65, 2.0, 1))
    lines = statements(stick)
    assert "device mc nfet_01v8 w=0.65 l=2 strip=n_high col=13" in lines
    assert "route li1 W: (10.5,itap) (10.5,n_high) (15.5,n_high)" in lines
    assert "cell inv_scdtp_1 sites 18" in lines
    assert changed(SC.source, source) == ["CAP_W = 0.65", "CAP_L = 2"]


def test_too_few_fingers_to_reach_the_pmos_fail():
    with pytest.raises(ValueError, match="no drain under the PMOS"):
        inverter(nmos=2)


@pytest.mark.parametrize("old,new,message", [
    ("device mc nfet_01v8 ", "device mc nfet_01v8_lvt ", "no nfet_01v8 mc"),
    ("pin A li1", "pin B li1", "no pin_a statement"),
    ("route li1 Y: (4.5,n_low) (4.5,p_low)", "", "NMOS drain to the PMOS"),
])
def test_inverter_sticks_the_editor_cannot_follow_fail(old, new, message):
    with pytest.raises(ValueError, match=message):
        sizing_layout.sc_inverter(SC.stick.replace(old, new), sizing_layout.stick_devices(SC.stick))


def test_garbled_stick_fails():
    with pytest.raises(ValueError, match="no nfet_01v8_lvt mn"):
        sizing_layout.sc_inverter("\x00garbled", sizing_layout.stick_devices(SC.stick))


@pytest.mark.parametrize("changes", [
    *({"nmos": count} for count in INVERTER.NMOS_FINGERS), *({"cap": cap} for cap in INVERTER.CAPACITORS),
    *({"switch": switch} for switch in INVERTER.SWITCHES),
], ids=str)
def test_every_swept_inverter_is_drawn_by_the_generator(changes, tmp_path):
    assert drawn_by_generator(inverter(**changes)[0], tmp_path, "inv_scdtp_1") == ["W"]


# buf_scdtp_2

def test_drawn_buffer_gives_back_the_drawn_files():
    assert BUF_DRAWN.name == "nmos1-4_nmos2-8_cap1-042x015_cap2-042x015_switch1-1_switch2-2"
    assert buffer() == (BUF.stick, BUF.source, None)


def test_more_fingers_move_stage_2_by_whole_columns():
    stick, source, _ = buffer(nmos1=5, nmos2=10)
    lines = statements(stick)
    # an odd count ends on a drain, so the switch gets its own diffusion and stage 2 moves 3 columns
    assert "device ms1 nfet_01v8_lvt w=0.58 l=0.15 strip=n_low col=8.5" in lines
    assert "route li1 VGND: (8,n_low) (8,vgnd_low)" in lines
    assert "route li1 mid: (2.5,n_low) (2.5,3) (6.5,3) (6.5,n_low)" in lines
    assert "device mn2 nfet_01v8_lvt w=0.58 l=0.15 nf=10 strip=n_low col=12" in lines
    assert "device mp2 pfet_01v8 w=0.42 l=0.15 nf=2 strip=p_low col=15 well=W2" in lines
    assert "island W2 cols 14.5-16.5 tap=16.5" in lines
    assert "route li1 X: (12.5,n_low) (12.5,3) (20.5,3) (20.5,n_low)" in lines
    assert "pin X li1 col 13 track 3 output" in lines and "cell buf_scdtp_2 sites 25" in lines
    assert changed(BUF.source, source) == ["NMOS1_FINGERS = 5", "NMOS2_FINGERS = 10"]


def test_fewer_fingers_take_one_more_site_for_the_island():
    stick, _, note = buffer(nmos1=3, nmos2=6)
    assert "side edge" in note and note.endswith("so drawn with 1 more site")
    assert "cell buf_scdtp_2 sites 20" in statements(stick)


def test_long_mc1_moves_above_the_switch_drain():
    stick, source, note = buffer(cap1=(0.42, 0.5))
    lines = statements(stick)
    assert "p-tap" in note and note.endswith("so drawn with mc1 above the switch drain")
    assert "device mc1 nfet_01v8 w=0.42 l=0.5 strip=n_high col=7.5" in lines
    assert "route li1 W1: (6.5,itap) (6.5,n_high) (8.5,n_high)" in lines
    assert "route poly A: (1,npc_high) (7.5,npc_high)" in lines
    assert changed(BUF.source, source) == ["    mc1 = NMOS_1p8V_STD(w=0.42, l=0.5, nf=1)(d=W1, g=A, s=W1, b=VGND)"]


def test_long_mc2_widens_the_cell():
    stick, _, note = buffer(cap2=(0.42, 1.0))
    lines = statements(stick)
    assert note is None and "device mc2 nfet_01v8 w=0.42 l=1 strip=n_high col=19" in lines
    assert "route li1 W2: (17.5,itap) (17.5,n_high) (20.5,n_high)" in lines
    assert "route poly mid: (18.5,npc_high) (19,npc_high)" in lines and "cell buf_scdtp_2 sites 22" in lines


def test_mc2_gate_on_the_poly_contact_needs_no_poly_route():
    lines = statements(buffer(cap2=(0.42, 0.5))[0])
    assert "device mc2 nfet_01v8 w=0.42 l=0.5 strip=n_high col=18.5" in lines
    assert not [line for line in lines if line.startswith("route poly mid") and "npc_high" in line]


def test_switch_fingers_move_stage_2_or_keep_the_width():
    lines = statements(buffer(switch1=2)[0])
    assert "device ms1 nfet_01v8_lvt w=0.58 l=0.15 nf=2 strip=n_low col=6" in lines
    assert "device mn2 nfet_01v8_lvt w=0.58 l=0.15 nf=8 strip=n_low col=10" in lines
    assert "cell buf_scdtp_2 sites 21" in lines
    lines = statements(buffer(switch2=1)[0])
    assert "device ms2 nfet_01v8_lvt w=0.58 l=0.15 strip=n_low col=17" in lines
    assert "route li1 VGND: (18.5,n_low) (18.5,vgnd_low)" not in lines and "cell buf_scdtp_2 sites 20" in lines


@pytest.mark.parametrize("changes,message", [
    ({"switch1": 3}, "second well contact"),
    ({"nmos1": 2, "nmos2": 4}, "no drain under mp1"),
    ({"nmos2": 4}, "no drain under mp2"),
])
def test_sizes_the_buffer_cannot_take_fail(changes, message):
    with pytest.raises(ValueError, match=message):
        buffer(**changes)


@pytest.mark.parametrize("old,new,message", [
    ("island W2", "island W3", "islands W1 and W2"),
    ("pin X li1", "pin Y li1", "pins A and X"),
    ("polycont col=18.5 band=high", "polycont col=19 band=high", "one more column for mid"),
    ("route li1 mid: (4.5,n_low) (4.5,p_low)", "", "mid route from each mp1 drain"),
    ("route li1 VPWR: (12.5,p_low) (12.5,vpwr)", "", "VPWR route from mp2"),
    ("route li1 X: (13.5,n_low) (13.5,p_low)", "", "X route from each mp2 drain"),
])
def test_buffer_sticks_the_editor_cannot_follow_fail(old, new, message):
    with pytest.raises(ValueError, match=message):
        sizing_layout.sc_buffer(BUF.stick.replace(old, new), sizing_layout.stick_devices(BUF.stick))


def test_capacitor_call_that_cannot_be_resized_fails():
    source = BUF.source.replace("mc1 = NMOS_1p8V_STD(w=CAP_W, l=CAP_L, nf=1)", "mc1 = NMOS_1p8V_STD(l=CAP_L, w=CAP_W, nf=1)")
    odd = sizing.Layout("odd", BUF.stick, source, sizing_layout.sc_buffer)
    assert sizing.drawn_size(odd, BUFFER.PARAMETERS) == BUF_DRAWN
    with pytest.raises(ValueError, match="no one-finger call of mc1"):
        sizing.variant_sources(odd, BUFFER.PARAMETERS, BUF_DRAWN.replace(cap1=(0.65, 0.15)))


def test_generator_refusal_names_line_and_column():
    assert sizing_layout.refusal(BUF.stick) is None
    problem = sizing_layout.refusal(BUF.stick.replace("cell buf_scdtp_2 sites 20", "cell buf_scdtp_2 sites 19"))
    assert problem.startswith("line ") and "side edge" in problem


def test_a_variant_no_arrangement_draws_is_refused():
    with pytest.raises(sizing_layout.VariantRefused, match=r"\(as drawn\), .*mc2 left of the switch drain\)$"):
        sizing_layout.sc_buffer(BUF.stick.replace("cell buf_scdtp_2 sites 20", "cell buf_scdtp_2 sites 19"),
                                dict(sizing_layout.stick_devices(BUF.stick), mc1=dict(
                                    sizing_layout.stick_devices(BUF.stick)["mc1"], l=0.5)),
                                arrangements=sizing_layout.ARRANGEMENTS[:4])


@pytest.mark.parametrize("changes", [
    *({"nmos1": count, "nmos2": 2 * count} for count in BUFFER.NMOS_FINGERS),
    *({"cap1": cap} for cap in BUFFER.CAPACITORS), *({"cap2": cap} for cap in BUFFER.CAPACITORS),
    *({"cap1": cap, "cap2": cap} for cap in BUFFER.CAPACITORS),
    *({"switch1": first, "switch2": second} for first, second in BUFFER.SWITCHES),
], ids=str)
def test_every_swept_buffer_is_drawn_by_the_generator(changes, tmp_path):
    assert drawn_by_generator(buffer(**changes)[0], tmp_path, "buf_scdtp_2") == ["W1", "W2"]


# layouts in more than one order

def test_each_layout_of_a_cell_takes_the_same_sweep():
    """Two stick files of one cell, the second with its NMOS in the upper strip, take the same size."""
    other = sizing.Layout("upper", SC.stick.replace("device mn nfet_01v8_lvt w=0.58 l=0.15 nf=8 strip=n_low col=2",
                                                    "device mn nfet_01v8_lvt w=0.58 l=0.15 nf=8 strip=n_high col=2"),
                          SC.source)
    parameters = [sizing.Parameter("width", "mn", ("w",), ("NMOS_FINGER_W",))]
    for cell in (sizing.Layout("lower", SC.stick, SC.source), other):
        stick, source, _ = sizing.variant_sources(cell, parameters, sizing.Size.of(width=0.5))
        assert changed(cell.source, source) == ["NMOS_FINGER_W = 0.5"]
        assert [line.split(" strip=")[0] for line in changed(cell.stick, stick)] == [
            "device mn nfet_01v8_lvt w=0.5 l=0.15 nf=8"]
