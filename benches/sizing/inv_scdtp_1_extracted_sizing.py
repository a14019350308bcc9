#!/usr/bin/env python3
"""Sizing of inv_scdtp_1 on extracted layout variants: NMOS fingers, capacitor and well switch in turn."""

import dataclasses
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
BENCHES = Path(__file__).resolve().parent
CELL = "inv_scdtp_1"
CELL_DIR = ROOT / "cells" / CELL
RUN_ROOT = ROOT / "build" / "sizing_sc"

sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(BENCHES))
import inv_dtp_1_extracted_sizing as dtp_extracted  # noqa: E402
from zuni import characterise, layout, margin, pincap  # noqa: E402
from zuni.spice import GMIN, Session, SpiceError, model_library, run_batch  # noqa: E402
from zuni.stick import shown  # noqa: E402

sizing = dtp_extracted.sizing

VDD = sizing.VDD
TT = ("tt", 27)
SS = ("ss", -40)
FANOUT = 4

# at most three ngspice processes at a time, on cores shared with other work
JOBS = 3

# well switch: within 10 mV of ground, within two of the corner's own fall delays
WELL_BAND = 0.010
SETTLE_DELAYS = 2

# time scale of each corner, from the FO4 fall delays of the drawn cell
EXPECTED_DELAY = {TT: 0.25e-6, SS: 35e-6}
RAMP_SPANS = 0.2
WINDOW_SPANS = 20
STEP_SPANS = 1 / 200

# outputs must start within 10% of their rail and finish within 5%
START_MARGIN = 0.10
END_MARGIN = 0.05

# sweeps: NMOS fingers, capacitor (w, l, nf), switch (nf, w); widths and lengths in um
NMOS_FINGERS = (6, 7, 8, 9, 10)
CAPACITORS = ((0.42, 0.15, 1), (0.65, 0.15, 1), (0.42, 0.15, 2), (0.42, 0.5, 1), (0.65, 0.5, 1),
              (0.42, 1.0, 1), (0.65, 1.0, 1), (0.42, 2.0, 1), (0.65, 2.0, 1), (0.65, 1.0, 2))
SWITCHES = ((1, 0.58), (2, 0.58), (3, 0.58), (1, 0.42), (2, 0.42))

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

DEVICE = re.compile(r"^device\s+(\S+)\s+(\S+)\s+(.*)$")
ROUTE = re.compile(r"^route\s+(\S+)\s+(\S+):\s*(.*)$")
POINT = re.compile(r"\(([-0-9.]+),([A-Za-z_0-9]+)\)")
WAVES = ("v(in)", "v(a)", "v(y)", "v(xdut.w)", "i(v.xdut.vswitch)")


class VariantRefused(Exception):
    """The generator would not draw the variant; the message names the stick file, line and column."""


class MeasureError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Size:
    nmos_fingers: int
    switch_fingers: int
    switch_width: float
    cap_width: float
    cap_length: float
    cap_fingers: int

    @property
    def name(self):
        return (f"n{self.nmos_fingers}_s{self.switch_fingers}x{round(self.switch_width * 100):03d}"
                f"_c{round(self.cap_width * 100):03d}x{round(self.cap_length * 100):03d}x{self.cap_fingers}")

    @property
    def cap_area(self):
        return self.cap_width * self.cap_length * self.cap_fingers


# drawn cell

def number(value):
    return f"{value:g}"


def stick_devices(stick_text):
    devices = {}
    for line in stick_text.splitlines():
        match = DEVICE.match(line.split("#")[0].strip())
        if not match:
            continue
        fields = dict(word.split("=", 1) for word in match.group(3).split() if "=" in word)
        if match.group(1) in devices:
            raise ValueError(f"device {match.group(1)} appears twice in the stick file")
        try:
            devices[match.group(1)] = {"model": match.group(2), "w": float(fields["w"]), "l": float(fields["l"]),
                                       "nf": int(fields.get("nf", 1)), "strip": fields["strip"],
                                       "col": round(2 * float(fields["col"]))}
        except (KeyError, ValueError):
            raise ValueError(f"device {match.group(1)} has no readable w, l, strip or col") from None
    return devices


def drawn_size(stick_text, py_text):
    """The drawn size, once the stick file and the Hdl21 source agree on it."""
    devices = stick_devices(stick_text)
    for name, model, strip in (("mn", "nfet_01v8_lvt", "n_low"), ("ms", "nfet_01v8_lvt", "n_low"),
                               ("mc", "nfet_01v8", "n_high")):
        device = devices.get(name)
        if not device or device["model"] != model or device["strip"] != strip:
            raise ValueError(f"the stick file has no {model} {name} in {strip}")
    value = dtp_extracted.source_value
    logic, switch, cap = devices["mn"], devices["ms"], devices["mc"]
    checks = [
        (logic["nf"] == value(py_text, "NMOS_FINGERS"), "NMOS finger count"),
        (logic["w"] == value(py_text, "NMOS_FINGER_W"), "NMOS finger width"),
        (switch["nf"] == value(py_text, "SWITCH_FINGERS"), "switch finger count"),
        (switch["w"] == value(py_text, "SWITCH_FINGER_W"), "switch finger width"),
        (cap["nf"] == value(py_text, "CAP_FINGERS"), "capacitor finger count"),
        (cap["w"] == value(py_text, "CAP_W") and cap["l"] == value(py_text, "CAP_L"), "capacitor size"),
    ]
    for agree, what in checks:
        if not agree:
            raise ValueError(f"stick file and source disagree on the {what}")
    return Size(logic["nf"], switch["nf"], switch["w"], cap["w"], cap["l"], cap["nf"])


# variant editing

def contact_columns(first_gate, length, fingers):
    """Gate and contact columns of a device, in half columns, as the generator places them."""
    offset = layout.contact_offset(layout.nm(length))
    gates = [first_gate + 2 * offset * k for k in range(fingers)]
    return gates, [gates[0] - offset] + [gate + offset for gate in gates]


def point(half, row):
    return f"({shown(half)},{row})"


def route(layer, net, *points):
    return f"route {layer} {net}: " + " ".join(points)


def device_line(name, model, width, length, fingers, strip, column):
    fingers = f"nf={fingers} " if fingers > 1 else ""
    return f"device {name} {model} w={number(width)} l={number(length)} {fingers}strip={strip} col={shown(column)}"


def placement(drawn, size):
    """Every column that moves with the size, in half columns.

    The switch shares the last NMOS contact when that contact is VGND and the widths agree, and
    otherwise starts its own diffusion 1.5 columns on, which keeps difftap.3. The capacitor's first
    contact sits above the switch's first drain, so one li1 wire joins both to the island tap.
    """
    logic, switch = drawn.devices["mn"], drawn.devices["ms"]
    _, logic_contacts = contact_columns(logic["col"], logic["l"], size.nmos_fingers)
    shared = size.nmos_fingers % 2 == 0 and size.switch_width == logic["w"]
    first = logic_contacts[-1] if shared else logic_contacts[-1] + 3
    switch_gates, switch_contacts = contact_columns(first + 1, switch["l"], size.switch_fingers)
    wells = switch_contacts[1::2]
    offset = layout.contact_offset(layout.nm(size.cap_length))
    cap_gates, cap_contacts = contact_columns(wells[0] + offset, size.cap_length, size.cap_fingers)

    # A's li1 column keeps li.3 from every wire that climbs past it
    a_col = max(wells[0] + 3, switch_contacts[-1] + 1, *(c + 3 for c in wells[1:]))
    a_col += a_col % 2
    return {"logic_contacts": logic_contacts, "switch_gates": switch_gates, "switch_contacts": switch_contacts,
            "wells": wells, "cap_gates": cap_gates, "cap_contacts": cap_contacts, "a_col": a_col,
            "right": max(a_col, switch_contacts[-1], cap_contacts[-1])}


def plan(drawn, size):
    """The statements that change with the size, keyed by the role of the drawn lines they replace."""
    logic, switch = drawn.devices["mn"], drawn.devices["ms"]
    place = placement(drawn, size)
    a_col, wells = place["a_col"], place["wells"]
    logic_contacts, switch_contacts = place["logic_contacts"], place["switch_contacts"]

    # NMOS sources on even contacts, drains on odd ones
    drains = logic_contacts[1::2]
    output = [route("li1", "Y", point(drains[0], "n_low"), point(drains[0], 3), point(drains[-1], 3),
                    point(drains[-1], "n_low"))]
    output.append(route("li1", "Y", point(drawn.pmos_drain, "n_low"), point(drawn.pmos_drain, "p_low")))
    output += [route("li1", "Y", point(c, "n_low"), point(c, 3)) for c in drains[1:-1] if c != drawn.pmos_drain]
    grounds = list(dict.fromkeys(logic_contacts[0::2] + switch_contacts[0::2]))

    low_start, low_end = logic["col"], max(a_col, place["switch_gates"][-1])
    high_start = min(a_col, place["cap_gates"][0])
    high_end = max(a_col, place["cap_gates"][-1])
    sites = drawn.sites - (drawn.right - place["right"]) // 2
    return {
        "cell": [f"cell {CELL} sites {sites}"],
        "mn": [device_line("mn", "nfet_01v8_lvt", logic["w"], logic["l"], size.nmos_fingers, "n_low", logic["col"])],
        "ms": [device_line("ms", "nfet_01v8_lvt", size.switch_width, switch["l"], size.switch_fingers, "n_low",
                           place["switch_gates"][0])],
        "mc": [device_line("mc", "nfet_01v8", size.cap_width, size.cap_length, size.cap_fingers, "n_high",
                           place["cap_gates"][0])],
        "polycont_low": [f"polycont col={shown(a_col)} band=low"],
        "polycont_high": [f"polycont col={shown(a_col)} band=high"],
        "poly_low": [route("poly", "A", point(low_start, "npc_low"), point(low_end, "npc_low"))],
        "poly_high": [route("poly", "A", point(high_start, "npc_high"), point(high_end, "npc_high"))],
        "a_li1": [route("li1", "A", point(a_col, "npc_low"), point(a_col, "npc_high"))],
        "pin_a": [f"pin A li1 col {shown(a_col)} track 3 input"],
        "well": [route("li1", "W", point(wells[0], "n_low"), point(wells[0], "itap"), point(drawn.tap, "itap")),
                 route("li1", "W", point(wells[0], "itap"), point(wells[0], "n_high"),
                       point(place["cap_contacts"][-1], "n_high"))]
                + [route("li1", "W", point(c, "n_low"), point(c, 3), point(wells[0], 3)) for c in wells[1:]],
        "ground": [route("li1", "VGND", point(c, "n_low"), point(c, "vgnd_low")) for c in grounds],
        "output": output,
    }


def role(line):
    """Which planned group a drawn statement belongs to, or None for a line that stays."""
    text = line.split("#")[0].strip()
    words = text.split()
    if not words:
        return None
    if words[0] == "cell":
        return "cell"
    if words[0] == "device" and len(words) > 1 and words[1] in ("mn", "ms", "mc"):
        return words[1]
    if words[0] == "polycont":
        return "polycont_high" if "band=high" in words else "polycont_low"
    if words[0] == "pin" and len(words) > 1 and words[1] == "A":
        return "pin_a"
    match = ROUTE.match(text)
    if not match:
        return None
    layer, net = match.group(1), match.group(2)
    rows = {row for _, row in POINT.findall(match.group(3))}
    if net == "A":
        if layer == "poly":
            return "poly_high" if "npc_high" in rows else "poly_low"
        return "a_li1"
    if net == "W":
        return "well"
    if net == "VGND" and rows == {"n_low", "vgnd_low"}:
        return "ground"
    if net == "Y" and "n_low" in rows:
        return "output"
    return None


@dataclasses.dataclass
class Drawn:
    devices: dict
    tap: int
    sites: int
    pmos_drain: int
    right: int = 0


def drawn_layout(stick_text, py_text):
    """The drawn stick's devices, island tap, width, and the NMOS drain that is routed up to the PMOS."""
    size = drawn_size(stick_text, py_text)
    sites = re.search(r"^cell\s+\S+\s+sites\s+(\d+)", stick_text, re.M)
    island = re.search(r"^island\s+W\s+cols\s+\S+\s+tap=([0-9.]+)", stick_text, re.M)
    if not sites or not island:
        raise ValueError("the stick file has no cell line or no island W")
    drains = set()
    for line in stick_text.splitlines():
        match = ROUTE.match(line.split("#")[0].strip())
        if match and match.group(2) == "Y":
            points = POINT.findall(match.group(3))
            if {row for _, row in points} == {"n_low", "p_low"}:
                drains |= {round(2 * float(col)) for col, row in points if row == "n_low"}
    if len(drains) != 1:
        raise ValueError("the stick file has no single route from an NMOS drain to the PMOS")
    drawn = Drawn(stick_devices(stick_text), round(2 * float(island.group(1))), int(sites.group(1)), drains.pop())
    drawn.right = placement(drawn, size)["right"]
    return drawn


def variant_sources(stick_text, py_text, size):
    """The stick file and Hdl21 source of one variant, edited from the drawn ones."""
    drawn = drawn_layout(stick_text, py_text)
    logic = drawn.devices["mn"]
    _, logic_contacts = contact_columns(logic["col"], logic["l"], size.nmos_fingers)
    if drawn.pmos_drain not in logic_contacts[1::2]:
        raise ValueError(f"{size.nmos_fingers} NMOS fingers leave no drain under the PMOS")
    planned = plan(drawn, size)

    lines, placed = [], set()
    for line in stick_text.splitlines():
        group = role(line)
        if group is None:
            lines.append(line)
        elif group not in placed:
            lines += planned[group]
            placed.add(group)
    if placed != set(planned):
        raise ValueError(f"the stick file has no {', '.join(sorted(set(planned) - placed))} statement")
    stick = "\n".join(lines) + "\n"

    source = py_text
    for name, value in (("NMOS_FINGERS", size.nmos_fingers), ("SWITCH_FINGERS", size.switch_fingers),
                        ("SWITCH_FINGER_W", size.switch_width), ("CAP_FINGERS", size.cap_fingers),
                        ("CAP_W", size.cap_width), ("CAP_L", size.cap_length)):
        source = re.sub(dtp_extracted.SOURCE_VALUE.format(name=name), f"{name} = {number(value)}", source, flags=re.M)
    if drawn_size(stick, source) != size:
        raise ValueError(f"the edited variant does not read back as {size.name}")
    return stick, source


# layout variants

def generator_refusal(log):
    for line in log.splitlines():
        if re.match(r"error: \S+:\d+:\d+: ", line):
            return line[len("error: "):]
    return None


def build_variant(size, stick_text, py_text):
    """Draw, netlist and extract one variant in its own folder, as make extract does for the cell."""
    folder = RUN_ROOT / size.name
    if folder.exists():
        shutil.rmtree(folder)
    build = folder / "build"
    (folder / "signoff").mkdir(parents=True)
    (build / "cdl").mkdir(parents=True)

    stick, source = variant_sources(stick_text, py_text, size)
    (folder / f"{CELL}.stick").write_text(stick)
    (folder / f"{CELL}.py").write_text(source)
    (folder / "signoff" / f"{CELL}.toml").write_text(CONFIG.format(variant=size.name, cell=CELL, gmin=GMIN))

    python = sys.executable
    local = folder.relative_to(ROOT)
    steps = [
        ("generate", [python, "-m", "zuni.generate", "--build", str(local / "build"), str(local / f"{CELL}.stick")],
         ROOT),
        ("cdl", [python, "-m", "zuni.cdl", str(local / f"{CELL}.py"), "-o", str(local / "build" / "cdl" / f"{CELL}.cdl")],
         ROOT),
        ("extract", ["signoff", "extract", f"signoff/{CELL}.toml", CELL], folder),
        ("islands", [python, "-m", "zuni.extracted", "--build", str(local / "build"), CELL], ROOT),
    ]
    for step, command, cwd in steps:
        proc = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=600)
        log = folder / f"{step}.log"
        log.write_text(" ".join(command) + "\n" + proc.stdout + proc.stderr)
        if proc.returncode != 0:
            refusal = generator_refusal(proc.stderr) if step == "generate" else None
            if refusal:
                raise VariantRefused(refusal)
            raise RuntimeError(f"{size.name}: {step} failed with rc {proc.returncode}, see {log}")

    netlist = build / "zuni_extracted" / f"{CELL}.spice"
    check_devices(netlist.read_text(), size, source)
    return netlist


def devices_of(netlist_text):
    """Kit transistors of the extracted subcircuit as (model, drain, gate, source, body, w, l)."""
    found = []
    for line in netlist_text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6:
            continue
        if not words[5].startswith("sky130_fd_pr__"):
            continue
        sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        try:
            found.append((words[5][len("sky130_fd_pr__"):], *(net.lower() for net in words[1:5]),
                          float(sizes["w"]), float(sizes["l"])))
        except (KeyError, ValueError):
            raise ValueError(f"transistor without a readable w and l: {line}") from None
    return found


def check_devices(netlist_text, size, py_text):
    """Every extracted transistor where the variant put it, at the variant's size."""
    value = dtp_extracted.source_value
    length, finger_width, pmos_width = value(py_text, "LENGTH"), value(py_text, "NMOS_FINGER_W"), value(py_text, "PMOS_W")
    devices = devices_of(netlist_text)
    groups = {"logic": [], "switch": [], "capacitor": [], "pmos": []}
    for model, drain, gate, source, body, *drawn in devices:
        ends = {drain, source}
        if model == "pfet_01v8" and ends == {"y", "vpwr"} and body == "w":
            groups["pmos"].append(tuple(drawn))
        elif model == "nfet_01v8_lvt" and ends == {"y", "vgnd"}:
            groups["logic"].append(tuple(drawn))
        elif model == "nfet_01v8_lvt" and ends == {"w", "vgnd"} and gate == "a":
            groups["switch"].append(tuple(drawn))
        elif model == "nfet_01v8" and ends == {"w"} and gate == "a" and body == "vgnd":
            groups["capacitor"].append(tuple(drawn))
        else:
            raise ValueError(f"unexpected transistor {model} d={drain} g={gate} s={source} b={body}")
    expected = {"logic": (size.nmos_fingers, finger_width, length), "switch": (size.switch_fingers, size.switch_width, length),
                "capacitor": (size.cap_fingers, size.cap_width, size.cap_length), "pmos": (1, pmos_width, length)}
    for group, (count, width, length) in expected.items():
        got = groups[group]
        if len(got) != count or any(abs(w - width) > 1e-6 or abs(l - length) > 1e-6 for w, l in got):
            raise ValueError(f"extracted {group} is {got}, expected {count} x {width}/{length}")
    if not re.search(r"^Cisland_W ", netlist_text, re.M):
        raise ValueError("the extracted netlist has no Cisland_W, so zuni.extracted has not run on it")


# decks

def deck_cell(netlist_text):
    """The extracted subcircuit with a 0 V source in series with the switch, and its port order."""
    lines = netlist_text.splitlines()
    heads = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [k for k, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1:
        raise ValueError("the extracted netlist must hold exactly one subcircuit")
    fields = lines[heads[0]].split()
    if len(fields) < 2 or fields[1] != CELL or sorted(fields[2:]) != ["A", "VGND", "VPWR", "Y"]:
        raise ValueError(f"expected {CELL} with ports A VGND VPWR Y, got {' '.join(fields[1:])}")
    if not any(line.startswith("Cisland_W ") for line in lines):
        raise ValueError("the extracted netlist has no Cisland_W, so zuni.extracted has not run on it")

    # the sense source sits on the switch's ground side, so its current is the switch current
    switches = 0
    for k in range(heads[0] + 1, ends[0]):
        words = lines[k].split()
        if len(words) < 6 or words[5] != "sky130_fd_pr__nfet_01v8_lvt":
            continue
        if {words[1].lower(), words[3].lower()} == {"w", "vgnd"}:
            side = 1 if words[1].lower() == "vgnd" else 3
            words[side] = "switch_ground"
            lines[k] = " ".join(words)
            switches += 1
    if not switches:
        raise ValueError("the extracted netlist has no switch between W and VGND")
    lines.insert(ends[0], "Vswitch switch_ground VGND 0")
    return "\n".join(lines[heads[0]:ends[0] + 2]), fields[2:]


def instance(name, ports, nodes):
    return f"X{name} {' '.join(nodes[port] for port in ports)} {CELL}"


def timing(corner):
    delay = EXPECTED_DELAY[corner]
    return {"start": RAMP_SPANS * delay, "ramp": RAMP_SPANS * delay,
            "stop": (2 * RAMP_SPANS + WINDOW_SPANS) * delay, "step": STEP_SPANS * delay}


def edge_deck(cell_text, ports, corner, output_rises):
    """A copy of the cell drives the cell under test, which drives four copies; one edge from the DC point."""
    process, temp = corner
    scale = timing(corner)
    first, last = (0.0, VDD) if output_rises else (VDD, 0.0)
    rails = {"VPWR": "VPWR", "VGND": "VGND"}
    lines = [f"* {CELL} FO{FANOUT} {'rise' if output_rises else 'fall'} at {sizing.corner_name(corner)}",
             f'.lib "{model_library()}" {process}', f".option gmin={GMIN:g}", f".temp {temp}", "",
             cell_text, "",
             f"Vdd VPWR 0 {VDD:g}", "Vss VGND 0 0",
             f"Vin IN 0 PWL(0 {first:g} {scale['start']:.6g} {first:g} {scale['start'] + scale['ramp']:.6g} {last:g})",
             instance("drv", ports, {**rails, "A": "IN", "Y": "A"}),
             instance("dut", ports, {**rails, "A": "A", "Y": "Y"})]
    lines += [instance(f"load{k}", ports, {**rails, "A": "Y", "Y": f"L{k}"}) for k in range(1, FANOUT + 1)]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {scale['step'] / 2:.6g} {scale['stop']:.6g} 0 {scale['step']:.6g}",
              f"wrdata wave.txt {' '.join(WAVES)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# waveforms and figures

def read_waves(path):
    """wrdata columns by name, read by the margin bench's reader."""
    try:
        time_points, values = margin.read_waveforms(path, WAVES)
    except margin.MarginError as error:
        raise MeasureError(str(error)) from None
    return {"time": time_points, **values}


def crossing(time_points, values, level, rising, after=0.0):
    found = margin.crossing(time_points, values, level, rising, after)
    if found is None:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")
    return found


def settle_time(time_points, well, start, band=WELL_BAND):
    """Time after start from which the well stays within band of ground, or None if it is outside at the end."""
    try:
        settled = margin.settle_time(time_points, well, band, start)
    except margin.MarginError as error:
        raise MeasureError(str(error)) from None
    return None if settled is None else settled - start


def edge_figures(waves, output_rises):
    """Delay, well and switch figures of one edge; an output that never reaches its rail fails."""
    time_points, a, y, well = waves["time"], waves["v(a)"], waves["v(y)"], waves["v(xdut.w)"]
    start, end = (0.0, VDD) if output_rises else (VDD, 0.0)
    if abs(y[0] - start) > START_MARGIN * VDD:
        raise MeasureError(f"Y starts at {y[0]:.4g} V")
    if abs(y[-1] - end) > END_MARGIN * VDD:
        raise MeasureError(f"Y did not settle (ends at {y[-1]:.4g} V)")
    input_at = crossing(time_points, a, VDD / 2, not output_rises)
    delay = crossing(time_points, y, VDD / 2, output_rises, input_at) - input_at
    return {"delay": delay, "well_start": well[0], "well_min": well.min(), "well_max": well.max(),
            "well_end": well[-1], "switch_peak": numpy.abs(waves["i(v.xdut.vswitch)"]).max(),
            "settle": None if output_rises else settle_time(time_points, well, input_at)}


def run_edge(size, netlist, corner, output_rises):
    cell_text, ports = deck_cell(netlist.read_text())
    folder = RUN_ROOT / size.name / f"{'rise' if output_rises else 'fall'}_{sizing.corner_name(corner)}"
    if folder.exists():
        shutil.rmtree(folder)
    run_batch(edge_deck(cell_text, ports, corner, output_rises), folder)
    return edge_figures(read_waves(folder / "wave.txt"), output_rises)


def capacitor_lines(netlist_text):
    """The capacitor's extracted fingers with the gate on `in` and everything else on ground."""
    lines = []
    for line in netlist_text.splitlines():
        words = line.split()
        if len(words) > 5 and words[5] == "sky130_fd_pr__nfet_01v8" and words[1].lower() == words[3].lower() == "w":
            lines.append(" ".join([words[0], "0", "in", "0", "0"] + words[5:]))
    if not lines:
        raise ValueError("the extracted netlist has no capacitor on W")
    return lines


def run_capacitor(size, netlist):
    """Charge over swing of the capacitor's gate from 0 to VDD, with its source, drain and body grounded."""
    deck = pincap.header(f"{CELL} capacitor of {size.name}: charge over swing")
    deck += ["vin in 0 dc 0 pwl(0 0 1 0)"] + capacitor_lines(netlist.read_text()) + [".end"]
    folder = RUN_ROOT / size.name / "capacitor"
    if folder.exists():
        shutil.rmtree(folder)
    with Session(folder, "\n".join(deck) + "\n") as spice:
        found = characterise.pin_capacitance(spice, pincap.corner(VDD), pincap.RAMP_S)
    return (found["rise"] + found["fall"]) / 2


# choices

def pick_fingers(rows):
    """The narrowest cell whose FO4 edges balance within 10%, then the fewest fingers; else the closest to balance."""
    if not rows:
        return None, None
    balanced = [row for row in rows if sizing.balanced(row["rise"], row["fall"])]
    if balanced:
        return min(balanced, key=lambda row: (row["sites"], row["size"].nmos_fingers)), "balanced within 10%"
    return (min(rows, key=lambda row: max(row["rise"], row["fall"]) / min(row["rise"], row["fall"])),
            "NOT balanced within 10%, closest variant")


def pick_capacitor(rows):
    """Least FO4 mean delay; a tie goes to the smaller gate area."""
    if not rows:
        return None
    return min(rows, key=lambda row: ((row["rise"] + row["fall"]) / 2, row["size"].cap_area))


def switch_passes(corner_figures):
    """Settled within band and within two fall delays at every corner; a missing corner does not pass."""
    for corner in (TT, SS):
        figures = corner_figures.get(corner)
        if figures is None:
            raise MeasureError(f"no fall run at {sizing.corner_name(corner)}")
        if figures["settle"] is None or figures["settle"] > SETTLE_DELAYS * figures["delay"]:
            return False
    return True


def pick_switch(rows):
    """The narrowest cell whose switch passes at both corners, then the least switch width, then fewer fingers."""
    passing = [row for row in rows if switch_passes(row["fall"])]
    if not passing:
        return None
    return min(passing, key=lambda row: (row["sites"], row["size"].switch_fingers * row["size"].switch_width,
                                         row["size"].switch_fingers))


# running

class Runner:
    """Variants built once, runs made once, at most JOBS ngspice processes at a time."""

    def __init__(self, stick_text, py_text):
        self.stick_text, self.py_text = stick_text, py_text
        self.netlists, self.refused, self.figures = {}, {}, {}
        self.pool = ThreadPoolExecutor(max_workers=JOBS)
        self.runs = 0

    def build(self, sizes):
        todo = [size for size in dict.fromkeys(sizes) if size not in self.netlists and size not in self.refused]

        def one(size):
            try:
                return size, build_variant(size, self.stick_text, self.py_text), None
            except VariantRefused as refusal:
                return size, None, str(refusal)

        for size, netlist, refusal in self.pool.map(one, todo):
            if refusal:
                self.refused[size] = refusal
            else:
                self.netlists[size] = netlist
        return [size for size in sizes if size in self.netlists]

    def run(self, jobs):
        """jobs are (size, kind, corner); kind is rise, fall or capacitor."""
        todo = [job for job in dict.fromkeys(jobs) if job not in self.figures]

        def one(job):
            size, kind, corner = job
            netlist = self.netlists[size]
            if kind == "capacitor":
                return job, run_capacitor(size, netlist)
            return job, run_edge(size, netlist, corner, kind == "rise")

        for job, figures in self.pool.map(one, todo):
            self.figures[job] = figures
        self.runs += len(todo)


def sites_of(size):
    return int(re.search(r"^cell\s+\S+\s+sites\s+(\d+)", (RUN_ROOT / size.name / f"{CELL}.stick").read_text(), re.M)[1])


def print_refusals(runner, sizes):
    for size in sizes:
        if size in runner.refused:
            print(f"  {size.name}: refused by the generator, {runner.refused[size]}")


def study():
    started = time.monotonic()
    missing = [tool for tool in dtp_extracted.TOOLS if shutil.which(tool) is None]
    if missing:
        raise SystemExit(f"error: {' '.join(missing)} not found")
    stick_text = (CELL_DIR / f"{CELL}.stick").read_text()
    py_text = (CELL_DIR / f"{CELL}.py").read_text()
    drawn = drawn_size(stick_text, py_text)
    RUN_ROOT.mkdir(parents=True, exist_ok=True)
    runner = Runner(stick_text, py_text)
    problems = []
    print(shlex.join([os.path.relpath(sys.executable, ROOT), *sys.argv]))
    print(f"{CELL} extracted sizing, VDD {VDD:g} V, FO{FANOUT}, gmin {GMIN:g} S, drawn {drawn.name}")

    # step 1, NMOS fingers
    candidates = [dataclasses.replace(drawn, nmos_fingers=count) for count in NMOS_FINGERS]
    sizes = runner.build(candidates)
    runner.run([(size, kind, TT) for size in sizes for kind in ("rise", "fall")])
    rows = [{"size": size, "rise": runner.figures[(size, "rise", TT)]["delay"],
             "fall": runner.figures[(size, "fall", TT)]["delay"], "sites": sites_of(size)} for size in sizes]
    finger_width = dtp_extracted.source_value(py_text, "NMOS_FINGER_W")
    print(f"\nstep 1: NMOS fingers, FO{FANOUT} at {sizing.corner_name(TT)}")
    print(f"{'nf':>3} {'W_n um':>7} {'sites':>5} {'t_rise ns':>10} {'t_fall ns':>10} {'fall/rise':>9} {'bal':>4}")
    for row in rows:
        size = row["size"]
        print(f"{size.nmos_fingers:3d} {size.nmos_fingers * finger_width:7.2f} {row['sites']:5d} "
              f"{row['rise'] * 1e9:10.1f} {row['fall'] * 1e9:10.1f} {row['fall'] / row['rise']:9.3f} "
              f"{'yes' if sizing.balanced(row['rise'], row['fall']) else 'no':>4}")
    print_refusals(runner, candidates)
    chosen, verdict = pick_fingers(rows)
    if chosen is None:
        raise SystemExit("sizing failed: no NMOS finger count was drawn")
    if "NOT" in verdict:
        problems.append("no NMOS finger count balances")
    base = chosen["size"]
    print(f"chosen: {base.nmos_fingers} NMOS fingers, {verdict}")

    # step 2, island
    report = RUN_ROOT / base.name / "build" / "cells" / CELL / f"{CELL}.islands.json"
    island = next(line for line in runner.netlists[base].read_text().splitlines() if line.startswith("Cisland_W "))
    print(f"\nstep 2: island report {report.relative_to(ROOT)}:")
    print("  " + " ".join(report.read_text().split()))
    print(f"  {island}")

    # step 3, capacitor
    candidates = [dataclasses.replace(base, cap_width=w, cap_length=l, cap_fingers=nf) for w, l, nf in CAPACITORS]
    sizes = runner.build(candidates)
    runner.run([(size, kind, TT) for size in sizes for kind in ("rise", "fall", "capacitor")])
    rows = []
    for size in sizes:
        rise, fall = runner.figures[(size, "rise", TT)], runner.figures[(size, "fall", TT)]
        rows.append({"size": size, "rise": rise["delay"], "fall": fall["delay"], "well_min": rise["well_min"],
                     "capacitance": runner.figures[(size, "capacitor", TT)],
                     "sites": sites_of(size)})
    print(f"\nstep 3: capacitor, FO{FANOUT} at {sizing.corner_name(TT)}")
    print(f"{'w':>5} {'l':>5} {'nf':>3} {'area um2':>8} {'sites':>5} {'C_eff fF':>8} {'t_rise ns':>10} "
          f"{'t_fall ns':>10} {'mean ns':>8} {'W min mV':>9}")
    for row in rows:
        size = row["size"]
        print(f"{size.cap_width:5.2f} {size.cap_length:5.2f} {size.cap_fingers:3d} {size.cap_area:8.4f} "
              f"{row['sites']:5d} {row['capacitance'] * 1e15:8.3f} {row['rise'] * 1e9:10.1f} {row['fall'] * 1e9:10.1f} "
              f"{(row['rise'] + row['fall']) / 2e-9:8.1f} {row['well_min'] * 1e3:9.1f}")
    print_refusals(runner, candidates)
    chosen = pick_capacitor(rows)
    if chosen is None:
        raise SystemExit("sizing failed: no capacitor variant was drawn")
    base = chosen["size"]
    print(f"chosen: capacitor {base.cap_width:g}/{base.cap_length:g} nf {base.cap_fingers}, "
          f"C_eff {chosen['capacitance'] * 1e15:.3f} fF from 0 to {VDD:g} V, "
          f"well down to {chosen['well_min'] * 1e3:.1f} mV after A falls")

    # step 4, well switch, each fall from the DC point with A low
    candidates = [dataclasses.replace(base, switch_fingers=nf, switch_width=w) for nf, w in SWITCHES]
    sizes = runner.build(candidates)
    runner.run([(size, "rise", TT) for size in sizes] + [(size, "fall", corner) for size in sizes for corner in (TT, SS)])
    rows = [{"size": size, "rise": runner.figures[(size, "rise", TT)], "sites": sites_of(size),
             "fall": {corner: runner.figures[(size, "fall", corner)] for corner in (TT, SS)}} for size in sizes]
    print(f"\nstep 4: well switch, A rising from the DC point with A low, FO{FANOUT}")
    heads = ""
    for corner in (TT, SS):
        name = sizing.corner_name(corner)
        heads += (f" {'W0 mV ' + name:>15} {'t_fall ' + name:>16} {'settle ' + name:>16} {'ratio':>6} "
                  f"{'peak nA':>8} {'end uV':>7}")
    print(f"{'nf':>3} {'w':>5} {'sites':>5} {'t_rise TT ns':>12}{heads} {'pass':>5}")
    for row in rows:
        size = row["size"]
        line = f"{size.switch_fingers:3d} {size.switch_width:5.2f} {row['sites']:5d} {row['rise']['delay'] * 1e9:12.1f}"
        for corner in (TT, SS):
            figures = row["fall"][corner]
            scale = 1e9 if corner == TT else 1e6
            unit = "ns" if corner == TT else "us"
            settle = figures["settle"]
            ratio = settle / (SETTLE_DELAYS * figures["delay"]) if settle is not None else float("inf")
            line += (f" {figures['well_start'] * 1e3:15.1f} {figures['delay'] * scale:13.2f} {unit}"
                     f" {(float('nan') if settle is None else settle) * scale:13.2f} {unit} {ratio:6.2f}"
                     f" {figures['switch_peak'] * 1e9:8.3f} {figures['well_end'] * 1e6:7.1f}")
        print(f"{line} {'yes' if switch_passes(row['fall']) else 'no':>5}")
    print_refusals(runner, candidates)
    chosen = pick_switch(rows)
    if chosen is None:
        problems.append("no switch brings the well to ground in time")
    else:
        size = chosen["size"]
        peak_fall = runner.figures[(size, "rise", TT)]["switch_peak"]
        print(f"chosen: switch {size.switch_fingers} x {size.switch_width:g} um")
        print(f"  peak switch current as A rises: {chosen['fall'][TT]['switch_peak'] * 1e9:.3f} nA at "
              f"{sizing.corner_name(TT)}, {chosen['fall'][SS]['switch_peak'] * 1e9:.3f} nA at {sizing.corner_name(SS)}; "
              f"as A falls at {sizing.corner_name(TT)}: {peak_fall * 1e9:.3f} nA")
        print(f"  recommended: {size.name} ({RUN_ROOT.relative_to(ROOT) / size.name})")
        if size == drawn:
            print("  the drawn cell holds")
        else:
            print(f"  the drawn cell is {drawn.name}, so it must be redrawn")

    runner.pool.shutdown()
    print(f"\n{len(runner.netlists) + len(runner.refused)} variants ({len(runner.refused)} refused), "
          f"{runner.runs} ngspice runs, {JOBS} at a time, wall time {time.monotonic() - started:.1f} s")
    if problems:
        print("sizing failed: " + "; ".join(problems), file=sys.stderr)
        return 1
    return 0


def main():
    try:
        return study()
    except (SpiceError, MeasureError, RuntimeError, ValueError) as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
