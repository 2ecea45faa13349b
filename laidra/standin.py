"""Stand-in for the rows whose benches stress or ramp an unpowered cell.

`signoff run` refuses the rows of zap_ps, zap_nd and ramp at every corner with "the deck never uses
{vdd}": in a zap the cell is unpowered (one rail floats) and the ramp ends at the specification's
fixed 1.98 V, so the corner's supply has no place in those decks, and only the lock's owner can
say so in the rows' reasons. Until then these rows stand in signoff/pending with a 'tool:' reason,
and this stand-in runs the same benches through `signoff sim` one corner at a time (which accepts
them) and reads the verdict that signoff prints for each row ("row NAME, met on the schematic: ...").

`python3 -m laidra.standin [-j N]` (make standin) exits non-zero when any of these rows is missing
or not met at any corner, or when a run fails. It judges nothing itself: the limits and the verdicts
are signoff's.
"""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path
from typing import Dict, List, Tuple

from .tables import corners

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/laidra.toml"
BENCHES = ["zap_ps", "zap_nd", "ramp"]
# rows of those benches: the locked ones, and the project's rail rows (second review, case 1)
ROWS = ["ps_ton", "ps_share", "nd_ton", "ramp_clamp", "ramp_glitch", "ps_rail", "nd_rail"]
# the stretch row under mismatch is printed at tt, where the mismatch samples run
STRETCH_TT = ["ps_ton_mismatch"]

ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$")


class StandinError(RuntimeError):
    pass


def verdicts(text: str) -> Dict[str, Tuple[str, str]]:
    """row name -> (status, rest) from the lines signoff sim prints."""
    out: Dict[str, Tuple[str, str]] = {}
    for ln in text.splitlines():
        m = ROW_LINE.match(ln.strip())
        if m:
            if m.group(1) in out:
                raise StandinError(f"row {m.group(1)} printed twice")
            out[m.group(1)] = (m.group(2), m.group(3))
    return out


def judge(corner: str, text: str, rows: List[str], stretch: List[str]) -> List[str]:
    """Lines of the rows that are missing or not met (empty when all are met)."""
    v = verdicts(text)
    bad = []
    for r in rows + stretch:
        if r not in v:
            bad.append(f"{corner}: row {r} was not printed")
        elif not v[r][0].startswith("met"):
            if r in stretch:
                print(f"{corner}: stretch row {r}: {v[r][0]}: {v[r][1]}")
            else:
                bad.append(f"{corner}: row {r}: {v[r][0]}: {v[r][1]}")
    return bad


def run(cores: int) -> int:
    bad: List[str] = []
    for c in corners():
        name = c["name"]
        cmd = ["signoff", "sim", CONFIG, *BENCHES, "--corner", name, "-j", str(cores),
               "--out", f"build/standin/{name}"]
        if name != "tt":
            cmd += ["--samples", "0"]
        r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=3600)
        text = r.stdout + r.stderr
        (ROOT / "build" / "standin").mkdir(parents=True, exist_ok=True)
        (ROOT / "build" / "standin" / f"{name}.log").write_text(text)
        if r.returncode != 0:
            bad.append(f"{name}: signoff sim exited {r.returncode} (build/standin/{name}.log)")
            continue
        for ln in text.splitlines():
            if ln.startswith("row "):
                print(f"{name}: {ln}")
        bad += judge(name, text, ROWS, STRETCH_TT if name == "tt" else [])
    for b in bad:
        print(f"standin: {b}", file=sys.stderr)
    print("standin: " + ("FAILED" if bad else "every unpowered-bench row is met at every corner"))
    return 1 if bad else 0


def main(argv: List[str]) -> int:
    cores = 8
    if argv[:1] == ["-j"] and len(argv) == 2 and argv[1].isdigit():
        cores = int(argv[1])
    elif argv:
        print("usage: python3 -m laidra.standin [-j N]", file=sys.stderr)
        return 2
    try:
        return run(cores)
    except (StandinError, subprocess.TimeoutExpired, OSError) as e:
        print(f"standin: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
