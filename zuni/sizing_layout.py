"""Stick files of sizing variants: devices resized where they are drawn, or the SC cells rearranged round them."""

import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

from zuni import layout
from zuni.stick import StickError, parse, shown

DEVICE = re.compile(r"^device\s+(\S+)\s+(\S+)\s+(.*)$")
ROUTE = re.compile(r"^route\s+(\S+)\s+(\S+):\s*(.*)$")
POINT = re.compile(r"\(([-0-9.]+),([A-Za-z_0-9]+)\)")
SITES = re.compile(r"^cell\s+\S+\s+sites\s+(\d+)", re.M)


class VariantRefused(Exception):
    """The generator will not draw the variant; the message names the line and column."""


def number(value):
    return f"{value:g}"


def statement(line):
    return line.split("#")[0].strip()


def stick_devices(stick_text):
    """Every device of a stick file, with its column in half columns."""
    devices = {}
    for line in stick_text.splitlines():
        match = DEVICE.match(statement(line))
        if not match:
            continue
        fields = dict(word.split("=", 1) for word in match.group(3).split() if "=" in word)
        if match.group(1) in devices:
            raise ValueError(f"device {match.group(1)} appears twice in the stick file")
        try:
            devices[match.group(1)] = {"model": match.group(2), "w": float(fields["w"]), "l": float(fields["l"]),
                                       "nf": int(fields.get("nf", 1)), "strip": fields["strip"],
                                       "col": round(2 * float(fields["col"])), "well": fields.get("well")}
        except (KeyError, ValueError):
            raise ValueError(f"device {match.group(1)} has no readable w, l, strip or col") from None
    return devices


def sites(stick_text):
    found = SITES.search(stick_text)
    if not found:
        raise ValueError("the stick file has no cell line")
    return int(found[1])


def routes(stick_text):
    found = []
    for line in stick_text.splitlines():
        match = ROUTE.match(statement(line))
        if match:
            found.append((match.group(1), match.group(2),
                          [(round(2 * float(col)), row) for col, row in POINT.findall(match.group(3))]))
    return found


def device_line(name, device, column=None):
    fingers = f"nf={device['nf']} " if device["nf"] > 1 else ""
    well = f" well={device['well']}" if device.get("well") else ""
    return (f"device {name} {device['model']} w={number(device['w'])} l={number(device['l'])} {fingers}"
            f"strip={device['strip']} col={shown(device['col'] if column is None else column)}{well}")


def point(half, row):
    return f"({shown(half)},{row})"


def route(layer, net, *points):
    return f"route {layer} {net}: " + " ".join(points)


def contact_columns(first_gate, length, fingers):
    """Gate and contact columns of a device, in half columns, as the generator places them."""
    offset = layout.contact_offset(layout.nm(length))
    gates = [first_gate + 2 * offset * k for k in range(fingers)]
    return gates, [gates[0] - offset] + [gate + offset for gate in gates]


def refusal(stick_text, name="variant"):
    """The generator's refusal of a stick file, or None when it draws it."""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / f"{name}.stick"
        path.write_text(stick_text)
        try:
            layout.build(parse(str(path)))
        except StickError as error:
            return f"line {error.line}, column {error.column}: {str(error).split(': ', 1)[-1]}"
    return None


def regroup(stick_text, planned, role):
    """Each drawn statement that role() puts in a group is replaced, once, by that group's planned lines."""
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
    return "\n".join(lines) + "\n"


# devices resized where they stand

def in_place(stick_text, targets):
    """Each device line rewritten at its target size; nothing moves, so there is no note."""
    lines = []
    for line in stick_text.splitlines():
        match = DEVICE.match(statement(line))
        name = match.group(1) if match else None
        if name in targets and targets[name] != stick_devices(line)[name]:
            line = device_line(name, targets[name])
        lines.append(line)
    return "\n".join(lines) + "\n", None


# SC-DTPMOS inverter: mn, then ms sharing its last VGND contact, mc above the switch drain

@dataclass
class Inverter:
    devices: dict
    tap: int
    sites: int
    pmos_drain: int
    right: int = 0


def inverter_placement(targets):
    """Every column that moves with the sizes, in half columns.

    The switch shares the last NMOS contact when that contact is VGND and the widths agree, and otherwise
    starts its own diffusion 1.5 columns on, which keeps difftap.3. The capacitor's first contact sits above
    the switch's first drain, so one li1 wire joins both to the island tap.
    """
    logic, switch, cap = targets["mn"], targets["ms"], targets["mc"]
    _, logic_contacts = contact_columns(logic["col"], logic["l"], logic["nf"])
    shared = logic["nf"] % 2 == 0 and switch["w"] == logic["w"]
    first = logic_contacts[-1] if shared else logic_contacts[-1] + 3
    switch_gates, switch_contacts = contact_columns(first + 1, switch["l"], switch["nf"])
    wells = switch_contacts[1::2]
    offset = layout.contact_offset(layout.nm(cap["l"]))
    cap_gates, cap_contacts = contact_columns(wells[0] + offset, cap["l"], cap["nf"])

    # A's li1 column keeps li.3 from every wire that climbs past it
    a_col = max(wells[0] + 3, switch_contacts[-1] + 1, *(c + 3 for c in wells[1:]))
    a_col += a_col % 2
    return {"logic_contacts": logic_contacts, "switch_gates": switch_gates, "switch_contacts": switch_contacts,
            "wells": wells, "cap_gates": cap_gates, "cap_contacts": cap_contacts, "a_col": a_col,
            "right": max(a_col, switch_contacts[-1], cap_contacts[-1])}


def drawn_inverter(stick_text):
    devices = stick_devices(stick_text)
    for name, model, strip in (("mn", "nfet_01v8_lvt", "n_low"), ("ms", "nfet_01v8_lvt", "n_low"),
                               ("mc", "nfet_01v8", "n_high")):
        device = devices.get(name)
        if not device or device["model"] != model or device["strip"] != strip:
            raise ValueError(f"the stick file has no {model} {name} in {strip}")
    island = re.search(r"^island\s+W\s+cols\s+\S+\s+tap=([0-9.]+)", stick_text, re.M)
    if not island:
        raise ValueError("the stick file has no island W")
    drains = set()
    for layer, net, points in routes(stick_text):
        if net == "Y" and {row for _, row in points} == {"n_low", "p_low"}:
            drains |= {col for col, row in points if row == "n_low"}
    if len(drains) != 1:
        raise ValueError("the stick file has no single route from an NMOS drain to the PMOS")
    drawn = Inverter(devices, round(2 * float(island.group(1))), sites(stick_text), drains.pop())
    drawn.right = inverter_placement(devices)["right"]
    return drawn


def inverter_role(line):
    text = statement(line)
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


def sc_inverter(stick_text, targets):
    """inv_scdtp_1 with mn, ms and mc at their target sizes and everything right of mn moved with them."""
    drawn = drawn_inverter(stick_text)
    targets = {name: dict(drawn.devices[name], **{key: targets[name][key] for key in ("w", "l", "nf")})
               for name in ("mn", "ms", "mc")}
    logic, switch, cap = targets["mn"], targets["ms"], targets["mc"]
    place = inverter_placement(targets)
    a_col, wells = place["a_col"], place["wells"]
    logic_contacts, switch_contacts = place["logic_contacts"], place["switch_contacts"]

    # NMOS sources on even contacts, drains on odd ones
    drains = logic_contacts[1::2]
    if drawn.pmos_drain not in drains:
        raise ValueError(f"{logic['nf']} NMOS fingers leave no drain under the PMOS")
    output = [route("li1", "Y", point(drains[0], "n_low"), point(drains[0], 3), point(drains[-1], 3),
                    point(drains[-1], "n_low")),
              route("li1", "Y", point(drawn.pmos_drain, "n_low"), point(drawn.pmos_drain, "p_low"))]
    output += [route("li1", "Y", point(c, "n_low"), point(c, 3)) for c in drains[1:-1] if c != drawn.pmos_drain]
    grounds = list(dict.fromkeys(logic_contacts[0::2] + switch_contacts[0::2]))

    low_start, low_end = logic["col"], max(a_col, place["switch_gates"][-1])
    high_start, high_end = min(a_col, place["cap_gates"][0]), max(a_col, place["cap_gates"][-1])
    cell = re.search(r"^cell\s+(\S+)", stick_text, re.M)[1]
    planned = {
        "cell": [f"cell {cell} sites {drawn.sites - (drawn.right - place['right']) // 2}"],
        "mn": [device_line("mn", logic)],
        "ms": [device_line("ms", switch, place["switch_gates"][0])],
        "mc": [device_line("mc", cap, place["cap_gates"][0])],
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
    return regroup(stick_text, planned, inverter_role), None


# SC-DTPMOS buffer: stage 1 where it is drawn, stage 2 moved by whole columns after it

IN_PLACE, BY_SWITCH, LEFT_OF_SWITCH = "in place", "above the switch drain", "left of the switch drain"

# the drawn W1 wire climbs to this track to reach mc1 over the stage 1 PMOS
W1_TRACK = 11


@dataclass(frozen=True)
class Arrangement:
    mc1: str = IN_PLACE
    mc2: str = IN_PLACE
    more_sites: int = 0

    @property
    def text(self):
        moves = [f"{name} {mode}" for name, mode in (("mc1", self.mc1), ("mc2", self.mc2)) if mode != IN_PLACE]
        if self.more_sites:
            moves.append(f"{self.more_sites} more site{'s' if self.more_sites > 1 else ''}")
        return ", ".join(moves) or "as drawn"


AS_DRAWN = Arrangement()

# tried in this order: the capacitors move before the cell is widened
ARRANGEMENTS = [Arrangement(mc1, mc2, more) for more in (0, 1, 2)
                for mc1, mc2 in ((IN_PLACE, IN_PLACE), (BY_SWITCH, IN_PLACE), (IN_PLACE, LEFT_OF_SWITCH),
                                 (BY_SWITCH, LEFT_OF_SWITCH))]


@dataclass
class Buffer:
    devices: dict
    sites: int
    islands: dict
    a_col: int
    mid_col: int
    mid_drain: int
    output_drains: list
    vpwr2: int
    pin_x: int
    right: int = 0


def last_contact(device):
    return contact_columns(device["col"], device["l"], device["nf"])[1][-1]


def switch_columns(logic, switch):
    """A switch shares the last logic contact when that is VGND and the widths agree, or else starts 1.5 columns on."""
    shared = logic["nf"] % 2 == 0 and switch["w"] == logic["w"]
    _, contacts = contact_columns(logic["col"], logic["l"], logic["nf"])
    first = contacts[-1] if shared else contacts[-1] + 3
    offset = layout.contact_offset(layout.nm(switch["l"]))
    gates, switch_contacts = contact_columns(first + offset, switch["l"], switch["nf"])
    if len(switch_contacts[1::2]) != 1:
        raise ValueError(f"{switch['nf']} switch fingers put a second well contact in the strip, which the buffer "
                         "has no free track to join")
    return contacts, gates, switch_contacts


def capacitor_columns(anchor, length, grows_right=True):
    """Gate and contacts of a one-finger capacitor with its first (or last) contact on anchor."""
    offset = layout.contact_offset(layout.nm(length))
    gate = anchor + offset if grows_right else anchor - offset
    return gate, [gate - offset, gate + offset]


def buffer_placement(drawn, targets, arrangement=AS_DRAWN):
    """Every column that moves with the sizes, in half columns.

    Stage 2 keeps its drawn distance from the end of stage 1 and moves by whole columns, so that the X pin
    stays on a track. Each capacitor keeps its place in the upper strip unless the arrangement moves it.
    """
    devices = drawn.devices
    logic1, switch1_gates, switch1 = switch_columns(targets["mn1"], targets["ms1"])
    if drawn.mid_drain not in logic1[1::2]:
        raise ValueError(f"{targets['mn1']['nf']} stage 1 NMOS fingers leave no drain under mp1")
    shift = max(0, switch1[-1] - last_contact(devices["ms1"]))
    shift += shift % 2

    mn2 = dict(targets["mn2"], col=devices["mn2"]["col"] + shift)
    logic2, switch2_gates, switch2 = switch_columns(mn2, targets["ms2"])
    pmos_drains = [col + shift for col in drawn.output_drains]
    if not set(pmos_drains) <= set(logic2[1::2]):
        raise ValueError(f"{targets['mn2']['nf']} stage 2 NMOS fingers leave no drain under mp2")
    drawn_well2 = contact_columns(devices["ms2"]["col"], devices["ms2"]["l"], devices["ms2"]["nf"])[1][1]
    well1, well2 = switch1[1], switch2[1]
    mid_col = well2 + drawn.mid_col - drawn_well2

    if arrangement.mc1 == IN_PLACE:
        first = contact_columns(devices["mc1"]["col"], devices["mc1"]["l"], 1)[1][0]
        cap1_gate, cap1 = capacitor_columns(first, targets["mc1"]["l"])
    else:
        cap1_gate, cap1 = capacitor_columns(well1, targets["mc1"]["l"])
    cap2_gate, cap2 = capacitor_columns(well2, targets["mc2"]["l"], grows_right=arrangement.mc2 == IN_PLACE)
    return {"shift": shift, "logic1": logic1, "switch1_gates": switch1_gates, "switch1": switch1,
            "logic2": logic2, "switch2_gates": switch2_gates, "switch2": switch2, "pmos_drains": pmos_drains,
            "well1": well1, "well2": well2, "mid_col": mid_col, "cap1_gate": cap1_gate, "cap1": cap1,
            "cap2_gate": cap2_gate, "cap2": cap2, "right": max(mid_col, switch2[-1], cap2[-1], cap1[-1])}


def drawn_buffer(stick_text):
    """Columns of the drawn stick that the variants keep or move with stage 2."""
    devices = stick_devices(stick_text)
    for name, model, strip in (("mn1", "nfet_01v8_lvt", "n_low"), ("ms1", "nfet_01v8_lvt", "n_low"),
                               ("mn2", "nfet_01v8_lvt", "n_low"), ("ms2", "nfet_01v8_lvt", "n_low"),
                               ("mc1", "nfet_01v8", "n_high"), ("mc2", "nfet_01v8", "n_high"),
                               ("mp1", "pfet_01v8", "p_low"), ("mp2", "pfet_01v8", "p_low")):
        device = devices.get(name)
        if not device or device["model"] != model or device["strip"] != strip:
            raise ValueError(f"the stick file has no {model} {name} in {strip}")
    islands = {net: tuple(round(2 * float(value)) for value in values) for net, *values in
               re.findall(r"^island\s+(\S+)\s+cols\s+([0-9.]+)-([0-9.]+)\s+tap=([0-9.]+)", stick_text, re.M)}
    pins = dict(re.findall(r"^pin\s+(\S+)\s+li1\s+col\s+(\d+)\s+track", stick_text, re.M))
    if set(islands) != {"W1", "W2"} or set(pins) != {"A", "X"}:
        raise ValueError("the stick file needs islands W1 and W2 and pins A and X")
    a_col = 2 * int(pins["A"])
    contacts = {round(2 * float(col)) for col in re.findall(r"^polycont\s+col=([0-9.]+)", stick_text, re.M)}
    if a_col not in contacts or len(contacts) != 2:
        raise ValueError("the stick file needs the poly contacts of A under its pin and one more column for mid")
    mid_col = max(contacts - {a_col})

    def drains(net):
        columns = []
        for layer, name, points in routes(stick_text):
            if layer == "li1" and name == net and {row for _, row in points} == {"n_low", "p_low"}:
                columns += [col for col, row in points if row == "n_low"]
        return sorted(columns)

    supplies = [points[0][0] for _, name, points in routes(stick_text) if name == "VPWR" and points[0][1] == "p_low"]
    stage2 = contact_columns(devices["mn2"]["col"], devices["mn2"]["l"], 1)[1][0]
    if len([col for col in supplies if col >= stage2]) != 1:
        raise ValueError("the stick file needs one VPWR route from mp2")
    mid_drains, output_drains = drains("mid"), drains("X")
    for net, pmos, found in (("mid", "mp1", mid_drains), ("X", "mp2", output_drains)):
        expected = [col for col in contact_columns(devices[pmos]["col"], devices[pmos]["l"], devices[pmos]["nf"])[1]
                    if col not in supplies]
        if found != expected:
            raise ValueError(f"the stick file needs a {net} route from each {pmos} drain down to the NMOS strip")
    drawn = Buffer(devices, sites(stick_text), islands, a_col, mid_col, mid_drains[0], output_drains,
                   max(supplies), int(pins["X"]))
    drawn.right = buffer_placement(drawn, devices)["right"]
    return drawn


def drain_routes(net, drains, pmos_drains):
    """The drains of one NMOS joined on track 3, and the ones under the PMOS taken up to it."""
    first, last = drains[0], drains[-1]
    lines = [route("li1", net, point(first, "n_low"), point(first, 3), point(last, 3),
                   *([] if last in pmos_drains else [point(last, "n_low")]))]
    lines += [route("li1", net, point(col, "n_low"), point(col, "p_low")) for col in pmos_drains]
    lines += [route("li1", net, point(col, "n_low"), point(col, 3)) for col in drains[1:-1] if col not in pmos_drains]
    return lines


def buffer_plan(drawn, targets, arrangement):
    """New statements for each group of drawn lines that moves or changes with the sizes."""
    place = buffer_placement(drawn, targets, arrangement)
    shift, mid_col = place["shift"], place["mid_col"]
    well1, well2, cap1, cap2 = place["well1"], place["well2"], place["cap1"], place["cap2"]
    tap1, tap2 = drawn.islands["W1"][2], drawn.islands["W2"][2] + shift

    if arrangement.mc1 == IN_PLACE:
        wells1 = [route("li1", "W1", point(well1, "n_low"), point(well1, "itap"), point(tap1, "itap")),
                  route("li1", "W1", point(well1, "itap"), point(well1, W1_TRACK), point(cap1[-1], W1_TRACK),
                        point(cap1[-1], "n_high"), point(cap1[0], "n_high"))]
    else:
        wells1 = [route("li1", "W1", point(well1, "n_low"), point(well1, "itap"), point(tap1, "itap")),
                  route("li1", "W1", point(well1, "itap"), point(well1, "n_high"), point(cap1[-1], "n_high"))]
    far2 = cap2[-1] if arrangement.mc2 == IN_PLACE else cap2[0]
    wells2 = [route("li1", "W2", point(well2, "n_low"), point(well2, "itap"), point(tap2, "itap")),
              route("li1", "W2", point(well2, "itap"), point(well2, "n_high"), point(far2, "n_high"))]

    grounds = list(dict.fromkeys(place["logic1"][0::2] + place["switch1"][0::2] +
                                 place["logic2"][0::2] + place["switch2"][0::2]))
    mid_high = sorted({place["cap2_gate"], mid_col})
    first, last, tap = drawn.islands["W2"]
    mn2_col = drawn.devices["mn2"]["col"] + shift
    sites_now = drawn.sites - (drawn.right - place["right"]) // 2 + arrangement.more_sites
    return {
        "cell": [f"cell buf_scdtp_2 sites {sites_now}"],
        "mn1": [device_line("mn1", targets["mn1"])],
        "ms1": [device_line("ms1", targets["ms1"], place["switch1_gates"][0])],
        "mn2": [device_line("mn2", targets["mn2"], mn2_col)],
        "ms2": [device_line("ms2", targets["ms2"], place["switch2_gates"][0])],
        "mp2": [device_line("mp2", targets["mp2"], drawn.devices["mp2"]["col"] + shift)],
        "island_w2": [f"island W2 cols {shown(first + shift)}-{shown(last + shift)} tap={shown(tap + shift)}"],
        "mc1": [device_line("mc1", targets["mc1"], place["cap1_gate"])],
        "mc2": [device_line("mc2", targets["mc2"], place["cap2_gate"])],
        "poly_a_low": [route("poly", "A", point(drawn.a_col, "npc_low"), point(place["switch1_gates"][-1], "npc_low"))],
        "poly_a_high": [route("poly", "A", point(drawn.a_col, "npc_high"), point(place["cap1_gate"], "npc_high"))],
        "mid_drains": drain_routes("mid", place["logic1"][1::2], [drawn.mid_drain]),
        "mid_met1": [route("met1", "mid", point(drawn.mid_drain, 3), point(mid_col, 3))],
        "polycont_mid_low": [f"polycont col={shown(mid_col)} band=low"],
        "polycont_mid_high": [f"polycont col={shown(mid_col)} band=high"],
        "poly_mid_low": [route("poly", "mid", point(mn2_col, "npc_low"),
                               point(max(mid_col, place["switch2_gates"][-1]), "npc_low"))],
        # a capacitor gate in the poly contact's column runs into it on its own
        "poly_mid_high": [route("poly", "mid", *(point(col, "npc_high") for col in mid_high))] if len(mid_high) > 1 else [],
        "mid_li1": [route("li1", "mid", point(mid_col, "npc_low"), point(mid_col, "npc_high"))],
        "well1": wells1,
        "well2": wells2,
        "vpwr2": [route("li1", "VPWR", point(drawn.vpwr2 + shift, "p_low"), point(drawn.vpwr2 + shift, "vpwr"))],
        "ground": [route("li1", "VGND", point(col, "n_low"), point(col, "vgnd_low")) for col in grounds],
        "output": drain_routes("X", place["logic2"][1::2], place["pmos_drains"]),
        "pin_x": [f"pin X li1 col {drawn.pin_x + shift // 2} track 3 output"],
    }


def buffer_role(drawn):
    def role(line):
        text = statement(line)
        words = text.split()
        if not words:
            return None
        if words[0] == "cell":
            return "cell"
        if words[0] == "device" and len(words) > 1 and words[1] in ("mn1", "ms1", "mn2", "ms2", "mp2", "mc1", "mc2"):
            return words[1]
        if words[0] == "island" and len(words) > 1 and words[1] == "W2":
            return "island_w2"
        if words[0] == "polycont":
            match = re.search(r"col=([0-9.]+)", text)
            if match and round(2 * float(match.group(1))) == drawn.a_col:
                return None
            return "polycont_mid_high" if "band=high" in words else "polycont_mid_low"
        if words[0] == "pin" and len(words) > 1 and words[1] == "X":
            return "pin_x"
        match = ROUTE.match(text)
        if not match:
            return None
        layer, net = match.group(1), match.group(2)
        points = [(round(2 * float(col)), row) for col, row in POINT.findall(match.group(3))]
        rows = {row for _, row in points}
        if net == "A" and layer == "poly":
            return "poly_a_high" if "npc_high" in rows else "poly_a_low"
        if net == "mid":
            if layer == "poly":
                return "poly_mid_high" if "npc_high" in rows else "poly_mid_low"
            if layer == "met1":
                return "mid_met1"
            return "mid_drains" if "n_low" in rows else "mid_li1"
        if net in ("W1", "W2"):
            return f"well{net[1]}"
        if net == "VPWR" and points[0][0] == drawn.vpwr2:
            return "vpwr2"
        if net == "VGND" and rows == {"n_low", "vgnd_low"}:
            return "ground"
        if net == "X" and "n_low" in rows:
            return "output"
        return None
    return role


def sc_buffer(stick_text, targets, arrangements=ARRANGEMENTS):
    """buf_scdtp_2 at the target sizes, in the first arrangement that the generator draws, and a note of the
    arrangement when it is not the drawn one. A variant that no arrangement makes legal is refused."""
    drawn = drawn_buffer(stick_text)
    targets = {name: dict(drawn.devices[name], **{key: targets[name][key] for key in ("w", "l", "nf")})
               for name in drawn.devices}
    refusals = []
    for arrangement in arrangements:
        stick = regroup(stick_text, buffer_plan(drawn, targets, arrangement), buffer_role(drawn))
        problem = refusal(stick, "buf_scdtp_2")
        if problem is None:
            return stick, None if arrangement == AS_DRAWN else f"refused as drawn ({refusals[0]}), so drawn with {arrangement.text}"
        refusals.append(problem)
    raise VariantRefused(f"{refusals[0]} (as drawn), {refusals[-1]} ({arrangements[-1].text})")


# NCB-DTPMOS NOR2: the switch along the lower rail, its contacts alternating between the input and the well

@dataclass
class NcbSwitch:
    device: dict
    input: str
    well: str
    mid: str
    input_start: int
    tap: int
    poly_start: int


def drawn_ncb_switch(stick_text, name="mk"):
    """The switch and the nets that its routes join, found from where they touch its contacts."""
    device = stick_devices(stick_text).get(name)
    if not device or device["model"] != "nfet_01v8_lvt" or device["strip"] != "n_low":
        raise ValueError(f"the stick file has no nfet_01v8_lvt {name} in n_low")
    gates, contacts = contact_columns(device["col"], device["l"], device["nf"])
    nets = {0: set(), 1: set()}
    for layer, net, points in routes(stick_text):
        for col, row in points:
            if layer == "li1" and row == "n_low" and col in contacts:
                nets[contacts.index(col) % 2].add(net)
    if len(nets[0]) != 1 or len(nets[1]) != 1:
        raise ValueError(f"the contacts of {name} are not joined to one net on its even and one on its odd columns")
    input_net, well = nets[0].pop(), nets[1].pop()

    starts = [points[0][0] for layer, net, points in routes(stick_text)
              if layer == "met1" and net == input_net and points[0][0] not in contacts]
    island = re.search(rf"^island\s+{well}\s+cols\s+\S+\s+tap=([0-9.]+)", stick_text, re.M)
    polys = [(net, points[0][0]) for layer, net, points in routes(stick_text)
             if layer == "poly" and (gates[-1], "npc_low") in points]
    if len(starts) != 1:
        raise ValueError(f"the stick file has no single met1 route of {input_net} from its poly contact to {name}")
    if not island:
        raise ValueError(f"the stick file has no island {well}")
    if len(polys) != 1:
        raise ValueError(f"the stick file has no single poly route to the last gate of {name}")
    return NcbSwitch(device, input_net, well, polys[0][0], starts[0], round(2 * float(island.group(1))),
                     polys[0][1])


def ncb_sites(contacts):
    """Fewest sites that keep the last contact's diffusion DIFF_EDGE_MIN from the side edge."""
    right = layout.col_x(contacts[-1]) + layout.HALF_LICON + layout.nm(layout.R["licon.5a"])
    return -(-(right + layout.nm(layout.rules.DIFF_EDGE_MIN)) // layout.SITE)


def ncb_switch_plan(drawn, switch, cell):
    gates, contacts = contact_columns(switch["col"], switch["l"], switch["nf"])
    inputs, wells = contacts[0::2], contacts[1::2]
    chain = [drawn.input_start] + inputs
    return {
        "cell": [f"cell {cell} sites {ncb_sites(contacts)}"],
        "switch": [device_line("mk", switch)],
        "input_met1": [route("met1", drawn.input, point(first, "npc_low"), point(last, "npc_low"))
                       for first, last in zip(chain, chain[1:])],
        "input_contacts": [route("li1", drawn.input, point(col, "n_low"), point(col, "npc_low")) for col in inputs],
        "well": [route("li1", drawn.well, point(col, "n_low"), point(col, "itap"), point(previous, "itap"))
                 for previous, col in zip([drawn.tap] + wells, wells)],
        "poly_mid": [route("poly", drawn.mid, point(drawn.poly_start, "npc_low"), point(gates[-1], "npc_low"))],
    }


def ncb_role(drawn, contacts):
    def role(line):
        text = statement(line)
        words = text.split()
        if not words:
            return None
        if words[0] == "cell":
            return "cell"
        if words[0] == "device" and len(words) > 1 and words[1] == "mk":
            return "switch"
        match = ROUTE.match(text)
        if not match:
            return None
        layer, net = match.group(1), match.group(2)
        points = [(round(2 * float(col)), row) for col, row in POINT.findall(match.group(3))]
        if net == drawn.input and layer == "met1":
            return "input_met1"
        if net == drawn.input and layer == "li1" and points[0] in [(col, "n_low") for col in contacts]:
            return "input_contacts"
        if net == drawn.well and layer == "li1":
            return "well"
        if net == drawn.mid and layer == "poly" and points[0][0] == drawn.poly_start:
            return "poly_mid"
        return None
    return role


def ncb_switch(stick_text, targets):
    """nor2_ncbdtp_1 with mk at its target fingers and width, the cell ending where its last contact needs.

    Every other device is resized where it stands.
    """
    drawn = drawn_ncb_switch(stick_text)
    switch = dict(drawn.device, **{key: targets["mk"][key] for key in ("w", "l", "nf")})
    _, contacts = contact_columns(drawn.device["col"], drawn.device["l"], drawn.device["nf"])
    cell = re.search(r"^cell\s+(\S+)", stick_text, re.M)
    if not cell:
        raise ValueError("the stick file has no cell line")
    stick = regroup(stick_text, ncb_switch_plan(drawn, switch, cell[1]), ncb_role(drawn, contacts))
    return in_place(stick, targets)[0], None


# the other stack order of a two-input cell

def exchanged(text, names, generator):
    """A stick file or source with whole-word net names exchanged, headed by a line that names its generator."""
    pattern = re.compile(r"\b(" + "|".join(re.escape(name) for name in names) + r")\b")
    swaps = ", ".join(f"{old} as {new}" for old, new in names.items())
    return f"# generated by {generator}, with {swaps}\n" + pattern.sub(lambda match: names[match.group(1)], text)
