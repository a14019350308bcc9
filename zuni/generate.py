"""Stick file to .mag, then GDS and LEF through Magic (gdstk when Magic is missing)."""

import argparse
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

from zuni import layout, magwrite
from zuni.stick import StickError, parse

GENERATOR = "zuni.generate"


def magicrc():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


def run_magic(mag, gds, lef, workdir):
    workdir.mkdir(parents=True, exist_ok=True)
    script = workdir / f"{mag.stem}.tcl"
    script.write_text(
        f"addpath {mag.parent.resolve()}\n"
        f"load {mag.stem}\n"
        f"gds write {gds.resolve()}\n"
        f"lef write {lef.resolve()}\n"
        "quit -noprompt\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script.resolve())],
                            cwd=workdir, capture_output=True, text=True, timeout=300)
    (workdir / f"{mag.stem}.magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not gds.exists() or not lef.exists():
        raise RuntimeError(f"magic failed on {mag}, see {workdir / (mag.stem + '.magic.log')}")


def island_report(cell):
    return {"cell": cell.name, "width_um": cell.width / 1000, "height_um": layout.HEIGHT / 1000,
            "islands": [{"net": i.net, "area_um2": round(i.area_um2, 6), "perimeter_um": round(i.perimeter_um, 4)}
                        for i in cell.islands]}


def generate(stick_path, mag_path, build):
    cell = layout.build(parse(str(stick_path)))
    text = magwrite.mag_text(cell, GENERATOR)
    mag_path.write_text(text)
    report = island_report(cell)
    out = build / "cells" / cell.name
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{cell.name}.islands.json").write_text(json.dumps(report, indent=1) + "\n")
    return cell, report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zuni.generate")
    parser.add_argument("sticks", nargs="+", type=Path)
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--no-magic", action="store_true", help="write the .mag only")
    args = parser.parse_args(argv)
    status = 0
    for stick_path in args.sticks:
        mag = stick_path.with_suffix(".mag")
        try:
            cell, report = generate(stick_path, mag, args.build)
        except StickError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 1
            continue
        for island in report["islands"]:
            print(f"{cell.name}: island {island['net']} area {island['area_um2']:.4f} um2 perimeter {island['perimeter_um']:.3f} um")
        if args.no_magic:
            continue
        gds = args.build / "gds" / f"{cell.name}.gds"
        lef = args.build / "lef" / f"{cell.name}.lef"
        gds.parent.mkdir(parents=True, exist_ok=True)
        lef.parent.mkdir(parents=True, exist_ok=True)
        if shutil.which("magic"):
            run_magic(mag, gds, lef, args.build / "magic" / cell.name)
        else:
            from zuni import gdswrite
            gdswrite.write(cell, gds)
            print(f"{cell.name}: magic is missing, GDS written by gdstk and no LEF", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
