"""Laidra NMOS core layout (laidra_ncore).

Draws the 12 nfet fingers of laidra_nout in one row with a VSS-tied dummy gate at each end and a
VSS tap ring, their 12 MIM coupling capacitors and 12 switched poly bleeders in a chevron above the
row, and laidra_dfgn (MR1, MC1, Mdn1) with the bleeder-switch buffer to the left. Writes
build/gds/laidra_ncore.gds and a small PNG of the core to doc/laidra_ncore.png.
Usage: python3 layout/laidra_ncore.py [GDS] [PNG]   (run from the project's root)
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sky130_draw import *  # noqa: E402,F401,F403  (the kit's layers and drawing primitives)

cell = start("laidra_ncore")

# ---------------------------------------------------------------- finger row
W, L = 20.0, 0.15          # finger size, fixed by the schematic
S_W = 1.0                  # source: room for a 0.7 um met1/met2 strip (two fingers' current)
D_W = 1.77                 # drain: 0.8 um contact-to-gate on each side (the pad diode's ad)
E_W = 0.5                  # end diffusion beyond each dummy gate, tied to VSS
GROUPS = [4, 3, 2, 4, 1, 4, 4, 0, 4, 2, 3, 4]   # gate order along the row, mirrored about its middle

seq = ["E", "dummy"]       # along x: E | dummy | S G D G S ... S | dummy | E
for k in range(12):
    seq += ["S" if k % 2 == 0 else "D", "G"]
seq += ["S", "dummy", "E"]
widths = {"E": E_W, "dummy": L, "S": S_W, "D": D_W, "G": L}
x = 0.0
regions = []
for r in seq:
    regions.append((r, x, x + widths[r]))
    x += widths[r]
ROW_X1 = x
XC = ROW_X1 / 2            # the row's middle (centre of the middle source)
gx = [(a + b) / 2 for r, a, b in regions if r == "G"]
gd = [(a + b) / 2 for r, a, b in regions if r == "dummy"]
YH = W + 0.55              # gate contact row, 0.46 um clear of the diffusion

rect(DIFF, 0, 0, ROW_X1, W)
rect(NSDM, -0.125, -0.125, ROW_X1 + 0.125, W + 0.125)
rect(NPC, gd[0] - 0.185, YH - 0.185, gd[1] + 0.185, YH + 0.185)
for r, a, b in regions:
    c = (a + b) / 2
    if r in ("G", "dummy"):
        rect(POLY, a, -0.13, b, YH)
        poly_contact(c, YH)
    if r == "G":
        stack(c, YH, "li", "m2")
    elif r == "D":
        # drain: 1.2 um met1, met2, met3 strips stacked up to the met4 pad plate (two fingers'
        # share of the 0.33 A peak, about 55 mA, is about 15 mA per um of strip)
        diff_strip(c, 0, W, mw=1.2)
        for lo, cut, sz, sp in (("m2", VIA1, 0.15, 0.17), ("m3", VIA2, 0.2, 0.2), ("m4", VIA3, 0.2, 0.2)):
            for dx in (-0.3, 0.3):
                cuts(cut, sz, sp, c + dx - sz / 2, 0.3, c + dx + sz / 2, W - 0.3)
            if lo != "m4":
                rect(METAL[lo], c - 0.6, 0.1, c + 0.6, W - 0.1)
    elif r == "S":
        # source: 0.7 um met1 and met2 strips run down into the VSS bus (about 40 mA/um at the peak)
        diff_strip(c, 0, W, metals=None)
        cuts(MCON, 0.17, 0.19, c - 0.085, 0.3, c + 0.085, W - 0.3)
        cuts(VIA1, 0.15, 0.17, c - 0.075, 0.3, c + 0.075, W - 0.3)
        rect(M1, c - 0.35, -1.0, c + 0.35, W - 0.1)
        rect(M2, c - 0.35, -1.0, c + 0.35, W - 0.1)
    elif r == "E":
        diff_strip(c, 0, W, metals=None)
        cuts(MCON, 0.17, 0.19, c - 0.085, 0.3, c + 0.085, W - 0.3)
        rect(M1, c - 0.2, -1.0, c + 0.2, W - 0.1)
# dummy gates: li from each end diffusion up to the dummy's contact (all VSS)
for (r, a, b), d in ((regions[0], gd[0]), (regions[-1], gd[1])):
    e = (a + b) / 2
    rect(LI, min(e, d) - 0.165, YH - 0.165, max(e, d) + 0.165, YH + 0.165)
    rect(LI, e - 0.165, W - 0.2, e + 0.165, YH)

# ---------------------------------------------------------------- taps and VSS bus
RING = (-1.0, -1.0, ROW_X1 + 1.0, W + 1.7)      # tap ring outer box: 0.5 um from the diffusion



rx0, ry0, rx1, ry1 = RING
tap_bar(rx0, ry1 - 0.5, rx1, ry1)                # north
tap_bar(rx0, ry0 + 0.5, rx0 + 0.5, ry1 - 0.5)    # west
tap_bar(rx1 - 0.5, ry0 + 0.5, rx1, ry1 - 0.5)    # east

# ---------------------------------------------------------------- gate routes and MIM chevron
MIM = 6.0                   # schematic cap_mim_m3_1 w = l = 6
PITCH = 7.6                 # capm + 0.14 met3 surround + 1.34 to the next (unrelated) met3, rounded up
PL = MIM + 0.28             # bottom plate (met3) side
X = [XC + PITCH * (k - 5.5) for k in range(12)]
JOIN_Y = {4: W + 1.85, 3: W + 2.65, 2: W + 3.45}  # met3 lines joining each group's fingers
YR0 = W + 4.45              # first turn of the fan-out, above the join lines
nest = [k if k < 6 else 11 - k for k in range(12)]          # 0 = outermost pair
yr = [YR0 + 0.7 * j for j in range(6)]
# equal routes: every gate route is as long as every other (vertical + horizontal + vertical),
# so each MIM sits lower by its horizontal run: a chevron
dxs = [abs(X[k] - gx[k]) for k in range(12)]
C = max(yr[nest[k]] + 1.0 + dxs[k] for k in range(12))
ybot = [C - dxs[k] for k in range(12)]       # via2 at the end of each route
ROUTE_W = 0.3

LSEG = 76.925               # 13 series segments = 1000.0 um of res_high_po_0p35 (schematic l=1000)
NSEG = 13
SEG_P = 0.56                # 0.35 poly + 0.21 precision-resistor spacing
HEAD = 2.08                 # licon 0.19 x 2.0 in each head, 0.08 surround

sw_y = []                   # each switch's diffusion bottom, for the VSS and nbl lines
for k in range(12):
    grp = GROUPS[k]
    # route: up from the gate, across at its nesting height, up to its MIM
    wire(M2, [(gx[k], YH), (gx[k], yr[nest[k]]), (X[k], yr[nest[k]]), (X[k], ybot[k])], ROUTE_W)
    if grp in JOIN_Y:
        stack(gx[k], JOIN_Y[grp], "m2", "m3")
    stack(X[k], ybot[k], "m2", "m3")
    # MIM: met3 bottom plate (gate net) with a tab down to the route, capm, via3 to the met4 top plate
    pb = ybot[k] + 0.6
    rect(M3, X[k] - PL / 2, pb, X[k] + PL / 2, pb + PL)
    rect(M3, X[k] - 0.25, ybot[k] - 0.25, X[k] + 0.25, pb + 0.1)
    rect(CAPM, X[k] - MIM / 2, pb + 0.14, X[k] + MIM / 2, pb + 0.14 + MIM)
    cuts(VIA3, 0.2, 0.6, X[k] - MIM / 2 + 0.3, pb + 0.44, X[k] + MIM / 2 - 0.3, pb + MIM - 0.16)
    ptop = pb + PL
    # bleeder column above the MIM; the right half is the mirror image of the left
    s = 1 if k < 6 else -1
    yb0 = ptop + 1.0 + HEAD                       # body start of every segment
    yt = yb0 + LSEG
    segx = [X[k] + s * (-3.36 + SEG_P * i) for i in range(NSEG)]
    for i, sxi in enumerate(segx):
        rect(POLY, sxi - 0.175, yb0 - HEAD, sxi + 0.175, yt + HEAD)
        rect(POLYRES, sxi - 0.175, yb0, sxi + 0.175, yt)
        for y0 in (yb0 - 2.0, yt):
            rect(LICON, sxi - 0.095, y0, sxi + 0.095, y0 + 2.0)
    for i in range(NSEG - 1):                     # li jumpers: tops of 0-1, 2-3..; bottoms of 1-2, 3-4..
        y0, y1 = (yt - 0.08, yt + HEAD) if i % 2 == 0 else (yb0 - HEAD, yb0 + 0.08)
        rect(LI, segx[i] - 0.175, y0, segx[i + 1] + 0.175, y1)
    rect(LI, segx[0] - 0.175, yb0 - HEAD, segx[0] + 0.175, yb0 + 0.08)
    cx0, cx1 = X[k] - PITCH / 2, X[k] + PITCH / 2
    for lay in (RPM, PSDM, NPC):
        rect(lay, cx0, yb0 - HEAD - 0.3, cx1, yt + HEAD + 0.3)
    # gate end of the bleeder: stack from the first head down to the MIM plate's tab
    stack(segx[0], yb0 - 1.0, "li", "m3")
    rect(M3, segx[0] - s * 0.25, ptop - 0.3, X[k] - s * 2.5, yb0 - 0.75)
    # switch nfet 1/0.15 above the column: source and its own tap (joined by li) to VSS, gate nbl,
    # drain nb_k
    sy = yt + HEAD + 0.9                          # clear of the resistor head (0.48) and its psdm (0.38)
    xs_src, xs_g, xs_d, xs_tap = (X[k] + s * v for v in (1.75, 2.075, 2.4, 0.85))
    rect(DIFF, X[k] + s * 1.5, sy, X[k] + s * 2.65, sy + 1.0)
    rect(NSDM, X[k] + s * 1.375, sy - 0.125, X[k] + s * 2.775, sy + 1.125)
    rect(POLY, xs_g - 0.075, sy - 0.13, xs_g + 0.075, sy + 1.45)
    poly_contact(xs_g, sy + 1.45)
    stack(xs_g, sy + 1.45, "li", "m2")
    tap_x0, tap_x1 = X[k] + s * 0.6, X[k] + s * 1.1
    rect(TAP, tap_x0, sy, tap_x1, sy + 1.0)
    rect(PSDM, tap_x0 - s * 0.125, sy - 0.125, tap_x1 + s * 0.125, sy + 1.125)
    for xc_ in (xs_src, xs_d, xs_tap):
        cuts(LICON, 0.17, 0.17, xc_ - 0.085, sy + 0.2, xc_ + 0.085, sy + 0.8)
    rect(LI, min(xs_tap, xs_src) - 0.165, sy + 0.12, max(xs_tap, xs_src) + 0.165, sy + 0.88)
    cuts(MCON, 0.17, 0.19, xs_tap - 0.085, sy + 0.3, xs_tap + 0.085, sy + 0.7)
    rect(LI, xs_d - 0.165, sy + 0.12, xs_d + 0.165, sy + 0.88)
    # drain to the last segment's free head, over the jumpers' ends (0.2 um clear)
    rect(LI, segx[-1] - 0.175, yt - 0.08, segx[-1] + 0.175, yt + HEAD + 0.53)
    rect(LI, min(xs_d, segx[-1]) - 0.175, yt + HEAD + 0.2, max(xs_d, segx[-1]) + 0.175, yt + HEAD + 0.53)
    rect(LI, xs_d - 0.165, yt + HEAD + 0.2, xs_d + 0.165, sy + 0.5)
    sw_y.append(sy)

# VSS (met1) and nbl (met2) lines along the switch row, a staircase over the chevron
XL = X[0] - PITCH / 2 - 1.4           # left edge lines, clear of column 0
vss_pts, nbl_pts = [(XL, -1.0)], [(XL + 0.9, 2.6)]
vss_pts.append((XL, sw_y[0] + 0.5))
nbl_pts.append((XL + 0.9, sw_y[0] + 1.45))
for k in range(12):
    bx0, bx1 = X[k] - PITCH / 2, X[k] + PITCH / 2
    vss_pts += [(bx0, sw_y[k] + 0.5), (bx1, sw_y[k] + 0.5)]
    nbl_pts += [(bx0, sw_y[k] + 1.45), (bx1, sw_y[k] + 1.45)]
wire(M1, vss_pts, 0.4)
wire(M2, nbl_pts, 0.4)

# ---------------------------------------------------------------- group joins and labels
for grp, y in JOIN_Y.items():
    mem = [gx[k] for k in range(12) if GROUPS[k] == grp]
    rect(M3, min(mem) - 0.25, y - 0.25, max(mem) + 0.25, y + 0.25)
    label("m3", min(mem), y, f"NG{grp}")
for grp in (0, 1):
    k = GROUPS.index(grp)
    label("m2", gx[k], YR0 - 0.5, f"NG{grp}")

# ---------------------------------------------------------------- PAD plate (met4)
# the row's drains and every MIM's top plate; each route runs under it for the same length
rect(M4, 0.5, 0.1, ROW_X1 - 0.5, YR0 + 0.2)
for k in range(12):
    rect(M4, X[k] - PITCH / 2, YR0, X[k] + PITCH / 2, ybot[k] + 0.6 + PL)
label("m4", XC, W / 2, "PAD")

# ---------------------------------------------------------------- laidra_dfgn and the buffer
# Mdn1: two 15 um fingers (S G D G S), gate NDF, drain NFOOT
MX = -3.6
rect(DIFF, MX, 0.5, MX + 1.8, 15.5)
rect(NSDM, MX - 0.125, 0.375, MX + 1.925, 15.625)
for a in (MX + 0.5, MX + 1.15):
    rect(POLY, a, 0.37, a + 0.15, 16.13)
rect(POLY, MX + 0.5, 15.8, MX + 1.3, 16.13)
rect(POLY, MX + 0.735, 15.8, MX + 1.065, 16.23)
poly_contact(MX + 0.9, 16.23)
stack(MX + 0.9, 16.23, "li", "m1")
for c in (MX + 0.25, MX + 1.55):
    diff_strip(c, 0.5, 15.5, metals=None)
    cuts(MCON, 0.17, 0.19, c - 0.085, 0.8, c + 0.085, 15.2)
    rect(M1, c - 0.2, -1.0, c + 0.2, 15.4)
diff_strip(MX + 0.9, 0.5, 15.5, mw=0.3)
label("m1", MX + 0.9, 8.0, "NFOOT")

# MC1: nfet 8 x 8 MOS capacitor, gate NDF, source and drain VSS
CX = -13.0
rect(DIFF, CX, 0.5, CX + 8.0, 9.5)
rect(NSDM, CX - 0.125, 0.375, CX + 8.125, 9.625)
rect(POLY, CX - 0.13, 1.0, CX + 8.13, 9.0)
rect(POLY, CX - 0.8, 4.835, CX, 5.165)
poly_contact(CX - 0.6, 5.0)
stack(CX - 0.6, 5.0, "li", "m1")
for yc in (0.75, 9.25):
    cuts(LICON, 0.17, 0.17, CX + 0.2, yc - 0.085, CX + 7.8, yc + 0.085)
    rect(LI, CX + 0.12, yc - 0.165, CX + 7.88, yc + 0.165)
    cuts(MCON, 0.17, 0.19, CX + 0.3, yc - 0.085, CX + 7.7, yc + 0.085)
    rect(M1, CX + 0.1, yc - 0.2, CX + 7.9, yc + 0.2)
rect(M1, CX + 0.1, -1.0, CX + 0.5, 9.45)                     # both plates down to the bus
rect(M1, CX + 7.5, -1.0, CX + 7.9, 9.45)

# MR1: two pfet 0.5/20 segments in their own n-well with an n-tap, gates VSS
RX = [-19.5, -17.5]
NW = (-21.4, 0.6, -16.6, 22.3)
rect(NWELL, *NW)
tap_bar(-21.0, 1.0, -20.5, 21.9, kind="n")
for a in RX:
    rect(DIFF, a, 1.0, a + 0.5, 21.9)
    rect(PSDM, a - 0.125, 0.875, a + 0.625, 22.025)
    rect(POLY, a - 0.13, 1.45, a + 0.63, 21.45)
    for yc in (1.225, 21.675):
        box(LICON, a + 0.25, yc, 0.17)
        box(LI, a + 0.25, yc, 0.33)
rect(POLY, RX[0] + 0.63, 10.8, RX[1] - 0.13, 11.2)
poly_contact(-18.25, 11.0)
stack(-18.25, 11.0, "li", "m1")
wire(M1, [(-18.25, 11.0), (-18.25, -1.0)], 0.3)                # gates to VSS
rect(LI, RX[0] + 0.085, 1.06, RX[1] + 0.415, 1.39)             # mr1_m: the two bottoms joined
rect(LI, -20.915, 21.51, RX[0] + 0.415, 21.84)                 # MR1a top to the n-tap: VDD
stack(RX[1] + 0.25, 21.675, "li", "m1")                        # MR1b top: NDF
wire(M1, [(RX[1] + 0.25, 21.675), (-14.4, 21.675), (-14.4, 5.0), (CX - 0.6, 5.0)], 0.3)
wire(M1, [(-14.4, 17.0), (MX + 0.9, 17.0), (MX + 0.9, 16.23)], 0.3)
label("m1", -14.4, 17.0, "NDF")

# bleeder-switch buffer: NRDY -> inverter -> nrdyb -> inverter -> nbl (nfet 0.42, pfet 0.55, L 0.15)
IX = [-30.0, -27.5]
NY, PY = 1.0, 3.0
rect(NWELL, IX[0] - 0.5, 2.7, IX[1] + 1.65, 4.9)
tap_bar(IX[0], 4.1, IX[1] + 1.15, 4.5, kind="n")
for i, x0 in enumerate(IX):
    rect(DIFF, x0, NY, x0 + 1.15, NY + 0.42)
    rect(NSDM, x0 - 0.125, NY - 0.125, x0 + 1.275, NY + 0.545)
    rect(DIFF, x0, PY, x0 + 1.15, PY + 0.55)
    rect(PSDM, x0 - 0.125, PY - 0.125, x0 + 1.275, PY + 0.675)
    rect(POLY, x0 + 0.5, NY - 0.13, x0 + 0.65, PY + 0.68)
    rect(POLY, x0 + 0.1, 1.835, x0 + 0.5, 2.165)
    poly_contact(x0 + 0.25, 2.0)
    for yc in (NY + 0.21, PY + 0.275):
        for xc_ in (x0 + 0.25, x0 + 0.9):
            box(LICON, xc_, yc, 0.17)
            box(LI, xc_, yc, 0.33)
    rect(LI, x0 + 0.735, NY + 0.045, x0 + 1.065, PY + 0.44)         # output: both drains
    rect(LI, x0 + 0.085, PY + 0.11, x0 + 0.415, 4.5)                 # pfet source to the n-tap
    rect(LI, x0 + 0.085, 0.0, x0 + 0.415, NY + 0.375)                # nfet source down to VSS
    stack(x0 + 0.25, 0.0, "li", "m1")
    rect(M1, x0 + 0.05, -1.0, x0 + 0.45, 0.0)
rect(LI, IX[0] + 0.9, 1.835, IX[1] + 0.25, 2.165)                    # nrdyb
stack(IX[0] + 0.25, 2.0, "li", "m1")
rect(M1, IX[0] - 1.0, 1.8, IX[0] + 0.45, 2.2)
label("m1", IX[0] - 0.8, 2.0, "NRDY")
stack(IX[1] + 0.9, 2.6, "li", "m2")                                   # nbl up to the switch row
wire(M2, [(IX[1] + 0.9, 2.6), (XL + 0.9, 2.6)], 0.4)
# VDD: the buffer's n-tap to MR1's n-tap
wire(M1, [(IX[1] + 1.0, 4.3), (-20.75, 4.3)], 0.4)
label("m1", -22.5, 4.3, "VDD")

# ---------------------------------------------------------------- VSS tap strip and bus
BX0, BX1 = XL - 0.6, X[11] + PITCH / 2 + 0.6
tap_bar(BX0, -1.0, BX1, -0.5)
# 7.5 um of met1 and met2 along the cell: the whole 0.33 A peak at about 22 mA/um
rect(M1, BX0, -8.0, BX1, -0.5)
rect(M2, BX0, -8.0, BX1, -0.5)
cuts(VIA1, 0.15, 0.45, BX0 + 0.3, -7.7, BX1 - 0.3, -1.6)
label("m1", XC, -4.0, "VSS")

# ---------------------------------------------------------------- output
gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/laidra_ncore.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/laidra_ncore.png"
write(gds, png, (480, 780))
