"""NCB well history: the top input's fall arc after a long hold may have left the lower PMOS's well high.

The lower PMOS's well follows the bottom input through an nfet gated by the node between the two PMOS. After a
long hold with the top input low and the bottom one high, the top input rises and leaves that node floating high,
and when the bottom input falls the node can drop and turn the nfet off before the well has followed. We sweep
the gap before the top input falls and hold each rise delay against the Liberty, which starts from the DC point.
"""

import dataclasses

from zuni import history
from zuni.characterise import DELAY_POINT, FIRST_LOAD_F, SETTLED, SLEW_HIGH, SLEW_LOW, STARTS_AT_RAIL, WINDOW_SPAN
from zuni.history import HistoryError, over, shortest, table_lines
from zuni.logic import Function, LogicError
from zuni.margin import transistors
from zuni.pincap import rails, read_subckt
from zuni.spice import GMIN, Session, SpiceError, model_library, read_values

GENERATOR = "benches/ncb_history.py"
SWEPT = history.SWEPT[GENERATOR]

# time from the top input's rise to the bottom input's fall, in the same delays as the gap
SETTLE = 1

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
        for inner, outer in ((drain, source), (source, drain)):
            if outer in inputs and inner not in spelled and pmos(outer, inner, {gate, output.lower()}):
                key = (next(iter(uppers[gate])), outer, inner, gate)
                found.setdefault(key, []).append(words[0])

    given = {"top": top, "bottom": bottom, "well": well}
    chosen = [key for key in found
              if all(name is None or name.lower() == value for name, value in zip(given.values(), key))]
    if not found:
        raise HistoryError(f"{cell} has no NCB stack: no NMOS from an input to the well of a PMOS gated by that "
                           f"input, gated by the drain of a DTPMOS on {'/'.join(power)}")
    stacks = ", ".join(f"top {key[0]} bottom {key[1]} well {key[2]}" for key in found)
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

def preamble(corner):
    """The models, temperature and gmin of a run of our own."""
    return [f'.lib "{model_library()}" {corner.process}', f".temp {corner.temp:g}", f".option gmin={GMIN:g}"]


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


def gap_run(spice, stack, vdd, point, gap, settle):
    """The top input's fall `gap` seconds after the bottom input's ramp has ended.

    The run starts from the DC point with the top input low and the bottom one high, which stands for a long
    hold. Every ramp takes the table's slew and has a corner at its midpoint.
    """
    middle = DELAY_POINT * vdd
    ramp = point.slew / (SLEW_HIGH - SLEW_LOW)
    span = point.delay + point.transition
    lead = ramp
    up = lead + ramp
    drop = up + settle
    down = drop + ramp
    trail = down + gap
    stop = trail + ramp + WINDOW_SPAN * span
    well, mid = probe(stack, stack.well), probe(stack, stack.mid)
    log = spice.command("\n".join([
        f"alter cload = {point.load:.6g}",
        "alter @vtop[dc] = 0",
        f"alter @vtop[pwl] = [ 0 0 {lead:.6g} 0 {lead + ramp / 2:.6g} {middle:g} {up:.6g} {vdd:g} {trail:.6g} {vdd:g} "
        f"{trail + ramp / 2:.6g} {middle:g} {trail + ramp:.6g} 0 {stop:.6g} 0 ]",
        f"alter @vbottom[dc] = {vdd:g}",
        f"alter @vbottom[pwl] = [ 0 {vdd:g} {drop:.6g} {vdd:g} {drop + ramp / 2:.6g} {middle:g} {down:.6g} 0 "
        f"{stop:.6g} 0 ]",
        f"tran {stop / TIME_POINTS:.6g} {stop:.6g} 0 {span / STEPS_PER_SPAN:.6g}",
        f"meas tran zd trig v(top) val={middle:g} td={trail:.6g} fall=1 targ v(out) val={middle:g} td={trail:.6g} rise=1",
        f"meas tran zw find {well} at={trail:.6g}",
        f"meas tran zm find {mid} at={trail:.6g}",
        f"meas tran zh find {well} at={drop:.6g}",
        f"meas tran zp max v(out) from=0 to={trail:.6g}",
        f"let zs = {well}[0]",
        "let zv0 = v(out)[0]",
        "let zv1 = v(out)[length(time)-1]",
        "print zs zv0 zv1"]))
    values = read_values(log, ["zd", "zw", "zm", "zh", "zp", "zs", "zv0", "zv1"])

    # the output stays low until the top input falls, and then rises to the rail
    if values["zp"] > STARTS_AT_RAIL * vdd:
        raise HistoryError(f"{stack.cell} {stack.output} reaches {values['zp']:.4g} V before {stack.top} falls, over "
                           f"{STARTS_AT_RAIL:.0%} of {vdd:g} V (see {spice.folder})")
    if abs(values["zv1"] - vdd) > SETTLED * vdd:
        raise HistoryError(f"{stack.cell} {stack.output} is at {values['zv1']:.4g} V at the end, not within "
                           f"{SETTLED:.0%} of {vdd:g} V (see {spice.folder})")
    return {"held": gap, "delay": values["zd"],
            "wells": {stack.well: values["zw"], stack.mid: values["zm"]},
            "start": {stack.well: values["zs"]}, "before": values["zh"]}


def sweep(stack, netlist, corner_lines, vdd, point, multiples, folder, settle=SETTLE):
    """Every gap in one ngspice process, so the models load once; returns the well's DC level and the rows."""
    rows = []
    with Session(folder, deck(stack, netlist, vdd, corner_lines)) as spice:
        try:
            level = dc_well(spice, stack, vdd)
            for multiple in multiples:
                found = gap_run(spice, stack, vdd, point, multiple * point.unit, settle * point.unit)
                rows.append({"multiple": multiple, **found})
        except SpiceError as error:
            raise HistoryError(f"{stack.cell}: {error}") from None
    return level, rows


# the history file

def corner_block(corner, liberty, point, level, rows, stack, settle=SETTLE, limit=history.LIMIT):
    arc = stack.arc
    unit = arc.unit_table.split("_")[1]
    ramp = point.slew / (SLEW_HIGH - SLEW_LOW)
    try:
        chosen = shortest([(row["held"], over(row["delay"], point.delay)) for row in rows], limit)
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
             f"{well}_start_mv {rows[0]['start'][well] * 1e3:.2f}"]
    lines += table_lines(arc, point, rows, [well, stack.mid], SWEPT)
    if chosen is None:
        lines += [f"shortest_us {history.NONE}", f"shortest_{unit}_delays {history.NONE}"]
    else:
        lines += [f"shortest_us {chosen * 1e6:.6g}", f"shortest_{unit}_delays {multiple:g}"]
    return lines


def history_text(netlist, stack, studies, settle=SETTLE, limit=history.LIMIT):
    """`studies` holds (corner, liberty, point, level, rows) for each corner."""
    arc = stack.arc
    lines = [f"# generated by {GENERATOR} from {netlist}",
             f"# {stack.describe()}.",
             f"# {SWEPT} runs from the end of {stack.bottom}'s falling ramp to the start of {stack.top}'s, so "
             f"{stack.top} crosses 50% one ramp_ns later than",
             f"# that after {stack.bottom}, and {stack.top} rises settle_ns before {stack.bottom} falls. "
             f"{stack.well}_dc_mv is the well at the DC point of the arc's",
             f"# start state and {stack.well}_start_mv at the long hold. Levels in the table are taken at the start "
             f"of {stack.top}'s falling ramp.",
             f"cell {stack.cell}",
             f"arc {arc.input} fall {arc.output} rise",
             f"stack {stack.top} {stack.bottom} {stack.well}",
             f"limit_pct {limit * 100:g}"]
    for corner, liberty, point, level, rows in studies:
        lines += [""] + corner_block(corner, liberty, point, level, rows, stack, settle, limit)
    return "\n".join(lines) + "\n"
