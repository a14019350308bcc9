#!/usr/bin/env python3
"""signoff command bench: the shortest gap after which an NCB cell's top-input fall arc holds its Liberty delay."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from zuni import history, ncb_history  # noqa: E402
from zuni.characterise import CharacterisationError, cell_functions  # noqa: E402
from zuni.spice import SpiceError, command_bench, environment  # noqa: E402

LIBERTY = "build/lib/zuni_wells__{corner}.lib"
SOURCE = "cells/{cell}/{cell}.py"


def figure(name, value, scale=1.0):
    """A 'name = number' line, which signoff reads as a figure; a value that was not reached prints as failed."""
    return f"{name} = failed" if value is None else f"{name} = {value * scale:.6g}"


def report(point, level, rows, control, limit=history.LIMIT):
    """The shortest holding gap in fall delays, with the delays and well levels behind it."""
    pairs = [(row["held"], history.over(row["delay"], point.delay)) for row in rows]
    try:
        chosen = history.shortest(pairs, limit)
        multiple = next(row["multiple"] for row in rows if row["held"] == chosen)
    except history.HistoryError:
        chosen = multiple = None
    longest = max(rows, key=lambda row: row["held"])
    well = next(iter(longest["start"]))
    return [figure("shortest_fall_delays", multiple),
            figure("shortest_gap_s", chosen),
            figure("worst_over_pct", max(fraction for _, fraction in pairs), 100),
            figure("longest_over_pct", history.over(longest["delay"], point.delay), 100),
            figure("control_over_pct", history.over(control["delay"], point.delay), 100),
            figure("cell_rise_s", point.delay),
            figure("cell_fall_s", point.unit),
            figure("well_dc_mv", level, 1e3),
            figure("well_start_mv", longest["start"][well], 1e3),
            figure("well_longest_mv", longest["wells"][well], 1e3)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/ncb_margin.py")
    parser.add_argument("cell")
    parser.add_argument("output")
    parser.add_argument("--top", help="the input whose PMOS is at the supply (found from the netlist if not given)")
    parser.add_argument("--bottom", help="the input whose PMOS has the NCB switch")
    parser.add_argument("--well", help="the NCB well")
    parser.add_argument("--gaps", default=",".join(f"{value:g}" for value in history.MULTIPLES), metavar="M,M,...",
                        help="gaps in fall delays of the top input")
    parser.add_argument("--settle", type=float, default=ncb_history.SETTLE,
                        help="delays from the top input's rise to the bottom input's fall")
    parser.add_argument("--source", help=f"the cell's Hdl21 source, for its function (default {SOURCE})")
    parser.add_argument("--liberty", default=LIBERTY, metavar="PATTERN",
                        help="the reference Liberty, with {corner} for signoff's corner (default %(default)s)")
    args = parser.parse_args(argv)

    try:
        try:
            gaps = [float(word) for word in args.gaps.split(",")]
        except ValueError:
            raise history.HistoryError(f"--gaps {args.gaps!r} is no list of numbers") from None
        if not all(gap > 0 for gap in gaps) or not args.settle > 0:
            raise history.HistoryError("every gap and the settle time must be longer than zero")
        header, netlist, folder, vdd = command_bench()
        corner = environment("SIGNOFF_CORNER")

        stack = ncb_history.find_stack(netlist, args.cell, args.output, args.top, args.bottom, args.well)
        functions = cell_functions(ROOT / (args.source or SOURCE.format(cell=args.cell)))
        if stack.output not in functions:
            raise history.HistoryError(f"the source of {args.cell} gives no function of {stack.output}")
        ncb_history.check_function(stack, functions[stack.output])
        point = history.liberty_point(ROOT / args.liberty.format(corner=corner), args.cell, stack.arc)

        preamble = [f'.include "{Path(header).resolve()}"', *ncb_history.options()]
        level, rows, control = ncb_history.sweep(stack, Path(netlist).resolve(), preamble, vdd, point, gaps,
                                        folder / "ncb", args.settle)
        ncb_history.check_control(stack, corner, point, control)
        lines = report(point, level, rows, control)
    except (history.HistoryError, CharacterisationError, SpiceError, OSError) as error:
        print(f"ncb_margin: {error}", file=sys.stderr)
        return 1

    # an arc that never holds is a result: its figure prints as failed
    if lines[0].endswith("failed"):
        print(f"ncb_margin: {stack.top}'s fall arc is still over {history.LIMIT:.0%} off the Liberty after the "
              f"longest gap, {max(gaps):g} fall delays", file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
