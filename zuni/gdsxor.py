"""XOR of two GDS files, layer by layer, in KLayout. Run with a Python that has the klayout module."""

import sys

import klayout.db as db


def layer_regions(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    regions = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(top.begin_shapes_rec(index))
        if not region.is_empty():
            regions[(info.layer, info.datatype)] = region.merged()
    return layout.dbu, regions


def xor(first, second):
    dbu_a, a = layer_regions(first)
    dbu_b, b = layer_regions(second)
    if abs(dbu_a - dbu_b) > 1e-12:
        return [f"database units differ: {dbu_a} against {dbu_b}"]
    problems = []
    for key in sorted(set(a) | set(b)):
        left, right = a.get(key, db.Region()), b.get(key, db.Region())
        difference = left ^ right
        if not difference.is_empty():
            box = difference.bbox()
            problems.append(f"layer {key[0]}/{key[1]}: {difference.count()} pieces differ, within {box}")
    return problems


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: gdsxor.py A.gds B.gds")
    found = xor(sys.argv[1], sys.argv[2])
    for line in found:
        print(line)
    print("XOR clean" if not found else f"XOR differs on {len(found)} layers")
    sys.exit(1 if found else 0)
