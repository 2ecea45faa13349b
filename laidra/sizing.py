"""First-cut sizes of the Laidra pad cell, from the device tables (make tables).

`python3 -m laidra.sizing [TABLEDIR]` (make sizes) prints every first-cut size with its reason:
  finger widths       against 2.42 mA (10% over the 2.2 mA rows) at ss_hot, |Vds| = 0.1 VDD
  pre-driver taper    stages from the fan-out-of-4 delay table, last stage to the finger gates
  MR1/MC1, MR2/MC2    against a 40 ns hold at the highest stress rail (3 V budget), every corner
  bleeders            against each gate net's time constant (130 ns NG, 100 ns PG)
  clamp               against a 3 V rail at the 0.33 A HBM peak, every corner
and then reads every transistor in ip/*.spice and checks its size against the kit's model bins.
Any size outside them (W >= 0.42 um, 0.15 <= L <= 20 um; narrow devices over L 15 um, since both
devices at W 0.42 um and L 20 um abort at ss) is refused with an error (design review DR-9).
"""
from __future__ import annotations

import math
import re
import sys
from pathlib import Path
from typing import Dict, List, Tuple

from . import tables

ROOT = Path(__file__).resolve().parent.parent

# Model bins of sky130_fd_pr__nfet_01v8 / pfet_01v8 as used here (kit model cards)
W_MIN = 0.42
L_MIN = 0.15
L_MAX = 20.0
# Found by sweeps of the kit's models here: the nfet and the pfet at W 0.42 um and L 20 um abort at
# ss ("Pclm negative", bin 41 of each), while W 0.5 um at L 20 um and W 0.42 um at L 15 um run at
# every corner. Narrow devices longer than the last size that ran are refused like sizes outside
# the bins.
NARROW_W = 0.5
NARROW_L_MAX = 15.0

# Figures the sizes are made against (specification rows and the plan's budgets)
DRIVE_MA = 2.2 * 1.1          # sink/source rows plus 10%
HOLD_NS = 40.0                # keepers' hold at the highest rail (plan)
RAIL_V = 3.0                  # stress rail budget (plan, DR-3)
HBM_PEAK_A = 0.33             # 500 V / 1.5 kOhm
# Bleeder time constants of the gate nets: shorter than the plan's 200-300 ns, since 250 ns on an
# NG net would take about 2 mm of poly a finger, whose own capacitance cuts the coupling, and a PG
# net that lags the supply ramp by more than about 0.3 V turns the pfet fingers on (design notes)
TAU_BLEED_NS = {"NG": 130.0, "PG": 100.0}
COX_FF_PER_UM2 = 8.4          # 3.45e-11 F/m over the 4.1 nm gate oxide
DEPLETED = 0.25               # MOS capacitor held in depletion over the hold: about 0.25 Cox
RSHEET_OHM_PER_UM = 1112.41   # res_high_po_0p35 body, per um of length (kit model)
# Gate net of one finger held off: coupling capacitor (NG: 6 x 6 um MIM to the pad, about 77 fF;
# PG: 10 x 10 um MIM to VSS, about 206 fF), overlaps, junctions and bus; an off channel adds little
GATE_FF_PER_FINGER = {"NG": 100.0, "PG": 220.0}


class SizeError(ValueError):
    """A size outside the kit's model bins."""


def check_bin(dev: str, w: float, l: float, where: str = "") -> None:
    """Refuse a transistor size that the kit's models cannot simulate at every corner."""
    at = f" ({where})" if where else ""
    if dev not in ("nfet", "pfet"):
        raise SizeError(f"unknown device '{dev}'{at}: nfet or pfet")
    if not (math.isfinite(w) and math.isfinite(l)):
        raise SizeError(f"{dev} W={w} L={l}{at}: not a number")
    if w < W_MIN - 1e-9:
        raise SizeError(f"{dev} W={w} um{at} is under the kit's least width {W_MIN} um")
    if l < L_MIN - 1e-9:
        raise SizeError(f"{dev} L={l} um{at} is under the kit's least length {L_MIN} um")
    if l > L_MAX + 1e-9:
        raise SizeError(f"{dev} L={l} um{at} is over the kit's model bins (L <= {L_MAX} um): "
                        "use series segments")
    if w < NARROW_W - 1e-9 and l > NARROW_L_MAX + 1e-9:
        raise SizeError(f"{dev} W={w} L={l} um{at}: the kit's model aborts at ss at W 0.42 um and "
                        f"L 20 um (BSIM4 'Pclm negative'); use W >= {NARROW_W} um or "
                        f"L <= {NARROW_L_MAX} um")


def netlist_devices(ipdir: Path = ROOT / "ip") -> List[Tuple[str, str, str, float, float]]:
    """(file, instance, nfet|pfet, W, L) of every kit transistor in the block files."""
    out = []
    files = sorted(ipdir.glob("*.spice"))
    if not files:
        raise SizeError(f"no block files in {ipdir}")
    for f in files:
        lines: List[str] = []
        for ln in f.read_text().splitlines():
            if ln.startswith("+") and lines:
                lines[-1] += " " + ln[1:]
            else:
                lines.append(ln)
        for ln in lines:
            m = re.search(r"sky130_fd_pr__([np])fet_01v8\b", ln)
            if not m or ln.lstrip().startswith("*"):
                continue
            wm = re.search(r"\bw\s*=\s*([0-9.]+)", ln)
            lm = re.search(r"\bl\s*=\s*([0-9.]+)", ln)
            if not (wm and lm):
                raise SizeError(f"{f.name}: '{ln.split()[0]}' has no numeric w= and l=")
            out.append((f.name, ln.split()[0], m.group(1) + "fet", float(wm.group(1)),
                        float(lm.group(1))))
    return out


def _interp(x: List[float], y: List[float], at: float) -> float:
    for a, b, ya, yb in zip(x, x[1:], y, y[1:]):
        if a <= at <= b or b <= at <= a:
            return ya + (yb - ya) * (at - a) / (b - a) if b != a else ya
    raise tables.TableError(f"{at} is outside the table's range {x[0]}..{x[-1]}")


def first_cut(tdir: Path) -> List[str]:
    """Lines 'size: value  (reason)' for every first-cut size."""
    names = [c["name"] for c in tables.corners()]
    out: List[str] = []
    d = tables.load(tdir, "ss_hot", "drive")
    n_ma, p_ma = d["n_ma_per_um"][0], d["p_ma_per_um"][0]
    wn, wp = DRIVE_MA / n_ma, DRIVE_MA / p_ma
    out.append(f"nfet finger W >= {wn:.1f} um at L 0.15 ({n_ma * 1e3:.0f} uA/um at ss_hot, "
               f"Vgs 1.62 V, Vds 0.162 V, against {DRIVE_MA:.2f} mA)")
    out.append(f"pfet finger W >= {wp:.1f} um at L 0.15 ({p_ma * 1e3:.0f} uA/um at ss_hot, "
               f"against {DRIVE_MA:.2f} mA)")
    # taper: from a 0.84 um gate to the last stage (1 um pull-down, 2 um pull-up a finger)
    dl = tables.load(tdir, "tt", "delay")
    fo4 = (dl["tphl_ps"][0] + dl["tplh_ps"][0]) / 2
    for side, last_um, first_um in (("NG", 3.0 * 6, 0.84 * 3), ("PG", 7.0 * 6, 0.84 * 3)):
        stages = max(1, round(math.log(last_um / first_um) / math.log(4)))
        out.append(f"{side} taper for the 6-finger group: {stages} stage(s) of fan-out "
                   f"{(last_um / first_um) ** (1 / stages):.1f} ({fo4:.0f} ps a fan-out-of-4 "
                   f"stage at tt): about {stages * fo4 / 1000:.2f} ns")
    # keepers: the largest MR current at the 3 V rail over the corners sets the capacitor
    worst_p = worst_n = 0.0
    for c in names:
        m = tables.load(tdir, c, "mos_r")
        worst_p = max(worst_p, _interp(m["rail"], m["p_mr_ua"], RAIL_V))
        worst_n = max(worst_n, _interp(m["rail"], m["n_mr_ua"], RAIL_V))
    vth = 0.5  # the keeper stays off while its gate is under about 0.5 V
    # the keeper's own gate (Mdn1 30/0.15 um, Mdp1 200/0.15 um) is part of the held capacitance
    for name, i_ua, cap, keeper_um in (("MR1 (2 x pfet 0.5/20)", worst_p, "MC1", 30.0),
                                       ("MR2 (4 x nfet 1.0/20)", worst_n, "MC2", 200.0)):
        c_ff = HOLD_NS * 1e-9 * i_ua * 1e-6 / vth * 1e15
        keeper_ff = keeper_um * 0.15 * COX_FF_PER_UM2
        area = max(0.0, c_ff - keeper_ff) / (DEPLETED * COX_FF_PER_UM2)
        out.append(f"{name}: {i_ua:.2f} uA through the chain at a {RAIL_V:.0f} V rail (worst "
                   f"corner) -> {c_ff:.0f} fF on the keeper's gate for {HOLD_NS:.0f} ns; less the "
                   f"keeper's own {keeper_ff:.0f} fF, {cap} >= {area:.0f} um2 of gate held in "
                   f"depletion ({math.sqrt(area):.1f} um square)")
    for side in ("NG", "PG"):
        cf, tau = GATE_FF_PER_FINGER[side], TAU_BLEED_NS[side] * 1e-9
        r = tau / (cf * 1e-15)
        out.append(f"{side} bleeder, one a finger: {r / 1e6:.2f} MOhm ({cf:.0f} fF a finger, "
                   f"{tau * 1e9:.0f} ns), res_high_po_0p35 L {r / RSHEET_OHM_PER_UM:.0f} um")
    worst = min(_interp(tables.load(tdir, c, "mos_r")["rail"],
                        tables.load(tdir, c, "mos_r")["clamp_ma_per_um"], RAIL_V) for c in names)
    out.append(f"clamp nfet W >= {HBM_PEAK_A * 1e3 / worst:.0f} um at L 0.5 ({worst * 1e3:.0f} "
               f"uA/um at Vgs = Vds = {RAIL_V:.0f} V, weakest corner) for {HBM_PEAK_A} A")
    return out


def main(argv: List[str]) -> int:
    tdir = Path(argv[0]) if argv else ROOT / "build" / "tables"
    try:
        for ln in first_cut(tdir):
            print(ln)
        devs = netlist_devices()
        for f, inst, dev, w, l in devs:
            check_bin(dev, w, l, f"{f} {inst}")
        print(f"{len(devs)} transistors in ip/ checked: every size is inside the kit's bins")
    except (SizeError, tables.TableError) as e:
        print(f"sizing: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
