#!/usr/bin/env python3
"""Delays of inv_scdtp_1 with its capacitor cut off the well, against the committed Liberty."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from zuni import characterise, history  # noqa: E402
from zuni.spice import Session, SpiceError  # noqa: E402

CELL = "inv_scdtp_1"
CAPACITOR = "sky130_fd_pr__nfet_01v8"
LIMIT = 0.05
ARCS = (history.Arc("A", "Y", False, True), history.Arc("A", "Y", True, False))


def cut_link(text, well="w", cut="w_cut"):
    """The capacitor's source and drain moved off the well onto a net of their own, as the fault's layout has them."""
    out, moved = [], 0
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 6 and words[0][:1].upper() == "X" and words[5] == CAPACITOR:
            if words[1].lower() != well or words[3].lower() != well:
                raise ValueError(f"capacitor {words[0]} is not on the well {well}: {line}")
            words[1] = words[3] = cut
            line = " ".join(words)
            moved += 1
        out.append(line)
    if not moved:
        raise ValueError(f"no {CAPACITOR} with its source and drain on {well}")
    return "\n".join(out) + "\n"


def measure(netlist, corner, arc, point, folder):
    cell = characterise.make_cell(CELL, netlist, {"Y": "!A"})
    with Session(folder, characterise.deck(cell, corner, arc.input)) as spice:
        span = point.delay + point.transition
        found = characterise.settled_edge(spice, cell, corner, arc.output, arc.input_rises, arc.output_rises,
                                          point.slew, point.load, span)
    return found["delay"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/sc_link_cut.py")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "zuni_extracted" / f"{CELL}.spice")
    parser.add_argument("--liberty", default=str(ROOT / "lib" / "zuni_wells__{corner}.lib"))
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sc_link_cut")
    args = parser.parse_args(argv)

    try:
        args.out.mkdir(parents=True, exist_ok=True)
        cut = args.out / f"{CELL}.spice"
        cut.write_text(cut_link(args.netlist.read_text()))
        corners = characterise.read_corners(ROOT / "signoff" / "zuni.limits.toml")
        jobs = {}
        with ThreadPoolExecutor(4) as pool:
            for corner in corners:
                for arc in ARCS:
                    point = history.liberty_point(args.liberty.format(corner=corner.name), CELL, arc)
                    for label, netlist in (("clean", args.netlist), ("cut", cut)):
                        folder = args.out / corner.name / f"{arc.table}_{label}"
                        jobs[corner.name, arc.table, label] = (point, pool.submit(measure, netlist, corner, arc, point, folder))
        rows = []
        for (corner, table, label), (point, job) in jobs.items():
            if label != "cut":
                continue
            clean, broken = jobs[corner, table, "clean"][1].result(), job.result()
            rows.append((corner, table, point.slew, point.load, point.delay, clean, broken))
    except (OSError, ValueError, SpiceError, history.HistoryError, characterise.CharacterisationError) as error:
        print(f"sc_link_cut: {error}", file=sys.stderr)
        return 1

    print("corner        table      slew (ns)  load (fF)  Liberty (ns)  clean (ns)  cut (ns)  cut against Liberty")
    worst = 0.0
    for corner, table, slew, load, liberty, clean, broken in rows:
        share = broken / liberty - 1
        worst = max(worst, abs(share))
        print(f"{corner:12}  {table:9}  {slew * 1e9:9.4g}  {load * 1e15:9.4g}  {liberty * 1e9:12.5g}  "
              f"{clean * 1e9:10.5g}  {broken * 1e9:8.5g}  {share:+.2%}")
    print(f"worst = {worst:.4f}")
    print("caught" if worst > LIMIT else f"not caught: every delay within {LIMIT:.0%} of the Liberty")
    return 0


if __name__ == "__main__":
    sys.exit(main())
