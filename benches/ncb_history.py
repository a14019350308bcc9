#!/usr/bin/env python3
"""Shortest gap after which an NCB cell's top-input fall arc holds its Liberty delay, written to cells/CELL/CELL.history."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from zuni import history, ncb_history  # noqa: E402
from zuni.characterise import CharacterisationError, cell_functions, chosen_corners  # noqa: E402
from zuni.spice import SpiceError  # noqa: E402

LIBERTY = "lib/zuni_wells__{corner}.lib"

# ngspice processes at once
WORKERS = 2


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/ncb_history.py")
    parser.add_argument("cell")
    parser.add_argument("output")
    parser.add_argument("--top", help="the input whose PMOS is at the supply (found from the netlist if not given)")
    parser.add_argument("--bottom", help="the input whose PMOS has the NCB switch")
    parser.add_argument("--well", help="the NCB well")
    parser.add_argument("--gaps", type=lambda text: history.multiples(text, "gap"), default=list(history.MULTIPLES),
                        metavar="M,M,...",
                        help="gaps in fall delays of the top input, at the same slew and load")
    parser.add_argument("--settle", type=float, default=ncb_history.SETTLE,
                        help="delays from the top input's rise to the bottom input's fall")
    parser.add_argument("--corner", action="append", help="only these corners")
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "zuni.limits.toml")
    parser.add_argument("--source", type=Path, help="the cell's Hdl21 source, for its function; "
                                                    "default cells/CELL/CELL.py")
    parser.add_argument("--liberty", metavar="PATTERN",
                        help=f"the reference Liberty, with {{corner}} for the corner's name; default BUILD/{LIBERTY}")
    parser.add_argument("--out", type=Path, help="default cells/CELL/CELL.history")
    args = parser.parse_args(argv)

    started = time.monotonic()
    netlist = args.build / "zuni_extracted" / f"{args.cell}.spice"
    out = args.out or ROOT / "cells" / args.cell / f"{args.cell}.history"
    source = args.source or ROOT / "cells" / args.cell / f"{args.cell}.py"
    try:
        if not args.settle > 0:
            raise history.HistoryError(f"--settle {args.settle:g} must be longer than zero")
        corners = chosen_corners(args.limits, args.corner)
        if not netlist.is_file():
            raise history.HistoryError(f"{history.shown(netlist)}: no such netlist")
        stack = ncb_history.find_stack(netlist, args.cell, args.output, args.top, args.bottom, args.well)
        functions = cell_functions(source)
        if stack.output not in functions:
            raise history.HistoryError(f"{history.shown(source)} gives no function of {stack.output}")
        ncb_history.check_function(stack, functions[stack.output])
        pattern = args.liberty or str(args.build / LIBERTY)
        libraries = {corner.name: Path(pattern.format(corner=corner.name)) for corner in corners}
        for path in libraries.values():
            if path.is_file() and path.stat().st_mtime < netlist.stat().st_mtime:
                raise history.HistoryError(f"{history.shown(path)} is older than {history.shown(netlist)}, so its delays may be "
                                           f"of another layout; characterise the cell again first")
        points = {name: history.liberty_point(path, args.cell, stack.arc) for name, path in libraries.items()}

        with ThreadPoolExecutor(max_workers=min(WORKERS, len(corners))) as pool:
            jobs = [(corner, pool.submit(ncb_history.sweep, stack, netlist.resolve(), ncb_history.preamble(corner),
                                         corner.vdd, points[corner.name], args.gaps,
                                         args.build / "history" / args.cell / corner.name, args.settle))
                    for corner in corners]
            studies = [(corner, history.shown(libraries[corner.name]), points[corner.name], *job.result())
                       for corner, job in jobs]

        for corner, _, point, _, _, control in studies:
            ncb_history.check_control(stack, corner.name, point, control)
        arc = stack.arc
        for corner, _, point, level, rows, control in studies:
            print(f"{args.cell} {corner.name}: {stack.describe()}; slew {point.slew * 1e9:.6g} ns, "
                  f"load {point.load * 1e15:.6g} fF, {arc.table} {point.delay * 1e9:.6g} ns, "
                  f"{stack.well} {level * 1e3:.2f} mV at the DC point, control {control['delay'] * 1e9:.6g} ns")
            print("\n".join("  " + line for line in history.table_lines(arc, point, rows, [stack.well, stack.mid],
                                                                         ncb_history.SWEPT)))

        content = ncb_history.history_text(history.shown(netlist), stack, studies, args.settle)
        found = history.parse(content, str(out))
    except (history.HistoryError, CharacterisationError, SpiceError, OSError) as error:
        print(f"ncb_history: {error}", file=sys.stderr)
        return 1

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(content)
    for name, gap in found.items():
        if gap.pulse is None:
            print(f"{name}: no gap holds, the longest swept is still over {history.LIMIT:.0%} off the Liberty")
            continue
        bound = " (the shortest gap swept)" if gap.first else ""
        print(f"{name}: shortest gap {gap.pulse * 1e6:.4g} us, {gap.delays:g} fall delays, {gap.width * 1e6:.4g} us "
              f"from {stack.bottom} to {stack.top} at 50%{bound}")
    print(f"wrote {history.shown(out)} in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
