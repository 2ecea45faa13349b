"""Datasheet plots: the unused gates in both zaps, and drive against code.

Reads what `signoff sim` leaves in its run folders and writes small PNGs (matplotlib, Agg):

    python3 -m laidra.plots gates --ps build/plots/zap_ps_tt --nd build/plots/zap_nd_tt \
        --out doc/ps_gates.png
    python3 -m laidra.plots drive --values build/plots/drive/spec/values.csv \
        --out doc/drive_codes.png

`gates` takes the --out folders of `signoff sim ... zap_ps|zap_nd --corner tt` (the deck's data file
and run log under spec/zap_ps/tt and spec/zap_nd/tt); `drive` takes spec/values.csv of `signoff sim
... drive --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at code=2,4,8,12,24`. A missing file, column,
corner or code, a garbled number or a repeated entry exits non-zero: no plot is drawn from part of
the data.
"""
from __future__ import annotations

import argparse
import csv
import math
import re
import sys
from pathlib import Path
from typing import Dict, List, Tuple

from .measure import MeasureError, first_interval_above, read_wrdata

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CODES = (2, 4, 8, 12, 24)
ROW_MIN_MA = 2.2                                 # the sink and source rows at code 2 mA
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
WHERE = re.compile(r"^(?P<corner>\S+)\s+code=(?P<code>\d+(?:\.0*)?)$")


class PlotError(ValueError):
    """The run data cannot give the plot asked for."""


# ---- readers ----

def log_value(path: Path, name: str) -> float:
    """The number that a run log prints as `name = number`; exactly one such line must exist."""
    if not path.is_file():
        raise PlotError(f"{path}: no such run log")
    hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text(), flags=re.M)
    if len(hits) != 1:
        raise PlotError(f"{path}: {len(hits)} lines '{name} = number', not one")
    try:
        v = float(hits[0])
    except ValueError:
        raise PlotError(f"{path}: '{name} = {hits[0]}' is not a number") from None
    if not math.isfinite(v):
        raise PlotError(f"{path}: '{name} = {hits[0]}' is not finite")
    return v


def run_folder(out: Path, bench: str, corner: str = "tt") -> Path:
    """The run folder of one bench at one corner inside a `signoff sim --out` folder."""
    d = Path(out) / "spec" / bench / corner
    if not d.is_dir():
        raise PlotError(f"{d}: no such run folder")
    return d


def read_zap(out: Path, mode: str) -> Tuple[Dict[str, List[float]], float]:
    """A zap's waveforms and the corner's threshold, from a `signoff sim --out` folder at tt.

    PS: columns time, vpad, vg1..vg4 (NG minus VSS), threshold vth_n. ND: time, vpad (VDD minus
    PAD), vsg1..vsg4 (VDD minus PG), threshold vth_p. Times come back in seconds.
    """
    if mode not in ("ps", "nd"):
        raise PlotError(f"mode {mode}: ps or nd")
    run = run_folder(out, f"zap_{mode}")
    try:
        data = read_wrdata(run / f"zap_{mode}.dat")
    except MeasureError as e:
        raise PlotError(str(e)) from None
    gate = "vg" if mode == "ps" else "vsg"
    for c in ["vpad"] + [f"{gate}{g}" for g in range(1, 5)]:
        if c not in data:
            raise PlotError(f"{run}/zap_{mode}.dat: column {c} is missing")
    vth = log_value(run / "run.log", "vth_n" if mode == "ps" else "vth_p")
    if not 0.1 < vth < 1.5:
        raise PlotError(f"threshold {vth} V is outside 0.1..1.5 V")
    return data, vth


def read_drive(path: Path) -> Dict[Tuple[str, str, int], float]:
    """Sink and source current (mA) by (row, corner, code) from signoff's spec/values.csv.

    Every corner of CORNERS at every code of CODES must be there once for both rows.
    """
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such values file")
    with path.open(newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or tuple(reader.fieldnames) != VALUE_COLUMNS:
            raise PlotError(f"{path}: columns {reader.fieldnames}, not {list(VALUE_COLUMNS)}")
        out: Dict[Tuple[str, str, int], float] = {}
        for k, r in enumerate(reader, start=2):
            if r["row"] not in ("sink", "source"):
                continue
            m = WHERE.match(r["where"] or "")
            if not m:
                raise PlotError(f"{path}:{k}: '{r['where']}' is not 'CORNER code=N'")
            if r["unit"] != "mA":
                raise PlotError(f"{path}:{k}: unit '{r['unit']}', not mA")
            try:
                v = float(r["value"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}:{k}: '{r['value']}' is not a number") from None
            if not math.isfinite(v) or v <= 0:
                raise PlotError(f"{path}:{k}: {v} mA is not a positive current")
            key = (r["row"], m["corner"], int(float(m["code"])))
            if key in out:
                raise PlotError(f"{path}:{k}: {key} is given twice")
            out[key] = v
    missing = [(row, c, n) for row in ("sink", "source") for c in CORNERS for n in CODES
               if (row, c, n) not in out]
    if missing:
        raise PlotError(f"{path}: {len(missing)} entries missing, first {missing[0]}")
    return out


def least_ratio(drive: Dict[Tuple[str, str, int], float]) -> Tuple[float, str, str, int]:
    """The least measured-over-rated current over rows, corners and codes, with where it is."""
    if not drive:
        raise PlotError("no drive figures")
    best = None
    for (row, corner, code), v in sorted(drive.items()):
        r = v / code
        if best is None or r < best[0]:
            best = (r, row, corner, code)
    return best


def least_ontime_ns(data: Dict[str, List[float]], vth: float, mode: str) -> float:
    """The least, over the unused groups G1..G4, of the first interval above threshold (ns)."""
    gate = "vg" if mode == "ps" else "vsg"
    try:
        return min(first_interval_above(data["time"], data[f"{gate}{g}"], vth)
                   for g in range(1, 5)) * 1e9
    except MeasureError as e:
        raise PlotError(str(e)) from None


# ---- plots ----

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_gates(ps: Tuple[Dict[str, List[float]], float], nd: Tuple[Dict[str, List[float]], float]
               | None, out: Path, t_max_ns: float = 250.0) -> None:
    """Unused gates G1..G4 against the threshold, with the pad, in the PS zap (and the ND zap)."""
    plt = _pyplot()
    panels = [("ps", ps)] + ([("nd", nd)] if nd is not None else [])
    fig, axes = plt.subplots(len(panels), 1, figsize=(8, 2.5 * len(panels)), dpi=100,
                             sharex=True, squeeze=False)
    for ax, (mode, (data, vth)) in zip(axes[:, 0], panels):
        t = [x * 1e9 for x in data["time"]]
        n = next((k for k, x in enumerate(t) if x > t_max_ns), len(t))
        gate = "vg" if mode == "ps" else "vsg"
        for g in range(1, 5):
            ax.plot(t[:n], data[f"{gate}{g}"][:n], lw=1.2, label=f"G{g}")
        ax.plot(t[:n], data["vpad"][:n], "k-", lw=1.0, alpha=0.6, label="pad")
        ax.axhline(vth, color="r", ls="--", lw=1.0, label=f"threshold {vth:.3f} V")
        ton = least_ontime_ns(data, vth, mode)
        if mode == "ps":
            ax.set_title("PS zap, code 2 mA, tt: unused NMOS gates (extracted core, rest schematic)",
                         fontsize=9)
            ax.set_ylabel("V(NG) - V(VSS), V(PAD) [V]", fontsize=8)
        else:
            ax.set_title("ND zap, code 2 mA, tt: unused PMOS gates (schematic)", fontsize=9)
            ax.set_ylabel("V(VDD) - V(PG), V(VDD) - V(PAD) [V]", fontsize=8)
        ax.annotate(f"least on-time over G1-G4: {ton:.1f} ns", xy=(0.45, 0.62),
                    xycoords="axes fraction", fontsize=8)
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=7, loc="upper right", ncol=3)
        ax.tick_params(labelsize=8)
    axes[-1, 0].set_xlabel("time [ns]", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def plot_drive(drive: Dict[Tuple[str, str, int], float], out: Path) -> None:
    """Sink and source current against code at the five corners, with the ratings and 2.2 mA."""
    plt = _pyplot()
    fig, axes = plt.subplots(1, 2, figsize=(8, 4.5), dpi=100, sharey=True)
    for ax, row, what in ((axes[0], "sink", "sink, pad at 10% of VDD"),
                          (axes[1], "source", "source, pad at 90% of VDD")):
        for c in CORNERS:
            ax.plot(CODES, [drive[(row, c, n)] for n in CODES], "o-", ms=3, lw=1.0, label=c)
        ax.plot(CODES, CODES, "k--", lw=1.0, label="rating")
        ax.axhline(ROW_MIN_MA, color="r", ls=":", lw=1.0, label="2.2 mA (code 2 row)")
        ax.set_xscale("log")
        ax.set_yscale("log")
        ax.set_xticks(CODES)
        ax.set_xticklabels([str(n) for n in CODES])
        ax.set_yticks([2, 5, 10, 20, 50])
        ax.set_yticklabels(["2", "5", "10", "20", "50"])
        ax.set_xlabel("code [mA]", fontsize=8)
        ax.set_title(what, fontsize=9)
        ax.grid(True, which="both", alpha=0.3)
        ax.tick_params(labelsize=8)
    axes[0].set_ylabel("current [mA]", fontsize=8)
    axes[1].legend(fontsize=7, loc="upper left")
    fig.suptitle("Drive against code, five corners (extracted NMOS core, rest schematic)",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main(argv: List[str]) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m laidra.plots", description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="what", required=True)
    g = sub.add_parser("gates", help="unused gates in the zaps at tt")
    g.add_argument("--ps", required=True, type=Path, help="signoff sim --out folder of zap_ps")
    g.add_argument("--nd", type=Path, help="signoff sim --out folder of zap_nd (optional)")
    g.add_argument("--out", required=True, type=Path)
    d = sub.add_parser("drive", help="sink and source against code at the five corners")
    d.add_argument("--values", required=True, type=Path, help="spec/values.csv of the drive runs")
    d.add_argument("--out", required=True, type=Path)
    a = ap.parse_args(argv)
    try:
        if a.what == "gates":
            ps = read_zap(a.ps, "ps")
            nd = read_zap(a.nd, "nd") if a.nd else None
            plot_gates(ps, nd, a.out)
            for mode, (data, vth) in (("ps", ps), ("nd", nd)) if nd else (("ps", ps),):
                print(f"{mode}: threshold {vth:.4f} V, least on-time over G1-G4 "
                      f"{least_ontime_ns(data, vth, mode):.2f} ns")
        else:
            drive = read_drive(a.values)
            plot_drive(drive, a.out)
            r, row, corner, code = least_ratio(drive)
            print(f"least measured over rated: {r:.3f} ({row}, {corner}, code {code} mA)")
    except PlotError as e:
        print(f"plots {a.what}: {e}", file=sys.stderr)
        return 1
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
