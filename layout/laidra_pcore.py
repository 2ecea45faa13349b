"""Laidra PMOS core layout (laidra_pcore).

Draws the 12 pfet fingers of laidra_pout in one row (dummy gates tied to VDD at both ends) inside an
n-well with an n-tap ring; beside them, in the same n-well, Mdp1 and MC2 of laidra_dfgp, the 12
switched poly bleeders with their group switches, and a p-substrate hole holding MR2 in its own VSS
tap ring and the switch-gate logic's nfets. A VSS p-tap ring encloses the n-well; above its north
bar the PG nets meet in a channel of met3 lines, under the 12 MOS coupling capacitors. Writes
build/gds/laidra_pcore.gds and a small PNG of the core to doc/laidra_pcore.png.
Usage: python3 layout/laidra_pcore.py [GDS] [PNG]   (run from the project's root; PNG "-" for none)
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sky130_draw import *  # noqa: E402,F401,F403  (the kit's layers and drawing primitives)

cell = start("laidra_pcore")

# ---------------------------------------------------------------- finger row
W, L = 86.0, 0.18          # finger size, fixed by the schematic
S_W = 1.0                  # source: room for a 0.7 um met1 strip (two fingers' current)
D_W = 1.77                 # drain: 0.8 um contact-to-gate on each side (the pad diode's ad)
E_W = 0.5                  # end diffusion beyond each dummy gate, tied to VDD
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
gx = [(a + b) / 2 for r, a, b in regions if r == "G"]
gd = [(a + b) / 2 for r, a, b in regions if r == "dummy"]
sdx = [(a + b) / 2 for r, a, b in regions if r in ("S", "D")]   # free columns for met2 above the row
YH = W + 0.55              # gate contact row, 0.46 um clear of the diffusion

rect(DIFF, 0, 0, ROW_X1, W)
rect(PSDM, -0.125, -0.125, ROW_X1 + 0.125, W + 0.125)
rect(NPC, gd[0] - 0.185, YH - 0.185, gd[1] + 0.185, YH + 0.185)
for r, a, b in regions:
    c = (a + b) / 2
    if r in ("G", "dummy"):
        rect(POLY, a, -0.13, b, YH)
        poly_contact(c, YH)
    if r == "G":
        stack(c, YH, "li", "m2")
    elif r == "D":
        # drain: a 0.5 um met1 strip and via pillars every 1.2 um up to the met4 pad plate (two
        # fingers' share of a 0.33 A PD peak, about 55 mA, is under 1 mA a pillar); no met2 or
        # met3 strips, so that the pad couples little to the sources in the supply ramp
        diff_strip(c, 0, W, mw=0.5)
        for j in range(int((W - 1.0) / 1.2) + 1):
            stack(c, 0.6 + 1.2 * j, "m1", "m4")
    elif r == "S":
        # source: a 0.7 um met1 strip down into the VDD bus (two fingers' ND-zap current, about
        # 10 mA, is 15 mA/um)
        diff_strip(c, 0, W, metals=None)
        cuts(MCON, 0.17, 0.19, c - 0.085, 0.3, c + 0.085, W - 0.3)
        rect(M1, c - 0.35, -1.0, c + 0.35, W - 0.1)
    elif r == "E":
        diff_strip(c, 0, W, metals=None)
        cuts(MCON, 0.17, 0.19, c - 0.085, 0.3, c + 0.085, W - 0.3)
        rect(M1, c - 0.2, -1.0, c + 0.2, W - 0.1)
# dummy gates: li from each end diffusion up to the dummy's contact (all VDD)
for (r, a, b), d in ((regions[0], gd[0]), (regions[-1], gd[1])):
    e = (a + b) / 2
    rect(LI, min(e, d) - 0.165, YH - 0.165, max(e, d) + 0.165, YH + 0.165)
    rect(LI, e - 0.165, W - 0.2, e + 0.165, YH)
# PAD plate (met4) over the drains
rect(M4, 0.5, 0.1, ROW_X1 - 0.5, W - 0.1)
label("m4", ROW_X1 / 2, W / 2, "PAD")

# ---------------------------------------------------------------- n-well, n-taps, VDD bus
XR0 = ROW_X1 + 1.6          # the right region: Mdp1, MC2, the logic, switches and bleeders
XV_VDD = 45.75              # the right edge n-tap bar with its VDD met2 strap
NX0, NX1 = -1.3, XV_VDD + 0.55               # n-well sides
NY0, NY1 = -8.4, W + 1.9                     # n-well bottom (under the VDD bus) and top
HX0, HY0, HX1, HY1 = 29.4, 12.0, 45.0, 39.0  # p-substrate hole for MR2 and the logic's nfets
rect(NWELL, NX0, NY0, NX1, HY0)
rect(NWELL, NX0, HY1, NX1, NY1)
rect(NWELL, NX0, HY0, HX0, HY1)
rect(NWELL, HX1, HY0, NX1, HY1)
# n-tap ring of the finger row: north, west and east bars; the south bar is the strip along the bus
tap_bar(-1.0, W + 1.2, ROW_X1 + 1.0, W + 1.7, kind="n")
tap_bar(-1.0, -0.5, -0.5, W + 1.2, kind="n")
tap_bar(ROW_X1 + 0.5, -0.5, ROW_X1 + 1.0, W + 1.2, kind="n")
tap_bar(NX0 + 0.3, -1.0, NX1 - 0.3, -0.5, kind="n")
tap_bar(NX0 + 0.3, -8.0, NX1 - 0.3, -7.5, kind="n")
# the right edge n-tap bar, with the VDD met2 strap over it
tap_bar(XV_VDD - 0.25, -0.5, XV_VDD + 0.25, W + 1.2, kind="n")
cuts(VIA1, 0.15, 0.45, XV_VDD - 0.075, 0.0, XV_VDD + 0.075, W + 0.9)
rect(M2, XV_VDD - 0.25, -8.0, XV_VDD + 0.25, W + 1.0)
# VDD bus: 7.5 um of met1 and met2 along the cell, the whole 0.33 A peak at about 22 mA/um
BX0, BX1 = NX0 + 0.1, NX1 - 0.1
rect(M1, BX0, -8.0, BX1, -0.5)
rect(M2, BX0, -8.0, BX1, -0.5)
cuts(VIA1, 0.15, 0.45, BX0 + 0.3, -7.7, BX1 - 0.3, -1.6)
label("m1", ROW_X1 / 2, -4.0, "VDD")

# ---------------------------------------------------------------- Mdp1: six 33.335 um fingers
# S G D G S ... S, gates PDF joined by a poly bar under the diffusion, drains PHEAD joined at the top
MDP_W = 33.335              # 6 x 33.335 = 200.01 um (schematic w=200)
parts = []
for i in range(6):
    parts += [("sd", 0.6), ("g", 0.15)]
parts += [("sd", 0.6)]
msd, mg, mx1 = device(XR0, 1.0, MDP_W, parts, "p", ext=(0.75, 0.13))
rect(POLY, mg[0] - 0.075, 0.25, mx1 + 0.6, 0.6)
poly_contact(mx1 + 0.36, 0.425)
stack(mx1 + 0.36, 0.425, "li", "m2")
for i, c in enumerate(msd):
    diff_strip(c, 1.0, 1.0 + MDP_W, metals=None)
    cuts(MCON, 0.17, 0.19, c - 0.085, 1.3, c + 0.085, MDP_W + 0.7)
    if i % 2 == 0:          # sources: met1 down into the VDD bus
        rect(M1, c - 0.2, -1.0, c + 0.2, MDP_W + 0.9)
    else:                   # drains: met1 up to the PHEAD bar
        rect(M1, c - 0.2, 1.1, c + 0.2, MDP_W + 1.85)
PH_Y = MDP_W + 1.65
rect(M1, msd[1] - 0.2, PH_Y - 0.2, msd[5] + 0.2, PH_Y + 0.2)
label("m1", msd[3], PH_Y, "PHEAD")

# ---------------------------------------------------------------- MC2: pfet 8 x 8 MOS capacitor
# gate PDF, source and drain VDD
CX = mx1 + 1.8
rect(DIFF, CX, 1.0, CX + 8.0, 10.0)
rect(PSDM, CX - 0.125, 0.875, CX + 8.125, 10.125)
rect(POLY, CX - 0.13, 1.5, CX + 8.13, 9.5)
rect(POLY, CX - 0.8, 5.335, CX, 5.665)
poly_contact(CX - 0.6, 5.5)
stack(CX - 0.6, 5.5, "li", "m2")
for yc in (1.25, 9.75):
    diff_row((CX, CX + 8.0), yc, 0.5)
rect(M1, CX + 0.1, -1.0, CX + 0.5, 9.95)                      # both plates down to the VDD bus
rect(M1, CX + 7.5, -1.0, CX + 7.9, 9.95)

# ---------------------------------------------------------------- MR2 in its own VSS tap ring
# four nfet 1/20 segments side by side in the hole, gates VDD (a poly bar across the middle),
# in series by li jumpers: a (PDF) bottom, a-b top, b-c bottom, c-d top, d (VSS) bottom
tap_bar(HX0 + 0.3, HY0 + 0.3, HX0 + 0.8, HY1 - 0.8)          # west
tap_bar(HX0 + 0.3, HY1 - 0.8, HX1 - 0.3, HY1 - 0.3)          # north, also the logic's
tap_bar(HX0 + 0.8, HY0 + 0.3, 38.4, HY0 + 0.8)               # south
tap_bar(37.9, HY0 + 0.8, 38.4, HY1 - 0.8)                    # east, between MR2 and the logic
MRX = [30.7 + 1.9 * i for i in range(4)]
MR_Y0, MR_W, MR_L = 13.3, 1.0, 20.0
for a in MRX:
    rect(DIFF, a, MR_Y0, a + MR_W, MR_Y0 + MR_L + 0.9)
    rect(NSDM, a - 0.125, MR_Y0 - 0.125, a + MR_W + 0.125, MR_Y0 + MR_L + 1.025)
    rect(POLY, a - 0.13, MR_Y0 + 0.45, a + MR_W + 0.13, MR_Y0 + 0.45 + MR_L)
    for yc in (MR_Y0 + 0.225, MR_Y0 + MR_L + 0.675):
        cuts(LICON, 0.17, 0.17, a + 0.2, yc - 0.085, a + MR_W - 0.2, yc + 0.085)
        rect(LI, a + 0.085, yc - 0.165, a + MR_W - 0.085, yc + 0.165)
MR_YB, MR_YT = MR_Y0 + 0.225, MR_Y0 + MR_L + 0.675
rect(LI, MRX[0] + 0.085, MR_YT - 0.165, MRX[1] + MR_W - 0.085, MR_YT + 0.165)   # mr2_1
rect(LI, MRX[1] + 0.085, MR_YB - 0.165, MRX[2] + MR_W - 0.085, MR_YB + 0.165)   # mr2_2
rect(LI, MRX[2] + 0.085, MR_YT - 0.165, MRX[3] + MR_W - 0.085, MR_YT + 0.165)   # mr2_3
rect(LI, MRX[3] + 0.335, HY0 + 0.8, MRX[3] + 0.665, MR_YB)                     # d to VSS
ym = MR_Y0 + 0.45 + MR_L / 2
rect(POLY, MRX[0] + MR_W, ym - 0.2, MRX[3], ym + 0.2)
poly_contact(MRX[3] - 0.45, ym)
stack(MRX[3] - 0.45, ym, "li", "m2")
# gates to VDD: met2 to Mdp1's last source strip
wire(M2, [(MRX[3] - 0.45, ym), (msd[6], ym)], 0.3)
stack(msd[6], ym, "m1", "m2")
# PDF: Mdp1's gate, MC2's gate and MR2's a end
stack(MRX[0] + 0.5, MR_YB, "li", "m2")
wire(M2, [(mx1 + 0.36, 0.425), (mx1 + 0.36, 5.5), (CX - 0.6, 5.5), (CX - 0.6, MR_YB),
          (MRX[0] + 0.5, MR_YB)], 0.3)
label("m2", CX - 0.6, 8.0, "PDF")

# ---------------------------------------------------------------- switch-gate logic
# nx = NOT((NDF & RDY) | CG), swg = NOT(nx); nfets in the hole over the n-well's edge, pfets under it
LX0 = 38.7
NYN, NYP = HY0 + 0.5, HY0 - 2.0          # nfet row bottom, pfet row bottom
YC = HY0 - 0.45                          # input contact row
# NOR nfets: VSS | CG | nx | NDF | nxs | RDY | VSS, all 0.42/0.15
nsd, ngt, _ = device(LX0, NYN, 0.42, [("sd", 0.45), ("g", 0.15), ("sd", 0.65), ("g", 0.15),
                                      ("sd", 0.65), ("g", 0.15), ("sd", 0.45)], "n",
                     ext=(NYN - YC, 0.13))
# NOR pfets: VDD | CG | nxm | NDF | nx | RDY | nxm, 1/0.15 (CG) and 1/0.2 (NDF, RDY)
psd, pgt, _ = device(LX0, NYP, 1.0, [("sd", 0.45), ("g", 0.15), ("sd", 0.625), ("g", 0.2),
                                     ("sd", 0.6), ("g", 0.2), ("sd", 0.45)], "p",
                     ext=(0.13, YC - NYP - 1.0))
for xg, name in zip(ngt, ("CG", "NDF", "RDY")):
    poly_contact(xg, YC)
    box(MCON, xg, YC, 0.17)
    box(M1, xg, YC, 0.4)
    label("m1", xg, YC, name)
rect(NPC, ngt[0] - 0.185, YC - 0.185, ngt[2] + 0.185, YC + 0.185)
NYC, PYC = NYN + 0.21, NYP + 0.5
for c in (nsd[0], nsd[1], nsd[3]):
    box(LICON, c, NYC, 0.17)
    box(LI, c, NYC, 0.33)
for c in (nsd[0], nsd[3]):                                   # VSS up to the logic's tap bar
    rect(LI, c - 0.165, NYC, c + 0.165, HY0 + 5.0)
for c in psd:
    cuts(LICON, 0.17, 0.17, c - 0.085, NYP + 0.2, c + 0.085, NYP + 0.8)
    rect(LI, c - 0.165, NYP + 0.12, c + 0.165, NYP + 0.88)
rect(LI, psd[0] - 0.165, NYP - 1.1, psd[0] + 0.165, NYP + 0.5)   # VDD down to the n-tap bar
rect(LI, psd[1] - 0.165, NYP - 0.45, psd[1] + 0.165, NYP + 0.5)  # nxm: both strips, under the row
rect(LI, psd[3] - 0.165, NYP - 0.45, psd[3] + 0.165, NYP + 0.5)
rect(LI, psd[1] - 0.165, NYP - 0.45, psd[3] + 0.165, NYP - 0.12)
# inverter: nfet 2 x 4/0.15 (swg | nx | VSS | nx | swg), pfet 0.55/0.2 (swg | nx | VDD)
IX = LX0 + 3.35
isd, igt, _ = device(IX, NYN, 4.0, [("sd", 0.45), ("g", 0.15), ("sd", 0.65), ("g", 0.15),
                                    ("sd", 0.45)], "n", ext=(0.5, 0.13))
jsd, jgt, _ = device(IX, NYP + 0.45, 0.55, [("sd", 0.425), ("g", 0.2), ("sd", 0.45)], "p",
                     ext=(0.13, YC - NYP - 1.0))
rect(POLY, igt[0] - 0.1, YC, igt[0] + 0.1, NYN - 0.17)       # pfet gate up to the nfet gates' bar
rect(POLY, igt[0] - 0.075, NYN - 0.5, igt[1] + 0.075, NYN - 0.17)  # both nfet gates joined
rect(POLY, igt[1] - 0.075, YC, igt[1] + 0.075, NYN - 0.17)
poly_contact(igt[1], YC)
stack(igt[1], YC, "li", "m2")
rect(NPC, igt[1] - 0.185, YC - 0.185, igt[1] + 0.185, YC + 0.185)
for c in isd:
    diff_strip(c, NYN, NYN + 4.0, metals=None)
rect(LI, isd[1] - 0.165, NYN + 3.8, isd[1] + 0.165, HY0 + 5.0)  # VSS up to the tap bar
for c in (isd[0], isd[2]):                                        # swg strips: met1
    cuts(MCON, 0.17, 0.19, c - 0.085, NYN + 0.3, c + 0.085, NYN + 3.7)
    rect(M1, c - 0.2, NYN + 0.1, c + 0.2, NYN + 3.9)
rect(M1, isd[0] - 0.2, NYN + 1.8, isd[2] + 0.2, NYN + 2.2)
for c in jsd:
    box(LICON, c, NYP + 0.725, 0.17)
    rect(LI, c - 0.165, NYP + 0.56, c + 0.165, NYP + 0.89)
rect(LI, jsd[1] - 0.165, NYP - 1.1, jsd[1] + 0.165, NYP + 0.89)  # VDD down to the n-tap bar
box(MCON, jsd[0], NYP + 0.725, 0.17)
rect(M1, jsd[0] - 0.2, NYP + 0.525, jsd[0] + 0.2, NYN + 0.5)     # swg: pfet drain up to the nfet's
# nx: the NOR's nfet and pfet drains to the inverter's gate contact (met2)
stack(nsd[1], NYC, "li", "m2")
stack(psd[2], PYC, "li", "m2")
NXY = HY0 + 0.1
wire(M2, [(nsd[1], NYC), (nsd[1], NXY), (igt[1], NXY), (igt[1], YC)], 0.3)
wire(M2, [(psd[2], PYC), (psd[2], NXY)], 0.3)
# the logic's taps: VSS bar over the nfets (tied to the hole's ring), VDD bar under the pfets
tap_bar(38.4, HY0 + 4.9, HX1 - 0.3, HY0 + 5.4)
tap_bar(HX1 - 0.8, HY0 + 0.3, HX1 - 0.3, HY0 + 4.9)
tap_bar(HX1 - 0.8, HY0 + 5.4, HX1 - 0.3, HY1 - 0.8)
tap_bar(LX0 - 0.2, NYP - 1.6, IX + 2.2, NYP - 1.1, kind="n")
rect(M1, IX + 2.2, NYP - 1.6, XV_VDD, NYP - 1.1)
# swg to its met2 riser over the hole's east bar (the riser is drawn with the switch row)
XV_SWG = HX1 - 0.55
stack(isd[2], NYN + 3.0, "m1", "m2")
wire(M2, [(isd[2], NYN + 3.0), (XV_SWG, NYN + 3.0)], 0.3)

# ---------------------------------------------------------------- bleeders over the n-well
# 12 bleeders of 3 series res_high_po_0p35 segments (3 x 33.335 = 100.0 um, schematic l=100),
# grouped left to right G1 G0 G2 G2 G3 G3 G4 x 6; body VDD (the n-well under them)
GB = [1, 0, 2, 2, 3, 3, 4, 4, 4, 4, 4, 4]
LSEG = 33.335
SEG_P = 0.56                # 0.35 poly + 0.21 precision-resistor spacing
HEAD = 2.08                 # licon 0.19 x 2.0 in each head, 0.08 surround
XB0 = XR0 + 0.5
YT = W - HEAD               # top of the bodies (the PG ends)
YB = YT - LSEG              # bottom of the bodies
segx = [XB0 + SEG_P * i for i in range(3 * len(GB))]
for sxi in segx:
    rect(POLY, sxi - 0.175, YB - HEAD, sxi + 0.175, YT + HEAD)
    rect(POLYRES, sxi - 0.175, YB, sxi + 0.175, YT)
    for y0 in (YB - 2.0, YT):
        rect(LICON, sxi - 0.095, y0, sxi + 0.095, y0 + 2.0)
for lay in (RPM, PSDM, NPC):
    rect(lay, segx[0] - 0.475, YB - HEAD - 0.3, segx[-1] + 0.475, YT + HEAD + 0.3)
pg_head, pb_head = {}, {}
for b, grp in enumerate(GB):
    s0, s1, s2 = segx[3 * b:3 * b + 3]
    rect(LI, s0 - 0.175, YB - HEAD, s1 + 0.175, YB + 0.08)     # bottoms of 0-1
    rect(LI, s1 - 0.175, YT - 0.08, s2 + 0.175, YT + HEAD)     # tops of 1-2
    rect(LI, s0 - 0.175, YT - 0.08, s0 + 0.175, YT + HEAD)     # PG end
    rect(LI, s2 - 0.175, YB - HEAD, s2 + 0.175, YB + 0.08)     # pb end
    stack(s0, YT + 1.04, "li", "m2")
    stack(s2, YB - 1.0, "li", "m1")
    pg_head.setdefault(grp, []).append(s0)
    pb_head.setdefault(grp, []).append(s2)

# ---------------------------------------------------------------- bleeder switches
# pfet 5/0.18 a bleeder (schematic 5, 5, 10, 10, 30 um a group), gates swg, sources VDD, drains
# the group's pb line; one island for G1 and G0 (D1 G S G D0), one each for G2, G3 and G4
YS = YB - HEAD - 6.4        # island bottom: the islands end 1.1 um under the bleeders' implant
SW_W = 5.0
isl = {(1, 0): (0, 1), (2,): (2, 3), (3,): (4, 5), (4,): (6, 11)}
sw_gates, sw_src = [], []
pb_y = YB - 1.0
for grps, (b0, b1) in isl.items():
    n = 2 if len(grps) == 2 else (b1 - b0 + 1)
    parts = [("sd", 0.6)]
    for i in range(n):
        parts += [("g", 0.18), ("sd", 0.6)]
    width = 0.6 + n * 0.78
    xc = (XB0 + 1.68 * b0 + XB0 + 1.68 * (b1 + 1)) / 2 - 0.28
    sd, gts, _ = device(xc - width / 2, YS, SW_W, parts, "p", ext=(0.72, 0.13))
    sw_gates += gts
    for i, c in enumerate(sd):
        diff_strip(c, YS, YS + SW_W, metals=None)
        cuts(MCON, 0.17, 0.19, c - 0.085, YS + 0.3, c + 0.085, YS + SW_W - 0.3)
        if i % 2 == 1:      # sources: met1 and a via1 up to the VDD met2 line
            rect(M1, c - 0.2, YS + 0.1, c + 0.2, YS + SW_W + 0.7)
            box(VIA1, c, YS + SW_W + 0.45, 0.15)
            sw_src.append(c)
        else:               # drains: met1 up to the group's pb line
            grp = grps[0] if (len(grps) == 1 or i == 0) else grps[1]
            rect(M1, c - 0.2, YS + 0.1, c + 0.2, pb_y + 0.2)
            pb_head[grp].append(c)
for grp, xs in pb_head.items():
    rect(M1, min(xs) - 0.2, pb_y - 0.2, max(xs) + 0.2, pb_y + 0.2)
# VDD met2 line over the sources, tied to the row's east n-tap bar
VL_Y = YS + SW_W + 0.45
rect(M2, ROW_X1 + 0.55, VL_Y - 0.2, max(sw_src) + 0.2, VL_Y + 0.2)
cuts(VIA1, 0.15, 0.17, ROW_X1 + 0.675, VL_Y - 0.075, ROW_X1 + 0.825, VL_Y + 0.075)
# swg: the gates' contact row, li and met1 to the met2 vertical from the logic
SG_Y = YS - 0.55
for c in sw_gates:
    poly_contact(c, SG_Y)
    box(MCON, c, SG_Y, 0.17)
rect(NPC, min(sw_gates) - 0.185, SG_Y - 0.185, max(sw_gates) + 0.185, SG_Y + 0.185)
rect(LI, min(sw_gates) - 0.165, SG_Y - 0.165, max(sw_gates) + 0.165, SG_Y + 0.165)
rect(M1, min(sw_gates) - 0.2, SG_Y - 0.2, XV_SWG + 0.2, SG_Y + 0.2)
box(VIA1, XV_SWG, SG_Y, 0.15)
rect(M2, XV_SWG - 0.15, NYN + 3.0, XV_SWG + 0.15, SG_Y + 0.2)

# ---------------------------------------------------------------- VSS p-tap ring around the n-well
PX0, PX1 = NX0 - 0.8, NX1 + 0.8            # outer edges of its west and east bars
PB0 = NY1 + 0.3                            # its north bar, under the PG channel
tap_bar(PX0, NY0 - 0.8, PX1, NY0 - 0.3)    # south, over the VSS bus
tap_bar(PX0, PB0, PX1, PB0 + 0.5)          # north
# VSS bus: 8 um of met1 and met2 under the ring's south bar
rect(M1, PX0, NY0 - 8.3, PX1, NY0 - 0.3)
rect(M2, PX0, NY0 - 8.3, PX1, NY0 - 0.3)
cuts(VIA1, 0.15, 0.45, PX0 + 0.3, NY0 - 8.0, PX1 - 0.3, NY0 - 0.6)
label("m1", ROW_X1 / 2, NY0 - 4.3, "VSS")
# the hole's ring: a met3 strap from the VSS bus up to its south bar
VS_X = 33.5
rect(M3, VS_X - 0.5, NY0 - 7.0, VS_X + 0.5, HY0 + 0.8)
cuts(VIA2, 0.2, 0.2, VS_X - 0.3, NY0 - 6.7, VS_X + 0.3, NY0 - 1.0)
stack(VS_X, HY0 + 0.55, "m1", "m3")

# ---------------------------------------------------------------- PG channel (met3 lines)
CH_Y = {4: PB0 - 0.2, 3: PB0 + 0.6, 2: PB0 + 1.4, 1: PB0 + 2.2, 0: PB0 + 3.0}
ends = {grp: [] for grp in CH_Y}
for k in range(12):                        # finger gates up on met2 to their lines
    wire(M2, [(gx[k], YH), (gx[k], CH_Y[GROUPS[k]])], 0.3)
    stack(gx[k], CH_Y[GROUPS[k]], "m2", "m3")
    ends[GROUPS[k]].append(gx[k])
for grp, xs in pg_head.items():            # bleeders' PG ends up on met2 to their lines
    for s0 in xs:
        wire(M2, [(s0, YT + 1.04), (s0, CH_Y[grp])], 0.3)
        stack(s0, CH_Y[grp], "m2", "m3")
        ends[grp].append(s0)

# ---------------------------------------------------------------- MOS coupling capacitors
# nfet 6/5 (W along x, L along y), gate PG, plates VSS; 6 columns x 2 rows over the channel, a VSS
# tap bar under each row; each gate climbs down on met2 to its line in a column of its own
MC_W, MC_L = 6.0, 5.0
CAP_PX = 7.6
CAP_X = [0.8 + CAP_PX * c for c in range(6)]
CAP_Y = [PB0 + 0.9 + 7.3 * r for r in range(2)]
CAP_G = {(0, 0): 4, (1, 0): 1, (2, 0): 0, (3, 0): 2, (4, 0): 3, (5, 0): 4,
         (0, 1): 4, (1, 1): 3, (2, 1): 2, (3, 1): 4, (4, 1): 4, (5, 1): 4}
free = sdx + [XB0 + 1.68 * b + 0.84 for b in range(12)]
for (c, r), grp in CAP_G.items():
    x0, y0 = CAP_X[c], CAP_Y[r]
    rect(DIFF, x0, y0, x0 + MC_W, y0 + MC_L + 1.0)
    rect(NSDM, x0 - 0.125, y0 - 0.125, x0 + MC_W + 0.125, y0 + MC_L + 1.125)
    rect(POLY, x0 - 0.13, y0 + 0.5, x0 + MC_W + 0.13, y0 + MC_L + 0.5)
    ym = y0 + 0.5 + MC_L / 2
    rect(POLY, x0 - 0.8, ym - 0.165, x0, ym + 0.165)
    poly_contact(x0 - 0.6, ym)
    stack(x0 - 0.6, ym, "li", "m2")
    for yc in (y0 + 0.25, y0 + MC_L + 0.75):
        diff_row((x0, x0 + MC_W), yc, 0.5)
    # both plates down to the tap bar under the row
    rect(M1, x0 + 0.1, y0 - 0.9, x0 + 0.5, y0 + MC_L + 0.95)
    rect(M1, x0 + MC_W - 0.5, y0 - 0.9, x0 + MC_W - 0.1, y0 + MC_L + 0.95)
    # the gate's own column: the r-th free column at or right of its contact
    col = sorted(f for f in free if x0 - 0.65 <= f <= x0 + MC_W)[r]
    wire(M2, [(x0 - 0.6, ym), (col, ym), (col, CH_Y[grp])], 0.3)
    stack(col, CH_Y[grp], "m2", "m3")
    ends[grp].append(col)
TOP = CAP_Y[1] + MC_L + 1.4                 # the ring's north bar over the second row
tap_bar(PX0, CAP_Y[1] - 0.9, PX1, CAP_Y[1] - 0.4)
tap_bar(PX0, TOP, PX1, TOP + 0.5)
# west and east bars of the whole ring, between its north, middle and south bars
for ya, yb in ((NY0 - 0.3, PB0), (PB0 + 0.5, CAP_Y[1] - 0.9), (CAP_Y[1] - 0.4, TOP)):
    tap_bar(PX0, ya, PX0 + 0.5, yb)
    tap_bar(PX1 - 0.5, ya, PX1, yb)
for grp, y in CH_Y.items():
    rect(M3, min(ends[grp]) - 0.25, y - 0.25, max(ends[grp]) + 0.25, y + 0.25)
    label("m3", min(ends[grp]), y, f"PG{grp}")

# ---------------------------------------------------------------- output
gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/laidra_pcore.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/laidra_pcore.png"
write(gds, png, (360, 860))
