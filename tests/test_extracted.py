import pytest

from zuni.extracted import add_islands, junction_capacitance

NETLIST = """* probe
.subckt inv_dtp_1 A VGND VPWR Y
X0 Y A VPWR A sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Cw0 A VGND 8.8e-16
.ends inv_dtp_1
"""
REPORT = {"cell": "inv_dtp_1", "islands": [{"net": "A", "area_um2": 1.8666, "perimeter_um": 5.5}]}


def test_junction_against_hand_calculation():
    # 0.09155 fF/um2 * 1.8666 / (1 + 0.2/0.5348)^0.4509 + 0.5822 fF/um * 5.5 / (1 + 0.2/0.5348)^0.2433
    # compared in fF, because pytest.approx allows 1e-12 absolute by default
    assert junction_capacitance(1.8666, 5.5) * 1e15 == pytest.approx(0.14808 + 2.96383, rel=1e-3, abs=0)
    assert junction_capacitance(1.8666, 5.5) * 1e15 != pytest.approx(2 * (0.14808 + 2.96383), rel=1e-3, abs=0)


def test_junction_falls_with_reverse_bias():
    assert junction_capacitance(2, 6, 0.4) < junction_capacitance(2, 6, 0.2) < junction_capacitance(2, 6, 0.0)


def test_island_capacitor_added_before_ends():
    text = add_islands(NETLIST, REPORT)
    lines = text.splitlines()
    assert lines[-2].startswith("Cisland_A A VGND 3.11")
    assert lines[-1].startswith(".ends")


def test_inner_island_net_gets_its_capacitor():
    netlist = NETLIST.replace("X0 Y A VPWR A", "X0 Y A VPWR w")
    text = add_islands(netlist, {"cell": "inv_dtp_1", "islands": [{"net": "W", "area_um2": 1.8666, "perimeter_um": 5.5}]})
    assert "Cisland_W w VGND 3.11" in text


def test_island_net_spelled_two_ways_fails():
    netlist = NETLIST.replace("X0 Y A VPWR A", "X0 Y w VPWR W")
    with pytest.raises(ValueError, match="matches W, w"):
        add_islands(netlist, {"cell": "inv_dtp_1", "islands": [{"net": "W", "area_um2": 1, "perimeter_um": 4}]})


@pytest.mark.parametrize("netlist,report,message", [
    (NETLIST.replace(".ends inv_dtp_1\n", ""), REPORT, "exactly one .ends"),
    (NETLIST.replace("inv_dtp_1 A", "inv_other A"), REPORT, "not of cell"),
    (NETLIST, {"cell": "inv_dtp_1", "islands": [{"net": "W", "area_um2": 1, "perimeter_um": 4}]}, "not in the netlist"),
    (add_islands(NETLIST, REPORT), REPORT, "already holds island"),
    ("garbage\x00\n", REPORT, "exactly one .ends"),
])
def test_bad_inputs_fail(netlist, report, message):
    with pytest.raises(ValueError, match=message):
        add_islands(netlist, report)


def test_missing_report_fails(tmp_path):
    from zuni.extracted import main
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "inv_dtp_1.spice").write_text(NETLIST)
    with pytest.raises(FileNotFoundError):
        main(["--build", str(tmp_path), "inv_dtp_1"])
