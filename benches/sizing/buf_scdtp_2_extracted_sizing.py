#!/usr/bin/env python3
"""Sizing of buf_scdtp_2 on extracted layout variants: NMOS fingers, capacitors and well switches of both stages."""

import dataclasses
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

ROOT = Path(__file__).resolve().parents[2]
BENCHES = Path(__file__).resolve().parent
CELL = "buf_scdtp_2"
CELL_DIR = ROOT / "cells" / CELL
RUN_ROOT = ROOT / "build" / "sizing_buf"

sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(BENCHES))
import inv_scdtp_1_extracted_sizing as sc  # noqa: E402
from zuni import cdl, layout, margin  # noqa: E402
from zuni.spice import GMIN, SpiceError, model_library, run_batch  # noqa: E402
from zuni.stick import StickError, parse, shown  # noqa: E402

sizing = sc.sizing
dtp_extracted = sc.dtp_extracted
MeasureError = sc.MeasureError
VariantRefused = sc.VariantRefused

VDD = sc.VDD
TT, SS = sc.TT, sc.SS
FANOUT = sc.FANOUT
JOBS = sc.JOBS

# the locked SC rows, and the project's own row for the switch current
WELL_BAND = sc.WELL_BAND
SETTLE_DELAYS = sc.SETTLE_DELAYS
WELL_HIGH_LIMIT = 0.010
SWITCH_PEAK_LIMIT = 20e-9

# time scale of each corner, from the FO4 delays of X in the drawn buffer
EXPECTED_DELAY = {TT: 0.32e-6, SS: 45e-6}

# sweeps: stage 1 NMOS fingers (stage 2 at twice), capacitor (w, l) in um, switch fingers (stage 1, stage 2)
NMOS_FINGERS = (3, 4, 5)
CAPACITORS = ((0.65, 0.15), (0.42, 0.5), (0.42, 1.0), (0.65, 1.0))
SWITCHES = ((1, 1), (1, 2), (2, 1), (2, 2))

# the drawn W1 wire climbs to this track to reach mc1 over the stage 1 PMOS
W1_TRACK = 11

IN_PLACE, BY_SWITCH, LEFT_OF_SWITCH = "in place", "above the switch drain", "left of the switch drain"
MORE_SITES = (0, 1, 2)

WAVES = ("v(in)", "v(a)", "v(x)", "v(xdut.mid)", "v(xdut.w1)", "v(xdut.w2)",
         "i(v.xdut.vswitch1)", "i(v.xdut.vswitch2)")


@dataclasses.dataclass(frozen=True)
class Stage:
    well: str
    input: str
    probe: str
    current: str
    input_follows_a: bool


STAGES = (Stage("W1", "v(a)", "v(xdut.w1)", "i(v.xdut.vswitch1)", True),
          Stage("W2", "v(xdut.mid)", "v(xdut.w2)", "i(v.xdut.vswitch2)", False))


@dataclasses.dataclass(frozen=True)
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


DRAWN = Arrangement()
ARRANGEMENTS = [Arrangement(mc1, mc2, more) for more in MORE_SITES
                for mc1, mc2 in ((IN_PLACE, IN_PLACE), (BY_SWITCH, IN_PLACE), (IN_PLACE, LEFT_OF_SWITCH),
                                 (BY_SWITCH, LEFT_OF_SWITCH))]


@dataclasses.dataclass(frozen=True)
class Variant:
    stick: str
    source: str
    arrangement: Arrangement
    refusal: str = None


@dataclasses.dataclass(frozen=True)
class Size:
    nmos1: int
    switch1: int
    nmos2: int
    switch2: int
    cap1: tuple
    cap2: tuple

    @property
    def name(self):
        caps = "_".join(f"c{round(w * 100):03d}x{round(l * 100):03d}" for w, l in (self.cap1, self.cap2))
        return f"n{self.nmos1}s{self.switch1}_n{self.nmos2}s{self.switch2}_{caps}"

    @property
    def cap_area(self):
        return sum(w * l for w, l in (self.cap1, self.cap2))


# drawn cell

def source_devices(py_text):
    """Device sizes of the Hdl21 source, as the plain CDL writer reads them."""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / f"{CELL}.py"
        path.write_text(py_text)
        try:
            cell = cdl.plain_cell(path)
        except cdl.NetlistError as error:
            raise ValueError(f"the cell source does not read: {error}") from None
    return {device.name: device for device in cell.devices}


def drawn_size(stick_text, py_text):
    """The drawn size, once the stick file and the Hdl21 source agree on every device."""
    devices = sc.stick_devices(stick_text)
    source = source_devices(py_text)
    for name, model, strip in (("mn1", "nfet_01v8_lvt", "n_low"), ("ms1", "nfet_01v8_lvt", "n_low"),
                               ("mn2", "nfet_01v8_lvt", "n_low"), ("ms2", "nfet_01v8_lvt", "n_low"),
                               ("mc1", "nfet_01v8", "n_high"), ("mc2", "nfet_01v8", "n_high"),
                               ("mp1", "pfet_01v8", "p_low"), ("mp2", "pfet_01v8", "p_low")):
        device = devices.get(name)
        if not device or device["model"] != model or device["strip"] != strip:
            raise ValueError(f"the stick file has no {model} {name} in {strip}")
        if name not in source or not source[name].model.endswith(model):
            raise ValueError(f"the cell source has no {model} {name}")
        sizes = source[name].sizes
        try:
            fingers, width, length = int(sizes["nf"]), float(sizes["w"]), float(sizes["l"])
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"the cell source gives {name} no readable w, l and nf") from None
        drawn = (device["nf"], device["w"], device["l"])
        if fingers != drawn[0] or abs(width / fingers - drawn[1]) > 1e-9 or abs(length - drawn[2]) > 1e-9:
            raise ValueError(f"stick file and source disagree on {name}: {drawn[0]} x {drawn[1]}/{drawn[2]} "
                             f"against {fingers} x {width / fingers:g}/{length:g}")
    return Size(devices["mn1"]["nf"], devices["ms1"]["nf"], devices["mn2"]["nf"], devices["ms2"]["nf"],
                (devices["mc1"]["w"], devices["mc1"]["l"]), (devices["mc2"]["w"], devices["mc2"]["l"]))


@dataclasses.dataclass
class Drawn:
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


def routes(stick_text):
    found = []
    for line in stick_text.splitlines():
        match = sc.ROUTE.match(line.split("#")[0].strip())
        if match:
            found.append((match.group(1), match.group(2),
                          [(round(2 * float(col)), row) for col, row in sc.POINT.findall(match.group(3))]))
    return found


def last_contact(device):
    return sc.contact_columns(device["col"], device["l"], device["nf"])[1][-1]


def drawn_layout(stick_text, py_text):
    """Columns of the drawn stick that the variants keep or move with stage 2."""
    size = drawn_size(stick_text, py_text)
    devices = sc.stick_devices(stick_text)
    sites = re.search(r"^cell\s+\S+\s+sites\s+(\d+)", stick_text, re.M)
    islands = {net: tuple(round(2 * float(value)) for value in values) for net, *values in
               re.findall(r"^island\s+(\S+)\s+cols\s+([0-9.]+)-([0-9.]+)\s+tap=([0-9.]+)", stick_text, re.M)}
    pins = dict(re.findall(r"^pin\s+(\S+)\s+li1\s+col\s+(\d+)\s+track", stick_text, re.M))
    if not sites or set(islands) != {"W1", "W2"} or set(pins) != {"A", "X"}:
        raise ValueError("the stick file needs a cell line, islands W1 and W2 and pins A and X")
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
    stage2 = sc.contact_columns(devices["mn2"]["col"], devices["mn2"]["l"], 1)[1][0]
    if len([col for col in supplies if col >= stage2]) != 1:
        raise ValueError("the stick file needs one VPWR route from mp2")
    mid_drains, output_drains = drains("mid"), drains("X")
    for net, pmos, found in (("mid", "mp1", mid_drains), ("X", "mp2", output_drains)):
        expected = [col for col in sc.contact_columns(devices[pmos]["col"], devices[pmos]["l"], devices[pmos]["nf"])[1]
                    if col not in supplies]
        if found != expected:
            raise ValueError(f"the stick file needs a {net} route from each {pmos} drain down to the NMOS strip")
    drawn = Drawn(devices, int(sites.group(1)), islands, a_col, mid_col, mid_drains[0], output_drains,
                  max(supplies), int(pins["X"]))
    drawn.right = placement(drawn, size)["right"]
    return drawn


# variant editing

def switch_columns(logic, logic_fingers, switch, fingers):
    """A switch shares the last logic contact when that is VGND and the widths agree, or else starts 1.5 columns on."""
    shared = logic_fingers % 2 == 0 and switch["w"] == logic["w"]
    _, contacts = sc.contact_columns(logic["col"], logic["l"], logic_fingers)
    first = contacts[-1] if shared else contacts[-1] + 3
    offset = layout.contact_offset(layout.nm(switch["l"]))
    gates, switch_contacts = sc.contact_columns(first + offset, switch["l"], fingers)
    if len(switch_contacts[1::2]) != 1:
        raise ValueError(f"{fingers} switch fingers put a second well contact in the strip, which the buffer has "
                         "no free track to join")
    return contacts, gates, switch_contacts


def capacitor_columns(anchor, width_length, grows_right=True):
    """Gate and contacts of a one-finger capacitor with its first (or last) contact on anchor."""
    offset = layout.contact_offset(layout.nm(width_length[1]))
    gate = anchor + offset if grows_right else anchor - offset
    return gate, [gate - offset, gate + offset]


def placement(drawn, size, arrangement=DRAWN):
    """Every column that moves with the size, in half columns.

    Stage 2 keeps its drawn distance from the end of stage 1 and moves by whole columns, so that the X pin
    stays on a track. Each capacitor keeps its place in the upper strip unless the arrangement moves it.
    """
    devices = drawn.devices
    logic1, switch1_gates, switch1 = switch_columns(devices["mn1"], size.nmos1, devices["ms1"], size.switch1)
    if drawn.mid_drain not in logic1[1::2]:
        raise ValueError(f"{size.nmos1} stage 1 NMOS fingers leave no drain under mp1")
    drawn_end = last_contact(devices["ms1"])
    shift = max(0, switch1[-1] - drawn_end)
    shift += shift % 2

    mn2 = dict(devices["mn2"], col=devices["mn2"]["col"] + shift)
    logic2, switch2_gates, switch2 = switch_columns(mn2, size.nmos2, devices["ms2"], size.switch2)
    pmos_drains = [col + shift for col in drawn.output_drains]
    if not set(pmos_drains) <= set(logic2[1::2]):
        raise ValueError(f"{size.nmos2} stage 2 NMOS fingers leave no drain under mp2")
    drawn_well2 = sc.contact_columns(devices["ms2"]["col"], devices["ms2"]["l"], devices["ms2"]["nf"])[1][1]
    well1, well2 = switch1[1], switch2[1]
    mid_col = well2 + drawn.mid_col - drawn_well2

    if arrangement.mc1 == IN_PLACE:
        cap1_gate, cap1 = capacitor_columns(sc.contact_columns(devices["mc1"]["col"], devices["mc1"]["l"], 1)[1][0],
                                            size.cap1)
    else:
        cap1_gate, cap1 = capacitor_columns(well1, size.cap1)
    cap2_gate, cap2 = capacitor_columns(well2, size.cap2, grows_right=arrangement.mc2 == IN_PLACE)

    return {"shift": shift, "logic1": logic1, "switch1_gates": switch1_gates, "switch1": switch1,
            "logic2": logic2, "switch2_gates": switch2_gates, "switch2": switch2, "pmos_drains": pmos_drains,
            "well1": well1, "well2": well2, "mid_col": mid_col, "cap1_gate": cap1_gate, "cap1": cap1,
            "cap2_gate": cap2_gate, "cap2": cap2,
            "right": max(mid_col, switch2[-1], cap2[-1], cap1[-1])}


def drain_routes(net, drains, pmos_drains):
    """The drains of one NMOS joined on track 3, and the ones under the PMOS taken up to it."""
    point, route = sc.point, sc.route
    first, last = drains[0], drains[-1]
    lines = [route("li1", net, point(first, "n_low"), point(first, 3), point(last, 3),
                   *([] if last in pmos_drains else [point(last, "n_low")]))]
    lines += [route("li1", net, point(col, "n_low"), point(col, "p_low")) for col in pmos_drains]
    lines += [route("li1", net, point(col, "n_low"), point(col, 3)) for col in drains[1:-1] if col not in pmos_drains]
    return lines


def plan(drawn, size, arrangement=DRAWN):
    """New statements for each group of drawn lines that moves or changes with the size."""
    point, route, device_line = sc.point, sc.route, sc.device_line
    devices = drawn.devices
    place = placement(drawn, size, arrangement)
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
    length = devices["mn1"]["l"]
    return {
        "cell": [f"cell {CELL} sites {drawn.sites - (drawn.right - place['right']) // 2 + arrangement.more_sites}"],
        "mn1": [device_line("mn1", "nfet_01v8_lvt", devices["mn1"]["w"], length, size.nmos1, "n_low",
                            devices["mn1"]["col"])],
        "ms1": [device_line("ms1", "nfet_01v8_lvt", devices["ms1"]["w"], length, size.switch1, "n_low",
                            place["switch1_gates"][0])],
        "mn2": [device_line("mn2", "nfet_01v8_lvt", devices["mn2"]["w"], length, size.nmos2, "n_low",
                            devices["mn2"]["col"] + shift)],
        "ms2": [device_line("ms2", "nfet_01v8_lvt", devices["ms2"]["w"], length, size.switch2, "n_low",
                            place["switch2_gates"][0])],
        "mp2": [device_line("mp2", "pfet_01v8", devices["mp2"]["w"], devices["mp2"]["l"], devices["mp2"]["nf"],
                            "p_low", devices["mp2"]["col"] + shift) + " well=W2"],
        "island_w2": [f"island W2 cols {shown(first + shift)}-{shown(last + shift)} tap={shown(tap + shift)}"],
        "mc1": [device_line("mc1", "nfet_01v8", *size.cap1, 1, "n_high", place["cap1_gate"])],
        "mc2": [device_line("mc2", "nfet_01v8", *size.cap2, 1, "n_high", place["cap2_gate"])],
        "poly_a_low": [route("poly", "A", point(drawn.a_col, "npc_low"), point(place["switch1_gates"][-1], "npc_low"))],
        "poly_a_high": [route("poly", "A", point(drawn.a_col, "npc_high"), point(place["cap1_gate"], "npc_high"))],
        "mid_drains": drain_routes("mid", place["logic1"][1::2], [drawn.mid_drain]),
        "mid_met1": [route("met1", "mid", point(drawn.mid_drain, 3), point(mid_col, 3))],
        "polycont_mid_low": [f"polycont col={shown(mid_col)} band=low"],
        "polycont_mid_high": [f"polycont col={shown(mid_col)} band=high"],
        "poly_mid_low": [route("poly", "mid", point(devices["mn2"]["col"] + shift, "npc_low"),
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


def role(line, drawn):
    """The group of a drawn statement in plan(), or None when the variants keep it as it is."""
    text = line.split("#")[0].strip()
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
    match = sc.ROUTE.match(text)
    if not match:
        return None
    layer, net = match.group(1), match.group(2)
    points = [(round(2 * float(col)), row) for col, row in sc.POINT.findall(match.group(3))]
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


def edited_source(py_text, original, size):
    """The Hdl21 source of a variant: finger counts by name, and a capacitor that changes in its own call."""
    source = py_text
    for name, value in (("NMOS1_FINGERS", size.nmos1), ("SWITCH1_FINGERS", size.switch1),
                        ("NMOS2_FINGERS", size.nmos2), ("SWITCH2_FINGERS", size.switch2)):
        dtp_extracted.source_value(source, name)
        source = re.sub(dtp_extracted.SOURCE_VALUE.format(name=name), f"{name} = {value}", source, flags=re.M)
    for name, (width, length), drawn_cap in (("mc1", size.cap1, original.cap1), ("mc2", size.cap2, original.cap2)):
        if (width, length) == drawn_cap:
            continue
        pattern = rf"^(\s*{name} = NMOS_1p8V_STD\()w=[^,]+, l=[^,]+(, nf=1\))"
        source, count = re.subn(pattern, rf"\g<1>w={sc.number(width)}, l={sc.number(length)}\g<2>", source, flags=re.M)
        if count != 1:
            raise ValueError(f"the cell source has no one-finger call of {name} to resize")
    return source


def edited_stick(stick_text, drawn, size, arrangement):
    planned = plan(drawn, size, arrangement)
    lines, placed = [], set()
    for line in stick_text.splitlines():
        group = role(line, drawn)
        if group is None:
            lines.append(line)
        elif group not in placed:
            lines += planned[group]
            placed.add(group)
    if placed != set(planned):
        raise ValueError(f"the stick file has no {', '.join(sorted(set(planned) - placed))} statement")
    return "\n".join(lines) + "\n"


def refusal(stick_text):
    """The generator's refusal of a stick file, or None when it draws it."""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / f"{CELL}.stick"
        path.write_text(stick_text)
        try:
            layout.build(parse(str(path)))
        except StickError as error:
            return f"line {error.line}, column {error.column}: {str(error).split(': ', 1)[-1]}"
    return None


def variant_sources(stick_text, py_text, size, arrangement=None):
    """The stick file and Hdl21 source of one variant.

    Without an arrangement, each is tried in turn, the capacitors moved before the cell is widened, until
    the generator draws one. A variant that none of them makes legal is refused.
    """
    drawn = drawn_layout(stick_text, py_text)
    source = edited_source(py_text, drawn_size(stick_text, py_text), size)
    refusals = []
    for choice in [arrangement] if arrangement else ARRANGEMENTS:
        stick = edited_stick(stick_text, drawn, size, choice)
        if drawn_size(stick, source) != size:
            raise ValueError(f"the edited variant does not read back as {size.name}")
        problem = None if arrangement else refusal(stick)
        if problem is None:
            return Variant(stick, source, choice, refusals[0] if refusals else None)
        refusals.append(problem)
    raise VariantRefused(f"{refusals[0]} (as drawn), {refusals[-1]} ({ARRANGEMENTS[-1].text})")


# layout variants

def build_variant(size, stick_text, py_text):
    """One variant drawn, netlisted and extracted in a folder of its own, by the steps of make extract."""
    variant = variant_sources(stick_text, py_text, size)
    folder = RUN_ROOT / size.name
    if folder.exists():
        shutil.rmtree(folder)
    build = folder / "build"
    (folder / "signoff").mkdir(parents=True)
    (build / "cdl").mkdir(parents=True)
    (folder / f"{CELL}.stick").write_text(variant.stick)
    (folder / f"{CELL}.py").write_text(variant.source)
    (folder / "signoff" / f"{CELL}.toml").write_text(sc.CONFIG.format(variant=size.name, cell=CELL, gmin=GMIN))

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
            problem = sc.generator_refusal(proc.stderr) if step == "generate" else None
            if problem:
                raise VariantRefused(problem)
            raise RuntimeError(f"{size.name}: {step} failed with rc {proc.returncode}, see {log}")

    netlist = build / "zuni_extracted" / f"{CELL}.spice"
    check_devices(netlist.read_text(), size, variant.source)
    return netlist, variant


def check_devices(netlist_text, size, py_text):
    """Each extracted transistor on the nets of its device, in the count and size the variant asked for."""
    source = source_devices(py_text)
    expected = {}
    for name, device in source.items():
        fingers = int(device.sizes["nf"])
        expected[name] = (fingers, float(device.sizes["w"]) / fingers, float(device.sizes["l"]))
    expected.update({"mn1": (size.nmos1, *expected["mn1"][1:]), "ms1": (size.switch1, *expected["ms1"][1:]),
                     "mn2": (size.nmos2, *expected["mn2"][1:]), "ms2": (size.switch2, *expected["ms2"][1:]),
                     "mc1": (1, *size.cap1), "mc2": (1, *size.cap2)})
    outputs = {"1": "mid", "2": "x"}
    groups = {name: [] for name in expected}
    for model, drain, gate, source_net, body, *drawn in sc.devices_of(netlist_text):
        ends = {drain, source_net}
        stage = {"a": "1", "mid": "2"}.get(gate)
        kind = None
        if stage and model == "pfet_01v8" and ends == {outputs[stage], "vpwr"} and body == f"w{stage}":
            kind = "mp"
        elif stage and model == "nfet_01v8_lvt" and ends == {outputs[stage], "vgnd"} and body == "vgnd":
            kind = "mn"
        elif stage and model == "nfet_01v8_lvt" and ends == {f"w{stage}", "vgnd"} and body == "vgnd":
            kind = "ms"
        elif stage and model == "nfet_01v8" and ends == {f"w{stage}"} and body == "vgnd":
            kind = "mc"
        if kind is None or kind + stage not in groups:
            raise ValueError(f"unexpected transistor {model} d={drain} g={gate} s={source_net} b={body}")
        groups[kind + stage].append(tuple(drawn))
    for group, (count, width, length) in expected.items():
        got = groups[group]
        if len(got) != count or any(abs(w - width) > 1e-6 or abs(l - length) > 1e-6 for w, l in got):
            raise ValueError(f"extracted {group} is {got}, expected {count} x {width:g}/{length:g}")
    for well in ("W1", "W2"):
        if not re.search(rf"^Cisland_{well} ", netlist_text, re.M):
            raise ValueError(f"the extracted netlist has no Cisland_{well}, so zuni.extracted has not run on it")


# decks

def deck_cell(netlist_text):
    """The extracted subcircuit with a 0 V source in series with each stage's switch, and its port order."""
    lines = netlist_text.splitlines()
    heads = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [k for k, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1:
        raise ValueError("the extracted netlist must hold exactly one subcircuit")
    fields = lines[heads[0]].split()
    if len(fields) < 2 or fields[1] != CELL or sorted(fields[2:]) != ["A", "VGND", "VPWR", "X"]:
        raise ValueError(f"expected {CELL} with ports A VGND VPWR X, got {' '.join(fields[1:])}")
    for well in ("W1", "W2"):
        if not any(line.startswith(f"Cisland_{well} ") for line in lines):
            raise ValueError(f"the extracted netlist has no Cisland_{well}, so zuni.extracted has not run on it")

    # each sense source sits on its switch's ground side, so its current is the switch current
    switches = {"1": 0, "2": 0}
    for k in range(heads[0] + 1, ends[0]):
        words = lines[k].split()
        if len(words) < 6 or words[5] != "sky130_fd_pr__nfet_01v8_lvt":
            continue
        for stage in switches:
            if {words[1].lower(), words[3].lower()} == {f"w{stage}", "vgnd"}:
                side = 1 if words[1].lower() == "vgnd" else 3
                words[side] = f"switch_ground{stage}"
                lines[k] = " ".join(words)
                switches[stage] += 1
    for stage, count in switches.items():
        if not count:
            raise ValueError(f"the extracted netlist has no switch between W{stage} and VGND")
    lines[ends[0]:ends[0]] = [f"Vswitch{stage} switch_ground{stage} VGND 0" for stage in switches]
    return "\n".join(lines[heads[0]:ends[0] + 3]), fields[2:]


def instance(name, ports, nodes):
    return f"X{name} {' '.join(nodes[port] for port in ports)} {CELL}"


def timing(corner):
    delay = EXPECTED_DELAY[corner]
    return {"start": sc.RAMP_SPANS * delay, "ramp": sc.RAMP_SPANS * delay,
            "stop": (2 * sc.RAMP_SPANS + sc.WINDOW_SPANS) * delay, "step": sc.STEP_SPANS * delay}


def edge_deck(cell_text, ports, corner, a_rises):
    """One edge of A from the DC point, into a copy of the buffer that drives the one under test and its four loads."""
    process, temp = corner
    scale = timing(corner)
    first, last = (0.0, VDD) if a_rises else (VDD, 0.0)
    rails = {"VPWR": "VPWR", "VGND": "VGND"}
    lines = [f"* {CELL} FO{FANOUT}, A {'rising' if a_rises else 'falling'} at {sizing.corner_name(corner)}",
             f'.lib "{model_library()}" {process}', f".option gmin={GMIN:g} itl1={margin.DC_ITERATIONS}",
             f".temp {temp}", "",
             cell_text, "",
             f"Vdd VPWR 0 {VDD:g}", "Vss VGND 0 0",
             f"Vin IN 0 PWL(0 {first:g} {scale['start']:.6g} {first:g} {scale['start'] + scale['ramp']:.6g} {last:g})",
             instance("drv", ports, {**rails, "A": "IN", "X": "A"}),
             instance("dut", ports, {**rails, "A": "A", "X": "X"})]
    lines += [instance(f"load{k}", ports, {**rails, "A": "X", "X": f"L{k}"}) for k in range(1, FANOUT + 1)]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", margin.TRANSIENT_OP,
              f"tran {scale['step'] / 2:.6g} {scale['stop']:.6g} 0 {scale['step']:.6g}",
              f"wrdata wave.txt {' '.join(WAVES)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# waveforms and figures

def crossing(time_points, values, level, rising, after=None):
    found = margin.crossing(time_points, values, level, rising, after)
    if found is None:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V")
    return found


def edge_figures(time_points, waves, a_rises):
    """Delay of X and the figures of each well on one edge of A. An X that never reaches its rail fails."""
    x = waves["v(x)"]
    start, end = (0.0, VDD) if a_rises else (VDD, 0.0)
    if abs(x[0] - start) > sc.START_MARGIN * VDD:
        raise MeasureError(f"X starts at {x[0]:.4g} V")
    if abs(x[-1] - end) > sc.END_MARGIN * VDD:
        raise MeasureError(f"X did not settle (ends at {x[-1]:.4g} V)")
    input_at = crossing(time_points, waves["v(a)"], VDD / 2, a_rises)
    figures = {"delay": crossing(time_points, x, VDD / 2, a_rises, input_at) - input_at}
    stop = time_points[-1]
    for stage in STAGES:
        well = waves[stage.probe]
        found = {"start": float(well[0]), "min": float(well.min()), "end": float(well[-1]), "rises": False}
        if stage.input_follows_a == a_rises:
            edge = crossing(time_points, waves[stage.input], VDD / 2, True)
            settled = margin.settle_time(time_points, well, WELL_BAND, edge)
            found.update(rises=True, reset=None if settled is None else settled - edge,
                         high=margin.highest(time_points, well, stop - (stop - edge) / 2, stop),
                         peak=float(waves[stage.current].max()))
        else:
            edge = crossing(time_points, waves[stage.input], VDD / 2, False)
            found["kick"] = margin.lowest(time_points, well, edge)[0]
        figures[stage.well] = found
    return figures


def run_edge(size, netlist, corner, a_rises):
    cell_text, ports = deck_cell(netlist.read_text())
    folder = RUN_ROOT / size.name / f"{'rise' if a_rises else 'fall'}_{sizing.corner_name(corner)}"
    if folder.exists():
        shutil.rmtree(folder)
    run_batch(edge_deck(cell_text, ports, corner, a_rises), folder)
    time_points, waves = margin.read_waveforms(folder / "wave.txt", WAVES)
    figures = edge_figures(time_points, waves, a_rises)
    figures["transient_op"] = "Transient op started" in (folder / "deck.log").read_text()
    return figures


def stage_reset(rise, fall, stage):
    """Reset, delay, level and switch peak of one stage at one corner, from the two runs of A.

    The level while the input is high is the higher of the late window after the reset and the DC point of
    the other run, where the input has been high for ever.
    """
    rising, held = (rise, fall) if stage.input_follows_a else (fall, rise)
    figures = rising[stage.well]
    return {"delay": rising["delay"], "reset": figures["reset"], "start": figures["start"],
            "level": max(figures["high"], held[stage.well]["start"]), "peak": figures["peak"]}


def reset_passes(result):
    return (result["reset"] is not None and result["reset"] <= SETTLE_DELAYS * result["delay"]
            and result["level"] <= WELL_HIGH_LIMIT and result["peak"] <= SWITCH_PEAK_LIMIT)


def switch_passes(results):
    """Whether every stage passes at both corners. A missing corner or stage fails the run."""
    for corner in (TT, SS):
        for stage in STAGES:
            result = results.get((corner, stage.well))
            if result is None:
                raise MeasureError(f"no {stage.well} result at {sizing.corner_name(corner)}")
            if not reset_passes(result):
                return False
    return True


def worst_ratio(results):
    ratios = [result["reset"] / (SETTLE_DELAYS * result["delay"]) if result["reset"] is not None else float("inf")
              for result in results.values()]
    if not ratios:
        raise MeasureError("no reset results")
    return max(ratios)


# choices

def pick_fingers(rows):
    """The narrowest cell whose FO4 edges of X balance within 10%, then the fewest fingers, or else the closest."""
    if not rows:
        return None, None
    balanced = [row for row in rows if sizing.balanced(row["rise"], row["fall"])]
    if balanced:
        return min(balanced, key=lambda row: (row["sites"], row["size"].nmos1)), "balanced within 10%"
    return (min(rows, key=lambda row: max(row["rise"], row["fall"]) / min(row["rise"], row["fall"])),
            "NOT balanced within 10%, closest variant")


def pick_capacitors(rows):
    """Least FO4 mean delay of X, and on a tie the smaller total gate area."""
    if not rows:
        return None
    return min(rows, key=lambda row: ((row["rise"] + row["fall"]) / 2, row["size"].cap_area))


def pick_switches(rows):
    """The narrowest cell whose switches pass, then the fewest switch fingers, then the most reset margin."""
    passing = [row for row in rows if switch_passes(row["results"])]
    if not passing:
        return None
    return min(passing, key=lambda row: (row["sites"], row["size"].switch1 + row["size"].switch2,
                                         worst_ratio(row["results"])))


# running

class Runner:
    """Each variant is built and each run made only once, with at most JOBS ngspice processes going."""

    def __init__(self, stick_text, py_text):
        self.stick_text, self.py_text = stick_text, py_text
        self.netlists, self.variants, self.refused, self.figures = {}, {}, {}, {}
        self.pool = ThreadPoolExecutor(max_workers=JOBS)
        self.runs = 0

    def build(self, sizes):
        todo = [size for size in dict.fromkeys(sizes) if size not in self.netlists and size not in self.refused]

        def one(size):
            try:
                return size, build_variant(size, self.stick_text, self.py_text), None
            except VariantRefused as refused:
                return size, None, str(refused)

        for size, built, refused in self.pool.map(one, todo):
            if refused:
                self.refused[size] = refused
            else:
                self.netlists[size], self.variants[size] = built
        return [size for size in sizes if size in self.netlists]

    def run(self, jobs):
        """jobs are (size, edge of A, corner)."""
        todo = [job for job in dict.fromkeys(jobs) if job not in self.figures]

        def one(job):
            size, edge, corner = job
            return job, run_edge(size, self.netlists[size], corner, edge == "rise")

        for job, figures in self.pool.map(one, todo):
            self.figures[job] = figures
        self.runs += len(todo)


def switch_row(runner, size):
    results = {}
    for corner in (TT, SS):
        rise, fall = runner.figures[(size, "rise", corner)], runner.figures[(size, "fall", corner)]
        for stage in STAGES:
            results[(corner, stage.well)] = stage_reset(rise, fall, stage)
    return {"size": size, "sites": sites_of(size), "results": results}


def print_switch_row(row):
    size = row["size"]
    for corner in (TT, SS):
        scale, unit = (1e9, "ns") if corner == TT else (1e6, "us")
        for stage in STAGES:
            result = row["results"][(corner, stage.well)]
            reset = result["reset"]
            ratio = reset / (SETTLE_DELAYS * result["delay"]) if reset is not None else float("inf")
            print(f"{size.nmos1:3d} {size.switch1:3d} {size.switch2:3d} {row['sites']:5d} {stage.well:>4} "
                  f"{sizing.corner_name(corner):>10} {result['start'] * 1e3:11.1f} "
                  f"{result['delay'] * scale:9.2f} {unit} "
                  f"{(float('nan') if reset is None else reset) * scale:9.2f} {unit} {ratio:6.2f} "
                  f"{result['level'] * 1e3:9.3f} {result['peak'] * 1e9:8.3f} "
                  f"{'yes' if reset_passes(result) else 'no':>5}")


def sites_of(size):
    return int(re.search(r"^cell\s+\S+\s+sites\s+(\d+)", (RUN_ROOT / size.name / f"{CELL}.stick").read_text(), re.M)[1])


def print_arrangements(runner, sizes):
    for size in sizes:
        if size in runner.refused:
            print(f"  {size.name}: refused by the generator in every arrangement, {runner.refused[size]}")
        elif size in runner.variants and runner.variants[size].arrangement != DRAWN:
            variant = runner.variants[size]
            print(f"  {size.name}: refused as drawn ({variant.refusal}), so drawn with {variant.arrangement.text}")


def cap_text(cap):
    return f"{cap[0]:g}/{cap[1]:g}"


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
    candidates = [dataclasses.replace(drawn, nmos1=count, nmos2=2 * count) for count in NMOS_FINGERS]
    if drawn not in candidates:
        candidates.insert(0, drawn)
    sizes = runner.build(candidates)
    runner.run([(size, edge, TT) for size in sizes for edge in ("rise", "fall")])
    rows = [{"size": size, "rise": runner.figures[(size, "rise", TT)]["delay"],
             "fall": runner.figures[(size, "fall", TT)]["delay"], "sites": sites_of(size)} for size in sizes]
    print(f"\nstep 1: NMOS fingers, FO{FANOUT} of X at {sizing.corner_name(TT)}")
    print(f"{'nf1':>3} {'nf2':>3} {'sites':>5} {'t_rise ns':>10} {'t_fall ns':>10} {'fall/rise':>9} {'bal':>4}")
    for row in rows:
        size = row["size"]
        print(f"{size.nmos1:3d} {size.nmos2:3d} {row['sites']:5d} {row['rise'] * 1e9:10.1f} {row['fall'] * 1e9:10.1f} "
              f"{row['fall'] / row['rise']:9.3f} {'yes' if sizing.balanced(row['rise'], row['fall']) else 'no':>4}")
    print_arrangements(runner, candidates)
    chosen, verdict = pick_fingers(rows)
    if chosen is None:
        raise SystemExit("sizing failed: no NMOS finger count was drawn")
    if "NOT" in verdict:
        problems.append("no NMOS finger count balances")
    base = chosen["size"]
    print(f"chosen: {base.nmos1} + {base.nmos2} NMOS fingers, {verdict}")

    # step 2, islands
    report = RUN_ROOT / base.name / "build" / "cells" / CELL / f"{CELL}.islands.json"
    islands = [line for line in runner.netlists[base].read_text().splitlines() if line.startswith("Cisland_")]
    print(f"\nstep 2: island report {report.relative_to(ROOT)}:")
    print("  " + " ".join(report.read_text().split()))
    for line in islands:
        print(f"  {line}")

    # step 3, capacitors, each alone and both together
    minimum = base.cap1
    candidates = [base]
    for cap in CAPACITORS:
        candidates += [dataclasses.replace(base, cap1=cap), dataclasses.replace(base, cap2=cap),
                       dataclasses.replace(base, cap1=cap, cap2=cap)]
    sizes = runner.build(candidates)
    runner.run([(size, edge, TT) for size in sizes for edge in ("rise", "fall")])
    rows = []
    for size in sizes:
        rise, fall = runner.figures[(size, "rise", TT)], runner.figures[(size, "fall", TT)]
        rows.append({"size": size, "rise": rise["delay"], "fall": fall["delay"], "sites": sites_of(size),
                     "kick1": fall["W1"]["kick"], "kick2": rise["W2"]["kick"]})
    print(f"\nstep 3: capacitors, FO{FANOUT} of X at {sizing.corner_name(TT)}, from {cap_text(minimum)} um")
    print(f"{'mc1':>9} {'mc2':>9} {'area um2':>8} {'sites':>5} {'t_rise ns':>10} {'t_fall ns':>10} {'mean ns':>8} "
          f"{'W1 min mV':>9} {'W2 min mV':>9}")
    for row in rows:
        size = row["size"]
        print(f"{cap_text(size.cap1):>9} {cap_text(size.cap2):>9} {size.cap_area:8.4f} {row['sites']:5d} "
              f"{row['rise'] * 1e9:10.1f} {row['fall'] * 1e9:10.1f} {(row['rise'] + row['fall']) / 2e-9:8.1f} "
              f"{row['kick1'] * 1e3:9.1f} {row['kick2'] * 1e3:9.1f}")
    print_arrangements(runner, candidates)
    chosen = pick_capacitors(rows)
    if chosen is None:
        raise SystemExit("sizing failed: no capacitor variant was drawn")
    base = chosen["size"]
    print(f"chosen: mc1 {cap_text(base.cap1)}, mc2 {cap_text(base.cap2)}, "
          f"FO{FANOUT} mean {(chosen['rise'] + chosen['fall']) / 2e-9:.1f} ns")

    # step 4, switches against the reset rule, each run from the DC point before its edge of A
    candidates = [dataclasses.replace(base, switch1=first, switch2=second) for first, second in SWITCHES]
    reference = [] if drawn in candidates else [drawn]
    sizes = runner.build(candidates + reference)
    runner.run([(size, edge, corner) for size in sizes for corner in (TT, SS) for edge in ("rise", "fall")])
    rows = [switch_row(runner, size) for size in sizes]
    print(f"\nstep 4: switches, each well after its stage's input rises from the DC point with it low, FO{FANOUT}")
    print(f"{'nf1':>3} {'ms1':>3} {'ms2':>3} {'sites':>5} {'well':>4} {'corner':>10} {'W before mV':>11} "
          f"{'delay':>12} {'reset':>12} {'ratio':>6} {'level mV':>9} {'peak nA':>8} {'pass':>5}")
    for row in rows:
        print_switch_row(row)
    print_arrangements(runner, candidates + reference)
    if reference:
        print("  the last rows are the drawn cell, for reference, and not a candidate")
    chosen = pick_switches([row for row in rows if row["size"] in candidates])
    if chosen is None:
        problems.append("no pair of switches resets both wells in time")
    else:
        size = chosen["size"]
        print(f"chosen: ms1 {size.switch1} finger(s), ms2 {size.switch2} finger(s), worst reset "
              f"{worst_ratio(chosen['results']):.2f} of the allowed time")
        print(f"  recommended: {size.name} ({RUN_ROOT.relative_to(ROOT) / size.name})")
        if size == drawn:
            print("  the drawn cell holds")
        else:
            print(f"  the drawn cell is {drawn.name}, so it would have to be redrawn")

    runner.pool.shutdown()
    started_op = sorted({sizing.corner_name(corner) for (_, _, corner), figures in runner.figures.items()
                         if figures["transient_op"]})
    if started_op:
        print(f"\nNewton found no DC point at {', '.join(started_op)}, so those runs start from ngspice's "
              f"transient op ({margin.TRANSIENT_OP})")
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
