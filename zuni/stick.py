"""Stick diagram parser."""

import re
from dataclasses import dataclass, field

STRIPS = ("n_low", "p_low", "p_high", "n_high")
ANCHORS = STRIPS + ("npc_low", "npc_high", "vgnd_low", "vpwr", "vgnd_high", "itap")
DEVICE_TYPES = ("pfet_01v8", "nfet_01v8_lvt", "nfet_01v8")
ROUTE_LAYERS = ("li1", "met1", "poly")


class StickError(Exception):
    """A refusal at one statement, naming the other statement of a conflict when there is one."""

    def __init__(self, path, line, column, message, other=None):
        if other and tuple(other) != (line, column):
            message += f" (the other statement is line {other[0]}, column {other[1]})"
        else:
            other = None
        super().__init__(f"{path}:{line}:{column}: {message}")
        self.path, self.line, self.column, self.other = path, line, column, other


# Every column below is counted in half columns (0.23 um), so column 5.5 of a stick file is 11 here.

def shown(half):
    return f"{half // 2}" if half % 2 == 0 else f"{half / 2:.1f}"


@dataclass
class Device:
    name: str
    kind: str
    w: float
    l: float
    nf: int
    strip: str
    col: int
    well: str | None
    line: int
    column: int
    pitch: int | None = None     # gate to gate, when the file gives it


@dataclass
class Well:
    net: str
    first: int
    last: int
    tap: int
    line: int
    column: int


@dataclass
class SubstrateTap:
    strip: str
    col: int
    line: int
    column: int


@dataclass
class PolyContact:
    col: int
    band: str
    line: int
    column: int


@dataclass
class Route:
    layer: str
    net: str
    points: list      # (col, row, line, column); row is a track number or an anchor name
    line: int
    column: int


@dataclass
class Pin:
    name: str
    layer: str
    col: int
    track: int
    direction: str
    line: int
    column: int


@dataclass
class Stick:
    path: str
    name: str = ""
    sites: int = 0
    devices: list = field(default_factory=list)
    wells: list = field(default_factory=list)
    taps: list = field(default_factory=list)
    poly_contacts: list = field(default_factory=list)
    routes: list = field(default_factory=list)
    pins: list = field(default_factory=list)


NAME = r"[A-Za-z_][A-Za-z0-9_]*"
POINT = re.compile(r"\(\s*(-?[\d.]+)\s*,\s*([A-Za-z_0-9]+)\s*\)")


class _Line:
    """Tokens of one line with their 1-based columns."""

    def __init__(self, path, number, text):
        self.path, self.number, self.text = path, number, text
        self.tokens = [(m.group(0), m.start() + 1) for m in re.finditer(r"\([^)]*\)|[^\s]+", text)]

    def fail(self, column, message):
        raise StickError(self.path, self.number, column, message)

    def keywords(self, start, allowed, required):
        values = {}
        for token, column in self.tokens[start:]:
            key, sep, value = token.partition("=")
            if not sep or key not in allowed:
                self.fail(column, f"unknown token '{token}'")
            if key in values:
                self.fail(column, f"'{key}' given twice")
            values[key] = (value, column)
        for key in required:
            if key not in values:
                self.fail(len(self.text) + 1, f"missing '{key}='")
        return values


def _number(line, value, column, integer=False):
    try:
        return int(value) if integer else float(value)
    except ValueError:
        line.fail(column, f"'{value}' is not a {'whole number' if integer else 'number'}")


def _half(line, value, column):
    """A column given as a whole or half number, in half columns."""
    if not re.fullmatch(r"-?\d+(\.[05]0*)?", value):
        line.fail(column, f"'{value}' is not a whole or half column")
    return round(2 * float(value))


def _name(line, value, column):
    if not re.fullmatch(NAME, value):
        line.fail(column, f"'{value}' is not a name")
    return value


def _col_range(line, token, column):
    match = re.fullmatch(r"(\d+(?:\.5)?)-(\d+(?:\.5)?)", token)
    if not match or float(match.group(1)) > float(match.group(2)):
        line.fail(column, f"'{token}' is not a column range")
    return round(2 * float(match.group(1))), round(2 * float(match.group(2)))


def parse(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise StickError(path, 0, 0, f"cannot read: {error.strerror}") from error
    stick = Stick(path=path)
    for number, raw in enumerate(text.splitlines(), 1):
        content = raw.split("#", 1)[0].rstrip()
        if not content.strip():
            continue
        line = _Line(path, number, content)
        _statement(stick, line)
    if not stick.name:
        raise StickError(path, 1, 1, "no 'cell' line")
    return stick


def _statement(stick, line):
    head, column = line.tokens[0]
    words = [token for token, _ in line.tokens]
    if head != "cell" and not stick.name:
        line.fail(column, "the first statement must be 'cell'")

    if head == "cell":
        if stick.name:
            line.fail(column, "a second 'cell' line")
        if len(words) != 4 or words[2] != "sites":
            line.fail(column, "expected 'cell NAME sites N'")
        stick.name = _name(line, words[1], line.tokens[1][1])
        stick.sites = _number(line, words[3], line.tokens[3][1], integer=True)
        if stick.sites < 1:
            line.fail(line.tokens[3][1], "a cell needs at least one site")

    elif head == "device":
        if len(words) < 3:
            line.fail(column, "expected 'device NAME TYPE key=value ...'")
        name = _name(line, words[1], line.tokens[1][1])
        if words[2] not in DEVICE_TYPES:
            line.fail(line.tokens[2][1], f"unknown device type '{words[2]}'")
        values = line.keywords(3, ("w", "l", "nf", "strip", "col", "well", "pitch"), ("w", "l", "strip", "col"))
        strip, strip_column = values["strip"]
        if strip not in STRIPS:
            line.fail(strip_column, f"unknown strip '{strip}'")
        nf = _number(line, *values["nf"], integer=True) if "nf" in values else 1
        if nf < 1:
            line.fail(values["nf"][1], "nf must be at least 1")
        well = _name(line, *values["well"]) if "well" in values else None
        pitch = None
        if "pitch" in values:
            pitch = _half(line, *values["pitch"])
            if pitch < 2 or pitch % 2:
                line.fail(values["pitch"][1], "pitch is a whole number of columns, so that contacts fall on half columns")
        stick.devices.append(Device(
            name, words[2], _number(line, *values["w"]), _number(line, *values["l"]), nf, strip,
            _half(line, *values["col"]), well, line.number, column, pitch))

    elif head in ("island", "well"):
        # island NET cols A-B tap=C, or well VPWR cols A-B tap=C
        if len(words) != 5 or words[2] != "cols" or not words[4].startswith("tap="):
            line.fail(column, f"expected '{head} NET cols A-B tap=C'")
        net = _name(line, words[1], line.tokens[1][1])
        if (net == "VPWR") != (head == "well"):
            line.fail(line.tokens[1][1], "an island's net is a signal, and 'well' is for VPWR")
        first, last = _col_range(line, words[3], line.tokens[3][1])
        tap = _half(line, words[4][4:], line.tokens[4][1] + 4)
        if not first <= tap <= last:
            line.fail(line.tokens[4][1], f"tap column {shown(tap)} is outside columns {shown(first)}-{shown(last)}")
        stick.wells.append(Well(net, first, last, tap, line.number, column))

    elif head == "ptap":
        values = line.keywords(1, ("strip", "col"), ("strip", "col"))
        strip, strip_column = values["strip"]
        if strip not in ("n_low", "n_high"):
            line.fail(strip_column, f"a p-tap goes in n_low or n_high, not '{strip}'")
        stick.taps.append(SubstrateTap(strip, _half(line, *values["col"]), line.number, column))

    elif head == "polycont":
        values = line.keywords(1, ("col", "band"), ("col", "band"))
        band, band_column = values["band"]
        if band not in ("low", "high"):
            line.fail(band_column, f"unknown band '{band}'")
        stick.poly_contacts.append(PolyContact(_half(line, *values["col"]), band, line.number, column))

    elif head == "route":
        match = re.fullmatch(rf"route\s+(\S+)\s+({NAME})\s*:\s*(.*)", line.text.strip())
        if not match:
            line.fail(column, "expected 'route LAYER NET: (col,row) ...'")
        layer = match.group(1)
        if layer not in ROUTE_LAYERS:
            line.fail(line.tokens[1][1], f"unknown layer '{layer}'")
        offset = line.text.index(":") + 1
        rest = line.text[offset:]
        points, position = [], 0
        for item in re.finditer(r"\([^)]*\)|\S+", rest):
            point = POINT.fullmatch(item.group(0))
            where = offset + item.start() + 1
            if not point:
                line.fail(where, f"'{item.group(0)}' is not a point (col,row)")
            row = point.group(2)
            if re.fullmatch(r"\d+", row):
                row = int(row)
            elif row not in ANCHORS:
                line.fail(where, f"unknown row '{row}'")
            points.append((_half(line, point.group(1), where), row, line.number, where))
            position = item.end()
        if len(points) < 2:
            line.fail(offset + position + 1, "a route needs two points or more")
        stick.routes.append(Route(layer, match.group(2), points, line.number, column))

    elif head == "pin":
        # pin NAME LAYER col C track K DIRECTION
        if len(words) != 8 or words[3] != "col" or words[5] != "track":
            line.fail(column, "expected 'pin NAME LAYER col C track K input|output'")
        if words[2] not in ("li1", "met1"):
            line.fail(line.tokens[2][1], f"unknown pin layer '{words[2]}'")
        if words[7] not in ("input", "output"):
            line.fail(line.tokens[7][1], f"unknown direction '{words[7]}'")
        if not re.fullmatch(r"\d+", words[4]):
            line.fail(line.tokens[4][1], f"pin column '{words[4]}' is not a whole column, so not on an hd track")
        stick.pins.append(Pin(
            _name(line, words[1], line.tokens[1][1]), words[2], 2 * int(words[4]),
            _number(line, words[6], line.tokens[6][1], integer=True), words[7], line.number, column))

    else:
        line.fail(column, f"unknown token '{head}'")
