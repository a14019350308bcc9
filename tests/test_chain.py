import json
import math
from pathlib import Path

import pytest

from zuni import chain, characterise, datasheet
from zuni.logic import Function
from zuni.chain import ChainError
from zuni.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
LIMITS = ROOT / "signoff" / "zuni.limits.toml"

# switch_inverter.spice
R_UP, R_DOWN = 10e6, 4e6
C_OUT, C_IN = 10e-15, 2e-15


def corner(name):
    return next(item for item in characterise.read_corners(LIMITS) if item.name == name)


def switch_inverter(name="switch_inverter", function="!A"):
    return characterise.make_cell(name, CASES / f"{name}.spice", {"Y": function})


@pytest.fixture(scope="module")
def switch_chain(tmp_path_factory):
    tt = corner("tt_027C_0v40")
    return chain.measure(switch_inverter(), tt, tmp_path_factory.mktemp("switch_chain")), tt


# against hand calculations

def test_delays_are_ln2_rc_with_four_loads(switch_chain):
    record, _ = switch_chain
    load = C_OUT + chain.FANOUT * C_IN
    assert record["finished"] is True
    assert record["rise_delay_s"] == pytest.approx(math.log(2) * R_UP * load, rel=0.02, abs=0)
    assert record["fall_delay_s"] == pytest.approx(math.log(2) * R_DOWN * load, rel=0.02, abs=0)
    assert record["rise_slew_s"] == pytest.approx(math.log(4) * R_UP * load, rel=0.02, abs=0)
    assert record["fall_slew_s"] == pytest.approx(math.log(4) * R_DOWN * load, rel=0.02, abs=0)


def test_energy_per_cycle_is_c_vdd_squared(switch_chain):
    record, tt = switch_chain
    assert record["energy_j"] == pytest.approx((C_OUT + chain.FANOUT * C_IN) * tt.vdd ** 2, rel=0.02, abs=0)


def test_period_is_ten_spans_rounded_up(switch_chain):
    # the rise is the slower edge: 0.125 us of delay and 0.250 us of slew, so ten spans are 3.74 us
    record, _ = switch_chain
    assert record["half_period_s"] == pytest.approx(5e-6)
    assert record["period_s"] == pytest.approx(10e-6)


# a two-input cell: one chain through each input

# switch_nor.spice
NOR_CASES = ROOT / "tests" / "cases" / "chain"
R_UP_A, R_UP_B = 6e6, 4e6
NOR_R_DOWN = {"A": 4e6, "B": 8e6}
NOR_C_IN = {"A": 2e-15, "B": 3e-15}


def switch_nor():
    return characterise.make_cell("switch_nor", NOR_CASES / "switch_nor.spice", {"Y": "!(A+B)"})


@pytest.fixture(scope="module")
def nor_chains(tmp_path_factory):
    """The command line on the switch NOR as a kit cell, one run at a time, and the records that it wrote."""
    build = tmp_path_factory.mktemp("nor_chains")
    (build / "extracted").mkdir()
    (build / "extracted" / "switch_nor.spice").write_text((NOR_CASES / "switch_nor.spice").read_text())
    tt = corner("tt_027C_0v40")
    assert chain.main(["--build", str(build), "--corner", tt.name, "--jobs", "1",
                       "--kit", "switch_nor", "Y=!(A+B)"]) == 0
    folder = build / "chain" / tt.name
    names = sorted(path.name for path in folder.glob("*.json"))
    return {pin: json.loads((folder / f"switch_nor_through_{pin}.json").read_text()) for pin in "AB"}, names, tt


def test_nor_chain_writes_a_record_through_each_input(nor_chains):
    records, names, _ = nor_chains
    assert names == ["switch_nor_through_A.json", "switch_nor_through_B.json"]
    assert (records["A"]["pin"], records["A"]["side"]) == ("A", "!B")
    assert (records["B"]["pin"], records["B"]["side"]) == ("B", "!A")


@pytest.mark.parametrize("pin", ["A", "B"])
def test_nor_chain_delays_against_hand_calculation(nor_chains, pin):
    # with no capacitance between the pull-ups, both chains rise through Rup_a + Rup_b in series
    records, _, tt = nor_chains
    record = records[pin]
    load = C_OUT + chain.FANOUT * NOR_C_IN[pin]
    assert record["finished"] is True
    assert record["rise_delay_s"] == pytest.approx(math.log(2) * (R_UP_A + R_UP_B) * load, rel=0.02, abs=0)
    assert record["fall_delay_s"] == pytest.approx(math.log(2) * NOR_R_DOWN[pin] * load, rel=0.02, abs=0)
    assert record["fall_slew_s"] == pytest.approx(math.log(4) * NOR_R_DOWN[pin] * load, rel=0.02, abs=0)
    assert record["energy_j"] == pytest.approx(load * tt.vdd ** 2, rel=0.02, abs=0)


def test_nor_chains_differ_by_input(nor_chains):
    # 125 ns and 49.9 ns through A, 152 ns and 122 ns through B, so exchanged records fail the test above
    records, _, _ = nor_chains
    assert records["B"]["rise_delay_s"] / records["A"]["rise_delay_s"] > 1.15
    assert records["B"]["fall_delay_s"] / records["A"]["fall_delay_s"] > 2.2


def test_nor_chain_through_b_holds_a_low_on_every_stage():
    cell = switch_nor()
    text = chain.deck(cell, corner("tt_027C_0v40"), pin="B")
    instances = [line.split() for line in text.splitlines() if line.startswith("x")]
    assert len(instances) == 1 + chain.STAGES * chain.FANOUT
    assert all(words[1] == "side_A" for words in instances)
    assert {words[2] for words in instances} == {f"n{stage}" for stage in range(chain.STAGES + 1)}
    assert text.startswith("* zuni FO4 chain of switch_nor through B at tt_027C_0v40\n")
    assert "vside_A side_A 0 dc 0" in text.splitlines()
    assert not any(line.startswith("vside_B") for line in text.splitlines())


def test_chain_inputs_and_record_names():
    nor = switch_nor()
    assert chain.chain_inputs(nor) == ["A", "B"]
    assert chain.record_name("switch_nor", "B", nor.inputs) == "switch_nor_through_B.json"
    inverter = switch_inverter()
    assert chain.chain_inputs(inverter) == ["A"]
    assert chain.record_name("switch_inverter", "A", inverter.inputs) == "switch_inverter.json"


def test_chain_through_an_input_that_never_switches_fails():
    ignored = characterise.Cell("nor", Path("nor.spice"), ["A", "B", "VGND", "VPWR", "Y"], ["A", "B"],
                                {"Y": Function("!A")}, ["VPWR"], ["VGND"])
    with pytest.raises(ChainError, match="B never switches Y"):
        chain.chain_inputs(ignored)
    with pytest.raises(ChainError, match="has no input C"):
        chain.chain_input(ignored, "C")


# the chain itself

def test_chain_netlist_has_four_loads_on_every_stage():
    cell = switch_inverter()
    text = chain.deck(cell, corner("tt_027C_0v40"))
    instances = [line.split() for line in text.splitlines() if line.startswith("x")]
    assert len(instances) == 1 + chain.STAGES * chain.FANOUT
    for stage in range(1, chain.STAGES + 1):
        driven = [words for words in instances if words[1] == f"n{stage}"]
        assert len(driven) == chain.FANOUT, stage
    supplies = {words[0]: words[3] for words in instances}
    assert [name for name, supply in supplies.items() if supply == "vdut"] == [f"x{chain.MEASURED}"]


def test_side_input_held_where_the_pin_switches():
    nor = characterise.Cell("nor", Path("nor.spice"), ["A", "B", "VGND", "VPWR", "Y"], ["A", "B"],
                            {"Y": Function("!(A | B)")}, ["VPWR"], ["VGND"])
    pin, sense, side = chain.chain_input(nor)
    assert (pin, sense, side) == ("A", "negative_unate", {"B": 0})
    nand = characterise.Cell("nand", Path("nand.spice"), ["A", "B", "VGND", "VPWR", "Y"], ["A", "B"],
                             {"Y": Function("!(A & B)")}, ["VPWR"], ["VGND"])
    assert chain.chain_input(nand)[2] == {"B": 1}
    assert "vside_B side_B 0 dc 0.4" in chain.deck(nand, corner("tt_027C_0v40")).splitlines()


def test_levels_alternate_through_an_inverter_and_not_a_buffer():
    tt = corner("tt_027C_0v40")
    assert chain.levels(switch_inverter(), tt) == [0, 0.4, 0, 0.4, 0, 0.4]
    buffer = characterise.make_cell("switch_inverter", CASES / "switch_inverter.spice", {"Y": "A"})
    assert chain.levels(buffer, tt) == [0] * 6


def test_stuck_cell_is_unfinished(tmp_path, monkeypatch):
    monkeypatch.setattr(chain, "TRIES", 2)
    tt = corner("tt_027C_0v40")
    cell = characterise.make_cell("stuck_inverter", CASES / "stuck_inverter.spice", {"Y": "!A"})
    record = chain.measure(cell, tt, tmp_path)
    assert record["finished"] is False
    assert record["half_period_s"] == pytest.approx(chain.FIRST_HALF_S * chain.GROWTH)
    assert "n1 at 0.4 V with the input high" in record["reason"]


@pytest.mark.parametrize("value,rounded", [(3.74e-6, 5e-6), (5e-6, 5e-6), (5.01e-6, 1e-5), (1.01e-3, 2e-3),
                                           (0.19, 0.2), (2.0, 2.0)])
def test_round_up(value, rounded):
    assert chain.round_up(value) == pytest.approx(rounded)


@pytest.mark.parametrize("value", [0.0, -1e-6, float("nan"), float("inf")])
def test_round_up_refuses_a_non_positive_value(value):
    with pytest.raises(ChainError, match="cannot round"):
        chain.round_up(value)


# records

RECORD = {"cell": "inv_probe", "corner": "tt_027C_0v40", "finished": True, "output": "Y", "netlist": "n.spice",
          "period_s": 1e-5, "energy_j": 3e-15, "rise_delay_s": 1e-7, "fall_delay_s": 5e-8, "rise_slew_s": 2e-7,
          "fall_slew_s": 1e-7}


def write(tmp_path, data):
    path = tmp_path / "record.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def test_record_reads_back(tmp_path):
    assert datasheet.chain_record(write(tmp_path, RECORD), "inv_probe", "tt_027C_0v40")["energy_j"] == 3e-15


@pytest.mark.parametrize("change,message", [
    ({"energy_j": None}, "energy_j is None"),
    ({"rise_delay_s": -1e-7}, "rise_delay_s is -1e-07"),
    ({"fall_slew_s": "1e-7"}, "fall_slew_s is '1e-7'"),
    ({"finished": "yes"}, "finished is 'yes'"),
    ({"corner": "ss_n40C_0v40"}, "holds inv_probe at ss_n40C_0v40"),
    ({"finished": False, "reason": "stuck"}, "half_period_s is None"),
    ({"finished": False, "half_period_s": 1.0}, "has no reason"),
])
def test_bad_record_fails(tmp_path, change, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.chain_record(write(tmp_path, {**RECORD, **change}), "inv_probe", "tt_027C_0v40")


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(DatasheetError, match="No such file"):
        datasheet.chain_record(tmp_path / "none.json", "inv_probe", "tt_027C_0v40")
    with pytest.raises(DatasheetError, match="not valid JSON"):
        datasheet.chain_record(write(tmp_path, '{"cell": '), "inv_probe", "tt_027C_0v40")
    with pytest.raises(DatasheetError, match="holds no JSON object"):
        datasheet.chain_record(write(tmp_path, "[1, 2]"), "inv_probe", "tt_027C_0v40")


def test_command_line_refuses_bad_input(tmp_path, capsys):
    assert chain.main(["--build", str(tmp_path)]) == 1
    assert "no cell given" in capsys.readouterr().err
    assert chain.main(["--build", str(tmp_path), "--kit", "nokit_inv", "Y"]) == 1
    assert "no OUTPUT=FUNCTION" in capsys.readouterr().err
    assert chain.main(["--build", str(tmp_path), "--kit", "nokit_inv", "Y=!A"]) == 1
    assert "no such netlist" in capsys.readouterr().err
    assert chain.main(["--build", str(tmp_path), "--corner", "nocorner", "--kit", "nokit_inv", "Y=!A"]) == 1
    assert "no corner named nocorner" in capsys.readouterr().err


# the built chain against a second simulation

BUILD = ROOT / "build"


def built_record(cell, corner_name):
    path = BUILD / "chain" / corner_name / f"{cell}.json"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} missing: run make characterise first")
    return datasheet.chain_record(path, cell, corner_name)


def crossing(time, values, level, rising, after):
    for k in range(1, len(time)):
        if time[k] <= after:
            continue
        below, above = values[k - 1] < level, values[k] < level
        if below != above and (values[k] > values[k - 1]) == rising:
            return time[k - 1] + (level - values[k - 1]) * (time[k] - time[k - 1]) / (values[k] - values[k - 1])
    raise AssertionError(f"no {'rising' if rising else 'falling'} crossing of {level} V after {after} s")


def test_inv_dtp_1_chain_at_ss_against_a_second_simulation(tmp_path):
    """inv_dtp_1 at SS -40 C, where the rise is 26% slower than the fall: one cycle of a chain written here, from
    its DC point, with its own crossings and energy integral, against the built record's last cycle."""
    from zuni.spice import GMIN, model_library, run_batch

    tt, ss = characterise.read_corners(LIMITS)
    record = built_record("inv_dtp_1", ss.name)
    netlist = BUILD / "zuni_extracted" / "inv_dtp_1.spice"
    ports = characterise.subckt_ports(netlist, "inv_dtp_1")
    assert ports == ["A", "VGND", "VPWR", "Y"]

    half, vdd = record["half_period_s"], ss.vdd
    first, ramp = half / 4, half / 100
    second = first + half
    stop = first + 2 * half
    step = record["time_step_s"]
    lines = [f"* second simulation of the inv_dtp_1 FO4 chain at {ss.name}",
             f'.lib "{model_library()}" {ss.process}', f'.include "{netlist}"', f".option gmin={GMIN:g}",
             f".temp {ss.temp:g}", f"vdd vdd 0 {vdd:g}", f"vstage vstage 0 {vdd:g}",
             f"vin in 0 pwl(0 0 {first:.6g} 0 {first + ramp:.6g} {vdd:g} {second:.6g} {vdd:g} "
             f"{second + ramp:.6g} 0 {stop:.6g} 0)"]
    for name, node, out in (("xa", "in", "p"), ("xb", "p", "q")):
        lines += [f"{name} {node} 0 vdd {out} inv_dtp_1"]
        lines += [f"{name}{k} {out} 0 vdd {name}{k}_out inv_dtp_1" for k in range(3)]
    lines += ["xdut q 0 vstage y inv_dtp_1"] + [f"xl{k} y 0 vdd xl{k}_out inv_dtp_1" for k in range(4)]
    lines += [".control", f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", "wrdata wave.txt v(q) v(y) i(vstage)",
              ".endc", ".end"]
    run_batch("\n".join(lines) + "\n", tmp_path)
    import numpy as np
    data = np.loadtxt(tmp_path / "wave.txt")
    time, q, y, current = data[:, 0], data[:, 1], data[:, 3], data[:, 5]

    middle = vdd / 2
    rise = crossing(time, y, middle, True, second) - crossing(time, q, middle, False, second)
    fall = crossing(time, y, middle, False, first) - crossing(time, q, middle, True, first)
    window = (time >= first) & (time <= stop)
    energy = -vdd * np.trapezoid(current[window], time[window])
    print(f"rise {rise:.4g} s against {record['rise_delay_s']:.4g} s, fall {fall:.4g} s against "
          f"{record['fall_delay_s']:.4g} s, energy {energy:.4g} J against {record['energy_j']:.4g} J")

    # the edges are 26% apart, so a swapped pair fails
    assert abs(record["rise_delay_s"] / record["fall_delay_s"] - 1) > 0.2
    assert record["rise_delay_s"] == pytest.approx(rise, rel=0.03, abs=0)
    assert record["fall_delay_s"] == pytest.approx(fall, rel=0.03, abs=0)
    assert record["energy_j"] == pytest.approx(energy, rel=0.03, abs=0)


# Only the 5% comparison may fail as expected. A missing or garbled build raises DatasheetError or fails the test
# outright, so it never passes as the listed miss.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed misses (release:char:driver_waveform, release:char:ncb_input_capacitance): the tables "
                          "come from a straight ramp, and a real DT edge's tail makes the chain up to 37% slower, and "
                          "the NCB input's slow-ramp capacitance makes the chain's fall through B 31% faster")
def test_built_chains_within_5_percent_of_the_tables():
    import importlib.util
    spec = importlib.util.spec_from_file_location("chain_against_liberty", ROOT / "benches" / "chain_against_liberty.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    inputs = {"inv_dtp_1": 1, "inv_scdtp_1": 1, "buf_scdtp_2": 1, "nor2_ncbdtp_1": 2}
    rows = bench.comparison(BUILD, list(inputs), characterise.read_corners(LIMITS))
    expected = 4 * sum(inputs.values())
    if len(rows) != expected:
        pytest.fail(f"{len(rows)} rows of chain against table, not {expected}")
    worst = max(rows, key=lambda row: abs(row["chain_delay_s"] / row["table_delay_s"] - 1))
    assert worst["chain_delay_s"] == pytest.approx(worst["table_delay_s"], rel=0.05, abs=0), worst
