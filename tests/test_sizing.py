import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("inv_dtp_1_sizing", ROOT / "benches" / "sizing" / "inv_dtp_1_sizing.py")
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)


def row(width, t_rise, t_fall, low=1e-4, nf=4):
    return {"candidate": (0.42, nf, 0.5), "width": width, "t_rise": t_rise, "t_fall": t_fall,
            "ratio": t_rise / t_fall, "balanced": sizing.balanced(t_rise, t_fall),
            "low": {sizing.LOW_CORNER: low}}


def test_balance_at_limit_either_edge_slower():
    assert sizing.balanced(100e-9, 110e-9) and sizing.balanced(110e-9, 100e-9)
    assert not sizing.balanced(100e-9, 110.2e-9) and not sizing.balanced(110.2e-9, 100e-9)


def test_choose_smallest_balanced_in_either_order():
    small, large = row(2.3, 100e-9, 108e-9), row(2.6, 100e-9, 101e-9)
    assert sizing.choose([small, large])[0] is small
    assert sizing.choose([large, small])[0] is small


def test_choose_skips_a_low_level_past_its_limit():
    high_low = row(2.0, 100e-9, 101e-9, low=sizing.LOW_LIMIT * 1.01)
    good = row(2.6, 100e-9, 101e-9)
    assert sizing.choose([high_low, good])[0] is good


def test_choose_closest_when_none_balances():
    rise_slow, fall_slow = row(2.0, 130e-9, 100e-9), row(2.5, 100e-9, 125e-9)
    chosen, verdict = sizing.choose([rise_slow, fall_slow])
    assert chosen is fall_slow and verdict.startswith("NOT")
    assert sizing.choose([fall_slow, rise_slow])[0] is fall_slow
    assert sizing.choose([]) == (None, None)


def test_run_reads_results_and_fails_on_missing_or_garbled(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "RUN_DIR", tmp_path)
    deck = "* probe\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho RESULT t_rise 1.5e-07\necho RESULT t_fall abc\n.endc\n.end\n"
    name, values, why = sizing.run(("probe", deck, ("t_rise",)))
    assert why is None and values["t_rise"] == 1.5e-07
    name, values, why = sizing.run(("probe", deck, ("t_rise", "t_fall")))
    assert values is None and "missing t_fall" in why
    name, values, why = sizing.run(("probe", "* broken\nxbad a b nosuchsubckt\n.end\n", ("t_rise",)))
    assert values is None
