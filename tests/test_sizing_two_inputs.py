"""A two-input cell in two stack orders through the sizing benches, at schematic level."""

import pytest

from zuni import sizing

from tests.built import ROOT

# one worker runs both simulated sizing checks, so that each keeps to its own three ngspice processes
pytestmark = pytest.mark.xdist_group("sizing_simulated")

CASES = ROOT / "tests" / "cases" / "sizing"
NOR = sizing.Cell("nor2", ("A", "B"), "Y")
TIMING = {sizing.TT: sizing.scaled(0.3e-6)}


def netlist(name):
    text = (CASES / f"{name}.sp").read_text()
    return lambda size, process: text.replace("WN", f"{size['wn']:g}")


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    layouts = [sizing.Layout(name, schematic=netlist(name)) for name in ("nor2_a_top", "nor2_b_top")]
    study = sizing.Study(NOR, layouts, (), TIMING, tmp_path_factory.mktemp("nor2"))
    try:
        return {layout.name: study.rows(layout, [sizing.Size.of(wn=0.58)], lows=(sizing.SS,))[0] for layout in layouts}
    finally:
        study.pool.shutdown()


def test_every_input_has_both_edges(rows):
    for row in rows.values():
        for pin in NOR.inputs:
            for output_rises in (True, False):
                assert 1e-9 < row.delay(pin, output_rises) < 10e-6
        assert 0 <= row.low(sizing.SS) < sizing.LOW_LIMIT


def test_worst_and_mean_over_the_inputs(rows):
    for row in rows.values():
        rises = [row.delay(pin, True) for pin in NOR.inputs]
        assert row.rise() == max(rises) and row.fall() == max(row.delay(pin, False) for pin in NOR.inputs)
        row.over = "mean"
        assert row.rise() == pytest.approx(sum(rises) / 2)
        row.over = "worst"


def test_the_stack_order_moves_the_rise_between_the_inputs(rows):
    # the input next to the output rises it sooner, so the faster input swaps with the order
    top_a, top_b = rows["nor2_a_top"], rows["nor2_b_top"]
    assert top_a.delay("B", True) < top_a.delay("A", True)
    assert top_b.delay("A", True) < top_b.delay("B", True)
