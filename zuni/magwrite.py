"""Cell geometry to Magic .mag text and to GDS."""

from zuni.layout import HEIGHT

TIMESTAMP = 1766102400
UNIT = 5          # nm per Magic internal unit at magscale 1 2

CONTACTS = ["ndiffc", "pdiffc", "nsubdiffcont", "psubdiffcont", "polycont"]
PLANES = {
    "well": ["nwell"],
    "active": ["ndiff", "pdiff", "nsubdiff", "psubdiff", "poly", "nmos", "nmoslvt", "pmos"] + CONTACTS,
    "locali": ["locali"] + CONTACTS + ["viali"],
    "metal1": ["metal1", "viali"],
}
WRITE_ORDER = ["nwell", "nmos", "nmoslvt", "pmos", "ndiff", "pdiff", "ndiffc", "pdiffc", "psubdiff", "nsubdiff",
               "psubdiffcont", "nsubdiffcont", "poly", "polycont", "locali", "viali", "metal1"]
HINT_ORDER = ["NSDM", "PSDM", "NPC", "LVTN", "STDCELL"]


def compose(shapes, order):
    """Paint shapes by priority (later in order wins) and cut the result into non-overlapping rectangles."""
    rank = {layer: k for k, layer in enumerate(order)}
    mine = [s for s in shapes if s.layer in rank]
    if not mine:
        return {}
    xs = sorted({v for s in mine for v in (s.x1, s.x2)})
    ys = sorted({v for s in mine for v in (s.y1, s.y2)})
    xi = {v: k for k, v in enumerate(xs)}
    yi = {v: k for k, v in enumerate(ys)}
    grid = [[-1] * (len(xs) - 1) for _ in range(len(ys) - 1)]
    for s in sorted(mine, key=lambda s: rank[s.layer]):
        r = rank[s.layer]
        for row in grid[yi[s.y1]:yi[s.y2]]:
            for k in range(xi[s.x1], xi[s.x2]):
                if row[k] < r:
                    row[k] = r

    # runs along x, then merged along y
    open_runs, done = {}, []
    for j, row in enumerate(grid):
        runs, k = set(), 0
        while k < len(row):
            if row[k] < 0:
                k += 1
                continue
            start = k
            while k < len(row) and row[k] == row[start]:
                k += 1
            runs.add((xs[start], xs[k], row[start]))
        for key in list(open_runs):
            if key not in runs:
                done.append((key, open_runs.pop(key), ys[j]))
        for key in runs:
            open_runs.setdefault(key, ys[j])
    for key, y1 in open_runs.items():
        done.append((key, y1, ys[-1]))
    out = {}
    for (x1, x2, r), y1, y2 in done:
        out.setdefault(order[r], []).append((x1, y1, x2, y2))
    for rects in out.values():
        rects.sort(key=lambda t: (t[1], t[0], t[3], t[2]))
    return out


def layer_rects(cell):
    """Every Magic type with its final rectangles, contacts counted once."""
    result = {}
    for plane, order in PLANES.items():
        painted = compose(cell.shapes, order)
        for layer, rects in painted.items():
            if layer in CONTACTS and plane != "active":
                continue
            if layer == "viali" and plane != "metal1":
                continue
            result[layer] = rects
    return result


def units(value):
    if value % UNIT:
        raise ValueError(f"{value} nm is off the {UNIT} nm grid")
    return value // UNIT


def mag_text(cell):
    lines = ["magic", "tech sky130A", "magscale 1 2", f"timestamp {TIMESTAMP}"]
    rects = layer_rects(cell)
    for layer in WRITE_ORDER:
        if layer in rects:
            lines.append(f"<< {layer} >>")
            lines += ["rect " + " ".join(str(units(v)) for v in r) for r in rects[layer]]
    lines.append("<< labels >>")
    for rect, text, number, use, direction in cell.labels:
        box = " ".join(str(units(v)) for v in (rect.x1, rect.y1, rect.x2, rect.y2))
        lines.append(f"flabel {rect.layer} s {box} 0 FreeSans 200 0 0 0 {text}")
        extra = " abutment" if use in ("power", "ground") else ""
        lines.append(f"port {number} nsew {use} {direction}{extra}")
    lines.append("<< properties >>")
    lines.append(f"string FIXED_BBOX 0 0 {units(cell.width)} {units(HEIGHT)}")
    lines.append("string LEFclass CORE")
    lines.append("string LEFsite zuni_dh")
    lines.append("string LEFsymmetry X Y")
    for name in HINT_ORDER:
        hints = sorted(cell.hints.get(name, []), key=lambda r: (r.y1, r.x1))
        if hints:
            values = " ".join(" ".join(str(units(v)) for v in (r.x1, r.y1, r.x2, r.y2)) for r in hints)
            lines.append(f"string MASKHINTS_{name} {values}")
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"
