"""The datasheet's readers and measurements: the plots' readers (known answers, both orders of the
worst pick, missing or garbled inputs that must fail) and the pad-capacitance bench's measurement on
a known capacitor in plain ngspice."""
import shutil
import struct
import subprocess
from pathlib import Path

import pytest

from laidra import plots

CORNERS = plots.CORNERS
CODES = plots.CODES


def values_csv(path, drive, extra=""):
    lines = ["row,where,value,unit,netlist", "ps_ton,tt,112.1,ns,schematic"]
    for (row, corner, code), v in drive.items():
        lines.append(f"{row},{corner} code={code}.0,{v},mA,schematic")
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def full_drive():
    # sink 2.1 mA a 2 mA step at every corner, source 1.9: known ratios 1.05 and 0.95
    d = {}
    for c in CORNERS:
        for n in CODES:
            d[("sink", c, n)] = 1.05 * n
            d[("source", c, n)] = 0.95 * n
    return d


def test_drive_known_answer(tmp_path):
    d = full_drive()
    d[("source", "ss_cold", 24)] = 12.0              # half its rating
    got = plots.read_drive(values_csv(tmp_path / "values.csv", d))
    assert len(got) == 2 * len(CORNERS) * len(CODES)
    assert got[("sink", "tt", 4)] == pytest.approx(4.2)
    assert got[("source", "ss_cold", 24)] == pytest.approx(12.0)
    r, row, corner, code = plots.least_ratio(got)
    assert (r, row, corner, code) == (pytest.approx(0.5), "source", "ss_cold", 24)


def test_least_ratio_both_orders():
    low_sink = {("sink", "tt", 2): 2.0, ("source", "tt", 2): 3.0}
    low_source = {("sink", "tt", 2): 3.0, ("source", "tt", 2): 2.0}
    assert plots.least_ratio(low_sink)[:2] == (pytest.approx(1.0), "sink")
    assert plots.least_ratio(low_source)[:2] == (pytest.approx(1.0), "source")
    # the ratio decides, not the current: 25 mA at code 24 (1.04) is worse than 2.2 mA at 2 (1.1)
    assert plots.least_ratio({("sink", "tt", 24): 25.0, ("sink", "tt", 2): 2.2})[3] == 24
    assert plots.least_ratio({("sink", "tt", 2): 2.2, ("sink", "tt", 24): 25.0})[3] == 24
    assert plots.least_ratio({("sink", "tt", 24): 30.0, ("sink", "tt", 2): 2.2})[3] == 2
    assert plots.least_ratio({("sink", "tt", 2): 2.2, ("sink", "tt", 24): 30.0})[3] == 2


def test_drive_missing_or_garbled(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_drive(tmp_path / "nothing.csv")
    d = full_drive()
    del d[("source", "ff_hot", 12)]
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_drive(values_csv(tmp_path / "a.csv", d))
    d = full_drive()
    p = values_csv(tmp_path / "b.csv", d, "sink,tt code=4.0,abc,mA,schematic\n")
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.read_drive(p)
    p = values_csv(tmp_path / "c.csv", d, "sink,tt code=4.0,4.2,mA,schematic\n")
    with pytest.raises(plots.PlotError, match="twice"):
        plots.read_drive(p)
    p = values_csv(tmp_path / "d.csv", d, "sink,tt,4.2,mA,schematic\n")
    with pytest.raises(plots.PlotError, match="CORNER code"):
        plots.read_drive(p)
    p = values_csv(tmp_path / "e.csv", d, "sink,tt code=6.0,4.2,uA,schematic\n")
    with pytest.raises(plots.PlotError, match="unit"):
        plots.read_drive(p)
    p = tmp_path / "f.csv"
    p.write_text("row;where;value\n")
    with pytest.raises(plots.PlotError, match="columns"):
        plots.read_drive(p)


def zap_out(tmp_path, mode="ps", vth_line="vth_n               =  6.343843e-01", cols=None):
    run = tmp_path / "out" / "spec" / f"zap_{mode}" / "tt"
    run.mkdir(parents=True)
    gate = "vg" if mode == "ps" else "vsg"
    t = [k * 1e-9 for k in range(201)]
    if cols is None:
        # G1 above 0.6 V from 10 ns to 60 ns (50 ns), G2..G4 from 10 ns to 110 ns
        cols = {"time": t, "vpad": [2.7] * len(t)}
        cols[f"{gate}1"] = [1.0 if 10e-9 <= x < 60e-9 else 0.1 for x in t]
        for g in range(2, 5):
            cols[f"{gate}{g}"] = [1.0 if 10e-9 <= x < 110e-9 else 0.1 for x in t]
    names = list(cols)
    rows = [" ".join(names)] + [" ".join(f"{cols[c][k]:.9e}" for c in names)
                                for k in range(len(cols["time"]))]
    (run / f"zap_{mode}.dat").write_text("\n".join(rows) + "\n")
    (run / "run.log").write_text(f"Circuit: zap\n{vth_line}\n")
    return tmp_path / "out"


def test_zap_known_answer(tmp_path):
    data, vth = plots.read_zap(zap_out(tmp_path), "ps")
    assert vth == pytest.approx(0.6343843)
    ton = plots.least_ontime_ns(data, 0.6, "ps")
    assert 49.0 < ton < 51.0                          # G1's 50 ns, not G2's 100 ns


def test_zap_least_both_orders(tmp_path):
    t = [k * 1e-9 for k in range(201)]
    short = [1.0 if 10e-9 <= x < 40e-9 else 0.0 for x in t]
    long = [1.0 if 10e-9 <= x < 90e-9 else 0.0 for x in t]
    a = {"time": t, "vsg1": short, "vsg2": long, "vsg3": long, "vsg4": long}
    b = {"time": t, "vsg1": long, "vsg2": long, "vsg3": long, "vsg4": short}
    assert plots.least_ontime_ns(a, 0.5, "nd") == pytest.approx(30.0, abs=1.0)
    assert plots.least_ontime_ns(b, 0.5, "nd") == pytest.approx(30.0, abs=1.0)


def test_zap_nd_reads_its_threshold(tmp_path):
    data, vth = plots.read_zap(zap_out(tmp_path, "nd", "vth_p = 0.84509"), "nd")
    assert vth == pytest.approx(0.84509)
    assert "vsg4" in data


def test_zap_missing_or_garbled(tmp_path):
    with pytest.raises(plots.PlotError, match="no such run folder"):
        plots.read_zap(tmp_path / "none", "ps")
    with pytest.raises(plots.PlotError, match="not one"):
        plots.read_zap(zap_out(tmp_path / "a", vth_line="no threshold here"), "ps")
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.read_zap(zap_out(tmp_path / "b", vth_line="vth_n = nan?"), "ps")
    with pytest.raises(plots.PlotError, match="outside"):
        plots.read_zap(zap_out(tmp_path / "c", vth_line="vth_n = 6.34"), "ps")
    t = [0.0, 1e-9, 2e-9]
    with pytest.raises(plots.PlotError, match="vg3"):
        plots.read_zap(zap_out(tmp_path / "d", cols={"time": t, "vpad": t, "vg1": t,
                                                      "vg2": t, "vg4": t}), "ps")
    out = zap_out(tmp_path / "e")
    dat = out / "spec" / "zap_ps" / "tt" / "zap_ps.dat"
    dat.write_text(dat.read_text().replace("2.700000000e+00", "2.7V", 1))
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.read_zap(out, "ps")
    (out / "spec" / "zap_ps" / "tt" / "zap_ps.dat").unlink()
    with pytest.raises(plots.PlotError, match="no such data file"):
        plots.read_zap(out, "ps")


def png_size(path):
    head = path.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def test_plots_are_small(tmp_path):
    ps = plots.read_zap(zap_out(tmp_path / "p"), "ps")
    nd = plots.read_zap(zap_out(tmp_path / "n", "nd", "vth_p = 0.845"), "nd")
    plots.plot_gates(ps, nd, tmp_path / "g.png")
    plots.plot_drive(full_drive(), tmp_path / "d.png")
    for name in ("g.png", "d.png"):
        w, h = png_size(tmp_path / name)
        assert w <= 800 and h <= 500


# ---- the pad-capacitance bench (benches/padcap.sp) on a stand-in cell of known capacitance ----

PADCAP = Path(__file__).resolve().parent.parent / "benches" / "padcap.sp"


def padcap_run(work, cpad="2p", leak="10meg", ndf_to="VDD"):
    """The bench with the cell replaced by cpad and a leak from PAD to VSS; its run log."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the pad-capacitance bench cannot be checked")
    deck = PADCAP.read_text()
    inc = ".include ../ip/laidra_pad.spice"
    assert deck.count(inc) == 1
    stand_in = (".param vdd=1.8\n.subckt laidra_pad PAD A OE DS0 DS1 DS2 VDD VSS\n"
                f"Cp PAD VSS {cpad}\nRl PAD VSS {leak}\nRn ndf {ndf_to} 1k\nRp pdf VSS 1k\n"
                ".ends laidra_pad")
    (work / "padcap.sp").write_text(deck.replace(inc, stand_in))
    r = subprocess.run(["ngspice", "-b", "padcap.sp"], cwd=work, capture_output=True, text=True,
                       timeout=120)
    assert r.returncode == 0, r.stdout + r.stderr
    log = work / "run.log"
    log.write_text(r.stdout)
    return log


def test_padcap_known_capacitor(tmp_path):
    # 2 pF with 0.09 uA of leakage at VDD/2 (a tenth of the ramp's current): the two slopes
    # cancel it; a factor of 2 or a sign slip falls far outside 2%
    assert plots.log_value(padcap_run(tmp_path), "cpad_pf") == pytest.approx(2.0, rel=0.02)
    (tmp_path / "b").mkdir()
    assert plots.log_value(padcap_run(tmp_path / "b", cpad="5p", leak="1meg"),
                           "cpad_pf") == pytest.approx(5.0, rel=0.02)


def test_padcap_not_ready_gives_no_figure(tmp_path):
    log = padcap_run(tmp_path, ndf_to="VSS")            # NDF never rises: the cell is not ready
    with pytest.raises(plots.PlotError, match="not one"):
        plots.log_value(log, "cpad_pf")
