"""SC-DTPMOS margins of a cell on its extracted netlist, for the margin command benches."""

import contextlib
import dataclasses
import json
import math
import re
from pathlib import Path

import numpy as np

from zuni.characterise import cell_functions
from zuni.extracted import PS2NW_MODEL
from zuni.logic import Function, LogicError
from zuni.pincap import DEVICE_MODEL, rails, read_subckt
from zuni.spice import GMIN, Session, SpiceError

RESET_BAND_V = 0.010
SWING = 0.10
FANOUT = 4

# first run: both edges in windows that grow eightfold until the output settles within 2% of its rail
FIRST_WINDOW_S = 100e-9
WINDOW_GROWTH = 8
WINDOW_TRIES = 8
SETTLED = 0.02
FIRST_RAMP = 0.01
POINTS = 2000
LEAD = 0.02

SLEW_LOW, SLEW_HIGH = 0.2, 0.8

# margin runs: one edge from the DC point, then the input is held for 50 spans of the first run
HOLD_SPANS = 50
POINTS_PER_SPAN = 200

# At SS -40 C a floating well sits where femtoamp currents balance. Newton's method needs more than
# ngspice's default 100 iterations to find the DC point with the loads' wells floating, and gmin and
# source stepping fail there. Where Newton fails all the same (every well floats once the switch is
# gone), ngspice goes straight to its transient op, 10 s in steps of at most 10 ms, and the start is
# reported as unsettled.
DC_ITERATIONS = 1000
TRANSIENT_OP = "optran 1 0 0 10m 10 0"

# lowest supply: bisection between 0.05 V and the corner's supply, each edge in windows from 12 spans
SUPPLY_FLOOR_V = 0.05
SUPPLY_STEPS = 7
SUPPLY_WINDOW_SPANS = 12
SUPPLY_TRIES = 5
SUPPLY_POINTS = 500

MODEL = "zuni_ps2nw"


class MarginError(SpiceError):
    pass


@dataclasses.dataclass(frozen=True)
class Stage:
    input: str
    well: str


@dataclasses.dataclass(frozen=True)
class Switch:
    device: str
    terminal: int


@dataclasses.dataclass(frozen=True)
class Junction:
    device: str
    model: str
    side: str
    into_well: int


@dataclasses.dataclass(frozen=True)
class Island:
    area_um2: float
    perimeter_um: float


@dataclasses.dataclass
class Bench:
    subckt: object
    input: str
    output: str
    power: list
    ground: list
    output_follows: bool
    stages: list
    islands: dict
    junctions: dict
    switches: dict

    @property
    def cell(self):
        return self.subckt.name

    @property
    def substrate(self):
        return next((port for port in self.ground if port.upper() == "VNB"), self.ground[0])


@dataclasses.dataclass
class StageResult:
    stage: Stage
    delay_s: float
    reset_s: float
    well_high_v: float
    well_low_v: float
    diode_a: float
    junction_a: float
    switch_peak_a: float = None

    @property
    def reset_ratio(self):
        return None if self.reset_s is None else self.reset_s / self.delay_s


@dataclasses.dataclass
class Waveform:
    time: np.ndarray
    values: dict
    supply: float
    rises: bool
    edge_s: float
    unsettled: bool = False

    def __getitem__(self, name):
        return self.values[name.lower()]


# arguments and netlist

def parse_stage(text):
    name, _, well = text.partition(":")
    if not name or not well or ":" in well:
        raise MarginError(f"{text!r} is no INPUT:WELL")
    return name.strip(), well.strip()


def element_nets(words):
    if words[0][0].lower() == "x" and len(words) >= 6 and DEVICE_MODEL.fullmatch(words[5]):
        return words[1:5]
    if words[0][0].lower() in "crdvil" and len(words) >= 3:
        return words[1:3]
    return [word for word in words[1:-1] if "=" not in word]


def spelled(subckt, name):
    """The net as the netlist spells it: Magic writes inner nets in lower case and ports as the schematic does."""
    nets = {*subckt.ports, *(net for words in subckt.elements for net in element_nets(words))}
    found = sorted(net for net in nets if net.lower() == name.lower())
    if not found:
        raise MarginError(f"subckt {subckt.name} has no net {name}")
    if len(found) > 1:
        raise MarginError(f"{name} matches {', '.join(found)} in subckt {subckt.name}")
    return found[0]


def transistors(subckt):
    found = []
    for words in subckt.elements:
        if words[0][0].lower() != "x":
            continue
        model = DEVICE_MODEL.fullmatch(words[5]) if len(words) >= 6 else None
        if not model:
            raise MarginError(f"{' '.join(words[:6])} is no kit transistor, and the margins take kit transistors only")
        found.append((words, model[1].lower()))
    return found


def find_switches(subckt, stage, ground):
    """Every NMOS finger gated by the stage's input with one diffusion on its well and the other on ground."""
    found = []
    grounds = {port.lower() for port in ground}
    for words, kind in transistors(subckt):
        drain, gate, source, body = (net.lower() for net in words[1:5])
        if kind != "n" or gate != stage.input.lower() or body not in grounds:
            continue
        if drain == stage.well.lower() and source in grounds:
            found.append(Switch(words[0], 3))
        elif source == stage.well.lower() and drain in grounds:
            found.append(Switch(words[0], 1))
    if not found:
        raise MarginError(f"subckt {subckt.name} has no switch from {stage.well} to {'/'.join(ground)} "
                          f"gated by {stage.input}")
    return found


def well_junctions(subckt, well):
    """The diffusion junctions on the well. A junction's forward current runs from its p side to its n side."""
    found = []
    well = well.lower()
    for words, kind in transistors(subckt):
        body = words[4].lower()
        for side, net in (("d", words[1].lower()), ("s", words[3].lower())):
            if (net == well) == (body == well):
                continue
            n_side = net if kind == "n" else body
            found.append(Junction(words[0], words[5].lower(), side, 1 if n_side == well else -1))
    return found


def read_islands(path, wells):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
        islands = {entry["net"].lower(): Island(float(entry["area_um2"]), float(entry["perimeter_um"]))
                   for entry in report["islands"]}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise MarginError(f"{path} is no island report ({error!r})") from None
    found = {}
    for well in wells:
        island = islands.get(well.lower())
        if island is None:
            raise MarginError(f"{path} has no island {well}")
        if not (island.area_um2 > 0 and island.perimeter_um > 0):
            raise MarginError(f"{path}: island {well} has no positive area and perimeter")
        found[well] = island
    return found


def cell_sense(source, output, inputs):
    """Whether the output follows the single input, from the FUNCTION of the cell's Hdl21 source."""
    functions = cell_functions(source)
    if output not in functions:
        raise MarginError(f"{source} gives no function of {output}")
    try:
        function = Function(functions[output])
        if set(function.inputs) - set(inputs):
            raise MarginError(f"{output} = {function.text} names no input of the cell")
        low, high = function({name: 0 for name in inputs}), function({name: 1 for name in inputs})
    except LogicError as error:
        raise MarginError(f"{source}: {error}") from None
    if low == high:
        raise MarginError(f"{output} = {function.text} does not switch with {' '.join(inputs)}")
    return high


def describe(netlist, cell, output, stages, source, islands, switch=False):
    subckt = read_subckt(netlist, cell)
    power, ground = rails(subckt)
    output = spelled(subckt, output)
    if output not in subckt.ports:
        raise MarginError(f"{output} is no port of {subckt.name}")
    inputs = [port for port in subckt.ports if port not in power + ground + [output]]
    if len(inputs) != 1:
        raise MarginError(f"the margins take a cell with one input, and {subckt.name} has {' '.join(inputs) or 'none'}")
    if not stages:
        raise MarginError("give each SC stage as INPUT:WELL")
    resolved = [Stage(spelled(subckt, name), spelled(subckt, well)) for name, well in stages]
    for stage in resolved:
        if stage.well in subckt.ports or stage.input in power + ground:
            raise MarginError(f"{stage.input}:{stage.well} is no SC stage: its well must be an inner net "
                              f"and its input a signal")
    wells = [stage.well for stage in resolved]
    if len(set(wells)) != len(wells):
        raise MarginError(f"each well takes one stage, and {' '.join(wells)} repeats one")
    follows = cell_sense(source, output, inputs)
    return Bench(subckt, inputs[0], output, power, ground, follows, resolved,
                 read_islands(islands, wells),
                 {well: well_junctions(subckt, well) for well in wells},
                 {stage.well: find_switches(subckt, stage, ground) for stage in resolved} if switch else {})


# deck

def diode_card(path=PS2NW_MODEL):
    """The kit's ps2nw diode with no capacitance, which the netlist already holds as an island capacitor."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MarginError(f"{path}: {error}") from None
    match = re.search(r"^\.model\s+(\S+)\s+d\b.*?(?=^\s*$|^\.|\Z)", text, re.M | re.S | re.I)
    if not match:
        raise MarginError(f"{path} holds no diode model")
    lines = []
    for line in match[0].rstrip().splitlines():
        line = re.sub(r";.*", "", line).rstrip()
        if re.match(r"\+\s*(cj|cjsw)\s*=", line, re.I):
            line = re.sub(r"=.*", "= 0", line)
        # ikr is zero, which ngspice only warns about; the multipliers scale the capacitance alone
        if re.match(r"\+\s*(ikr|\w+junction_mult)\s*=", line, re.I) or line.startswith("*"):
            continue
        lines.append(line)
    card = "\n".join(lines).replace(match[1], MODEL, 1)
    if not re.search(r"^\+\s*cj\s*= 0$", card, re.M) or not re.search(r"^\+\s*cjsw\s*= 0$", card, re.M):
        raise MarginError(f"{path}: the ps2nw model has no cj and cjsw to set to zero")
    return card


def switch_source(index):
    return f"vzuni_switch{index}"


def diode_source(index):
    return f"vzuni_ps2nw{index}"


def probed_netlist(bench, extra=()):
    """The cell with a 0 V source in series with each switch finger and the ps2nw diode on each well."""
    lines = [f".subckt {bench.cell} {' '.join(bench.subckt.ports)}"]
    order = [switch for switches in bench.switches.values() for switch in switches]
    added = []
    for words in bench.subckt.elements:
        words = list(words)
        for index, switch in enumerate(order):
            if switch.device == words[0]:
                added.append(f"{switch_source(index)} zuni_switch{index} {words[switch.terminal]} 0")
                words[switch.terminal] = f"zuni_switch{index}"
        lines.append(" ".join(words))
    for index, stage in enumerate(bench.stages):
        island = bench.islands[stage.well]
        added.append(f"{diode_source(index)} {bench.substrate} zuni_ps2nw{index} 0")
        added.append(f"dzuni_ps2nw{index} zuni_ps2nw{index} {stage.well} {MODEL} "
                     f"area={island.area_um2:.6g} pj={island.perimeter_um:.6g}")
    return "\n".join(lines + added + list(extra) + [f".ends {bench.cell}"]) + "\n"


def instance(bench, name, input_node, output_node):
    nodes = []
    for port in bench.subckt.ports:
        if port == bench.input:
            nodes.append(input_node)
        elif port == bench.output:
            nodes.append(output_node)
        elif port in bench.power:
            nodes.append("vdd")
        else:
            nodes.append("0")
    return f"{name} {' '.join(nodes)} {bench.cell}"


def deck(bench, header, netlist, vdd, card, loads=FANOUT):
    lines = [f"* {bench.cell} SC-DTPMOS margins, FO{loads}",
             f'.include "{Path(header).resolve()}"',
             f'.include "{Path(netlist).resolve()}"',
             f".option gmin={GMIN:g} itl1={DC_ITERATIONS}",
             card,
             f"vdd vdd 0 {vdd:g}",
             "vin in 0 dc 0 pwl(0 0 1 0)",
             instance(bench, "xdut", "in", "out")]
    lines += [instance(bench, f"xload{k}", "out", f"load{k}") for k in range(1, loads + 1)]
    return "\n".join(lines + [".end"]) + "\n"


def probe(bench, net):
    if net == bench.input:
        return "v(in)"
    if net == bench.output:
        return "v(out)"
    return f"v(xdut.{net.lower()})"


def junction_vector(junction):
    return f"@m.xdut.{junction.device.lower()}.m{junction.model}[ib{junction.side}]"


def vectors(bench, switch=False):
    found = ["v(in)", "v(out)"]
    for index, stage in enumerate(bench.stages):
        found += [probe(bench, stage.input), probe(bench, stage.well), f"i(v.xdut.{diode_source(index)})"]
        found += [junction_vector(junction) for junction in bench.junctions[stage.well]]
    if switch:
        count = sum(len(switches) for switches in bench.switches.values())
        found += [f"i(v.xdut.{switch_source(index)})" for index in range(count)]
    return list(dict.fromkeys(found))


# runs

@contextlib.contextmanager
def session(folder, text):
    with Session(folder, text) as spice:
        spice.command("\n".join(["set wr_singlescale", "set wr_vecnames", TRANSIENT_OP]))
        yield spice


def read_waveforms(path, names):
    path = Path(path)
    try:
        with open(path) as stream:
            header = stream.readline().split()
            data = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise MarginError(f"{path}: {error}") from None
    expected = ["time", *(name.lower() for name in names)]
    if [name.lower() for name in header] != expected or data.shape[1] != len(expected) or len(data) < 3:
        raise MarginError(f"{path} does not hold the vectors {' '.join(expected)}")
    if not np.all(np.isfinite(data)):
        raise MarginError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MarginError(f"{path}: its time does not increase")
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(expected[1:])}


def edge(spice, names, supply, rises, ramp, hold, step, label):
    """One input edge from the DC point, then the input held; returns every vector in names."""
    first, last = (0.0, supply) if rises else (supply, 0.0)
    lead = LEAD * (ramp + hold)
    stop = lead + ramp + hold
    log = spice.command("\n".join([
        f"alter @vdd[dc] = {supply:.6g}",
        f"alter @vin[dc] = {first:.6g}",
        f"alter @vin[pwl] = [ 0 {first:.6g} {lead:.6g} {first:.6g} {lead + ramp / 2:.6g} {supply / 2:.6g} "
        f"{lead + ramp:.6g} {last:.6g} {stop:.6g} {last:.6g} ]",
        # device currents such as @m...[ibd] are kept over time only when saved by name before tran
        f"save {' '.join(names)}",
        f"tran {stop / POINTS:.6g} {stop:.6g} 0 {step:.6g}",
        f"wrdata {label}.txt {' '.join(names)}",
        "destroy all"]))
    time, values = read_waveforms(spice.folder / f"{label}.txt", names)
    return Waveform(time, values, supply, rises, lead + ramp / 2, "Transient op started" in log)


# waveform measures

def crossing(time, values, level, rising=None, after=None):
    """The first time at or after `after` that values cross level, by linear interpolation, or None."""
    start = 0 if after is None else int(np.searchsorted(time, after))
    for k in range(max(start, 1), len(time)):
        before, now = values[k - 1] < level, values[k] < level
        if before == now or (rising is not None and rising != before):
            continue
        share = (level - values[k - 1]) / (values[k] - values[k - 1])
        found = float(time[k - 1] + share * (time[k] - time[k - 1]))
        if after is None or found >= after:
            return found
    return None


def settle_time(time, values, band, start):
    """The time from which values stay within band of zero to the end, or None if they end outside it."""
    first = int(np.searchsorted(time, start))
    if first >= len(time):
        raise MarginError("the window starts after the run ends")
    if abs(values[-1]) > band:
        return None
    outside = np.nonzero(np.abs(values[first:]) > band)[0]
    if not len(outside):
        return float(start)
    k = first + int(outside[-1])
    level = band if values[k] > 0 else -band
    share = (values[k] - level) / (values[k] - values[k + 1])
    return float(time[k] + share * (time[k + 1] - time[k]))


def value_at(time, values, at):
    return float(np.interp(at, time, values))


def lowest(time, values, after):
    first = int(np.searchsorted(time, after))
    k = first + int(np.argmin(values[first:]))
    return float(values[k]), float(time[k])


def highest(time, values, start, stop):
    window = (time >= start) & (time <= stop)
    if not window.any():
        raise MarginError(f"no time point between {start:.4g} s and {stop:.4g} s")
    return float(values[window].max())


def output_rises(bench, rises):
    return rises == bench.output_follows


def delay(bench, wave):
    """The cell's delay on this edge of its input: input at half supply to the output at half supply."""
    half = wave.supply / 2
    start = crossing(wave.time, wave["v(in)"], half, wave.rises)
    end = crossing(wave.time, wave["v(out)"], half, output_rises(bench, wave.rises), start)
    if start is None or end is None:
        raise MarginError(f"{bench.output} of {bench.cell} does not cross half supply after its input "
                          f"{'rises' if wave.rises else 'falls'}")
    return end - start


def output_slew(bench, wave):
    low, high = SLEW_LOW * wave.supply, SLEW_HIGH * wave.supply
    up = output_rises(bench, wave.rises)
    first = crossing(wave.time, wave["v(out)"], low if up else high, up)
    last = crossing(wave.time, wave["v(out)"], high if up else low, up, first)
    if first is None or last is None:
        raise MarginError(f"{bench.output} of {bench.cell} makes no full 20% to 80% swing")
    return last - first


def direction(wave, name):
    """+1 where the net starts low and ends high in this run, -1 the other way, 0 where it stays."""
    values, half = wave[name], wave.supply / 2
    if values[0] < half < values[-1]:
        return 1
    if values[0] > half > values[-1]:
        return -1
    return 0


def settles(bench, wave, swing):
    end = wave.supply if output_rises(bench, wave.rises) else 0.0
    return abs(wave["v(out)"][-1] - end) <= swing * wave.supply


def starts_at_rail(bench, wave, swing):
    start = 0.0 if output_rises(bench, wave.rises) else wave.supply
    return abs(wave["v(out)"][0] - start) <= swing * wave.supply


# first run

def time_scale(spice, bench, vdd):
    """Delay plus slew of the slower edge and the slower output slew, in the first window where both settle."""
    window = FIRST_WINDOW_S
    for _ in range(WINDOW_TRIES):
        waves = [edge(spice, ["v(in)", "v(out)"], vdd, rises, FIRST_RAMP * window, window, window / POINTS,
                      f"first_{'rise' if rises else 'fall'}") for rises in (True, False)]
        if all(settles(bench, wave, SETTLED) for wave in waves):
            slews = [output_slew(bench, wave) for wave in waves]
            return max(delay(bench, wave) + slew for wave, slew in zip(waves, slews)), max(slews)
        window *= WINDOW_GROWTH
    raise MarginError(f"{bench.output} of {bench.cell} does not settle within {SETTLED:.0%} of its rail "
                      f"in {window / WINDOW_GROWTH:.3g} s at {vdd:g} V")


# margins

def stage_margins(bench, stage, index, waves, switch=False):
    """Reset and level while the stage's input is high from the run where it rises, the kick from the other."""
    by_direction = {direction(wave, probe(bench, stage.input)): wave for wave in waves}
    if set(by_direction) != {1, -1}:
        raise MarginError(f"{stage.input} does not switch between the rails in both runs of {bench.cell}")
    rising, falling = by_direction[1], by_direction[-1]
    well = probe(bench, stage.well)

    # reset and the settled level, once the input has risen from its DC low
    start = crossing(rising.time, rising[probe(bench, stage.input)], rising.supply / 2, True)
    reset = settle_time(rising.time, rising[well], RESET_BAND_V, start)
    end = rising.time[-1]
    settled = highest(rising.time, rising[well], end - (end - rising.edge_s) / 2, end)
    # the DC point of the other run is the well after an endless high input
    high = max(settled, float(falling[well][0]))

    # the kick below ground as the input falls from its DC high, and the junction currents there
    low, at = lowest(falling.time, falling[well], falling.edge_s)
    diode = value_at(falling.time, falling[f"i(v.xdut.{diode_source(index)})"], at)
    junction = diode + sum(item.into_well * value_at(falling.time, falling[junction_vector(item)], at)
                           for item in bench.junctions[stage.well])

    result = StageResult(stage, delay(bench, rising), None if reset is None else reset - start,
                         high, low, diode, junction)
    if switch:
        first = sum(len(bench.switches[other.well]) for other in bench.stages[:index])
        count = len(bench.switches[stage.well])
        current = sum(rising[f"i(v.xdut.{switch_source(k)})"] for k in range(first, first + count))
        result.switch_peak_a = float(np.max(current))
    return result


def margin_runs(spice, bench, vdd, span, slew, switch=False):
    names = vectors(bench, switch)
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    hold = HOLD_SPANS * span
    step = span / POINTS_PER_SPAN
    return [edge(spice, names, vdd, rises, ramp, hold, step, "rise" if rises else "fall") for rises in (True, False)]


# lowest supply

class SupplyCheck:
    """Whether the output settles within 10% of each rail after both input edges from their DC points.

    Each edge gets windows of 12 spans of the corner's first run, growing eightfold up to five times. A
    lower supply is never faster, so an edge starts from the window that a higher supply already needed.
    """

    def __init__(self, spice, bench, span):
        self.spice, self.bench, self.span = spice, bench, span
        self.needed = {True: {}, False: {}}

    def __call__(self, supply):
        for rises in (True, False):
            first = max((tries for volts, tries in self.needed[rises].items() if volts >= supply), default=0)
            for attempt in range(first, SUPPLY_TRIES):
                window = SUPPLY_WINDOW_SPANS * self.span * WINDOW_GROWTH ** attempt
                wave = edge(self.spice, ["v(in)", "v(out)"], supply, rises, FIRST_RAMP * window, window,
                            window / SUPPLY_POINTS, f"supply_{'rise' if rises else 'fall'}")
                if not starts_at_rail(self.bench, wave, SWING):
                    return False
                if settles(self.bench, wave, SWING):
                    self.needed[rises][supply] = attempt
                    break
            else:
                return False
        return True


def lowest_supply(passes, floor, top, steps=SUPPLY_STEPS):
    """The lowest passing supply by bisection with a fixed number of steps.

    Returns None when the top fails. A floor that passes is returned as it is, since the search does not
    go below it.
    """
    if not passes(top):
        return None
    if passes(floor):
        return floor
    low, high = floor, top
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


# worst over the stages

def worst_reset(results):
    ratios = [result.reset_ratio for result in results]
    return None if None in ratios else max(ratios)


def worst_high(results):
    return max(result.well_high_v for result in results)


def worst_low(results):
    return min(result.well_low_v for result in results)


def greatest(results, name):
    values = [getattr(result, name) for result in results]
    if any(value is None or not math.isfinite(value) for value in values):
        raise MarginError(f"{name} is missing on a stage")
    return max(values)
