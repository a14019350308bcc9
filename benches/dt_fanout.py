#!/usr/bin/env python3
"""signoff command bench: a driver's low level with its Liberty max_fanout of DT inputs on its output."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from zuni import fanout  # noqa: E402
from zuni.spice import SpiceError, command_bench, environment, read_values, run_batch  # noqa: E402

LIBERTY = "build/lib/zuni_wells__{corner}.lib"
LOAD_NETLIST = "build/zuni_extracted/{cell}.spice"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/dt_fanout.py")
    parser.add_argument("cell")
    parser.add_argument("input", help="the input pin, which is also the load unless --load is given")
    parser.add_argument("output", help="the output pin, whose max_fanout is read")
    parser.add_argument("--loads", type=int, help="in place of the Liberty's max_fanout, while no Liberty exists")
    parser.add_argument("--fanout-json", type=Path, help="in place of the Liberty, the corner's max_fanout from zuni.fanout")
    parser.add_argument("--liberty", help=f"default {LIBERTY} from SIGNOFF_CORNER")
    parser.add_argument("--hold", type=fanout.holds, action="append", default=[], metavar="NAME=VOLTS")
    parser.add_argument("--source", type=Path, help="the cell's Hdl21 source, default cells/CELL/CELL.py")
    parser.add_argument("--load", type=fanout.load_pin, metavar="CELL:PIN",
                        help="the DT input of another cell that makes up the loads")
    parser.add_argument("--load-netlist", help=f"default {LOAD_NETLIST} of the load cell")
    parser.add_argument("--load-hold", type=fanout.holds, action="append", default=[], metavar="NAME=VOLTS")
    args = parser.parse_args(argv)

    try:
        header, netlist, folder, vdd = command_bench()

        if args.fanout_json:
            loads = fanout.json_max_fanout(args.fanout_json, environment("SIGNOFF_CORNER"))
        elif args.loads is None:
            liberty = args.liberty or LIBERTY.format(corner=environment("SIGNOFF_CORNER"))
            loads = fanout.liberty_max_fanout(ROOT / liberty, args.cell, args.output)
        elif args.loads < 0:
            raise SpiceError(f"--loads {args.loads} is no count")
        else:
            loads = args.loads

        function = fanout.cell_function(args.cell, args.output, args.source)
        cell, subckt = fanout.describe_driver(netlist, args.cell, args.input, args.output, dict(args.hold), function, vdd)
        load_netlist = ROOT / (args.load_netlist or LOAD_NETLIST.format(cell=args.load[0])) if args.load else None
        load = fanout.load_of(cell, subckt, netlist, args.load, load_netlist, dict(args.load_hold))
        fanout.dt_devices(load)
        drive = fanout.low_drive(function, cell, vdd)
        log = run_batch(fanout.bench_deck(cell, load, header, netlist, loads, drive, vdd), folder)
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
