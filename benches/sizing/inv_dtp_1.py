#!/usr/bin/env python3
"""inv_dtp_1 sized on extracted layout variants of its NMOS finger width, or with --schematic on its schematic."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from zuni import sizing  # noqa: E402
from zuni.sizing import FF_HOT, SS, TT, TT_HOT, Parameter, Size  # noqa: E402

CELL = sizing.Cell("inv_dtp_1", ("A",), "Y")
PARAMETERS = (Parameter("finger_width", "mn", ("w",), ("NMOS_FINGER_W",)),)

# each edge gets 10 us, about 30 delays
TIMING = {TT: sizing.Timing(1e-6, 100e-9, 11e-6, 2e-9)}
LOWS = (SS, FF_HOT, TT_HOT)

FINGER_WIDTHS = (0.42, 0.45, 0.50, 0.52, 0.55, 0.58, 0.60, 0.62, 0.65)

# schematic candidates (W_p, nf, w_f) in um
SCHEMATIC = [(0.42, 1, 0.65), (0.42, 2, 0.65), (0.42, 3, 0.65),
             (0.42, 4, 0.42), (0.42, 4, 0.50), (0.42, 4, 0.55), (0.42, 4, 0.58), (0.42, 4, 0.65),
             (0.42, 5, 0.50), (0.42, 6, 0.42), (0.42, 6, 0.65),
             (0.60, 6, 0.65), (0.80, 6, 0.65), (1.00, 4, 0.65), (1.00, 6, 0.65)]

# island: 1.53 um wide, and 1.04 um taller than the PMOS for its tap and the n-well enclosures
ISLAND_WIDTH = 1.53
ISLAND_EXTRA_HEIGHT = 1.04


def island(w_p):
    return ISLAND_WIDTH * (w_p + ISLAND_EXTRA_HEIGHT), 2 * (ISLAND_WIDTH + w_p + ISLAND_EXTRA_HEIGHT)


def schematic(size, process):
    w_p, fingers, w_f = size["w_p"], size["nf"], size["w_f"]
    lines = [".subckt inv_dtp_1 A Y VPWR VGND", sizing.schematic_device("mp", "pfet_01v8", "Y", "A", "VPWR", "A", w_p)]
    lines += [sizing.schematic_device(f"mn{k}", "nfet_01v8_lvt", "Y", "A", "VGND", "VGND", w_f) for k in range(fingers)]
    lines += [f"Cisland A VGND {sizing.island_capacitance(*island(w_p), process):.4e}", ".ends inv_dtp_1"]
    return "\n".join(lines)


def study():
    if "--schematic" in sys.argv[1:]:
        run = sizing.Study(CELL, [sizing.Layout("schematic", schematic=schematic)], (), TIMING,
                           ROOT / "build" / "sizing" / CELL.name)
        sizes = [Size.of(w_p=w_p, nf=fingers, w_f=w_f) for w_p, fingers, w_f in SCHEMATIC]
        run.balance(run.layouts[0], sizes, lows=LOWS, prefer=lambda row: (row["w_p"] + row["nf"] * row["w_f"], row["nf"]))
        for w_p in sorted({w_p for w_p, _, _ in SCHEMATIC}):
            area, perimeter = island(w_p)
            print(f"island at W_p {w_p:.2f} um: {area:.4f} um2, {perimeter:.2f} um, " + ", ".join(
                f"{process} {sizing.island_capacitance(area, perimeter, process) * 1e15:.3f} fF"
                for process in ("tt", "ss", "ff")))
        return run.finish()

    run = sizing.Study(CELL, [sizing.Layout.drawn(ROOT / "cells" / CELL.name)], PARAMETERS, TIMING,
                       ROOT / "build" / "sizing" / CELL.name)
    for layout in run.layouts:
        drawn = run.drawn(layout)
        chosen = run.balance(layout, [drawn.replace(finger_width=width) for width in FINGER_WIDTHS], lows=LOWS,
                             wiring=("A", "Y"), prefer=lambda row: row["finger_width"])
        run.verdict(layout, chosen, drawn)
    return run.finish()


if __name__ == "__main__":
    sys.exit(sizing.main(study))
