#!/usr/bin/env python3
"""FO4 chain delays and slews against the characterised tables at the chain's input slew and four pin loads."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from zuni import chain, datasheet  # noqa: E402
from zuni.characterise import KIT_TRANSIENT_OP, CharacterisationError, Run, cell_functions, make_cell, read_corners, subckt_ports  # noqa: E402
from zuni.spice import GMIN, SpiceError, model_library, read_values, run_batch  # noqa: E402


def comparison(build, cells, corners):
    """A row for each cell, corner and output edge: the chain's delay and slew and the table's at the chain's point."""
    rows = []
    for cell in cells:
        for corner in corners:
            result = datasheet.read_result(build / "char" / corner.name / f"{cell}.json", cell, corner.name)
            inputs = sorted(result["inputs"])
            for pin in inputs if len(inputs) > 1 else [None]:
                path = build / "chain" / corner.name / chain.record_name(cell, pin, inputs)
                record = datasheet.chain_record(path, cell, corner.name)
                pin = record["pin"]
                capacitance = datasheet.pin_capacitance(result, pin)
                load = chain.FANOUT * (capacitance["rise"] + capacitance["fall"]) / 2
                slews = result["slews"][pin]
                loads = result["loads"][pin]
                arc = next(arc for arc in result["arcs"] if arc["related"] == pin)
                for edge in ("rise", "fall"):
                    slew = record[f"input_slew_for_{edge}_s"]
                    table = {name: datasheet.bilinear(slews, loads, arc[name], slew, load, f"{cell} {name}")
                             for name in (f"cell_{edge}", f"{edge}_transition")}
                    rows.append({"cell": cell, "pin": pin, "corner": corner.name, "edge": edge, "input_slew_s": slew,
                                 "load_f": load, "chain_delay_s": record[f"{edge}_delay_s"],
                                 "table_delay_s": table[f"cell_{edge}"], "chain_slew_s": record[f"{edge}_slew_s"],
                                 "table_slew_s": table[f"{edge}_transition"]})
    return rows


def stage_deck(cell, corner, netlist, edge, slew, load_lines, window):
    """The measured stage alone, from a straight ramp with the chain's 20% to 80% input slew."""
    vdd = corner.vdd
    ramp = slew / 0.6
    start = window / 20
    before, after = (vdd, 0.0) if edge == "rise" else (0.0, vdd)
    return "\n".join([
        f"* {cell} alone at {corner.name}, output {edge}",
        f'.lib "{model_library()}" {corner.process}', f'.include "{netlist}"', f".option gmin={GMIN:g}",
        f".temp {corner.temp:g}", f"vdd vdd 0 {vdd:g}",
        f"vin a 0 pwl(0 {before:g} {start:.6g} {before:g} {start + ramp:.6g} {after:g} {window:.6g} {after:g})",
        f"xdut a 0 vdd y {cell}", *load_lines,
        ".control", f"tran {ramp / 300:.6g} {window:.6g} 0 {ramp / 300:.6g}",
        f"meas tran delay trig v(a) val={vdd / 2:g} {'fall' if edge == 'rise' else 'rise'}=1 "
        f"targ v(y) val={vdd / 2:g} {edge}=1",
        "print delay", ".endc", ".end"]) + "\n"


def probe(build, cell, corner, edge, folder):
    """Why the chain and the table differ on one edge: the stage alone from a ramp into the table's capacitor and
    into four copies, and the chain after one, two and three cycles."""
    record = datasheet.chain_record(build / "chain" / corner.name / f"{cell}.json", cell, corner.name)
    row = next(row for row in comparison(build, [cell], [corner]) if row["edge"] == edge)
    netlist = (build / "zuni_extracted" / f"{cell}.spice").resolve()
    ports = subckt_ports(netlist, cell)
    if ports != ["A", "VGND", "VPWR", "Y"]:
        raise chain.ChainError(f"{cell} has ports {' '.join(ports)}, and the probe drives A VGND VPWR Y only")
    loads = {"capacitor": [f"cload y 0 {row['load_f']:.6g}"],
             "four copies": [f"xload{k} y 0 vdd open{k} {cell}" for k in range(chain.FANOUT)]}
    window = record["half_period_s"]
    with ThreadPoolExecutor(len(loads)) as pool:
        found = dict(zip(loads, pool.map(
            lambda item: read_values(run_batch(stage_deck(cell, corner, netlist, edge, row["input_slew_s"], item[1],
                                                          window), folder / item[0].replace(" ", "_")),
                                     ["delay"])["delay"], loads.items())))
    subject = make_cell(cell, netlist, cell_functions(ROOT / "cells" / cell / f"{cell}.py"))
    with Run(folder / "chain", chain.deck(subject, corner), KIT_TRANSIENT_OP) as spice:
        for cycles in (1, 2, 3):
            found[f"chain, {cycles} cycles"] = chain.run(spice, subject, corner, window, record["time_step_s"] *
                                                         chain.STEPS_PER_SPAN, cycles)[f"{edge}_delay_s"]
    found["table"] = row["table_delay_s"]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "zuni.limits.toml")
    parser.add_argument("--probe", metavar="CORNER:EDGE", help="also run the stage alone and the chain's cycles "
                                                               "on this edge of each cell")
    args = parser.parse_args(argv)
    try:
        corners = read_corners(args.limits)
        rows = comparison(args.build, args.cells, corners)
        probes = {}
        if args.probe:
            name, _, edge = args.probe.partition(":")
            corner = next((corner for corner in corners if corner.name == name), None)
            if corner is None or edge not in ("rise", "fall"):
                raise chain.ChainError(f"--probe {args.probe} is no CORNER:EDGE")
            for cell in args.cells:
                probes[cell] = probe(args.build, cell, corner, edge, args.build / "chain_probe" / cell)
    except (chain.ChainError, datasheet.DatasheetError, CharacterisationError, SpiceError, KeyError, StopIteration) as error:
        print(f"chain_against_liberty: {error!r}", file=sys.stderr)
        return 1
    print(f"{'cell':14s} {'pin':3s} {'corner':13s} {'edge':4s} {'in slew':>9s} {'load':>8s} {'chain':>9s} "
          f"{'table':>9s} {'delay':>7s} {'slew':>7s}")
    for row in rows:
        print(f"{row['cell']:14s} {row['pin']:3s} {row['corner']:13s} {row['edge']:4s} "
              f"{datasheet.si(row['input_slew_s'], 's'):>9s} "
              f"{datasheet.si(row['load_f'], 'F', 'f'):>8s} {datasheet.si(row['chain_delay_s'], 's'):>9s} "
              f"{datasheet.si(row['table_delay_s'], 's'):>9s} {row['chain_delay_s'] / row['table_delay_s'] - 1:+7.1%} "
              f"{row['chain_slew_s'] / row['table_slew_s'] - 1:+7.1%}")
    for cell, found in probes.items():
        print(f"\n{cell} at {args.probe}, delay:")
        for name, value in found.items():
            print(f"  {name:18s} {datasheet.si(value, 's'):>9s}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
