"""NCB well history: the top input's fall arc after a long hold may have left the lower PMOS's well high.

The lower PMOS's well follows the bottom input through an nfet gated by the node between the two PMOS. After a
long hold with the top input low and the bottom one high, the top input rises and leaves that node floating high,
and when the bottom input falls the node can drop and turn the nfet off before the well has followed. We sweep
the gap before the top input falls and hold each rise delay against the Liberty, which starts from the DC point.
"""

import dataclasses

from zuni import history
from zuni.characterise import DELAY_POINT, FIRST_LOAD_F, SETTLED, SLEW_HIGH, SLEW_LOW, STARTS_AT_RAIL, WINDOW_SPAN
from zuni.history import HistoryError, over, percent, shortest, table_lines
from zuni.logic import Function, LogicError
from zuni.margin import transistors
from zuni.pincap import rails, read_subckt
from zuni.spice import GMIN, Session, SpiceError, model_library, read_values

GENERATOR = "benches/ncb_history.py"
SWEPT = history.SWEPT[GENERATOR]

# time from the top input's rise to the bottom input's fall, in the same delays as the gap
SETTLE = 1

# A wide switch leaves ngspice's Newton method short of the long hold's DC point at SS -40 C within its
# default 100 iterations, as in the SC margin bench. A DC point that still fails stops the run.
DC_ITERATIONS = 1000

# the control run against the Liberty's cell_rise at the same point
CONTROL_LIMIT = 0.01

TIME_POINTS = 2000
STEPS_PER_SPAN = 200


@dataclasses.dataclass(frozen=True)
class Stack:
    """The two series PMOS and the NCB switch, by the nets they share."""
    cell: str
    ports: tuple
    power: tuple
    ground: tuple
    output: str
    top: str
    bottom: str
    well: str
    mid: str
    switches: tuple

    @property
    def arc(self):
        return history.Arc(self.top, self.output, False, True)

    def describe(self):
        return (f"{self.top} fall to {self.output} rise with {self.bottom} low, after {self.top} low and "
                f"{self.bottom} high for long, {self.top} rising and {self.bottom} falling")


# netlist

def find_stack(netlist, cell, output, top=None, bottom=None, well=None):
    """The NCB stack of a cell, found by the terminals of its devices.

    The switch is an NMOS on ground whose gate is an inner net (the upper PMOS's drain), with one diffusion on
    an input and the other on an inner net that is the body of a PMOS gated by that input. Names given as
    arguments must agree with what is found.
    """
    try:
        subckt = read_subckt(netlist, cell)
        power, ground = rails(subckt)
        devices = transistors(subckt)
    except SpiceError as error:
        raise HistoryError(str(error)) from None
    spelled = {port.lower(): port for port in subckt.ports}
    if output.lower() not in spelled:
        raise HistoryError(f"{cell} has no port {output}")
    output = spelled[output.lower()]
    supplies = {port.lower() for port in power}
    grounds = {port.lower() for port in ground}
    inputs = {port.lower() for port in subckt.ports} - supplies - grounds - {output.lower()}

    def pmos(gate, body, diffusions):
        return [words[0] for words, kind in devices
                if kind == "p" and words[2].lower() == gate and words[4].lower() == body
                and {words[1].lower(), words[3].lower()} == diffusions]

    # upper PMOS: DTPMOS from the supply to an inner net, by that net
    uppers = {}
    for words, kind in devices:
        drain, gate, source, body = (net.lower() for net in words[1:5])
        if kind == "p" and gate == body and gate in inputs:
            for rail, inner in ((source, drain), (drain, source)):
                if rail in supplies and inner not in spelled:
                    uppers.setdefault(inner, set()).add(gate)

    found = {}
    for words, kind in devices:
        drain, gate, source, body = (net.lower() for net in words[1:5])
        if kind != "n" or body not in grounds or len(uppers.get(gate, ())) != 1:
            continue
        upper = next(iter(uppers[gate]))
        for inner, outer in ((drain, source), (source, drain)):
            if outer in inputs - {upper} and inner not in spelled and pmos(outer, inner, {gate, output.lower()}):
                key = (upper, outer, inner, gate)
                found.setdefault(key, []).append(words[0])

    given = {"top": top, "bottom": bottom, "well": well}
    chosen = [key for key in found
              if all(name is None or name.lower() == value for name, value in zip(given.values(), key))]
    if not found:
        raise HistoryError(f"{cell} has no NCB stack: no NMOS from an input to the well of a PMOS gated by that "
                           f"input, gated by the drain of a DTPMOS on {'/'.join(power)}")
    stacks = ", ".join(f"top {spelled[key[0]]} bottom {spelled[key[1]]} well {key[2]}" for key in found)
    if not chosen:
        asked = " ".join(f"{role} {name}" for role, name in given.items() if name)
        raise HistoryError(f"{cell}: no NCB stack with {asked}; the netlist has {stacks}")
    if len(chosen) > 1:
        raise HistoryError(f"{cell} has {len(chosen)} NCB stacks ({stacks}); name the top input, the bottom one "
                           f"and the well")
    key = chosen[0]
    others = inputs - {key[0], key[1]}
    if others:
        raise HistoryError(f"{cell} has inputs besides {spelled[key[0]]} and {spelled[key[1]]} "
                           f"({' '.join(sorted(spelled[name] for name in others))}), which the bench does not hold")
    return Stack(subckt.name, tuple(subckt.ports), tuple(power), tuple(ground), output, spelled[key[0]],
                 spelled[key[1]], key[2], key[3], tuple(found[key]))


def check_function(stack, text):
    """The output is low whenever the top input is high, and the top input's fall raises it with the bottom low."""
    try:
        function = Function(text)
        if set(function.inputs) != {stack.top, stack.bottom}:
            raise HistoryError(f"{stack.output} = {text} is not a function of {stack.top} and {stack.bottom} alone")
        values = {(top, bottom): function({stack.top: top, stack.bottom: bottom}) for top in (0, 1) for bottom in (0, 1)}
    except LogicError as error:
        raise HistoryError(f"{stack.cell}: {error}") from None
    if values != {(0, 0): 1, (0, 1): 0, (1, 0): 0, (1, 1): 0}:
        raise HistoryError(f"{stack.cell}: {stack.output} = {text} is no NOR of {stack.top} and {stack.bottom}, "
                           f"so the sequence does not hold the output low until {stack.top} falls")


# simulation

def options():
    return [f".option gmin={GMIN:g} itl1={DC_ITERATIONS}"]


def preamble(corner):
    """The models, temperature and options of a run of our own."""
    return [f'.lib "{model_library()}" {corner.process}', f".temp {corner.temp:g}", *options()]


def deck(stack, netlist, vdd, lines):
    nodes = {stack.top: "top", stack.bottom: "bottom", stack.output: "out"}
    nodes |= {port: "vdd" for port in stack.power} | {port: "0" for port in stack.ground}
    return "\n".join([f"* zuni NCB history of {stack.cell}", *lines,
                      f'.include "{netlist}"',
                      f"vdd vdd 0 {vdd:g}",
                      "vtop top 0 dc 0 pwl(0 0 1 0)",
                      f"vbottom bottom 0 dc {vdd:g} pwl(0 {vdd:g} 1 {vdd:g})",
                      f"xcell {' '.join(nodes[port] for port in stack.ports)} {stack.cell}",
                      f"cload out 0 {FIRST_LOAD_F:g}",
                      ".end"]) + "\n"


def probe(stack, net):
    return f"v(xcell.{net.lower()})"


def dc_well(spice, stack, vdd):
    """The well at the DC point of the arc's start state, from which the Liberty is characterised."""
    log = spice.command("\n".join([
        f"alter @vtop[dc] = {vdd:g}", f"alter @vtop[pwl] = [ 0 {vdd:g} 1 {vdd:g} ]",
        "alter @vbottom[dc] = 0", "alter @vbottom[pwl] = [ 0 0 1 0 ]",
        "op", f"let zdc = {probe(stack, stack.well)}", "print zdc"]))
    return read_values(log, ["zdc"])["zdc"]


def ramp_points(vdd, point, start, falls):
    """A ramp of the table's slew from `start`, with a corner at its midpoint so that a time point falls on
    the 50% crossing."""
    ramp = point.slew / (SLEW_HIGH - SLEW_LOW)
    first, last = (vdd, 0.0) if falls else (0.0, vdd)
    return f"{start:.6g} {first:g} {start + ramp / 2:.6g} {DELAY_POINT * vdd:g} {start + ramp:.6g} {last:g}"


def rise_run(spice, stack, vdd, point, top, bottom, trail, stop, probes=()):
    """One run of given input waveforms, with the top input's fall at `trail` and the output's rise after it."""
    middle = DELAY_POINT * vdd
    span = point.delay + point.transition
    return spice.command("\n".join([
        f"alter cload = {point.load:.6g}",
        f"alter @vtop[dc] = {top[0]:g}",
        f"alter @vtop[pwl] = [ {top[1]} ]",
        f"alter @vbottom[dc] = {bottom[0]:g}",
        f"alter @vbottom[pwl] = [ {bottom[1]} ]",
        f"tran {stop / TIME_POINTS:.6g} {stop:.6g} 0 {span / STEPS_PER_SPAN:.6g}",
        f"meas tran zd trig v(top) val={middle:g} td={trail:.6g} fall=1 targ v(out) val={middle:g} td={trail:.6g} rise=1",
        *probes,
        "let zv1 = v(out)[length(time)-1]",
        "print zv1"]))


def settled(stack, vdd, values, folder):
    if abs(values["zv1"] - vdd) > SETTLED * vdd:
        raise HistoryError(f"{stack.cell} {stack.output} is at {values['zv1']:.4g} V at the end, not within "
                           f"{SETTLED:.0%} of {vdd:g} V (see {folder})")


def gap_run(spice, stack, vdd, point, gap, settle):
    """The top input's fall `gap` seconds after the bottom input's ramp has ended.

    The run starts from the DC point with the top input low and the bottom one high, which stands for a long
    hold. The top input rises, and `settle` seconds after its ramp the bottom input falls.
    """
    ramp = point.slew / (SLEW_HIGH - SLEW_LOW)
    up = 2 * ramp
    drop = up + settle
    down = drop + ramp
    trail = down + gap
    stop = trail + ramp + WINDOW_SPAN * (point.delay + point.transition)
    top = (0.0, f"0 0 {ramp_points(vdd, point, ramp, False)} {ramp_points(vdd, point, trail, True)} {stop:.6g} 0")
    bottom = (vdd, f"0 {vdd:g} {ramp_points(vdd, point, drop, True)} {stop:.6g} 0")
    well, mid = probe(stack, stack.well), probe(stack, stack.mid)
    log = rise_run(spice, stack, vdd, point, top, bottom, trail, stop, [
        f"meas tran zw find {well} at={trail:.6g}",
        f"meas tran zm find {mid} at={trail:.6g}",
        f"meas tran zp max v(out) from={drop:.6g} to={trail:.6g}",
        f"let zs = {well}[0]",
        "print zs"])
    values = read_values(log, ["zd", "zw", "zm", "zp", "zs", "zv1"])

    # the output is low from the bottom input's fall until the top input falls
    if values["zp"] > STARTS_AT_RAIL * vdd:
        raise HistoryError(f"{stack.cell} {stack.output} reaches {values['zp']:.4g} V before {stack.top} falls, "
                           f"over {STARTS_AT_RAIL:.0%} of {vdd:g} V (see {spice.folder})")
    settled(stack, vdd, values, spice.folder)
    return {"held": gap, "delay": values["zd"],
            "wells": {stack.well: values["zw"], stack.mid: values["zm"]}, "start": {stack.well: values["zs"]}}


def control_run(spice, stack, vdd, point):
    """The top input's fall from the DC point of the arc's start state, as the characteriser runs it."""
    ramp = point.slew / (SLEW_HIGH - SLEW_LOW)
    stop = 2 * ramp + WINDOW_SPAN * (point.delay + point.transition)
    log = rise_run(spice, stack, vdd, point, (vdd, f"0 {vdd:g} {ramp_points(vdd, point, ramp, True)} {stop:.6g} 0"),
                   (0.0, f"0 0 {stop:.6g} 0"), ramp, stop)
    values = read_values(log, ["zd", "zv1"])
    settled(stack, vdd, values, spice.folder)
    return {"delay": values["zd"]}


def sweep(stack, netlist, corner_lines, vdd, point, multiples, folder, settle=SETTLE):
    """Every gap in one ngspice process, so the models load once.

    Returns the well's level at the arc's DC point, the rows, and a control run from that DC point, which must
    give the Liberty's own delay.
    """
    rows = []
    with Session(folder, deck(stack, netlist, vdd, corner_lines)) as spice:
        try:
            level = dc_well(spice, stack, vdd)
            for multiple in multiples:
                found = gap_run(spice, stack, vdd, point, multiple * point.unit, settle * point.unit)
                rows.append({"multiple": multiple, **found})
            control = control_run(spice, stack, vdd, point)
        except SpiceError as error:
            raise HistoryError(f"{stack.cell}: {error}") from None
    return level, rows, control


def check_control(stack, corner_name, point, control):
    """The control must give the Liberty's delay, or the Liberty is not of this netlist and corner."""
    fraction = over(control["delay"], point.delay)
    if not abs(fraction) <= CONTROL_LIMIT:
        raise HistoryError(f"{stack.cell} at {corner_name}: from the DC point of its start state, {stack.top}'s fall "
                           f"arc is {fraction:+.2%} off the Liberty's {point.delay * 1e9:.6g} ns, outside "
                           f"{CONTROL_LIMIT:.0%}, so the Liberty does not describe this netlist")
    return fraction


# the history file

def corner_block(corner, liberty, point, level, rows, control, stack, settle=SETTLE, limit=history.LIMIT):
    arc = stack.arc
    unit = arc.unit_table.split("_")[1]
    ramp = point.slew / (SLEW_HIGH - SLEW_LOW)
    # the pick takes the figures as the file gives them, so that the file agrees with its own table
    printed = [(row["held"], float(percent(over(row["delay"], point.delay))) / 100) for row in rows]
    try:
        chosen = shortest(printed, limit)
        multiple = next(row["multiple"] for row in rows if row["held"] == chosen)
    except HistoryError:
        chosen = multiple = None
    well = stack.well
    lines = [f"corner {corner.name}",
             f"liberty {liberty}",
             f"slew_ns {point.slew * 1e9:.6g}",
             f"load_ff {point.load * 1e15:.6g}",
             f"ramp_ns {ramp * 1e9:.6g}",
             f"settle_ns {settle * point.unit * 1e9:.6g}",
             f"{arc.table}_ns {point.delay * 1e9:.6g}",
             f"{arc.unit_table}_ns {point.unit * 1e9:.6g}",
             f"{well}_dc_mv {level * 1e3:.2f}",
             f"{well}_start_mv {rows[0]['start'][well] * 1e3:.2f}",
             f"control_{arc.table.split('_')[1]}_ns {control['delay'] * 1e9:.6g}",
             f"control_over_pct {percent(over(control['delay'], point.delay))}"]
    lines += table_lines(arc, point, rows, [well, stack.mid], SWEPT)
    if chosen is None:
        lines += [f"shortest_us {history.NONE}", f"shortest_{unit}_delays {history.NONE}"]
    else:
        lines += [f"shortest_us {chosen * 1e6:.6g}", f"shortest_{unit}_delays {multiple:g}"]
    return lines


def history_text(netlist, stack, studies, settle=SETTLE, limit=history.LIMIT):
    """`studies` holds (corner, liberty, point, level, rows, control) for each corner."""
    arc = stack.arc
    lines = [f"# generated by {GENERATOR} from {netlist}",
             f"# {stack.describe()}.",
             f"# {SWEPT} runs from the end of {stack.bottom}'s falling ramp to the start of {stack.top}'s, so "
             f"{stack.top} crosses 50% one ramp_ns later than",
             f"# that after {stack.bottom}, and {stack.top} rises settle_ns before {stack.bottom} falls. "
             f"{stack.well}_dc_mv is the well at the DC point of the arc's",
             f"# start state and {stack.well}_start_mv at the long hold. Levels in the table are taken at the start "
             f"of {stack.top}'s falling ramp.",
             "# The control run starts from the DC point of the arc's start state, as the characteriser does.",
             f"cell {stack.cell}",
             f"arc {arc.input} fall {arc.output} rise",
             f"stack {stack.top} {stack.bottom} {stack.well}",
             f"limit_pct {limit * 100:g}"]
    for corner, liberty, point, level, rows, control in studies:
        lines += [""] + corner_block(corner, liberty, point, level, rows, control, stack, settle, limit)
    return "\n".join(lines) + "\n"
