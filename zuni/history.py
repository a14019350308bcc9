"""Well history of a cell: one arc's delay after its wells were disturbed for a growing time, against its Liberty."""

import argparse
import dataclasses
import math
import re
from pathlib import Path

from liberty.parser import parse_liberty

from zuni import characterise
from zuni.characterise import ROOT, DELAY_POINT, SETTLED, SLEW_HIGH, SLEW_LOW, STARTS_AT_RAIL, WINDOW_SPAN
from zuni.logic import side_states
from zuni.pincap import read_subckt
from zuni.spice import Session, SpiceError, read_values
from zuni.verilog import text

GENERATOR = "benches/sc_history.py"

# every bench that writes a history file, and the name of the time that it sweeps
SWEPT = {GENERATOR: "pulse_us", "benches/ncb_history.py": "gap_us"}

LIMIT = 0.05

# what a history file states where no pulse of the sweep holds
NONE = "none"

EDGE = {True: "rise", False: "fall"}
ROW = re.compile(r"[-+.\deE]+")

# pulse lengths, in delays of the pulse's leading edge at the same slew and load
MULTIPLES = (1, 1.5, 2, 3, 4, 5, 7, 10, 15, 20, 30, 50)

# Liberty units, and the factors from them to SI
TIME_UNIT = ("1ns", 1e-9)
LOAD_UNIT = ([1, "ff"], 1e-15)


class HistoryError(Exception):
    pass


def shown(path, root=ROOT):
    """A path as the history file and its messages give it, from the project's root where it lies under it."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(root))
    except ValueError:
        return str(path)


def multiples(text, what="pulse"):
    """A command line's comma-separated list of positive multiples of a delay."""
    try:
        values = [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is no list of numbers") from None
    if not values or any(not value > 0 for value in values):
        raise argparse.ArgumentTypeError(f"{text!r}: every {what} must be longer than zero")
    return values


@dataclasses.dataclass(frozen=True)
class Arc:
    """The measured edge: the input's trailing edge of the pulse, and the output edge it starts."""
    input: str
    output: str
    input_rises: bool
    output_rises: bool

    @property
    def sense(self):
        return "positive_unate" if self.input_rises == self.output_rises else "negative_unate"

    @property
    def table(self):
        return "cell_rise" if self.output_rises else "cell_fall"

    @property
    def unit_table(self):
        return "cell_fall" if self.output_rises else "cell_rise"

    @property
    def transition(self):
        return "rise_transition" if self.output_rises else "fall_transition"

    def describe(self):
        level = "low" if self.input_rises else "high"
        return (f"{self.input} {EDGE[self.input_rises]} to {self.output} {EDGE[self.output_rises]}, "
                f"after {self.input} is held {level} for the pulse")


@dataclasses.dataclass(frozen=True)
class Point:
    """One grid point of the Liberty's tables, in SI units."""
    slew: float
    load: float
    delay: float
    transition: float
    unit: float


@dataclasses.dataclass(frozen=True)
class Shortest:
    """The shortest holding pulse, all None where no pulse of the sweep holds, and the longest pulse's fraction
    over the reference."""
    pulse: float
    delays: float
    width: float
    first: bool
    longest: float = None


# cell and arc

def check_arc(cell, arc):
    if arc.input not in cell.inputs:
        raise HistoryError(f"{cell.name} has no input {arc.input}")
    if arc.output not in cell.functions:
        raise HistoryError(f"{cell.name} has no output {arc.output}")
    groups = side_states(cell.functions[arc.output], cell.inputs, arc.input)
    if arc.sense not in groups:
        raise HistoryError(f"{cell.name}: {arc.output} = {cell.functions[arc.output].text} is not "
                           f"{arc.sense} in {arc.input}, so {arc.describe()} is no arc of the cell")
    return groups[arc.sense][0]


def well_nets(netlist, cell):
    """Inner nets that hold a PMOS body, in the order of the netlist."""
    try:
        subckt = read_subckt(netlist, cell)
    except SpiceError as error:
        raise HistoryError(str(error)) from None
    ports = {port.lower() for port in subckt.ports}
    found = []
    for words in subckt.elements:
        if words[0].lower().startswith("x") and len(words) > 5 and "pfet" in words[5].lower():
            body = words[4].lower()
            if body not in ports and body not in found:
                found.append(body)
    if not found:
        raise HistoryError(f"{cell} has no PMOS whose body is an inner net")
    return found


# Liberty

def liberty_point(path, cell, arc):
    """The middle slew and the middle load of the arc's tables, and the tables' values there."""
    path = Path(path)
    if not path.is_file():
        raise HistoryError(f"{path}: no such Liberty")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise HistoryError(f"{path}: liberty-parser cannot read it ({error})") from None
    units = text(library.get("time_unit")), library.get_attributes("capacitive_load_unit")
    if units != (TIME_UNIT[0], [LOAD_UNIT[0]]):
        raise HistoryError(f"{path}: time must be in {TIME_UNIT[0]} and loads in fF")

    cells = [group for group in library.get_groups("cell") if text(group.args[0]) == cell]
    if len(cells) != 1:
        raise HistoryError(f"{path} has {len(cells)} cells named {cell}")
    pins = [group for group in cells[0].get_groups("pin") if text(group.args[0]) == arc.output]
    if len(pins) != 1:
        raise HistoryError(f"{path}: cell {cell} has {len(pins)} pins named {arc.output}")
    timings = [group for group in pins[0].get_groups("timing") if text(group.get("related_pin")) == arc.input]
    if len(timings) != 1:
        raise HistoryError(f"{path}: pin {cell}/{arc.output} has {len(timings)} timing groups from {arc.input}")
    timing = timings[0]
    if text(timing.get("timing_sense")) != arc.sense:
        raise HistoryError(f"{path}: {cell} {arc.input} to {arc.output} is {text(timing.get('timing_sense'))}, "
                           f"not {arc.sense}")

    found, indices = {}, None
    for name in (arc.table, arc.transition, arc.unit_table):
        where = f"{path}: {cell}/{arc.output} {name}"
        try:
            table = timing.get_group(name)
            slews, loads = table.get_array("index_1")[0], table.get_array("index_2")[0]
            values = table.get_array("values")
        except (AssertionError, AttributeError, IndexError, TypeError, ValueError) as error:
            raise HistoryError(f"{where} cannot be read ({error})") from None
        if len(slews) % 2 == 0 or len(loads) % 2 == 0:
            raise HistoryError(f"{where}: a {len(slews)} by {len(loads)} table has no middle point")
        if values.shape != (len(slews), len(loads)):
            raise HistoryError(f"{where}: values are {values.shape}, not {len(slews)} by {len(loads)}")
        if indices is not None and (list(slews), list(loads)) != indices:
            raise HistoryError(f"{where}: the indices differ from those of {arc.table}")
        indices = (list(slews), list(loads))
        found[name] = float(values[len(slews) // 2][len(loads) // 2])

    slews, loads = indices
    figures = [slews[len(slews) // 2], loads[len(loads) // 2], *found.values()]
    if not all(math.isfinite(value) and value > 0 for value in figures):
        raise HistoryError(f"{path}: {cell}/{arc.output} has a middle point that is not positive ({figures})")
    scale = TIME_UNIT[1]
    return Point(float(slews[len(slews) // 2]) * scale, float(loads[len(loads) // 2]) * LOAD_UNIT[1],
                 found[arc.table] * scale, found[arc.transition] * scale, found[arc.unit_table] * scale)


# simulation

def pulse(spice, cell, corner, arc, point, held, wells):
    """The arc's delay after the input leaves its rest level for `held` seconds at the pulse level.

    The run starts from the DC point at rest, so each well starts at its leakage balance. The pulse
    is flat for `held` between two ramps of the table's slew, each with a corner at its midpoint.
    """
    vdd = corner.vdd
    mid = DELAY_POINT * vdd
    rest, level = (vdd, 0.0) if arc.input_rises else (0.0, vdd)
    ramp = point.slew / (SLEW_HIGH - SLEW_LOW)
    span = point.delay + point.transition
    lead = ramp
    top = lead + ramp
    trail = top + held
    stop = trail + ramp + WINDOW_SPAN * span
    out = f"out_{arc.output}"
    trigger = "rise" if arc.input_rises else "fall"
    target = "rise" if arc.output_rises else "fall"

    probes = []
    for k, net in enumerate(wells):
        probes += [f"meas tran zw{k} find v(xcell.{net}) at={trail:.6g}", f"let zs{k} = v(xcell.{net})[0]"]
    log = spice.command("\n".join([
        f"alter cload_{arc.output} = {point.load:.6g}",
        f"alter @vin[dc] = {rest:g}",
        f"alter @vin[pwl] = [ 0 {rest:g} {lead:.6g} {rest:g} {lead + ramp / 2:.6g} {mid:g} {top:.6g} {level:g} "
        f"{trail:.6g} {level:g} {trail + ramp / 2:.6g} {mid:g} {trail + ramp:.6g} {rest:g} {stop:.6g} {rest:g} ]",
        f"tran {stop / 2000:.6g} {stop:.6g} 0 {span / 200:.6g}",
        f"meas tran zd trig v(in) val={mid:g} td={trail:.6g} {trigger}=1 "
        f"targ v({out}) val={mid:g} td={trail:.6g} {target}=1",
        *probes,
        f"let zv0 = v({out})[0]",
        f"let zv1 = v({out})[length(time)-1]",
        "print zv0 zv1 " + " ".join(f"zs{k}" for k in range(len(wells)))]))
    names = ["zd", "zv0", "zv1"] + [f"zw{k}" for k in range(len(wells))] + [f"zs{k}" for k in range(len(wells))]
    values = read_values(log, names)

    # the output rests where the measured edge takes it
    end = vdd if arc.output_rises else 0.0
    if abs(values["zv0"] - end) > STARTS_AT_RAIL * vdd:
        raise HistoryError(f"{cell.name} {arc.output} starts at {values['zv0']:.4g} V, not within "
                           f"{STARTS_AT_RAIL:.0%} of {end:g} V (see {spice.folder})")
    if abs(values["zv1"] - end) > SETTLED * vdd:
        raise HistoryError(f"{cell.name} {arc.output} is at {values['zv1']:.4g} V at the end, not within "
                           f"{SETTLED:.0%} of {end:g} V (see {spice.folder})")
    return {"held": held, "delay": values["zd"],
            "wells": {net: values[f"zw{k}"] for k, net in enumerate(wells)},
            "start": {net: values[f"zs{k}"] for k, net in enumerate(wells)}}


def deck(cell, corner, arc):
    return characterise.deck(cell, corner, arc.input)


def sweep(cell, corner, arc, point, multiples, folder, wells):
    """Every pulse of the sweep in one ngspice process, so the models load once."""
    side = check_arc(cell, arc)
    rows = []
    with Session(folder, deck(cell, corner, arc)) as spice:
        characterise.set_inputs(spice, cell, corner, side)
        for multiple in multiples:
            try:
                found = pulse(spice, cell, corner, arc, point, multiple * point.unit, wells)
            except SpiceError as error:
                raise HistoryError(f"{cell.name} at {corner.name}, pulse of {multiple:g} delays: {error}") from None
            rows.append({"multiple": multiple, **found})
    return rows


# the pick

def over(delay, reference):
    return delay / reference - 1


def shortest(results, limit=LIMIT):
    """The shortest pulse from which every longer one holds the delay within `limit` of the reference.

    `results` pairs each pulse with its delay's fraction over the reference, in any order. A delay
    that is short by more than the limit fails as well, because the Liberty does not hold for it either.
    """
    pairs = sorted(results)
    if not pairs:
        raise HistoryError("no pulse to choose from")
    pulses = [pulse for pulse, _ in pairs]
    if len(set(pulses)) != len(pulses):
        raise HistoryError(f"pulses repeat in the sweep ({pulses})")
    if not all(math.isfinite(value) for pair in pairs for value in pair):
        raise HistoryError(f"the sweep holds a value that is not finite ({pairs})")
    chosen = None
    for pulse, fraction in reversed(pairs):
        if abs(fraction) > limit:
            break
        chosen = pulse
    if chosen is None:
        raise HistoryError(f"the longest pulse, {pairs[-1][0]:.4g}, is {pairs[-1][1]:+.2%} off the reference, "
                           f"outside {limit:.0%}, so no pulse holds")
    return chosen


# the history file

def percent(fraction):
    # adding zero turns a rounded -0.000 into 0.000
    return f"{round(fraction * 100, 3) + 0.0:.3f}"


def table_lines(arc, point, rows, wells, column=SWEPT[GENERATOR]):
    unit = arc.unit_table.split("_")[1]
    header = [f"{unit}_delays", column, f"{arc.table.split('_')[1]}_ns", "over_pct"]
    header += [f"{net}_mv" for net in wells]
    body = [[f"{row['multiple']:g}", f"{row['held'] * 1e6:.6g}", f"{row['delay'] * 1e9:.6g}",
             percent(over(row["delay"], point.delay))] + [f"{row['wells'][net] * 1e3:.2f}" for net in wells]
            for row in sorted(rows, key=lambda row: row["held"])]
    widths = [max(len(cell) for cell in column) for column in zip(header, *body)]
    return ["  ".join(cell.rjust(width) for cell, width in zip(line, widths)) for line in [header] + body]


def corner_lines(corner, liberty, arc, point, rows, wells, limit=LIMIT):
    ramp = point.slew / (SLEW_HIGH - SLEW_LOW)
    chosen = shortest([(row["held"], over(row["delay"], point.delay)) for row in rows], limit)
    multiple = next(row["multiple"] for row in rows if row["held"] == chosen)
    lines = [f"corner {corner.name}",
             f"liberty {liberty}",
             f"slew_ns {point.slew * 1e9:.6g}",
             f"load_ff {point.load * 1e15:.6g}",
             f"ramp_ns {ramp * 1e9:.6g}",
             f"{arc.table}_ns {point.delay * 1e9:.6g}",
             f"{arc.unit_table}_ns {point.unit * 1e9:.6g}"]
    lines += [f"{net}_start_mv {rows[0]['start'][net] * 1e3:.2f}" for net in wells]
    lines += table_lines(arc, point, rows, wells)
    lines += [f"shortest_us {chosen * 1e6:.6g}", f"shortest_{arc.unit_table.split('_')[1]}_delays {multiple:g}"]
    return lines


def history_text(netlist, cell, arc, studies, limit=LIMIT):
    """`studies` holds (corner, liberty, point, rows, wells) for each corner."""
    lines = [f"# generated by {GENERATOR} from {netlist}",
             f"# {arc.describe()}.",
             f"# pulse_us is the time {arc.input} spends at the pulse level between its two ramps, so the pulse",
             "# is one ramp_ns wider at 50%. Well levels (_mv) are taken at the start of the trailing ramp.",
             f"cell {cell}",
             f"arc {arc.input} {EDGE[arc.input_rises]} {arc.output} {EDGE[arc.output_rises]}",
             f"limit_pct {limit * 100:g}"]
    for corner, liberty, point, rows, wells in studies:
        lines += [""] + corner_lines(corner, liberty, arc, point, rows, wells, limit)
    return "\n".join(lines) + "\n"


def number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise HistoryError(f"{where}: {word!r} is no number") from None
    if not math.isfinite(value):
        raise HistoryError(f"{where}: {word} is not finite")
    return value


def parse(content, where="history"):
    """The shortest pulse of each corner, checked against the corner's own table."""
    lines = content.splitlines()
    generators = "|".join(re.escape(name) for name in SWEPT)
    first = re.fullmatch(rf"# generated by ({generators}) from \S+", lines[0]) if lines else None
    if not first:
        raise HistoryError(f"{where}: the first line is not '# generated by GENERATOR from NETLIST', with GENERATOR "
                           f"one of {', '.join(SWEPT)}")
    swept = SWEPT[first[1]]

    settings, corners, current = {}, {}, None
    for line_number, line in enumerate(lines[1:], start=2):
        at = f"{where}:{line_number}"
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "corner" and len(words) == 2:
            if words[1] in corners:
                raise HistoryError(f"{at}: corner {words[1]} appears twice")
            current = corners[words[1]] = {"keys": {}, "header": None, "rows": [], "liberty": None}
        elif current is not None and words[0] == "liberty" and len(words) == 2 and current["liberty"] is None:
            current["liberty"] = words[1]
        elif current is None:
            if len(words) < 2 or words[0] in settings:
                raise HistoryError(f"{at}: {line!r} is no setting")
            settings[words[0]] = words[1:]
        elif re.fullmatch(r"(rise|fall)_delays", words[0]) and current["header"] is None and not current["rows"]:
            current["header"] = words
        elif current["header"] is not None and "shortest_us" not in current["keys"] and ROW.fullmatch(words[0]):
            if len(words) != len(current["header"]):
                raise HistoryError(f"{at}: {len(words)} columns under a header of {len(current['header'])}")
            current["rows"].append([number(word, at) for word in words])
        elif len(words) == 2 and re.fullmatch(r"[a-z0-9_]+", words[0]) and words[0] not in current["keys"]:
            held = words[1] == NONE and re.fullmatch(r"shortest_(us|rise_delays|fall_delays)", words[0])
            current["keys"][words[0]] = None if held else number(words[1], at)
        else:
            raise HistoryError(f"{at}: {line!r} is not understood")

    if not corners:
        raise HistoryError(f"{where} holds no corner")
    try:
        limit = number(settings["limit_pct"][0], f"{where} limit_pct") / 100
    except KeyError:
        raise HistoryError(f"{where} gives no limit_pct") from None
    if not 0 < limit < 1:
        raise HistoryError(f"{where}: limit_pct {limit * 100:g} is out of range")

    found = {}
    for name, corner in corners.items():
        at = f"{where}, corner {name}"
        header = corner["header"]
        if corner["liberty"] is None:
            raise HistoryError(f"{at} names no Liberty")
        if header is None or not corner["rows"]:
            raise HistoryError(f"{at} has no table")
        for column in (swept, "over_pct"):
            if column not in header:
                raise HistoryError(f"{at}: the table has no {column} column")
        unit = header[0].split("_")[0]
        try:
            stated = corner["keys"]["shortest_us"]
            stated = None if stated is None else stated * 1e-6
            multiple = corner["keys"][f"shortest_{unit}_delays"]
            ramp = corner["keys"]["ramp_ns"] * 1e-9
        except KeyError as error:
            raise HistoryError(f"{at} gives no {error.args[0]}") from None
        pulses = [row[header.index(swept)] * 1e-6 for row in corner["rows"]]
        fractions = [row[header.index("over_pct")] / 100 for row in corner["rows"]]
        multiples = [row[0] for row in corner["rows"]]
        try:
            chosen = shortest(list(zip(pulses, fractions)), limit)
        except HistoryError:
            if stated is not None or multiple is not None:
                raise
            found[name] = Shortest(None, None, None, False, fractions[pulses.index(max(pulses))])
            continue
        index = pulses.index(chosen)
        if stated is None or multiple is None or not math.isclose(stated, chosen, rel_tol=1e-5) \
                or multiples[index] != multiple:
            given = NONE if stated is None or multiple is None else f"{stated * 1e6:.6g} us and {multiple:g} {unit} delays"
            raise HistoryError(f"{at}: the shortest pulse is given as {given}, and the table gives "
                               f"{chosen * 1e6:.6g} us and {multiples[index]:g}")
        found[name] = Shortest(chosen, multiples[index], chosen + ramp, chosen == min(pulses),
                               fractions[pulses.index(max(pulses))])
    return found


def read_shortest(path):
    """The shortest holding pulse of each corner in a history file, with every figure None where none holds."""
    path = Path(path)
    try:
        content = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise HistoryError(f"{path}: {getattr(error, 'strerror', None) or error}") from None
    return parse(content, str(path))
