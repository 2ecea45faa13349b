"""Mismatch summary of the zap benches.

Reads the spec/values.csv that `signoff sim ... --samples N` leaves (columns row, where, value, unit,
netlist; a sampled row has one line a sample, its `where` ending in `sample SEED`) and prints, for
each named row: mean, sigma (sample standard deviation, n - 1, as signoff's 3sigma statistic uses),
least, and mean minus three sigma. A missing file, row, column or sample, a value that is not one
finite number, or a repeated seed exits non-zero.

    python3 -m laidra.mc build/mc/spec/values.csv --samples 30 ps_ton_mc ps_share_mc nd_ton_mc
"""
from __future__ import annotations

import argparse
import csv
import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Dict, List, Sequence

COLUMNS = ("row", "where", "value", "unit", "netlist")
SAMPLE = re.compile(r"^(?P<corner>.*\S)\s+sample\s+(?P<seed>\d+)$")


class McError(ValueError):
    pass


@dataclass(frozen=True)
class Summary:
    row: str
    unit: str
    netlist: str
    corner: str
    n: int
    mean: float
    sigma: float
    least: float

    @property
    def mean_3sigma(self) -> float:
        return self.mean - 3 * self.sigma


def stats(values: Sequence[float]) -> Dict[str, float]:
    """n, mean, sigma (n - 1), least and mean - 3 sigma of two or more finite values."""
    if len(values) < 2:
        raise McError(f"{len(values)} samples: a sigma needs two or more")
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise McError("a sample is not a finite number")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return {"n": len(values), "mean": mean, "sigma": sigma, "least": min(values),
            "mean_3sigma": mean - 3 * sigma}


def read_samples(path: Path) -> Dict[str, List[dict]]:
    """Sampled lines of values.csv by row: [{seed, corner, value, unit, netlist}]."""
    if not path.is_file():
        raise McError(f"{path}: no such file")
    with open(path, newline="") as stream:
        table = csv.DictReader(stream)
        if table.fieldnames is None or any(c not in table.fieldnames for c in COLUMNS):
            raise McError(f"{path}: the header is not {', '.join(COLUMNS)}")
        found: Dict[str, List[dict]] = {}
        for line in table:
            if any(line.get(c) is None for c in COLUMNS):
                raise McError(f"{path}: short line {line}")
            where = SAMPLE.match(line["where"].strip())
            if not where:
                continue                        # a plain run or a statistic: not a sample
            try:
                value = float(line["value"])
            except ValueError:
                raise McError(f"{path}: {line['row']} at {line['where']}: "
                              f"'{line['value']}' is not a number") from None
            if not math.isfinite(value):
                raise McError(f"{path}: {line['row']} at {line['where']}: {value} is not finite")
            found.setdefault(line["row"], []).append(
                {"seed": int(where["seed"]), "corner": where["corner"], "value": value,
                 "unit": line["unit"], "netlist": line["netlist"]})
    return found


def summarise(found: Dict[str, List[dict]], row: str, samples: int) -> Summary:
    """The summary of one row, which must hold exactly `samples` distinct seeds at one corner."""
    lines = found.get(row, [])
    if not lines:
        raise McError(f"row {row}: no sampled values")
    seeds = [one["seed"] for one in lines]
    if len(set(seeds)) != len(seeds):
        raise McError(f"row {row}: a seed appears twice")
    if len(lines) != samples:
        raise McError(f"row {row}: {len(lines)} samples, not {samples}")
    for key in ("corner", "unit", "netlist"):
        if len({one[key] for one in lines}) != 1:
            raise McError(f"row {row}: samples differ in {key}")
    s = stats([one["value"] for one in lines])
    return Summary(row, lines[0]["unit"], lines[0]["netlist"], lines[0]["corner"], s["n"],
                   s["mean"], s["sigma"], s["least"])


def table(summaries: Sequence[Summary]) -> str:
    head = f"{'row':<14} {'unit':<4} {'netlist':<10} {'corner':<6} {'n':>3} {'mean':>10} " \
           f"{'sigma':>10} {'least':>10} {'mean-3sigma':>12}"
    body = [f"{s.row:<14} {s.unit or '-':<4} {s.netlist:<10} {s.corner:<6} {s.n:>3} "
            f"{s.mean:>10.5g} {s.sigma:>10.4g} {s.least:>10.5g} {s.mean_3sigma:>12.5g}"
            for s in summaries]
    return "\n".join([head, *body]) + "\n"


def main(argv: List[str]) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m laidra.mc", description=__doc__.splitlines()[0])
    parser.add_argument("values", type=Path, help="spec/values.csv of a signoff sim run")
    parser.add_argument("--samples", type=int, required=True, help="samples each row must hold")
    parser.add_argument("rows", nargs="+", help="sampled rows to summarise")
    args = parser.parse_args(argv)
    try:
        found = read_samples(args.values)
        summaries = [summarise(found, row, args.samples) for row in args.rows]
    except McError as error:
        print(f"laidra.mc: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(f"Mismatch summary of {args.values}: {args.samples} samples a row\n")
    sys.stdout.write(table(summaries))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
