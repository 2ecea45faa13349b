"""Figures of the zap, ramp and func benches, from the data each deck writes in its run folder.

Run by signoff after each run of the deck (`post = "python3 -m laidra.post BENCH"`), in the
project's root, with SIGNOFF_DIR naming the run folder. Prints `name = number` lines. Any missing
file, column or line, or a waveform that cannot give a figure, exits non-zero: a check that cannot
run fails.
"""
from __future__ import annotations

import os
import re
import sys
from pathlib import Path
from typing import Dict, List

from . import func_pattern
from .measure import (MeasureError, first_interval_above, peak, peak_abs, read_wrdata,
                      settle_time, share_at_peak, time_below, value_at)


class PostError(RuntimeError):
    pass


def _run_dir() -> Path:
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise PostError("SIGNOFF_DIR is not set")
    p = Path(d)
    if not p.is_dir():
        raise PostError(f"{p}: no such run folder")
    return p


def log_value(log_text: str, name: str) -> float:
    """The number printed as `name = number` in a run log; exactly one such line must exist."""
    hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log_text, flags=re.M)
    if len(hits) != 1:
        raise PostError(f"{len(hits)} lines '{name} = number' in the run log, not one")
    try:
        return float(hits[0])
    except ValueError:
        raise PostError(f"'{name} = {hits[0]}' is not a number") from None


def finger_widths(netlist_text: str, subckt: str) -> Dict[str, float]:
    """Widths (um) of the kit transistors XM<k> inside subcircuit `subckt`, keyed 'id<k>'."""
    lines = []
    for ln in netlist_text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    inside = False
    widths: Dict[str, float] = {}
    for ln in lines:
        words = ln.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == subckt:
            inside = True
            continue
        if inside and words[0].lower().startswith(".ends"):
            break
        if inside:
            m = re.match(r"xm(\d+)$", words[0].lower())
            if m and any("fet_01v8" in w for w in words):
                wm = re.search(r"\bw\s*=\s*\{?([0-9.eE+-]+)\}?", ln, flags=re.I)
                if not wm:
                    raise PostError(f"{words[0]} in {subckt} has no numeric w=")
                widths[f"id{m.group(1)}"] = float(wm.group(1))
    if not inside:
        raise PostError(f"subcircuit {subckt} is not in the netlist")
    if not widths:
        raise PostError(f"no XM<k> fingers in {subckt}")
    return widths


def _netlist_text(run: Path) -> str:
    parts = [p.read_text() for p in (run / "cells.spice", run / "run.sp") if p.is_file()]
    if not parts:
        raise PostError(f"no netlist (cells.spice, run.sp) in {run}")
    return "\n".join(parts)


def _col(data: Dict[str, List[float]], name: str) -> List[float]:
    if name not in data:
        raise PostError(f"column {name} is missing from the data file")
    return data[name]


def zap(mode: str, run: Path) -> Dict[str, float]:
    """ton_ns (least over the unused groups G1..G4), share (PS), hold, rail/pad/HBM peaks."""
    log = (run / "run.log").read_text() if (run / "run.log").is_file() else ""
    data = read_wrdata(run / f"zap_{mode}.dat")
    t = data["time"]
    out: Dict[str, float] = {}
    if mode == "ps":
        vth = log_value(log, "vth_n")
        gates = [_col(data, f"vg{g}") for g in range(1, 5)]
        keeper = _col(data, "vndf")
    else:
        vth = log_value(log, "vth_p")
        gates = [_col(data, f"vsg{g}") for g in range(1, 5)]
        keeper = _col(data, "vpdf")
    if not 0.1 < vth < 1.5:
        raise PostError(f"threshold {vth} V is outside 0.1..1.5 V")
    tons = [first_interval_above(t, v, vth) for v in gates]
    for g, x in enumerate(tons, start=1):
        out[f"ton_g{g}_ns"] = x * 1e9
    out["ton_ns"] = min(tons) * 1e9
    ipad = _col(data, "ipad")
    if mode == "ps":
        widths = finger_widths(_netlist_text(run), "laidra_nout")
        currents = {name: _col(data, name) for name in widths}
        if len(currents) != 12:
            raise PostError(f"{len(currents)} NMOS fingers found, not 12")
        out["share"] = share_at_peak(ipad, currents, widths)
        out["hold_n_ns"] = time_below(t, keeper, vth) * 1e9
    else:
        out["hold_p_ns"] = time_below(t, keeper, vth) * 1e9
    out["rail_peak_v"] = peak(_col(data, "vrail"))
    out["pad_peak_v"] = peak(_col(data, "vpad"))
    out["ipk_a"] = abs(peak_abs(ipad))
    return out


def ramp(run: Path) -> Dict[str, float]:
    """Clamp peak and pad glitch over the whole run (worse code), and both ready times."""
    data = read_wrdata(run / "ramp.dat")
    t = data["time"]
    vdd = _col(data, "vdd")
    vfinal = vdd[-1]
    out: Dict[str, float] = {}
    out["clamp_peak_ma"] = max(peak(_col(data, f"iclamp_{c}")) for c in (2, 24)) * 1e3
    out["glitch_mv"] = max(peak(_col(data, f"vpad_{c}")) for c in (2, 24)) * 1e3
    try:
        out["ready_n_us"] = max(settle_time(t, _col(data, f"vndf_{c}"), vfinal - 0.2, above=True)
                                for c in (2, 24)) * 1e6
        out["ready_p_us"] = max(settle_time(t, _col(data, f"vpdf_{c}"), 0.2, above=False)
                                for c in (2, 24)) * 1e6
    except MeasureError as e:
        raise PostError(f"a keeper is not on by the end of the ramp run: {e}") from None
    return out


def func(run: Path) -> Dict[str, float]:
    """Bit errors over both codes, judged on the schedule that wrote the stimulus."""
    data = read_wrdata(run / "func.dat")
    t = data["time"]
    slots = func_pattern.schedule()
    vdd_t = _col(data, "vdd")
    t0 = slots[0].start
    vdd = value_at(t, vdd_t, t0)
    # the cell must be ready when the pattern starts (DR-2): else the run proves nothing
    ndf = value_at(t, _col(data, "vndf_2"), t0)
    pdf = value_at(t, _col(data, "vpdf_2"), t0)
    if ndf < vdd - 0.2 or pdf > 0.2:
        raise PostError(f"the cell is not ready at the pattern's start ({t0 * 1e6:.1f} us): "
                        f"NDF {ndf:.3f} V, PDF {pdf:.3f} V")
    out: Dict[str, float] = {}
    total = 0
    for code in (2, 24):
        bad = func_pattern.errors(t, _col(data, f"vpad_{code}"), vdd, slots)
        for b in bad:
            print(f"* code {code}: {b}")
        out[f"errors_{code}"] = len(bad)
        total += len(bad)
    out["errors"] = total
    return out


def main(argv: List[str]) -> int:
    if len(argv) != 1 or argv[0] not in ("zap_ps", "zap_nd", "ramp", "func"):
        print("usage: python3 -m laidra.post zap_ps|zap_nd|ramp|func", file=sys.stderr)
        return 2
    try:
        run = _run_dir()
        bench = argv[0]
        if bench.startswith("zap_"):
            figs = zap(bench[4:], run)
        elif bench == "ramp":
            figs = ramp(run)
        else:
            figs = func(run)
    except (PostError, MeasureError, OSError, func_pattern.PatternError) as e:
        print(f"post {argv[0]}: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
