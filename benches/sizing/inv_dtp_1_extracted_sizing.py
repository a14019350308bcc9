#!/usr/bin/env python3
"""Sizing of inv_dtp_1 on its extracted netlist, with one layout variant per NMOS finger width."""

import os
import queue
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCHES = Path(__file__).resolve().parent
CELL_DIR = ROOT / "cells" / "inv_dtp_1"
RUN_ROOT = ROOT / "build" / "sizing_extracted"

sys.path.insert(0, str(BENCHES))
import inv_dtp_1_sizing as sizing  # noqa: E402

FINGER_WIDTHS = (0.42, 0.45, 0.50, 0.52, 0.55, 0.58, 0.60, 0.62, 0.65)
JOBS = os.cpu_count() or 1
TOOLS = ("ngspice", "magic", "netgen", "signoff")

# the benches instantiate the cell with this port order, Magic writes its own
DECK_PORTS = ("A", "Y", "VPWR", "VGND")

NFET_WIDTH = re.compile(r"^(device\s+\S+\s+nfet_01v8_lvt\s.*?\bw=)([0-9.]+)", re.M)
SOURCE_VALUE = r"^{name} = ([0-9.]+)$"

# signoff extract reads nothing from the limits file, so the variant's copy holds only what it needs
CONFIG = """kind = "cells"
kit = "sky130"
name = "sizing_{variant}"

[library]
cells = ["inv_dtp_1"]
layout = "build/mag/{{cell}}.mag"
schematic = "build/cdl/{{cell}}.cdl"

[spice]
options = "gmin={gmin:g}"
"""


def source_value(py_text, name):
    found = re.findall(SOURCE_VALUE.format(name=name), py_text, re.M)
    if len(found) != 1:
        raise ValueError(f"{name} must be set exactly once in the cell source")
    return float(found[0])


def drawn_size(stick_text, py_text):
    """(W_p, nf, w_f) of the drawn cell, once the stick file and the source agree on w_f."""
    finger_width = source_value(py_text, "NMOS_FINGER_W")
    stick_widths = {float(width) for _, width in NFET_WIDTH.findall(stick_text)}
    if not stick_widths:
        raise ValueError("the stick file holds no nfet_01v8_lvt device")
    if stick_widths != {finger_width}:
        raise ValueError(f"stick file ({sorted(stick_widths)}) and source ({finger_width}) "
                         "disagree on the NMOS finger width")
    return source_value(py_text, "PMOS_W"), int(source_value(py_text, "NMOS_FINGERS")), finger_width


def variant_sources(stick_text, py_text, finger_width):
    drawn_size(stick_text, py_text)
    value = f"{finger_width:.3f}".rstrip("0")
    stick = NFET_WIDTH.sub(lambda match: match.group(1) + value, stick_text)
    source = re.sub(SOURCE_VALUE.format(name="NMOS_FINGER_W"), f"NMOS_FINGER_W = {value}", py_text, flags=re.M)
    return stick, source


def variant_name(finger_width):
    return f"wf{round(finger_width * 100):03d}"


def nmos_widths(netlist_text):
    widths = []
    for line in netlist_text.splitlines():
        if "sky130_fd_pr__nfet_01v8_lvt" in line.split():
            match = re.search(r"\bw=([0-9.eE+-]+)", line)
            if not match:
                raise ValueError(f"NMOS without a width: {line}")
            widths.append(float(match.group(1)))
    return widths


def wiring_capacitance(netlist_text, net):
    """Magic's capacitance from net to every other net, in F."""
    total = 0.0
    for line in netlist_text.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].startswith("Cw") and net in fields[1:3]:
            total += float(fields[3])
    return total


def deck_cell(netlist_text):
    """The extracted cell renamed, inside an inv_dtp_1 with the benches' port order."""
    lines = netlist_text.splitlines()
    heads = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [k for k, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1:
        raise ValueError("the extracted netlist must hold exactly one subcircuit")
    fields = lines[heads[0]].split()
    if len(fields) < 2 or fields[1] != "inv_dtp_1" or sorted(fields[2:]) != sorted(DECK_PORTS):
        raise ValueError(f"expected inv_dtp_1 with ports {' '.join(DECK_PORTS)}, got {' '.join(fields[1:])}")
    if not any(line.startswith("Cisland_A ") for line in lines):
        raise ValueError("the extracted netlist has no Cisland_A, so zuni.extracted has not run on it")
    ports = " ".join(fields[2:])
    lines[heads[0]] = f".subckt inv_dtp_1_extracted {ports}"
    lines[ends[0]] = ".ends inv_dtp_1_extracted"
    wrapper = [f".subckt inv_dtp_1 {' '.join(DECK_PORTS)}", f"Xcell {ports} inv_dtp_1_extracted", ".ends inv_dtp_1"]
    return "\n".join(lines + wrapper)


def build_variant(finger_width, stick_text, py_text):
    """Draw, netlist and extract one variant in its own folder, as make extract does for the cell."""
    name = variant_name(finger_width)
    folder = RUN_ROOT / name
    if folder.exists():
        shutil.rmtree(folder)
    build = folder / "build"
    (folder / "signoff").mkdir(parents=True)
    (build / "cdl").mkdir(parents=True)

    stick, source = variant_sources(stick_text, py_text, finger_width)
    (folder / "inv_dtp_1.stick").write_text(stick)
    (folder / "inv_dtp_1.py").write_text(source)
    (folder / "signoff" / "inv_dtp_1.toml").write_text(CONFIG.format(variant=name, gmin=sizing.GMIN))

    # signoff extract writes build/extracted under the folder it runs in
    python = sys.executable
    local = folder.relative_to(ROOT)
    local_build = local / "build"
    steps = [
        ("generate", [python, "-m", "zuni.generate", "--build", str(local_build), str(local / "inv_dtp_1.stick")],
         ROOT),
        ("cdl", [python, "-m", "zuni.cdl", str(local / "inv_dtp_1.py"),
                 "-o", str(local_build / "cdl" / "inv_dtp_1.cdl")], ROOT),
        ("extract", ["signoff", "extract", "signoff/inv_dtp_1.toml", "inv_dtp_1"], folder),
        ("islands", [python, "-m", "zuni.extracted", "--build", str(local_build), "inv_dtp_1"], ROOT),
    ]
    for step, command, cwd in steps:
        proc = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=600)
        log = folder / f"{step}.log"
        log.write_text(" ".join(command) + "\n" + proc.stdout + proc.stderr)
        if proc.returncode != 0:
            raise RuntimeError(f"{name}: {step} failed with rc {proc.returncode}, see {log}")

    netlist = build / "zuni_extracted" / "inv_dtp_1.spice"
    text = netlist.read_text()
    _, fingers, _ = drawn_size(stick, source)
    widths = nmos_widths(text)
    if len(widths) != fingers or any(abs(width - finger_width) > 1e-6 for width in widths):
        raise RuntimeError(f"{name}: extracted NMOS widths {widths}, expected {fingers} x {finger_width}")
    return netlist


def worker_folders(count):
    runs = RUN_ROOT / "runs"
    if runs.exists():
        shutil.rmtree(runs)
    folders = queue.Queue()
    for k in range(count):
        folder = runs / f"worker{k}"
        folder.mkdir(parents=True)
        (folder / ".spiceinit").write_text(sizing.SPICEINIT)
        folders.put(folder)
    return folders


def main():
    started = time.monotonic()
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise SystemExit(f"error: {' '.join(missing)} not found")
    stick_text = (CELL_DIR / "inv_dtp_1.stick").read_text()
    py_text = (CELL_DIR / "inv_dtp_1.py").read_text()
    w_p, fingers, drawn_width = drawn_size(stick_text, py_text)
    RUN_ROOT.mkdir(parents=True, exist_ok=True)

    # layout variants
    with ThreadPoolExecutor(max_workers=min(JOBS, len(FINGER_WIDTHS))) as pool:
        netlists = list(pool.map(lambda width: build_variant(width, stick_text, py_text), FINGER_WIDTHS))
    built = time.monotonic()

    # bench runs, each worker in its own folder
    candidates = [(w_p, fingers, width) for width in FINGER_WIDTHS]
    texts = {candidate: netlist.read_text() for candidate, netlist in zip(candidates, netlists)}
    jobs = []
    for candidate in candidates:
        cell_text = deck_cell(texts[candidate])
        jobs += sizing.jobs_for(candidate, lambda process, text=cell_text: text)
    folders = worker_folders(JOBS)

    def run(job):
        folder = folders.get()
        try:
            return sizing.run(job, folder)
        finally:
            folders.put(folder)

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        outcomes = list(pool.map(run, jobs))

    failures = [(name, why) for name, _, why in outcomes if why]
    for name, why in failures:
        print(f"error: {name}: {why}", file=sys.stderr)
    results = {name: values for name, values, _ in outcomes}
    rows = []
    for candidate in candidates:
        row, why = sizing.make_row(candidate, results)
        if row:
            rows.append(row)
        elif why:
            failures.append((sizing.tag(candidate), why))
            print(f"error: {sizing.tag(candidate)}: {why}", file=sys.stderr)

    # candidates table
    corners = (sizing.LOW_CORNER,) + sizing.HOT_CORNERS
    low_heads = "".join(f" {'V_low ' + sizing.corner_name(c) + ' mV':>18}" for c in corners)
    print(f"inv_dtp_1 extracted sizing, VDD {sizing.VDD} V, FO{sizing.MAX_FANOUT}, gmin {sizing.GMIN:g} S, "
          f"W_p {w_p:.2f} um, nf {fingers}")
    print(f"{'w_f':>5} {'W_n':>5} {'t_rise ns':>10} {'t_fall ns':>10} {'rise/fall':>9} {'bal':>4}"
          f"{low_heads} {'Cw A fF':>8} {'Cw Y fF':>8}")
    for row in rows:
        _, nf, w_f = row["candidate"]
        text = texts[row["candidate"]]
        levels = "".join(f" {row['low'][c] * 1e3:18.4f}" for c in corners)
        print(f"{w_f:5.2f} {nf * w_f:5.2f} {row['t_rise'] * 1e9:10.1f} {row['t_fall'] * 1e9:10.1f} "
              f"{row['ratio']:9.3f} {'yes' if row['balanced'] else 'no':>4}{levels} "
              f"{wiring_capacitance(text, 'A') * 1e15:8.3f} {wiring_capacitance(text, 'Y') * 1e15:8.3f}"
              f"{'  drawn' if abs(w_f - drawn_width) < 1e-6 else ''}")
    island = next(line for line in texts[candidates[0]].splitlines() if line.startswith("Cisland_A "))
    print(f"island capacitor: {island}")

    # smallest total width that balances and holds its low level
    print()
    chosen, verdict = sizing.choose(rows)
    if chosen:
        _, nf, w_f = chosen["candidate"]
        print(f"chosen: W_p {w_p:.2f} um, nf {nf} x w_f {w_f:.2f} um (W_n {nf * w_f:.2f} um), {verdict}")
        print(f"  t_rise {chosen['t_rise'] * 1e9:.1f} ns, t_fall {chosen['t_fall'] * 1e9:.1f} ns, "
              f"rise/fall {chosen['ratio']:.3f}")
        for corner in corners:
            level = chosen["low"][corner]
            print(f"  low level driving {sizing.MAX_FANOUT} DT inputs at {sizing.corner_name(corner)}: "
                  f"{level * 1e3:.4f} mV ({100 * level / sizing.VDD:.3f}% of VDD)")
        if abs(w_f - drawn_width) < 1e-6:
            print(f"  the drawn w_f {drawn_width:.2f} um holds")
        else:
            print(f"  the drawn w_f is {drawn_width:.2f} um, so the cell must be redrawn")

    print(f"\n{len(FINGER_WIDTHS)} variants extracted in {built - started:.1f} s, {len(jobs)} ngspice runs, "
          f"{JOBS} at a time, wall time {time.monotonic() - started:.1f} s")
    if failures or not rows or chosen is None:
        print(f"sizing failed: {len(failures)} run(s) without results", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
