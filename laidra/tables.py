"""Device tables of nfet_01v8 and pfet_01v8 at each locked corner, from ngspice sweeps.

`python3 -m laidra.tables [--corner NAME] [OUTDIR]` (make tables) writes, for every corner of
signoff/laidra.limits.toml (or the one named), into OUTDIR (default build/tables):
  CORNER.gmid_n.csv, CORNER.gmid_p.csv  L = 0.15 um, |Vds| = vdd/2: vgs, id_per_um, gm_over_id
  CORNER.drive.csv                      |Vgs| = vdd, |Vds| = 0.1 vdd, L = 0.15: n_ma_per_um, p_ma_per_um
  CORNER.mos_r.csv                      the long-channel MOS resistor chains as drawn (MR1: two pfet
                                        segments 0.5/20 um; MR2: four nfet segments 1.0/20 um), gate
                                        and chain across the stress rail: their current against it
  CORNER.clamp.csv                      nfet L = 0.5 um, Vgs = Vds = rail: id_per_um
  CORNER.delay.csv                      fan-out-of-4 inverter delay (tapered pre-driver stages)
Nothing here is committed: every number is remade from the kit's models on demand.
"""
from __future__ import annotations

import csv
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path
from typing import Dict, List

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "laidra.limits.toml"


class TableError(RuntimeError):
    pass


def corners(limits: Path = LIMITS) -> List[dict]:
    with open(limits, "rb") as f:
        cfg = tomllib.load(f)
    cs = cfg.get("corner")
    if not cs:
        raise TableError(f"{limits}: no [[corner]]")
    return cs


def kit_lib() -> Path:
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lib = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise TableError(f"{lib}: the kit's combined model library is missing")
    return lib


def deck(corner: dict) -> str:
    vdd = corner["vdd"]
    return f"""laidra device tables at {corner['name']}
.lib {kit_lib()} {corner['process']}
.temp {corner['temp']}
* gm/ID: W = 10 um, L = 0.15 um, |Vds| = vdd/2
vgn gn 0 0
vdn dn 0 {vdd / 2}
xmn dn gn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15
vgp gp 0 0
vdp dp 0 {-vdd / 2}
xmp dp gp 0 0 sky130_fd_pr__pfet_01v8 w=10 l=0.15
* drive: |Vgs| = vdd, |Vds| = 0.1 vdd
vdrn drn 0 {0.1 * vdd}
xdrn drn gdn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15
vgdn gdn 0 {vdd}
vdrp drp 0 {-0.1 * vdd}
xdrp drp gdp 0 0 sky130_fd_pr__pfet_01v8 w=10 l=0.15
vgdp gdp 0 {-vdd}
* long-channel MOS resistors, MR1 (2 x pfet 0.5/20) and MR2 (4 x nfet 1.0/20) as series chains biased as in a stress
* (both devices at 0.42/20 stop the run at ss: BSIM4 "Pclm negative")
* (|Vgs| = |Vds| = rail), and the clamp device (Vgs = Vds = rail)
vr r 0 0
* MR1 as drawn: two pfet segments from the rail, gate at VSS
xmrp1 mrp_m 0 r r sky130_fd_pr__pfet_01v8 w=0.5 l=20
xmrp2 mrpd 0 mrp_m r sky130_fd_pr__pfet_01v8 w=0.5 l=20
vmrp mrpd 0 0
* MR2 as drawn: four nfet segments, gate at the rail (VDD above the floating VSS in an ND zap)
xmrn1 r r mrn_1 0 sky130_fd_pr__nfet_01v8 w=1 l=20
xmrn2 mrn_1 r mrn_2 0 sky130_fd_pr__nfet_01v8 w=1 l=20
xmrn3 mrn_2 r mrn_3 0 sky130_fd_pr__nfet_01v8 w=1 l=20
xmrn4 mrn_3 r mrnd 0 sky130_fd_pr__nfet_01v8 w=1 l=20
vmrn mrnd 0 0
xcl r r 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5
* fan-out-of-4 inverter: 1 um / 2 um input stage driving four copies
vsup sup 0 {vdd}
vin in 0 pulse(0 {vdd} 0.2n 50p 50p 2n 4n)
xi1p o1 in sup sup sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=1.16 as=1.16 pd=5.16 ps=5.16
xi1n o1 in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16
xi2p o2 o1 sup sup sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=4.64 as=4.64 pd=17.16 ps=17.16
xi2n o2 o1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=2.32 as=2.32 pd=9.16 ps=9.16
xi3p o3 o2 sup sup sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=18.6 as=18.6 pd=65.2 ps=65.2
xi3n o3 o2 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=9.28 as=9.28 pd=33.2 ps=33.2
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
dc vgn 0 {vdd} 0.01
let vgs = v(gn)
let id_per_um = i(vdn) / -10
let gm_over_id = deriv(id_per_um) / deriv(vgs) / id_per_um
wrdata gmid_n.dat vgs id_per_um gm_over_id
dc vgp 0 {-vdd} -0.01
let vgs = -v(gp)
let id_per_um = i(vdp) / 10
let gm_over_id = deriv(id_per_um) / deriv(vgs) / id_per_um
wrdata gmid_p.dat vgs id_per_um gm_over_id
op
let n_ma_per_um = -i(vdrn) / 10 * 1000
let p_ma_per_um = i(vdrp) / 10 * 1000
print n_ma_per_um p_ma_per_um > drive.txt
dc vr 0 3.6 0.05
let rail = v(r)
let p_mr_ua = i(vmrp) * 1e6
let n_mr_ua = i(vmrn) * 1e6
let clamp_ma_per_um = -i(vr) / 10 * 1000 - (p_mr_ua + n_mr_ua) / 1e4
wrdata mos_r.dat rail p_mr_ua n_mr_ua clamp_ma_per_um
tran 2p 4n
meas tran tphl trig v(o1) val={vdd / 2} rise=1 targ v(o2) val={vdd / 2} fall=1
meas tran tplh trig v(o1) val={vdd / 2} fall=1 targ v(o2) val={vdd / 2} rise=1
print tphl tplh > delay.txt
.endc
.end
"""


def _read_cols(path: Path) -> Dict[str, List[float]]:
    lines = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 2:
        raise TableError(f"{path}: no data")
    names = lines[0]
    cols: Dict[str, List[float]] = {n: [] for n in names}
    for row in lines[1:]:
        if len(row) != len(names):
            raise TableError(f"{path}: ragged row {row}")
        for n, x in zip(names, row):
            cols[n].append(float(x))
    return cols


def _read_prints(path: Path) -> Dict[str, float]:
    """Values from ngspice `print a b > file` (lines 'a = 1.0e-3')."""
    out: Dict[str, float] = {}
    for ln in path.read_text().splitlines():
        if "=" in ln:
            k, v = ln.split("=", 1)
            out[k.strip()] = float(v.split()[0])
    if not out:
        raise TableError(f"{path}: no values")
    return out


def _write_csv(path: Path, header: List[str], rows: List[List[float]]) -> None:
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(header)
        for r in rows:
            w.writerow([f"{x:.6g}" for x in r])


def make(corner: dict, outdir: Path) -> None:
    name = corner["name"]
    work = outdir / f"{name}.run"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    (work / "tables.sp").write_text(deck(corner))
    r = subprocess.run(["ngspice", "-b", "tables.sp"], cwd=work, capture_output=True, text=True,
                       timeout=600)
    (work / "tables.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or "error" in (r.stdout + r.stderr).lower().replace("errors: 0", ""):
        raise TableError(f"{name}: ngspice failed, see {work / 'tables.log'}")
    for dev in ("n", "p"):
        c = _read_cols(work / f"gmid_{dev}.dat")
        _write_csv(outdir / f"{name}.gmid_{dev}.csv", ["vgs", "id_per_um", "gm_over_id"],
                   [list(x) for x in zip(c["vgs"], c["id_per_um"], c["gm_over_id"])])
    d = _read_prints(work / "drive.txt")
    _write_csv(outdir / f"{name}.drive.csv", ["vdd", "n_ma_per_um", "p_ma_per_um"],
               [[corner["vdd"], d["n_ma_per_um"], d["p_ma_per_um"]]])
    m = _read_cols(work / "mos_r.dat")
    _write_csv(outdir / f"{name}.mos_r.csv", ["rail", "p_mr_ua", "n_mr_ua", "clamp_ma_per_um"],
               [list(x) for x in zip(m["rail"], m["p_mr_ua"], m["n_mr_ua"], m["clamp_ma_per_um"])])
    dl = _read_prints(work / "delay.txt")
    _write_csv(outdir / f"{name}.delay.csv", ["tphl_ps", "tplh_ps"],
               [[dl["tphl"] * 1e12, dl["tplh"] * 1e12]])


def load(outdir: Path, corner: str, what: str) -> Dict[str, List[float]]:
    path = outdir / f"{corner}.{what}.csv"
    if not path.is_file():
        raise TableError(f"{path} is missing: run `make tables` first")
    with open(path) as f:
        rows = list(csv.reader(f))
    if len(rows) < 2:
        raise TableError(f"{path}: no data")
    cols: Dict[str, List[float]] = {n: [] for n in rows[0]}
    for r in rows[1:]:
        for n, x in zip(rows[0], r):
            cols[n].append(float(x))
    return cols


def main(argv: List[str]) -> int:
    args = list(argv)
    only = None
    if args[:1] == ["--corner"]:
        if len(args) < 2:
            print("usage: python3 -m laidra.tables [--corner NAME] [OUTDIR]", file=sys.stderr)
            return 2
        only = args[1]
        args = args[2:]
    outdir = Path(args[0]) if args else ROOT / "build" / "tables"
    outdir.mkdir(parents=True, exist_ok=True)
    try:
        cs = corners()
        if only is not None:
            cs = [c for c in cs if c["name"] == only]
            if not cs:
                raise TableError(f"no corner '{only}' in {LIMITS.name}")
        for c in cs:
            make(c, outdir)
            print(f"tables at {c['name']}: written to {outdir}")
    except (TableError, subprocess.TimeoutExpired, OSError) as e:
        print(f"tables: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
