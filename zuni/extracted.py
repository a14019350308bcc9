"""The project's extracted netlist: signoff's extraction plus each island's junction to the substrate."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

LIBS_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech"
# the combined model set has no ps2nw diode, so its parameters come from the ngspice set
PS2NW_MODEL = LIBS_TECH / "ngspice" / "parasitics" / "sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice"
PS2NW_CORNERS = LIBS_TECH / "ngspice" / "corners"
MID_SWING_V = 0.2      # half of the 0.4 V supply, reverse bias


def kit_value(path, name):
    match = re.search(r"^\+\s*" + re.escape(name) + r"\s*=\s*'?([-+0-9.eE]+)", Path(path).read_text(), re.M)
    if not match:
        raise ValueError(f"{name} not found in {path}")
    return float(match.group(1))


def ps2nw(process=None):
    """The ps2nw junction's capacitance parameters, at zero bias; with a process, times its corner multipliers."""
    values = {key: kit_value(PS2NW_MODEL, key) for key in ("cj", "mj", "pb", "cjsw", "mjsw", "php")}
    if process:
        corner = PS2NW_CORNERS / process / "nonfet.spice"
        prefix = "sky130_fd_pr__model__parasitic__diode_ps2nw__"
        values["cj"] *= kit_value(corner, prefix + "ajunction_mult")
        values["cjsw"] *= kit_value(corner, prefix + "pjunction_mult")
    return values


def junction_capacitance(area_um2, perimeter_um, reverse_v=MID_SWING_V, process=None):
    """Island to substrate capacitance in F. The model's cj is in fF/um2 and cjsw in fF/um once scaled."""
    p = ps2nw(process)
    area = p["cj"] * 1e-12 * area_um2 / (1 + reverse_v / p["pb"]) ** p["mj"]
    side = p["cjsw"] * 1e-6 * perimeter_um / (1 + reverse_v / p["php"]) ** p["mjsw"]
    return area + side


def add_islands(netlist_text, report):
    lines = netlist_text.splitlines()
    if any(line.startswith("Cisland_") for line in lines):
        raise ValueError("the netlist already holds island capacitors")
    ends = [k for k, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise ValueError("the extracted netlist must hold exactly one .ends")
    subckt = next((line.split() for line in lines if line.lower().startswith(".subckt")), None)
    if not subckt or subckt[1] != report["cell"]:
        raise ValueError(f"the extracted netlist is not of cell {report['cell']}")
    start = next(k for k, line in enumerate(lines) if line.lower().startswith(".subckt"))
    nets = set(subckt[2:])
    for line in lines[start + 1:ends[0]]:
        if line[:1].upper() in ("X", "M", "C", "R", "D"):
            nets.update(word for word in line.split()[1:] if "=" not in word)
    added = []
    for island in report["islands"]:
        # signoff's extraction writes inner nets in lower case, ports as the schematic spells them
        spelled = [net for net in nets if net.lower() == island["net"].lower()]
        if not spelled:
            raise ValueError(f"island net {island['net']} is not in the netlist of {report['cell']}")
        if len(spelled) > 1:
            raise ValueError(f"island net {island['net']} matches {', '.join(sorted(spelled))} in the netlist of {report['cell']}")
        value = junction_capacitance(island["area_um2"], island["perimeter_um"])
        added.append(f"Cisland_{island['net']} {spelled[0]} VGND {value:.5e}")
    return "\n".join(lines[:ends[0]] + added + lines[ends[0]:]) + "\n"


def outputs(build, cell):
    """Every file that one cell's extraction writes, signoff's and ours."""
    return [build / "extracted" / f"{cell}.spice", build / "extracted" / f"{cell}.gds",
            build / "zuni_extracted" / f"{cell}.spice"]


def extract(config, cells, kit, build, defines=()):
    """signoff's extraction of every cell and kit cell, after their old outputs are gone, so that a cell that
    stops at a mismatch leaves no netlist from an earlier run."""
    for name in cells + kit:
        for path in outputs(build, name):
            path.unlink(missing_ok=True)
    command = ["signoff", "extract", *[f"-D{define}" for define in defines], str(config), *cells, *kit]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise ValueError("signoff is not on PATH") from None
    print(done.stdout, end="")
    print(done.stderr, end="", file=sys.stderr)
    if done.returncode:
        raise ValueError(f"signoff extract stopped with exit code {done.returncode}")
    missing = [name for name in cells + kit if not (build / "extracted" / f"{name}.spice").is_file()]
    if missing:
        raise ValueError(f"signoff extract wrote no netlist for {' '.join(missing)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zuni.extracted")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--signoff", type=Path, metavar="CONFIG",
                        help="run signoff extract on this configuration first, for the cells and the kit cells")
    parser.add_argument("--kit", nargs="+", default=[], help="kit cells to extract as they are")
    parser.add_argument("-D", dest="defines", action="append", default=[], metavar="NAME=VALUE",
                        help="passed to signoff extract")
    args = parser.parse_args(argv)
    if args.signoff:
        try:
            extract(args.signoff, args.cells, args.kit, args.build, args.defines)
        except ValueError as error:
            print(f"extracted: {error}", file=sys.stderr)
            return 1
    elif args.kit:
        print("extracted: --kit needs --signoff", file=sys.stderr)
        return 1
    out = args.build / "zuni_extracted"
    out.mkdir(parents=True, exist_ok=True)
    for cell in args.cells:
        magic = args.build / "extracted" / f"{cell}.spice"
        report = json.loads((args.build / "cells" / cell / f"{cell}.islands.json").read_text())
        text = add_islands(magic.read_text(), report)
        header = f"* generated by zuni.extracted from {magic} and the island report of {cell}\n"
        (out / f"{cell}.spice").write_text(header + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
