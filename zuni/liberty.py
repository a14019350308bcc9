"""Liberty writer: one library for each corner, from the characteriser's results."""

import argparse
import json
import re
import sys
from pathlib import Path

from zuni.fanout import REFERENCE, fanout_load
from zuni.characterise import ROOT, CharacterisationError, read_corners
from zuni.logic import Function, LogicError, condition, states
from zuni.spice import SpiceError

LIBRARY = "zuni_wells"

# units, and the factors from SI to them
TIME = ("1ns", 1e9)
CAPACITANCE = ("ff", 1e15)
LEAKAGE = ("1pW", 1e12)
ENERGY = 1e15   # internal power is in voltage_unit times capacitive_load_unit, so fJ

TABLES = (("cell_rise", TIME[1]), ("rise_transition", TIME[1]),
          ("cell_fall", TIME[1]), ("fall_transition", TIME[1]))
POWER_TABLES = ("rise_power", "fall_power")


class LibertyError(Exception):
    pass


def number(value):
    return f"{value:.6g}"


def row(values, scale):
    return ", ".join(number(value * scale) for value in values)


def table(name, template, slews, loads, values, scale, indent):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{",
             f'{pad}  index_1 ("{row(slews, TIME[1])}") ;',
             f'{pad}  index_2 ("{row(loads, CAPACITANCE[1])}") ;',
             f"{pad}  values ( \\"]
    body = [f'{pad}    "{row(line, scale)}"' for line in values]
    lines.append(", \\\n".join(body) + " ) ;")
    lines.append(f"{pad}}}")
    return lines


def lef_area(path):
    try:
        match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", Path(path).read_text(), re.M)
    except OSError as error:
        raise LibertyError(f"{path}: {error}") from None
    if not match:
        raise LibertyError(f"{path} has no SIZE")
    return round(float(match[1]) * float(match[2]), 6)


def dt_input(build, cell, inputs):
    report = build / "cells" / cell / f"{cell}.islands.json"
    try:
        islands = json.loads(report.read_text())["islands"]
        return any(island["net"] in inputs for island in islands)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise LibertyError(f"{report}: {error}") from None


def max_fanout(build, cell, result, corner, listed=False):
    """The DT load bench's count for one output, as {output: count}.

    A cell with an island on an input must have a result, and so must a listed cell. Any other cell takes
    its result where one exists, and gets an empty mapping otherwise.
    """
    path = build / "fanout" / f"{cell}.json"
    if dt_input(build, cell, result.get("inputs", {})):
        reason = f"{cell} has a DT input"
    elif listed:
        reason = f"{cell} is on the fan-out list"
    elif not path.exists():
        return {}
    else:
        reason = f"{cell} has a fan-out result"
    try:
        data = json.loads(path.read_text())
        named, output, count = data["cell"], data["output"], data["corners"][corner]["max_fanout"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise LibertyError(f"{reason}, and {path} gives no max_fanout for {corner} ({error})") from None
    if named != cell or output not in result.get("functions", {}):
        raise LibertyError(f"{path} is the fan-out of {named}/{output}, not of an output of {cell}")
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise LibertyError(f"{path}: max_fanout at {corner} is {count!r}, no whole count")
    return {output: count}


def fanout_loads(build, cell, result, corner):
    """Each input's fanout_load at one corner, from its current at 85 C in the fan-out result, as {input: count}."""
    inputs = sorted(result.get("inputs", {}))
    if not inputs:
        return {}
    path = build / "fanout" / f"{cell}.json"
    try:
        data = json.loads(path.read_text())
        named, counted = data["cell"], (data["reference"]["cell"], data["reference"]["pin"])
        figures = data["corners"][corner]
        reference, pins = figures["reference_a"], figures["pins"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise LibertyError(f"{cell} has inputs, and {path} gives no input currents for {corner} ({error!r})") from None
    if named != cell:
        raise LibertyError(f"{path} holds the input currents of {named}, not of {cell}")
    if counted != REFERENCE:
        raise LibertyError(f"{path} counts fanout_load in {' '.join(counted)} loads, not in "
                           f"{' '.join(REFERENCE)} loads")
    loads = {}
    for pin in inputs:
        try:
            loads[pin] = fanout_load(pins[pin]["current_a"], reference)[2]
        except (KeyError, TypeError) as error:
            raise LibertyError(f"{path} gives no current of {cell}/{pin} at {corner} ({error!r})") from None
        except SpiceError as error:
            raise LibertyError(f"{path}: {cell}/{pin} at {corner}: {error}") from None
    return loads


def check(result, cell, corner):
    if result.get("cell") != cell or result.get("corner", {}).get("name") != corner:
        raise LibertyError(f"the results for {cell} at {corner} name {result.get('cell')} at "
                           f"{result.get('corner', {}).get('name')}")
    if not result.get("finished", False):
        raise LibertyError(f"{cell} has not finished a transition at {corner}, so it has no Liberty")
    if result.get("leakage") is None:
        raise LibertyError(f"the results for {cell} at {corner} hold no leakage")
    inputs = sorted(result.get("inputs", {}))
    check_leakage(result["leakage"], inputs, f"{cell} at {corner}")
    for output, text in result.get("functions", {}).items():
        related = {arc["related"] for arc in result["arcs"] if arc["output"] == output}
        try:
            needed = set(Function(text).inputs)
        except LogicError as error:
            raise LibertyError(f"{cell} at {corner}: {output}: {error}") from None
        if related != needed:
            raise LibertyError(f"{cell} at {corner}: {output} = {text} has arcs from "
                               f"{' '.join(sorted(related)) or 'no pin'}, not from {' '.join(sorted(needed))}")
    for arc in result["arcs"]:
        if arc["related"] not in inputs or arc["related"] not in result["slews"] or arc["related"] not in result["loads"]:
            raise LibertyError(f"{cell} at {corner}: the arc from {arc['related']} has no input pin or no index")
        for name, _ in TABLES:
            values = arc.get(name)
            slews, loads = result["slews"][arc["related"]], result["loads"][arc["related"]]
            if not values or len(values) != len(slews) or any(len(line) != len(loads) for line in values):
                raise LibertyError(f"{cell} at {corner}: table {name} of {arc['related']} is not "
                                   f"{len(slews)} by {len(loads)}")


def check_leakage(leakage, inputs, where):
    """Every input state must fall under the when of exactly one leakage state."""
    try:
        whens = [(state["when"], Function(state["when"])) for state in leakage]
    except (KeyError, TypeError, LogicError) as error:
        raise LibertyError(f"{where}: a leakage state has no readable when ({error})") from None
    for values in states(inputs):
        try:
            matched = [text for text, function in whens if function(values)]
        except LogicError as error:
            raise LibertyError(f"{where}: a leakage when names a pin that is no input ({error})") from None
        if len(matched) != 1:
            raise LibertyError(f"{where}: input state {condition(values)} falls under {len(matched)} leakage "
                               f"states ({', '.join(matched) or 'none'}), not one")


def cell_lines(result, area, fanout, loads=None):
    cell = result["cell"]
    lines = [f"  cell ({cell}) {{", f"    area : {area:g} ;"]
    leakage = result["leakage"]
    mean = sum(state["watts"] for state in leakage) / len(leakage)
    lines.append(f"    cell_leakage_power : {number(mean * LEAKAGE[1])} ;")
    for state in leakage:
        lines += ["    leakage_power () {", f'      when : "{state["when"]}" ;',
                  f"      value : {number(state['watts'] * LEAKAGE[1])} ;", "      related_pg_pin : VPWR ;", "    }"]
    lines += ["    pg_pin (VPWR) {", "      pg_type : primary_power ;", "      voltage_name : VPWR ;", "    }",
              "    pg_pin (VGND) {", "      pg_type : primary_ground ;", "      voltage_name : VGND ;", "    }"]

    for pin, capacitance in sorted(result["inputs"].items()):
        lines += [f"    pin ({pin}) {{", "      direction : input ;",
                  f"      capacitance : {number((capacitance['rise'] + capacitance['fall']) / 2 * CAPACITANCE[1])} ;",
                  f"      rise_capacitance : {number(capacitance['rise'] * CAPACITANCE[1])} ;",
                  f"      fall_capacitance : {number(capacitance['fall'] * CAPACITANCE[1])} ;"]
        if loads is not None:
            if pin not in loads:
                raise LibertyError(f"{cell}/{pin} has no fanout_load")
            lines.append(f"      fanout_load : {loads[pin]} ;")
        lines += ["      related_power_pin : VPWR ;", "      related_ground_pin : VGND ;", "    }"]

    for output, function in sorted(result["functions"].items()):
        arcs = [arc for arc in result["arcs"] if arc["output"] == output]
        lines += [f"    pin ({output}) {{", "      direction : output ;", f'      function : "{function}" ;',
                  "      related_power_pin : VPWR ;", "      related_ground_pin : VGND ;"]
        if arcs:
            largest = max(max(result["loads"][arc["related"]]) for arc in arcs)
            lines.append(f"      max_capacitance : {number(largest * CAPACITANCE[1])} ;")
        if output in fanout:
            lines.append(f"      max_fanout : {fanout[output]} ;")
        for arc in arcs:
            slews, loads = result["slews"][arc["related"]], result["loads"][arc["related"]]
            lines += ["      timing () {", f'        related_pin : "{arc["related"]}" ;',
                      f"        timing_sense : {arc['sense']} ;", "        timing_type : combinational ;"]
            if arc.get("when"):
                lines += [f'        when : "{arc["when"]}" ;', f'        sdf_cond : "{arc["when"]}" ;']
            for name, scale in TABLES:
                lines += table(name, "zuni_delay", slews, loads, arc[name], scale, 8)
            lines.append("      }")
        for arc in arcs:
            slews, loads = result["slews"][arc["related"]], result["loads"][arc["related"]]
            lines += ["      internal_power () {", f'        related_pin : "{arc["related"]}" ;',
                      "        related_pg_pin : VPWR ;"]
            if arc.get("when"):
                lines.append(f'        when : "{arc["when"]}" ;')
            for name in POWER_TABLES:
                lines += table(name, "zuni_power", slews, loads, arc[name], ENERGY, 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def library(corner, results, areas, fanouts, source, loads=None):
    name = f"{LIBRARY}__{corner.name}"
    placeholder = ", ".join(str(k + 1) for k in range(5))
    lines = [f"/* generated by zuni.liberty from {source} */",
             f"library ({name}) {{",
             "  delay_model : table_lookup ;",
             f'  time_unit : "{TIME[0]}" ;',
             '  voltage_unit : "1V" ;',
             '  current_unit : "1uA" ;',
             '  pulling_resistance_unit : "1kohm" ;',
             f'  leakage_power_unit : "{LEAKAGE[0]}" ;',
             f"  capacitive_load_unit (1, {CAPACITANCE[0]}) ;",
             "  nom_process : 1 ;",
             f"  nom_temperature : {corner.temp:g} ;",
             f"  nom_voltage : {corner.vdd:g} ;",
             f"  operating_conditions ({corner.name}) {{",
             "    process : 1 ;", f"    temperature : {corner.temp:g} ;", f"    voltage : {corner.vdd:g} ;", "  }",
             f"  default_operating_conditions : {corner.name} ;",
             f"  voltage_map (VPWR, {corner.vdd:g}) ;",
             "  voltage_map (VGND, 0) ;"]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : 50 ;", f"  output_threshold_pct_{edge} : 50 ;",
                  f"  slew_lower_threshold_pct_{edge} : 20 ;", f"  slew_upper_threshold_pct_{edge} : 80 ;"]
    lines += ["  slew_derate_from_library : 1 ;",
              "  default_fanout_load : 1 ;",
              "  default_input_pin_cap : 0 ;",
              "  default_output_pin_cap : 0 ;",
              "  default_inout_pin_cap : 0 ;",
              "  default_cell_leakage_power : 0 ;",
              "  default_leakage_power_density : 0 ;",
              "  lu_table_template (zuni_delay) {",
              "    variable_1 : input_net_transition ;", "    variable_2 : total_output_net_capacitance ;",
              f'    index_1 ("{placeholder}") ;', f'    index_2 ("{placeholder}") ;', "  }",
              "  power_lut_template (zuni_power) {",
              "    variable_1 : input_transition_time ;", "    variable_2 : total_output_net_capacitance ;",
              f'    index_1 ("{placeholder}") ;', f'    index_2 ("{placeholder}") ;', "  }"]
    for cell in sorted(results):
        check(results[cell], cell, corner.name)
        lines += cell_lines(results[cell], areas[cell], fanouts.get(cell, {}),
                            None if loads is None else loads.get(cell, {}))
    lines.append("}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zuni.liberty")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "zuni.limits.toml")
    parser.add_argument("--fanout", action="append", default=[], metavar="CELL",
                        help="a cell that must have a fan-out result, as a cell with a DT input must")
    args = parser.parse_args(argv)
    try:
        strays = sorted(set(args.fanout) - set(args.cells))
        if strays:
            raise LibertyError(f"--fanout names {' '.join(strays)}, which is not among the cells")
        corners = read_corners(args.limits)
        areas = {cell: lef_area(args.build / "lef" / f"{cell}.lef") for cell in args.cells}
        out = args.build / "lib"
        out.mkdir(parents=True, exist_ok=True)
        for corner in corners:
            results = {}
            for cell in args.cells:
                path = args.build / "char" / corner.name / f"{cell}.json"
                try:
                    results[cell] = json.loads(path.read_text())
                except (OSError, ValueError) as error:
                    raise LibertyError(f"{path}: {error}") from None
            fanouts = {cell: max_fanout(args.build, cell, results[cell], corner.name, cell in args.fanout)
                       for cell in args.cells}
            for cell, found in fanouts.items():
                if not found:
                    print(f"{cell} has no DT input and no fan-out result, so its outputs have no max_fanout "
                          f"at {corner.name}")
            loads = {cell: fanout_loads(args.build, cell, results[cell], corner.name) for cell in args.cells}
            text = library(corner, results, areas, fanouts, f"the characteriser's results at {corner.name}", loads)
            path = out / f"{LIBRARY}__{corner.name}.lib"
            path.write_text(text)
            print(f"wrote {path}")
    except (LibertyError, CharacterisationError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
