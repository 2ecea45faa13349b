"""Waveform measurements of the benches.

A missing column, an empty or non-monotonic time axis or a non-number raises MeasureError.
"""
from __future__ import annotations

import math
from pathlib import Path
from typing import Dict, List, Sequence


class MeasureError(ValueError):
    """The waveform data cannot give the figure asked for."""


def read_wrdata(path: str | Path, scale: str | None = "time") -> Dict[str, List[float]]:
    """Read a file written by ngspice `wrdata` with wr_singlescale and wr_vecnames set.

    The first line holds the column names (the scale first), every other line one number per
    column. Returns a dict name -> list of floats. A transient's scale must be named 'time' and
    be a valid time axis; with scale=None (a dc sweep) the first column may have any name.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0].split()
    if not names or (scale is not None and names[0] != scale):
        raise MeasureError(f"{path}: first column is {names[:1]}, not {scale}")
    cols: Dict[str, List[float]] = {n: [] for n in names}
    if len(cols) != len(names):
        raise MeasureError(f"{path}: repeated column names")
    for k, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(names):
            raise MeasureError(f"{path}:{k}: {len(parts)} values for {len(names)} columns")
        for n, p in zip(names, parts):
            try:
                v = float(p)
            except ValueError:
                raise MeasureError(f"{path}:{k}: '{p}' is not a number") from None
            if not math.isfinite(v):
                raise MeasureError(f"{path}:{k}: '{p}' is not finite")
            cols[n].append(v)
    if scale == "time":
        check_time(cols["time"])
    return cols


def check_time(t: Sequence[float]) -> None:
    if len(t) < 2:
        raise MeasureError("fewer than two samples")
    for a, b in zip(t, t[1:]):
        if not b >= a:
            raise MeasureError("time axis is not increasing")
    if t[-1] <= t[0]:
        raise MeasureError("time axis has no extent")


def _check_pair(t: Sequence[float], v: Sequence[float]) -> None:
    check_time(t)
    if len(v) != len(t):
        raise MeasureError(f"{len(v)} values for {len(t)} time points")
    for x in v:
        if not math.isfinite(x):
            raise MeasureError("a value is not finite")


def _cross(t0: float, v0: float, t1: float, v1: float, level: float) -> float:
    """Time where the straight line between two samples meets level."""
    if v1 == v0:
        return t1
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_interval_above(t: Sequence[float], v: Sequence[float], level: float) -> float:
    """Length (s) of the first interval in which v stays above level; 0 if it never gets above.

    An interval still open at the end of the record runs to the record's end.
    """
    _check_pair(t, v)
    start = None
    if v[0] > level:
        start = t[0]
    for k in range(1, len(t)):
        if start is None and v[k - 1] <= level < v[k]:
            start = _cross(t[k - 1], v[k - 1], t[k], v[k], level)
        elif start is not None and v[k] <= level < v[k - 1]:
            return _cross(t[k - 1], v[k - 1], t[k], v[k], level) - start
    if start is None:
        return 0.0
    return t[-1] - start


def time_below(t: Sequence[float], v: Sequence[float], level: float) -> float:
    """Time (s, from the record's start) until v first rises above level: a keeper's hold.

    The whole record if it never does.
    """
    _check_pair(t, v)
    if v[0] > level:
        return 0.0
    for k in range(1, len(t)):
        if v[k - 1] <= level < v[k]:
            return _cross(t[k - 1], v[k - 1], t[k], v[k], level) - t[0]
    return t[-1] - t[0]


def settle_time(t: Sequence[float], v: Sequence[float], level: float, above: bool = True) -> float:
    """Time (s) after which v stays above level (above=True) or below it to the end.

    Raises MeasureError if v is not on that side at the end of the record: the event did not
    happen within the run, and no figure may stand for it.
    """
    _check_pair(t, v)

    def ok(x: float) -> bool:
        return x >= level if above else x <= level

    if not ok(v[-1]):
        side = "above" if above else "below"
        raise MeasureError(f"never settles {side} {level:.4g} within the run (ends at {v[-1]:.4g})")
    k = len(v) - 1
    while k > 0 and ok(v[k - 1]):
        k -= 1
    if k == 0:
        return t[0] - t[0]
    return _cross(t[k - 1], v[k - 1], t[k], v[k], level) - t[0]


def peak(v: Sequence[float]) -> float:
    """Largest value."""
    if len(v) == 0:
        raise MeasureError("no samples")
    return max(v)


def peak_abs(v: Sequence[float]) -> float:
    """Largest magnitude, with its sign."""
    if len(v) == 0:
        raise MeasureError("no samples")
    return max(v, key=abs)


def share_at_peak(ipad: Sequence[float], currents: Dict[str, Sequence[float]],
                  widths: Dict[str, float]) -> float:
    """Least over most channel current per micron among the fingers, at the peak of |ipad|.

    currents maps a finger's name to its drain current over time (same samples as ipad), widths
    the finger's name to its width in um. Every finger must have a width, and the most-conducting
    finger must conduct.
    """
    if len(currents) < 2:
        raise MeasureError("need at least two fingers")
    if set(currents) != set(widths):
        raise MeasureError(f"fingers without a width or current: {sorted(set(currents) ^ set(widths))}")
    n = len(ipad)
    if n == 0:
        raise MeasureError("no samples")
    for name, i in currents.items():
        if len(i) != n:
            raise MeasureError(f"{name}: {len(i)} samples against {n}")
        if not widths[name] > 0:
            raise MeasureError(f"{name}: width {widths[name]} is not positive")
    k = max(range(n), key=lambda j: abs(ipad[j]))
    dens = [abs(currents[name][k]) / widths[name] for name in sorted(currents)]
    most = max(dens)
    if not most > 0:
        raise MeasureError("no finger conducts at the peak")
    return min(dens) / most


def _pulse(t: Sequence[float], i: Sequence[float]):
    """Magnitudes of a pulse, the index of its peak and the peak; a pulse must have one."""
    _check_pair(t, i)
    a = [abs(x) for x in i]
    kp = max(range(len(a)), key=lambda j: a[j])
    if not a[kp] > 0:
        raise MeasureError("no pulse")
    return a, kp, a[kp]


def rise_time(t: Sequence[float], i: Sequence[float], lo: float = 0.1, hi: float = 0.9) -> float:
    """10-90% rise time (s) of a pulse's leading edge, from its peak magnitude."""
    a, kp, p = _pulse(t, i)
    t_lo = t_hi = None
    for k in range(1, kp + 1):
        if t_lo is None and a[k - 1] < lo * p <= a[k]:
            t_lo = _cross(t[k - 1], a[k - 1], t[k], a[k], lo * p)
        if t_hi is None and a[k - 1] < hi * p <= a[k]:
            t_hi = _cross(t[k - 1], a[k - 1], t[k], a[k], hi * p)
    if t_lo is None or t_hi is None:
        raise MeasureError("the leading edge is not in the record")
    return t_hi - t_lo


def decay_time(t: Sequence[float], i: Sequence[float]) -> float:
    """Decay time (s) of a pulse: from its peak to 36.8% of the peak, as JS-001 defines it."""
    a, kp, p = _pulse(t, i)
    level = p * math.exp(-1.0)
    for k in range(kp + 1, len(a)):
        if a[k - 1] >= level > a[k]:
            return _cross(t[k - 1], a[k - 1], t[k], a[k], level) - t[kp]
    raise MeasureError("the pulse does not decay to 36.8% within the record")


def value_at(t: Sequence[float], v: Sequence[float], when: float) -> float:
    """v at time when, linearly interpolated; when must lie inside the record."""
    _check_pair(t, v)
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"time {when:.4g} s is outside the record {t[0]:.4g}..{t[-1]:.4g} s")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= when:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[hi]
    return v[lo] + (v[hi] - v[lo]) * (when - t[lo]) / (t[hi] - t[lo])


def integral_abs(t: Sequence[float], v: Sequence[float], t0: float, t1: float) -> float:
    """Integral of |v| from t0 to t1 (trapezoids on the samples, ends interpolated); the window
    must lie inside the record and have a length."""
    _check_pair(t, v)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"window {t0:.4g}..{t1:.4g} s is not inside the record "
                           f"{t[0]:.4g}..{t[-1]:.4g} s")
    pts = [(t0, value_at(t, v, t0))]
    pts += [(a, b) for a, b in zip(t, v) if t0 < a < t1]
    pts.append((t1, value_at(t, v, t1)))
    total = 0.0
    for (ta, va), (tb, vb) in zip(pts, pts[1:]):
        if (va >= 0) == (vb >= 0):
            total += (tb - ta) * (abs(va) + abs(vb)) / 2
        else:                                   # a sign change inside the step: two triangles
            tz = _cross(ta, va, tb, vb, 0.0)
            total += ((tz - ta) * abs(va) + (tb - tz) * abs(vb)) / 2
    return total


def mean_abs(t: Sequence[float], v: Sequence[float], t0: float, t1: float) -> float:
    """Mean of |v| from t0 to t1."""
    return integral_abs(t, v, t0, t1) / (t1 - t0)


def crossings(t: Sequence[float], v: Sequence[float], level: float) -> List[float]:
    """Times where v crosses level, either way, in order."""
    _check_pair(t, v)
    out: List[float] = []
    for k in range(1, len(v)):
        if (v[k - 1] < level) != (v[k] < level):
            out.append(_cross(t[k - 1], v[k - 1], t[k], v[k], level))
    return out
