#!/usr/bin/env python3
"""signoff command bench: a DT driver's low level with its Liberty max_fanout of its own inputs on its output."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from zuni import fanout  # noqa: E402
from zuni.spice import SpiceError, read_values, run_batch  # noqa: E402

LIBERTY = "build/lib/zuni_wells__{corner}.lib"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SpiceError(f"{name} is not set; signoff sets it for a command bench")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/dt_fanout.py")
    parser.add_argument("cell")
    parser.add_argument("input", help="the DT input pin")
    parser.add_argument("output", help="the output pin, whose max_fanout is read")
    parser.add_argument("--loads", type=int, help="in place of the Liberty's max_fanout, while no Liberty exists")
    parser.add_argument("--fanout-json", type=Path, help="in place of the Liberty, the corner's max_fanout from zuni.fanout")
    parser.add_argument("--liberty", help=f"default {LIBERTY} from SIGNOFF_CORNER")
    parser.add_argument("--hold", type=fanout.holds, action="append", default=[], metavar="NAME=VOLTS")
    args = parser.parse_args(argv)

    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = Path(environment("SIGNOFF_DIR"))
        try:
            vdd = float(environment("SIGNOFF_VDD"))
        except ValueError:
            raise SpiceError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']}, no number") from None

        if args.fanout_json:
            loads = fanout.json_max_fanout(args.fanout_json, environment("SIGNOFF_CORNER"))
        elif args.loads is None:
            liberty = args.liberty or LIBERTY.format(corner=environment("SIGNOFF_CORNER"))
            loads = fanout.liberty_max_fanout(ROOT / liberty, args.cell, args.output)
        elif args.loads < 0:
            raise SpiceError(f"--loads {args.loads} is no count")
        else:
            loads = args.loads

        cell, _ = fanout.describe(netlist, args.cell, args.input, args.output, dict(args.hold))
        log = run_batch(fanout.bench_deck(cell, header, netlist, loads, vdd), folder)
        level = read_values(log, ["level"])["level"]
    except (SpiceError, OSError) as error:
        print(f"dt_fanout: {error}", file=sys.stderr)
        return 1

    # signoff reads every "name = number" line of stdout as a figure
    print(f"loads = {loads}")
    print(f"low_pct = {level / vdd * 100:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
