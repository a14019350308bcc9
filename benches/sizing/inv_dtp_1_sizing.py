#!/usr/bin/env python3
"""Schematic-level sizing of inv_dtp_1: FO4 delay balance at TT and DT-load low level at SS."""

import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parents[2]
BENCHES = Path(__file__).resolve().parent
RUN_DIR = ROOT / "build" / "sizing" / "inv_dtp_1"

sys.path.insert(0, str(ROOT))
from zuni.extracted import LIBS_TECH, junction_capacitance  # noqa: E402
from zuni.spice import GMIN  # noqa: E402

MODELS = LIBS_TECH / "combined" / "sky130.lib.spice"

VDD = 0.4
LENGTH = 0.15
MAX_FANOUT = 4
JOBS = min(8, os.cpu_count() or 1)

# balance: slower edge at most 10% above the faster one
BALANCE = 1.10
LOW_LIMIT = 0.10 * VDD

# sky130 schematic convention for an unshared contacted diffusion
DIFF_EXTENT = 0.29

# island: tap above the PMOS and n-well enclosures around both
ISLAND_WIDTH = 1.53
ISLAND_EXTRA_HEIGHT = 1.04
ISLAND_BIAS = 0.2

DELAY_CORNER = ("tt", 27)
LOW_CORNER = ("ss", -40)
HOT_CORNERS = (("ff", 85), ("tt", 85))

# (W_p, nf, w_f) in um
CANDIDATES = [
    (0.42, 1, 0.65), (0.42, 2, 0.65), (0.42, 3, 0.65),
    (0.42, 4, 0.42), (0.42, 4, 0.50), (0.42, 4, 0.55), (0.42, 4, 0.58), (0.42, 4, 0.65),
    (0.42, 5, 0.50), (0.42, 6, 0.42), (0.42, 6, 0.65),
    (0.60, 6, 0.65), (0.80, 6, 0.65), (1.00, 4, 0.65), (1.00, 6, 0.65),
]

# transient windows at TT: each edge gets 10 us, about 30 delays
T_UP = 1e-6
T_RAMP = 100e-9
T_EDGE = 10e-6
T_MAX = 2e-9

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def island(w_p, process):
    area = ISLAND_WIDTH * (w_p + ISLAND_EXTRA_HEIGHT)
    perimeter = 2 * (ISLAND_WIDTH + w_p + ISLAND_EXTRA_HEIGHT)
    return area, perimeter, junction_capacitance(area, perimeter, ISLAND_BIAS, process)


def device(name, model, drain, gate, source, body, width):
    diffusion = f"ad={width * DIFF_EXTENT:.4f} as={width * DIFF_EXTENT:.4f} " \
                f"pd={2 * (width + DIFF_EXTENT):.4f} ps={2 * (width + DIFF_EXTENT):.4f}"
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} "
            f"w={width:.3f} l={LENGTH:.3f} {diffusion}")


def cell(candidate, process):
    w_p, nf, w_f = candidate
    _, _, c_island = island(w_p, process)
    lines = [".subckt inv_dtp_1 A Y VPWR VGND",
             device("mp", "pfet_01v8", "Y", "A", "VPWR", "A", w_p)]
    lines += [device(f"mn{k}", "nfet_01v8_lvt", "Y", "A", "VGND", "VGND", w_f) for k in range(nf)]
    lines += [f"Cisland A VGND {c_island:.4e}", ".ends inv_dtp_1"]
    return "\n".join(lines)


def tag(candidate):
    w_p, nf, w_f = candidate
    return f"wp{round(w_p * 100):03d}_nf{nf}_wf{round(w_f * 100):03d}"


def deck(template, cell_text, corner, **extra):
    process, temp = corner
    values = {"models": MODELS, "process": process, "gmin": f"{GMIN:g}", "temp": temp,
              "vdd": VDD, "cell": cell_text, **extra}
    return Template((BENCHES / template).read_text()).substitute(values)


def fo4_deck(cell_text):
    t_down = T_UP + T_EDGE
    t_stop = t_down + T_EDGE
    return deck("inv_dtp_1_fo4.sp", cell_text, DELAY_CORNER,
                t_up=f"{T_UP:g}", t_up_end=f"{T_UP + T_RAMP:g}",
                t_down=f"{t_down:g}", t_down_end=f"{t_down + T_RAMP:g}",
                t_stop=f"{t_stop:g}", t_settled=f"{t_stop - T_RAMP:g}", t_step=f"{T_MAX / 2:g}", t_max=f"{T_MAX:g}",
                v_half=f"{VDD / 2:g}")


def dtload_deck(cell_text, corner):
    return deck("inv_dtp_1_dtload.sp", cell_text, corner)


def jobs_for(candidate, cell_text):
    """cell_text takes a process and gives the deck's inv_dtp_1 subcircuit."""
    jobs = [(f"fo4_{corner_name(DELAY_CORNER)}_{tag(candidate)}", fo4_deck(cell_text(DELAY_CORNER[0])),
             ("t_rise", "t_fall", "y_high", "y_low"))]
    for corner in (LOW_CORNER,) + HOT_CORNERS:
        jobs.append((f"dtload_{corner_name(corner)}_{tag(candidate)}",
                     dtload_deck(cell_text(corner[0]), corner), ("y_low",)))
    return jobs


def run(job, folder=None):
    name, text, wanted = job
    folder = folder or RUN_DIR
    path = folder / f"{name}.sp"
    path.write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    proc = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env,
                          capture_output=True, text=True)
    (folder / f"{name}.log").write_text(proc.stdout + proc.stderr)
    results = {}
    for line in proc.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "RESULT":
            try:
                results[fields[1]] = float(fields[2])
            except ValueError:
                pass
    missing = [key for key in wanted if key not in results]
    if proc.returncode != 0 or missing:
        return name, None, f"rc {proc.returncode}, missing {' '.join(missing) or 'none'}, see {folder / name}.log"
    return name, results, None


def make_row(candidate, results):
    """The candidate's figures, or None and the reason (None as well when its runs already failed)."""
    fo4 = results.get(f"fo4_{corner_name(DELAY_CORNER)}_{tag(candidate)}")
    low = {corner: results.get(f"dtload_{corner_name(corner)}_{tag(candidate)}")
           for corner in (LOW_CORNER,) + HOT_CORNERS}
    if fo4 is None or any(value is None for value in low.values()):
        return None, None

    # transitions must finish inside their windows
    if fo4["y_high"] < 0.95 * VDD or fo4["y_low"] > 0.05 * VDD:
        return None, f"output did not settle (high {fo4['y_high']:.4f} V, low {fo4['y_low']:.4f} V)"

    w_p, nf, w_f = candidate
    return {"candidate": candidate, "width": w_p + nf * w_f,
            "t_rise": fo4["t_rise"], "t_fall": fo4["t_fall"], "ratio": fo4["t_rise"] / fo4["t_fall"],
            "balanced": balanced(fo4["t_rise"], fo4["t_fall"]),
            "low": {corner: low[corner]["y_low"] for corner in low}}, None


def balanced(t_rise, t_fall):
    """Slower edge within BALANCE of the faster one, whichever it is."""
    return max(t_rise, t_fall) <= BALANCE * min(t_rise, t_fall)


def choose(rows):
    """Smallest total width that balances and holds its SS low level, else the closest to balance."""
    passing = [row for row in rows if row["balanced"] and row["low"][LOW_CORNER] <= LOW_LIMIT]
    if passing:
        return min(passing, key=lambda row: (row["width"], row["candidate"][1])), "balanced within 10%"
    if rows:
        return (min(rows, key=lambda row: (max(row["ratio"], 1 / row["ratio"]), row["width"])),
                "NOT balanced within 10%, closest candidate")
    return None, None


def corner_name(corner):
    process, temp = corner
    return f"{process}_{'n' if temp < 0 else ''}{abs(temp):03d}C"


def main():
    started = time.monotonic()
    if shutil.which("ngspice") is None:
        raise SystemExit("error: ngspice not found")
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    (RUN_DIR / ".spiceinit").write_text(SPICEINIT)

    # all runs up front
    jobs = []
    for candidate in CANDIDATES:
        jobs += jobs_for(candidate, lambda process, candidate=candidate: cell(candidate, process))
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        outcomes = list(pool.map(run, jobs))

    failures = [(name, why) for name, _, why in outcomes if why]
    for name, why in failures:
        print(f"error: {name}: {why}", file=sys.stderr)
    results = {name: values for name, values, _ in outcomes}

    rows = []
    for candidate in CANDIDATES:
        row, why = make_row(candidate, results)
        if row:
            rows.append(row)
        elif why:
            failures.append((tag(candidate), why))
            print(f"error: {tag(candidate)}: {why}", file=sys.stderr)

    # candidates table
    low_heads = "".join(f" {'V_low ' + corner_name(c) + ' mV':>18}" for c in (LOW_CORNER,) + HOT_CORNERS)
    print(f"inv_dtp_1 sizing, VDD {VDD} V, L {LENGTH} um, FO{MAX_FANOUT}, gmin {GMIN:g} S")
    print(f"{'W_p':>5} {'nf':>3} {'w_f':>5} {'W_n':>5} {'t_rise ns':>10} {'t_fall ns':>10} "
          f"{'rise/fall':>9} {'bal':>4}{low_heads}")
    for row in rows:
        w_p, nf, w_f = row["candidate"]
        levels = "".join(f" {row['low'][c] * 1e3:18.4f}" for c in (LOW_CORNER,) + HOT_CORNERS)
        print(f"{w_p:5.2f} {nf:3d} {w_f:5.2f} {nf * w_f:5.2f} {row['t_rise'] * 1e9:10.1f} "
              f"{row['t_fall'] * 1e9:10.1f} {row['ratio']:9.3f} {'yes' if row['balanced'] else 'no':>4}{levels}")

    # island capacitance at each corner, per W_p
    print()
    print("island junction at 0.2 V reverse bias")
    for w_p in sorted({c[0] for c in CANDIDATES}):
        parts = []
        for process in ("tt", "ss", "ff"):
            area, perimeter, c_island = island(w_p, process)
            parts.append(f"{process} {c_island * 1e15:.3f} fF")
        print(f"W_p {w_p:.2f} um: area {area:.4f} um2, perimeter {perimeter:.2f} um, " + ", ".join(parts))

    # smallest total width that balances and holds its low level
    print()
    chosen, verdict = choose(rows)
    if chosen:
        w_p, nf, w_f = chosen["candidate"]
        _, _, c_island = island(w_p, DELAY_CORNER[0])
        print(f"chosen: W_p {w_p:.2f} um, nf {nf} x w_f {w_f:.2f} um "
              f"(W_n {nf * w_f:.2f} um), {verdict}")
        print(f"  t_rise {chosen['t_rise'] * 1e9:.1f} ns, t_fall {chosen['t_fall'] * 1e9:.1f} ns, "
              f"rise/fall {chosen['ratio']:.3f}, island {c_island * 1e15:.3f} fF at TT")
        for corner in (LOW_CORNER,) + HOT_CORNERS:
            level = chosen["low"][corner]
            print(f"  low level driving {MAX_FANOUT} DT inputs at {corner_name(corner)}: "
                  f"{level * 1e3:.4f} mV ({100 * level / VDD:.3f}% of VDD)")

    print(f"\n{len(jobs)} ngspice runs, {JOBS} at a time, wall time {time.monotonic() - started:.1f} s")
    if failures or not rows or chosen is None:
        print(f"sizing failed: {len(failures)} run(s) without results", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
