"""Largest number of DT inputs that one output can hold low at 85 C, and the current of one such input."""

import argparse
import dataclasses
import json
import math
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from liberty.parser import parse_liberty

from zuni import junction
from zuni.characterise import ROOT, CharacterisationError, cell_functions
from zuni.logic import Function, LogicError
from zuni.pincap import holds, port_named, rails, read_subckt
from zuni.spice import GMIN, SpiceError, model_library, read_values, run_batch
from zuni.verilog import text

VDD = 0.4
HOT_C = 85
LIMIT = 0.10
CAP = 64
TIMEOUT_S = 900

# each Liberty corner's process, and the temperature of its own input current figure
CORNERS = {"tt_027C_0v40": ("tt", 27), "ss_n40C_0v40": ("ss", -40)}

# A load waits parked on the supply, with its input high, until its link is closed. The open link
# passes 0.4 fA, under a millionth of one DT input's current at 85 C.
CLOSED_OHM = 1e-3
OPEN_OHM = 1e15

HAND_CHECK_TOLERANCE = 0.05


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    ports: list
    input: str
    output: str
    power: list
    ground: list
    held: dict
    tag: str = "held"


@dataclasses.dataclass(frozen=True)
class Load:
    cell: Cell
    subckt: object
    netlist: Path
    own: bool


@dataclasses.dataclass(frozen=True)
class Run:
    process: str
    levels: dict
    currents: dict
    parameters: list


def describe(netlist, cell, input_pin, output_pin, hold=None):
    subckt = read_subckt(netlist, cell)
    power, ground = rails(subckt)
    input_pin = port_named(subckt, input_pin)
    output_pin = port_named(subckt, output_pin)
    if input_pin == output_pin:
        raise SpiceError(f"{input_pin} cannot be both the input and the output")
    if {input_pin, output_pin} & set(power + ground):
        raise SpiceError(f"{input_pin} and {output_pin} must be signals, not supplies")
    held = {port_named(subckt, name): volts for name, volts in (hold or {}).items()}
    loose = [port for port in subckt.ports
             if port not in power + ground + [input_pin, output_pin] and port not in held]
    if loose:
        raise SpiceError(f"hold {' '.join(loose)} of {subckt.name} at a level (--hold NAME=VOLTS)")
    return Cell(subckt.name, subckt.ports, input_pin, output_pin, power, ground, held), subckt


def describe_load(netlist, cell, pin, hold=None):
    """A cell taken on its input `pin`; the one signal port that is neither the pin nor held is its output."""
    subckt = read_subckt(netlist, cell)
    power, ground = rails(subckt)
    pin = port_named(subckt, pin)
    if pin in power + ground:
        raise SpiceError(f"{pin} of {subckt.name} must be a signal, not a supply")
    held = {port_named(subckt, name): volts for name, volts in (hold or {}).items()}
    rest = [port for port in subckt.ports if port not in power + ground + [pin] and port not in held]
    if len(rest) != 1:
        raise SpiceError(f"{subckt.name} as a load needs exactly one open output besides {pin}, and has "
                         f"{' '.join(rest) or 'none'}; hold the other inputs (--load-hold NAME=VOLTS)")
    return Cell(subckt.name, subckt.ports, pin, rest[0], power, ground, held, "load_held"), subckt


def load_pin(text):
    cell, _, pin = text.partition(":")
    if not cell or not pin or ":" in pin:
        raise argparse.ArgumentTypeError(f"{text!r} is no CELL:PIN")
    return cell, pin


# logic levels

def cell_function(cell, output):
    """The function of one output, from the cell's Hdl21 source."""
    try:
        functions = cell_functions(ROOT / "cells" / cell / f"{cell}.py")
    except CharacterisationError as error:
        raise SpiceError(str(error)) from None
    for name, text in functions.items():
        if name.lower() == output.lower():
            return text
    raise SpiceError(f"the source of {cell} gives no function for {output}")


def output_high(function, cell, input_volts, vdd):
    """The output's logic level with the input at input_volts and every other input at its held level."""
    try:
        parsed = Function(function)
    except LogicError as error:
        raise SpiceError(f"{cell.name}: {error}") from None
    levels = {port.lower(): volts > vdd / 2 for port, volts in cell.held.items()}
    levels[cell.input.lower()] = input_volts > vdd / 2
    missing = [name for name in parsed.inputs if name.lower() not in levels]
    if missing:
        raise SpiceError(f"{cell.name}: {cell.output} = {function} needs {' '.join(missing)} held at a level")
    return parsed({name: levels[name.lower()] for name in parsed.inputs})


def low_drive(function, cell, vdd):
    """The input level that brings the driver's output low."""
    low = [volts for volts in (0.0, vdd) if not output_high(function, cell, volts, vdd)]
    if len(low) != 1:
        raise SpiceError(f"{cell.name}: {cell.output} = {function} does not follow {cell.input} "
                         "with the other inputs at their held levels")
    return low[0]


# deck parts

def instance(cell, name, input_node, output_node):
    nodes = []
    for port in cell.ports:
        if port == cell.input:
            nodes.append(input_node)
        elif port == cell.output:
            nodes.append(output_node)
        elif port in cell.power:
            nodes.append("supply")
        elif port in cell.ground:
            nodes.append("0")
        else:
            nodes.append(f"{cell.tag}_{port}")
    return f"x{name} {' '.join(nodes)} {cell.name}"


def sources(cells, vdd):
    lines = [f"vsupply supply 0 {vdd}"]
    for cell in {cell.tag: cell for cell in cells}.values():
        lines += [f"v{cell.tag}_{port} {cell.tag}_{port} 0 {volts}" for port, volts in cell.held.items()]
    return lines


def includes(*netlists):
    return [f'.include "{path}"' for path in dict.fromkeys(Path(netlist).resolve() for netlist in netlists)]


def driver_lines(cell, drive):
    """The driver, its input at the level that holds its output low, with its output on net out."""
    return [f"vdrive drive 0 {drive:g}", instance(cell, "driver", "drive", "out")]


def load_lines(cell, count, linked):
    """count loads on net out, the first linked of them connected and the rest parked on the supply."""
    lines = []
    for k in range(1, count + 1):
        closed = k <= linked
        lines.append(instance(cell, f"load{k}", f"in{k}", f"open{k}"))
        lines.append(f"rlink{k} out in{k} {CLOSED_OHM if closed else OPEN_OHM:g}")
        lines.append(f"rpark{k} in{k} supply {OPEN_OHM if closed else CLOSED_OHM:g}")
    return lines


def probe_lines(cell):
    """A copy of the cell with its input held low, for the input current."""
    return ["vprobe probe 0 0", instance(cell, "probe", "probe", "probe_out")]


def temperature_name(temp_c):
    return f"n{-temp_c:g}" if temp_c < 0 else f"{temp_c:g}"


def process_deck(cell, load, devices, netlist, process, cap, temps, drive, vdd=VDD):
    """One ngspice process per model corner: the load steps at 85 C, then the load's input current at each
    temperature."""
    lines = [f"* {cell.name} DT fan-out on {load.cell.name} {load.cell.input} and its input current, process {process}",
             f'.lib "{model_library()}" {process}',
             *includes(netlist, load.netlist),
             f".option gmin={GMIN:g}",
             f".temp {HOT_C}"]
    lines += sources([cell, load.cell], vdd) + driver_lines(cell, drive) + load_lines(load.cell, cap + 1, 0)
    lines += probe_lines(load.cell) + junction.bare_lines(devices)

    # each step closes one more link and parks nothing; ngspice keeps the models loaded throughout
    lines += [".control", "op", "let level_0 = v(out)", "print level_0"]
    for k in range(1, cap + 2):
        lines += [f"alter rlink{k} = {CLOSED_OHM:g}", f"alter rpark{k} = {OPEN_OHM:g}", "op",
                  f"let level_{k} = v(out)", f"print level_{k}"]
    for temp_c in temps:
        name = temperature_name(temp_c)
        lines += [f"option temp={temp_c:g}", "op", f"let input_{name} = i(vprobe)", f"print input_{name}"]
    lines += junction.showmod_lines(devices)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def bench_deck(cell, load, header, netlist, loads, drive, vdd):
    """The driver and exactly `loads` loads as separate instances, for signoff's own header and netlist."""
    lines = [f"* {cell.name} low level with {loads} DT loads of {load.cell.name} {load.cell.input}",
             f'.include "{header}"',
             *includes(netlist, load.netlist)]
    lines += sources([cell, load.cell], vdd) + driver_lines(cell, drive)
    lines += [instance(load.cell, f"load{k}", "out", f"open{k}") for k in range(1, loads + 1)]
    lines += [".control", "op", "let level = v(out)", "print level", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ngspice

def read_run(log, process, cap, temps, devices):
    levels = read_values(log, [f"level_{k}" for k in range(cap + 2)])
    currents = read_values(log, [f"input_{temperature_name(temp_c)}" for temp_c in temps])
    return Run(process,
               {k: levels[f"level_{k}"] for k in range(cap + 2)},
               {temp_c: currents[f"input_{temperature_name(temp_c)}"] for temp_c in temps},
               junction.read_parameters(log, devices))


def run_process(netlist, cell, load, devices, process, cap, temps, drive, folder):
    deck = process_deck(cell, load, devices, netlist, process, cap, temps, drive)
    return read_run(run_batch(deck, folder, TIMEOUT_S), process, cap, temps, devices)


# search

def max_fanout(levels, limit, cap):
    """Greatest count up to cap at which the driver, and at every smaller count, holds its low level within limit.

    levels maps each load count from 0 to cap + 1 to the driver's low level.
    """
    counts = sorted(levels)
    if counts != list(range(cap + 2)):
        raise SpiceError(f"the load steps must run from 0 to {cap + 1}, and ran {counts[:1]} to {counts[-1:]}")
    if levels[0] > limit:
        raise SpiceError(f"the driver's output is at {levels[0]:.4g} V with no load, over the "
                               f"{limit:.4g} V limit, so it is not held low")
    held = 0
    for count in counts[1:]:
        if levels[count] > limit:
            break
        held = count
    return min(held, cap)


# hand calculation

def levels_for_input_low(cell, vdd, output=None):
    """Net levels with the input low, the output at `output` (VDD unless given)."""
    levels = {port.lower(): vdd for port in cell.power}
    levels |= {port.lower(): 0.0 for port in cell.ground}
    levels |= {port.lower(): volts for port, volts in cell.held.items()}
    levels |= {cell.input.lower(): 0.0, cell.output.lower(): vdd if output is None else output}
    return levels


def hand_current(cell, devices, parameters, temp_c, vdd=VDD, output=None):
    terms = junction.input_current(devices, parameters, levels_for_input_low(cell, vdd, output), temp_c, GMIN)
    return sum(term.current for term in terms), terms


# Liberty

def liberty_max_fanout(path, cell, pin):
    """The max_fanout attribute of pin `pin` of cell `cell`, as a whole count."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no such Liberty")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise SpiceError(f"{path}: liberty-parser cannot read it ({error})") from None
    cells = {text(group.args[0]): group for group in library.get_groups("cell")}
    if cell not in cells:
        raise SpiceError(f"{path} has no cell {cell}")
    pins = {text(group.args[0]): group for group in cells[cell].get_groups("pin")}
    if pin not in pins:
        raise SpiceError(f"{path}: cell {cell} has no pin {pin}")
    value = pins[pin].get("max_fanout")
    if value is None:
        raise SpiceError(f"{path}: pin {pin} of cell {cell} has no max_fanout")
    try:
        count = float(text(value))
    except ValueError:
        raise SpiceError(f"{path}: max_fanout of {cell}/{pin} is {value}, no number") from None
    if not math.isfinite(count) or count < 0 or count != int(count):
        raise SpiceError(f"{path}: max_fanout of {cell}/{pin} is {value}, no whole count")
    return int(count)


def json_max_fanout(path, corner):
    try:
        return json.loads(Path(path).read_text())["corners"][corner]["max_fanout"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SpiceError(f"{path} gives no max_fanout for corner {corner} ({error!r})") from None


# characterisation

def load_of(cell, subckt, netlist, load=None, load_netlist=None, load_hold=None):
    """The DT input that loads the driver: its own input unless another cell's pin is named."""
    if load is None or (load[0].lower() == cell.name.lower() and load[1].lower() == cell.input.lower()):
        return Load(cell, subckt, Path(netlist), True)
    load_netlist = Path(load_netlist or Path(netlist).parent / f"{load[0]}.spice")
    found, found_subckt = describe_load(load_netlist, load[0], load[1], load_hold)
    return Load(found, found_subckt, load_netlist, False)


def dt_devices(load):
    pin = load.cell.input.lower()
    bodies = {words[4].lower() for words in load.subckt.elements if words[0].lower().startswith("x") and len(words) > 4}
    if load.own and pin not in bodies:
        raise SpiceError(f"{load.cell.input} of {load.cell.name} is no DT input, so the cell cannot load itself; "
                         "name the loads with --load CELL:PIN")
    return junction.devices_on(load.subckt, load.cell.input)


def characterise(netlist, cell_name, input_pin, output_pin, hold=None, cap=CAP, folder=Path("build/fanout"),
                 corners=CORNERS, vdd=VDD, load=None, load_netlist=None, load_hold=None, functions=None):
    """`load` names another cell's DT input as (CELL, PIN). `functions` gives a cell's output function in place of
    its source."""
    cell, subckt = describe(netlist, cell_name, input_pin, output_pin, hold)
    loaded = load_of(cell, subckt, netlist, load, load_netlist, load_hold)
    devices = dt_devices(loaded)
    functions = functions or {}
    drive = low_drive(functions.get(cell.name) or cell_function(cell.name, cell.output), cell, vdd)
    load_function = functions.get(loaded.cell.name) or cell_function(loaded.cell.name, loaded.cell.output)
    probe_output = vdd if output_high(load_function, loaded.cell, 0.0, vdd) else 0.0
    limit = LIMIT * vdd

    jobs = {name: (process, [temp_c, HOT_C]) for name, (process, temp_c) in corners.items()}
    workers = max(1, min(len(jobs), os.cpu_count() or 1))
    with ThreadPoolExecutor(workers) as pool:
        futures = {name: pool.submit(run_process, netlist, cell, loaded, devices, process, cap, temps, drive,
                                     Path(folder) / cell.name / process)
                   for name, (process, temps) in jobs.items()}
        runs = {name: future.result() for name, future in futures.items()}

    # the current belongs to the driver's own input only when the driver loads itself
    current_key = "input_current" if loaded.own else "load_current"
    result = {"cell": cell.name, "input": cell.input, "output": cell.output, "netlist": str(netlist),
              "input_v": drive,
              "load": {"cell": loaded.cell.name, "pin": loaded.cell.input, "netlist": str(loaded.netlist)},
              "vdd": vdd, "gmin": GMIN, "cap": cap, "limit_pct": LIMIT * 100, "corners": {}}
    for name, run in runs.items():
        count = max_fanout(run.levels, limit, cap)
        currents = []
        for temp_c, measured in run.currents.items():
            hand, _ = hand_current(loaded.cell, devices, run.parameters, temp_c, vdd, probe_output)
            currents.append({"temperature": temp_c, "ngspice_a": measured, "hand_a": hand})
        result["corners"][name] = {
            "process": run.process,
            "temperature": HOT_C,
            "max_fanout": count,
            "at_cap": count == cap,
            "low_v": run.levels[count],
            "low_pct": run.levels[count] / vdd * 100,
            "next_low_v": run.levels[count + 1],
            "next_low_pct": run.levels[count + 1] / vdd * 100,
            "limit_v": limit,
            current_key: currents,
        }
    return result


def report(result):
    load = result["load"]
    key = "input_current" if "input_current" in next(iter(result["corners"].values())) else "load_current"
    lines = [f"{result['cell']}/{result['output']} loaded with {load['cell']} {load['pin']}, "
             f"{result['input']} held at {result['input_v']:g} V"]
    for name, corner in result["corners"].items():
        head = (f"{result['cell']}/{result['output']} {name} ({corner['process']} {corner['temperature']} C): "
                f"max_fanout = {corner['max_fanout']}, low {corner['low_pct']:.2f}% of VDD, "
                f"{corner['next_low_pct']:.2f}% with one more, limit {result['limit_pct']:g}%")
        if corner["at_cap"]:
            head += f" (the cap of {result['cap']} loads is reached, so max_fanout is the cap)"
        lines.append(head)
        for row in corner[key]:
            line = (f"  {load['cell']} {load['pin']} low, {row['temperature']} C: input current "
                    f"{row['ngspice_a'] * 1e9:.5g} nA, hand {row['hand_a'] * 1e9:.5g} nA")
            if row["hand_a"]:
                line += f" ({(row['ngspice_a'] / row['hand_a'] - 1) * 100:+.2f}%)"
            lines.append(line)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zuni.fanout")
    parser.add_argument("cell")
    parser.add_argument("input", help="the input pin, which is also the load unless --load is given")
    parser.add_argument("output", help="the output pin")
    parser.add_argument("--netlist", type=Path, help="default build/zuni_extracted/CELL.spice")
    parser.add_argument("--hold", type=holds, action="append", default=[], metavar="NAME=VOLTS",
                        help="another input, held at this level in the driver and in every load of its own")
    parser.add_argument("--load", type=load_pin, metavar="CELL:PIN",
                        help="load the output with this DT input of another cell, in place of the cell's own input")
    parser.add_argument("--load-netlist", type=Path, help="default build/zuni_extracted/LOAD.spice")
    parser.add_argument("--load-hold", type=holds, action="append", default=[], metavar="NAME=VOLTS",
                        help="another input of the load cell, held at this level")
    parser.add_argument("--cap", type=int, default=CAP, help="most loads tried")
    parser.add_argument("--build", type=Path, default=Path("build"))
    args = parser.parse_args(argv)
    if args.cap < 1:
        parser.error("--cap must be at least 1")

    folder = args.build / "fanout"
    out = folder / f"{args.cell}.json"
    out.unlink(missing_ok=True)
    shutil.rmtree(folder / args.cell, ignore_errors=True)
    netlist = args.netlist or args.build / "zuni_extracted" / f"{args.cell}.spice"
    load_netlist = args.load_netlist or (args.build / "zuni_extracted" / f"{args.load[0]}.spice" if args.load else None)
    try:
        result = characterise(netlist, args.cell, args.input, args.output, dict(args.hold), args.cap, folder,
                              load=args.load, load_netlist=load_netlist, load_hold=dict(args.load_hold))
    except (SpiceError, OSError) as error:
        print(f"fanout: {error}", file=sys.stderr)
        return 1
    out.write_text(json.dumps(result, indent=2) + "\n")
    print(report(result))
    print(f"written {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
