#!/usr/bin/env python3
"""inv_scdtp_1 sized on extracted layout variants: NMOS fingers, capacitor and well switch in turn."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from zuni import sizing  # noqa: E402
from zuni.sizing import SS, TT, Parameter  # noqa: E402
from zuni.sizing_layout import sc_inverter  # noqa: E402

CELL = sizing.Cell("inv_scdtp_1", ("A",), "Y", wells=(sizing.Well("W", "A"),))
PARAMETERS = (Parameter("nmos", "mn", ("nf",), ("NMOS_FINGERS",)),
              Parameter("cap", "mc", ("w", "l", "nf"), ("CAP_W", "CAP_L", "CAP_FINGERS")),
              Parameter("switch", "ms", ("nf", "w"), ("SWITCH_FINGERS", "SWITCH_FINGER_W")))

# time scale of each corner, from the FO4 fall delays of the drawn cell
TIMING = {TT: sizing.scaled(0.25e-6), SS: sizing.scaled(35e-6)}

# sweeps: NMOS fingers, capacitor (w, l, nf), switch (nf, w); widths and lengths in um
NMOS_FINGERS = (6, 7, 8, 9, 10)
CAPACITORS = ((0.42, 0.15, 1), (0.65, 0.15, 1), (0.42, 0.15, 2), (0.42, 0.5, 1), (0.65, 0.5, 1),
              (0.42, 1.0, 1), (0.65, 1.0, 1), (0.42, 2.0, 1), (0.65, 2.0, 1), (0.65, 1.0, 2))
SWITCHES = ((1, 0.58), (2, 0.58), (3, 0.58), (1, 0.42), (2, 0.42))


def study():
    run = sizing.Study(CELL, [sizing.Layout.drawn(ROOT / "cells" / CELL.name, arrange=sc_inverter)], PARAMETERS,
                       TIMING, ROOT / "build" / "sizing" / CELL.name)
    for layout in run.layouts:
        drawn = run.drawn(layout)

        # narrowest balanced cell, then the fewest fingers
        base = run.balance(layout, [drawn.replace(nmos=count) for count in NMOS_FINGERS],
                           prefer=lambda row: (row.sites, row["nmos"])).size
        run.islands(layout, base)

        # least mean delay, then the smaller gate
        base = run.least_delay(layout, [base.replace(cap=cap) for cap in CAPACITORS], capacitance=True,
                               tie=lambda row: row["cap"][0] * row["cap"][1] * row["cap"][2]).size

        # narrowest cell that resets in time at both corners, then the least switch width, then fewer fingers
        chosen = run.reset(layout, [base.replace(switch=switch) for switch in SWITCHES],
                           prefer=lambda row: (row.sites, row["switch"][0] * row["switch"][1], row["switch"][0]))
        if chosen:
            run.verdict(layout, chosen, drawn)
    return run.finish()


if __name__ == "__main__":
    sys.exit(sizing.main(study))
