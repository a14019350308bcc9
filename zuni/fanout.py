"""Largest number of DT inputs that one output can hold low at 85 C, and the 85 C current of every input."""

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
from zuni.logic import Function, LogicError, states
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

# fanout_load is counted in these loads, the library's DT input
REFERENCE = ("inv_dtp_1", "A")

# A pin that draws under this fraction of the reference's current counts as drawing none. Even the search's cap
# of 64 such pins on one net would then add under one load's current.
NONE_FRACTION = 0.01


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
class PinState:
    """One input of the driver cell held low, with the other inputs at `levels`, in instance `instance`."""
    pin: str
    levels: dict
    instance: str
    outputs: dict
    nets: tuple = ()


@dataclasses.dataclass(frozen=True)
class Run:
    process: str
    levels: dict
    currents: dict
    parameters: list
    pins: dict = dataclasses.field(default_factory=dict)
    nets: dict = dataclasses.field(default_factory=dict)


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

def source_functions(cell, source=None):
    """Every output's function, from the cell's Hdl21 source (cells/CELL/CELL.py unless given)."""
    try:
        return cell_functions(source or ROOT / "cells" / cell / f"{cell}.py")
    except CharacterisationError as error:
        raise SpiceError(str(error)) from None


def cell_function(cell, output, source=None):
    """The function of one output, from the cell's Hdl21 source."""
    for name, text in source_functions(cell, source).items():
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


def sensitising_holds(function, subckt, input_pin, hold, vdd):
    """`hold`, with each other input of the function that it leaves free set to the one level that lets the input
    switch the output. Two or more such states must be chosen with --hold."""
    try:
        parsed = Function(function)
    except LogicError as error:
        raise SpiceError(f"{subckt.name}: {error}") from None
    held = {name.lower(): volts > vdd / 2 for name, volts in hold.items()}
    free = [name for name in parsed.inputs if name.lower() not in held and name.lower() != input_pin.lower()]
    if not free:
        return dict(hold)

    pin = next((name for name in parsed.inputs if name.lower() == input_pin.lower()), None)
    if pin is None:
        raise SpiceError(f"{subckt.name}: {function} does not depend on {input_pin}")
    found = []
    for state in states(free):
        levels = {name: held[name.lower()] for name in parsed.inputs if name.lower() in held} | state
        if parsed(levels | {pin: False}) != parsed(levels | {pin: True}):
            found.append(state)
    if len(found) != 1:
        raise SpiceError(f"{subckt.name}: {len(found)} states of {' '.join(free)} let {input_pin} switch {function}; "
                         f"hold them at a level (--hold NAME=VOLTS)")
    return dict(hold) | {port_named(subckt, name): vdd if bit else 0.0 for name, bit in found[0].items()}


def describe_driver(netlist, cell, input_pin, output_pin, hold, function, vdd=VDD):
    """The driver, with its free side inputs at the levels that let the input switch the output."""
    subckt = read_subckt(netlist, cell)
    held = sensitising_holds(function, subckt, input_pin, hold or {}, vdd)
    return describe(netlist, cell, input_pin, output_pin, held)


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


def signal_ports(subckt, functions):
    """The cell's inputs and outputs; every signal port that has no function is an input."""
    power, ground = rails(subckt)
    outputs = [port_named(subckt, name) for name in functions]
    inputs = [port for port in subckt.ports if port not in power + ground + outputs]
    if not inputs:
        raise SpiceError(f"{subckt.name} has no input")
    return inputs, outputs


def pin_states(subckt, functions, devices, load, vdd=VDD):
    """Each input held low in every state of the others. A state that is the load's own probe takes that probe.

    `devices` maps each input to the transistors whose junctions it reaches; their nets inside the cell are read from
    the operating point for the hand calculation."""
    inputs, outputs = signal_ports(subckt, functions)
    parsed = {port_named(subckt, name): Function(text) for name, text in functions.items()}
    found = []
    for pin in inputs:
        others = [port for port in inputs if port != pin]
        inner = {net for device in devices[pin] for net in (device.nets["d"], device.nets["s"], device.nets["b"])}
        inner = tuple(sorted(inner - {port.lower() for port in subckt.ports}))
        for state in states(others):
            levels = {port: vdd if bit else 0.0 for port, bit in state.items()}
            logic = {port.lower(): bool(bit) for port, bit in state.items()} | {pin.lower(): False}
            try:
                high = {output: function({name: logic[name.lower()] for name in function.inputs})
                        for output, function in parsed.items()}
            except KeyError as error:
                raise SpiceError(f"{subckt.name}: a function names {error}, which is no input") from None
            shared = (load.own and pin == load.cell.input
                      and {port: volts > vdd / 2 for port, volts in load.cell.held.items()} == {
                          port: volts > vdd / 2 for port, volts in levels.items()})
            instance = "probe" if shared else f"pin{len(found)}"
            found.append(PinState(pin, levels, instance, {output: vdd if up else 0.0 for output, up in high.items()},
                                  inner))
    return found


def pin_lines(subckt, pins):
    """A copy of the driver cell for each input state, with the input on a 0 V source and the outputs open."""
    power, ground = rails(subckt)
    lines = []
    for state in pins:
        if state.instance == "probe":
            continue
        nodes = []
        for port in subckt.ports:
            if port == state.pin:
                nodes.append(state.instance)
            elif port in state.levels:
                nodes.append("supply" if state.levels[port] else "0")
            elif port in power:
                nodes.append("supply")
            elif port in ground:
                nodes.append("0")
            else:
                nodes.append(f"{state.instance}_{port}")
        lines += [f"v{state.instance} {state.instance} 0 0", f"x{state.instance} {' '.join(nodes)} {subckt.name}"]
    return lines


def pin_vectors(pins):
    lines = []
    for state in pins:
        source = "vprobe" if state.instance == "probe" else f"v{state.instance}"
        lines += [f"let pin_{state.instance} = i({source})", f"print pin_{state.instance}"]
        for k, net in enumerate(state.nets):
            lines += [f"let net_{state.instance}_{k} = v(x{state.instance}.{net})", f"print net_{state.instance}_{k}"]
    return lines


def temperature_name(temp_c):
    return f"n{-temp_c:g}" if temp_c < 0 else f"{temp_c:g}"


def process_deck(cell, load, devices, netlist, process, cap, temps, drive, vdd=VDD, pins=(), subckt=None):
    """One ngspice process per model corner: the load steps at 85 C, then the load's input current at each
    temperature, and at 85 C the current of each input state in `pins` of the driver cell `subckt`."""
    lines = [f"* {cell.name} DT fan-out on {load.cell.name} {load.cell.input} and its input current, process {process}",
             f'.lib "{model_library()}" {process}',
             *includes(netlist, load.netlist),
             f".option gmin={GMIN:g}",
             f".temp {HOT_C}"]
    lines += sources([cell, load.cell], vdd) + driver_lines(cell, drive) + load_lines(load.cell, cap + 1, 0)
    lines += probe_lines(load.cell) + (pin_lines(subckt, pins) if pins else []) + junction.bare_lines(devices)

    # each step closes one more link and parks nothing; ngspice keeps the models loaded throughout
    lines += [".control", "op", "let level_0 = v(out)", "print level_0"]
    for k in range(1, cap + 2):
        lines += [f"alter rlink{k} = {CLOSED_OHM:g}", f"alter rpark{k} = {OPEN_OHM:g}", "op",
                  f"let level_{k} = v(out)", f"print level_{k}"]
    for temp_c in temps:
        name = temperature_name(temp_c)
        lines += [f"option temp={temp_c:g}", "op", f"let input_{name} = i(vprobe)", f"print input_{name}"]
        if temp_c == HOT_C:
            lines += pin_vectors(pins)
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

def read_run(log, process, cap, temps, devices, pins=()):
    levels = read_values(log, [f"level_{k}" for k in range(cap + 2)])
    currents = read_values(log, [f"input_{temperature_name(temp_c)}" for temp_c in temps])
    if pins and HOT_C not in temps:
        raise SpiceError(f"the input currents are read at {HOT_C} C, which the run leaves out")
    pin_currents = read_values(log, [f"pin_{state.instance}" for state in pins])
    nets = read_values(log, [f"net_{state.instance}_{k}" for state in pins for k in range(len(state.nets))])
    return Run(process,
               {k: levels[f"level_{k}"] for k in range(cap + 2)},
               {temp_c: currents[f"input_{temperature_name(temp_c)}"] for temp_c in temps},
               junction.read_parameters(log, devices),
               {state.instance: pin_currents[f"pin_{state.instance}"] for state in pins},
               {(state.instance, net): nets[f"net_{state.instance}_{k}"]
                for state in pins for k, net in enumerate(state.nets)})


def run_process(netlist, cell, load, devices, process, cap, temps, drive, folder, pins=(), subckt=None):
    deck = process_deck(cell, load, devices, netlist, process, cap, temps, drive, pins=pins, subckt=subckt)
    return read_run(run_batch(deck, folder, TIMEOUT_S), process, cap, temps, devices, pins)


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


def pin_hand_current(subckt, state, devices, parameters, nets, temp_c, vdd=VDD):
    """The diode equation for one input state: the cell's ports at their logic levels, its inner nets at the levels
    that ngspice gave."""
    if not devices:
        return 0.0
    power, ground = rails(subckt)
    levels = {port.lower(): vdd for port in power} | {port.lower(): 0.0 for port in ground}
    levels |= {port.lower(): volts for port, volts in (state.levels | state.outputs).items()}
    levels |= {state.pin.lower(): 0.0}
    levels |= {net: nets[(state.instance, net)] for net in state.nets}
    return sum(term.current for term in junction.input_current(devices, parameters, levels, temp_c, GMIN))


# fanout_load

def finite_current(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpiceError(f"{what} is {value!r}, no current")
    return float(value)


def worst_state(rows):
    """The row with the largest current out of the pin; the first of equal ones."""
    if not rows:
        raise SpiceError("no input state to choose from")
    currents = [finite_current(row["ngspice_a"], "a state's current") for row in rows]
    return rows[currents.index(max(currents))]


def fanout_load(current, reference, none_fraction=NONE_FRACTION):
    """(ratio, draws, fanout_load): the pin's current over the reference's, rounded up, or 1 where it draws none."""
    current = finite_current(current, "the pin's current")
    reference = finite_current(reference, "the reference current")
    if reference <= 0:
        raise SpiceError(f"the reference current is {reference:g} A, so no pin can be counted against it")
    ratio = current / reference
    if ratio < none_fraction:
        return ratio, False, 1
    return ratio, True, math.ceil(ratio)


def pin_figures(subckt, pins, devices, parameters, run, reference, temp_c=HOT_C, vdd=VDD):
    """Each input's current in every state, its worst state, and its fanout_load against `reference` (A)."""
    found = {}
    for pin in dict.fromkeys(state.pin for state in pins):
        rows = []
        for state in (state for state in pins if state.pin == pin):
            rows.append({"levels": state.levels,
                         "nets": {net: run.nets[(state.instance, net)] for net in state.nets},
                         "ngspice_a": run.pins[state.instance],
                         "hand_a": pin_hand_current(subckt, state, devices[pin], parameters[pin], run.nets, temp_c,
                                                    vdd)})
        worst = worst_state(rows)
        ratio, draws, load = fanout_load(worst["ngspice_a"], reference)
        found[pin] = {"current_a": worst["ngspice_a"], "hand_a": worst["hand_a"], "levels": worst["levels"],
                      "ratio": ratio, "draws": draws, "fanout_load": load, "states": rows}
    return found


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
                 corners=CORNERS, vdd=VDD, load=None, load_netlist=None, load_hold=None, functions=None, source=None):
    """`load` names another cell's DT input as (CELL, PIN). `functions` gives a cell's output function in place of
    its source, and `source` the driver's Hdl21 source in place of cells/CELL/CELL.py."""
    functions = functions or {}
    outputs = ({output_pin: functions[cell_name]} if cell_name in functions
               else source_functions(cell_name, source))
    function = next((text for name, text in outputs.items() if name.lower() == output_pin.lower()), None)
    if function is None:
        raise SpiceError(f"the source of {cell_name} gives no function for {output_pin}")
    cell, subckt = describe_driver(netlist, cell_name, input_pin, output_pin, hold, function, vdd)
    loaded = load_of(cell, subckt, netlist, load, load_netlist, load_hold)
    devices = dt_devices(loaded)
    drive = low_drive(function, cell, vdd)
    load_function = functions.get(loaded.cell.name) or cell_function(loaded.cell.name, loaded.cell.output)
    probe_output = vdd if output_high(load_function, loaded.cell, 0.0, vdd) else 0.0
    limit = LIMIT * vdd

    # the driver's own inputs, each low in every state of the others; their devices follow the load's in the deck
    inputs, _ = signal_ports(subckt, outputs)
    pin_devices = {pin: junction.devices_reached(subckt, pin) for pin in inputs}
    pins = pin_states(subckt, outputs, pin_devices, loaded, vdd)
    every_device = devices + [device for pin in inputs for device in pin_devices[pin]]

    jobs = {name: (process, [temp_c, HOT_C]) for name, (process, temp_c) in corners.items()}
    workers = max(1, min(len(jobs), os.cpu_count() or 1))
    with ThreadPoolExecutor(workers) as pool:
        futures = {name: pool.submit(run_process, netlist, cell, loaded, every_device, process, cap, temps, drive,
                                     Path(folder) / cell.name / process, pins, subckt)
                   for name, (process, temps) in jobs.items()}
        runs = {name: future.result() for name, future in futures.items()}

    # the current belongs to the driver's own input only when the driver loads itself
    current_key = "input_current" if loaded.own else "load_current"
    result = {"cell": cell.name, "input": cell.input, "output": cell.output, "netlist": str(netlist),
              "input_v": drive, "held": cell.held,
              "load": {"cell": loaded.cell.name, "pin": loaded.cell.input, "netlist": str(loaded.netlist)},
              "vdd": vdd, "gmin": GMIN, "cap": cap, "limit_pct": LIMIT * 100,
              "reference": {"cell": loaded.cell.name, "pin": loaded.cell.input, "temperature": HOT_C,
                            "none_fraction": NONE_FRACTION},
              "corners": {}}
    for name, run in runs.items():
        count = max_fanout(run.levels, limit, cap)
        load_parameters = run.parameters[:len(devices)]
        currents = []
        for temp_c, measured in run.currents.items():
            hand, _ = hand_current(loaded.cell, devices, load_parameters, temp_c, vdd, probe_output)
            currents.append({"temperature": temp_c, "ngspice_a": measured, "hand_a": hand})
        parameters, start = {}, len(devices)
        for pin in inputs:
            parameters[pin] = run.parameters[start:start + len(pin_devices[pin])]
            start += len(pin_devices[pin])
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
            "reference_a": run.currents[HOT_C],
            "pins": pin_figures(subckt, pins, pin_devices, parameters, run, run.currents[HOT_C], HOT_C, vdd),
        }
    return result


def report(result):
    load = result["load"]
    key = "input_current" if "input_current" in next(iter(result["corners"].values())) else "load_current"
    held = "".join(f", {port} at {volts:g} V" for port, volts in result.get("held", {}).items())
    lines = [f"{result['cell']}/{result['output']} loaded with {load['cell']} {load['pin']}, "
             f"{result['input']} held at {result['input_v']:g} V{held}"]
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
        for pin, figures in corner.get("pins", {}).items():
            for row in figures["states"]:
                others = "".join(f", {port} at {volts:g} V" for port, volts in row["levels"].items())
                line = (f"  {result['cell']} {pin} low{others}, {corner['temperature']} C: "
                        f"{row['ngspice_a'] * 1e9:.5g} nA, hand {row['hand_a'] * 1e9:.5g} nA")
                if row["hand_a"]:
                    line += f" ({(row['ngspice_a'] / row['hand_a'] - 1) * 100:+.2f}%)"
                lines.append(line)
            reference = result["reference"]
            kind = "" if figures["draws"] else f", under {reference['none_fraction']:g} so none"
            lines.append(f"  {result['cell']} {pin}: {figures['ratio']:.4g} of {reference['cell']} {reference['pin']}"
                         f"{kind}, fanout_load = {figures['fanout_load']}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zuni.fanout")
    parser.add_argument("cell")
    parser.add_argument("input", help="the input pin, which is also the load unless --load is given")
    parser.add_argument("output", help="the output pin")
    parser.add_argument("--netlist", type=Path, help="default build/zuni_extracted/CELL.spice")
    parser.add_argument("--source", type=Path, help="the cell's Hdl21 source, default cells/CELL/CELL.py")
    parser.add_argument("--hold", type=holds, action="append", default=[], metavar="NAME=VOLTS",
                        help="another input, held at this level in the driver and in every load of its own; one "
                             "left out is held at the one level that lets the input switch the output")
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
                              load=args.load, load_netlist=load_netlist, load_hold=dict(args.load_hold),
                              source=args.source)
    except (SpiceError, OSError) as error:
        print(f"fanout: {error}", file=sys.stderr)
        return 1
    out.write_text(json.dumps(result, indent=2) + "\n")
    print(report(result))
    print(f"written {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
