"""The HBM source (benches/hbm.inc) into a short meets the short-circuit current window of
ANSI/ESDA/JEDEC JS-001 at 500 V (waveform table: peak 0.30-0.37 A, rise time 2-10 ns, decay time
130-170 ns), and a deliberately wrong copy of the network does not. Runs plain ngspice."""
import shutil
import subprocess
from pathlib import Path

import pytest

from laidra import measure

ROOT = Path(__file__).resolve().parent.parent
HBM = ROOT / "benches" / "hbm.inc"

PEAK_A = (0.30, 0.37)
RISE_NS = (2.0, 10.0)
DECAY_NS = (130.0, 170.0)


def short_circuit(inc: Path, work: Path, vhbm: float = 500.0):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the HBM source cannot be checked")
    deck = work / "short.sp"
    deck.write_text(f"""HBM source into a short
.include {inc}
XHBM out 0 hbm_js001 vhbm={vhbm}
Vshort out 0 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.05n 800n uic
let ishort = i(Vshort)
wrdata short.dat ishort
.endc
.end
""")
    r = subprocess.run(["ngspice", "-b", "short.sp"], cwd=work, capture_output=True, text=True,
                       timeout=120)
    assert r.returncode == 0, r.stdout + r.stderr
    d = measure.read_wrdata(work / "short.dat")
    t, i = d["time"], d["ishort"]
    return (abs(measure.peak_abs(i)), measure.rise_time(t, i) * 1e9,
            measure.decay_time(t, i) * 1e9)


def in_window(peak, rise, decay):
    return (PEAK_A[0] <= peak <= PEAK_A[1] and RISE_NS[0] <= rise <= RISE_NS[1]
            and DECAY_NS[0] <= decay <= DECAY_NS[1])


def test_hbm_source_meets_the_window(tmp_path):
    peak, rise, decay = short_circuit(HBM, tmp_path)
    assert PEAK_A[0] <= peak <= PEAK_A[1], peak
    assert RISE_NS[0] <= rise <= RISE_NS[1], rise
    assert DECAY_NS[0] <= decay <= DECAY_NS[1], decay


def test_negative_stress_is_the_mirror(tmp_path):
    peak, rise, decay = short_circuit(HBM, tmp_path, vhbm=-500.0)
    assert in_window(peak, rise, decay)


@pytest.mark.parametrize("old,new", [
    ("Lhbm mid OUT 5u", "Lhbm mid OUT 40u"),      # loop inductance far too large: slow rise
    ("Rhbm chg mid 1.5k", "Rhbm chg mid 1.0k"),   # wrong resistor: peak 0.5 A, decay 100 ns
    ("Chbm chg RET 100p", "Chbm chg RET 150p"),   # wrong capacitor: decay 225 ns
])
def test_a_wrong_network_fails_the_window(tmp_path, old, new):
    text = HBM.read_text()
    assert old in text, f"the network no longer has '{old}'"
    bad = tmp_path / "hbm_wrong.inc"
    bad.write_text("* deliberate test bug: a wrong copy of the HBM network\n" + text.replace(old, new))
    assert not in_window(*short_circuit(bad, tmp_path))
