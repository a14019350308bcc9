#!/usr/bin/env python3
"""buf_scdtp_2 sized on extracted layout variants: NMOS fingers, capacitors and well switches of both stages."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from zuni import sizing  # noqa: E402
from zuni.sizing import SS, TT, Parameter  # noqa: E402
from zuni.sizing_layout import sc_buffer  # noqa: E402

# stage 2's switch is gated by mid, so its well is reset when A falls
CELL = sizing.Cell("buf_scdtp_2", ("A",), "X", inverting=False,
                   wells=(sizing.Well("W1", "A"), sizing.Well("W2", "mid")))
PARAMETERS = (Parameter("nmos1", "mn1", ("nf",), ("NMOS1_FINGERS",)),
              Parameter("nmos2", "mn2", ("nf",), ("NMOS2_FINGERS",)),
              Parameter("cap1", "mc1", ("w", "l")), Parameter("cap2", "mc2", ("w", "l")),
              Parameter("switch1", "ms1", ("nf",), ("SWITCH1_FINGERS",)),
              Parameter("switch2", "ms2", ("nf",), ("SWITCH2_FINGERS",)))

# time scale of each corner, from the FO4 delays of X in the drawn buffer
TIMING = {TT: sizing.scaled(0.32e-6), SS: sizing.scaled(45e-6)}

# sweeps: stage 1 NMOS fingers (stage 2 at twice), capacitor (w, l) in um, switch fingers (stage 1, stage 2)
NMOS_FINGERS = (3, 4, 5)
CAPACITORS = ((0.65, 0.15), (0.42, 0.5), (0.42, 1.0), (0.65, 1.0))
SWITCHES = ((1, 1), (1, 2), (2, 1), (2, 2))


def study():
    run = sizing.Study(CELL, [sizing.Layout.drawn(ROOT / "cells" / CELL.name, arrange=sc_buffer)], PARAMETERS,
                       TIMING, ROOT / "build" / "sizing" / CELL.name)
    for layout in run.layouts:
        drawn = run.drawn(layout)

        # narrowest balanced cell, then the fewest fingers
        base = run.balance(layout, [drawn.replace(nmos1=count, nmos2=2 * count) for count in NMOS_FINGERS],
                           prefer=lambda row: (row.sites, row["nmos1"])).size
        run.islands(layout, base)

        # each capacitor alone and both together; least mean delay, then the smaller total gate
        sizes = [base] + [size for cap in CAPACITORS for size in
                          (base.replace(cap1=cap), base.replace(cap2=cap), base.replace(cap1=cap, cap2=cap))]
        base = run.least_delay(layout, sizes, tie=lambda row: sum(w * l for w, l in (row["cap1"], row["cap2"]))).size

        # narrowest cell whose wells both reset in time, then the fewest switch fingers, then the most margin
        chosen = run.reset(layout, [base.replace(switch1=first, switch2=second) for first, second in SWITCHES],
                           prefer=lambda row: (row.sites, row["switch1"] + row["switch2"], row.worst_reset()),
                           reference=[drawn])
        if chosen:
            run.verdict(layout, chosen, drawn)
    return run.finish()


if __name__ == "__main__":
    sys.exit(sizing.main(study))
