"""Forward current of the diffusion junctions on a DT input, in closed form from the kit's BSIM4 parameters."""

import dataclasses
import math
import re

from zuni.pincap import DEVICE_MODEL
from zuni.spice import SpiceError, spice_number

KELVIN = 273.15
K_OVER_Q = 8.617087e-5      # BSIM4's own constant

# showmod names; BSIM4 keeps separate source and drain sets
SIDES = {"s": ("jss", "jsws", "jswgs", "njs", "xtis", "ijthsfwd"),
         "d": ("jsd", "jswd", "jswgd", "njd", "xtid", "ijthdfwd")}
GEOMETRY = ("tnom", "permod", "diomod", "xw", "xl", "dwj", "wlc", "wwc", "wwlc", "wln", "wwn")
PARAMETERS = GEOMETRY + SIDES["s"] + SIDES["d"]

# Magic writes geometry in um for the kit's scale=1u
UM = 1e-6


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str
    polarity: int
    nets: dict
    geometry: dict


@dataclasses.dataclass(frozen=True)
class Term:
    device: str
    side: str
    forward: float
    saturation: float
    current: float


def transistor(words):
    """One kit transistor card as a Device, or None for any other element."""
    if not words[0].lower().startswith("x"):
        return None
    if len(words) < 6 or not DEVICE_MODEL.fullmatch(words[5]):
        raise SpiceError(f"the hand calculation takes kit transistors only, not {' '.join(words[:6])}")
    drain, gate, source, body = (net.lower() for net in words[1:5])
    try:
        geometry = {key.lower(): spice_number(value) for key, value in (word.split("=", 1) for word in words[6:])}
    except ValueError:
        raise SpiceError(f"{words[0]} has a parameter that is no key=value") from None
    polarity = 1 if DEVICE_MODEL.fullmatch(words[5])[1].lower() == "n" else -1
    return Device(words[0], words[5].lower(), polarity, {"d": drain, "g": gate, "s": source, "b": body}, geometry)


def transistors(subckt):
    return [device for device in map(transistor, subckt.elements) if device is not None]


def physical(device):
    missing = [key for key in ("w", "l", "as", "ps", "ad", "pd") if key not in device.geometry]
    if missing:
        raise SpiceError(f"{device.name} has no {' '.join(missing)}, so its junctions are not physical")
    return device


def devices_on(subckt, pin):
    """Every transistor whose body is on the pin."""
    pin = pin.lower()
    found = [physical(device) for device in transistors(subckt) if device.nets["b"] == pin]
    if not found:
        raise SpiceError(f"subckt {subckt.name} has no transistor with its body on {pin}")
    return found


def wells_reached(subckt, pin):
    """The pin and each PMOS well that an NMOS with one diffusion on the pin joins to it, as the NCB switch does."""
    pin = pin.lower()
    devices = transistors(subckt)
    wells = {device.nets["b"] for device in devices if device.polarity < 0}
    reached = {pin}
    for device in devices:
        if device.polarity > 0 and pin in (device.nets["d"], device.nets["s"]):
            other = device.nets["s"] if device.nets["d"] == pin else device.nets["d"]
            if other in wells:
                reached.add(other)
    return reached


def devices_reached(subckt, pin):
    """Every transistor whose body is the pin or a well reached from it; none for a pin that drives gates only."""
    wells = wells_reached(subckt, pin)
    return [physical(device) for device in transistors(subckt) if device.nets["b"] in wells]


# ngspice deck parts: one bare copy of each device, and its model parameters

def bare_lines(devices):
    lines = []
    for k, device in enumerate(devices):
        geometry = " ".join(f"{key}={value:.6g}" for key, value in device.geometry.items())
        lines.append(f"xbare{k} 0 0 0 0 {device.model} {geometry}")
    return lines


def showmod_lines(devices):
    lines = []
    for k, device in enumerate(devices):
        lines.append(f"echo bare device {k}")
        lines.append(f"showmod m.xbare{k}.m{device.model} : {' '.join(PARAMETERS)}")
    lines.append("echo bare devices done")
    return lines


def read_parameters(log, devices):
    found = []
    for k, device in enumerate(devices):
        block = re.search(rf"^bare device {k}\n(.*?)^(?:bare device |bare devices done$)", log, re.M | re.S)
        if not block:
            raise SpiceError(f"ngspice gave no model parameters for {device.name}")
        values = {}
        for name in PARAMETERS:
            match = re.search(rf"^\s*{name}\s+(\S+)\s*$", block[1], re.M)
            if not match:
                raise SpiceError(f"ngspice gave no {name} for {device.name}")
            try:
                values[name] = float(match[1])
            except ValueError:
                raise SpiceError(f"ngspice gave {name} = {match[1]} for {device.name}") from None
            if not math.isfinite(values[name]):
                raise SpiceError(f"ngspice gave {name} = {match[1]} for {device.name}")
        found.append(values)
    return found


# BSIM4

def junction_width(parameters, geometry):
    """weffCJ: the drawn finger width with the model's junction width offsets."""
    fingers = geometry.get("nf", 1)
    length = geometry["l"] * UM + parameters["xl"]
    width = geometry["w"] * UM / fingers + parameters["xw"]
    offset = (parameters["dwj"] + parameters["wlc"] / length ** parameters["wln"]
              + parameters["wwc"] / width ** parameters["wwn"]
              + parameters["wwlc"] / (length ** parameters["wln"] * width ** parameters["wwn"]))
    return width - 2 * offset, fingers


def temperature_scale(parameters, side, temp_c):
    """Saturation current density at temp_c over its value at tnom (BSIM4 tempMod 0)."""
    _, _, _, emission, exponent, _ = (parameters[name] for name in SIDES[side])
    tnom = parameters["tnom"]
    temp = temp_c + KELVIN
    gap_nom = 1.16 - 7.02e-4 * tnom ** 2 / (tnom + 1108)
    gap = 1.16 - 7.02e-4 * temp ** 2 / (temp + 1108)
    t0 = gap_nom / (K_OVER_Q * tnom) - gap / (K_OVER_Q * temp)
    return math.exp((t0 + exponent * math.log(temp / tnom)) / emission)


def saturation_current(parameters, geometry, side, temp_c):
    area_density, side_density, gate_density, _, _, _ = (parameters[name] for name in SIDES[side])
    area = geometry[f"a{side}"] * UM ** 2
    perimeter = geometry[f"p{side}"] * UM
    width, fingers = junction_width(parameters, geometry)

    # perMod 1 counts the gate edge in PS, and BSIM4 takes it out again
    if parameters["permod"] == 1 and perimeter > 0:
        perimeter = max(perimeter - width * fingers, 0.0)
    elif parameters["permod"] not in (0, 1):
        raise SpiceError(f"permod {parameters['permod']:g} is no BSIM4 perimeter convention")

    at_tnom = area * area_density + perimeter * side_density + width * fingers * gate_density
    return at_tnom * temperature_scale(parameters, side, temp_c)


def diode_current(parameters, geometry, side, forward, temp_c, gmin):
    """Junction current in A for a forward bias in V, as BSIM4 dioMod 1 gives it below its linear knee."""
    if parameters["diomod"] != 1:
        raise SpiceError(f"diomod {parameters['diomod']:g} is not covered; the hand calculation takes dioMod 1")
    _, _, _, emission, _, knee_current = (parameters[name] for name in SIDES[side])
    saturation = saturation_current(parameters, geometry, side, temp_c)
    thermal = K_OVER_Q * (temp_c + KELVIN) * emission
    if saturation > 0 and forward >= thermal * math.log(knee_current / saturation + 1):
        raise SpiceError(f"{forward:.3f} V is past the junction's exponential range")

    # ngspice puts gmin across every junction, so it is part of the device's current
    return saturation, saturation * math.expm1(forward / thermal) + gmin * forward


def input_current(devices, parameters, levels, temp_c, gmin):
    """Current out of the pin through the junctions of its devices, with each net at the given level."""
    terms = []
    for device, values in zip(devices, parameters):
        for side in ("s", "d"):
            net = device.nets[side]
            if net not in levels or device.nets["b"] not in levels:
                raise SpiceError(f"the hand calculation needs the level of net {net} ({device.name})")
            # a PMOS junction conducts with its diffusion above the body, an NMOS one with it below
            forward = -device.polarity * (levels[net] - levels[device.nets["b"]])
            saturation, current = diode_current(values, device.geometry, side, forward, temp_c, gmin)
            # a PMOS junction's forward current leaves through its body, an NMOS one's enters it
            terms.append(Term(device.name, side, forward, saturation, -device.polarity * current))
    return terms
