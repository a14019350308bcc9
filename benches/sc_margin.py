#!/usr/bin/env python3
"""signoff command bench: the SC-DTPMOS margins of a cell, judged on each SC stage against its own input."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from zuni import margin  # noqa: E402
from zuni.spice import SpiceError, command_bench  # noqa: E402

SOURCE = "cells/{cell}/{cell}.py"
ISLANDS = "build/cells/{cell}/{cell}.islands.json"


def figure(name, value, scale=1.0):
    """A 'name = number' line, which signoff reads as a figure; a value that was not reached prints as failed."""
    return f"{name} = failed" if value is None else f"{name} = {value * scale:.6g}"


def report(results, switch, supply):
    lines = []
    if switch:
        lines.append(figure("switch_peak_a", margin.greatest(results, "switch_peak_a")))
        lines += [figure(f"switch_peak_a_{result.stage.well.lower()}", result.switch_peak_a) for result in results]
        return lines

    lines += [figure("well_high_mv", margin.worst_high(results), 1e3),
              figure("reset_ratio", margin.worst_reset(results)),
              figure("min_vdd_v", supply),
              figure("well_low_v", margin.worst_low(results)),
              figure("diode_current_a", margin.greatest(results, "diode_a")),
              figure("junction_current_a", margin.greatest(results, "junction_a"))]
    for result in results:
        well = result.stage.well.lower()
        lines += [figure(f"well_high_mv_{well}", result.well_high_v, 1e3),
                  figure(f"reset_ratio_{well}", result.reset_ratio),
                  figure(f"reset_s_{well}", result.reset_s),
                  figure(f"delay_s_{well}", result.delay_s),
                  figure(f"well_low_v_{well}", result.well_low_v)]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/sc_margin.py")
    parser.add_argument("cell")
    parser.add_argument("--output", required=True)
    parser.add_argument("--stage", action="append", default=[], metavar="INPUT:WELL",
                        help="an SC stage: the net that gates its switch and its well")
    parser.add_argument("--switch", action="store_true",
                        help="the switch's peak current in place of the margins; the switch is found by its terminals")
    parser.add_argument("--source", help=f"the cell's Hdl21 source, for its function (default {SOURCE})")
    parser.add_argument("--islands", help=f"the island report (default {ISLANDS})")
    parser.add_argument("--supply-steps", type=int, default=margin.SUPPLY_STEPS,
                        help="bisection steps of the lowest supply")
    args = parser.parse_args(argv)

    try:
        if args.supply_steps < 1:
            raise SpiceError(f"--supply-steps {args.supply_steps} is no count")
        header, netlist, folder, vdd = command_bench()

        stages = [margin.parse_stage(text) for text in args.stage]
        bench = margin.describe(netlist, args.cell, args.output, stages,
                                ROOT / (args.source or SOURCE.format(cell=args.cell)),
                                ROOT / (args.islands or ISLANDS.format(cell=args.cell)), args.switch)

        run = folder / ("switch" if args.switch else "margin")
        run.mkdir(parents=True, exist_ok=True)
        probed = run / f"{bench.cell}.probed.spice"
        probed.write_text(f"* written by benches/sc_margin.py from {netlist}\n" + margin.probed_netlist(bench))

        with margin.session(run, margin.deck(bench, header, probed, vdd, margin.diode_card())) as spice:
            span, slew = margin.time_scale(spice, bench, vdd)
            waves = margin.margin_runs(spice, bench, vdd, span, slew, args.switch)
            results = [margin.stage_margins(bench, stage, index, waves, args.switch)
                       for index, stage in enumerate(bench.stages)]
            supply = None
            if not args.switch:
                supply = margin.lowest_supply(margin.SupplyCheck(spice, bench, span),
                                              margin.SUPPLY_FLOOR_V, vdd, args.supply_steps)
        lines = report(results, args.switch, supply)
    except (SpiceError, OSError) as error:
        print(f"sc_margin: {error}", file=sys.stderr)
        return 1

    for wave in waves:
        if wave.unsettled:
            print(f"sc_margin: the DC point before the {'rising' if wave.rises else 'falling'} input did not converge, "
                  f"so the run starts from ngspice's transient op and its nets may not have settled", file=sys.stderr)

    # a well that never resets, or a cell that fails at its own supply, is a result: its figure prints as failed
    for result in results:
        if result.reset_s is None:
            print(f"sc_margin: well {result.stage.well} is still more than {margin.RESET_BAND_V * 1e3:g} mV from "
                  f"ground {margin.HOLD_SPANS} spans after {result.stage.input} rose", file=sys.stderr)
    if not args.switch and supply is None:
        print(f"sc_margin: {args.output} does not settle within {margin.SWING:.0%} of each rail at {vdd:g} V",
              file=sys.stderr)
    elif supply == margin.SUPPLY_FLOOR_V:
        print(f"sc_margin: {args.output} settles at {supply:g} V, the bottom of the search", file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
