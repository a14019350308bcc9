"""Characteriser: timing, energy, leakage and pin capacitance of each cell on its extracted netlist.

One ngspice process runs for each cell, corner and input pin, loads the models once and steps
through the whole pin in its control block: a first run to find the time scale, the pin's
capacitance, a FO1 and a FO8 run that set the table ranges, then every grid point of every arc, and for
a kit cell a steady run of each input state. Each arc starts from the DC operating point with its inputs
at their start values.
"""

import argparse
import ast
import dataclasses
import json
import math
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from zuni.logic import Function, LogicError, condition, side_states, states
from zuni.spice import GMIN, Session, SpiceError, model_library, read_values

ROOT = Path(__file__).resolve().parents[1]

# thresholds, as fractions of VDD
DELAY_POINT = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8

# tables: 5 by 5, from half the FO1 figure to 1.5 times the FO8 one
GRID = 5
FANOUTS = (1, 8)
RANGE_BELOW, RANGE_ABOVE = 0.5, 1.5

# the first run's window grows eightfold until the output settles
FIRST_WINDOW_S = 100e-9
FIRST_LOAD_F = 5e-15
WINDOW_GROWTH = 8
WINDOW_TRIES = 8

# A kit cell that has not finished by then keeps doubling its window this many more times, at the first run
# and at every grid point, because at SS -40 C the kit's inv_1 needs about 0.2 s on an FO4 chain.
KIT_DOUBLINGS = 6

# grid windows: the input ramp plus this many estimated delay-plus-slew spans
WINDOW_SPAN = 12
SETTLE_TRIES = 3
SETTLED = 0.02
STARTS_AT_RAIL = 0.10

# An edge whose delay plus slew comes out under half of the span it was expected to take is run once more with
# its own, because the time step follows the expected span. A kit cell on a library cell's grid needs this: at
# SS -40 C inv_1 falls 750 times faster than it rises, and its FO1 and FO8 runs take the slower edge's slew,
# which left its falling slews up to 12% long.
SPAN_MISS = 0.5

# The supply current's excess over the end state's DC current, as a mean over the last eighth of the
# window and held for one more window, must stay under 10% of the edge's energy plus C VDD^2.
SUPPLY_TAIL = 1 / 8
SUPPLY_SHARE = 0.10

# A kit cell is held in each input state for the pin's longest window. Where the transient's mean supply
# current and the DC point's differ by over 5%, ngspice does not resolve it, and the datasheet gives no
# leakage or energy at that corner.
SUPPLY_AGREEMENT = 0.05

# A kit cell's DC points at SS -40 C can need ngspice's transient op. We give it the margin bench's
# setting, 10 s in steps of at most 10 ms with no gmin or source stepping, because the default 10 us
# leaves buf_2's input current at -1.2 pA in place of the aA it draws. Each step that used it is recorded.
KIT_TRANSIENT_OP = "optran 1 0 0 10m 10 0"

# A library cell's leakage in each state is held for LEAKAGE_HOLD_S from a cold start, at tolerances far
# below ngspice's defaults (reltol 1e-3, abstol 1 pA), and the mean over the second half must agree with the
# last tenth within LEAKAGE_SETTLED. At SS -40 C nor2_ncbdtp_1 with A and B high has two floating nodes (mid and
# its NCB well) held by attoamp currents, and its DC point at the default tolerances put the well above VDD and
# drew 45.5 aW against 59.0 aW held. Every other state of the library agrees within 0.5%, bar inv_dtp_1 with A
# high at SS -40 C (41.2 aW at its DC point, 39.1 aW held).
LEAKAGE_HOLD_S = 200
LEAKAGE_TOLERANCES = "reltol=1e-6 abstol=1e-18"
DEFAULT_TOLERANCES = "reltol=1e-3 abstol=1e-12"
LEAKAGE_SETTLED = 0.01

# Newton's iterations for a DC point. At SS -40 C nor2_ncbdtp_1 with both inputs high (mid floating, the NCB
# switch holding its well) needs more than ngspice's default 100, and a library cell may not fall back on the
# transient op.
DC_ITERATIONS = 1000
TRANSIENT_OP_NOTE = "Transient op started"

# pin capacitance ramp: at least 10 us, and 50 delay-plus-slew spans at slow corners
PIN_RAMP_S = 10e-6
PIN_RAMP_SPAN = 50
DC_STEP = 1 / 400

POWER = re.compile(r"VPWR|VPB|KAPWR|VDD\w*|VCC", re.I)
GROUND = re.compile(r"VGND|VNB|VSS\w*|GND", re.I)


class CharacterisationError(Exception):
    pass


class Unfinished(CharacterisationError):
    """An output that has not settled at its rail by the end of a window."""

    def __init__(self, message, window, level, load):
        super().__init__(message)
        self.window, self.level, self.load = window, level, load


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclasses.dataclass
class Cell:
    name: str
    netlist: Path
    ports: list
    inputs: list
    functions: dict
    power: list
    ground: list

    @property
    def output(self):
        if len(self.functions) != 1:
            raise CharacterisationError(f"{self.name}: arcs need exactly one output, not {len(self.functions)}")
        return next(iter(self.functions))


# inputs

def read_corners(limits):
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacterisationError(f"{limits}: {error}") from None
    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except KeyError as error:
            raise CharacterisationError(f"{limits}: corner {entry.get('name', '?')} has no {error}") from None
    if not corners:
        raise CharacterisationError(f"{limits} holds no [[corner]]")
    return corners


def chosen_corners(limits, names=None):
    """The corners of the limits file, or only those named."""
    corners = read_corners(limits)
    if not names:
        return corners
    unknown = set(names) - {corner.name for corner in corners}
    if unknown:
        raise CharacterisationError(f"no corner named {' '.join(sorted(unknown))} in {limits}")
    return [corner for corner in corners if corner.name in names]


def cell_functions(source):
    """The FUNCTION dictionary of a cell's Hdl21 source, read without running it."""
    try:
        tree = ast.parse(Path(source).read_text())
    except (OSError, SyntaxError) as error:
        raise CharacterisationError(f"{source}: {error}") from None
    for node in tree.body:
        if isinstance(node, ast.Assign) and any(getattr(target, "id", None) == "FUNCTION" for target in node.targets):
            try:
                value = ast.literal_eval(node.value)
            except ValueError:
                break
            if isinstance(value, dict) and all(isinstance(k, str) and isinstance(v, str) for k, v in value.items()):
                return value
            break
    raise CharacterisationError(f"{source} has no FUNCTION dictionary of output names to functions")


def subckt_ports(netlist, name):
    path = Path(netlist)
    if not path.is_file():
        raise CharacterisationError(f"{path}: no such netlist")
    text = re.sub(r"\n\+", " ", path.read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            if not re.search(rf"^\.ends\b", text, re.M | re.I):
                raise CharacterisationError(f"{path}: subckt {name} has no .ends")
            return [word for word in words[2:] if "=" not in word]
    raise CharacterisationError(f"{path} holds no subckt {name}")


def make_cell(name, netlist, functions):
    ports = subckt_ports(netlist, name)
    power = [port for port in ports if POWER.fullmatch(port)]
    ground = [port for port in ports if GROUND.fullmatch(port)]
    if not power or not ground:
        raise CharacterisationError(f"{name} needs a supply and a ground port, and has {' '.join(ports)}")
    try:
        parsed = {output: Function(text) for output, text in functions.items()}
    except LogicError as error:
        raise CharacterisationError(f"{name}: {error}") from None
    outputs = set(parsed)
    inputs = [port for port in ports if port not in power + ground and port not in outputs]
    for output, function in parsed.items():
        if output not in ports:
            raise CharacterisationError(f"{name} has no output port {output}")
        unknown = set(function.inputs) - set(inputs)
        if unknown:
            raise CharacterisationError(f"{name}: {output} = {function.text} names {' '.join(sorted(unknown))}, no input of the cell")
    return Cell(name, Path(netlist), ports, inputs, parsed, power, ground)


# deck

class Run(Session):
    """A characteriser's ngspice session, which notes each step where a DC point came from the transient op, and
    each step where a kit cell's supply had not settled by the end of its last window."""

    def __init__(self, folder, text, transient_op=None):
        self.step = "deck"
        self.transient_op = []
        self.unsettled = []
        super().__init__(folder, text)
        if transient_op:
            self.command(transient_op)

    def command(self, text):
        log = super().command(text)
        if TRANSIENT_OP_NOTE in log and self.step not in self.transient_op:
            self.transient_op.append(self.step)
        return log


def node(cell, port, pin):
    if port in cell.power:
        return "vdd"
    if port in cell.ground:
        return "0"
    if port == pin:
        return "in"
    if port in cell.inputs:
        return f"side_{port.lower()}"
    return f"out_{port}"


def side_source(port):
    """The source of a side input. ngspice keeps device names in lower case and finds no @vside_B[dc] in an
    expression, although alter takes it, so the name is written in lower case throughout."""
    return f"vside_{port.lower()}"


def deck(cell, corner, pin, gmin=GMIN):
    lines = [f"* zuni characterisation of {cell.name} at {corner.name}, pin {pin or 'none'}",
             f'.lib "{model_library()}" {corner.process}',
             f'.include "{cell.netlist.resolve()}"',
             f".option gmin={gmin:g} itl1={DC_ITERATIONS}",
             f".temp {corner.temp:g}",
             f"vdd vdd 0 {corner.vdd:g}",
             f"vin in 0 dc 0 pwl(0 0 1 0)"]
    lines += [f"{side_source(port)} side_{port.lower()} 0 dc 0" for port in cell.inputs if port != pin]
    lines.append(f"xcell {' '.join(node(cell, port, pin) for port in cell.ports)} {cell.name}")
    lines += [f"cload_{output} out_{output} 0 {FIRST_LOAD_F:g}" for output in cell.functions]
    return "\n".join(lines + [".end"]) + "\n"


# steps

def set_inputs(spice, cell, corner, values, pin=None):
    lines = []
    for port, value in values.items():
        volts = corner.vdd if value else 0.0
        if port == pin:
            lines += [f"alter @vin[dc] = {volts:g}", f"alter @vin[pwl] = [ 0 {volts:g} 1 {volts:g} ]"]
        else:
            lines.append(f"alter @{side_source(port)}[dc] = {volts:g}")
    if lines:
        spice.command("\n".join(lines))


def leakage(spice, cell, corner, pin, held=True):
    """Power from every source at every input state, the DT input's junction current included.

    Held, each state's figure is the mean over the second half of a hold from a cold start at tight tolerances,
    and its DC point is kept beside it. A kit cell keeps the DC point."""
    sources = ["vdd", "vin"] + [side_source(port) for port in cell.inputs if port != pin]
    found = []
    for state in states(cell.inputs):
        set_inputs(spice, cell, corner, state, pin)
        delivered = " + ".join(f"-@{source}[dc] * i({source})" if source != "vdd" else f"-{corner.vdd:g} * i(vdd)"
                               for source in sources)
        watts = spice.values(f"op\nlet zleak = {delivered}\nprint zleak", ["zleak"])["zleak"]
        if not held:
            found.append({"when": condition(state), "watts": watts})
            continue
        hold = LEAKAGE_HOLD_S
        figures = spice.values("\n".join([
            f"option {LEAKAGE_TOLERANCES}",
            f"tran {hold / 20000:g} {hold:g} 0 {hold / 200:g} uic",
            f"let zheld = {delivered}",
            f"meas tran zhalf avg zheld from={hold / 2:g} to={hold:g}",
            f"meas tran ztenth avg zheld from={hold * 0.9:g} to={hold:g}",
            f"option {DEFAULT_TOLERANCES}"]), ["zhalf", "ztenth"])
        if not abs(figures["ztenth"] - figures["zhalf"]) <= LEAKAGE_SETTLED * abs(figures["zhalf"]):
            raise CharacterisationError(
                f"{cell.name} with {condition(state)}: held for {hold:g} s it draws {figures['ztenth']:.4g} W over "
                f"the last tenth against {figures['zhalf']:.4g} W over the second half, so its leakage has not "
                f"settled within {LEAKAGE_SETTLED:.0%} (see {spice.folder})")
        found.append({"when": condition(state), "watts": figures["zhalf"], "dc_watts": watts})
    return found


def edge(spice, cell, corner, output, input_rises, output_rises, slew, load, window, span=None):
    """One transition from the DC point: delay, output slew and internal energy.

    The time step is held to 1/200 of the expected delay plus slew where that is known, because an
    abrupt edge is placed within about half a step. The ramp's corners are breakpoints, so it needs no
    bound of its own.
    """
    vdd = corner.vdd
    # a straight ramp with a corner at its midpoint, so that a time point falls on the 50% crossing
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    start = 0.02 * window
    stop = start + ramp + window
    crossing = start + ramp / 2
    tail = SUPPLY_TAIL * window
    step = min(window / 2000, span / 200 if span else window)
    first, last = (0.0, vdd) if input_rises else (vdd, 0.0)
    trigger = "rise" if input_rises else "fall"
    target = "rise" if output_rises else "fall"
    low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
    slew_from, slew_to = (low, high) if output_rises else (high, low)
    out = f"out_{output}"

    # The end state's supply current comes from its own DC point. The last time point is no measure of it,
    # because trapezoidal integration leaves i(vdd) ringing from step to step once the cell has settled
    # (inv_1 at TT alternates between -40 fA and +36 fA about its 2.1 fA).
    held = spice.values("\n".join([
        f"alter cload_{output} = {load:.6g}",
        f"alter @vin[dc] = {last:g}",
        f"alter @vin[pwl] = [ 0 {last:g} 1 {last:g} ]",
        "op",
        "let zi1 = i(vdd)",
        "print zi1"]), ["zi1"])["zi1"]

    log = spice.command("\n".join([
        f"alter @vin[dc] = {first:g}",
        f"alter @vin[pwl] = [ 0 {first:g} {start:.6g} {first:g} {crossing:.6g} {vdd / 2:g} "
        f"{start + ramp:.6g} {last:g} {stop:.6g} {last:g} ]",
        f"tran {stop / 2000:.6g} {stop:.6g} 0 {step:.6g}",
        f"let zv0 = v({out})[0]",
        f"let zv1 = v({out})[length(time)-1]",
        f"let zi0 = i(vdd)[0]",
        f"meas tran zq integ i(vdd) from=0 to={stop:.6g}",
        f"meas tran zqt integ i(vdd) from={stop - tail:.6g} to={stop:.6g}",
        "print zv0 zv1 zi0 zq zqt"]))
    levels = read_values(log, ["zv0", "zv1", "zi0", "zq", "zqt"])
    begin, end = (0.0, vdd) if output_rises else (vdd, 0.0)
    if abs(levels["zv0"] - begin) > STARTS_AT_RAIL * vdd:
        raise CharacterisationError(f"{cell.name} {output} starts at {levels['zv0']:.4g} V, not within "
                                    f"{STARTS_AT_RAIL:.0%} of {begin:g} V (see {spice.folder})")
    if abs(levels["zv1"] - end) > SETTLED * vdd:
        raise Unfinished(f"{cell.name} {output} is at {levels['zv1']:.4g} V after {window:.3g} s with "
                         f"{load:.3g} F on it, not within {SETTLED:.0%} of {end:g} V (see {spice.folder})",
                         window, levels["zv1"], load)
    timing = spice.values("\n".join([
        f"meas tran zd trig v(in) val={DELAY_POINT * vdd:g} {trigger}=1 targ v({out}) val={DELAY_POINT * vdd:g} {target}=1",
        f"meas tran zs trig v({out}) val={slew_from:g} {target}=1 targ v({out}) val={slew_to:g} {target}=1",
        "print zd zs"]), ["zd", "zs"])

    # energy from the supply, less the leakage before and after the input's crossing and the load's charge.
    # The load's share is taken over the swing it really made, because an output still 2% short of its
    # rail would otherwise leave 2% of C VDD^2 in the internal energy, which is most of it at large loads.
    supplied = -vdd * levels["zq"]
    standing = -vdd * (levels["zi0"] * crossing + held * (stop - crossing))
    energy = supplied - standing - (load * vdd * (levels["zv1"] - levels["zv0"]) if output_rises else 0.0)
    return {"delay": timing["zd"], "slew": timing["zs"], "energy": energy,
            "supply_end": held, "supply_tail": levels["zqt"] / tail, "window": window}


def supply_settled(found, load, vdd):
    """Whether the energy that the supply still delivers at the end of the window is small beside the edge's."""
    still = vdd * abs(found["supply_tail"] - found["supply_end"]) * found["window"]
    return still <= SUPPLY_SHARE * (abs(found["energy"]) + load * vdd ** 2)


def settled_edge(spice, cell, corner, output, input_rises, output_rises, slew, load, span, kit=False):
    """An edge in a window of WINDOW_SPAN expected spans after the ramp, doubled while the output has not
    settled or the supply current has not come back to the end state's own, and run again with its own span
    where it was far shorter than expected."""
    found = window_edge(spice, cell, corner, output, input_rises, output_rises, slew, load, span, kit)
    taken = found["delay"] + found["slew"]
    if taken < SPAN_MISS * span:
        found = window_edge(spice, cell, corner, output, input_rises, output_rises, slew, load, taken, kit)
    return found


def window_edge(spice, cell, corner, output, input_rises, output_rises, slew, load, span, kit=False):
    window = WINDOW_SPAN * span
    tries = SETTLE_TRIES + (KIT_DOUBLINGS if kit else 0)
    for attempt in range(tries):
        final = attempt == tries - 1
        try:
            found = edge(spice, cell, corner, output, input_rises, output_rises, slew, load, window, span)
        except Unfinished:
            if final:
                raise
        else:
            if supply_settled(found, load, corner.vdd):
                return found
            # The output has settled, so a kit cell keeps its timing, and its corner is marked as one whose
            # supply ngspice does not resolve, which keeps its energy and leakage out of the datasheet.
            if final and kit:
                if spice.step not in spice.unsettled:
                    spice.unsettled.append(spice.step)
                return found
            if final:
                raise CharacterisationError(
                    f"{cell.name} {output}: the supply still gives {found['supply_tail']:.4g} A at the end of "
                    f"{window:.3g} s, against {found['supply_end']:.4g} A at the end state's DC point, which over "
                    f"one more window is over {SUPPLY_SHARE:.0%} of the edge's energy plus C VDD^2 (see {spice.folder})")
        window *= 2


def steady_supply(spice, cell, corner, pin, window):
    """Each input state held for a window: the supply current at its DC point and the transient's mean."""
    found = []
    for state in states(cell.inputs):
        set_inputs(spice, cell, corner, state, pin)
        held = spice.values("op\nlet zi1 = i(vdd)\nprint zi1", ["zi1"])["zi1"]
        charge = spice.values("\n".join([
            f"tran {window / 2000:.6g} {window:.6g} 0 {window / 2000:.6g}",
            f"meas tran zqs integ i(vdd) from=0 to={window:.6g}"]), ["zqs"])["zqs"]
        found.append({"when": condition(state), "dc_a": held, "transient_a": charge / window, "window_s": window})
    return found


def supply_resolved(found):
    """Whether every state's transient supply current agrees with its DC point's."""
    if not found:
        raise CharacterisationError("no steady supply run to judge")
    return all(abs(item["transient_a"] - item["dc_a"]) <= SUPPLY_AGREEMENT * abs(item["dc_a"]) for item in found)


def first_window(spice, cell, corner, output, sense, kit=False):
    """The shortest of the growing windows in which both edges finish, with a ramp of 1% of it. The window
    grows eightfold, and for a kit cell then doubles KIT_DOUBLINGS more times."""
    windows = [FIRST_WINDOW_S * WINDOW_GROWTH ** k for k in range(WINDOW_TRIES)]
    if kit:
        windows += [windows[-1] * 2 ** k for k in range(1, KIT_DOUBLINGS + 1)]
    for window in windows:
        try:
            found = [edge(spice, cell, corner, output, rises, rises == (sense == "positive_unate"),
                          0.006 * window, FIRST_LOAD_F, window) for rises in (True, False)]
            return max(item["delay"] + item["slew"] for item in found), max(item["slew"] for item in found)
        except Unfinished:
            if window == windows[-1]:
                raise


def pin_capacitance(spice, corner, ramp, paired=False):
    """Charge over swing on a slow ramp, less the DC current that the pin draws over the same ramp.

    Paired, the rising and falling ramps are taken together, which cancels the standing current without a DC
    sweep. A kit cell at SS -40 C needs this, because its DC points come from the transient op, which left
    nor2_1's A at -12.7 fF rising and 16.2 fF falling through the DC sweep."""
    vdd = corner.vdd
    settle = ramp / 5
    rise_start, fall_start = settle, 2 * settle + ramp
    stop = 3 * settle + 2 * ramp
    lines = ["alter @vin[dc] = 0",
             f"alter @vin[pwl] = [ 0 0 {rise_start:.6g} 0 {rise_start + ramp:.6g} {vdd:g} {fall_start:.6g} {vdd:g} "
             f"{fall_start + ramp:.6g} 0 {stop:.6g} 0 ]",
             f"tran {ramp / 500:.6g} {stop:.6g} 0 {ramp / 500:.6g}",
             f"meas tran zqr integ i(vin) from={rise_start:.6g} to={rise_start + ramp:.6g}",
             f"meas tran zqf integ i(vin) from={fall_start:.6g} to={fall_start + ramp:.6g}"]
    if paired:
        values = spice.values("\n".join(lines), ["zqr", "zqf"])
        both = (values["zqf"] - values["zqr"]) / (2 * vdd)
        return {"rise": both, "fall": both}
    values = spice.values("\n".join(lines + [f"dc vin 0 {vdd:g} {vdd * DC_STEP:.6g}",
                                              f"meas dc zqdc integ i(vin) from=0 to={vdd:g}"]),
                          ["zqr", "zqf", "zqdc"])

    # each measure prints itself; a later print would look in the wrong plot
    # the source's current flows into it, so what it delivers is the negative
    standing = ramp / vdd * values["zqdc"]
    return {"rise": (-values["zqr"] + standing) / vdd, "fall": (values["zqf"] - standing) / vdd}


def self_loaded(spice, cell, corner, output, sense, load, slew, span, kit=False):
    """A chain stage driving `load`: the input slew is set to the output slew twice over.

    Returns the output slew and, for each output edge, the delay plus slew.
    """
    spans = {"rise": span, "fall": span}
    for _ in range(2):
        found = {}
        for input_rises in (True, False):
            output_rises = input_rises == (sense == "positive_unate")
            kind = "rise" if output_rises else "fall"
            found[kind] = settled_edge(spice, cell, corner, output, input_rises, output_rises,
                                       slew, load, spans[kind], kit)
        slew = max(item["slew"] for item in found.values())
        spans = {kind: item["delay"] + item["slew"] for kind, item in found.items()}
    return {"load": load, "slew": slew, **spans}


def geometric(low, high, count=GRID):
    ratio = (high / low) ** (1 / (count - 1))
    return [float(f"{low * ratio ** k:.4g}") for k in range(count)]


def span_estimate(fo1, fo8, load, kind):
    """Delay plus slew of one output edge at a load, straight through the FO1 and FO8 points, never under
    half the FO1 figure."""
    slope = (fo8[kind] - fo1[kind]) / (fo8["load"] - fo1["load"])
    return max(fo1[kind] + slope * (load - fo1["load"]), fo1[kind] / 2)


def slowest(tables):
    """Per grid point, the entry of the side state with the largest delay."""
    if not tables:
        raise CharacterisationError("no side state to choose from")
    rows, columns = len(tables[0]), len(tables[0][0])
    return [[max((table[row][column] for table in tables), key=lambda entry: entry["delay"])
             for column in range(columns)] for row in range(rows)]


def characterise_pin(cell, corner, pin, folder, with_leakage, grid=None, kit=False):
    started = time.monotonic()
    result = {"cell": cell.name, "corner": corner.name, "pin": pin}
    with Run(folder, deck(cell, corner, pin), KIT_TRANSIENT_OP if kit else None) as spice:
        result["transient_op"] = spice.transient_op
        result["supply_unsettled"] = spice.unsettled
        if with_leakage:
            spice.step = "leakage"
            result["leakage"] = leakage(spice, cell, corner, pin, held=not kit)
        if pin is None:
            result["seconds"] = time.monotonic() - started
            return result

        output = cell.output
        groups = side_states(cell.functions[output], cell.inputs, pin)
        if not groups:
            raise CharacterisationError(f"{cell.name}: {pin} never switches {output}")
        sense, first_states = next(iter(groups.items()))
        set_inputs(spice, cell, corner, first_states[0])

        spice.step = "first run"
        try:
            span, slew = first_window(spice, cell, corner, output, sense, kit)
        except Unfinished as error:
            error.leakage = result.get("leakage")
            error.transient_op = spice.transient_op
            raise
        spice.step = "pin capacitance"
        ramp = max(PIN_RAMP_S, PIN_RAMP_SPAN * span)
        capacitance = pin_capacitance(spice, corner, ramp, paired=kit)
        # Each edge on its own, because a wrong standing current moves the two edges apart by the same amount
        # and leaves their mean looking right. At SS -40 C the DC sweep of sky130_fd_sc_hd__nor2_1's A needed
        # the transient op and gave -12.7 fF rising and 16.2 fF falling.
        if min(capacitance.values()) <= 0:
            raise CharacterisationError(f"{cell.name} {pin}: pin capacitance {capacitance['rise']:.3g} F rising and "
                                        f"{capacitance['fall']:.3g} F falling, not both positive (see {spice.folder})")
        pin_load = (capacitance["rise"] + capacitance["fall"]) / 2
        spice.step = "FO1 and FO8"
        fo1 = self_loaded(spice, cell, corner, output, sense, FANOUTS[0] * pin_load, slew, span, kit)
        fo8 = self_loaded(spice, cell, corner, output, sense, FANOUTS[1] * pin_load, fo1["slew"],
                          max(fo1["rise"], fo1["fall"]), kit)
        if grid:
            slews, loads = grid
        else:
            slews = geometric(RANGE_BELOW * fo1["slew"], RANGE_ABOVE * fo8["slew"])
            loads = geometric(RANGE_BELOW * fo1["load"], RANGE_ABOVE * fo8["load"])

        spice.step = "grid"
        arcs = []
        longest = 0.0
        for sense, allowed in groups.items():
            tables = {}
            for input_rises in (True, False):
                output_rises = input_rises == (sense == "positive_unate")
                kind = "rise" if output_rises else "fall"
                per_state = []
                for state in allowed:
                    set_inputs(spice, cell, corner, state)
                    per_state.append([[settled_edge(spice, cell, corner, output, input_rises, output_rises, slew,
                                                    load, span_estimate(fo1, fo8, load, kind), kit)
                                       for load in loads] for slew in slews])
                longest = max(longest, *(entry["window"] for table in per_state for row in table for entry in row))
                chosen = slowest(per_state)
                tables[f"cell_{kind}"] = [[entry["delay"] for entry in row] for row in chosen]
                tables[f"{kind}_transition"] = [[entry["slew"] for entry in row] for row in chosen]
                tables[f"{kind}_power"] = [[entry["energy"] for entry in row] for row in chosen]
            when = None
            if len(groups) > 1:
                when = "|".join(f"({condition(state)})" for state in allowed)
            arcs.append({"output": output, "related": pin, "sense": sense, "when": when,
                         "states": [condition(state) for state in allowed], **tables})

        if kit:
            spice.step = "steady supply"
            result["steady_supply"] = steady_supply(spice, cell, corner, pin, longest)

    result.update({"capacitance": capacitance, "pin_ramp_s": ramp,
                   "survey": {"first_span_s": span, "fo1": fo1, "fo8": fo8},
                   "slews": slews, "loads": loads, "arcs": arcs,
                   "seconds": time.monotonic() - started})
    return result


# cells and corners

def kit_label(kit, grid=None):
    """The name of a kit cell's results and run folders, which carry the library cell whose grid it took."""
    return f"{kit}_on_{grid}" if grid else kit


def characterise_cell(cell, corners, out, pool, kit=False, grids=None, label=None):
    """Every pin of a cell at every corner, as parallel jobs; returns the merged result of each corner.

    A kit cell that has not finished within its last window at a corner is recorded there with the window,
    load and level, and one whose run fails there with the error, as long as some corner has a measurement.
    `grids` gives fixed slew and load indices for each corner in place of the cell's own.
    """
    jobs = []
    for corner in corners:
        pins = cell.inputs or [None]
        for index, pin in enumerate(pins):
            folder = out / corner.name / (label or cell.name) / (pin or "leakage")
            grid = grids[corner.name][pin] if grids else None
            jobs.append((corner, pool.submit(characterise_pin, cell, corner, pin, folder, index == 0, grid, kit)))
    merged = {}
    for corner, job in jobs:
        try:
            result = job.result()
        except Unfinished as error:
            if not kit:
                raise
            merged[corner.name] = {"cell": cell.name, "corner": dataclasses.asdict(corner), "finished": False,
                                   "reason": str(error), "window_s": error.window, "level_v": error.level,
                                   "load_f": error.load,
                                   "leakage": getattr(error, "leakage", None),
                                   "transient_op": getattr(error, "transient_op", [])}
            continue
        except (CharacterisationError, SpiceError) as error:
            # a kit cell is only a reference, so its datasheet states the error instead
            if not kit:
                raise
            merged[corner.name] = {"cell": cell.name, "corner": dataclasses.asdict(corner), "finished": False,
                                   "failed": True, "reason": str(error)}
            continue
        entry = merged.setdefault(corner.name, {
            "cell": cell.name, "corner": dataclasses.asdict(corner), "netlist": str(cell.netlist), "finished": True,
            "functions": {output: function.text for output, function in cell.functions.items()},
            "inputs": {}, "arcs": [], "leakage": None, "slews": {}, "loads": {}, "survey": {}, "transient_op": [],
            "supply_unsettled": [], "seconds": 0.0})
        if not entry["finished"]:
            continue
        if result["transient_op"] and not kit:
            raise CharacterisationError(f"{cell.name} at {corner.name}: ngspice took a DC point from its transient "
                                        f"op in the {result['transient_op'][0]} step, which only a kit cell may use")
        entry["transient_op"] += [step for step in result["transient_op"] if step not in entry["transient_op"]]
        entry["supply_unsettled"] += [step for step in result.get("supply_unsettled", [])
                                      if step not in entry["supply_unsettled"]]
        if result.get("leakage") is not None:
            entry["leakage"] = result["leakage"]
        entry["seconds"] += result["seconds"]
        if result["pin"]:
            entry["inputs"][result["pin"]] = result["capacitance"]
            entry["arcs"] += result["arcs"]
            entry["slews"][result["pin"]] = result["slews"]
            entry["loads"][result["pin"]] = result["loads"]
            entry["survey"][result["pin"]] = result["survey"]
            if "steady_supply" in result:
                entry.setdefault("steady_supply", {})[result["pin"]] = result["steady_supply"]
                entry["supply_resolved"] = (not entry["supply_unsettled"]
                                            and all(supply_resolved(found) for found in entry["steady_supply"].values()))
    if merged and all(entry.get("failed") for entry in merged.values()):
        raise CharacterisationError(f"{cell.name} failed at every corner: "
                                    + "; ".join(entry["reason"] for entry in merged.values()))
    return merged


def write_results(merged, out, label=None):
    paths = []
    for corner, entry in merged.items():
        path = out / corner / f"{label or entry['cell']}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(entry, indent=1) + "\n")
        paths.append(path)
    return paths


def grids_of(out, corners, name, pins):
    """The slew and load indices of each of these pins of a characterised library cell, at each corner.
    A kit cell takes the index of the library pin of the same name."""
    grids = {}
    for corner in corners:
        path = out / corner.name / f"{name}.json"
        try:
            data = json.loads(path.read_text())
            slews, loads = dict(data["slews"]), dict(data["loads"])
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise CharacterisationError(f"{path} gives no slew and load index ({error})") from None
        missing = [pin for pin in pins if not (isinstance(slews.get(pin), list) and isinstance(loads.get(pin), list))]
        if missing:
            raise CharacterisationError(f"{path} gives no slew and load index for pin {' '.join(missing)} "
                                        f"of {' '.join(pins)}")
        grids[corner.name] = {pin: (slews[pin], loads[pin]) for pin in pins}
    return grids


def parse_function(text):
    output, _, function = text.partition("=")
    if not output or not function:
        raise argparse.ArgumentTypeError(f"{text!r} is no OUTPUT=FUNCTION")
    return output.strip(), function.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zuni.characterise")
    parser.add_argument("cells", nargs="*", help="cells of the library, from cells/NAME and the project's netlist")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "zuni.limits.toml")
    parser.add_argument("--kit", nargs=2, action="append", default=[], metavar=("CELL", "OUTPUT=FUNCTION"),
                        help="a kit cell, on its netlist from signoff extract; one that has not finished within "
                             "its last window is recorded")
    parser.add_argument("--kit-grid", action="append", default=[], metavar="CELL",
                        help="kit cells take the slew and load indices of this library cell, pin by pin, so that both are "
                             "compared inside their tables, and are written as KIT_on_CELL.json; given more than "
                             "once, every kit cell runs on each grid")
    parser.add_argument("--corner", action="append", help="only these corners")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)

    try:
        if args.kit_grid and not args.kit:
            raise CharacterisationError("--kit-grid is given without a --kit cell to run on it")
        corners = chosen_corners(args.limits, args.corner)
        cells = [(make_cell(name, args.build / "zuni_extracted" / f"{name}.spice",
                            cell_functions(ROOT / "cells" / name / f"{name}.py")), False, None) for name in args.cells]
        for name, function in args.kit:
            output, text = parse_function(function)
            kit = make_cell(name, args.build / "extracted" / f"{name}.spice", {output: text})
            cells += [(kit, True, grid) for grid in args.kit_grid or [None]]
    except (CharacterisationError, argparse.ArgumentTypeError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    # old results go first, so that a failed run leaves nothing for the Liberty writer or a kit grid
    out = args.build / "char"
    for cell, _, grid in cells:
        for corner in corners:
            (out / corner.name / f"{kit_label(cell.name, grid)}.json").unlink(missing_ok=True)
    jobs = sum(len(corners) * max(len(cell.inputs), 1) for cell, _, _ in cells)
    started = time.monotonic()
    failed = False
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, os.cpu_count() or 1, jobs))) as pool:
        for cell, kit, grid in cells:
            label = kit_label(cell.name, grid)
            try:
                grids = grids_of(out, corners, grid, cell.inputs) if grid else None
                merged = characterise_cell(cell, corners, out, pool, kit, grids, label)
            except (CharacterisationError, SpiceError, OSError) as error:
                print(f"characterise: {error}", file=sys.stderr)
                failed = True
                continue
            for corner, entry in merged.items():
                if grid:
                    entry["grid"] = grid
                if entry.get("failed"):
                    print(f"{label} has no figures at {corner}, because its run failed: {entry['reason']}")
                elif not entry["finished"]:
                    print(f"{label} has not finished within its last window at {corner}: {entry['reason']}")
                if entry.get("supply_resolved") is False:
                    print(f"{label} at {corner}: ngspice does not resolve its supply current, so its leakage and "
                          f"energy are not for the datasheet")
                if entry.get("supply_unsettled"):
                    print(f"{label} at {corner}: the supply had not settled at the end of the last window in these "
                          f"steps, which keep their timing: {', '.join(entry['supply_unsettled'])}")
                if entry.get("transient_op"):
                    print(f"{label} at {corner} has DC points from ngspice's transient op ({KIT_TRANSIENT_OP}) "
                          f"in these steps: {', '.join(entry['transient_op'])}")
            for path in write_results(merged, out, label):
                print(f"wrote {path}")
    print(f"characterised {len(cells)} cells at {len(corners)} corners, {jobs} ngspice runs, "
          f"{time.monotonic() - started:.1f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
