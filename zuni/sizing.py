"""Sizing sweeps of a cell on its extracted layout variants or on a schematic netlist, with the picks of doc/sizing.rst."""

import dataclasses
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from zuni import cdl, characterise, history, margin, ncb_history, pincap
from zuni.characterise import SLEW_HIGH, SLEW_LOW
from zuni.extracted import junction_capacitance
from zuni.sizing_layout import VariantRefused, exchanged, in_place, number, sites, stick_devices
from zuni.spice import GMIN, Session, SpiceError, model_library, read_values, run_batch

ROOT = Path(__file__).resolve().parents[1]

VDD = 0.4
TT, SS, FF_HOT, TT_HOT = ("tt", 27), ("ss", -40), ("ff", 85), ("tt", 85)
FANOUT = 4
TOOLS = ("ngspice", "magic", "netgen", "signoff")

# at most three ngspice processes at a time, on cores shared with other work
JOBS = 3

# slower edge at most 10% over the faster one; low level with DT loads within 10% of VDD
BALANCE = 1.10
LOW_LIMIT = 0.10 * VDD

# the locked SC rows, and the project's own row for the switch current
WELL_BAND = 0.010
SETTLE_DELAYS = 2
WELL_HIGH_LIMIT = 0.010
SWITCH_PEAK_LIMIT = 20e-9

# the NCB well's recovery: the history row's 5% less the 1% that its control run may stray from the Liberty
RECOVERY_LIMIT = round(history.LIMIT - ncb_history.CONTROL_LIMIT, 6)
RECOVERY_GAPS = (1, 2, 10, 50)

# outputs must start within 10% of their rail and finish within 5%
START_MARGIN = 0.10
END_MARGIN = 0.05

# sky130 schematic estimate of an unshared contacted diffusion, in um
DIFF_EXTENT = 0.29

# signoff extract reads nothing from the limits file, so a variant's configuration holds only what it needs
CONFIG = """kind = "cells"
kit = "sky130"
name = "sizing_{variant}"

[library]
cells = ["{cell}"]
layout = "build/mag/{{cell}}.mag"
schematic = "build/cdl/{{cell}}.cdl"

[spice]
options = "gmin={gmin:g}"
"""


class MeasureError(Exception):
    pass


def corner_name(corner):
    process, temp = corner
    return f"{process}_{'n' if temp < 0 else ''}{abs(temp):03d}C"


@dataclasses.dataclass(frozen=True)
class Timing:
    """When the driver's input ramp starts, how long it takes, when the run stops, and the largest time step."""
    start: float
    ramp: float
    stop: float
    step: float


def scaled(delay):
    """The SC benches' window from an expected delay: a ramp of 0.2 of it, 20 of it to settle, 1/200 a step."""
    return Timing(0.2 * delay, 0.2 * delay, 20.4 * delay, delay / 200)


@dataclasses.dataclass(frozen=True)
class Well:
    """An SC well and the net that gates its switch (a port or an inner net)."""
    net: str
    input: str


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    output: str
    inverting: bool = True
    side_level: float = 0.0
    wells: tuple = ()


@dataclasses.dataclass(frozen=True)
class Parameter:
    """Fields of one stick device, and the source constants that give them (none: the device's call is edited)."""
    name: str
    device: str
    fields: tuple
    constants: tuple = ()

    def parts(self, value):
        return tuple(value) if len(self.fields) > 1 else (value,)


def tag(value):
    if isinstance(value, tuple):
        return "x".join(tag(part) for part in value)
    if isinstance(value, int):
        return str(value)
    return f"{round(value * 100):03d}"


@dataclasses.dataclass(frozen=True)
class Size:
    values: tuple

    @classmethod
    def of(cls, **values):
        return cls(tuple(values.items()))

    def __getitem__(self, name):
        return dict(self.values)[name]

    def replace(self, **changes):
        unknown = set(changes) - {name for name, _ in self.values}
        if unknown:
            raise ValueError(f"no parameter {', '.join(sorted(unknown))}")
        return Size(tuple((name, changes.get(name, value)) for name, value in self.values))

    @property
    def name(self):
        return "_".join(f"{name}-{tag(value)}" for name, value in self.values)


@dataclasses.dataclass(eq=False)
class Layout:
    """A drawn cell (stick and Hdl21 source texts, and how its stick file takes new sizes) or a schematic netlist."""
    name: str
    stick: str = None
    source: str = None
    arrange: object = in_place
    schematic: object = None

    @classmethod
    def drawn(cls, path, name=None, arrange=in_place):
        """A cell folder, or one stick file, with the Hdl21 source of the same name beside it."""
        stick = Path(path) / f"{Path(path).name}.stick" if Path(path).is_dir() else Path(path)
        return cls(name or stick.stem, stick.read_text(), stick.with_suffix(".py").read_text(), arrange)

    def exchanged(self, name, names):
        """The same drawing and source with nets renamed, such as a NOR's other stack order."""
        generator = f"zuni.sizing from layout {self.name}"
        return Layout(name, exchanged(self.stick, names, generator), exchanged(self.source, names, generator),
                      self.arrange)


# sources of a variant

def source_devices(py_text, cell):
    """Device sizes and nets of an Hdl21 source, as the plain CDL writer reads them."""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / f"{cell}.py"
        path.write_text(py_text)
        try:
            found = cdl.plain_cell(path)
        except cdl.NetlistError as error:
            raise ValueError(f"the cell source does not read: {error}") from None
    return {device.name: device for device in found.devices}


def check_agreement(stick_text, py_text, cell):
    """Every device of the stick file in the source, and the other way round, at the same size."""
    drawn, source = stick_devices(stick_text), source_devices(py_text, cell)
    for name in sorted(set(drawn) | set(source)):
        if name not in source:
            raise ValueError(f"the cell source has no {drawn[name]['model']} {name}")
        if name not in drawn:
            raise ValueError(f"the stick file has no device {name}")
        device, sizes = drawn[name], source[name].sizes
        if not source[name].model.endswith(device["model"]):
            raise ValueError(f"stick file and source disagree on the model of {name}")
        try:
            fingers, width, length = int(sizes["nf"]), float(sizes["w"]), float(sizes["l"])
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"the cell source gives {name} no readable w, l and nf") from None
        if (fingers != device["nf"] or abs(width / fingers - device["w"]) > 1e-9
                or abs(length - device["l"]) > 1e-9):
            raise ValueError(f"stick file and source disagree on {name}: {device['nf']} x {device['w']:g}/"
                             f"{device['l']:g} against {fingers} x {width / fingers:g}/{length:g}")


def set_constant(py_text, name, value):
    pattern = rf"^{name} = [^\n]*$"
    if len(re.findall(pattern, py_text, re.M)) != 1:
        raise ValueError(f"{name} must be set exactly once in the cell source")
    return re.sub(pattern, f"{name} = {number(value)}", py_text, flags=re.M)


def set_call(py_text, device, width, length):
    pattern = rf"^(\s*{device} = \w+\()w=[^,]+, l=[^,]+(, nf=1\))"
    edited, count = re.subn(pattern, rf"\g<1>w={number(width)}, l={number(length)}\g<2>", py_text, flags=re.M)
    if count != 1:
        raise ValueError(f"the cell source has no one-finger call of {device} to resize")
    return edited


def drawn_size(layout, parameters):
    check_agreement(layout.stick, layout.source, cell_name(layout.stick))
    devices = stick_devices(layout.stick)
    values = []
    for parameter in parameters:
        if parameter.device not in devices:
            raise ValueError(f"the stick file has no device {parameter.device}")
        parts = tuple(devices[parameter.device][field] for field in parameter.fields)
        values.append((parameter.name, parts if len(parts) > 1 else parts[0]))
    return Size(tuple(values))


def cell_name(stick_text):
    found = re.search(r"^cell\s+(\S+)", stick_text, re.M)
    if not found:
        raise ValueError("the stick file has no cell line")
    return found[1]


def variant_sources(layout, parameters, size):
    """The stick file, Hdl21 source and arrangement note of one variant, edited from the drawn ones."""
    drawn = drawn_size(layout, parameters)
    targets = stick_devices(layout.stick)
    source = layout.source
    for parameter in parameters:
        parts, drawn_parts = parameter.parts(size[parameter.name]), parameter.parts(drawn[parameter.name])
        targets[parameter.device] = dict(targets[parameter.device], **dict(zip(parameter.fields, parts)))
        if parts == drawn_parts:
            continue
        if parameter.constants:
            for name, part in zip(parameter.constants, parts):
                source = set_constant(source, name, part)
        else:
            values = dict(zip(parameter.fields, parts))
            source = set_call(source, parameter.device, values["w"], values["l"])
    stick, note = layout.arrange(layout.stick, targets)
    check_agreement(stick, source, cell_name(layout.stick))
    if drawn_size(Layout(layout.name, stick, source), parameters) != size:
        raise ValueError(f"the edited variant does not read back as {size.name}")
    return stick, source, note


# extracted netlists

def transistors(netlist_text):
    """Kit transistors of an extracted subcircuit as (model, drain, gate, source, body, w, l)."""
    found = []
    for line in netlist_text.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or not words[5].startswith("sky130_fd_pr__"):
            continue
        sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        try:
            found.append((words[5][len("sky130_fd_pr__"):], *(net.lower() for net in words[1:5]),
                          float(sizes["w"]), float(sizes["l"])))
        except (KeyError, ValueError):
            raise ValueError(f"transistor without a readable w and l: {line}") from None
    return found


def check_devices(netlist_text, py_text, cell, islands):
    """Each extracted transistor on the nets of a source device, in that device's finger count and size."""
    source = source_devices(py_text, cell)
    groups = {name: [] for name in source}

    def key(model, drain, gate, source_net, body):
        return model, gate.lower(), frozenset((drain.lower(), source_net.lower())), body.lower()

    owners = {}
    for name, device in source.items():
        pins = device.pins
        owners.setdefault(key(device.model.split("__")[-1], pins["d"], pins["g"], pins["s"], pins["b"]), []).append(name)
    for model, drain, gate, source_net, body, width, length in transistors(netlist_text):
        names = owners.get(key(model, drain, gate, source_net, body))
        if not names:
            raise ValueError(f"unexpected transistor {model} d={drain} g={gate} s={source_net} b={body}")
        groups[names[0]].append((width, length))
    for names in owners.values():
        expected = []
        for name in names:
            sizes = source[name].sizes
            fingers = int(sizes["nf"])
            expected += [(float(sizes["w"]) / fingers, float(sizes["l"]))] * fingers
        got = groups[names[0]]
        if len(got) != len(expected) or any(abs(w - ew) > 1e-6 or abs(l - el) > 1e-6
                                            for (w, l), (ew, el) in zip(sorted(got), sorted(expected))):
            raise ValueError(f"extracted {'+'.join(names)} is {got}, expected {len(expected)} x "
                             f"{expected[0][0]:g}/{expected[0][1]:g}" if expected else f"extracted {names} is {got}")
    for net in islands:
        if not re.search(rf"^Cisland_{net} ", netlist_text, re.M):
            raise ValueError(f"the extracted netlist has no Cisland_{net}, so zuni.extracted has not run on it")


def wiring_capacitance(netlist_text, net):
    """Magic's capacitance from net to every other net, in F."""
    total = 0.0
    for line in netlist_text.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].startswith("Cw") and net in fields[1:3]:
            total += float(fields[3])
    return total


def generator_refusal(log):
    for line in log.splitlines():
        if re.match(r"error: \S+:\d+:\d+: ", line):
            return line[len("error: "):]
    return None


def build_variant(folder, cell, stick, source):
    """Draw, netlist and extract one variant in its own folder, by the steps of make extract."""
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "signoff").mkdir(parents=True)
    (folder / "build" / "cdl").mkdir(parents=True)
    (folder / f"{cell}.stick").write_text(stick)
    (folder / f"{cell}.py").write_text(source)
    (folder / "signoff" / f"{cell}.toml").write_text(CONFIG.format(variant=folder.name, cell=cell, gmin=GMIN))

    # signoff extract writes build/extracted under the folder it runs in
    python = sys.executable
    local = folder.relative_to(ROOT)
    steps = [
        ("generate", [python, "-m", "zuni.generate", "--build", str(local / "build"), str(local / f"{cell}.stick")],
         ROOT),
        ("cdl", [python, "-m", "zuni.cdl", str(local / f"{cell}.py"), "-o", str(local / "build" / "cdl" / f"{cell}.cdl")],
         ROOT),
        ("extract", ["signoff", "extract", f"signoff/{cell}.toml", cell], folder),
        ("islands", [python, "-m", "zuni.extracted", "--build", str(local / "build"), cell], ROOT),
    ]
    for step, command, cwd in steps:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=600)
        log = folder / f"{step}.log"
        log.write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
        if done.returncode != 0:
            refused = generator_refusal(done.stderr) if step == "generate" else None
            if refused:
                raise VariantRefused(refused)
            raise RuntimeError(f"{folder.name}: {step} failed with rc {done.returncode}, see {log}")
    netlist = folder / "build" / "zuni_extracted" / f"{cell}.spice"
    islands = re.findall(r"^island\s+(\S+)", stick, re.M)
    check_devices(netlist.read_text(), source, cell, islands)
    return netlist


# schematic netlists

def schematic_device(name, model, drain, gate, source, body, width, length=0.15):
    """One finger with the schematic estimate of its diffusion, without which the junction currents are not physical."""
    diffusion = (f"ad={width * DIFF_EXTENT:.4f} as={width * DIFF_EXTENT:.4f} "
                 f"pd={2 * (width + DIFF_EXTENT):.4f} ps={2 * (width + DIFF_EXTENT):.4f}")
    return f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} w={width:.3f} l={length:.3f} {diffusion}"


def island_capacitance(area, perimeter, process):
    """The island's junction to the substrate at the middle of its swing, with the corner's multipliers."""
    return junction_capacitance(area, perimeter, 0.2, process)


# decks

def deck_cell(netlist_text, cell):
    """The subcircuit with a 0 V source on the ground side of each SC switch, and its port order."""
    lines = netlist_text.splitlines()
    heads = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [k for k, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1:
        raise ValueError("the netlist must hold exactly one subcircuit")
    fields = lines[heads[0]].split()
    ports = [*cell.inputs, cell.output, "VPWR", "VGND"]
    if len(fields) < 2 or fields[1] != cell.name or sorted(fields[2:]) != sorted(ports):
        raise ValueError(f"expected {cell.name} with ports {' '.join(sorted(ports))}, got {' '.join(fields[1:])}")

    # the sense source's current is the switch current, positive as the switch empties its well
    senses = []
    for well in cell.wells:
        net, count = well.net.lower(), 0
        for k in range(heads[0] + 1, ends[0]):
            words = lines[k].split()
            if len(words) < 6 or words[5] != "sky130_fd_pr__nfet_01v8_lvt":
                continue
            if {words[1].lower(), words[3].lower()} == {net, "vgnd"}:
                words[1 if words[1].lower() == "vgnd" else 3] = f"sense_{net}"
                lines[k] = " ".join(words)
                count += 1
        if not count:
            raise ValueError(f"the netlist has no switch between {well.net} and VGND")
        senses.append(f"Vsense_{net} sense_{net} VGND 0")
    lines[ends[0]:ends[0]] = senses
    return "\n".join(lines[heads[0]:ends[0] + len(senses) + 1]), fields[2:]


def instance(cell, name, ports, nodes):
    return f"X{name} {' '.join(nodes[port] for port in ports)} {cell.name}"


def stage_nodes(cell, pin):
    """Node of each port of the cell under test in the FO4 and DT-load benches."""
    return {**{name: "SIDE" for name in cell.inputs}, pin: pin, cell.output: cell.output,
            "VPWR": "VPWR", "VGND": "VGND"}


def probe(cell, pin, net):
    nodes = stage_nodes(cell, pin)
    return f"v({nodes[net]})".lower() if net in nodes else f"v(xdut.{net})".lower()


def vectors(cell, pin):
    names = ["v(in)", probe(cell, pin, pin), probe(cell, pin, cell.output)]
    for well in cell.wells:
        names += [probe(cell, pin, well.net), f"i(v.xdut.vsense_{well.net})".lower(), probe(cell, pin, well.input)]
    return list(dict.fromkeys(names))


def edge_deck(cell, cell_text, ports, corner, timing, pin, input_rises):
    """A copy of the cell drives the one under test on pin, which drives four copies on the same pin; one edge
    from the DC point, with every other input held at its non-controlling level."""
    driver_rises = input_rises != cell.inverting
    first, last = (0.0, VDD) if driver_rises else (VDD, 0.0)
    nodes = stage_nodes(cell, pin)
    lines = [f"* {cell.name} FO{FANOUT}, {pin} {'rising' if input_rises else 'falling'} at {corner_name(corner)}",
             f'.lib "{model_library()}" {corner[0]}', f".option gmin={GMIN:g} itl1={margin.DC_ITERATIONS}",
             f".temp {corner[1]}", "", cell_text, "", f"Vdd VPWR 0 {VDD:g}", "Vss VGND 0 0",
             f"Vin IN 0 PWL(0 {first:g} {timing.start:.6g} {first:g} {timing.start + timing.ramp:.6g} {last:g})"]
    if len(cell.inputs) > 1:
        lines.append(f"Vside SIDE 0 {cell.side_level * VDD:g}")
    lines += [instance(cell, "drv", ports, {**nodes, pin: "IN", cell.output: pin}),
              instance(cell, "dut", ports, nodes)]
    lines += [instance(cell, f"load{k}", ports, {**nodes, pin: cell.output, cell.output: f"L{k}"})
              for k in range(1, FANOUT + 1)]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", margin.TRANSIENT_OP,
              f"tran {timing.step / 2:.6g} {timing.stop:.6g} 0 {timing.step:.6g}",
              f"wrdata wave.txt {' '.join(vectors(cell, pin))}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def low_deck(cell, cell_text, ports, corner, pin, loads=FANOUT):
    """The output held low by pin, driving the DT inputs of `loads` copies of the cell; a DC operating point."""
    nodes = stage_nodes(cell, pin)
    lines = [f"* {cell.name} low level driving {loads} copies on {pin} at {corner_name(corner)}",
             f'.lib "{model_library()}" {corner[0]}', f".option gmin={GMIN:g} itl1={margin.DC_ITERATIONS}",
             f".temp {corner[1]}", "",
             cell_text, "", f"Vdd VPWR 0 {VDD:g}", "Vss VGND 0 0",
             f"Vin {pin} 0 {VDD if cell.inverting else 0:g}"]
    if len(cell.inputs) > 1:
        lines.append(f"Vside SIDE 0 {cell.side_level * VDD:g}")
    lines.append(instance(cell, "dut", ports, nodes))
    lines += [instance(cell, f"load{k}", ports, {**nodes, pin: cell.output, cell.output: f"L{k}"})
              for k in range(1, loads + 1)]
    lines += ["", ".control", "op", f"print v({cell.output})", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitor_lines(netlist_text, well):
    """The capacitor's extracted fingers with the gate on `in` and everything else on ground."""
    lines = []
    for line in netlist_text.splitlines():
        words = line.split()
        if (len(words) > 5 and words[5] == "sky130_fd_pr__nfet_01v8"
                and words[1].lower() == words[3].lower() == well.lower()):
            lines.append(" ".join([words[0], "0", "in", "0", "0"] + words[5:]))
    if not lines:
        raise ValueError(f"the extracted netlist has no capacitor on {well}")
    return lines


# waveforms and figures

def read_waves(path, names):
    try:
        time_points, values = margin.read_waveforms(path, names)
    except margin.MarginError as error:
        raise MeasureError(str(error)) from None
    return {"time": time_points, **values}


def crossing(time_points, values, level, rising, after=None):
    found = margin.crossing(time_points, values, level, rising, after)
    if found is None:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V")
    return found


def transition_time(time_points, values, rises):
    """20% to 80% of VDD in the edge's direction, the Liberty's slew thresholds."""
    levels = (SLEW_LOW * VDD, SLEW_HIGH * VDD) if rises else (SLEW_HIGH * VDD, SLEW_LOW * VDD)
    first = crossing(time_points, values, levels[0], rises)
    return crossing(time_points, values, levels[1], rises, first) - first


def settle_time(time_points, well, start, band=WELL_BAND):
    """Time after start from which the well stays within band of ground, or None if it ends outside."""
    try:
        settled = margin.settle_time(time_points, well, band, start)
    except margin.MarginError as error:
        raise MeasureError(str(error)) from None
    return None if settled is None else settled - start


def edge_figures(cell, pin, waves, input_rises):
    """Delay of one edge and the figures of each well; an output that never reaches its rail fails."""
    time_points = waves["time"]
    output = waves[probe(cell, pin, cell.output)]
    output_rises = input_rises != cell.inverting
    start, end = (0.0, VDD) if output_rises else (VDD, 0.0)
    if abs(output[0] - start) > START_MARGIN * VDD:
        raise MeasureError(f"{cell.output} starts at {output[0]:.4g} V")
    if abs(output[-1] - end) > END_MARGIN * VDD:
        raise MeasureError(f"{cell.output} did not settle (ends at {output[-1]:.4g} V)")
    input_at = crossing(time_points, waves[probe(cell, pin, pin)], VDD / 2, input_rises)
    figures = {"delay": crossing(time_points, output, VDD / 2, output_rises, input_at) - input_at, "wells": {},
               "input_slew": transition_time(time_points, waves[probe(cell, pin, pin)], input_rises),
               "output_slew": transition_time(time_points, output, output_rises), "transient_op": False}
    stop = time_points[-1]
    for well in cell.wells:
        values, current = waves[probe(cell, pin, well.net)], waves[f"i(v.xdut.vsense_{well.net})".lower()]
        gate = waves[probe(cell, pin, well.input)]
        found = {"start": float(values[0]), "end": float(values[-1]), "rises": False}
        if gate[0] < VDD / 2 < gate[-1]:
            edge = crossing(time_points, gate, VDD / 2, True)
            found.update(rises=True, reset=settle_time(time_points, values, edge),
                         high=margin.highest(time_points, values, stop - (stop - edge) / 2, stop),
                         peak=float(current.max()))
        elif gate[0] > VDD / 2 > gate[-1]:
            edge = crossing(time_points, gate, VDD / 2, False)
            found.update(kick=margin.lowest(time_points, values, edge)[0], reverse_peak=float(-current.min()))
        figures["wells"][well.net] = found
    return figures


# picks

def balanced(rise, fall, limit=BALANCE):
    """Slower edge within limit of the faster one, whichever it is."""
    return max(rise, fall) <= limit * min(rise, fall)


def pick_balanced(rows, prefer, require=()):
    """The first row in prefer's order that balances and meets every requirement, else the closest to balance."""
    passing = [row for row in rows if balanced(row.rise(), row.fall()) and all(check(row) for check in require)]
    if passing:
        return min(passing, key=prefer), "balanced within 10%"
    if rows:
        return min(rows, key=lambda row: (row.imbalance(), prefer(row))), "NOT balanced within 10%, closest variant"
    return None, None


def pick_least_delay(rows, tie):
    """Least FO4 mean delay; a tie goes to the least tie(row)."""
    return min(rows, key=lambda row: (row.mean(), tie(row))) if rows else None


def reset_passes(result):
    """Well within band within two delays of its edge, held there, and the switch under its current row."""
    return (result["reset"] is not None and result["reset"] <= SETTLE_DELAYS * result["delay"]
            and result["level"] <= WELL_HIGH_LIMIT and result["peak"] <= SWITCH_PEAK_LIMIT)


def pick_reset(rows, prefer, corners):
    passing = [row for row in rows if all(reset_passes(result) for result in row.resets(corners).values())]
    return min(passing, key=prefer) if passing else None


# the NCB well's recovery

@dataclasses.dataclass
class Recovery:
    """Worst excess of the top input's rise arc over its control run across the gaps, by corner, of one variant."""
    layout: str
    size: Size
    sites: int
    worst: dict

    def __getitem__(self, name):
        return self.size[name]


def history_point(rise, fall, load):
    """The history bench's point from the FO4 runs through the top input: the input's slew and the output's
    transition on the edge that raises the output, the loads' pin capacitance, and the output's fall delay as
    the unit of the gaps."""
    return history.Point(rise["input_slew"], load, rise["delay"], rise["output_slew"], fall["delay"])


def worst_excess(rows, control):
    """The largest fraction by which a rise after a gap is slower than the control run."""
    delays = [row["delay"] for row in rows]
    if not delays:
        raise MeasureError("no gap was run")
    if not all(math.isfinite(delay) and delay > 0 for delay in delays + [control["delay"]]):
        raise MeasureError("a history run gave no positive rise delay")
    return max(delay / control["delay"] - 1 for delay in delays)


def recovery_passes(result, corners=(TT, SS), limit=RECOVERY_LIMIT):
    missing = [corner_name(corner) for corner in corners if corner not in result.worst]
    if missing:
        raise MeasureError(f"{result.size.name} has no recovery figure at {', '.join(missing)}")
    return all(result.worst[corner] <= limit for corner in corners)


def pick_recovery(results, prefer, corners=(TT, SS)):
    """The first variant in prefer's order whose well recovers within the limit at every corner, else None."""
    passing = [result for result in results if recovery_passes(result, corners)]
    return min(passing, key=prefer) if passing else None


def largest_fanout(path, cell, output):
    """The largest max_fanout over the Liberty corners in a result file of zuni.fanout."""
    try:
        found = json.loads(Path(path).read_text())
        corners = found["corners"].values()
        counts = [corner["max_fanout"] for corner in corners]
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise ValueError(f"{path} holds no fan-out result ({error})") from None
    if found.get("cell") != cell or found.get("output") != output:
        raise ValueError(f"{path} is the fan-out of {found.get('cell')}/{found.get('output')}, not {cell}/{output}")
    if not counts or not all(isinstance(count, int) and not isinstance(count, bool) and count > 0
                             for count in counts):
        raise ValueError(f"{path} gives no positive max_fanout at every corner")
    return max(counts)


# figures file

CORNER_KEY = re.compile(r"^([a-z]{2})_(n?)(\d{3})C$")
DELAY_KEY = re.compile(r"^(rise|fall)_(\w+)$")


def corner_of(name):
    found = CORNER_KEY.match(name)
    if not found:
        raise ValueError(f"{name} is no corner name")
    return found[1], -int(found[3]) if found[2] else int(found[3])


def size_words(size):
    return [f"{name}={'/'.join(f'{part:g}' for part in value) if isinstance(value, tuple) else f'{value:g}'}"
            for name, value in size.values]


def size_value(text):
    parts = [int(part) if re.fullmatch(r"\d+", part) else float(part) for part in text.split("/")]
    return tuple(parts) if len(parts) > 1 else parts[0]


def read_figures(path):
    """Recovery and balance records of a figures file, as a study wrote them."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: {error}") from None
    if not lines or not lines[0].startswith("# generated by "):
        raise ValueError(f"{path} does not name its generator on its first line")
    found = {"recovery": [], "balance": []}
    for number_, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] not in found or len(words) < 3:
                raise ValueError("no recovery or balance record")
            record = {"layout": words[1], "size": [], "sites": None, "corners": {}, "delays": {}}
            for word in words[2:]:
                key, value = word.split("=")
                if key == "sites":
                    record["sites"] = int(value)
                elif CORNER_KEY.match(key):
                    record["corners"][corner_of(key)] = float(value)
                elif DELAY_KEY.match(key):
                    edge, pin = DELAY_KEY.match(key).groups()
                    record["delays"][(pin, edge == "rise")] = float(value)
                else:
                    record["size"].append((key, size_value(value)))
            if not record["size"] or not (record["corners"] if words[0] == "recovery" else record["delays"]):
                raise ValueError("a size or a figure is missing")
        except ValueError as error:
            raise ValueError(f"{path}:{number_}: {error}: {line}") from None
        found[words[0]].append(record)
    return found


def recovery_results(records):
    return [Recovery(record["layout"], Size(tuple(record["size"])), record["sites"], record["corners"])
            for record in records]


def balance_rows(cell, records, over):
    """Rows of TT FO4 delays, keyed as a study keys them, from balance records."""
    rows = []
    for record in records:
        row = Row(cell, record["layout"], Size(tuple(record["size"])), record["sites"], over=over)
        for (pin, output_rises), delay in record["delays"].items():
            row.edges[(TT, pin, output_rises != cell.inverting)] = {"delay": delay}
        rows.append(row)
    return rows


@dataclasses.dataclass
class Row:
    """Figures of one variant: edges keyed by (corner, pin, input rises), DC low levels by (corner, pin)."""
    cell: Cell
    layout: str
    size: Size
    sites: int = None
    edges: dict = dataclasses.field(default_factory=dict)
    lows: dict = dataclasses.field(default_factory=dict)
    over: str = "worst"
    note: str = None
    capacitance: float = None

    def __getitem__(self, name):
        return self.size[name]

    def delay(self, pin, output_rises, corner=TT):
        return self.edges[(corner, pin, output_rises != self.cell.inverting)]["delay"]

    def reduce(self, values):
        values = list(values)
        return max(values) if self.over == "worst" else sum(values) / len(values)

    def rise(self, corner=TT):
        return self.reduce(self.delay(pin, True, corner) for pin in self.cell.inputs)

    def fall(self, corner=TT):
        return self.reduce(self.delay(pin, False, corner) for pin in self.cell.inputs)

    def mean(self, corner=TT):
        return (self.rise(corner) + self.fall(corner)) / 2

    def imbalance(self):
        return max(self.rise(), self.fall()) / min(self.rise(), self.fall())

    def low(self, corner):
        return max(self.lows[(corner, pin)] for pin in self.cell.inputs)

    def kick(self, well, corner=TT):
        found = [run["wells"][well]["kick"] for (at, _, _), run in self.edges.items()
                 if at == corner and "kick" in run["wells"][well]]
        if not found:
            raise MeasureError(f"no run kicks {well} at {corner_name(corner)}")
        return min(found)

    def resets(self, corners):
        """Reset, delay, level and switch peak of each well at each corner and input, from the two edges.

        The level while the well's input is high is the higher of the late window after the reset and the DC
        point of the other edge, where that input has been high for ever.
        """
        results = {}
        for corner in corners:
            for pin in self.cell.inputs:
                runs = [self.edges.get((corner, pin, rises)) for rises in (True, False)]
                if None in runs:
                    raise MeasureError(f"no {pin} runs of both edges at {corner_name(corner)}")
                for well in self.cell.wells:
                    rising = [run for run in runs if run["wells"][well.net]["rises"]]
                    if len(rising) != 1:
                        raise MeasureError(f"{well.input} does not rise in exactly one run of {pin} at "
                                           f"{corner_name(corner)}")
                    held = runs[1] if rising[0] is runs[0] else runs[0]
                    figures = rising[0]["wells"][well.net]
                    results[(corner, pin, well.net)] = {
                        "delay": rising[0]["delay"], "reset": figures["reset"], "start": figures["start"],
                        "end": figures["end"], "level": max(figures["high"], held["wells"][well.net]["start"]),
                        "peak": figures["peak"]}
        return results

    def worst_reset(self, corners=(TT, SS)):
        ratios = [reset_ratio(result) for result in self.resets(corners).values()]
        if not ratios:
            raise MeasureError("no reset results")
        return max(ratios)


def reset_ratio(result):
    return result["reset"] / (SETTLE_DELAYS * result["delay"]) if result["reset"] is not None else float("inf")


# printing

def table(heads, lines):
    widths = [max([len(head)] + [len(line[k]) for line in lines]) for k, head in enumerate(heads)]
    print(" ".join(head.rjust(width) for head, width in zip(heads, widths)))
    for line in lines:
        print(" ".join(text.rjust(width) for text, width in zip(line, widths)))


def shown_value(value):
    if isinstance(value, tuple):
        return "/".join(shown_value(part) for part in value)
    return f"{value:g}"


def size_columns(size, count):
    return [shown_value(value) for _, value in size.values] + [str(count or "")]


def time_text(seconds, corner):
    return f"{seconds * 1e9:.2f} ns" if corner[1] > 0 else f"{seconds * 1e6:.2f} us"


# running

class Study:
    """The variants of one cell, each built once and each run made once, with at most JOBS ngspice processes."""

    def __init__(self, cell, layouts, parameters, timing, run_root, over="worst"):
        self.cell, self.layouts, self.parameters, self.timing = cell, list(layouts), list(parameters), timing
        self.run_root, self.over = Path(run_root), over
        self.variants, self.refused, self.figures = {}, {}, {}
        self.pool = ThreadPoolExecutor(max_workers=JOBS)
        self.runs, self.problems, self.started = 0, [], time.monotonic()
        self.records = []
        self.run_root.mkdir(parents=True, exist_ok=True)
        print(shlex.join([os.path.relpath(sys.executable, ROOT), *sys.argv]))
        print(f"{cell.name} sizing, VDD {VDD:g} V, FO{FANOUT}, gmin {GMIN:g} S, "
              f"layouts {', '.join(layout.name for layout in self.layouts)}")

    def drawn(self, layout):
        return drawn_size(layout, self.parameters)

    def folder(self, layout, size):
        return self.run_root / layout.name / size.name

    def build(self, layout, sizes):
        """Build what is not built yet; returns the sizes that the generator drew."""
        todo = [size for size in dict.fromkeys(sizes)
                if (layout.name, size) not in self.variants and (layout.name, size) not in self.refused]

        def one(size):
            if layout.schematic:
                return size, {"sites": None, "note": None}, None
            try:
                stick, source, note = variant_sources(layout, self.parameters, size)
                netlist = build_variant(self.folder(layout, size), self.cell.name, stick, source)
            except VariantRefused as refusal:
                return size, None, str(refusal)
            return size, {"netlist": netlist, "sites": sites(stick), "note": note}, None

        for size, variant, refusal in self.pool.map(one, todo):
            if refusal:
                self.refused[(layout.name, size)] = refusal
                print(f"  {size.name}: refused by the generator, {refusal}")
            else:
                self.variants[(layout.name, size)] = variant
                if variant["note"]:
                    print(f"  {size.name}: {variant['note']}")
        return [size for size in sizes if (layout.name, size) in self.variants]

    def cell_text(self, layout, size, process):
        if layout.schematic:
            return layout.schematic(size, process)
        return self.variants[(layout.name, size)]["netlist"].read_text()

    def run(self, jobs):
        """jobs are (layout, size, kind, corner, pin, detail); kind is edge (detail: the input rises), low (detail:
        the number of loads), capacitor, pincap (of pin, the other inputs low) or history (detail: the point)."""
        todo = [job for job in dict.fromkeys(jobs) if job not in self.figures]

        def one(job):
            layout, size, kind, corner, pin, rises = job
            if kind == "history":
                return job, self.history(layout, size, corner, rises)
            if kind == "pincap":
                netlist = self.variants[(layout.name, size)]["netlist"]
                found = pincap.measure(netlist, self.cell.name, pin,
                                       hold={name: 0.0 for name in self.cell.inputs if name != pin})
                return job, (found.rise + found.fall) / 2
            text, ports = deck_cell(self.cell_text(layout, size, corner[0]), self.cell)
            label = f"{kind}_{corner_name(corner)}_{pin}"
            if kind == "edge":
                label += "_rise" if rises else "_fall"
            elif kind == "low" and rises != FANOUT:
                label += f"_{rises}"
            folder = self.folder(layout, size) / label
            if folder.exists():
                shutil.rmtree(folder)
            if kind == "edge":
                run_batch(edge_deck(self.cell, text, ports, corner, self.timing[corner], pin, rises), folder)
                figures = edge_figures(self.cell, pin, read_waves(folder / "wave.txt", vectors(self.cell, pin)), rises)
                figures["transient_op"] = "Transient op started" in (folder / "deck.log").read_text()
                return job, figures
            if kind == "low":
                found = run_batch(low_deck(self.cell, text, ports, corner, pin, rises), folder)
                return job, read_values(found, [f"v({self.cell.output.lower()})"])[f"v({self.cell.output.lower()})"]
            return job, self.capacitance(layout, size, folder)

        for job, figures in self.pool.map(one, todo):
            self.figures[job] = figures
        self.runs += len(todo)

    def capacitance(self, layout, size, folder):
        """Charge over swing of the first well's capacitor gate from 0 to VDD, its other terminals grounded."""
        well = self.cell.wells[0].net
        lines = capacitor_lines(self.cell_text(layout, size, TT[0]), well)
        deck = pincap.header(f"{self.cell.name} capacitor of {size.name}: charge over swing")
        deck += ["vin in 0 dc 0 pwl(0 0 1 0)"] + lines + [".end"]
        with Session(folder, "\n".join(deck) + "\n") as spice:
            found = characterise.pin_capacitance(spice, pincap.corner(VDD), pincap.RAMP_S)
        return (found["rise"] + found["fall"]) / 2

    def rows(self, layout, sizes, corners=(TT,), lows=(), capacitance=False):
        sizes = self.build(layout, sizes)
        jobs = [(layout, size, "edge", corner, pin, rises) for size in sizes for corner in corners
                for pin in self.cell.inputs for rises in (True, False)]
        jobs += [(layout, size, "low", corner, pin, FANOUT) for size in sizes for corner in lows
                 for pin in self.cell.inputs]
        jobs += [(layout, size, "capacitor", TT, self.cell.inputs[0], None) for size in sizes if capacitance]
        self.run(jobs)
        rows = []
        for size in sizes:
            variant = self.variants[(layout.name, size)]
            row = Row(self.cell, layout.name, size, variant["sites"], over=self.over, note=variant["note"])
            for (at_layout, at_size, kind, corner, pin, rises), figures in self.figures.items():
                if at_layout is layout and at_size == size:
                    if kind == "edge":
                        row.edges[(corner, pin, rises)] = figures
                    elif kind == "low" and rises == FANOUT:
                        row.lows[(corner, pin)] = figures
                    elif kind == "capacitor":
                        row.capacitance = figures
            rows.append(row)
        return rows

    @staticmethod
    def size_columns(row):
        return size_columns(row.size, row.sites)

    @staticmethod
    def heads(rows):
        return [name for name, _ in rows[0].size.values] + ["sites"] if rows else []

    def delay_columns(self, row):
        found = []
        if len(self.cell.inputs) > 1:
            for pin in self.cell.inputs:
                found += [f"{row.delay(pin, True) * 1e9:.1f}", f"{row.delay(pin, False) * 1e9:.1f}"]
        return found + [f"{row.rise() * 1e9:.1f}", f"{row.fall() * 1e9:.1f}"]

    def delay_heads(self):
        found = []
        if len(self.cell.inputs) > 1:
            for pin in self.cell.inputs:
                found += [f"rise {pin} ns", f"fall {pin} ns"]
        label = "" if len(self.cell.inputs) == 1 else f" ({self.over})"
        return found + [f"t_rise{label} ns", f"t_fall{label} ns"]

    def balance(self, layout, sizes, prefer, lows=(), wiring=()):
        """Step 1: FO4 balance at TT, with the DC low levels with DT loads at lows, the first of them held to 10%
        of VDD."""
        print(f"\n{layout.name}: FO{FANOUT} balance at {corner_name(TT)}")
        rows = self.rows(layout, sizes, lows=lows)
        lines = []
        for row in rows:
            text = self.variants[(layout.name, row.size)].get("netlist")
            lines.append(self.size_columns(row) + self.delay_columns(row) + [
                f"{row.rise() / row.fall():.3f}", f"{row.fall() / row.rise():.3f}",
                "yes" if balanced(row.rise(), row.fall()) else "no",
                *(f"{row.low(corner) * 1e3:.4f}" for corner in lows),
                *(f"{wiring_capacitance(text.read_text(), net) * 1e15:.3f}" for net in wiring)])
        table(self.heads(rows) + self.delay_heads() + ["rise/fall", "fall/rise", "bal"]
              + [f"low {corner_name(corner)} mV" for corner in lows] + [f"Cw {net} fF" for net in wiring], lines)
        require = [lambda row: row.low(lows[0]) <= LOW_LIMIT] if lows else []
        chosen, verdict = pick_balanced(rows, prefer, require)
        if chosen is None:
            raise MeasureError(f"no variant of {layout.name} was drawn")
        if verdict.startswith("NOT"):
            self.problems.append(f"no variant of {layout.name} balances")
        print(f"chosen: {chosen.size.name}, {verdict}")
        return chosen

    def least_delay(self, layout, sizes, tie, capacitance=False):
        """Step 3: least FO4 mean delay at TT, and each well's lowest point after its input falls."""
        print(f"\n{layout.name}: FO{FANOUT} mean delay at {corner_name(TT)}")
        rows = self.rows(layout, sizes, capacitance=capacitance)
        wells = [well.net for well in self.cell.wells]
        table(self.heads(rows) + (["C_eff fF"] if capacitance else []) + self.delay_heads() + ["mean ns"]
              + [f"{well} min mV" for well in wells],
              [self.size_columns(row) + ([f"{row.capacitance * 1e15:.3f}"] if capacitance else [])
               + self.delay_columns(row) + [f"{row.mean() * 1e9:.1f}"]
               + [f"{row.kick(well) * 1e3:.1f}" for well in wells] for row in rows])
        chosen = pick_least_delay(rows, tie)
        if chosen is None:
            raise MeasureError(f"no variant of {layout.name} was drawn")
        print(f"chosen: {chosen.size.name}, FO{FANOUT} mean {chosen.mean() * 1e9:.1f} ns")
        return chosen

    def reset(self, layout, sizes, prefer, corners=(TT, SS), reference=()):
        """Step 4: each SC well back within 10 mV of ground within two delays of its input's rise, held there, and
        the switch's peak current under its row, at every corner."""
        print(f"\n{layout.name}: well reset after each stage's input rises from the DC point with it low")
        rows = self.rows(layout, list(sizes) + [size for size in reference if size not in sizes], corners)
        lines = []
        for row in rows:
            for (corner, pin, well), result in row.resets(corners).items():
                lines.append(self.size_columns(row) + [
                    pin, well, corner_name(corner), f"{result['start'] * 1e3:.1f}", time_text(result["delay"], corner),
                    time_text(result["reset"], corner) if result["reset"] is not None else "never",
                    f"{reset_ratio(result):.2f}", f"{result['level'] * 1e3:.3f}", f"{result['peak'] * 1e9:.3f}",
                    f"{result['end'] * 1e3:.3f}", "yes" if reset_passes(result) else "no"])
        table(self.heads(rows) + ["input", "well", "corner", "before mV", "delay", "reset", "ratio", "level mV",
                              "peak nA", "end mV", "pass"], lines)
        if reference:
            print("  the drawn cell's rows are for reference, and it is not a candidate unless swept")
        chosen = pick_reset([row for row in rows if row.size in sizes], prefer, corners)
        if chosen is None:
            self.problems.append(f"no switch of {layout.name} resets its well in time")
            return None
        reverse = max(run["wells"][well.net].get("reverse_peak", 0.0) for run in chosen.edges.values()
                      for well in self.cell.wells)
        print(f"chosen: {chosen.size.name}, worst reset {chosen.worst_reset(corners):.2f} of the allowed time, "
              f"reverse switch peak {reverse * 1e9:.3f} nA")
        return chosen

    def stack(self, layout, size):
        netlist = self.variants[(layout.name, size)]["netlist"]
        try:
            return ncb_history.find_stack(netlist, self.cell.name, self.cell.output)
        except history.HistoryError as error:
            raise MeasureError(str(error)) from None

    def history(self, layout, size, corner, point, gaps=RECOVERY_GAPS):
        """The NCB history sequence and its control run, in one ngspice process."""
        netlist = self.variants[(layout.name, size)]["netlist"].resolve()
        lines = ncb_history.preamble(characterise.Corner(corner_name(corner), corner[0], VDD, corner[1]))
        folder = self.folder(layout, size) / f"history_{corner_name(corner)}"
        if folder.exists():
            shutil.rmtree(folder)
        try:
            return ncb_history.sweep(self.stack(layout, size), netlist, lines, VDD, point, gaps, folder)
        except history.HistoryError as error:
            raise MeasureError(str(error)) from None

    def recovery(self, layout, sizes, prefer, corners=(TT, SS), more=()):
        """NCB step: after a long hold the top input's fall arc within RECOVERY_LIMIT of its control run, after
        every gap, at every corner, at a point taken from the variant's own FO4 runs through the top input. The
        sizes in `more` are run only when none of `sizes` recovers."""
        print(f"\n{layout.name}: NCB well recovery, the worst rise after gaps of "
              f"{', '.join(f'{gap:g}' for gap in RECOVERY_GAPS)} delays over the control run")
        results, lines = self.recoveries(layout, sizes, corners)
        chosen = pick_recovery(results, prefer, corners)
        if chosen is None and more:
            print(f"  no switch of the sweep recovers, so it goes on to {', '.join(size.name for size in more)}")
            found = self.recoveries(layout, more, corners)
            results, lines = results + found[0], lines + found[1]
            chosen = pick_recovery(results, prefer, corners)
        heads = [name for name, _ in results[0].size.values] + ["sites"] if results else []
        table(heads + ["top", "corner", "slew", "load fF", "unit", "well mV", "control"]
              + [f"{gap:g} %" for gap in RECOVERY_GAPS] + ["worst %", "pass"], lines)
        if chosen is None:
            self.problems.append(f"no switch of {layout.name} recovers its well within {RECOVERY_LIMIT:.0%}")
            return None
        print(f"chosen: {chosen.size.name}, worst " + ", ".join(
            f"{100 * chosen.worst[corner]:+.2f}% at {corner_name(corner)}" for corner in corners))
        return chosen

    def recoveries(self, layout, sizes, corners):
        sizes = self.build(layout, sizes)
        tops = {size: self.stack(layout, size).top for size in sizes}
        self.run([(layout, size, "edge", corner, tops[size], rises) for size in sizes for corner in corners
                  for rises in (True, False)] + [(layout, size, "pincap", TT, tops[size], None) for size in sizes])

        # the point: the top input's slew and the output's rise and fall in the FO4 stage, and its four loads
        points = {}
        for size in sizes:
            load = FANOUT * self.figures[(layout, size, "pincap", TT, tops[size], None)]
            for corner in corners:
                rise, fall = (self.figures[(layout, size, "edge", corner, tops[size], rises != self.cell.inverting)]
                              for rises in (True, False))
                points[(size, corner)] = history_point(rise, fall, load)
        self.run([(layout, size, "history", corner, tops[size], points[(size, corner)])
                  for size in sizes for corner in corners])

        results, lines = [], []
        for size in sizes:
            worst, count = {}, self.variants[(layout.name, size)]["sites"]
            for corner in corners:
                point = points[(size, corner)]
                level, rows, control = self.figures[(layout, size, "history", corner, tops[size], point)]
                worst[corner] = worst_excess(rows, control)
                lines.append(size_columns(size, count) + [
                    tops[size], corner_name(corner), time_text(point.slew, corner), f"{point.load * 1e15:.2f}",
                    time_text(point.unit, corner), f"{level * 1e3:.2f}", time_text(control["delay"], corner),
                    *(f"{100 * (row['delay'] / control['delay'] - 1):+.2f}" for row in rows),
                    f"{100 * worst[corner]:+.2f}", "yes" if worst[corner] <= RECOVERY_LIMIT else "no"])
            results.append(Recovery(layout.name, size, count, worst))
            self.records.append(" ".join(["recovery", layout.name, *size_words(size), f"sites={count}",
                                          *(f"{corner_name(corner)}={value:.6f}" for corner, value in worst.items())]))
        return results, lines

    def low_level(self, layout, size, corner, loads):
        """The output's low level with `loads` copies on each input in turn, within LOW_LIMIT."""
        print(f"\n{layout.name}: low level at {corner_name(corner)} with {loads} DT loads on each input, "
              f"{size.name}")
        self.build(layout, [size])
        jobs = [(layout, size, "low", corner, pin, loads) for pin in self.cell.inputs]
        self.run(jobs)
        levels = {job[4]: self.figures[job] for job in jobs}
        table(["input", "low mV", "% of VDD", "pass"],
              [[pin, f"{level * 1e3:.4f}", f"{100 * level / VDD:.4f}", "yes" if level <= LOW_LIMIT else "no"]
               for pin, level in levels.items()])
        if max(levels.values()) > LOW_LIMIT:
            self.problems.append(f"{layout.name} {size.name} holds its low level above {LOW_LIMIT * 1e3:g} mV")
        return max(levels.values())

    def write_figures(self, path, rows=()):
        """The recovery records of this run, and the balance records of rows, for the tests to pick from."""
        lines = [f"# generated by {os.path.relpath(sys.argv[0], ROOT)}"] + self.records
        for row in rows:
            lines.append(" ".join(["balance", row.layout, *size_words(row.size), f"sites={row.sites}",
                                   *(f"{'rise' if rises else 'fall'}_{pin}={row.delay(pin, rises):.6e}"
                                     for pin in self.cell.inputs for rises in (True, False))]))
        Path(path).write_text("\n".join(lines) + "\n")

    def islands(self, layout, size):
        """Step 2: the island report and the capacitors that zuni.extracted added."""
        netlist = self.variants[(layout.name, size)]["netlist"]
        report = netlist.parents[1] / "cells" / self.cell.name / f"{self.cell.name}.islands.json"
        print(f"\n{layout.name}: island report {report.relative_to(ROOT)}")
        print("  " + " ".join(report.read_text().split()))
        for line in netlist.read_text().splitlines():
            if line.startswith("Cisland_"):
                print(f"  {line}")

    def verdict(self, layout, chosen, drawn):
        print(f"\n{layout.name}: recommended {chosen.size.name} ({self.folder(layout, chosen.size).relative_to(ROOT)})")
        print("  the drawn cell holds" if chosen.size == drawn else f"  the drawn cell is {drawn.name}")

    def finish(self):
        self.pool.shutdown()
        transient = sorted({corner_name(corner) for (_, _, kind, corner, _, _), figures in self.figures.items()
                            if kind == "edge" and figures["transient_op"]})
        if transient:
            print(f"\nNewton found no DC point at {', '.join(transient)}, so those runs start from ngspice's "
                  f"transient op ({margin.TRANSIENT_OP})")
        print(f"\n{len(self.variants) + len(self.refused)} variants ({len(self.refused)} refused), {self.runs} ngspice "
              f"runs, {JOBS} at a time, wall time {time.monotonic() - self.started:.1f} s")
        if self.problems:
            print("sizing failed: " + "; ".join(self.problems), file=sys.stderr)
            return 1
        return 0


def main(study):
    """Run a study function, with every tool there first and every failure reported as one line."""
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        print(f"sizing failed: {' '.join(missing)} not found", file=sys.stderr)
        return 1
    try:
        return study()
    except (SpiceError, MeasureError, RuntimeError, ValueError) as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 1
