"""FO4 chain of a cell: delays and energy per cycle of a stage that drives four copies of itself."""

import argparse
import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from zuni.characterise import (DC_ITERATIONS, DELAY_POINT, KIT_TRANSIENT_OP, ROOT, SETTLED, SLEW_HIGH, SLEW_LOW,
                               CharacterisationError, Run, cell_functions, chosen_corners, make_cell, parse_function)
from zuni.logic import condition, side_states
from zuni.spice import GMIN, SpiceError, model_library

FANOUT = 4
STAGES = 5
MEASURED = 3
CYCLES = 2

# The first half period grows fourfold until every stage settles, then the half period is set to SPANS of
# the measured stage's slower delay plus slew, rounded up to 1, 2 or 5 in its decade, and doubled while any
# stage has not settled.
FIRST_HALF_S = 100e-9
GROWTH = 4
TRIES = 14
SPANS = 10
SETTLE_TRIES = 3

# Input ramp of the first stage, as a share of the half period, and the largest time step, from the faster
# edge's span. The chain's own edges are smooth, so 50 steps a span hold the delays of buf_scdtp_2 at TT
# within 0.1% of 200 steps.
RAMP_SHARE = 0.01
STEPS_PER_HALF = 200
STEPS_PER_SPAN = 50


class ChainError(Exception):
    pass


class Unfinished(ChainError):
    """A chain stage that has not settled at its rail before the next input edge."""


def round_up(value):
    """The next of 1, 2 and 5 times a power of ten at or above value."""
    if not value > 0 or not math.isfinite(value):
        raise ChainError(f"cannot round {value!r} up to a period")
    decade = 10 ** math.floor(math.log10(value))
    for step in (1, 2, 5):
        if step * decade >= value * (1 - 1e-9):
            return step * decade
    return 10 * decade


def chain_input(cell, pin=None):
    """The input that the chain runs through, its sense, and a state of the other inputs that lets it switch.
    Without a pin it is the first input that switches the output."""
    output = cell.output
    for name in [pin] if pin else cell.inputs:
        if name not in cell.inputs:
            raise ChainError(f"{cell.name} has no input {name}")
        groups = side_states(cell.functions[output], cell.inputs, name)
        if groups:
            sense, allowed = next(iter(groups.items()))
            return name, sense, allowed[0]
    if pin:
        raise ChainError(f"{cell.name}: {pin} never switches {output}")
    raise ChainError(f"{cell.name}: no input switches {output}")


def chain_inputs(cell):
    """The inputs that get a chain of their own: the first one that switches the output of a one-input cell,
    and every input of a cell with more."""
    if len(cell.inputs) < 2:
        return [chain_input(cell)[0]]
    return [chain_input(cell, pin)[0] for pin in cell.inputs]


def record_name(cell, pin, inputs):
    """The file name of a chain record, without its folder. A cell with more than one input has a chain, and a
    record, through each of them."""
    return f"{cell}.json" if len(inputs) < 2 else f"{cell}_through_{pin}.json"


def instance(cell, name, pin, side, input_node, output_node, supply):
    nodes = []
    for port in cell.ports:
        if port in cell.power:
            nodes.append(supply)
        elif port in cell.ground:
            nodes.append("0")
        elif port == pin:
            nodes.append(input_node)
        elif port in side:
            nodes.append(f"side_{port}")
        elif port == cell.output:
            nodes.append(output_node)
        else:
            nodes.append(f"{name}_{port}")
    return f"{name} {' '.join(nodes)} {cell.name}"


def deck(cell, corner, gmin=GMIN, pin=None):
    pin, _, side = chain_input(cell, pin)
    through = f" through {pin}" if len(cell.inputs) > 1 else ""
    lines = [f"* zuni FO4 chain of {cell.name}{through} at {corner.name}",
             f'.lib "{model_library()}" {corner.process}',
             f'.include "{cell.netlist.resolve()}"',
             f".option gmin={gmin:g} itl1={DC_ITERATIONS}",
             f".temp {corner.temp:g}",
             f"vdd vdd 0 {corner.vdd:g}",
             f"vdut vdut 0 {corner.vdd:g}",
             "vin n0 0 dc 0 pwl(0 0 1 0)"]
    lines += [f"vside_{port} side_{port} 0 dc {corner.vdd if value else 0:g}" for port, value in side.items()]
    for stage in range(1, STAGES + 1):
        supply = "vdut" if stage == MEASURED else "vdd"
        lines.append(instance(cell, f"x{stage}", pin, side, f"n{stage - 1}", f"n{stage}", supply))
        copies = FANOUT - 1 if stage < STAGES else FANOUT
        for copy in range(1, copies + 1):
            lines.append(instance(cell, f"x{stage}_{copy}", pin, side, f"n{stage}", f"x{stage}_{copy}_out", "vdd"))
    return "\n".join(lines + [".end"]) + "\n"


def levels(cell, corner, pin=None):
    """The rail of each chain node while the chain's input is low, n0 first."""
    pin, _, side = chain_input(cell, pin)
    function = cell.functions[cell.output]
    found = [0]
    for _ in range(STAGES):
        found.append(int(function({**side, pin: found[-1]})))
    return [corner.vdd * value for value in found]


def timeline(half, cycles):
    """Times of the input's edges (rising first), and the start and end of the last cycle."""
    edges = [half / 4 + k * half for k in range(2 * cycles)]
    start = edges[-2]
    return edges, start, start + 2 * half


def run(spice, cell, corner, half, span=None, cycles=CYCLES, pin=None):
    """One run of some periods: figures of the last cycle, or Unfinished if a stage had not settled."""
    vdd = corner.vdd
    edges, start, stop = timeline(half, cycles)
    ramp = RAMP_SHARE * half
    points = ["0 0"]
    level = 0.0
    for edge in edges:
        points += [f"{edge:.6g} {level:g}", f"{edge + ramp:.6g} {vdd - level:g}"]
        level = vdd - level
    step = min(half / STEPS_PER_HALF, span / STEPS_PER_SPAN if span else half)

    rails = levels(cell, corner, pin)
    quiet = {"high": edges[-1], "low": stop}
    probes = []
    for name, when in quiet.items():
        for stage in range(1, STAGES + 1):
            probes.append((f"zl_{name}_{stage}", stage, when))
    spice.command("\n".join([
        "alter @vin[dc] = 0",
        f"alter @vin[pwl] = [ {' '.join(points)} ]",
        f"tran {step:.6g} {stop + ramp:.6g} 0 {step:.6g}"]))
    found = spice.values("\n".join(f"meas tran {name} find v(n{stage}) at={when:.6g}" for name, stage, when in probes)
                         + "\nprint " + " ".join(name for name, _, _ in probes), [name for name, _, _ in probes])
    wrong = []
    for name, stage, _ in probes:
        expected = rails[stage] if name.startswith("zl_low") else vdd - rails[stage]
        if abs(found[name] - expected) > SETTLED * vdd:
            wrong.append(f"n{stage} at {found[name]:.4g} V with the input {name.split('_')[1]}")
    if wrong:
        raise Unfinished(f"{cell.name} at {corner.name}, half period {half:.3g} s: " + ", ".join(wrong)
                         + f" (see {spice.folder})")

    half_v = DELAY_POINT * vdd
    low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
    output_rises_on_input_rise = rails[MEASURED] == 0.0
    measures = {}
    for input_edge in ("rise", "fall"):
        output_rises = output_rises_on_input_rise == (input_edge == "rise")
        output_edge = "rise" if output_rises else "fall"
        measures[f"zd_{output_edge}"] = (f"trig v(n{MEASURED - 1}) val={half_v:g} td={start:.6g} {input_edge}=1 "
                                         f"targ v(n{MEASURED}) val={half_v:g} td={start:.6g} {output_edge}=1")
        source, target = (low, high) if output_rises else (high, low)
        measures[f"zs_{output_edge}"] = (f"trig v(n{MEASURED}) val={source:g} td={start:.6g} {output_edge}=1 "
                                         f"targ v(n{MEASURED}) val={target:g} td={start:.6g} {output_edge}=1")
        source, target = (low, high) if input_edge == "rise" else (high, low)
        measures[f"zi_{output_edge}"] = (f"trig v(n{MEASURED - 1}) val={source:g} td={start:.6g} {input_edge}=1 "
                                         f"targ v(n{MEASURED - 1}) val={target:g} td={start:.6g} {input_edge}=1")
    measures["zq"] = f"integ i(vdut) from={start:.6g} to={stop:.6g}"
    values = spice.values("\n".join(f"meas tran {name} {text}" for name, text in measures.items())
                          + "\nprint " + " ".join(measures), list(measures))
    figures = {"half_period_s": half, "period_s": 2 * half, "time_step_s": step}
    for edge in ("rise", "fall"):
        figures[f"{edge}_delay_s"] = values[f"zd_{edge}"]
        figures[f"{edge}_slew_s"] = values[f"zs_{edge}"]
        figures[f"input_slew_for_{edge}_s"] = values[f"zi_{edge}"]
    figures["energy_j"] = -vdd * values["zq"]
    for key, value in figures.items():
        if not value > 0:
            raise ChainError(f"{cell.name} at {corner.name}: {key} is {value:.4g} (see {spice.folder})")
    return figures


def measure(cell, corner, folder, pin=None):
    """The chain through one input (the first that switches the output unless named) at its stated period, from
    a first search of growing half periods."""
    started = time.monotonic()
    pin, sense, side = chain_input(cell, pin)
    record = {"cell": cell.name, "corner": corner.name, "netlist": str(cell.netlist), "pin": pin,
              "output": cell.output, "sense": sense, "side": condition(side) if side else "", "fanout": FANOUT,
              "stages": STAGES, "measured_stage": MEASURED, "cycles": CYCLES}
    # Newton's method does not find the DC point of a chain of SC cells at SS -40 C, and gmin and source stepping
    # fail as well. The chain measures its last cycle, so its start may come from the transient op, as a kit
    # cell's DC points may in the characteriser, and each run that used it is recorded. The transient op's own
    # points need the deck's 1000 Newton iterations: with ngspice's default 100 it ran for over 10 minutes on the
    # chain of nor2_ncbdtp_1 through B at SS -40 C, against 17 s with them.
    with Run(folder, deck(cell, corner, pin=pin), KIT_TRANSIENT_OP) as spice:
        half = FIRST_HALF_S
        for attempt in range(TRIES):
            try:
                first = run(spice, cell, corner, half, cycles=1, pin=pin)
                break
            except Unfinished as error:
                if attempt == TRIES - 1:
                    record.update({"finished": False, "half_period_s": half, "reason": str(error),
                                   "seconds": time.monotonic() - started, "transient_op": spice.transient_op})
                    return record
                half *= GROWTH
        spans = [first["rise_delay_s"] + first["rise_slew_s"], first["fall_delay_s"] + first["fall_slew_s"]]
        half = round_up(SPANS * max(spans))
        for attempt in range(SETTLE_TRIES):
            try:
                figures = run(spice, cell, corner, half, min(spans), pin=pin)
                break
            except Unfinished:
                if attempt == SETTLE_TRIES - 1:
                    raise
                half *= 2
        record.update({"finished": True, **figures, "first_half_period_s": first["half_period_s"],
                       "transient_op": spice.transient_op, "seconds": time.monotonic() - started})
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zuni.chain")
    parser.add_argument("cells", nargs="*", help="cells of the library, on the project's extracted netlist")
    parser.add_argument("--kit", nargs=2, action="append", default=[], metavar=("CELL", "OUTPUT=FUNCTION"),
                        help="a kit cell, on its netlist from signoff extract")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "zuni.limits.toml")
    parser.add_argument("--corner", action="append", help="only these corners")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)

    try:
        corners = chosen_corners(args.limits, args.corner)
        cells = [(make_cell(name, args.build / "zuni_extracted" / f"{name}.spice",
                            cell_functions(ROOT / "cells" / name / f"{name}.py")), False) for name in args.cells]
        for name, function in args.kit:
            output, text = parse_function(function)
            cells.append((make_cell(name, args.build / "extracted" / f"{name}.spice", {output: text}), True))
        if not cells:
            raise ChainError("no cell given")
        runs = [(cell, kit, pin) for cell, kit in cells for pin in chain_inputs(cell)]
    except (ChainError, CharacterisationError, argparse.ArgumentTypeError) as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1

    out = args.build / "chain"
    paths = {(cell.name, pin, corner.name): out / corner.name / record_name(cell.name, pin, cell.inputs)
             for cell, _, pin in runs for corner in corners}
    for path in paths.values():
        path.unlink(missing_ok=True)
    jobs = [(cell, pin, corner, kit) for cell, kit, pin in runs for corner in corners]
    failed = False
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, len(jobs)))) as pool:
        futures = []
        for cell, pin, corner, kit in jobs:
            path = paths[cell.name, pin, corner.name]
            futures.append((cell, pin, corner, kit, path,
                            pool.submit(measure, cell, corner, path.with_suffix(""), pin)))
        for cell, pin, corner, kit, path, future in futures:
            try:
                record = future.result()
            except (ChainError, CharacterisationError, SpiceError) as error:
                print(f"chain: {error}", file=sys.stderr)
                failed = True
                continue
            path.write_text(json.dumps(record, indent=1) + "\n")
            name = cell.name if len(cell.inputs) < 2 else f"{cell.name} through {pin}"
            if record["finished"]:
                print(f"{name} at {corner.name}: rise {record['rise_delay_s']:.4g} s, fall "
                      f"{record['fall_delay_s']:.4g} s, {record['energy_j']:.4g} J a cycle of "
                      f"{record['period_s']:.3g} s ({record['seconds']:.0f} s)")
            else:
                print(f"{name} at {corner.name} has not finished within its last window: {record['reason']}")
            # only a kit cell may be recorded unfinished
            if not record["finished"] and not kit:
                failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
