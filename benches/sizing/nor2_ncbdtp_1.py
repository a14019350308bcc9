#!/usr/bin/env python3
"""nor2_ncbdtp_1 sized on extracted layout variants in both stack orders: NCB switch, then PMOS, then low level."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from zuni import sizing  # noqa: E402
from zuni.sizing import SS, TT, Parameter  # noqa: E402
from zuni.sizing_layout import ncb_switch  # noqa: E402

CELL = sizing.Cell("nor2_ncbdtp_1", ("A", "B"), "Y", side_level=0.0)

# one constant sizes both PMOS, so both parameters are swept together
PARAMETERS = (Parameter("pmos_top", "mpa", ("w",), ("PMOS_FINGER_W",)),
              Parameter("pmos_bottom", "mpb", ("w",), ("PMOS_FINGER_W",)),
              Parameter("switch", "mk", ("nf", "w"), ("NCB_FINGERS", "NCB_FINGER_W")))

# the other order: B at VPWR, A at Y with the NCB well WA
OTHER_ORDER = {"A": "B", "B": "A", "WB": "WA"}

# time scale of each corner, from the fall delay through A at the history bench's point
TIMING = {TT: sizing.scaled(0.45e-6), SS: sizing.scaled(75e-6)}

# sweeps: switch (fingers, finger width) and PMOS width, in um; the longer switches run only when none of the
# first recovers
SWITCHES = tuple((fingers, width) for width in (0.58, 0.65) for fingers in (4, 5, 6, 7))
LONGER_SWITCHES = tuple((fingers, width) for width in (0.58, 0.65) for fingers in (8, 9, 10))
PMOS_WIDTHS = (0.42, 0.5, 0.55, 0.65, 0.8)

FANOUT_RESULT = ROOT / "build" / "fanout" / f"{CELL.name}.json"


def switch_width(row):
    return row["switch"][0] * row["switch"][1]


def study():
    parser = argparse.ArgumentParser(prog="benches/sizing/nor2_ncbdtp_1.py")
    parser.add_argument("--figures", type=Path, default=ROOT / "build" / "sizing" / CELL.name / "figures.txt")
    args = parser.parse_args()

    drawn_order = sizing.Layout.drawn(ROOT / "cells" / CELL.name, name="a_top", arrange=ncb_switch)
    run = sizing.Study(CELL, [drawn_order, drawn_order.exchanged("b_top", OTHER_ORDER)], PARAMETERS, TIMING,
                       ROOT / "build" / "sizing" / CELL.name, over="mean")
    loads = sizing.largest_fanout(FANOUT_RESULT, CELL.name, CELL.output)
    balance_rows, picks = [], []
    for layout in run.layouts:
        drawn = run.drawn(layout)

        # least switch width that recovers at both corners, with the drawn PMOS
        switch = run.recovery(layout, [drawn.replace(switch=switch) for switch in SWITCHES],
                              prefer=lambda result: (switch_width(result), result["switch"][0]),
                              more=[drawn.replace(switch=switch) for switch in LONGER_SWITCHES])
        if switch is None:
            continue

        # least PMOS width whose mean rise and mean fall over both inputs balance
        sizes = [switch.size.replace(pmos_top=width, pmos_bottom=width) for width in PMOS_WIDTHS]
        chosen = run.balance(layout, sizes, prefer=lambda row: row["pmos_top"])
        balance_rows += run.rows(layout, sizes)

        # low level at SS -40 C with the largest max_fanout of either Liberty corner
        low = run.low_level(layout, chosen.size, SS, loads)
        run.verdict(layout, chosen, drawn)
        picks.append((layout.name, chosen, low))

    # the narrower switch, then the fewer sites, then the shorter FO4 mean delay; a tie keeps the drawn order
    print("\nstack orders at their picks")
    sizing.table(["order", "switch", "pmos", "sites", "t_rise ns", "t_fall ns", "mean ns", "low uV"],
                 [[name, sizing.shown_value(row["switch"]), f"{row['pmos_top']:g}", str(row.sites),
                   f"{row.rise() * 1e9:.1f}", f"{row.fall() * 1e9:.1f}", f"{row.mean() * 1e9:.1f}",
                   f"{low * 1e6:.3f}"] for name, row, low in picks])
    if picks:
        keys = {name: (switch_width(row), row.sites, round(row.mean() * 1e9, 1)) for name, row, _ in picks}
        kept = min(keys, key=keys.get)
        tied = len(set(keys.values())) == 1
        print(f"kept: {kept}" + (", the drawn order, as both orders tie" if tied else ""))
    run.write_figures(args.figures, balance_rows)
    return run.finish()


if __name__ == "__main__":
    sys.exit(sizing.main(study))
