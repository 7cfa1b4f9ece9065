# ---------------------------------------------------------------------------
# floorplan.py  block placement, route lengths and wire loads
# ---------------------------------------------------------------------------
# klayout -zz -r layout/floorplan.py, which writes build/layout/r2r_floorplan.gds

import os
import re

import pya as db

BUILD = "build/layout"
LOGIC = "build/flow/results/sky130hd/r2r_ctrl/base/6_final.gds"
TECH = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.tech")

# ---------------------------------------------------------------- placement
# lower-left corner of each block's bounding box in um, and whether the
# block is mirrored top to bottom

PLACE = {
    "r2r_gmloop":  (0.0,   0.0,   True),
    "r2r_bias":    (189.0, 0.0,   True),
    "r2r_input":   (0.0,   110.0, False),
    "r2r_ctrl":    (0.0,   205.0, False),
    "r2r_fbnet":   (62.0,  205.0, False),
    "r2r_classab": (145.0, 205.0, False),
}

# macro pins on the outline
PINS = {
    "inp":   (0.0,   140.2),
    "out":   (175.0, 288.7),
    "ibias": (188.0, 0.0),
}

# ---------------------------------------------------------------- routes
# Each net runs as one trunk with a drop from every terminal to it, the
# trunk horizontal or vertical at the median of its terminals, whichever is
# shorter. Terminals are the blocks' port labels and the macro pins.

NETS = [
    ("vinn",   ["r2r_input.vinn", "r2r_fbnet.vinn"]),
    ("vsense", ["r2r_fbnet.vsense", "r2r_gmloop.vsense"]),
    ("out",    ["r2r_classab.out", "r2r_fbnet.out", "pin.out"]),
    ("inp",    ["r2r_input.inp", "pin.inp"]),
    ("dna",    ["r2r_input.dna", "r2r_classab.dna"]),
    ("dnb",    ["r2r_input.dnb", "r2r_classab.dnb"]),
    ("dpa",    ["r2r_input.dpa", "r2r_classab.dpa"]),
    ("dpb",    ["r2r_input.dpb", "r2r_classab.dpb"]),
    ("rna",    ["r2r_input.rna", "r2r_gmloop.rna"]),
    ("rnb",    ["r2r_input.rnb", "r2r_gmloop.rnb"]),
    ("rpa",    ["r2r_input.rpa", "r2r_gmloop.rpa"]),
    ("rpb",    ["r2r_input.rpb", "r2r_gmloop.rpb"]),
    ("va",     ["r2r_input.va", "r2r_gmloop.va"]),
    ("vb",     ["r2r_input.vb", "r2r_gmloop.vb"]),
    ("vctl_n", ["r2r_input.vctl_n", "r2r_gmloop.vctl_n"]),
    ("vctl_p", ["r2r_input.vctl_p", "r2r_gmloop.vctl_p"]),
    ("vbp",    ["r2r_bias.vbp", "r2r_gmloop.vbp"]),
    ("vt2",    ["r2r_bias.vt2", "r2r_gmloop.vt2"]),
    ("vcl_lo", ["r2r_bias.vcl_lo", "r2r_gmloop.vcl_lo"]),
    ("vcl_hi", ["r2r_bias.vcl_hi", "r2r_gmloop.vcl_hi"]),
    ("vbp_dv", ["r2r_bias.vbp_dv", "r2r_gmloop.vbp_dv"]),
    ("vbn_dv", ["r2r_bias.vbn_dv", "r2r_gmloop.vbn_dv"]),
    ("vcp",    ["r2r_bias.vcp", "r2r_gmloop.vcp", "r2r_classab.vcp"]),
    ("vcn",    ["r2r_bias.vcn", "r2r_gmloop.vcn", "r2r_classab.vcn"]),
    ("vabn",   ["r2r_bias.vabn", "r2r_gmloop.vabn", "r2r_classab.vabn"]),
    ("vabp",   ["r2r_bias.vabp", "r2r_gmloop.vabp", "r2r_classab.vabp"]),
    ("vfcn",   ["r2r_bias.vfcn", "r2r_gmloop.vfcn", "r2r_classab.vfcn"]),
    ("vfcp",   ["r2r_bias.vfcp", "r2r_gmloop.vfcp", "r2r_classab.vfcp"]),
    ("ibias",  ["pin.ibias", "r2r_bias.ibias", "r2r_gmloop.ibias"]),
    ("sel0",   ["r2r_ctrl.sel[0]", "r2r_fbnet.sel0"]),
    ("sel1",   ["r2r_ctrl.sel[1]", "r2r_fbnet.sel1"]),
    ("sel2",   ["r2r_ctrl.sel[2]", "r2r_fbnet.sel2"]),
]

# Routes are metal3, 0.4 um wide, taken over the metal2 of the blocks that
# they cross: the kit's overlap and fringe to metal2 give about twice the
# capacitance of the same wire over field.
LAYER = "metal3"
WIDTH = 0.4


def kit_capacitance():
    """aF per um of a WIDTH um wire of LAYER, over metal2, nominal extraction style."""
    text = open(TECH).read()
    extract = text[text.index("\nextract"):]
    nominal = extract[:extract.index("\n style", 10)] if "\n style" in extract[10:] else extract
    area = re.search(r"defaultoverlap\s+allm3 metal3 allm2 metal2\s+([\d.]+)", nominal)
    fringe = re.search(r"defaultsideoverlap\s+allm3 metal3 allm2 metal2\s+([\d.]+)", nominal)
    return float(area.group(1)) * WIDTH + 2 * float(fringe.group(1))


def load_blocks(top_layout):
    """The placed blocks in one top cell, their port labels and outlines."""
    ports = {}
    outlines = {}
    top = top_layout.create_cell("r2r_floorplan")
    for block, (x0, y0, mirrored) in PLACE.items():
        path = LOGIC if block == "r2r_ctrl" else os.path.join(BUILD, block + ".gds")
        if not os.path.exists(path):
            raise RuntimeError(f"floorplan: {path} is missing; run make layout (and make flow for the logic)")
        layout = db.Layout()
        layout.read(path)
        cell = layout.top_cell()
        box = cell.dbbox()
        if mirrored:
            place = db.DTrans(db.DTrans.M0, x0 - box.left, y0 + box.top)
        else:
            place = db.DTrans(x0 - box.left, y0 - box.bottom)
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    at = place * db.DPoint(shape.text.x * layout.dbu, shape.text.y * layout.dbu)
                    ports[f"{block}.{shape.text.string}"] = (at.x, at.y)
        copy = top_layout.create_cell(block)
        copy.copy_tree(cell)
        top.insert(db.DCellInstArray(copy.cell_index(), place))
        outlines[block] = (x0, y0, x0 + box.width(), y0 + box.height())
    for name, xy in PINS.items():
        ports[f"pin.{name}"] = xy
    return top, ports, outlines


def route(points):
    """trunk and drops as segments, and their length"""
    best = None
    for axis in (0, 1):
        along = sorted(p[axis] for p in points)
        across = sorted(p[1 - axis] for p in points)
        at = across[(len(across) - 1) // 2]
        ends = [[along[0], at], [along[-1], at]]
        segments = [tuple(tuple(e if axis == 0 else e[::-1]) for e in ends)]
        for p in points:
            foot = [p[axis], at]
            segments.append((tuple(p), tuple(foot if axis == 0 else foot[::-1])))
        length = sum(abs(a[0] - b[0]) + abs(a[1] - b[1]) for a, b in segments)
        if best is None or length < best[1]:
            best = (segments, length)
    return best


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top, ports, outlines = load_blocks(layout)
    marker = layout.layer(72, 20)
    per_um = kit_capacitance()

    print(f"kit: {LAYER} {WIDTH} um wide over metal2, {per_um:.1f} aF/um")
    print(f"{'block':<12} {'x':>7} {'y':>7} {'width':>7} {'height':>7} {'area':>8}")
    total = 0.0
    for block, (x1, y1, x2, y2) in outlines.items():
        area = (x2 - x1) * (y2 - y1)
        total += area
        print(f"{block:<12} {x1:7.1f} {y1:7.1f} {x2 - x1:7.1f} {y2 - y1:7.1f} {area:8.0f}")
    outline = [max(v[2] for v in outlines.values()), max(v[3] for v in outlines.values())]
    print(f"{'blocks':<12} {'':>31} {total:8.0f}")
    print(f"{'outline':<12} {'':>7} {'':>7} {outline[0]:7.1f} {outline[1]:7.1f} {outline[0] * outline[1]:8.0f}")

    print(f"\n{'net':<8} {'length um':>10} {'load fF':>8}")
    for net, terminals in NETS:
        missing = [t for t in terminals if t not in ports]
        if missing:
            raise RuntimeError(f"floorplan: no port label {', '.join(missing)}")
        segments, length = route([ports[t] for t in terminals])
        for a, b in segments:
            top.shapes(marker).insert(db.DPath([db.DPoint(*a), db.DPoint(*b)], 1.0))
        print(f"{net:<8} {length:10.0f} {length * per_um / 1000:8.1f}")

    layout.write(os.path.join(BUILD, "r2r_floorplan.gds"))

main()
