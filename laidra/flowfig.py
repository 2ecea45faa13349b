"""Figures of the decode's OpenROAD flow, from the flow's own reports and an OpenSTA log.

    python3 -m laidra.flowfig ROUTE_JSON DRC_REPORT STA_LOG

ROUTE_JSON is the detailed router's metrics (5_2_route.json), DRC_REPORT its marker report
(5_route_drc.rpt), STA_LOG what flow/sta.tcl printed for the final odb at the slow and fast
corners. Prints `violations = N` (DRC markers and antenna nets left by the router),
`setup_slack_ns = X` and `hold_slack_ns = X` (the worst over the corners). A missing file or line,
a garbled value, two reports that disagree or an output that no path times exits non-zero: a
figure the flow cannot give is never a zero.
"""
from __future__ import annotations

import json
import math
import re
import sys
from pathlib import Path
from typing import Dict, Sequence, Tuple

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DRC_KEY = "detailedroute__route__drc_errors"
ANTENNA_KEY = "detailedroute__antenna__violating__nets"

_NUM = r"(-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|\S+)"
_LINE = re.compile(r"^(slack|timed) (setup|hold) (\w+) = " + _NUM + r"\s*$")
_OUTPUTS = re.compile(r"^outputs = " + _NUM + r"\s*$")


class FlowFigureError(RuntimeError):
    pass


def _count(value: object, what: str) -> int:
    # a count from JSON: a non-negative integer, never a bool, a string or a float
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowFigureError(f"{what} is not a count: {value!r}")
    return value


def route_violations(route_json: Path, drc_report: Path) -> int:
    """DRC markers plus antenna nets left by the detailed router; its metrics and its marker
    report must agree on the markers."""
    try:
        metrics = json.loads(Path(route_json).read_text())
    except (OSError, ValueError) as e:
        raise FlowFigureError(f"router metrics {route_json}: {e}") from e
    if not isinstance(metrics, dict):
        raise FlowFigureError(f"router metrics {route_json}: not a table of metrics")
    for key in (DRC_KEY, ANTENNA_KEY):
        if key not in metrics:
            raise FlowFigureError(f"router metrics {route_json}: no {key}")
    drc = _count(metrics[DRC_KEY], DRC_KEY)
    antenna = _count(metrics[ANTENNA_KEY], ANTENNA_KEY)
    try:
        text = Path(drc_report).read_text()
    except OSError as e:
        raise FlowFigureError(f"router DRC report {drc_report}: {e}") from e
    markers = sum(1 for line in text.splitlines() if line.startswith("violation type:"))
    if text.strip() and markers == 0:
        raise FlowFigureError(f"router DRC report {drc_report}: text but no violation lines")
    if markers != drc:
        raise FlowFigureError(
            f"the router's metrics give {drc} DRC markers, its report {markers}")
    return drc + antenna


def _number(text: str, what: str) -> float:
    try:
        v = float(text)
    except ValueError as e:
        raise FlowFigureError(f"{what}: not a number: {text!r}") from e
    if not math.isfinite(v) or abs(v) >= 1e6:
        # OpenSTA gives about 1e30 where no path is timed
        raise FlowFigureError(f"{what}: no timed path ({text})")
    return v


def worst_slacks(sta_log: str, corners: Sequence[str] = CORNERS) -> Tuple[float, float]:
    """(setup, hold) worst slack in ns over the corners, from flow/sta.tcl's lines
    `outputs = N`, `timed CHECK CORNER = N` and `slack CHECK CORNER = X`."""
    slack: Dict[Tuple[str, str], float] = {}
    timed: Dict[Tuple[str, str], float] = {}
    outputs = None
    for line in sta_log.splitlines():
        line = line.strip()
        m = _OUTPUTS.match(line)
        if m:
            if outputs is not None:
                raise FlowFigureError("two 'outputs' lines")
            outputs = _number(m.group(1), "outputs")
            continue
        m = _LINE.match(line)
        if not m:
            continue
        kind, check, corner, value = m.groups()
        table = slack if kind == "slack" else timed
        if (check, corner) in table:
            raise FlowFigureError(f"two '{kind} {check} {corner}' lines")
        table[(check, corner)] = _number(value, f"{kind} {check} {corner}")
    if outputs is None or outputs < 1 or outputs != int(outputs):
        raise FlowFigureError(f"no count of outputs ({outputs})")
    for check in CHECKS:
        for corner in corners:
            if (check, corner) not in slack or (check, corner) not in timed:
                raise FlowFigureError(f"no {check} figures at the {corner} corner")
            if timed[(check, corner)] != outputs:
                raise FlowFigureError(
                    f"{check} at {corner}: {timed[(check, corner)]:g} of {outputs:g} outputs timed")
    return (min(slack[("setup", c)] for c in corners),
            min(slack[("hold", c)] for c in corners))


def main(argv: Sequence[str]) -> int:
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    route_json, drc_report, sta_log = (Path(a) for a in argv)
    try:
        violations = route_violations(route_json, drc_report)
        try:
            text = sta_log.read_text()
        except OSError as e:
            raise FlowFigureError(f"timing log {sta_log}: {e}") from e
        setup, hold = worst_slacks(text)
    except FlowFigureError as e:
        print(f"flowfig: {e}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
