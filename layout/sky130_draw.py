"""SKY130 drawing primitives for the Laidra cores' gdstk scripts.

Layers (checked against libs.tech/klayout/tech/sky130A.lyp), grid snapping, rectangles, wires, cut
arrays, via stacks, poly and diffusion contacts, tap bars, MOS finger rows and labels, drawn into
the cell that start() opens; write() saves the GDS and the core's PNG. Each core's script
(layout/laidra_ncore.py, layout/laidra_pcore.py) draws its own devices and routes with these.
"""
import os
import subprocess

import gdstk

CELL = [None]


def start(name):
    """Open the cell that every primitive below draws into."""
    CELL[0] = gdstk.Cell(name)
    return CELL[0]


# sky130 GDS layers (layer, datatype), from libs.tech/klayout/tech/sky130A.lyp
DIFF, TAP, NWELL = (65, 20), (65, 44), (64, 20)
POLY, LICON, NPC = (66, 20), (66, 44), (95, 20)
NSDM, PSDM = (93, 44), (94, 20)
RPM, POLYRES = (86, 20), (66, 13)
LI, MCON = (67, 20), (67, 44)
M1, VIA1, M2, VIA2, M3, VIA3, M4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
CAPM = (89, 44)
LABEL = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

GRID = 0.005


def g(v):
    return round(round(v / GRID) * GRID, 3)


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((g(x0), g(x1)))
    y0, y1 = sorted((g(y0), g(y1)))
    CELL[0].add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def box(layer, x, y, w, h=None):
    """A w x h box centred at (x, y), the centre snapped to the grid (cuts keep their size)."""
    h = w if h is None else h
    x, y = g(x), g(y)
    rect(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def wire(layer, pts, w):
    """Manhattan wire through pts, square ends extended by w/2."""
    for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
        rect(layer, min(xa, xb) - w / 2, min(ya, yb) - w / 2, max(xa, xb) + w / 2, max(ya, yb) + w / 2)


def cuts(layer, size, space, x0, y0, x1, y1):
    """As many square cuts as fit in the box, centred in it."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-9) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
    sx = g((x0 + x1) / 2 - (nx - 1) * pitch / 2)
    sy = g((y0 + y1) / 2 - (ny - 1) * pitch / 2)
    for i in range(nx):
        for j in range(ny):
            box(layer, sx + i * pitch, sy + j * pitch, size)


# cut size and spacing: licon 0.17/0.17, mcon 0.17/0.19, via 0.15/0.17, via2 0.2/0.2, via3 0.2/0.2
CUT = {"licon": (LICON, 0.17, 0.17), "mcon": (MCON, 0.17, 0.19), "via1": (VIA1, 0.15, 0.17),
       "via2": (VIA2, 0.2, 0.2), "via3": (VIA3, 0.2, 0.2)}
LEVELS = ["li", "m1", "m2", "m3", "m4"]
METAL = {"li": LI, "m1": M1, "m2": M2, "m3": M3, "m4": M4}
CUT_ABOVE = {"li": "mcon", "m1": "via1", "m2": "via2", "m3": "via3"}
# landing pads: li 0.33 (licon + 0.08), met1/met2 0.4 (via enclosure 0.085 and more),
# met3/met4 0.5 (their 0.24 um2 minimum area)
PAD = {"li": 0.33, "m1": 0.4, "m2": 0.4, "m3": 0.5, "m4": 0.5}


def stack(x, y, lo, hi):
    """One cut per level from metal lo up to metal hi, with landing pads."""
    a, b = LEVELS.index(lo), LEVELS.index(hi)
    for lv in LEVELS[a:b + 1]:
        box(METAL[lv], x, y, PAD[lv])
    for lv in LEVELS[a:b]:
        layer, size, _ = CUT[CUT_ABOVE[lv]]
        box(layer, x, y, size)


def poly_contact(x, y):
    """Poly pad with one licon, npc and li pad."""
    box(POLY, x, y, 0.33)
    box(LICON, x, y, 0.17)
    box(NPC, x, y, 0.37)
    box(LI, x, y, 0.33)


def diff_strip(x, y0, y1, metals=("m1",), mw=0.4):
    """Contact column on a diffusion strip centred at x, li over it, metals above."""
    cuts(LICON, 0.17, 0.17, x - 0.085, y0 + 0.2, x + 0.085, y1 - 0.2)
    rect(LI, x - 0.165, y0 + 0.12, x + 0.165, y1 - 0.12)
    if metals:
        cuts(MCON, 0.17, 0.19, x - 0.085, y0 + 0.3, x + 0.085, y1 - 0.3)
        rect(M1, x - mw / 2, y0 + 0.1, x + mw / 2, y1 - 0.1)


def diff_row(x, y, w):
    """Contact row on a horizontal diffusion strip of width w centred at y: licons, li, mcons, met1."""
    cuts(LICON, 0.17, 0.17, x[0] + 0.2, y - 0.085, x[1] - 0.2, y + 0.085)
    rect(LI, x[0] + 0.12, y - 0.165, x[1] - 0.12, y + 0.165)
    cuts(MCON, 0.17, 0.19, x[0] + 0.3, y - 0.085, x[1] - 0.3, y + 0.085)
    rect(M1, x[0] + 0.1, y - 0.2, x[1] - 0.1, y + 0.2)


def tap_bar(x0, y0, x1, y1, kind="p", metal=True):
    rect(TAP, x0, y0, x1, y1)
    rect(PSDM if kind == "p" else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cuts(LICON, 0.17, 0.33, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
    rect(LI, x0, y0, x1, y1)
    if metal:
        cuts(MCON, 0.17, 0.33, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
        rect(M1, x0, y0, x1, y1)


def device(x0, y0, w, parts, kind, ext=(0.13, 0.13)):
    """A row of MOS fingers along x: parts is a list of ("sd", width) and ("g", length); the
    diffusion is w tall from y0, each gate's poly runs ext[0] below and ext[1] above it.
    Returns the centres of the S/D strips and of the gates."""
    x = x0
    sd, gates = [], []
    for kind_, width in parts:
        if kind_ == "g":
            rect(POLY, x, y0 - ext[0], x + width, y0 + w + ext[1])
            gates.append(x + width / 2)
        else:
            sd.append(x + width / 2)
        x += width
    rect(DIFF, x0, y0, x, y0 + w)
    rect(PSDM if kind == "p" else NSDM, x0 - 0.125, y0 - 0.125, x + 0.125, y0 + w + 0.125)
    return sd, gates, x


def label(lv, x, y, text):
    CELL[0].add(gdstk.Label(text, (g(x), g(y)), layer=LABEL[lv][0], texttype=LABEL[lv][1]))


PNG = """
import sys, klayout.lay as lay
v = lay.LayoutView()
v.load_layout(sys.argv[1], True)
v.load_layer_props(sys.argv[3])
v.max_hier()
v.zoom_fit()
v.save_image(sys.argv[2], int(sys.argv[4]), int(sys.argv[5]))
"""


def write(gds, png, size):
    """Save the cell as GDS (build/gds, never committed) and, unless png is "-", a PNG of it in the
    kit's layer colours through KLayout's Python module ($PYTHON_EXE)."""
    cell = CELL[0]
    os.makedirs(os.path.dirname(gds), exist_ok=True)
    lib = gdstk.Library("laidra", unit=1e-6, precision=1e-9)
    lib.add(cell)
    lib.write_gds(gds)
    bb = cell.bounding_box()
    print(f"{cell.name}: {bb[1][0] - bb[0][0]:.2f} x {bb[1][1] - bb[0][1]:.2f} um -> {gds}")
    if png != "-":
        lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "sky130A/libs.tech/klayout/tech/sky130A.lyp")
        py = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
        os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
        subprocess.run([py, "-c", PNG, gds, png, lyp, str(size[0]), str(size[1])], check=True)
        print(f"-> {png}")
