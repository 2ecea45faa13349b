"""The decode's logic bench (tb/run.sh in Icarus) on copies of the RTL: the design's known
answer, known counts for a slip and for an undriven output, and a bench that cannot run, which
must fail."""
import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def copy_logic(tmp_path: Path) -> Path:
    proj = tmp_path / "proj"
    for d in ("rtl", "tb"):
        shutil.copytree(ROOT / d, proj / d)
    return proj


def run_bench(proj: Path, out: Path):
    r = subprocess.run(["bash", "tb/run.sh"], cwd=proj, env={"PATH": os.environ["PATH"],
                       "SIGNOFF_DIR": str(out)}, capture_output=True, text=True, timeout=300)
    figures = [l for l in r.stdout.splitlines() if " = " in l and not l.startswith("FAIL")]
    return r.returncode, figures, r.stdout


def test_decode_passes(tmp_path):
    rc, figures, _ = run_bench(copy_logic(tmp_path), tmp_path / "out")
    assert rc == 0
    assert figures == ["failures = 0", "unknown = 0"]


def edit_rtl(proj: Path, old: str, new: str):
    sv = proj / "rtl/laidra_decode.sv"
    text = sv.read_text()
    assert old in text
    sv.write_text(text.replace(old, new))


def test_slip_counts_each_wrong_check(tmp_path):
    # EN4 only with DS1 too: codes 4 and 5 lose G4, 1 check each alone, 7 transitions into
    # each and 7 out of each
    proj = copy_logic(tmp_path)
    edit_rtl(proj, "assign EN4 = DS2;", "assign EN4 = DS2 & DS1;")
    rc, figures, out = run_bench(proj, tmp_path / "out")
    assert rc == 0
    assert figures == ["failures = 30", "unknown = 0"]
    assert out.count("FAIL") == 30 and "(12 mA driven)" in out


def test_undriven_output_is_unknown(tmp_path):
    # EN4 never driven: x at every check; the reset test sees it in 8 codes, 6 orders, 2 checks
    proj = copy_logic(tmp_path)
    edit_rtl(proj, "assign EN4 = DS2;", "")
    rc, figures, _ = run_bench(proj, tmp_path / "out")
    assert rc == 0
    assert figures == ["failures = 120", "unknown = 96"]


def test_bench_that_cannot_run_fails(tmp_path):
    proj = copy_logic(tmp_path)
    (proj / "rtl/laidra_decode.sv").unlink()
    rc, figures, _ = run_bench(proj, tmp_path / "out")
    assert rc != 0 and figures == []
    proj = copy_logic(tmp_path / "b")
    sv = proj / "tb/laidra_decode_tb.sv"
    sv.write_text(sv.read_text().replace('$display("failures = %0d", failures);', ""))
    rc, figures, _ = run_bench(proj, tmp_path / "out2")
    assert rc != 0 and figures == []
