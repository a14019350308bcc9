"""Stick diagram to cell geometry, in integer nanometres."""

import importlib.util
import math
from dataclasses import dataclass, field
from pathlib import Path

from zuni.stick import StickError, shown

_spec = importlib.util.spec_from_file_location("sky130_rules", Path(__file__).resolve().parent.parent / "tech" / "sky130_rules.py")
rules = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rules)
R = rules.RULES


def nm(value):
    return int(round(value * 1000))


SITE = nm(rules.SITE_WIDTH)
HALF = SITE // 2
HEIGHT = nm(rules.CELL_HEIGHT)
LICON = nm(R["licon.1"])
HALF_LICON = LICON // 2
MODEL = {"pfet_01v8": "pmos", "nfet_01v8_lvt": "nmoslvt", "nfet_01v8": "nmos"}
CONTACT = {"pmos": "pdiffc", "nmoslvt": "ndiffc", "nmos": "ndiffc"}
DIFF = {"pmos": "pdiff", "nmoslvt": "ndiff", "nmos": "ndiff"}


@dataclass
class Rect:
    layer: str
    x1: int
    y1: int
    x2: int
    y2: int
    net: str | None = None
    origin: tuple | None = None     # (line, column) of the stick statement that drew it
    label: str | None = None        # what an unnamed shape is, for messages

    def touches(self, other):
        return self.x1 <= other.x2 and other.x1 <= self.x2 and self.y1 <= other.y2 and other.y1 <= self.y2

    def gap(self, other):
        dx = max(other.x1 - self.x2, self.x1 - other.x2, 0)
        dy = max(other.y1 - self.y2, self.y1 - other.y2, 0)
        return math.hypot(dx, dy)


@dataclass
class Island:
    net: str
    rect: Rect
    tap: Rect

    @property
    def area_um2(self):
        return (self.rect.x2 - self.rect.x1) * (self.rect.y2 - self.rect.y1) / 1e6

    @property
    def perimeter_um(self):
        return 2 * ((self.rect.x2 - self.rect.x1) + (self.rect.y2 - self.rect.y1)) / 1e3


@dataclass
class Cell:
    name: str
    width: int
    shapes: list = field(default_factory=list)
    hints: dict = field(default_factory=dict)       # MASKHINTS layer -> rects
    labels: list = field(default_factory=list)      # (layer, rect, text, port, use, direction)
    islands: list = field(default_factory=list)
    ports: list = field(default_factory=list)


def tap_length():
    """Long side of a one-contact tap: licon.7 on both ends, and no less than the tap area rule."""
    by_area = math.ceil(R["psd.10b"] / R["licon.1"] * 100) * 10
    return max(LICON + 2 * nm(R["licon.7"]), by_area)


def col_x(half):
    return nm(rules.TRACK_X0) + HALF * half


def contact_offset(length):
    """Half columns from a gate's centre to its diffusion contacts: licon.11 from the gate's edge."""
    return max(1, math.ceil((length / 2 + HALF_LICON + nm(R["licon.11"])) / HALF))


def device_columns(device):
    """Gate and contact columns of a device, in half columns."""
    pitch = device.pitch or 2 * contact_offset(nm(device.l))
    gates = [device.col + pitch * k for k in range(device.nf)]
    offset = device.pitch // 2 if device.pitch else contact_offset(nm(device.l))
    return gates, [gates[0] - offset] + [gate + offset for gate in gates]


def track_y(track):
    return nm(rules.TRACK_Y0) + nm(rules.TRACK_PITCH_Y) * track


def mirror(y):
    return HEIGHT - y


def span(low, high, upper):
    """A y range of the lower half, mirrored into the upper half when asked."""
    return (mirror(high), mirror(low)) if upper else (low, high)


def is_upper(strip):
    return strip.endswith("high")


def place(item):
    return item.line, item.column


def later_first(*origins):
    """The later and the earlier of the statements that drew two shapes, either None when unknown."""
    known = sorted({o for o in origins if o})
    return (known[-1] if known else None), (known[0] if len(known) > 1 else None)


def port_order(pins):
    inputs = sorted(p.name for p in pins if p.direction == "input")
    outputs = sorted(p.name for p in pins if p.direction == "output")
    return inputs + ["VGND", "VPWR"] + outputs


class Builder:
    def __init__(self, stick):
        self.stick = stick
        self.cell = Cell(stick.name, SITE * stick.sites)
        self.contacts = {}      # (strip, col) -> li1 rect of a diffusion contact stack
        self.gates = {}         # (strip, col) -> device
        self.taps = {}          # island net -> tap centre y
        self.origin = None      # (line, column) of the statement being drawn
        self.diffs = []         # (strip, rect, item) for spacing checks

    def fail(self, item, message, column=None, other=None):
        raise StickError(self.stick.path, item.line, column or item.column, message, other)

    def refuse(self, problem):
        message, origin, other = problem
        line, column = origin or (1, 1)
        raise StickError(self.stick.path, line, column, message, other)

    def add(self, layer, x1, y1, x2, y2, net=None):
        rect = Rect(layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2), net, self.origin)
        self.cell.shapes.append(rect)
        return rect

    def build(self):
        stick, cell = self.stick, self.cell
        if cell.width > nm(rules.MAX_WIDTH):
            raise StickError(stick.path, 1, 1, f"{stick.sites} sites is wider than {rules.MAX_WIDTH} um")
        self.rails()
        for device in stick.devices:
            self.origin = (device.line, device.column)
            self.device(device)
        self.check_diffusions()
        self.check_contact_to_gate()
        for tap in stick.taps:
            self.origin = (tap.line, tap.column)
            self.substrate_tap(tap)
        for strip in ("n_low", "n_high"):
            devices = [d for d in stick.devices if d.strip == strip]
            if devices and not any(t.strip == strip for t in stick.taps):
                self.fail(devices[0], f"strip {strip} holds {devices[0].name} but no p-tap; every cell taps its own substrate")
        for well in stick.wells:
            self.origin = (well.line, well.column)
            self.well(well)
        for device in stick.devices:
            if device.kind == "pfet_01v8" and device.well not in {w.net for w in stick.wells}:
                self.fail(device, f"well '{device.well}' has no tap")
        for contact in stick.poly_contacts:
            self.origin = (contact.line, contact.column)
            self.poly_contact(contact)
        self.gate_poly()
        self.origin = None
        for route in stick.routes:
            self.origin = (route.line, route.column)
            self.draw_route(route)
        self.origin = None
        self.pins()
        self.implants()
        check_spacing(self)
        return cell

    # rails and boundary

    def rails(self):
        w = self.cell.width
        half = nm(rules.RAIL_HALF_WIDTH)
        li_half = nm(rules.LI_RAIL_HALF_WIDTH)
        for y, net in ((0, "VGND"), (HEIGHT, "VGND")):
            self.add("metal1", 0, y - half, w, y + half, net)
            self.add("locali", 0, y - li_half, w, y + li_half, net)
            for col in range(self.stick.sites):
                x = col_x(2 * col)
                self.add("viali", x - HALF_LICON, y - HALF_LICON, x + HALF_LICON, y + HALF_LICON, net)
        mid = nm(rules.ROW_HEIGHT)
        self.add("metal1", 0, mid - half, w, mid + half, "VPWR")

    # transistors

    def device(self, device):
        wmin = R[f"{device.kind}.wmin"]
        if device.w < wmin - 1e-9:
            self.fail(device, f"w={device.w} is under the {device.kind} minimum of {wmin} um")
        if device.l < R["poly.1a"] - 1e-9:
            self.fail(device, f"l={device.l} is under poly.1a ({R['poly.1a']} um)")
        is_p = device.kind == "pfet_01v8"
        if is_p != device.strip.startswith("p_"):
            self.fail(device, f"{device.kind} does not belong in strip {device.strip}")
        # an upper LVTN band would meet the lower band of the cell above across the rail, corner to corner
        if device.kind == "nfet_01v8_lvt" and device.strip != "n_low":
            self.fail(device, "nfet_01v8_lvt sits in strip n_low only, so that no LVTN reaches the upper rail")
        if is_p and not device.well:
            self.fail(device, "a pfet needs well=NET")
        if not is_p and device.well:
            self.fail(device, "an nfet sits on the substrate and takes no well=")

        width, length = nm(device.w), nm(device.l)
        if is_p:
            low = nm(rules.PMOS_BOTTOM)
            limit = nm(rules.ROW_HEIGHT) - nm(R["difftap.3"]) // 2
        else:
            low = nm(rules.NMOS_BOTTOM)
            limit = min(nm(rules.NMOS_TOP_LIMIT), nm(rules.POLY_CONTACT_Y[0]) - nm(R["licon.14"]))
        if low + width > limit:
            self.fail(device, f"w={device.w} does not fit strip {device.strip} (at most {(limit - low) / 1000:.3f} um)")
        upper = is_upper(device.strip)
        y1, y2 = span(low, low + width, upper)

        gate_cols, contact_cols = device_columns(device)
        first, last = contact_cols[0], contact_cols[-1]
        enclosure = HALF_LICON + nm(R["licon.5a"])
        x1, x2 = col_x(first) - enclosure, col_x(last) + enclosure
        edge = nm(rules.DIFF_EDGE_MIN)
        if x1 < edge or x2 > self.cell.width - edge:
            self.fail(device, f"diffusion comes within {rules.DIFF_EDGE_MIN} um of a side edge")
        gate = MODEL[device.kind]
        diff = self.add(DIFF[gate], x1, y1, x2, y2)
        self.diffs.append((device.strip, diff, device))
        for col in gate_cols:
            if (device.strip, col) in self.gates:
                self.fail(device, f"column {shown(col)} of {device.strip} already holds a gate",
                          other=place(self.gates[(device.strip, col)]))
            x = col_x(col)
            self.add(gate, x - length // 2, y1, x + length - length // 2, y2)
            self.gates[(device.strip, col)] = device

        # contact stacks, centred in what the diffusion and the li1 rail leave
        low, high = y1 + nm(R["licon.5c"]), y2 - nm(R["licon.5c"])
        clear = nm(rules.LI_RAIL_HALF_WIDTH) + nm(R["li.3"]) + nm(R["li.5"])
        if device.strip == "n_low":
            low = max(low, clear)
        elif device.strip == "n_high":
            high = min(high, HEIGHT - clear)
        count = (high - low + nm(R["licon.2"])) // (LICON + nm(R["licon.2"]))
        if count < 1:
            self.fail(device, f"w={device.w} holds no contact")
        stack = count * LICON + (count - 1) * nm(R["licon.2"])
        start = (low + high - stack) // 2 // 5 * 5
        for col in contact_cols:
            x = col_x(col)
            for k in range(count):
                b = start + k * (LICON + nm(R["licon.2"]))
                self.add(CONTACT[gate], x - HALF_LICON, b, x + HALF_LICON, b + LICON)
            li = self.add("locali", x - HALF_LICON, start - nm(R["li.5"]), x + HALF_LICON, start + stack + nm(R["li.5"]))
            li.label = f"the contact at column {shown(col)} of {device.strip}"
            key = (device.strip, col)
            if key in self.contacts:
                old = self.contacts[key]
                if (old.y1, old.y2) != (li.y1, li.y2):
                    self.fail(device, f"devices sharing column {shown(col)} of {device.strip} differ in width", other=old.origin)
            self.contacts[key] = li

    def check_diffusions(self):
        items = self.diffs
        for i, (strip_a, a, dev_a) in enumerate(items):
            for strip_b, b, dev_b in items[i + 1:]:
                if a.gap(b) >= nm(R["difftap.3"]):
                    continue
                shared = strip_a == strip_b and (set(device_columns(dev_a)[1]) & set(device_columns(dev_b)[1]))
                if shared and (a.y1, a.y2) == (b.y1, b.y2):
                    continue
                self.fail(dev_b, f"diffusion of {dev_b.name} is closer than difftap.3 ({R['difftap.3']} um) to {dev_a.name}",
                          other=place(dev_a))

    def check_contact_to_gate(self):
        """licon.11 between every diffusion contact and every gate on the same diffusion."""
        limit = nm(R["licon.11"])
        for (strip, col), device in sorted(self.gates.items()):
            half = nm(device.l) / 2
            for (contact_strip, contact_col), li in self.contacts.items():
                if contact_strip != strip:
                    continue
                gap = abs(col_x(contact_col) - col_x(col)) - half - HALF_LICON
                if gap < limit:
                    # a contact of the gate's own device needs no other statement, even where another shares it
                    own = contact_col in device_columns(device)[1]
                    self.fail(device, f"the diffusion contact at column {shown(contact_col)} is {gap / 1000:.3f} um from "
                                      f"the gate at column {shown(col)}, under licon.11 ({R['licon.11']} um)",
                              other=None if own else li.origin)

    # taps

    def substrate_tap(self, tap):
        upper = is_upper(tap.strip)
        x = col_x(tap.col)
        low = nm(rules.PTAP_PSDM[0]) + nm(R["psd.5a"])
        high = low + tap_length()
        y1, y2 = span(low, high, upper)
        diff = self.add("psubdiff", x - HALF_LICON, y1, x + HALF_LICON, y2)
        c1 = (y1 + y2) // 2 - HALF_LICON
        self.add("psubdiffcont", x - HALF_LICON, c1, x + HALF_LICON, c1 + LICON)
        rail = HEIGHT if upper else 0
        top = c1 + LICON + nm(R["li.5"]) if not upper else c1 - nm(R["li.5"])
        self.add("locali", x - HALF_LICON, rail, x + HALF_LICON, top, "VGND")
        y1, y2 = span(nm(rules.PTAP_PSDM[0]), nm(rules.PTAP_PSDM[1]), upper)
        band = Rect("PSDM", x - SITE // 2, y1, x + SITE // 2, y2)
        self.cell.hints.setdefault("PSDM", []).append(band)
        y1, y2 = span(nm(rules.NSDM_BAND[0]), nm(rules.NSDM_BAND[1]), upper)
        self.cell.hints.setdefault("NSDM_CUT", []).append(Rect("cut", band.x1, y1, band.x2, y2))
        for strip, other, device in self.diffs:
            if strip == tap.strip and (other.gap(diff) < nm(R["difftap.3"]) or
                                       max(band.x1 - other.x2, other.x1 - band.x2) < nm(R["nsd.5a"])):
                self.fail(tap, f"p-tap at column {shown(tap.col)} is too close to {device.name}", other=place(device))

    def well(self, well):
        if well.net in self.taps:
            first = next(w for w in self.stick.wells if w.net == well.net)
            self.fail(well, f"net {well.net} has a second island", other=place(first))
        members = [d for d in self.stick.devices if d.well == well.net]
        if not members:
            self.fail(well, f"no device sits in well {well.net}")
        for device in members:
            cols = device_columns(device)[1]
            if cols[0] < well.first or cols[-1] > well.last:
                self.fail(device, f"{device.name} reaches outside columns {shown(well.first)}-{shown(well.last)} of its well",
                          other=place(well))
        upper = is_upper(members[0].strip)
        for device in members:
            if is_upper(device.strip) != upper:
                self.fail(well, "a well's devices must sit in one half of the cell", other=place(device))
        diffs = [rect for _, rect, device in self.diffs if device in members]

        # tap past the far end of the diffusion, away from the NMOS
        x = col_x(well.tap)
        if upper:
            top = min(r.y1 for r in diffs) - nm(R["difftap.3"])
            y1, y2 = top - LICON, top
        else:
            y1 = max(r.y2 for r in diffs) + nm(R["difftap.3"])
            y2 = y1 + LICON
        reach = tap_length() // 2
        tap = self.add("nsubdiff", x - reach, y1, x + reach, y2)
        self.add("nsubdiffcont", x - HALF_LICON, y1, x + HALF_LICON, y2)
        li = nm(R["li.5"])
        self.add("locali", x - HALF_LICON, y1 - li, x + HALF_LICON, y2 + li, well.net)
        self.taps[well.net] = (y1 + y2) // 2
        enclose = nm(R["nsd.5a"])
        self.cell.hints.setdefault("NSDM", []).append(Rect("NSDM", tap.x1 - enclose, tap.y1 - enclose, tap.x2 + enclose, tap.y2 + enclose))

        grow = nm(R["difftap.8"])
        x1 = min(r.x1 for r in diffs + [tap]) - grow
        x2 = max(r.x2 for r in diffs + [tap]) + grow
        y1 = min(r.y1 for r in diffs + [tap]) - grow
        y2 = max(r.y2 for r in diffs + [tap]) + grow
        if well.net == "VPWR":
            self.fail(well, "VPWR wells are not drawn by this generator yet")
        rect = Rect("nwell", x1, y1, x2, y2, well.net, place(well))
        problem = island_problem(rect, self.cell.width, [i.rect for i in self.cell.islands])
        if problem:
            self.refuse(problem)
        self.cell.shapes.append(rect)
        self.cell.islands.append(Island(well.net, rect, tap))

    # poly

    def poly_contact(self, contact):
        upper = contact.band == "high"
        x = col_x(contact.col)
        y1, y2 = span(nm(rules.POLY_CONTACT_Y[0]), nm(rules.POLY_CONTACT_Y[1]), upper)
        self.add("polycont", x - HALF_LICON, y1, x + HALF_LICON, y2)
        ex, ey = HALF_LICON + nm(R["licon.8a"]), nm(R["licon.8"])
        self.add("poly", x - ex, y1 - ey, x + ex, y2 + ey).label = f"the poly contact at column {shown(contact.col)}"
        li = nm(R["li.5"])
        self.add("locali", x - HALF_LICON, y1 - li, x + HALF_LICON, y2 + li).label = f"the poly contact at column {shown(contact.col)}"

    def band_y(self, upper):
        y1, y2 = span(nm(rules.POLY_CONTACT_Y[0]), nm(rules.POLY_CONTACT_Y[1]), upper)
        return (y1 + y2) // 2

    def gate_poly(self):
        """Each gate runs past its diffusion by poly.8, and on to the contact band where it is joined."""
        joins = {(c.col, c.band == "high") for c in self.stick.poly_contacts}
        for route in self.stick.routes:
            if route.layer != "poly":
                continue
            # a gate joins a band route that it meets anywhere along the route, not only at its points
            for a, b in zip(route.points, route.points[1:]):
                if a[1] == b[1] and a[1] in ("npc_low", "npc_high"):
                    joins |= {(col, a[1] == "npc_high") for col in range(min(a[0], b[0]), max(a[0], b[0]) + 1)}
            joins |= {(p[0], p[1] == "npc_high") for p in route.points if p[1] in ("npc_low", "npc_high")}
        endcap = nm(R["poly.8"])
        for (strip, col), device in sorted(self.gates.items()):
            upper = is_upper(strip)
            partner = ("p_" if strip.startswith("n_") else "n_") + ("high" if upper else "low")
            diff = next(r for s, r, d in self.diffs if d is device)
            x = col_x(col)
            half = nm(device.l) // 2
            y1, y2 = diff.y1 - endcap, diff.y2 + endcap
            self.origin = (device.line, device.column)
            if (col, upper) in joins or (partner, col) in self.gates:
                band = self.band_y(upper)
                y1, y2 = min(y1, band), max(y2, band)
            self.add("poly", x - half, y1, x + nm(device.l) - half, y2).label = f"the gate at column {shown(col)} of {strip}"

    # routes

    def anchor(self, route, point):
        col, row, line, column = point
        if not 0 <= col <= 2 * (self.stick.sites - 1):
            raise StickError(self.stick.path, line, column, f"column {shown(col)} is off the cell")
        x = col_x(col)
        if isinstance(row, int):
            if not 0 <= row <= 15:
                raise StickError(self.stick.path, line, column, f"track {row} is off the track grid")
            return x, track_y(row)
        if row in ("n_low", "p_low", "p_high", "n_high"):
            li = self.contacts.get((row, col))
            if li is None:
                raise StickError(self.stick.path, line, column, f"no diffusion contact at column {shown(col)} of {row}")
            return x, (li.y1 + li.y2) // 2
        if row in ("npc_low", "npc_high"):
            return x, self.band_y(row == "npc_high")
        if row == "itap":
            if route.net not in self.taps:
                raise StickError(self.stick.path, line, column, f"net {route.net} has no island tap")
            return x, self.taps[route.net]
        return x, {"vgnd_low": 0, "vpwr": nm(rules.ROW_HEIGHT), "vgnd_high": HEIGHT}[row]

    def draw_route(self, route):
        points = [self.anchor(route, p) for p in route.points]
        for (xa, ya), (xb, yb), p in zip(points, points[1:], route.points[1:]):
            if xa != xb and ya != yb:
                raise StickError(self.stick.path, p[2], p[3], "route segments must be horizontal or vertical")
        if route.layer == "li1":
            half = HALF_LICON
            for (xa, ya), (xb, yb) in zip(points, points[1:]):
                self.add("locali", min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half, route.net)
            for (x, y), p in zip(points, route.points):
                if p[1] == "vpwr":
                    self.add("viali", x - HALF_LICON, y - HALF_LICON, x + HALF_LICON, y + HALF_LICON, route.net)
        elif route.layer == "poly":
            half = nm(R["poly.1a"]) // 2
            for (xa, ya), (xb, yb) in zip(points, points[1:]):
                self.add("poly", min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half, route.net)
        else:
            half = nm(R["met1.1"]) // 2
            for (xa, ya), (xb, yb) in zip(points, points[1:]):
                self.add("metal1", min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half, route.net)
            for (x, y) in (points[0], points[-1]):
                self.add("viali", x - HALF_LICON, y - HALF_LICON, x + HALF_LICON, y + HALF_LICON, route.net)
                ex = HALF_LICON + nm(R["met1.4"])
                ey = HALF_LICON + nm(R["met1.5"])
                self.add("metal1", x - ex, y - ey, x + ex, y + ey, route.net)
                self.add("locali", x - HALF_LICON, y - HALF_LICON - nm(R["li.5"]), x + HALF_LICON, y + HALF_LICON + nm(R["li.5"]), route.net)

    def pins(self):
        cell = self.cell
        cell.ports = port_order(self.stick.pins)
        number = {name: k + 1 for k, name in enumerate(cell.ports)}
        layer_of = {"li1": "locali", "met1": "metal1"}
        for pin in self.stick.pins:
            if pin.name in ("VGND", "VPWR"):
                self.fail(pin, "rail pins are drawn by the template")
            x, y = col_x(pin.col), track_y(pin.track)
            label = Rect(layer_of[pin.layer], x - HALF_LICON, y - HALF_LICON, x + HALF_LICON, y + HALF_LICON, pin.name)
            covered = any(s.layer == label.layer and s.net == pin.name and s.x1 <= label.x1 and s.y1 <= label.y1
                          and s.x2 >= label.x2 and s.y2 >= label.y2 for s in cell.shapes)
            if not covered:
                self.fail(pin, f"pin {pin.name} is not on a {pin.layer} route of its net")
            cell.labels.append((label, pin.name, number[pin.name], "signal", pin.direction))
        w, half = cell.width, nm(rules.RAIL_HALF_WIDTH)
        for y in (0, HEIGHT):
            cell.labels.append((Rect("metal1", 0, y - half, w, y + half), "VGND", number["VGND"], "ground", "bidirectional"))
        mid = nm(rules.ROW_HEIGHT)
        cell.labels.append((Rect("metal1", 0, mid - half, w, mid + half), "VPWR", number["VPWR"], "power", "bidirectional"))

    # implant and marker bands

    def implants(self):
        cell, w = self.cell, self.cell.width
        hints = cell.hints
        cuts = hints.pop("NSDM_CUT", [])
        nsdm = []
        for upper in (False, True):
            y1, y2 = span(nm(rules.NSDM_BAND[0]), nm(rules.NSDM_BAND[1]), upper)
            nsdm += subtract([Rect("NSDM", 0, y1, w, y2)], [c for c in cuts if (c.y1 + c.y2) // 2 > HEIGHT // 2] if upper
                             else [c for c in cuts if (c.y1 + c.y2) // 2 < HEIGHT // 2])
        patches = hints.get("NSDM", [])
        hints["NSDM"] = nsdm + patches
        band = Rect("PSDM", 0, nm(rules.PSDM_BAND[0]), w, nm(rules.PSDM_BAND[1]))
        hints["PSDM"] = hints.get("PSDM", []) + subtract([band], patches)
        hints["NPC"] = []
        for upper in (False, True):
            y1, y2 = span(nm(rules.NPC_BAND[0]), nm(rules.NPC_BAND[1]), upper)
            hints["NPC"].append(Rect("NPC", 0, y1, w, y2))
        lvtn = self.lvtn_bands(False) + self.lvtn_bands(True)
        self.check_lvtn(lvtn)
        if lvtn:
            hints["LVTN"] = lvtn
        hints["STDCELL"] = [Rect("STDCELL", 0, 0, w, HEIGHT)]


    def lvtn_bands(self, upper):
        """One half's LVTN: the full width at one height in every cell, so that bands meeting at a rail or a side edge
        line up, less a cut at site boundaries round each nfet_01v8 gate."""
        cell = self.cell
        mine = [s for s in cell.shapes if s.layer in ("nmoslvt", "nmos") and ((s.y1 > HEIGHT // 2) == upper)]
        if not any(s.layer == "nmoslvt" for s in mine):
            return []
        y1, y2 = span(0, nm(rules.LVTN_TOP), upper)
        cuts = []
        for gate in (s for s in mine if s.layer == "nmos"):
            x1 = max(0, (gate.x1 - nm(R["lvtn.3b"])) // SITE * SITE)
            x2 = min(cell.width, -(-(gate.x2 + nm(R["lvtn.3b"])) // SITE) * SITE)
            cuts.append(Rect("cut", x1, y1, x2, y2, origin=gate.origin))
        lvt = [s for s in mine if s.layer == "nmoslvt"]
        bands = [Rect("LVTN", b.x1, b.y1, b.x2, b.y2) for b in subtract([Rect("LVTN", 0, y1, cell.width, y2)], cuts)]
        # a band piece is there for the lvt gates, so the nearest one stands for it in messages
        for band in bands:
            band.origin = min(lvt, key=band.gap).origin
        grow = nm(R["lvtn.4b"])
        for gate in lvt:
            if not any(b.x1 <= gate.x1 - grow and gate.x2 + grow <= b.x2 for b in bands):
                cut = min(cuts, key=gate.gap, default=None)
                self.refuse((f"the lvt gate at x = {(gate.x1 + gate.x2) / 2000:.3f} um is within lvtn.4b "
                             f"({R['lvtn.4b']} um) of the LVTN cut round an nfet_01v8", gate.origin, cut and cut.origin))
        return bands

    def check_lvtn(self, bands):
        problem = lvtn_problem(bands, [s for s in self.cell.shapes if s.layer in ("nmos", "pmos")])
        if problem:
            self.refuse(problem)


def lvtn_problem(bands, gates):
    """An LVTN piece too small, or a gate that is not lvt within lvtn.3a of LVTN (lvtn.3b along its S/D direction), or None."""
    for band in bands:
        if (band.x2 - band.x1) * (band.y2 - band.y1) < R["lvtn.13"] * 1e6 or band.x2 - band.x1 < nm(R["lvtn.1a"]):
            return f"an LVTN piece is under lvtn.1a ({R['lvtn.1a']} um) or lvtn.13 ({R['lvtn.13']} um2)", band.origin, None
        for gate in gates:
            beside = gate.y1 < band.y2 and band.y1 < gate.y2
            rule = "lvtn.3b" if beside else "lvtn.3a"
            gap = band.gap(gate)
            if gap < nm(R[rule]):
                return (f"the {gate.layer} gate at x = {(gate.x1 + gate.x2) / 2000:.3f} um is {gap / 1000:.3f} um "
                        f"from LVTN, under {rule} ({R[rule]} um)"), gate.origin, band.origin
    return None


def island_problem(rect, width, others):
    """Why an island may not stand here, or None."""
    edge = nm(rules.ISLAND_EDGE_MIN)
    near = min(rect.x1, width - rect.x2)
    if near < edge:
        return f"island {rect.net} is {near / 1000:.3f} um from a side edge, under {rules.ISLAND_EDGE_MIN:.2f} um", rect.origin, None
    for other in others:
        if other.gap(rect) < nm(R["nwell.2a"]):
            return f"island {rect.net} is closer than nwell.2a ({R['nwell.2a']} um) to island {other.net}", rect.origin, other.origin
    return None


def subtract(rects, holes):
    """Rectangles less the holes, as rectangles (holes are few and small)."""
    out = list(rects)
    for hole in holes:
        pieces = []
        for r in out:
            if hole.x1 >= r.x2 or hole.x2 <= r.x1 or hole.y1 >= r.y2 or hole.y2 <= r.y1:
                pieces.append(r)
                continue
            if hole.y1 > r.y1:
                pieces.append(Rect(r.layer, r.x1, r.y1, r.x2, hole.y1))
            if hole.y2 < r.y2:
                pieces.append(Rect(r.layer, r.x1, hole.y2, r.x2, r.y2))
            y1, y2 = max(r.y1, hole.y1), min(r.y2, hole.y2)
            if hole.x1 > r.x1:
                pieces.append(Rect(r.layer, r.x1, y1, hole.x1, y2))
            if hole.x2 < r.x2:
                pieces.append(Rect(r.layer, hole.x2, y1, r.x2, y2))
        out = pieces
    return out


SPACING = {"locali": ("li.3", ("locali", "viali")), "metal1": ("met1.2", ("metal1",)), "poly": ("poly.2", ("poly",))}


def spacing_problem(shapes):
    """A short or a spacing error between shapes of one conducting layer, by connected groups, or None."""
    for layer, (rule, members) in SPACING.items():
        mine = [s for s in shapes if s.layer in members]
        parent = list(range(len(mine)))

        def find(i):
            while parent[i] != i:
                parent[i] = parent[parent[i]]
                i = parent[i]
            return i

        for i, a in enumerate(mine):
            for j in range(i + 1, len(mine)):
                if a.touches(mine[j]):
                    parent[find(i)] = find(j)
        nets = {}
        for i, shape in enumerate(mine):
            if shape.net:
                nets.setdefault(find(i), set()).add(shape.net)
        for group, names in nets.items():
            if len(names) > 1:
                members = [m for k, m in enumerate(mine) if find(k) == group and m.net]
                # the two shapes that touch across nets, else the latest shape of each of two nets
                touching = [(a, b) for a in members for b in members if a.net < b.net and a.touches(b)]
                latest = [max((m for m in members if m.net == net), key=lambda m: m.origin or (0, 0)) for net in sorted(names)[:2]]
                a, b = touching[0] if touching else latest
                return (f"{layer} shorts nets {', '.join(sorted(names))}", *later_first(a.origin, b.origin))
        limit = nm(R[rule])
        for i, a in enumerate(mine):
            for j in range(i + 1, len(mine)):
                b = mine[j]
                if find(i) != find(j) and a.gap(b) < limit:
                    return (f"{layer} shapes of {a.net or a.label or 'an unnamed shape'} and {b.net or b.label or 'an unnamed shape'}"
                            f" are {a.gap(b) / 1000:.3f} um apart, under {rule} ({R[rule]} um)", *later_first(a.origin, b.origin))
    return None


def edge_problem(shapes, width):
    """A drawn shape closer to a side edge than half its layer's spacing, so too close to a mirrored neighbour, or None."""
    for shape in shapes:
        if shape.layer not in SPACING or shape.origin is None:
            continue
        rule = SPACING[shape.layer][0]
        near = min(shape.x1, width - shape.x2)
        if near < nm(R[rule]) / 2:
            return (f"{shape.layer} of {shape.net or shape.label or 'an unnamed shape'} is {near / 1000:.3f} um from a side edge, "
                    f"under half of {rule} ({R[rule]} um)"), shape.origin, None
    return None


def check_spacing(builder):
    problem = spacing_problem(builder.cell.shapes) or edge_problem(builder.cell.shapes, builder.cell.width)
    if problem:
        builder.refuse(problem)


def build(stick):
    return Builder(stick).build()
