"""Input pin capacitance as charge over swing on a slow ramp, and a hand estimate to hold it against."""

import argparse
import dataclasses
import json
import re
import sys
import tempfile
from contextlib import contextmanager
from pathlib import Path

from zuni import characterise
from zuni.extracted import junction_capacitance
from zuni.spice import GMIN, Session, SpiceError, model_library, read_values, spice_number

VDD = 0.4
TEMP_C = 27

# 10 us ramps: on inv_dtp_1, 2.5 us and 40 us ramps move the figure by under 0.05%
RAMP_S = 10e-6

HAND_CHECK_TOLERANCE = 0.10

POWER = re.compile(r"VPWR|VPB|KAPWR|VDD\w*|VCC", re.I)
GROUND = re.compile(r"VGND|VNB|VSS\w*|GND", re.I)
DEVICE_MODEL = re.compile(r"sky130_fd_pr__([np])fet_\w+", re.I)

JUNCTION_PARAMETERS = ("cjs", "mjs", "pbs", "cjsws", "mjsws", "pbsws", "cjswgs", "mjswgs", "pbswgs")
OPERATING_POINT = ("cgs", "cgd", "cgb", "cbg", "cbs", "cbd", "cgso", "cgdo", "cgbo")


@dataclasses.dataclass(frozen=True)
class PinCapacitance:
    pin: str
    rise: float
    fall: float

    @property
    def mean(self):
        return (self.rise + self.fall) / 2

    def line(self):
        return (f"{self.pin} rise_fF={self.rise * 1e15:.4f} fall_fF={self.fall * 1e15:.4f} "
                f"mean_fF={self.mean * 1e15:.4f}")


@dataclasses.dataclass(frozen=True)
class Term:
    name: str
    farads: float
    basis: str


@dataclasses.dataclass(frozen=True)
class Subckt:
    name: str
    ports: list
    elements: list


# netlist reading

def read_subckt(netlist, cell):
    path = Path(netlist)
    if not path.is_file():
        raise SpiceError(f"{path}: no such netlist")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpiceError(f"{path}: {error}") from None

    cards = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line.strip())

    found = None
    for card in cards:
        words = card.split()
        if found is None:
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                ports = [word for word in words[2:] if "=" not in word]
                found = Subckt(words[1], ports, [])
        elif words[0].lower() == ".ends":
            return found
        elif words[0].lower() == ".subckt":
            raise SpiceError(f"{path}: subckt {cell} holds another .subckt")
        else:
            found.elements.append(words)
    if found is None:
        raise SpiceError(f"{path} holds no subckt {cell}")
    raise SpiceError(f"{path}: subckt {cell} has no .ends")


def rails(subckt):
    power = [port for port in subckt.ports if POWER.fullmatch(port)]
    ground = [port for port in subckt.ports if GROUND.fullmatch(port)]
    if not power or not ground:
        raise SpiceError(f"subckt {subckt.name} needs a supply and a ground port, and has {' '.join(subckt.ports)}")
    return power, ground


def port_named(subckt, name):
    for port in subckt.ports:
        if port.lower() == name.lower():
            return port
    raise SpiceError(f"subckt {subckt.name} has no port {name}")


# ngspice

def header(title, netlist=None):
    lines = [f"* {title}", f'.lib "{model_library()}" tt']
    if netlist:
        lines.append(f'.include "{Path(netlist).resolve()}"')
    lines += [f".option gmin={GMIN:g}", f".temp {TEMP_C}"]
    return lines


@contextmanager
def session(lines):
    """An ngspice session on a deck of our own, in a run folder that goes when the session ends."""
    with tempfile.TemporaryDirectory(prefix="zuni-pincap-") as folder:
        with Session(folder, "\n".join(lines + [".end"]) + "\n") as spice:
            yield spice


def corner(vdd):
    return characterise.Corner(f"tt_{TEMP_C:03d}C_{vdd:.2f}".replace(".", "v"), "tt", vdd, TEMP_C)


# measurement

def measure(netlist, cell, pin, hold=None, vdd=VDD, ramp=RAMP_S):
    subckt = read_subckt(netlist, cell)
    pin = port_named(subckt, pin)
    power, ground = rails(subckt)
    held = {port_named(subckt, name): volts for name, volts in (hold or {}).items()}

    nodes = []
    for port in subckt.ports:
        if port == pin:
            nodes.append("in")
        elif port in power:
            nodes.append("vdd")
        elif port in ground:
            nodes.append("0")
        elif port in held:
            nodes.append(f"held_{port}")
        else:
            nodes.append(f"open_{port}")

    lines = header(f"{cell} pin {pin}: charge over swing", netlist)
    lines += [f"vdd vdd 0 {vdd:g}", "vin in 0 dc 0 pwl(0 0 1 0)"]
    lines += [f"vheld_{port} held_{port} 0 dc {volts:g}" for port, volts in held.items()]
    lines.append(f"xcell {' '.join(nodes)} {subckt.name}")

    # the characteriser's ramp and DC sweep
    with session(lines) as spice:
        found = characterise.pin_capacitance(spice, corner(vdd), ramp)
    return PinCapacitance(pin, found["rise"], found["fall"])


# hand estimate

def swing_factor(net, pin, fixed):
    if net == pin:
        return 0
    if net in fixed:
        return 1
    # every other net is taken to swing opposite to the pin, as one inverting stage's output does
    return 2


def devices_on_pin(subckt, pin):
    found = []
    for words in subckt.elements:
        if not words[0].lower().startswith("x"):
            continue
        if len(words) < 6 or not DEVICE_MODEL.fullmatch(words[5]):
            raise SpiceError(f"the hand estimate takes kit transistors only, not {' '.join(words[:6])}")
        drain, gate, source, body = (net.lower() for net in words[1:5])
        if pin not in (gate, body):
            continue
        if pin in (drain, source):
            raise SpiceError(f"{words[0]} has a diffusion on {pin}, which the hand estimate does not cover")
        try:
            geometry = {key.lower(): spice_number(value) for key, value in (word.split("=", 1) for word in words[6:])}
        except ValueError:
            raise SpiceError(f"{words[0]} has a parameter that is no key=value") from None
        found.append({"name": words[0], "model": words[5].lower(), "geometry": geometry,
                      "nets": {"d": drain, "g": gate, "s": source, "b": body},
                      "polarity": 1 if DEVICE_MODEL.fullmatch(words[5])[1].lower() == "n" else -1})
    return found


def mid_swing(net, fixed, vdd):
    return fixed.get(net, vdd / 2)


def device_data(devices, fixed, vdd):
    """The mid-swing operating point caps and the junction parameters of each bare device."""
    nets = sorted({net for device in devices for net in device["nets"].values()})
    lines = header("bare devices at mid-swing")
    lines += [f"vnet{k} {net} 0 {mid_swing(net, fixed, vdd)}" for k, net in enumerate(nets)]
    for k, device in enumerate(devices):
        terminals = " ".join(device["nets"][terminal] for terminal in "dgsb")
        geometry = " ".join(f"{key}={value:.6g}" for key, value in device["geometry"].items())
        lines.append(f"xd{k} {terminals} {device['model']} {geometry}")

    data = []
    with session(lines) as spice:
        spice.command("op")
        for k, device in enumerate(devices):
            inner = f"m.xd{k}.m{device['model']}"
            log = spice.command("\n".join([*(f"let op_{name} = @{inner}[{name}]" for name in OPERATING_POINT),
                                           "print " + " ".join(f"op_{name}" for name in OPERATING_POINT),
                                           f"showmod {inner} : {' '.join(JUNCTION_PARAMETERS)}"]))
            data.append(device_values(device, log))
    return data


def device_values(device, log):
    values = read_values(log, [f"op_{name}" for name in OPERATING_POINT])
    values = {name[3:]: value for name, value in values.items()}
    for name in JUNCTION_PARAMETERS:
        found = re.search(rf"^\s*{name}\s+(\S+)\s*$", log, re.M)
        if not found:
            raise SpiceError(f"ngspice gave no {name} for {device['name']}")
        values[name] = spice_number(found[1])
    return values


def junction(parameters, area, perimeter, width, forward):
    """BSIM4 junction capacitance with perMod 1, where the gate edge has a sidewall of its own."""
    parts = [(parameters["cjs"] * area, "mjs", "pbs"),
             (parameters["cjsws"] * max(perimeter - width, 0), "mjsws", "pbsws"),
             (parameters["cjswgs"] * width, "mjswgs", "pbswgs")]
    total = 0.0
    for zero_bias, grading, built_in in parts:
        m, pb = parameters[grading], parameters[built_in]
        # BSIM4 goes linear in forward bias
        total += zero_bias * (1 + m * forward / pb) if forward >= 0 else zero_bias * (1 - forward / pb) ** -m
    return total


def estimate(netlist, cell, pin, islands=None, hold=None, vdd=VDD):
    """Terms of an input's capacitance for one inverting stage, from the netlist and the kit's models.

    Gate and body caps come from an ngspice .op of the bare devices with the pin and every other
    signal at VDD/2, and the junctions are computed from the kit's junction parameters.
    """
    subckt = read_subckt(netlist, cell)
    pin = port_named(subckt, pin).lower()
    power, ground = rails(subckt)
    fixed = {port.lower(): vdd for port in power} | {port.lower(): 0.0 for port in ground}
    fixed |= {port_named(subckt, name).lower(): volts for name, volts in (hold or {}).items()}
    shown = {port.lower(): port for port in subckt.ports}
    terms = []

    def weights(nets):
        return ", ".join(f"{shown.get(net, net)} x{swing_factor(net, pin, fixed)}" for net in dict.fromkeys(nets) if net != pin)

    # transistors with the gate or the body on the pin
    devices = devices_on_pin(subckt, pin)
    data = device_data(devices, fixed, vdd) if devices else []
    for device, values in zip(devices, data):
        nets, name = device["nets"], device["name"]
        on_pin = [terminal for terminal in "gb" if nets[terminal] == pin]
        others = [terminal for terminal in "dsgb" if nets[terminal] != pin]

        def factor(terminal):
            return swing_factor(nets[terminal], pin, fixed)

        # ngspice gives the intrinsic caps with the source on the lower diffusion of an NMOS (the higher
        # one of a PMOS), so a device biased the other way round has them swapped; the overlaps stay put
        drop = mid_swing(nets["d"], fixed, vdd) - mid_swing(nets["s"], fixed, vdd)
        frame = {"d": "s", "s": "d"} if device["polarity"] * drop < 0 else {}

        def intrinsic(terminal, other):
            # cXY is dQX/dVY, so the coupling from X to Y is -cXY
            return -values[f"c{terminal}{frame.get(other, other)}"] * factor(other)

        # gate: intrinsic row of the .op plus the overlaps
        if "g" in on_pin:
            farads = sum(intrinsic("g", other) + values[f"cg{other}o"] * factor(other) for other in others)
            terms.append(Term(f"{name} gate", farads,
                              f"intrinsic and overlap from the .op, {weights(nets[other] for other in others)}"))
        # body: intrinsic row of the .op, then each diffusion's junction to the well from the kit's parameters
        if "b" in on_pin:
            farads = sum(intrinsic("b", other) for other in others)
            farads += values["cgbo"] * factor("g") if "g" in others else 0.0
            terms.append(Term(f"{name} body", farads,
                              f"intrinsic body row of the .op, {weights(nets[other] for other in others)}"))
            for terminal, side in (("s", "source"), ("d", "drain")):
                # geometry is in um, as Magic writes it for the kit's scale=1u
                geometry = device["geometry"]
                forward = device["polarity"] * (mid_swing(nets["b"], fixed, vdd) - mid_swing(nets[terminal], fixed, vdd)) + 0.0
                farads = junction(values, geometry[f"a{terminal}"] * 1e-12, geometry[f"p{terminal}"] * 1e-6,
                                  geometry["w"] * 1e-6, forward) * factor(terminal)
                terms.append(Term(f"{name} {side} junction", farads,
                                  f"cj A + cjsw (P - W) + cjswg W at {forward:.2f} V forward, {weights([nets[terminal]])}"))

    # wiring, less the island capacitor that the project adds
    for words in subckt.elements:
        if not words[0].lower().startswith("c") or words[0].lower().startswith("cisland_"):
            continue
        ends = [net.lower() for net in words[1:3]]
        if len(words) < 4 or pin not in ends:
            continue
        other = ends[1] if ends[0] == pin else ends[0]
        farads = spice_number(words[3]) * swing_factor(other, pin, fixed)
        terms.append(Term(f"{words[0]} to {shown.get(other, other)}", farads, f"wiring in the netlist, {weights([other])}"))

    # island junction to the substrate
    for island in (json.loads(Path(islands).read_text())["islands"] if islands else []):
        if island["net"].lower() == pin:
            farads = junction_capacitance(island["area_um2"], island["perimeter_um"], vdd / 2)
            terms.append(Term(f"island {island['net']}", farads,
                              f"ps2nw cj A + cjsw P at {vdd / 2:.2f} V reverse, "
                              f"{island['area_um2']} um2 and {island['perimeter_um']} um"))
    return terms


def disagreement(measured, terms):
    total = sum(term.farads for term in terms)
    return measured / total - 1


def agrees(error, tolerance=HAND_CHECK_TOLERANCE):
    return abs(error) <= tolerance


def holds(text):
    name, _, volts = text.partition("=")
    try:
        return name, float(volts)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is no NAME=VOLTS") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zuni.pincap")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("cell")
    parser.add_argument("pin")
    parser.add_argument("--hold", type=holds, action="append", default=[], metavar="NAME=VOLTS",
                        help="an input held during the ramp; ports neither held nor rails are left open")
    parser.add_argument("--ramp", type=float, default=RAMP_S, help="ramp time in s")
    parser.add_argument("--islands", type=Path, help="the island report; adds the hand estimate")
    args = parser.parse_args(argv)

    hold = dict(args.hold)
    try:
        result = measure(args.netlist, args.cell, args.pin, hold, ramp=args.ramp)
        print(result.line())
        if args.islands:
            terms = estimate(args.netlist, args.cell, args.pin, args.islands, hold)
            for term in terms:
                print(f"  {term.name:<24} {term.farads * 1e15:8.4f} fF  {term.basis}")
            error = disagreement(result.mean, terms)
            total = sum(term.farads for term in terms)
            print(f"{result.pin} estimate_fF={total * 1e15:.4f} error_pct={error * 100:.2f}")
            if not agrees(error):
                print(f"pincap: the measured mean is {error * 100:+.1f}% off the estimate", file=sys.stderr)
                return 1
    except (SpiceError, OSError, KeyError, ValueError) as error:
        print(f"pincap: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
