"""Figures of the zap, ramp, func and powerup benches, from the data each deck writes in its run folder.

Run by signoff after each run of the deck (`post = "python3 -m laidra.post BENCH"`), in the
project's root, with SIGNOFF_DIR naming the run folder. Prints `name = number` lines. Any missing
file, column or line, or a waveform that cannot give a figure, exits non-zero: a check that cannot
run fails. `python3 -m laidra.post fingers`, called by zap_ps's deck in its run folder before the
transient, names the 12 NMOS fingers of that run's netlist (schematic or extracted) for the deck.
"""
from __future__ import annotations

import os
import re
import sys
from pathlib import Path
from typing import Dict, List, Tuple

from . import func_pattern
from .measure import (MeasureError, crossings, first_interval_above, integral_abs, mean_abs,
                      peak, peak_abs, read_wrdata, settle_time, share_at_peak, time_below,
                      value_at)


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


FINGER_MODEL = "sky130_fd_pr__nfet_01v8"
FINGER_GATES = {f"ng{g}" for g in range(5)}


def _logical_lines(text: str) -> List[str]:
    """Netlist lines with continuations joined and comments dropped."""
    out: List[str] = []
    for ln in text.splitlines():
        ln = re.split(r"\s[$;]|^[$;]", ln, maxsplit=1)[0].rstrip()
        if not ln.strip() or ln.lstrip().startswith("*"):
            continue
        if ln.startswith("+"):
            if not out:
                raise PostError("a continuation line opens the netlist")
            out[-1] += " " + ln[1:]
        else:
            out.append(ln)
    return out


def _read_netlist(run: Path, name: str = "run.sp", seen=None) -> List[str]:
    """The run folder's deck with the includes that live in the run folder spliced in."""
    seen = set() if seen is None else seen
    path = run / name
    if not path.is_file():
        raise PostError(f"{path}: no such netlist")
    if path in seen:
        raise PostError(f"{path} is included twice")
    seen.add(path)
    text = path.read_text()
    if name == "run.sp":                        # a deck's first line is its title
        text = text.split("\n", 1)[1] if "\n" in text else ""
    lines: List[str] = []
    for ln in _logical_lines(text):
        w = ln.split()
        if w[0].lower() == ".include" and len(w) > 1:
            inc = w[1].strip("'\"")
            if not os.path.isabs(inc):
                lines += _read_netlist(run, inc, seen)
            continue
        lines.append(ln)
    return lines


def find_fingers(lines: List[str]) -> List[Tuple[str, float]]:
    """The NMOS output fingers as (ngspice device path, W in um), in netlist order.

    A finger is a kit nfet whose gate is one of the nets NG0..NG4 and whose drain or source is
    PAD, in whatever subcircuit holds it: laidra_nout in the schematic (xdut.xncore.xnout.xm0),
    the flat extracted laidra_ncore (xdut.xncore.x19). The hierarchy is walked from the deck's
    top level, so only instantiated fingers count.
    """
    subckts: Dict[str, List[List[str]]] = {}
    repeats: List[Tuple[str, List[List[str]]]] = []
    top: List[List[str]] = []
    cur = None
    in_control = False
    for ln in lines:
        w = ln.split()
        key = w[0].lower()
        if key == ".control":
            in_control = True
        elif key == ".endc":
            in_control = False
        elif in_control:
            continue
        elif key == ".subckt":
            if len(w) < 2:
                raise PostError(f"'{ln}': a subcircuit without a name")
            name = w[1].lower()
            cur = []
            if name in subckts:                 # a repeated definition must say the same
                repeats.append((name, cur))
            else:
                subckts[name] = cur
        elif key.startswith(".ends"):
            cur = None
        elif key.startswith("x"):
            (cur if cur is not None else top).append(w)
    for name, body in repeats:
        if body != subckts[name]:
            raise PostError(f"subcircuit {name} is defined twice, differently")

    fingers: List[Tuple[str, float]] = []

    def walk(elems: List[List[str]], path: str, depth: int) -> None:
        if depth > 20:
            raise PostError("subcircuits nest more than 20 deep")
        for w in elems:
            pos = [t for t in w[1:] if "=" not in t]
            if not pos:
                raise PostError(f"'{' '.join(w)}': no subcircuit named")
            model, nodes = pos[-1].lower(), [t.lower() for t in pos[:-1]]
            inst = (path + "." if path else "") + w[0].lower()
            if model in subckts:
                walk(subckts[model], inst, depth + 1)
            elif model == FINGER_MODEL and len(nodes) == 4:
                d, gate, s, _ = nodes
                if gate in FINGER_GATES and "pad" in (d, s):
                    params = dict(t.lower().split("=", 1) for t in w[1:] if "=" in t)
                    try:
                        width = float(params.get("w", "").strip("{}"))
                        mult = float(params.get("m", "1").strip("{}"))
                    except ValueError:
                        raise PostError(f"{inst}: no numeric w= (or m=)") from None
                    if mult != 1:
                        raise PostError(f"{inst}: m={mult:g}; a finger is its own instance")
                    fingers.append((f"@m.{inst}.m{FINGER_MODEL}[id]", width))

    walk(top, "", 0)
    return fingers


def run_fingers(run: Path) -> List[Tuple[str, float]]:
    """The 12 fingers of the run folder's netlist; anything else fails."""
    fingers = find_fingers(_read_netlist(run))
    if len(fingers) != 12:
        raise PostError(f"{len(fingers)} NMOS fingers found in {run / 'run.sp'}, not 12")
    return fingers


def write_probes(run: Path) -> None:
    """An ngspice script for zap_ps that sets f0..f11 to the fingers' current probes.

    The deck saves and names them itself (`save $f0`, `let id0 = $f0`): a `save` inside a
    sourced script does not take, and the run would keep only each current's last value.
    """
    fingers = run_fingers(run)
    (run / "fingers.ngs").write_text(
        "*ng_script\n" + "".join(f'set f{k} = "{p}"\n' for k, (p, _) in enumerate(fingers)))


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
        widths = {f"id{k}": w for k, (_, w) in enumerate(run_fingers(run))}
        currents = {name: _col(data, name) for name in widths}
        for name, i in currents.items():
            if max(i) == min(i):                # a probe not saved keeps only its last value
                raise PostError(f"finger current {name} is constant over the run: not saved")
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


# powerup: an edge's current is judged from 20 ns after it (the pad's own charge through the
# 1 kOhm source is done by then) to 200 ns after it, and its charge counted to the next edge
EDGE_SETTLE = 20e-9
EDGE_MEAN_END = 200e-9
EDGE_PERIOD = 250e-9
DRIVE_AFTER = 200e-9


def powerup(run: Path) -> Dict[str, float]:
    """The power-up window: each cell's ready time (RDY settles above half its supply), the
    driven cells' pad before it and after it, the tristate cells' current per external edge after
    it and their charge per edge before it, the keepers' state at the ready event."""
    log = (run / "run.log").read_text() if (run / "run.log").is_file() else ""
    vth = log_value(log, "vth_n")
    if not 0.1 < vth < 1.5:
        raise PostError(f"threshold {vth} V is outside 0.1..1.5 V")
    data = read_wrdata(run / "powerup.dat")
    t = data["time"]
    out: Dict[str, float] = {}
    ready: Dict[str, float] = {}
    for cell in ("d2", "d24", "t2", "t24"):
        vdd = _col(data, f"vdd_{cell}")
        rdy = [r - 0.5 * v for r, v in zip(_col(data, f"vrdy_{cell}"), vdd)]
        ndf = _col(data, f"vndf_{cell}")
        try:
            tr = settle_time(t, rdy, 0.0, above=True)
            on = settle_time(t, ndf, vth, above=True)
        except MeasureError as e:
            raise PostError(f"cell {cell} is not ready by the end of the run: {e}") from None
        if tr <= 1e-6:
            raise PostError(f"cell {cell}: RDY settles at {tr * 1e6:.3f} us, inside the ramp")
        ready[cell] = tr
        out[f"ready_{cell}_us"] = tr * 1e6
        out[f"keeper_on_{cell}_us"] = on * 1e6
        out[f"ndf_gap_{cell}_mv"] = (value_at(t, vdd, tr) - value_at(t, ndf, tr)) * 1e3
        out[f"pdf_{cell}_mv"] = value_at(t, _col(data, f"vpdf_{cell}"), tr) * 1e3
    for cell in ("d2", "d24"):
        tr = ready[cell]
        pad = _col(data, f"vpad_{cell}")
        isup = _col(data, f"isup_{cell}")
        early = [k for k, x in enumerate(t) if x < tr]
        out[f"pad_early_{cell}_mv"] = max(pad[k] for k in early) * 1e3
        out[f"isup_early_{cell}_ma"] = max(isup[k] for k in early) * 1e3
        out[f"isup_peak_{cell}_ma"] = peak(isup) * 1e3
        td = tr + DRIVE_AFTER
        if td > t[-1]:
            raise PostError(f"cell {cell}: the run ends before {td * 1e6:.3f} us")
        out[f"drive_{cell}"] = value_at(t, pad, td) / value_at(t, _col(data, f"vdd_{cell}"), td)
    ext = _col(data, "vext")
    edges = [e for e in crossings(t, ext, 0.5 * max(ext)) if e + EDGE_PERIOD <= t[-1]]
    for cell in ("t2", "t24"):
        tr = ready[cell]
        ipad = _col(data, f"ipad_{cell}")
        after = [e for e in edges if e >= tr]
        before = [e for e in edges if e < tr]
        if len(after) < 2:
            raise PostError(f"cell {cell}: {len(after)} external edges after the ready time, "
                            "not two or more")
        if not before:
            raise PostError(f"cell {cell}: no external edge before the ready time")
        out[f"edge_{cell}_ua"] = max(mean_abs(t, ipad, e + EDGE_SETTLE, e + EDGE_MEAN_END)
                                     for e in after) * 1e6
        out[f"q_edge_{cell}_pc"] = max(integral_abs(t, ipad, e + EDGE_SETTLE, e + EDGE_PERIOD)
                                       for e in before) * 1e12
        out[f"edges_after_{cell}"] = len(after)
    cells = ("d2", "d24", "t2", "t24")
    out["ready_us"] = max(out[f"ready_{c}_us"] for c in cells)
    out["keeper_on_us"] = max(out[f"keeper_on_{c}_us"] for c in cells)
    out["ndf_gap_mv"] = max(out[f"ndf_gap_{c}_mv"] for c in cells)
    out["pdf_ready_mv"] = max(out[f"pdf_{c}_mv"] for c in cells)
    out["pad_early_mv"] = max(out[f"pad_early_{c}_mv"] for c in ("d2", "d24"))
    out["drive_frac"] = min(out[f"drive_{c}"] for c in ("d2", "d24"))
    out["isup_early_ma"] = max(out[f"isup_early_{c}_ma"] for c in ("d2", "d24"))
    out["isup_peak_ma"] = max(out[f"isup_peak_{c}_ma"] for c in ("d2", "d24"))
    out["edge_ua"] = max(out[f"edge_{c}_ua"] for c in ("t2", "t24"))
    out["q_edge_pc"] = max(out[f"q_edge_{c}_pc"] for c in ("t2", "t24"))
    return out


def main(argv: List[str]) -> int:
    if len(argv) != 1 or argv[0] not in ("zap_ps", "zap_nd", "ramp", "func", "powerup",
                                         "fingers"):
        print("usage: python3 -m laidra.post zap_ps|zap_nd|ramp|func|powerup|fingers",
              file=sys.stderr)
        return 2
    try:
        bench = argv[0]
        if bench == "fingers":
            # called by zap_ps's deck in its run folder before the transient: no figures
            write_probes(Path.cwd())
            return 0
        run = _run_dir()
        if bench.startswith("zap_"):
            figs = zap(bench[4:], run)
        elif bench == "ramp":
            figs = ramp(run)
        elif bench == "powerup":
            figs = powerup(run)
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
