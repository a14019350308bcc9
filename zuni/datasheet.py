"""Datasheet writer: a reStructuredText page and a delay plot for each cell, beside its kit counterpart."""

import argparse
import ast
import json
import math
import os
import re
import sys
from pathlib import Path

from zuni import chain, history
from zuni.characterise import KIT_TRANSIENT_OP, ROOT, CharacterisationError, kit_label, read_corners
from zuni.logic import condition, states

GENERATOR = "zuni.datasheet"

# comparison point: four copies of the cell's own input at the middle of its slew index
FANOUT = 4

UNRESOLVED = "not resolved"
UNFINISHED = "not finished"

# rows of the FO4 chain tables: label, record key, unit and SI prefix
CHAIN_FIGURES = [("rise delay", "rise_delay_s", "s", None), ("fall delay", "fall_delay_s", "s", None),
                 ("energy per cycle", "energy_j", "J", "f"), ("period", "period_s", "s", None)]

PREFIXES = ((1e-18, "a"), (1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, ""))


class DatasheetError(Exception):
    pass


def kit_lef():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"


def pdk_path(path):
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    try:
        return f"$PDK_ROOT/{Path(path).relative_to(root)}"
    except ValueError:
        return str(path)


# reading

def need(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise DatasheetError(f"{where} has no {key}")
    return mapping[key]


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{where} is {value!r}, not a number")
    return float(value)


def read_json(path):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror or error}") from None
    except ValueError as error:
        raise DatasheetError(f"{path} is not valid JSON ({error})") from None
    if not isinstance(data, dict):
        raise DatasheetError(f"{path} holds no JSON object")
    return data


def read_result(path, cell, corner):
    data = read_json(path)
    named = need(data, "cell", path)
    at = need(need(data, "corner", path), "name", f"{path} corner")
    if named != cell or at != corner:
        raise DatasheetError(f"{path} holds {named} at {at}, not {cell} at {corner}")
    if not isinstance(need(data, "finished", path), bool):
        raise DatasheetError(f"{path}: finished is {data['finished']!r}")
    data["path"] = str(path)
    return data


def chain_record(path, cell, corner):
    """A chain record of one cell at one corner, checked for every figure that the page reads."""
    data = read_json(path)
    if data.get("cell") != cell or data.get("corner") != corner:
        raise DatasheetError(f"{path} holds {data.get('cell')} at {data.get('corner')}, not {cell} at {corner}")
    finished = data.get("finished")
    if not isinstance(finished, bool):
        raise DatasheetError(f"{path}: finished is {finished!r}")
    if finished:
        keys = ["period_s", "energy_j"] + [f"{edge}_{kind}_s" for edge in ("rise", "fall") for kind in ("delay", "slew")]
    else:
        keys = ["half_period_s"]
        if not isinstance(data.get("reason"), str) or not data["reason"]:
            raise DatasheetError(f"{path} has no reason")
    for key in keys:
        value = data.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise DatasheetError(f"{path}: {key} is {value!r}, not a positive number")
    data["path"] = str(path)
    return data


def fanout_figures(data, corner, where):
    """max_fanout and the current of one DT load at one corner of zuni.fanout's results.

    A cell loaded with its own DT input has that input's current (input_current). A cell loaded with another
    cell's DT input has the load's current (load_current) and none of its own. Either is given at the
    corner's own temperature and at the bench's, where max_fanout is set.
    """
    entry = need(need(data, "corners", where), corner.name, f"{where} corners")
    where = f"{where} {corner.name}"
    fanout = need(entry, "max_fanout", where)
    if isinstance(fanout, bool) or not isinstance(fanout, int) or fanout < 1:
        raise DatasheetError(f"{where}: max_fanout is {fanout!r}, not a positive whole number")
    at_cap = need(entry, "at_cap", where)
    if not isinstance(at_cap, bool):
        raise DatasheetError(f"{where}: at_cap is {at_cap!r}, not true or false")
    hot = number(need(entry, "temperature", where), f"{where} temperature")
    kinds = [key for key in ("input_current", "load_current") if key in entry]
    if len(kinds) != 1:
        raise DatasheetError(f"{where} must hold exactly one of input_current and load_current, and holds "
                             f"{' and '.join(kinds) or 'neither'}")
    kind, currents = kinds[0], {}
    for item in need(entry, kind, where):
        temperature = number(need(item, "temperature", f"{where} {kind}"), f"{where} {kind} temperature")
        currents[temperature] = number(need(item, "ngspice_a", f"{where} {kind} at {temperature:g} C"),
                                       f"{where} {kind} at {temperature:g} C")
    for temperature in (corner.temp, hot):
        if temperature not in currents:
            raise DatasheetError(f"{where} has no {kind} at {temperature:g} C")
    pins = {}
    for pin, figures in need(entry, "pins", where).items():
        at = f"{where} pins {pin}"
        load = need(figures, "fanout_load", at)
        if isinstance(load, bool) or not isinstance(load, int) or load < 1:
            raise DatasheetError(f"{at}: fanout_load is {load!r}, not a positive whole number")
        pins[pin] = {"current": number(need(figures, "current_a", at), f"{at} current_a"),
                     "ratio": number(need(figures, "ratio", at), f"{at} ratio"),
                     "levels": need(figures, "levels", at), "fanout_load": load}
    return {"max_fanout": fanout, "at_cap": at_cap, "temperature": hot, "own": kind == "input_current",
            "current": currents[corner.temp], "hot": currents[hot], "pins": pins}


def read_history(path, cell):
    """The shortest pulse of each corner of a well history study, with the study's arc and limit."""
    try:
        shortest = history.read_shortest(path)
        text = Path(path).read_text()
        settings = dict(re.findall(r"^(cell|arc|limit_pct|stack) +(\S.*?)\s*$", text, re.M))
        generator = re.match(r"# generated by (\S+) from ", text)
        limit = history.number(settings.get("limit_pct", ""), f"{path} limit_pct")
    except history.HistoryError as error:
        raise DatasheetError(str(error)) from None
    if settings.get("cell") != cell:
        raise DatasheetError(f"{path} is a study of {settings.get('cell')}, not of {cell}")
    arc = settings.get("arc", "").split()
    if len(arc) != 4 or arc[1] not in ("rise", "fall") or arc[3] not in ("rise", "fall"):
        raise DatasheetError(f"{path}: the arc {settings.get('arc')!r} is not INPUT EDGE OUTPUT EDGE")
    study = {"path": str(path), "input": arc[0], "input_edge": arc[1], "output": arc[2], "output_edge": arc[3],
             "limit_pct": limit, "corners": shortest, "generator": generator[1]}
    if study["generator"] == "benches/ncb_history.py":
        stack = settings.get("stack", "").split()
        if len(stack) != 3:
            raise DatasheetError(f"{path}: the stack {settings.get('stack')!r} is not TOP BOTTOM WELL")
        study["stack"] = dict(zip(("top", "bottom", "well"), stack))
    return study


def built_history(build, cell, root=ROOT):
    """The well history study in the build, which a cell with a committed study must have."""
    path = build / "cells" / cell / f"{cell}.history"
    committed = root / "cells" / cell / f"{cell}.history"
    if path.exists():
        return read_history(path, cell)
    if committed.exists():
        raise DatasheetError(f"{committed} exists and {path} does not, so run its study "
                             f"(benches/sc_history.py or benches/ncb_history.py) with --out {path} first")
    return None


def description(source):
    """The first paragraph of a cell source's docstring, read without running the source."""
    try:
        text = ast.get_docstring(ast.parse(Path(source).read_text()))
    except (OSError, SyntaxError) as error:
        raise DatasheetError(f"{source}: {error}") from None
    if not text or not text.strip():
        raise DatasheetError(f"{source} has no docstring to describe the circuit")
    return " ".join(text.strip().split("\n\n")[0].split())


def lef_macro(path, name):
    """SIZE and pins of one MACRO in a LEF file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror or error}") from None
    block = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", text, re.M | re.S)
    if not block:
        raise DatasheetError(f"{path} has no MACRO {name}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", block[1], re.M)
    if not size:
        raise DatasheetError(f"{path}: MACRO {name} has no SIZE")
    pins = {}
    for pin in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", block[1], re.M | re.S):
        direction = re.search(r"DIRECTION\s+(\w+)", pin[2])
        use = re.search(r"USE\s+(\w+)", pin[2])
        pins[pin[1]] = ((direction[1] if direction else "").lower(), (use[1] if use else "signal").lower())
    return {"width": float(size[1]), "height": float(size[2]), "pins": pins, "path": pdk_path(path)}


# table lookup

def bracket(index, value, where):
    if len(index) < 2:
        raise DatasheetError(f"{where}: an index needs two points, not {len(index)}")
    if any(high <= low for low, high in zip(index, index[1:])):
        raise DatasheetError(f"{where}: index {index} does not increase")
    k = 0
    while k < len(index) - 2 and value > index[k + 1]:
        k += 1
    return k, (value - index[k]) / (index[k + 1] - index[k])


def bilinear(slews, loads, table, slew, load, where="table"):
    """The table's value at one slew and load, straight between neighbours and past the edges, as STA does."""
    slews = [number(value, f"{where} slew index") for value in slews]
    loads = [number(value, f"{where} load index") for value in loads]
    if not isinstance(table, list) or len(table) != len(slews) or \
            any(not isinstance(row, list) or len(row) != len(loads) for row in table):
        raise DatasheetError(f"{where} is not {len(slews)} by {len(loads)}")
    row, u = bracket(slews, slew, f"{where} slews")
    column, v = bracket(loads, load, f"{where} loads")
    value = lambda i, j: number(table[i][j], f"{where}[{i}][{j}]")
    return ((1 - u) * (1 - v) * value(row, column) + (1 - u) * v * value(row, column + 1)
            + u * (1 - v) * value(row + 1, column) + u * v * value(row + 1, column + 1))


def middle(index, where="index"):
    if len(index) % 2 == 0:
        raise DatasheetError(f"{where} has {len(index)} points and so no middle one")
    return number(index[len(index) // 2], where)


def worst(values):
    if not values:
        raise DatasheetError("no value to take the worst of")
    return max(values)


def mean(values):
    if not values:
        raise DatasheetError("no value to take the mean of")
    return sum(values) / len(values)


def outside(index, value):
    return value < index[0] or value > index[-1]


# figures

def pin_capacitance(result, pin):
    where = f"{result['path']} inputs"
    entry = need(need(result, "inputs", result["path"]), pin, where)
    return {edge: number(need(entry, edge, f"{where} {pin}"), f"{where} {pin} {edge}") for edge in ("rise", "fall")}


def conditions(result):
    """The comparison slew and load for each input pin of the cell."""
    found = {}
    for pin in need(result, "inputs", result["path"]):
        capacitance = pin_capacitance(result, pin)
        slews = need(need(result, "slews", result["path"]), pin, f"{result['path']} slews")
        found[pin] = {"slew": middle(slews, f"{result['path']} slews {pin}"), "load": FANOUT * mean([capacitance["rise"], capacitance["fall"]])}
    if not found:
        raise DatasheetError(f"{result['path']} has no input pin")
    return found


def arc_timing(result, index, arc, at):
    """Delays, slews and energy of one arc at its input's comparison point, and what lies outside its table."""
    path = result["path"]
    where = f"{path} arc {index}"
    pin = need(arc, "related", where)
    if pin not in at:
        raise DatasheetError(f"{where} is related to {pin}, which has no comparison point")
    slews = need(need(result, "slews", path), pin, f"{path} slews")
    loads = need(need(result, "loads", path), pin, f"{path} loads")
    slew, load = at[pin]["slew"], at[pin]["load"]
    extrapolated = set()
    if outside(slews, slew):
        extrapolated.add("slew")
    if outside(loads, load):
        extrapolated.add("load")
    names = {"rise_delay": "cell_rise", "fall_delay": "cell_fall",
             "rise_slew": "rise_transition", "fall_slew": "fall_transition"}
    lookup = lambda name: bilinear(slews, loads, need(arc, name, where), slew, load, f"{where} {name}")
    figures = {key: lookup(name) for key, name in names.items()}
    figures["energy"] = lookup("rise_power") + lookup("fall_power")
    return figures, extrapolated


def arcs_of(result):
    arcs = need(result, "arcs", result["path"])
    if not isinstance(arcs, list) or not arcs:
        raise DatasheetError(f"{result['path']} has no arcs")
    return arcs


def timing(result, at):
    """Delays, slews and energy at the comparison point, the worst over the cell's arcs."""
    per_arc = []
    extrapolated = set()
    for index, arc in enumerate(arcs_of(result)):
        figures, outside_table = arc_timing(result, index, arc, at)
        per_arc.append(figures)
        extrapolated |= outside_table
    picked = {key: worst([figures[key] for figures in per_arc]) for key in per_arc[0]}
    return picked, sorted(extrapolated)


def state_key(when):
    """A when string as a set of states, each a set of literals, so that the order of the pins does not matter."""
    if when is None:
        return None
    if not isinstance(when, str) or not when.strip():
        raise DatasheetError(f"{when!r} is not a when string")
    return frozenset(frozenset(literal.strip() for literal in group.strip().strip("()").split("&"))
                     for group in when.split("|"))


def arc_key(arc, where):
    return need(arc, "related", where), need(arc, "sense", where), state_key(arc.get("when"))


def arc_label(arc):
    """The end of a row name for one arc of a cell with more than one input."""
    return f"from {arc['related']}" + (f" when {arc['when']}" if arc.get("when") else "")


def per_arc_timing(result, at, record=None):
    """Each arc of the cell with its figures, and the kit's figures of the same arc (related pin, sense and when)
    where a kit record is given."""
    path = result["path"]
    theirs = {}
    if record is not None:
        for index, arc in enumerate(arcs_of(record)):
            key = arc_key(arc, f"{record['path']} arc {index}")
            if key in theirs:
                raise DatasheetError(f"{record['path']} has two arcs {arc_label(arc)}, {arc['sense']}")
            theirs[key] = (index, arc)
    found, extrapolated, seen = [], {}, set()
    for index, arc in enumerate(arcs_of(result)):
        key = arc_key(arc, f"{path} arc {index}")
        if key in seen:
            raise DatasheetError(f"{path} has two arcs {arc_label(arc)}, {arc['sense']}")
        seen.add(key)
        figures, own_outside = arc_timing(result, index, arc, at)
        if own_outside:
            raise DatasheetError(f"{path}: the comparison {' and '.join(sorted(own_outside))} of the arc "
                                 f"{arc_label(arc)} lies outside the cell's own table")
        kit_figures = None
        if record is not None:
            if key not in theirs:
                raise DatasheetError(f"{record['path']} has no arc {arc_label(arc)}, {arc['sense']}, to set beside "
                                     f"that of {path}")
            kit_figures, kit_outside = arc_timing(record, *theirs[key], at)
            for name in kit_outside:
                extrapolated.setdefault(arc["related"], set()).add(name)
        found.append((arc, figures, kit_figures))
    if record is not None and set(theirs) != seen:
        extra = [arc_label(arc) for key, (_, arc) in theirs.items() if key not in seen]
        raise DatasheetError(f"{record['path']} has arcs {', '.join(extra)} that {path} does not have")
    return found, extrapolated


def leakage(result):
    """Leakage of each input state, by the state's when string as the result gives it."""
    states = need(result, "leakage", result["path"])
    if not isinstance(states, list) or not states:
        raise DatasheetError(f"{result['path']} holds no leakage states")
    found = {}
    for state in states:
        when = need(state, "when", f"{result['path']} leakage")
        if when in found:
            raise DatasheetError(f"{result['path']} gives leakage for {when} twice")
        found[when] = number(need(state, "watts", f"{result['path']} leakage {when}"),
                             f"{result['path']} leakage {when}")
    return found


def unfinished(record, output):
    """A sentence for a kit cell that has not finished a transition within the last window tried, with the load
    and the level reached, or for one whose run failed."""
    path = record.get("path", "the kit record")
    if record.get("failed"):
        reason = need(record, "reason", path)
        return (f"{record['cell']} has no figures at {record['corner']['name']}, because its run there failed "
                f"({reason.rstrip('.')}).")
    window = number(need(record, "window_s", path), f"{path} window_s")
    level = number(need(record, "level_v", path), f"{path} level_v")
    load = number(need(record, "load_f", path), f"{path} load_f")
    vdd = number(need(need(record, "corner", path), "vdd", f"{path} corner"), f"{path} corner vdd")
    need(record, "reason", path)
    return (f"{record['cell']} has not finished a transition at {record['corner']['name']} within the last window "
            f"tried, {si(window, 's')}, with {si(load, 'F', 'f')} on {output}. Its output was then at "
            f"{si(level, 'V')}, {level / vdd:.0%} of VDD, so it has no table figures at this corner.")


def unresolved(record):
    """A sentence for a kit cell whose supply current ngspice does not resolve at a corner, from the state whose
    steady run differs most from its DC point."""
    path = record.get("path", "the kit record")
    found = [item for items in need(record, "steady_supply", path).values() for item in items]
    if not found:
        raise DatasheetError(f"{path}: steady_supply holds no state")
    figures = []
    for item in found:
        where = f"{path} steady_supply"
        dc = abs(number(need(item, "dc_a", where), f"{where} dc_a"))
        transient = abs(number(need(item, "transient_a", where), f"{where} transient_a"))
        window = number(need(item, "window_s", where), f"{where} window_s")
        figures.append((abs(transient - dc) / dc if dc else math.inf, need(item, "when", where), dc, transient, window))
    _, when, dc, transient, window = max(figures)
    return (f"At {record['corner']['name']} ngspice does not resolve {record['cell']}'s supply current. Held with "
            f"{when} for {si(window, 's')}, the cell drew a mean of {si(transient, 'A')} against {si(dc, 'A')} at "
            "its DC point, so its leakage and energy are not given at this corner.")


def transient_op(record):
    """A sentence for a kit cell some of whose DC points came from ngspice's transient op."""
    path = record.get("path", "the kit record")
    steps = need(record, "transient_op", path)
    if not isinstance(steps, list) or not steps or not all(isinstance(step, str) for step in steps):
        raise DatasheetError(f"{path}: transient_op is {steps!r}, not a list of steps")
    return (f"At {record['corner']['name']} Newton's method does not find all of {record['cell']}'s DC points, so "
            f"ngspice took them from its transient op (``{KIT_TRANSIENT_OP}``, 10 s with the sources held) in "
            f"the {' and '.join(steps)} step.")


# text

def si(value, unit, prefix=None, digits=3):
    """A value with an SI prefix to three significant figures; the prefix is chosen unless given."""
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{value!r} {unit} is not a number")
    scales = {name: scale for scale, name in PREFIXES}
    if value == 0:
        return f"0 {prefix or ''}{unit}"
    if prefix is None:
        prefix = PREFIXES[0][1]
        for scale, name in PREFIXES:
            if abs(value) >= scale * 0.9995:
                prefix = name
    scaled = float(f"{value / scales[prefix]:.{digits}g}")
    places = digits - 1 - math.floor(math.log10(abs(scaled)))
    return f"{scaled:.{max(places, 0)}f} {prefix}{unit}"


def table(header, rows):
    widths = [max(len(str(line[k])) for line in [header, *rows]) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    render = lambda line: "  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip()
    return [rule, render(header), rule, *map(render, rows), rule]


def heading(text, mark):
    return [text, mark * len(text)]


# page

def collect(build, cell, kit, corners):
    """The cell's results and those of its kit counterpart, which must have run on the cell's own grid."""
    results, kits = {}, {}
    for corner in corners:
        result = results[corner.name] = read_result(build / "char" / corner.name / f"{cell}.json", cell, corner.name)
        if not result["finished"]:
            raise DatasheetError(f"{result['path']}: {cell} has not finished a transition at {corner.name}")
        record = kits[corner.name] = read_result(build / "char" / corner.name / f"{kit_label(kit, cell)}.json",
                                                 kit, corner.name)
        if record.get("grid") != cell:
            raise DatasheetError(f"{record['path']} was run on the grid of {record.get('grid')}, not of {cell}")
        if record["finished"]:
            for name in ("slews", "loads"):
                if need(record, name, record["path"]) != need(result, name, result["path"]):
                    raise DatasheetError(f"{record['path']}: the {name[:-1]} index is not that of {result['path']}")
    return results, kits


def output_of(results):
    functions = [need(result, "functions", result["path"]) for result in results.values()]
    if any(entry != functions[0] for entry in functions) or len(functions[0]) != 1:
        raise DatasheetError(f"the results give the functions {functions}, not one output the same at every corner")
    return next(iter(functions[0].items()))


def page(cell, kit, corners, results, kits, fanout, areas, pins, source, sources, chains, study=None):
    output, function = output_of(results)
    for record in kits.values():
        if record["finished"] and need(record, "functions", record["path"]) != {output: function}:
            raise DatasheetError(f"{record['path']}: {kit} is {record['functions']}, not {output} = {function}")
    netlists = {need(result, "netlist", result["path"]) for result in results.values()}
    kit_netlists = {need(record, "netlist", record["path"]) for record in kits.values() if record["finished"]}
    if len(netlists) != 1 or len(kit_netlists) > 1:
        raise DatasheetError(f"the corners were characterised on different netlists: {sorted(netlists | kit_netlists)}")
    at = {corner.name: conditions(results[corner.name]) for corner in corners}
    names = [corner.name for corner in corners]
    short = kit.removeprefix("sky130_fd_sc_hd__")

    lines = [f".. generated by {GENERATOR} from {', '.join(sources[:-1])} and {sources[-1]}", ""]
    lines += heading(cell, "=") + [""]
    lines += [f"{output} = {function}. {description(source)}", ""]

    # pins
    pin_rows = []
    for name, (direction, use) in pins.items():
        if use in ("power", "ground"):
            pin_rows.append([name, direction, use, *[""] * len(names)])
        elif name == output:
            pin_rows.append([name, direction, function, *[""] * len(names)])
        else:
            figures = []
            for corner in names:
                own = pin_capacitance(results[corner], name)
                text = si(mean([own["rise"], own["fall"]]), "F", "f")
                if kits[corner]["finished"]:
                    theirs = pin_capacitance(kits[corner], name)
                    text += f" ({short} {si(mean([theirs['rise'], theirs['fall']]), 'F', 'f')})"
                figures.append(text)
            pin_rows.append([name, direction, "", *figures])
    inputs = {pin for result in results.values() for pin in result["inputs"]}
    if inputs - set(pins) or output not in pins:
        raise DatasheetError(f"the LEF pins {sorted(pins)} do not hold the characterised pins {sorted(inputs | {output})}")
    lines += heading("Pins", "-") + [""]
    lines += table(["pin", "direction", "function", *[f"capacitance, {corner}" for corner in names]], pin_rows)
    lines += ["", "An input's capacitance is the mean of the rise and fall figures that zuni.characterise "
                  f"measures as charge over swing on a slow ramp, with {kit}'s beside it where that cell has figures.",
              ""]

    # area
    own, theirs = areas[cell], areas[kit]
    lines += [f"The cell is {own['width']:.2f} by {own['height']:.2f} um, {own['width'] * own['height']:.2f} um2, "
              f"against {theirs['width'] * theirs['height']:.2f} um2 for {kit} "
              f"({theirs['width']:.2f} by {theirs['height']:.2f} um). Both are the SIZE in {own['path']} "
              f"and {theirs['path']}.", ""]

    # timing, energy and leakage
    lines += heading("Timing, energy and leakage", "-") + [""]
    kit_netlist = f" and {next(iter(kit_netlists))}" if kit_netlists else ""
    lines += [f"These tables come from ``python -m zuni.characterise {cell}`` and ``python -m zuni.characterise "
              f"--kit {kit} '{output}={function}' --kit-grid {cell}``, which simulate {next(iter(netlists))}"
              f"{kit_netlist} in ngspice and write build/char/CORNER/{cell}.json and "
              f"build/char/CORNER/{kit_label(kit, cell)}.json. The kit cell is run on {cell}'s own slew and load "
              f"indices. Both cells are compared at one point per corner, a load of {FANOUT} times "
              f"{cell}'s own input capacitance and the middle slew of {cell}'s table, read from each table by "
              "bilinear interpolation as STA does. Rise and fall name the output's edge. Delays are taken at 50% "
              "of VDD and slews from 20% to 80%. "
              "The energy is the rise plus the fall internal energy, which leaves out leakage and the load's CV2.", ""]
    for corner in corners:
        name = corner.name
        result, record = results[name], kits[name]
        pin = next(iter(at[name]))
        lines += heading(name, "~") + [""]
        points = " and ".join(f"{si(value['slew'], 's')} on {pin_}" for pin_, value in at[name].items())
        loads = " and ".join(si(value["load"], "F", "f") + (f" for arcs from {pin_}" if len(at[name]) > 1 else "")
                             for pin_, value in at[name].items())
        lines += [f"{corner.process.upper()} {corner.temp:g} C and VDD {corner.vdd:g} V, with an input slew of "
                  f"{points} and a load of {loads} on {output}.", ""]
        single = len(at[name]) == 1
        if single:
            own_timing, own_outside = timing(result, at[name])
            if own_outside:
                raise DatasheetError(f"{result['path']}: the comparison {' and '.join(own_outside)} lies outside "
                                     f"{cell}'s own table")
            columns = [own_timing]
        else:
            arcs, kit_outside = per_arc_timing(result, at[name], record if record["finished"] else None)
        own_leakage = every_state(leakage(result), list(at[name]), result["path"])
        header = ["figure", cell]
        leakages = [own_leakage]
        resolved = [True]
        notes = []
        if record["finished"]:
            if single:
                kit_timing, kit_outside = timing(record, at[name])
                columns.append(kit_timing)
            header.append(kit)
            leakages.append(same_states(own_leakage, leakage(record), record["path"]))
            flag = need(record, "supply_resolved", record["path"])
            if not isinstance(flag, bool):
                raise DatasheetError(f"{record['path']}: supply_resolved is {flag!r}, not true or false")
            resolved.append(flag)
            if record.get("transient_op"):
                notes.append(transient_op(record))
            if not resolved[-1]:
                notes.append(unresolved(record))
            if kit_outside and single:
                notes.append(f"The point lies outside {kit}'s table in {' and '.join(kit_outside)} "
                             f"({range_text(record, pin)}), so its timing and energy here are "
                             "extrapolated straight from the table's edge.")
            elif kit_outside:
                where = " and ".join(f"{' and '.join(sorted(kit_outside[pin_]))} for arcs from {pin_} "
                                     f"({range_text(record, pin_)})" for pin_ in at[name] if pin_ in kit_outside)
                notes.append(f"The point lies outside {kit}'s table in {where}, so its timing and energy there "
                             "are extrapolated straight from the table's edge.")
        else:
            notes.append(unfinished(record, output))
        if single:
            rows = timing_rows(columns, resolved, "")
        else:
            rows = []
            for arc, own_figures, kit_figures in arcs:
                found = [own_figures] + ([kit_figures] if record["finished"] else [])
                rows += timing_rows(found, resolved, f" {arc_label(arc)}")
        for when in own_leakage:
            rows.append([f"leakage when {when}", *[si(found[when], "W") if ok else UNRESOLVED
                                                   for found, ok in zip(leakages, resolved)]])
        rows.append(["leakage, mean of states", *[si(mean(list(found.values())), "W") if ok else UNRESOLVED
                                                  for found, ok in zip(leakages, resolved)]])
        lines += table(header, rows) + [""]
        for note in notes:
            lines += [note, ""]

    lines += [f".. image:: {cell}_delay.png",
              f"   :alt: rise and fall delay of {cell} and {kit} against load", "",
              f"The plot is drawn by {GENERATOR} from the same results. It shows each cell's own table at the "
              "middle of that cell's slew index, with the slew in the legend, so no point on it is interpolated.",
              ""]

    lines += chain_lines(cell, kit, corners, chains, output, function, at, kits) + [""]
    if study:
        lines += history_lines(study, names, output) + [""]
    lines += fanout_lines(cell, corners, results, fanout)
    return "\n".join(lines) + "\n"


def timing_rows(columns, resolved, label):
    return [[f"rise delay{label}", *[si(figures["rise_delay"], "s") for figures in columns]],
            [f"fall delay{label}", *[si(figures["fall_delay"], "s") for figures in columns]],
            [f"rise slew{label}", *[si(figures["rise_slew"], "s") for figures in columns]],
            [f"fall slew{label}", *[si(figures["fall_slew"], "s") for figures in columns]],
            [f"rise plus fall energy{label}", *[si(figures["energy"], "J", "f") if ok else UNRESOLVED
                                                for figures, ok in zip(columns, resolved)]]]


def every_state(found, pins, path):
    expected = {state_key(condition(state)) for state in states(pins)}
    if {state_key(when) for when in found} != expected:
        raise DatasheetError(f"{path} gives leakage for {sorted(found)}, not for every state of {' and '.join(pins)}")
    return found


def same_states(own, theirs, path):
    """The kit's leakage by the cell's own when strings, which must name the same states in any pin order."""
    named = {state_key(when): when for when in own}
    found = {state_key(when): watts for when, watts in theirs.items()}
    if set(found) != set(named) or len(found) != len(theirs):
        raise DatasheetError(f"{path} gives leakage for {sorted(theirs)}, not {sorted(own)}")
    return {named[key]: watts for key, watts in found.items()}


def read_chains(build, cell, kit, corners, pins):
    """The FO4 chain records of the cell and of its kit counterpart at every corner, through each input."""
    found = {}
    for corner in corners:
        found[corner.name] = {}
        for pin in pins:
            name = chain.record_name(cell, pin, pins)
            own = chain_record(build / "chain" / corner.name / name, cell, corner.name)
            if not own["finished"]:
                raise DatasheetError(f"{own['path']}: {cell} has not finished on its chain at {corner.name}")
            theirs = chain_record(build / "chain" / corner.name / chain.record_name(kit, pin, pins), kit, corner.name)
            for record in (own, theirs):
                if record.get("pin") != pin:
                    raise DatasheetError(f"{record['path']} runs through {record.get('pin')}, not {pin}")
            if state_key(own.get("side") or "1") != state_key(theirs.get("side") or "1"):
                raise DatasheetError(f"{theirs['path']} holds {theirs.get('side')!r} on its chain, and "
                                     f"{own['path']} holds {own.get('side')!r}")
            found[corner.name][pin] = (own, theirs)
    return found


def ratio(value):
    """Three significant figures, without an exponent."""
    return f"{float(f'{value:.3g}'):g}" if value < 1e6 else f"{value:.3g}"


def chain_lines(cell, kit, corners, chains, output, function, at, kits):
    """Both cells on FO4 chains of their own kind, with the kit's figure over the cell's."""
    netlists = []
    for pairs in chains.values():
        for pair in pairs.values():
            netlists += [record["netlist"] for record in pair if record["netlist"] not in netlists]
    for own, theirs in (pair for pairs in chains.values() for pair in pairs.values()):
        if own.get("output") != output:
            raise DatasheetError(f"{own['path']} measures output {own.get('output')}, not {output}")
        if theirs["finished"] and theirs.get("output") != output:
            raise DatasheetError(f"{theirs['path']} measures output {theirs.get('output')}, not {output}")
    lines = heading("FO4 chain", "-") + [""]
    shares = []
    for corner in corners:
        if kits[corner.name]["finished"]:
            for pin, point in at[corner.name].items():
                theirs = pin_capacitance(kits[corner.name], pin)
                where = f"{pin} at {corner.name}" if len(at[corner.name]) > 1 else corner.name
                shares.append(f"{point['load'] / mean([theirs['rise'], theirs['fall']]):.0f} ({where})")
    listed = " and ".join(shares) if len(shares) < 3 else ", ".join(shares[:-1]) + " and " + shares[-1]
    loaded = f"with {listed} times its own input capacitance" if shares else "with many times its own input"
    pins = list(next(iter(chains.values())))
    if len(pins) > 1:
        return lines + chain_inputs_lines(cell, kit, corners, chains, output, function, netlists, loaded, pins)
    lines += [f"The point above loads {kit} {loaded}, which flatters {cell}. Here each cell "
              f"drives four copies of itself instead. ``python -m zuni.chain {cell} --kit {kit} "
              f"'{output}={function}'`` simulates a chain of {chain.STAGES} stages of each cell on "
              f"{' and '.join(netlists)}, in which every stage drives the next one and "
              f"{chain.FANOUT - 1} more copies with open outputs, and measures stage {chain.MEASURED}. It writes "
              f"build/chain/CORNER/{cell}.json and build/chain/CORNER/{kit}.json. The chain runs {chain.CYCLES} "
              f"cycles from its DC point and the last one is measured. Its half period is {chain.SPANS} times the "
              "stage's slower delay plus slew from a first run, rounded up to 1, 2 or 5 in its decade, so each "
              "cell has a period of its own. The energy is what the measured stage's own supply delivers over one "
              "cycle, with the charge of its four loads and its leakage over the whole period. Rise and fall name "
              "the output's edge. The last column is the kit cell's figure over the library cell's.", ""]
    for corner in corners:
        own, theirs = chains[corner.name][pins[0]]
        lines += heading(f"FO4 chain at {corner.name}", "~") + [""]
        if theirs["finished"]:
            rows = [[label, si(own[key], unit, prefix), si(theirs[key], unit, prefix), ratio(theirs[key] / own[key])]
                    for label, key, unit, prefix in CHAIN_FIGURES]
            lines += table(["figure", cell, kit, "ratio"], rows)
        else:
            rows = [[label, si(own[key], unit, prefix)] for label, key, unit, prefix in CHAIN_FIGURES]
            lines += table(["figure", cell], rows)
            lines += ["", f"{kit} has not finished on its chain at {corner.name} within the last half period "
                          f"tried, {si(theirs['half_period_s'], 's')}, so it has no chain figures at this corner."]
        lines += [""]
    return lines[:-1]


def held(side):
    """The side inputs of a chain as words, such as "A high and B low"."""
    levels = [f"{literal.lstrip('!')} {'low' if literal.startswith('!') else 'high'}"
              for literal in side.split("&")]
    return " and ".join(levels)


def chain_inputs_lines(cell, kit, corners, chains, output, function, netlists, loaded, pins):
    """The chains of a cell with more than one input, one through each input, beside the kit's through the same."""
    sides = {pin: chains[corners[0].name][pin][0].get("side") for pin in pins}
    for pin, side in sides.items():
        if not isinstance(side, str) or not side:
            raise DatasheetError(f"{chains[corners[0].name][pin][0]['path']} holds no side inputs")
    holding = ", and ".join(f"the chain through {pin} holds {held(side)}" for pin, side in sides.items())
    names = "{" + ",".join(pins) + "}"
    lines = [f"The point above loads {kit} {loaded}, which flatters {cell}. Here each cell drives four copies of "
             f"itself instead. ``python -m zuni.chain {cell} --kit {kit} '{output}={function}'`` simulates a chain "
             f"of {chain.STAGES} stages of each cell through each input on {' and '.join(netlists)}, in which every "
             f"stage drives the next one and {chain.FANOUT - 1} more copies with open outputs, and measures stage "
             f"{chain.MEASURED}. The other inputs of every stage are held where the driven one switches {output}: "
             f"{holding}. It writes build/chain/CORNER/{cell}_through_{names}.json and "
             f"build/chain/CORNER/{kit}_through_{names}.json. Each chain runs {chain.CYCLES} cycles from its DC "
             f"point and the last one is measured. Its half period is {chain.SPANS} times the stage's slower delay "
             "plus slew from a first run, rounded up to 1, 2 or 5 in its decade, so each chain has a period of its "
             "own. The energy is what the measured stage's own supply delivers over one cycle, with the charge of "
             "its four loads and its leakage over the whole period. Rise and fall name the output's edge. The last "
             "column is the kit cell's figure over the library cell's.", ""]
    for corner in corners:
        lines += heading(f"FO4 chain at {corner.name}", "~") + [""]
        rows, notes = [], []
        for pin in pins:
            own, theirs = chains[corner.name][pin]
            for label, key, unit, prefix in CHAIN_FIGURES:
                row = [f"{label} through {pin}", si(own[key], unit, prefix)]
                if theirs["finished"]:
                    row += [si(theirs[key], unit, prefix), ratio(theirs[key] / own[key])]
                else:
                    row += [UNFINISHED, ""]
                rows.append(row)
            if not theirs["finished"]:
                notes.append(f"{kit} has not finished on its chain through {pin} at {corner.name} within the last "
                             f"half period tried, {si(theirs['half_period_s'], 's')}, so it has no chain figures "
                             "there.")
        lines += table(["figure", cell, kit, "ratio"], rows)
        for note in notes:
            lines += ["", note]
        lines += [""]
    return lines[:-1]


def history_lines(study, names, output):
    """The shortest pulse after which the studied arc holds its Liberty delay, at each corner."""
    if set(study["corners"]) != set(names):
        raise DatasheetError(f"{study['path']} covers {sorted(study['corners'])}, not {sorted(names)}")
    if study["output"] != output:
        raise DatasheetError(f"{study['path']} studies output {study['output']}, not {output}")
    if study["generator"] == "benches/ncb_history.py":
        return ncb_history_lines(study, names)
    pin, edge = study["input"], study["output_edge"]
    level = "high" if study["input_edge"] == "fall" else "low"
    unit = "fall" if edge == "rise" else "rise"
    lines = heading("Well history", "-") + [""]
    lines += [f"The {edge} delay in the Liberty assumes that {pin} has been {level} long enough for the cell's "
              f"wells to settle. ``benches/sc_history.py`` starts each run from the DC point, holds {pin} {level} "
              f"for a pulse of growing length and measures the {edge} delay that follows at the middle slew and "
              f"load of the Liberty's table. The table gives the shortest pulse after which that delay, and the "
              f"delay after every longer pulse, stays within {study['limit_pct']:g}% of the Liberty's cell_{edge}. "
              f"The time at the {level} level leaves out the two input ramps, so the pulse is one ramp wider at "
              f"50% of VDD. The study is {study['path']}.", ""]
    rows = [[name, si(study["corners"][name].pulse, "s"), si(study["corners"][name].width, "s"),
             f"{study['corners'][name].delays:g}"] for name in names]
    lines += table(["corner", f"{pin} {level} for", "width at 50%", f"in {unit} delays"], rows)
    first = [name for name in names if study["corners"][name].first]
    if first:
        where = "every corner" if len(first) == len(names) else " and ".join(first)
        lines += ["", f"At {where} this is the shortest pulse that was run, so shorter pulses may hold as well."]
    return lines


def ncb_history_lines(study, names):
    """The shortest gap after which the top input's fall arc holds its Liberty delay, at each corner."""
    top, bottom, well = (study["stack"][key] for key in ("top", "bottom", "well"))
    limit = study["limit_pct"]
    lines = heading("Well history", "-") + [""]
    lines += [f"The rise delay from {top} in the Liberty assumes that the well of the lower PMOS ({well}) has "
              f"followed {bottom}. After a long hold with {top} low and {bottom} high, {top} rising and then "
              f"{bottom} falling can leave {well} high, because the node between the two PMOS falls and turns the "
              f"NCB switch off before the well has followed. ``benches/ncb_history.py`` runs that sequence from "
              f"the DC point of the hold at the middle slew and load of the Liberty's table, and lets {top} fall "
              f"after a gap of growing length. The table gives the shortest gap after which the rise delay, and "
              f"the delay after every longer gap, stays within {limit:g}% of the Liberty's cell_rise from {top}. "
              f"The gap runs from the end of {bottom}'s falling ramp to the start of {top}'s, so the time from "
              f"{bottom} to {top} at 50% is one ramp longer. The study is {study['path']}.", ""]
    rows = []
    for name in names:
        found = study["corners"][name]
        if found.pulse is None:
            rows.append([name, f"none up to the last gap ({found.longest:+.1%} there)", "", ""])
        else:
            rows.append([name, si(found.pulse, "s"), si(found.width, "s"), f"{found.delays:g}"])
    lines += table(["corner", "gap", f"{bottom} to {top} at 50%", "in fall delays"], rows)
    first = [name for name in names if study["corners"][name].first]
    if first:
        where = "every corner" if len(first) == len(names) else " and ".join(first)
        lines += ["", f"At {where} this is the shortest gap that was run, so shorter gaps may hold as well."]
    return lines


def fanout_lines(cell, corners, results, fanout):
    data, path = fanout["data"], fanout["path"]
    names = [corner.name for corner in corners]
    pin, driver = need(data, "input", path), need(data, "output", path)
    hot = {fanout[name]["temperature"] for name in names}
    if len(hot) != 1:
        raise DatasheetError(f"{path}: the corners' benches ran at {sorted(hot)} C, not one temperature")
    hot = hot.pop()
    own = {fanout[name]["own"] for name in names}
    if len(own) != 1:
        raise DatasheetError(f"{path}: some corners hold input_current and others load_current")
    own = own.pop()
    limit = number(need(data, "limit_pct", path), f"{path} limit_pct")
    vdd = number(need(data, "vdd", path), f"{path} vdd")
    # the second sentence is a finding of one-off runs at 85 C and the 10% limit, so it takes no figure from data
    scope = (f"at {vdd:g} V. At 85 C and 0.2 V the same count leaves the low level above 10% of VDD, "
             "and at 0.3 and 0.5 V it can.")
    netlist = need(data, "netlist", path)
    lines = heading("Fan-out", "-") + [""]
    if own:
        lines += [f"A DT input draws a junction current from the PMOS source while it is low, and the output driving "
                  f"it must sink that current. ``python -m zuni.fanout {cell} {pin} {driver}`` runs the DT load "
                  f"bench on {netlist} with each corner's process at {hot:g} C, where the current is largest, and "
                  f"writes {path}. Its max_fanout is the number of {cell} inputs that one {driver} output can drive "
                  f"while holding its low level within {limit:g}% of VDD {scope}", ""]
        rows = [[name, str(fanout[name]["max_fanout"]),
                 f"{si(fanout[name]['current'], 'A')} at {corner.temp:g} C", si(fanout[name]["hot"], "A")]
                for name, corner in zip(names, corners)]
        lines += table(["corner", "max_fanout", f"{pin} current while low", f"the same at {hot:g} C"], rows)
    else:
        load = need(data, "load", path)
        load_cell, load_pin = need(load, "cell", f"{path} load"), need(load, "pin", f"{path} load")
        lines += [f"{driver} will drive DT inputs in a block. Each DT input draws a forward junction current while "
                  f"it is low, and {driver} must sink the current of all of them while it is low itself. "
                  f"``python -m zuni.fanout {cell} {pin} {driver} --load "
                  f"{load_cell}:{load_pin}`` runs the DT load bench on {netlist} and "
                  f"{need(load, 'netlist', f'{path} load')} with each corner's process at {hot:g} C, where the "
                  f"current is largest, and writes {path}. Its max_fanout is the number of {load_cell} inputs "
                  f"({load_pin}) that one {driver} output can drive while holding its low level within {limit:g}% "
                  f"of VDD {scope}", ""]
        rows = [[name, str(fanout[name]["max_fanout"]), si(fanout[name]["hot"], "A")] for name in names]
        lines += table(["corner", "max_fanout", f"current of one {load_cell} {load_pin} at {hot:g} C"], rows)
    capped = [name for name in names if fanout[name]["at_cap"]]
    if capped:
        cap = need(data, "cap", path)
        lines += ["", f"At {' and '.join(capped)} the bench still held the limit at its cap of {cap} loads, so "
                      "max_fanout is the cap and the output may be able to drive more."]
    if own:
        lines += leakage_share(pin, corners, results, fanout)
    return lines + fanout_load_lines(data, path, names, fanout, hot)


def fanout_load_lines(data, path, names, fanout, hot):
    """Each input's own junction current at the bench's temperature and the fanout_load that the Liberty gives."""
    reference = need(data, "reference", path)
    unit = f"{need(reference, 'cell', f'{path} reference')} {need(reference, 'pin', f'{path} reference')}"
    inputs = sorted(fanout[names[0]]["pins"])
    for name in names[1:]:
        if sorted(fanout[name]["pins"]) != inputs:
            raise DatasheetError(f"{path}: the corners give the inputs {inputs} and {sorted(fanout[name]['pins'])}")
    lines = ["", f"Each input's own junction current at {hot:g} C, in the state of the other inputs where it is "
                 f"largest, over that of {unit}, rounded up, is its fanout_load in the Liberty. An input that "
                 f"draws under {need(reference, 'none_fraction', f'{path} reference'):.0%} of it counts as drawing "
                 "none and has a fanout_load of 1.", ""]
    rows = []
    for pin in inputs:
        for name in names:
            figures = fanout[name]["pins"][pin]
            held = ", ".join(f"{other} {'high' if level > 0 else 'low'}"
                             for other, level in sorted(figures["levels"].items())) or "none"
            rows.append([pin, name, held, si(figures["current"], "A") if figures["current"] > 0 else "none",
                         f"{figures['ratio']:.3g}", str(figures["fanout_load"])])
    return lines + table(["input", "corner", "other inputs", f"current at {hot:g} C", f"over {unit}",
                          "fanout_load"], rows)


def leakage_share(pin, corners, results, fanout):
    shares = []
    for corner in corners:
        name = corner.name
        low = [watts for when, watts in leakage(results[name]).items() if f"!{pin}" in when.split("&")]
        if low:
            shares.append(f"{fanout[name]['current'] * corner.vdd / worst(low):.0%} at {name}")
    if not shares:
        return []
    return ["", f"This current is also in the cell's own leakage. With {pin} low it makes up {' and '.join(shares)}."]


def range_text(record, pin):
    slews, loads = record["slews"][pin], record["loads"][pin]
    return (f"slews {si(slews[0], 's')} to {si(slews[-1], 's')}, "
            f"loads {si(loads[0], 'F', 'f')} to {si(loads[-1], 'F', 'f')}")


# plot

def middle_row(result, name):
    """The worst of the arcs' delays at the middle of the slew index, against the loads."""
    rows, loads = [], None
    for arc in need(result, "arcs", result["path"]):
        pin = need(arc, "related", result["path"])
        slews = need(need(result, "slews", result["path"]), pin, result["path"])
        found = need(need(result, "loads", result["path"]), pin, result["path"])
        slew = middle(slews, f"{result['path']} slews {pin}")
        if loads is not None and found != loads:
            raise DatasheetError(f"{result['path']}: the arcs have different load indexes")
        loads = found
        row = need(arc, name, result["path"])[len(slews) // 2]
        if len(row) != len(loads):
            raise DatasheetError(f"{result['path']}: {name} has {len(row)} loads, not {len(loads)}")
        rows.append([number(value, f"{result['path']} {name}") for value in row])
    return loads, [worst(list(column)) for column in zip(*rows)], slew


def arc_rows(result, name):
    """Each arc's delays at the middle of its input's slew index, against that input's loads."""
    found = []
    for arc in arcs_of(result):
        pin = need(arc, "related", result["path"])
        slews = need(need(result, "slews", result["path"]), pin, result["path"])
        loads = need(need(result, "loads", result["path"]), pin, result["path"])
        row = need(arc, name, result["path"])[len(slews) // 2]
        if len(row) != len(loads):
            raise DatasheetError(f"{result['path']}: {name} from {pin} has {len(row)} loads, not {len(loads)}")
        found.append((pin, arc_label(arc).removeprefix("from "), loads,
                      [number(value, f"{result['path']} {name}") for value in row],
                      middle(slews, f"{result['path']} slews {pin}")))
    return found


def plot(path, cell, kit, corners, results, kits):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
    from matplotlib.ticker import FuncFormatter, NullFormatter

    short = kit.removeprefix("sky130_fd_sc_hd__")
    figure = Figure(figsize=(7.0, 3.0), dpi=100, layout="constrained")
    FigureCanvasAgg(figure)
    panels = figure.subplots(1, len(corners), sharey=True, squeeze=False)[0]
    for panel, corner in zip(panels, corners):
        shown = [(cell, results[corner.name], "-")]
        if kits[corner.name]["finished"]:
            shown.append((short, kits[corner.name], "--"))
        for label, result, style in shown:
            for name, marker, colour in (("cell_rise", "o", "tab:red"), ("cell_fall", "s", "tab:blue")):
                edge = name.removeprefix("cell_")
                if len(results[corner.name]["inputs"]) > 1:
                    shapes = dict(zip(results[corner.name]["inputs"], "o^sv<>"))
                    for pin, arc, loads, delays, slew in arc_rows(result, name):
                        panel.plot([load * 1e15 for load in loads], [delay * 1e6 for delay in delays], style,
                                   marker=shapes.get(pin, "x"), markersize=3, color=colour,
                                   label=f"{label} {arc} {edge}, slew {si(slew, 's')}")
                    continue
                loads, delays, slew = middle_row(result, name)
                panel.plot([load * 1e15 for load in loads], [delay * 1e6 for delay in delays], style,
                           marker=marker, markersize=3, color=colour, label=f"{label} {edge}, slew {si(slew, 's')}")
        if not kits[corner.name]["finished"]:
            remark = "has no figures" if kits[corner.name].get("failed") else "has not finished"
            panel.text(0.97, 0.03, f"{short} {remark}", fontsize=7, transform=panel.transAxes,
                       ha="right", va="bottom")
        panel.set_xscale("log")
        panel.set_yscale("log")
        for axis in (panel.xaxis, panel.yaxis):
            axis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
            axis.set_minor_formatter(NullFormatter())
        panel.set_title(corner.name, fontsize=8)
        panel.set_xlabel("load (fF)", fontsize=8)
        panel.tick_params(labelsize=7)
        panel.grid(True, which="both", linewidth=0.3)
        panel.legend(fontsize=6 if len(results[corner.name]["inputs"]) < 2 else 5, loc="best")
    panels[0].set_ylabel("delay (us)", fontsize=8)
    figure.savefig(path, format="png", metadata={"Software": GENERATOR, "Title": f"{cell} delay against load"})


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zuni.datasheet")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--kit", required=True,
                        help="the kit counterpart of every cell given, characterised on each cell's grid (--kit-grid)")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "zuni.limits.toml")
    parser.add_argument("--kit-lef", type=Path, default=kit_lef())
    parser.add_argument("--out", type=Path, default=ROOT / "cells", help="each page goes to OUT/CELL/CELL.rst")
    args = parser.parse_args(argv)

    try:
        corners = read_corners(args.limits)
        for cell in args.cells:
            results, kits = collect(args.build, cell, args.kit, corners)
            fanout_path = args.build / "fanout" / f"{cell}.json"
            fanout_data = read_json(fanout_path)
            fanout = {corner.name: fanout_figures(fanout_data, corner, fanout_path) for corner in corners}
            fanout |= {"path": fanout_path, "data": fanout_data}
            lef = args.build / "lef" / f"{cell}.lef"
            own = lef_macro(lef, cell)
            areas = {cell: own, args.kit: lef_macro(args.kit_lef, args.kit)}
            source = ROOT / "cells" / cell / f"{cell}.py"
            sources = [f"{args.build / 'char'}/{{{','.join(corner.name for corner in corners)}}}/"
                       f"{{{cell},{kit_label(args.kit, cell)}}}.json",
                       str(fanout_path), str(lef), pdk_path(args.kit_lef), str(source.relative_to(ROOT))]
            pins = list(need(results[corners[0].name], "inputs", results[corners[0].name]["path"]))
            chains = read_chains(args.build, cell, args.kit, corners, pins)
            through = f"_through_{{{','.join(pins)}}}" if len(pins) > 1 else ""
            sources.append(f"{args.build / 'chain'}/{{{','.join(corner.name for corner in corners)}}}/"
                           f"{{{cell},{args.kit}}}{through}.json")
            study = built_history(args.build, cell)
            if study:
                sources.append(study["path"])
            text = page(cell, args.kit, corners, results, kits, fanout, areas, own["pins"], source, sources, chains,
                        study)

            folder = args.out / cell
            folder.mkdir(parents=True, exist_ok=True)
            plot(folder / f"{cell}_delay.png", cell, args.kit, corners, results, kits)
            (folder / f"{cell}.rst").write_text(text)
            print(f"wrote {folder / cell}.rst and {folder / cell}_delay.png")
    except (DatasheetError, CharacterisationError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
