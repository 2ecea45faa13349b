"""Laidra on-time model: the NMOS dynamic-floating-gate hold and the coupled gate, from block runs.

The on-time of an unused NMOS finger in a PS-mode HBM discharge is the shorter of
  - the keeper's hold: MR1 charges MC1 from the stress rail until NDF reaches Mdn1's threshold,
    after which the keeper ties every unused gate to VSS;
  - the time the coupled gate stays above threshold: the gate follows the pad through its coupling
    ratio and drains through its bleeder.
Every parameter comes from block runs made at the same corner on the same netlist (benches/
model_dfg.sp, benches/model_row.sp) through $SIGNOFF_HEADER and $SIGNOFF_NETLIST; the HBM network
is read from benches/hbm.inc and the rest of the chip from benches/zap_ps.sp.

    python3 -m laidra.model bench       the command bench `model` (signoff runs it)
    python3 -m laidra.model ontime --corner ff --temp 70 [--code 2]
    python3 -m laidra.model sweep mr1|mc1 OUT.csv OUT.png

The PMOS side (Mdp1, MR2, MC2 and the ND-mode on-time) is not modelled yet.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import Dict, List, Sequence, Tuple

import numpy as np

from . import post
from .measure import MeasureError, first_interval_above, read_wrdata, time_below

ROOT = Path(__file__).resolve().parent.parent
BUDGET_RAIL_V = 3.0           # the plan's stress-rail budget (architecture, laidra_clamp)
MR1_SEGMENT_UM = 20.0          # the kit's pfet models stop at L = 20.2 um: longer is more segments
GROUPS = (0, 1, 2, 3, 4)
# the groups a code leaves unused (architecture, finger groups: G0 always on)
UNUSED = {2: (1, 2, 3, 4), 4: (2, 3, 4), 8: (3, 4), 12: (4,), 24: ()}
# process and temperature to the lock's corners
CORNERS = {("tt", 27): "tt", ("ss", 0): "ss_cold", ("ss", 70): "ss_hot",
           ("ff", 0): "ff_cold", ("ff", 70): "ff_hot"}


class ModelError(RuntimeError):
    pass


# ---------------------------------------------------------------- the equations

def keeper_hold(t: Sequence[float], vrail: Sequence[float], rail_v: Sequence[float],
                imr1: Sequence[float], charge: float) -> float:
    """Time (s) until MR1, drawing imr1(rail), has put `charge` on NDF: NDF at Mdn1's threshold.

    The whole record if the charge is never reached.
    """
    if charge <= 0:
        raise ModelError("hold: the charge to threshold must be positive")
    i = np.interp(np.asarray(vrail), np.asarray(rail_v), np.asarray(imr1))
    i = np.clip(i, 0.0, None)
    t = np.asarray(t)
    q = np.concatenate(([0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))))
    k = int(np.searchsorted(q, charge))
    if k >= len(q):
        return float(t[-1] - t[0])
    return float(t[k - 1] + (charge - q[k - 1]) / (q[k] - q[k - 1]) * (t[k] - t[k - 1]) - t[0])


def mr1_current(imr1: Sequence[float], drawn: int, segments: float) -> np.ndarray:
    """A long channel conducts as 1/length: `segments` 20 um segments against the drawn ones."""
    if segments <= 0 or drawn <= 0:
        raise ModelError("MR1: segments must be positive")
    return np.asarray(imr1, dtype=float) * drawn / segments


def keeper_charge(q_rest: float, q_seg: float, q_mc1: float, segments: float,
                  area: float) -> float:
    """Charge that lifts NDF to threshold: MC1's share scales with its area, each MR1 segment
    brings its channel's share, the rest (Mdn1's gate, wires) stays."""
    if area <= 0 or segments <= 0:
        raise ModelError("keeper: segments and area must be positive")
    return q_rest + segments * q_seg + area * q_mc1


def coupling_slope(vg: float, vth: float, k_sub: float, k_on: float) -> float:
    """dVg/dVpad: the coupling ratio, lower once the channel inverts and adds its capacitance."""
    return k_sub if vg < vth else k_on


def gate_level(t: Sequence[float], vpad: Sequence[float], vth: float, k_sub: float,
               k_on: float, tau_sub: float) -> np.ndarray:
    """The floating gate: dVg = k(Vg) dVpad - Vg dt / tau(Vg).

    The bleeder R times the gate's capacitance C_c / k: tau(Vg) = tau_sub * k_sub / k(Vg).
    """
    t = np.asarray(t, dtype=float)
    vp = np.asarray(vpad, dtype=float)
    vg = np.zeros_like(vp)
    for n in range(1, len(t)):
        k = coupling_slope(vg[n - 1], vth, k_sub, k_on)
        tau = tau_sub * k_sub / k
        dt = t[n] - t[n - 1]
        # the decay exactly over the step, the coupling as the pad moved
        vg[n] = vg[n - 1] * math.exp(-dt / tau) + k * (vp[n] - vp[n - 1])
    return vg


def hbm_pad(c_hbm: float, r_hbm: float, l_hbm: float, v_hbm: float,
            i_table: Sequence[float], vpad_table: Sequence[float], vrail_table: Sequence[float],
            t_end: float, dt: float = 0.1e-9) -> Tuple[np.ndarray, np.ndarray, np.ndarray, np.ndarray]:
    """The HBM network (C charged to v_hbm, R, the tester's L) into the pad.

    The pad and rail follow the current along the stress path's measured load line (the clamp and
    the drain diodes with the row): L di/dt = Vc - R i - Vpad(i), C dVc/dt = -i.
    Returns t, i, vpad, vrail.
    """
    order = np.argsort(i_table)
    it = np.asarray(i_table)[order]
    vpt = np.asarray(vpad_table)[order]
    vrt = np.asarray(vrail_table)[order]
    n = int(round(t_end / dt)) + 1
    t = np.arange(n) * dt
    i = np.zeros(n)
    vc = v_hbm
    for k in range(1, n):
        vpad = float(np.interp(i[k - 1], it, vpt))
        di = (vc - r_hbm * i[k - 1] - vpad) / l_hbm * dt
        i[k] = max(i[k - 1] + di, 0.0)
        vc -= i[k] * dt / c_hbm
    return t, i, np.interp(i, it, vpt), np.interp(i, it, vrt)


def on_time(t: Sequence[float], vg: Sequence[float], vth: float, hold: float) -> float:
    """The first interval with the gate above threshold, cut short where the keeper's hold ends
    (hold counted from the record's start)."""
    t, vg = list(t), list(vg)
    above = first_interval_above(t, vg, vth)
    if above <= 0:
        return 0.0
    start = t[0] + time_below(t, vg, vth)
    return max(0.0, min(start + above, t[0] + hold) - start)


def share(vg_groups: Dict[int, float], vth: float) -> float:
    """Least over most channel current per um at the peak, square law in the overdrive."""
    cur = [max(v - vth, 0.0) ** 2 for v in vg_groups.values()]
    if not cur or max(cur) <= 0:
        return 0.0
    return min(cur) / max(cur)


# ---------------------------------------------------------------- parameters from block runs

def read_sweep(path: Path) -> Dict[str, np.ndarray]:
    """A dc sweep written by wrdata (wr_singlescale, wr_vecnames): first column the swept source."""
    try:
        cols = read_wrdata(path, scale=None)
    except MeasureError as e:
        raise ModelError(str(e)) from None
    out = {n: np.asarray(v, dtype=float) for n, v in cols.items()}
    if np.any(np.diff(next(iter(out.values()))) <= 0):
        raise ModelError(f"{path}: the sweep does not increase")
    return out


def threshold(vgs: Sequence[float], id_: Sequence[float], target: float) -> float:
    """The gate voltage where the drain current first reaches target (constant-current threshold)."""
    vgs, id_ = np.asarray(vgs), np.asarray(id_)
    k = np.nonzero(id_ >= target)[0]
    if len(k) == 0 or k[0] == 0:
        raise ModelError(f"the replica never crosses {target:g} A inside the sweep")
    j = k[0]
    return float(vgs[j - 1] + (target - id_[j - 1]) / (id_[j] - id_[j - 1]) * (vgs[j] - vgs[j - 1]))


def _col(d: Dict[str, Sequence[float]], name: str, path: str) -> np.ndarray:
    if name not in d:
        raise ModelError(f"{path}: column {name} is missing")
    return np.asarray(d[name], dtype=float)


def _charge_to(t: np.ndarray, vr: np.ndarray, vn: np.ndarray, rail_v: np.ndarray,
               imr1: np.ndarray, vth: float, name: str) -> Tuple[float, float]:
    """(hold from the rail's half step, charge MR1 passed by then) for one rail-step record."""
    k = np.nonzero(vn >= vth)[0]
    if len(k) == 0:
        raise ModelError(f"model_ndf.dat: {name} never reaches threshold under the rail step")
    half = np.nonzero(vr >= 0.5 * np.max(vr))[0][0]
    i = np.interp(vr, rail_v, imr1)
    q = float(np.trapezoid(i[: k[0] + 1], t[: k[0] + 1]))
    if q <= 0:
        raise ModelError(f"model_ndf.dat: no charge reached {name}")
    return float(t[k[0]] - t[half]), q


def dfg_params(run: Path, vth: float, drawn: int = 2) -> Dict[str, object]:
    """MR1's current against the rail (NDF at VSS) and the charge that lifts NDF to threshold.

    Each rail step's charge is the DC current at its rail times the time NDF took (MR1 stays
    saturated while NDF is under threshold). The core as drawn, the core with a twin of MC1 on
    NDF, and replicas of one and two segments into MC1's twin: MC1's share is the twin's extra,
    a segment's the second replica's extra, the rest what the core leaves.
    """
    mr1 = read_sweep(run / "model_mr1.dat")
    rail_v = mr1[list(mr1)[0]]
    imr1 = _col(mr1, "imr1", "model_mr1.dat")
    irep = [_col(mr1, f"irep{n}", "model_mr1.dat") for n in (1, 2)]
    if min(np.max(imr1), np.max(irep[0]), np.max(irep[1])) <= 0:
        raise ModelError("model_mr1.dat: MR1 or a replica never conducts")
    ndf = read_wrdata(run / "model_ndf.dat")
    t = np.asarray(ndf["time"])
    vr = _col(ndf, "vrail", "model_ndf.dat")
    t_b, q_b = _charge_to(t, vr, _col(ndf, "vndf", "model_ndf.dat"), rail_v, imr1, vth, "NDF")
    t_c, q_c = _charge_to(t, vr, _col(ndf, "vndfc", "model_ndf.dat"), rail_v, imr1, vth,
                          "NDF with MC1's twin")
    t_1, q_1 = _charge_to(t, vr, _col(ndf, "vrep1", "model_ndf.dat"), rail_v, irep[0], vth,
                          "the one-segment replica")
    t_2, q_2 = _charge_to(t, vr, _col(ndf, "vrep2", "model_ndf.dat"), rail_v, irep[1], vth,
                          "the two-segment replica")
    q_mc1, q_seg = q_c - q_b, q_2 - q_1
    q_rest = q_b - drawn * q_seg - q_mc1
    if q_mc1 <= 0 or q_seg < -0.05 * q_b or q_rest < -0.05 * q_b:
        raise ModelError(f"model_ndf.dat: charges do not split (MC1 {q_mc1 * 1e15:.1f} fC, "
                         f"segment {q_seg * 1e15:.1f} fC, rest {q_rest * 1e15:.1f} fC)")
    return {"rail_v": rail_v, "imr1": imr1, "drawn": drawn, "q_th": q_b, "q_mc1": q_mc1,
            "q_seg": max(q_seg, 0.0), "q_rest": max(q_rest, 0.0), "t_step": t_b,
            "t_step_mc1x2": t_c, "t_rep1": t_1, "t_rep2": t_2, "v_step": float(np.max(vr))}


def keeper_sizes(netlist: str) -> Dict[str, float]:
    """MR1 and MC1 as drawn, from the netlist simulated: MR1's segments are the long pfets with
    gate VSS (l >= 10 um), MC1 the nfet with gate NDF and drain and source on VSS."""
    mr, mc = [], []
    for ln in post._logical_lines(netlist):
        w = ln.split()
        pos = [x for x in w[1:] if "=" not in x]
        if len(pos) != 5 or not w[0].lower().startswith("x"):
            continue
        d, g, s_, b, model_ = [x.lower() for x in pos]
        kv = dict(x.lower().split("=", 1) for x in w[1:] if "=" in x)
        try:
            width, length = float(kv.get("w", "nan")), float(kv.get("l", "nan"))
        except ValueError:
            continue
        if model_ == "sky130_fd_pr__pfet_01v8" and g == "vss" and length >= 10:
            mr.append((width, length))
        elif model_ == "sky130_fd_pr__nfet_01v8" and g == "ndf" and d == "vss" and s_ == "vss":
            mc.append((width, length))
    if not mr or len(mc) != 1 or len(set(mr)) != 1:
        raise ModelError(f"netlist: {len(mr)} MR1 segments of {len(set(mr))} sizes and "
                         f"{len(mc)} MC1 found, not one size of segment and one MC1")
    return {"segments": len(mr), "mr1w": mr[0][0], "mr1l": mr[0][1], "mc1w": mc[0][0],
            "mc1l": mc[0][1]}


def row_params(run: Path, vth: float) -> Dict[str, object]:
    """Coupling ratio under and over threshold, the bleeder's time constant, the stress path."""
    d = read_wrdata(run / "model_row.dat")
    t = np.asarray(d["time"])
    p = "model_row.dat"
    vps = _col(d, "vps", p)
    step0 = float(np.max(vps))
    if step0 <= 0.05:
        raise ModelError(f"{p}: the small pad step is missing")
    j0 = int(np.argmax(vps > 0.01 * step0))           # the step starts
    ipk = int(np.argmax(vps >= 0.99 * step0))        # the step has arrived
    if j0 == 0 or ipk <= j0:
        raise ModelError(f"{p}: the small pad step has no edge")
    dp = float(vps[ipk] - vps[j0 - 1])
    k_group = {}
    for g in GROUPS:
        vg = _col(d, f"vgs{g}", p)
        k_group[g] = float(np.max(vg[ipk:ipk + 20]) - vg[j0 - 1]) / dp
    k_sub = float(np.mean(list(k_group.values())))
    if not 0.05 < k_sub < 1.0:
        raise ModelError(f"{p}: coupling ratio {k_sub:.3f} outside 0.05..1")
    # bleeder: the small step's gate decays with the pad held (one RC under threshold, so the
    # power-up offset that the gate started from decays with it)
    vg = _col(d, "vgs1", p)
    jm = ipk + int(np.argmax(vg[ipk:ipk + 20]))
    v0 = vg[jm]
    jj = np.nonzero(vg[jm:] <= v0 / math.e)[0]
    if len(jj) == 0:
        raise ModelError(f"{p}: the gate never decays to 1/e: no bleeder")
    tau_sub = float(t[jm + jj[0]] - t[jm])
    # over threshold: the 3 V step's gate, risen with slope k_sub up to threshold, then k_on
    vp3 = _col(d, "vp3", p)
    vg3 = _col(d, "vg3", p)
    j3 = ipk + int(np.argmax(vg3[ipk:ipk + 20]))
    rise3 = float(vp3[j3] - vp3[j0 - 1])
    base3 = float(vg3[j0 - 1])
    if vg3[j3] <= vth:
        raise ModelError(f"{p}: the 3 V step leaves the gate under threshold")
    k_on = float((vg3[j3] - vth) / (rise3 - (vth - base3) / k_sub))
    if not 0.05 < k_on <= k_sub * 1.05:
        raise ModelError(f"{p}: coupling ratio over threshold {k_on:.3f} is not in 0.05..k_sub")
    # stress path: pad and rail against the HBM current, on the discharge's decay
    ipad = _col(d, "ipad", p)
    vpad = _col(d, "vpad", p)
    vrail = _col(d, "vrail", p)
    jp = int(np.argmax(ipad))
    if ipad[jp] <= 0.05:
        raise ModelError(f"{p}: no HBM current in the stress path")
    dec = slice(jp, len(t))
    i_tab = np.concatenate(([0.0], ipad[dec][::-1]))
    vp_tab = np.concatenate(([0.0], vpad[dec][::-1]))
    vr_tab = np.concatenate(([0.0], vrail[dec][::-1]))
    # one pad voltage for each current: keep the points that rise above all before them
    keep = np.concatenate(([True], i_tab[1:] > np.maximum.accumulate(i_tab)[:-1]))
    return {"k_group": k_group, "k_sub": k_sub, "k_on": k_on, "tau_sub": tau_sub,
            "i_tab": i_tab[keep], "vpad_tab": vp_tab[keep], "vrail_tab": vr_tab[keep],
            "ipk_path": float(ipad[jp]), "vpad_path_pk": float(np.max(vpad))}


def hbm_network(root: Path = ROOT) -> Dict[str, float]:
    """C, R, L of the HBM source from benches/hbm.inc; the stress voltage and the rest of the chip
    from benches/zap_ps.sp."""
    def num(s: str) -> float:
        m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", s.strip().lower())
        if not m:
            raise ModelError(f"'{s}' is not a SPICE number")
        scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
                 "meg": 1e6, "g": 1e9}[m.group(2)]
        return float(m.group(1)) * scale
    inc = (root / "benches/hbm.inc").read_text()
    zap = (root / "benches/zap_ps.sp").read_text()
    out = {}
    for key, pat, text in (("c_hbm", r"^Chbm\s+\S+\s+\S+\s+(\S+)", inc),
                           ("r_hbm", r"^Rhbm\s+\S+\s+\S+\s+(\S+)", inc),
                           ("l_hbm", r"^Lhbm\s+\S+\s+\S+\s+(\S+)", inc),
                           ("c_chip", r"^Cchip\s+\S+\s+\S+\s+(\S+)", zap),
                           ("v_hbm", r"^\.param\s.*\bvhbm=(\S+)", zap)):
        m = re.findall(pat, text, flags=re.M | re.I)
        if len(m) != 1:
            raise ModelError(f"{key}: {len(m)} matches in the bench files, not one")
        out[key] = num(m[0])
    return out


def predict(vth: float, dfg: Dict[str, object], row: Dict[str, object], net: Dict[str, float],
            code: int = 2, segments: float | None = None, area: float = 1.0,
            t_end: float = 1e-6) -> Dict[str, float]:
    """The model's on-time and share at one code; MR1 in 20 um segments (default: as drawn),
    MC1's area as a factor of the drawn one."""
    if code not in UNUSED:
        raise ModelError(f"code {code}: allowed 2, 4, 8, 12, 24")
    segments = dfg["drawn"] if segments is None else segments
    t, i, vpad, vrail = hbm_pad(net["c_hbm"], net["r_hbm"], net["l_hbm"], net["v_hbm"],
                                row["i_tab"], row["vpad_tab"], row["vrail_tab"], t_end)
    imr1 = mr1_current(dfg["imr1"], dfg["drawn"], segments)
    charge = keeper_charge(dfg["q_rest"], dfg["q_seg"], dfg["q_mc1"], segments, area)
    hold = keeper_hold(t, vrail, dfg["rail_v"], imr1, charge)
    # the same hold under the plan's highest stress rail held flat (the clamp's 3 V budget)
    hold_budget = keeper_hold(t, np.full_like(t, BUDGET_RAIL_V), dfg["rail_v"], imr1, charge)
    out = {"hold_ns": hold * 1e9, "hold_budget_ns": hold_budget * 1e9,
           "ipk_a": float(np.max(i)), "pad_peak_v": float(np.max(vpad)),
           "rail_peak_v": float(np.max(vrail))}
    kg = row["k_group"]
    kmean = float(np.mean(list(kg.values())))
    jpk = int(np.argmax(i))
    vg_pk = {}
    tons = []
    for g in GROUPS:
        scale = kg[g] / kmean
        vg = gate_level(t, vpad, vth, row["k_sub"] * scale, row["k_on"] * scale, row["tau_sub"])
        vg_pk[g] = float(vg[jpk])
        if g in UNUSED[code]:
            tons.append(on_time(t, vg, vth, hold))
    out["ton_ns"] = min(tons) * 1e9 if tons else float("nan")
    out["share"] = share(vg_pk, vth)
    out["vg_peak_v"] = float(np.mean(list(vg_pk.values())))
    return out


# ---------------------------------------------------------------- decks and runs

def assemble(deck: Path, params: Dict[str, str] | None = None, pad: bool = False) -> str:
    """A bench deck for a run folder holding header.spice and cells.spice.

    The deck's includes of ip/ become the header and the cells' netlist; laidra_pad's instance
    lines and wire loads come from ip/laidra_pad.spice without its includes; the bench parts
    (hbm.inc, code_pins.inc) are spliced in; $ROOT is the project's root; params override the
    deck's .param values by name.
    """
    lines = deck.read_text().splitlines()
    out = [lines[0], ".include header.spice", ".include cells.spice"]
    if pad:
        out += [ln for ln in (ROOT / "ip/laidra_pad.spice").read_text().splitlines()
                if not ln.lower().startswith(".include")]
    for ln in lines[1:]:
        w = ln.split()
        if w and w[0].lower() == ".include":
            inc = w[1].strip("'\"")
            if inc.startswith("../ip/"):
                continue
            out += (deck.parent / inc).read_text().splitlines()
            continue
        if params and w and w[0].lower() == ".param":
            for k, v in params.items():
                ln = re.sub(rf"\b{k}=\S+", f"{k}={v}", ln)
        out.append(ln.replace("$ROOT", str(ROOT)))
    return "\n".join(out) + "\n"


def run_deck(folder: Path, text: str, header: Path, netlist: Path, timeout: int = 900,
             userinit: Path | None = None) -> None:
    """One ngspice run (one thread) in its own folder; a failed or erroring run raises.

    userinit: the folder of signoff's .spiceinit, for runs made outside a signoff bench.
    """
    env = dict(os.environ, OMP_NUM_THREADS="1")
    if userinit is not None:
        if not (userinit / ".spiceinit").is_file():
            raise ModelError(f"{userinit}: no .spiceinit")
        env["SPICE_USERINIT_DIR"] = str(userinit)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(header, folder / "header.spice")
    shutil.copyfile(netlist, folder / "cells.spice")
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        try:
            rc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=timeout,
                                env=env).returncode
        except subprocess.TimeoutExpired:
            raise ModelError(f"{folder}: ngspice timed out") from None
    logtxt = (folder / "run.log").read_text()
    bad = [ln for ln in logtxt.splitlines()
           if re.search(r"\berror\b|timestep too small|singular matrix|aborted", ln, re.I)]
    if rc != 0 or bad:
        raise ModelError(f"{folder}: ngspice failed (exit {rc}): {bad[:2]}")


def block_runs(work: Path, header: Path, netlist: Path, zap_code: int | None = None
               ) -> Tuple[float, Dict[str, object], Dict[str, object], Dict[str, float] | None]:
    """The model's block runs (and the transistors' zap_ps when zap_code is given), side by side."""
    net = hbm_network()
    jobs = {
        "dfg": (work / "model_dfg", assemble(ROOT / "benches/model_dfg.sp",
                                             _size_params(netlist.read_text()))),
        "row": (work / "model_row", assemble(ROOT / "benches/model_row.sp",
                                             {"vhbm": f"{net['v_hbm']:g}",
                                              "cchip": f"{net['c_chip']:g}"})),
    }
    if zap_code is not None:
        jobs["zap"] = (work / "zap_ps", assemble(ROOT / "benches/zap_ps.sp",
                                                 {"code": str(zap_code)}, pad=True))
    with ThreadPoolExecutor(max_workers=_jobs()) as ex:
        futs = {k: ex.submit(run_deck, f, txt, header, netlist) for k, (f, txt) in jobs.items()}
        errors = []
        for k, fu in futs.items():
            try:
                fu.result()
            except ModelError as e:
                errors.append(str(e))
    if errors:
        raise ModelError("; ".join(errors))
    vth, dfg, row = load_params(work)
    tr = None
    if zap_code is not None:
        try:
            tr = post.zap("ps", work / "zap_ps")
        except (post.PostError, MeasureError, OSError) as e:
            raise ModelError(f"zap_ps: {e}") from None
    return vth, dfg, row, tr


def _jobs() -> int:
    """ngspice runs side by side inside one bench: LAIDRA_MODEL_JOBS, one by default (signoff
    counts the bench as one job)."""
    try:
        return max(1, int(os.environ.get("LAIDRA_MODEL_JOBS", "1")))
    except ValueError:
        raise ModelError("LAIDRA_MODEL_JOBS is not a whole number") from None


def _size_params(netlist: str) -> Dict[str, str]:
    """The keeper's drawn sizes as model_dfg's parameters (its twins of MC1 and a segment)."""
    z = keeper_sizes(netlist)
    return {k: f"{z[k]:g}" for k in ("mc1w", "mc1l", "mr1w", "mr1l")}


def keeper_params(folder: Path) -> Tuple[float, Dict[str, object]]:
    """The threshold and the keeper's parameters from one model_dfg run folder."""
    vt = read_sweep(folder / "model_vth.dat")
    if "id" not in vt:
        raise ModelError("model_vth.dat: column id is missing")
    vth = threshold(list(vt.values())[0], vt["id"], 100e-9 * 20 / 0.15)
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise ModelError(f"{cells}: no netlist beside the block run")
    drawn = int(keeper_sizes(cells.read_text())["segments"])
    return vth, dfg_params(folder, vth, drawn)


def load_params(work: Path) -> Tuple[float, Dict[str, object], Dict[str, object]]:
    """The threshold and the block parameters from a bench run folder's block-run data."""
    vth, dfg = keeper_params(work / "model_dfg")
    return vth, dfg, row_params(work / "model_row", vth)


def _env_float(name: str, default: float) -> float:
    v = os.environ.get(f"SIGNOFF_{name.upper()}")
    if v is None:
        return default
    try:
        return float(v)
    except ValueError:
        raise ModelError(f"SIGNOFF_{name.upper()}={v!r} is not a number") from None


def bench() -> int:
    """The command bench `model`: block runs, the model, and the transistors' zap_ps."""
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(k):
            raise ModelError(f"{k} is not set")
    work = Path(os.environ["SIGNOFF_DIR"])
    code = _env_float("code", 2)
    if code not in UNUSED:
        raise ModelError(f"code {code:g}: allowed 2, 4, 8, 12, 24")
    code = int(code)
    transistors = _env_float("transistors", 1) != 0
    vth, dfg, row, tr = block_runs(work, Path(os.environ["SIGNOFF_HEADER"]),
                                   Path(os.environ["SIGNOFF_NETLIST"]),
                                   code if transistors else None)
    m = predict(vth, dfg, row, hbm_network(), code)
    figs = {"vth_n_v": vth, "mr1_i_3v_ua": float(np.interp(3.0, dfg["rail_v"], dfg["imr1"])) * 1e6,
            "mr1_segments": dfg["drawn"], "ndf_q_th_fc": dfg["q_th"] * 1e15,
            "ndf_q_mc1_fc": dfg["q_mc1"] * 1e15, "ndf_q_segment_fc": dfg["q_seg"] * 1e15,
            "ndf_q_rest_fc": dfg["q_rest"] * 1e15, "ndf_step_ns": dfg["t_step"] * 1e9,
            "k_sub": row["k_sub"], "k_on": row["k_on"], "tau_bleed_ns": row["tau_sub"] * 1e9,
            "path_ipk_a": row["ipk_path"], "path_pad_peak_v": row["vpad_path_pk"],
            "hold_ns": m["hold_ns"], "pad_peak_v": m["pad_peak_v"], "rail_peak_v": m["rail_peak_v"],
            "vg_peak_v": m["vg_peak_v"]}
    if not math.isfinite(m["ton_ns"]):
        print(f"* code {code}: no unused finger, so no on-time")
    else:
        figs["ton_ns"] = m["ton_ns"]
    figs["share"] = m["share"]
    if tr is not None:
        figs["ton_tr_ns"] = tr["ton_ns"]
        figs["share_tr"] = tr["share"]
        if "ton_ns" in figs:
            if tr["ton_ns"] <= 0:
                raise ModelError("the transistors' on-time is zero: no error can be given")
            figs["ton_error_pct"] = abs(figs["ton_ns"] - tr["ton_ns"]) / tr["ton_ns"] * 100
    for k, v in figs.items():
        if not math.isfinite(v):
            raise ModelError(f"{k} is not finite")
        print(f"{k} = {v:.6g}")
    return 0



# ---------------------------------------------------------------- sweeps

LOCK_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SWEEP = {"mr1": [1, 2, 3, 4, 5, 6], "mc1": [0.25, 0.5, 1.0, 2.0, 4.0]}
SPOTS = {"mr1": [1, 2, 6], "mc1": [0.25, 1.0, 4.0]}


def dfgn_variant(text: str, segments: int | None, area: float) -> str:
    """laidra_dfgn's schematic with MR1 as `segments` series segments of its drawn size (None:
    as drawn) and MC1's area scaled by `area` (both sides by its square root)."""
    lines = text.splitlines()
    mr = [k for k, ln in enumerate(lines) if re.match(r"XMR1\w*\s", ln)]
    mc = [k for k, ln in enumerate(lines) if re.match(r"XMC1\s", ln)]
    if len(mr) < 1 or len(mc) != 1:
        raise ModelError("laidra_dfgn: MR1's segments or MC1 not found")
    seg = re.sub(r"^XMR1\w*\s+\S+\s+\S+\s+\S+\s+", "", lines[mr[0]])   # gate VSS: keep the rest
    if not re.match(r"VDD\s+sky130_fd_pr__pfet_01v8\b", seg):
        raise ModelError("laidra_dfgn: MR1's first segment is not a pfet with body VDD")
    if segments is None:
        new_mr = [lines[k] for k in mr]
    else:
        nodes = ["VDD"] + [f"mr1_{k}" for k in range(1, segments)] + ["NDF"]
        new_mr = [f"XMR1s{k} {nodes[k + 1]} VSS {nodes[k]} {seg}" for k in range(segments)]
    scale = math.sqrt(area)

    def sized(m: re.Match) -> str:
        return f"{m.group(1)}={float(m.group(2)) * scale:.4g}"
    mc1 = re.sub(r"\b([wl])=([0-9.]+)", sized, lines[mc[0]])
    out = []
    for k, ln in enumerate(lines):
        if k == mr[0]:
            out += new_mr
        elif k in mr:
            continue
        elif k == mc[0]:
            out.append(mc1)
        else:
            out.append(ln)
    return "\n".join(out) + "\n"


def schematic_cells(ipdir: Path) -> str:
    """Every block's schematic from one ip folder, their includes dropped (laidra_pad excepted)."""
    text = []
    for f in ("laidra_decode", "laidra_ready", "laidra_predrv", "laidra_nout", "laidra_dfgn", "laidra_ncore",
              "laidra_pout", "laidra_dfgp", "laidra_clamp"):
        text += [ln for ln in (ipdir / f"{f}.spice").read_text().splitlines()
                 if not ln.lower().startswith(".include")]
    return "\n".join(text) + "\n"


def spot_check(folder: Path, header: Path, segments: int, area: float,
               userinit: Path | None = None) -> Dict[str, float]:
    """The transistors' zap_ps (schematic, code 2) with MR1 and MC1 changed in a copy of ip/."""
    ipdir = folder / "ip"
    if ipdir.exists():
        shutil.rmtree(ipdir)
    shutil.copytree(ROOT / "ip", ipdir)
    (ipdir / "laidra_dfgn.spice").write_text(
        dfgn_variant((ipdir / "laidra_dfgn.spice").read_text(), segments, area))
    (folder / "cells.schematic.spice").write_text(schematic_cells(ipdir))
    run = folder / "zap_ps"
    run_deck(run, assemble(ROOT / "benches/zap_ps.sp", {"code": "2"}, pad=True), header,
             folder / "cells.schematic.spice", userinit=userinit)
    try:
        z = post.zap("ps", run)
    except (post.PostError, MeasureError, OSError) as e:
        raise ModelError(f"zap_ps: {e}") from None
    # the keeper's own block run on the changed schematic: its hold under the 3 V rail step
    cells = folder / "cells.schematic.spice"
    run_deck(folder / "model_dfg", assemble(ROOT / "benches/model_dfg.sp",
                                            _size_params(cells.read_text())),
             header, cells, userinit=userinit)
    vt = read_sweep(folder / "model_dfg/model_vth.dat")
    vth = threshold(list(vt.values())[0], _col(vt, "id", "model_vth.dat"), 100e-9 * 20 / 0.15)
    ndf = read_wrdata(folder / "model_dfg/model_ndf.dat")
    mr1 = read_sweep(folder / "model_dfg/model_mr1.dat")
    z["hold_3v_ns"] = _charge_to(np.asarray(ndf["time"]), _col(ndf, "vrail", "model_ndf.dat"),
                                 _col(ndf, "vndf", "model_ndf.dat"), list(mr1.values())[0],
                                 _col(mr1, "imr1", "model_mr1.dat"), vth, "NDF")[0] * 1e9
    return z


def _figures(text: str) -> Dict[str, float]:
    """The `name = number` lines that the model bench printed."""
    figs = {k: float(v) for k, v in re.findall(r"^(\w+) = ([-+0-9.eE]+|nan|inf)\s*$", text, re.M)}
    if "share" not in figs or "hold_ns" not in figs:
        raise ModelError("the model bench printed no share or hold")
    return figs


def _model_run(config: str, corner: str, out: Path, code: int = 2) -> Path:
    """The model bench's block runs at one corner through signoff, with no transistor zap.

    signoff's own verdict is not the bench's: with no transistor zap the row model_ton has no
    value, so the bench's run folder and its printed figures are what count.
    """
    if out.exists():
        shutil.rmtree(out)
    cmd = ["signoff", "sim", config, "model", "--corner", corner, "--at", f"code={code}",
           "--at", "transistors=0", "--samples", "0", "-j", "1", "--out", str(out)]
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True,
                       env=dict(os.environ, LAIDRA_MODEL_JOBS="1"))
    found = sorted((out / "spec/model").glob(f"{corner}_*/command.log"))
    if len(found) != 1:
        tail = (r.stdout + r.stderr).strip().splitlines()[-1:] or ["no output"]
        raise ModelError(f"signoff sim model at {corner} made no run folder: {tail[0]}")
    folder = found[0].parent
    if re.search(r"^model: ", found[0].read_text(), re.M) or \
            not (folder / "model_row/model_row.dat").is_file():
        raise ModelError(f"the model bench failed at {corner}: see {found[0]}")
    return folder


def _corner_run(config: str, corner: str, out: Path) -> Path:
    return _model_run(config, corner, out)


def sweep(a: argparse.Namespace) -> int:
    """On-time against MR1's length (whole segments) or MC1's area, every code and lock corner."""
    what = a.what
    base = ROOT / "build" / f"sweep_{what}"
    base.mkdir(parents=True, exist_ok=True)
    net = hbm_network()
    rows: List[Dict[str, object]] = []

    def point(x: float) -> Tuple[int | None, float]:
        return (int(x), 1.0) if what == "mr1" else (None, float(x))

    def emit(row: Dict[str, object]) -> None:
        rows.append(row)
        print(", ".join(f"{k}={v}" for k, v in row.items()), flush=True)

    with ThreadPoolExecutor(max_workers=max(1, min(a.j, 3))) as ex:
        corner_f = {c: ex.submit(_corner_run, a.config, c, base / c) for c in LOCK_CORNERS}
        # the spot checks need the typical header, made by the typical corner's run
        try:
            tt_folder = corner_f["tt"].result()
            spot_f = {x: ex.submit(spot_check, base / f"spot_{x:g}", tt_folder / "header.spice",
                                   *point(x), base / "tt/spice") for x in SPOTS[what]}
        except ModelError as e:
            spot_f = {}
            for x in SPOTS[what]:
                emit({"source": "schematic", "corner": "tt", "code": 2, "mr1_segments": _seg(point(x)[0]),
                      "mc1_area_x": point(x)[1], "ton_ns": "", "hold_ns": "", "hold_3v_ns": "",
                      "share": "", "status": f"failed: {e}"})
        for c in LOCK_CORNERS:
            try:
                vth, dfg, row = load_params(corner_f[c].result())
            except (ModelError, MeasureError) as e:
                for x in SWEEP[what]:
                    emit({"source": "model", "corner": c, "code": "all",
                          "mr1_segments": _seg(point(x)[0]), "mc1_area_x": point(x)[1], "ton_ns": "",
                          "hold_ns": "", "hold_3v_ns": "", "share": "", "status": f"failed: {e}"})
                continue
            for x in SWEEP[what]:
                seg, area = point(x)
                for code in sorted(UNUSED):
                    try:
                        m = predict(vth, dfg, row, net, code, seg, area)
                        if UNUSED[code]:
                            ton, status = f"{m['ton_ns']:.2f}", "ok"
                        else:
                            ton, status = "", "no unused finger: every finger is driven, no on-time"
                        emit({"source": "model", "corner": c, "code": code,
                              "mr1_segments": dfg["drawn"] if seg is None else seg,
                              "mc1_area_x": area, "ton_ns": ton, "hold_ns": f"{m['hold_ns']:.1f}",
                              "hold_3v_ns": f"{m['hold_budget_ns']:.1f}", "share": f"{m['share']:.4f}", "status": status})
                    except (ModelError, MeasureError) as e:
                        emit({"source": "model", "corner": c, "code": code,
                              "mr1_segments": dfg["drawn"] if seg is None else seg,
                              "mc1_area_x": area, "ton_ns": "", "hold_ns": "", "hold_3v_ns": "",
                              "share": "", "status": f"failed: {e}"})
        for x, fu in spot_f.items():
            seg, area = point(x)
            try:
                z = fu.result()
                emit({"source": "schematic", "corner": "tt", "code": 2, "mr1_segments": _seg(seg),
                      "mc1_area_x": area, "ton_ns": f"{z['ton_ns']:.2f}",
                      "hold_ns": f"{z['hold_n_ns']:.1f}",
                      "hold_3v_ns": f"{z['hold_3v_ns']:.1f}",
                      "share": f"{z['share']:.4f}",
                      "status": "ok"})
            except ModelError as e:
                emit({"source": "schematic", "corner": "tt", "code": 2, "mr1_segments": _seg(seg),
                      "mc1_area_x": area, "ton_ns": "", "hold_ns": "", "hold_3v_ns": "",
                      "share": "", "status": f"failed: {e}"})
    write_sweep(what, rows, Path(a.csv), Path(a.png))
    return 1 if any(r["status"].startswith("failed") for r in rows) else 0


def _seg(seg: int | None) -> str:
    return "" if seg is None else str(seg)


def write_sweep(what: str, rows: List[Dict[str, object]], csv: Path, png: Path) -> None:
    cols = ["source", "corner", "code", "mr1_segments", "mc1_area_x", "ton_ns", "hold_ns",
            "hold_3v_ns", "share", "status"]
    head = [f"# generated by `make sweep-{what}` (python3 -m laidra.model sweep {what} {csv} {png}):"
            " do not edit",
            "# model: the on-time model with its block runs at each lock corner, extracted NMOS core;"
            " schematic: the transistors' zap_ps at tt, code 2, with MR1 and MC1 changed in a copy"
            " of ip/",
            f"# MR1 in whole {MR1_SEGMENT_UM:g} um segments (empty: as drawn), MC1 area as a factor"
            f" of the drawn one; ton_ns of a code is the least over the"
            " groups it leaves unused; hold_ns is the keeper's hold in the discharge (1000 = not reached"
            " in 1 us); hold_3v_ns the hold under a 3 V rail, the plan's stress-rail budget (40 ns"
            " needed): model with a flat rail, schematic from its rail's half step in model_dfg"]
    lines = head + [",".join(cols)]
    for r in rows:
        lines.append(",".join(str(r.get(c, "")).replace(",", ";") for c in cols))
    csv.parent.mkdir(parents=True, exist_ok=True)
    csv.write_text("\n".join(lines) + "\n")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    key = "mr1_segments" if what == "mr1" else "mc1_area_x"
    fig, (ax, ax2) = plt.subplots(1, 2, figsize=(9.6, 4.0), dpi=100)
    for n, c in enumerate(LOCK_CORNERS):
        col = f"C{n}"
        for code, style in ((2, "-"), (12, ":")):
            pts = sorted((float(r[key]), float(r["ton_ns"])) for r in rows
                         if r["source"] == "model" and r["corner"] == c and r["code"] == code
                         and r["ton_ns"] != "")
            if pts:
                ax.plot(*zip(*pts), style, color=col, marker="o" if code == 2 else None, ms=3,
                        label=f"{c}" if code == 2 else None)
        pts = sorted((float(r[key]), float(r["hold_3v_ns"])) for r in rows
                     if r["source"] == "model" and r["corner"] == c and r["code"] == 2
                     and r["hold_3v_ns"] != "")
        if pts:
            ax2.plot(*zip(*pts), "-", color=col, marker="o", ms=3, label=c)
    sp = sorted((float(r[key]), float(r["ton_ns"])) for r in rows
                if r["source"] == "schematic" and r["ton_ns"] != "")
    if sp:
        ax.plot(*zip(*sp), "kx", ms=9, mew=2, label="transistors, tt (schematic)")
    sp = sorted((float(r[key]), float(r["hold_3v_ns"])) for r in rows
                if r["source"] == "schematic" and r["hold_3v_ns"] != "")
    if sp:
        ax2.plot(*zip(*sp), "kx", ms=9, mew=2, label="transistors, tt (schematic)")
    ax.axhline(25, color="r", lw=0.8)
    ax2.axhline(40, color="r", lw=0.8)
    xl = "MR1 length (20 um segments)" if what == "mr1" else "MC1 area (x 8 x 8 um)"
    for a_ in (ax, ax2):
        a_.set_xlabel(xl)
        if what == "mc1":
            a_.set_xscale("log", base=2)
        a_.grid(alpha=0.3)
        a_.legend(fontsize=7)
    ax.set_ylim(0, None)
    ax.set_ylabel("NMOS on-time in the 500 V PS zap (ns)")
    ax.set_title("on-time, code 2 (solid) and 12 (dotted), model", fontsize=9)
    ax2.set_ylabel("keeper hold (ns)")
    ax2.set_title("keeper hold under a 3 V rail (the budget), model", fontsize=9)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


# ---------------------------------------------------------------- command line

def ontime(args: argparse.Namespace) -> int:
    corner = CORNERS.get((args.corner, args.temp))
    if corner is None:
        print(f"error: corner {args.corner} at {args.temp:g} C is not a lock corner "
              f"(tt 27, ss 0, ss 70, ff 0, ff 70)", file=sys.stderr)
        return 2
    if args.code not in UNUSED:
        print(f"error: code {args.code}: allowed 2, 4, 8, 12, 24", file=sys.stderr)
        return 2
    out = Path(args.out or f"build/model/{corner}_{args.code}")
    try:
        folder = _model_run(args.config, corner, out, args.code)
        figs = _figures((folder / "command.log").read_text())
    except (ModelError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    ton = f"{figs['ton_ns']:.1f} ns" if "ton_ns" in figs else "none (no unused finger)"
    hold = (f"{figs['hold_ns']:.0f} ns" if figs["hold_ns"] < 999.9
            else "over 1000 ns (not reached in the 1 us discharge)")
    print(f"lock corner {corner} ({args.corner}, {args.temp:g} C), code {args.code} mA: model "
          f"on-time {ton}, share {figs['share']:.3f}, keeper hold {hold} "
          f"(model, block runs on the extracted core in {folder})")
    return 0


class _Parser(argparse.ArgumentParser):
    """Bad arguments: one line and exit 2."""

    def error(self, message: str) -> None:
        print(f"error: {message}", file=sys.stderr)
        raise SystemExit(2)


def main(argv: List[str]) -> int:
    ap = _Parser(prog="python3 -m laidra.model")
    sub = ap.add_subparsers(dest="cmd", required=True, parser_class=_Parser)
    sub.add_parser("bench")
    p = sub.add_parser("ontime")
    p.add_argument("--corner", required=True)
    p.add_argument("--temp", required=True)
    p.add_argument("--code", default="2")
    p.add_argument("--out")
    p.add_argument("--config", default=os.environ.get("LAIDRA_MODEL_CONFIG",
                                                      "signoff/laidra.toml"))
    s = sub.add_parser("sweep")
    s.add_argument("what", choices=("mr1", "mc1"))
    s.add_argument("csv")
    s.add_argument("png")
    s.add_argument("--config", default=os.environ.get("LAIDRA_MODEL_CONFIG",
                                                      "signoff/laidra.toml"))
    s.add_argument("-j", type=int, default=3)
    try:
        a = ap.parse_args(argv)
    except SystemExit as e:
        return 2 if e.code else 0
    if a.cmd == "ontime":
        try:
            a.temp = float(a.temp)
            a.code = int(a.code)
        except ValueError:
            print(f"error: temperature {a.temp!r} and code {a.code!r} must be numbers",
                  file=sys.stderr)
            return 2
        return ontime(a)
    try:
        if a.cmd == "bench":
            return bench()
        return sweep(a)
    except (ModelError, MeasureError, OSError) as e:
        print(f"model: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
