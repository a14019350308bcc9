#!/usr/bin/env python3
"""Shortest input pulse after which an SC cell's arc holds its Liberty delay, written to cells/CELL/CELL.history."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from zuni import history  # noqa: E402
from zuni.characterise import CharacterisationError, cell_functions, make_cell, read_corners  # noqa: E402
from zuni.spice import SpiceError  # noqa: E402

LIBERTY = "lib/zuni_wells__{corner}.lib"

# ngspice processes at once
WORKERS = 3


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/sc_history.py")
    parser.add_argument("cell")
    parser.add_argument("input")
    parser.add_argument("output")
    parser.add_argument("--input-edge", choices=("rise", "fall"), required=True,
                        help="the input's edge at the end of the pulse, which starts the measured arc")
    parser.add_argument("--output-edge", choices=("rise", "fall"), required=True)
    parser.add_argument("--pulses", type=history.multiples, default=list(history.MULTIPLES), metavar="M,M,...",
                        help="pulse lengths in delays of the pulse's leading edge")
    parser.add_argument("--corner", action="append", help="only these corners")
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "zuni.limits.toml")
    parser.add_argument("--liberty", metavar="PATTERN",
                        help=f"the reference Liberty, with {{corner}} for the corner's name; default BUILD/{LIBERTY}")
    parser.add_argument("--out", type=Path, help="default cells/CELL/CELL.history")
    args = parser.parse_args(argv)

    started = time.monotonic()
    netlist = args.build / "zuni_extracted" / f"{args.cell}.spice"
    out = args.out or ROOT / "cells" / args.cell / f"{args.cell}.history"
    arc = history.Arc(args.input, args.output, args.input_edge == "rise", args.output_edge == "rise")
    try:
        corners = read_corners(args.limits)
        if args.corner:
            unknown = set(args.corner) - {corner.name for corner in corners}
            if unknown:
                raise history.HistoryError(f"no corner named {' '.join(sorted(unknown))} in {args.limits}")
            corners = [corner for corner in corners if corner.name in args.corner]
        cell = make_cell(args.cell, netlist, cell_functions(ROOT / "cells" / args.cell / f"{args.cell}.py"))
        history.check_arc(cell, arc)
        wells = history.well_nets(netlist, args.cell)
        pattern = args.liberty or str(args.build / LIBERTY)
        libraries = {corner.name: Path(pattern.format(corner=corner.name)) for corner in corners}
        for path in libraries.values():
            if path.is_file() and netlist.is_file() and path.stat().st_mtime < netlist.stat().st_mtime:
                raise history.HistoryError(f"{history.shown(path)} is older than {history.shown(netlist)}, so its delays may be "
                                           f"of another layout; characterise the cell again first")
        points = {name: history.liberty_point(path, args.cell, arc) for name, path in libraries.items()}

        with ThreadPoolExecutor(max_workers=min(WORKERS, len(corners))) as pool:
            jobs = [(corner, pool.submit(history.sweep, cell, corner, arc, points[corner.name], args.pulses,
                                         args.build / "history" / args.cell / corner.name, wells))
                    for corner in corners]
            studies = [(corner, history.shown(libraries[corner.name]), points[corner.name], job.result(), wells)
                       for corner, job in jobs]

        for corner, _, point, rows, _ in studies:
            print(f"{args.cell} {corner.name}: {arc.describe()}, slew {point.slew * 1e9:.6g} ns, "
                  f"load {point.load * 1e15:.6g} fF, {arc.table} {point.delay * 1e9:.6g} ns")
            print("\n".join("  " + line for line in history.table_lines(arc, point, rows, wells)))

        content = history.history_text(history.shown(netlist), args.cell, arc, studies)
        found = history.parse(content, str(out))
    except (history.HistoryError, CharacterisationError, SpiceError, OSError) as error:
        print(f"sc_history: {error}", file=sys.stderr)
        return 1

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(content)
    for name, pulse in found.items():
        bound = " (the shortest pulse swept)" if pulse.first else ""
        print(f"{name}: shortest pulse {pulse.pulse * 1e6:.4g} us, {pulse.delays:g} "
              f"{arc.unit_table.split('_')[1]} delays, {pulse.width * 1e6:.4g} us wide at 50%{bound}")
    print(f"wrote {history.shown(out)} in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
