"""The on-time model's equations on known answers, its block-run readers on missing and garbled
data, and its command line's bad arguments. No ngspice runs here."""
import math

import numpy as np
import pytest

from laidra import model


# ---------------------------------------------------------------- the keeper's hold

def test_hold_constant_current():
    t = np.linspace(0, 1e-6, 10001)
    rail = np.full_like(t, 3.0)
    # 1 uA at 3 V, 100 fC to threshold: 100 ns
    assert model.keeper_hold(t, rail, [0, 3, 4], [0, 1e-6, 1e-6], 100e-15) == \
        pytest.approx(100e-9, rel=1e-3)


def test_hold_follows_the_rail():
    t = np.linspace(0, 1e-6, 10001)
    hi = model.keeper_hold(t, np.full_like(t, 3.0), [0, 1, 3], [0, 0, 2e-6], 100e-15)
    lo = model.keeper_hold(t, np.full_like(t, 2.0), [0, 1, 3], [0, 0, 2e-6], 100e-15)
    assert hi == pytest.approx(50e-9, rel=1e-3)
    assert lo == pytest.approx(100e-9, rel=1e-3)      # half the current at 2 V


def test_hold_never_reached_is_whole_record():
    t = np.linspace(0, 1e-6, 101)
    assert model.keeper_hold(t, np.full_like(t, 0.5), [0, 1, 3], [0, 0, 1e-6], 1e-15) == \
        pytest.approx(1e-6)
    with pytest.raises(model.ModelError):
        model.keeper_hold(t, t, [0, 1], [0, 1], 0.0)


def test_longer_mr1_conducts_less():
    # three segments against two drawn: two thirds of the current, not 3/2
    assert model.mr1_current([0, 3e-6], 2, 3) == pytest.approx([0, 2e-6])
    assert model.mr1_current([0, 3e-6], 2, 1) == pytest.approx([0, 6e-6])
    with pytest.raises(model.ModelError):
        model.mr1_current([0, 1e-6], 2, 0)


def test_keeper_charge_scales_its_parts():
    # rest 10 fC, 40 fC a segment, 160 fC of MC1: 250 fC as drawn (2 segments, 1x)
    assert model.keeper_charge(10e-15, 40e-15, 160e-15, 2, 1.0) == pytest.approx(250e-15)
    assert model.keeper_charge(10e-15, 40e-15, 160e-15, 2, 0.25) == pytest.approx(130e-15)
    assert model.keeper_charge(10e-15, 40e-15, 160e-15, 6, 1.0) == pytest.approx(410e-15)
    with pytest.raises(model.ModelError):
        model.keeper_charge(10e-15, 40e-15, 160e-15, 2, 0)


# ---------------------------------------------------------------- the coupled gate

def test_gate_follows_pad_then_decays():
    t = np.linspace(0, 500e-9, 50001)
    pad = np.where(t >= 1e-9, 1.0, 0.0)
    vg = model.gate_level(t, pad, vth=5.0, k_sub=0.7, k_on=0.5, tau_sub=100e-9)
    assert vg[np.searchsorted(t, 1.1e-9)] == pytest.approx(0.7, rel=1e-2)
    assert vg[np.searchsorted(t, 101e-9)] == pytest.approx(0.7 / math.e, rel=1e-2)
    # a falling pad pulls the gate down: the sign of the coupling
    vg2 = model.gate_level(t, -pad, vth=5.0, k_sub=0.7, k_on=0.5, tau_sub=100e-9)
    assert vg2[np.searchsorted(t, 1.1e-9)] == pytest.approx(-0.7, rel=1e-2)


def test_gate_slope_drops_over_threshold():
    t = np.linspace(0, 10e-9, 1001)
    pad = np.linspace(0, 2.0, 1001)
    vg = model.gate_level(t, pad, vth=0.7, k_sub=0.7, k_on=0.35, tau_sub=1.0)
    # 0.7 V reached at a 1 V pad, then half the slope over the last 1 V
    assert vg[-1] == pytest.approx(0.7 + 0.35 * 1.0, abs=0.01)
    assert model.coupling_slope(0.5, 0.7, 0.7, 0.35) == 0.7
    assert model.coupling_slope(0.9, 0.7, 0.7, 0.35) == 0.35


def test_on_time_is_the_shorter():
    t = np.linspace(0, 200e-9, 2001)
    vg = np.where((t > 10e-9) & (t < 90e-9), 1.0, 0.0)
    assert model.on_time(t, vg, 0.5, 1e-6) == pytest.approx(80e-9, rel=1e-2)
    # the hold ends 30 ns after the record's start, 20 ns after the gate rose
    assert model.on_time(t, vg, 0.5, 30e-9) == pytest.approx(20e-9, abs=0.2e-9)
    assert model.on_time(t, vg, 0.5, 5e-9) == 0.0
    assert model.on_time(t, vg, 2.0, 1e-6) == 0.0


def test_share_both_orders():
    # overdrives 0.2 and 0.4 V: (0.2 / 0.4)^2 = 0.25 whichever group is first
    assert model.share({1: 0.8, 2: 1.0}, 0.6) == pytest.approx(0.25)
    assert model.share({1: 1.0, 2: 0.8}, 0.6) == pytest.approx(0.25)
    assert model.share({1: 0.5, 2: 1.0}, 0.6) == 0.0


# ---------------------------------------------------------------- the HBM source

def _rlc_short(t, c, r, l, v):
    """The series RLC discharged into a short: two real roots (overdamped)."""
    a = r / l
    d = math.sqrt(a * a - 4 / (l * c))
    s1, s2 = (-a + d) / 2, (-a - d) / 2
    return v / (l * (s1 - s2)) * (np.exp(s1 * t) - np.exp(s2 * t))


def test_hbm_short_circuit_current():
    t, i, vpad, vrail = model.hbm_pad(100e-12, 1500.0, 5e-6, 500.0, [0, 1], [0, 0], [0, 0],
                                      400e-9, dt=0.02e-9)
    ref = _rlc_short(t, 100e-12, 1500.0, 5e-6, 500.0)
    assert i.max() == pytest.approx(ref.max(), rel=0.01)          # about 0.31 A
    assert i.max() == pytest.approx(0.312, abs=0.005)
    assert t[np.argmax(i)] == pytest.approx(t[np.argmax(ref)], abs=1e-9)
    k = np.searchsorted(t, 200e-9)
    assert i[k] == pytest.approx(ref[k], rel=0.01)                # the 147 ns decay
    assert np.all(vpad == 0) and np.all(vrail == 0)


def test_hbm_load_lowers_current():
    # a constant 100 V across the pad: the network sees 400 V
    t, i, vpad, _ = model.hbm_pad(100e-12, 1500.0, 5e-6, 500.0, [0, 1], [100, 100], [0, 0],
                                  400e-9)
    ref = _rlc_short(t, 100e-12, 1500.0, 5e-6, 400.0)
    assert i.max() == pytest.approx(ref.max(), rel=0.01)
    assert vpad.max() == pytest.approx(100)


# ---------------------------------------------------------------- block-run readers

def test_threshold_known_crossing():
    vgs = np.linspace(0, 1.2, 601)
    id_ = 1e-4 * vgs                                          # 13.3 uA at 0.1333 V
    assert model.threshold(vgs, id_, 13.333e-6) == pytest.approx(0.13333, abs=1e-4)
    with pytest.raises(model.ModelError):
        model.threshold(vgs, id_, 1.0)


def test_read_sweep_missing_and_garbled(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_sweep(tmp_path / "none.dat")
    p = tmp_path / "g.dat"
    p.write_text("v-sweep imr1\n0 0\n1 abc\n")
    with pytest.raises(model.ModelError):
        model.read_sweep(p)
    p.write_text("v-sweep imr1\n0 0\n1 1e-6 3\n")
    with pytest.raises(model.ModelError):
        model.read_sweep(p)
    p.write_text("v-sweep imr1\n1 0\n0 1e-6\n")
    with pytest.raises(model.ModelError):
        model.read_sweep(p)
    p.write_text("v-sweep imr1\n0 0\n1 1e-6\n2 2e-6\n")
    assert list(model.read_sweep(p)["imr1"]) == [0, 1e-6, 2e-6]


def _dfg_case(path, t_b, t_c, t_1, t_2):
    """A rail stepped to 3 V at t = 0 (1 uA per volt as drawn); NDF ramps to 0.5 V at t_b, with
    MC1's twin at t_c; the replicas of one segment (2 uA per volt) at t_1, of two at t_2."""
    path.mkdir(exist_ok=True)
    (path / "model_mr1.dat").write_text("v-sweep imr1 irep1 irep2\n" + "".join(
        f"{v:g} {v * 1e-6:g} {v * 2e-6:g} {v * 1e-6:g}\n" for v in np.arange(0, 4.01, 0.5)))
    t = np.arange(0, 1001) * 1e-9
    ramps = [np.clip(t / x * 0.5, 0, None) for x in (t_b, t_c, t_1, t_2)]
    (path / "model_ndf.dat").write_text("time vrail vndf vndfc vrep1 vrep2\n" + "".join(
        f"{a:g} 3 {b:g} {c:g} {d:g} {e:g}\n" for a, b, c, d, e in zip(t, *ramps)))


def test_dfg_params_known_charges(tmp_path):
    # 3 uA: 300 fC in 100 ns as drawn; MC1's twin adds 150 fC (150 ns); the one-segment replica
    # at 6 uA takes 35 ns (210 fC), the two-segment one at 3 uA 90 ns (270 fC): 60 fC a
    # segment, and 300 - 2 * 60 - 150 = 30 fC of rest
    _dfg_case(tmp_path, 100e-9, 150e-9, 35e-9, 90e-9)
    d = model.dfg_params(tmp_path, 0.5, drawn=2)
    assert d["q_th"] == pytest.approx(300e-15, rel=0.02)
    assert d["q_mc1"] == pytest.approx(150e-15, rel=0.03)
    assert d["q_seg"] == pytest.approx(60e-15, rel=0.05)
    assert d["q_rest"] == pytest.approx(30e-15, abs=5e-15)
    assert d["t_step"] == pytest.approx(100e-9, abs=1.5e-9)


def test_dfg_params_refuses_charges_that_do_not_split(tmp_path):
    _dfg_case(tmp_path, 100e-9, 90e-9, 35e-9, 90e-9)    # a twin of MC1 that speeds NDF up
    with pytest.raises(model.ModelError):
        model.dfg_params(tmp_path, 0.5, drawn=2)


def test_dfg_params_missing_or_never(tmp_path):
    with pytest.raises(model.ModelError):
        model.dfg_params(tmp_path, 0.5)
    _dfg_case(tmp_path, 100e-9, 150e-9, 35e-9, 90e-9)
    with pytest.raises(model.ModelError):
        model.dfg_params(tmp_path, 100.0)               # NDF never reaches 100 V
    (tmp_path / "model_ndf.dat").write_text("time vrail vndf\n0 3 0\n1e-9 3 0.1\n2e-9 3 0.6\n")
    with pytest.raises(model.ModelError):
        model.dfg_params(tmp_path, 0.5)                 # columns missing
    (tmp_path / "model_mr1.dat").write_text("v-sweep imr1\n0 0\n3 1e-6\n")
    with pytest.raises(model.ModelError):
        model.dfg_params(tmp_path, 0.5)


def test_keeper_sizes_from_netlist():
    net = (".subckt laidra_ncore PAD VSS VDD NDF PDF NFOOT NG0 NG1 NG2 NG3 NG4\n"
           "X1 VSS NDF VSS VSS sky130_fd_pr__nfet_01v8 ad=4 pd=17 as=0 ps=0 w=8 l=8\n"
           "X2 NDF VSS m VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20\n"
           "X3 m VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20\n"
           "X4 NFOOT NDF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15\n.ends\n")
    z = model.keeper_sizes(net)
    assert z == {"segments": 2, "mr1w": 0.5, "mr1l": 20, "mc1w": 8, "mc1l": 8}
    with pytest.raises(model.ModelError):
        model.keeper_sizes(net.replace("X1 VSS NDF VSS", "X1 VSS NDX VSS"))


def test_row_params_missing_or_garbled(tmp_path):
    with pytest.raises(Exception):
        model.row_params(tmp_path, 0.6)
    (tmp_path / "model_row.dat").write_text("time vps\n0 0\n1e-9 x\n")
    with pytest.raises(Exception):
        model.row_params(tmp_path, 0.6)


def test_hbm_network_reads_bench_files(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/hbm.inc").write_text(
        "Chbm chg RET 150p ic={vhbm}\nRhbm chg mid 2k\nLhbm mid OUT 7.5u ic=0\n")
    (tmp_path / "benches/zap_ps.sp").write_text("* zap\n.param vhbm=1000 code=2\nCchip VDD 0 100p\n")
    n = model.hbm_network(tmp_path)
    assert n == pytest.approx({"c_hbm": 150e-12, "r_hbm": 2000, "l_hbm": 7.5e-6,
                               "c_chip": 100e-12, "v_hbm": 1000})
    (tmp_path / "benches/hbm.inc").write_text("Rhbm chg mid 2k\nLhbm mid OUT 7.5u ic=0\n")
    with pytest.raises(model.ModelError):
        model.hbm_network(tmp_path)


# ---------------------------------------------------------------- decks

def test_dfgn_variant_segments_and_area():
    text = (".subckt laidra_dfgn VDD VSS NDF NFOOT\n"
            "XMR1a mr1_m VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20\n"
            "XMR1b NDF VSS mr1_m VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20\n"
            "XMC1 VSS NDF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8\n.ends laidra_dfgn\n")
    v = model.dfgn_variant(text, 3, 0.25)
    mr = [ln.split() for ln in v.splitlines() if ln.startswith("XMR1")]
    assert len(mr) == 3
    assert mr[0][3] == "VDD" and mr[-1][1] == "NDF" and mr[0][1] == mr[1][3]
    assert all(m[2] == "VSS" for m in mr)
    assert "w=4 l=4" in v
    assert model.dfgn_variant(text, None, 4).count("l=20") == 2
    with pytest.raises(model.ModelError):
        model.dfgn_variant(text.replace("XMC1", "XMCX"), 2, 1)


def test_assemble_replaces_includes_and_params(tmp_path):
    (tmp_path / "part.inc").write_text(".subckt part A B\nR1 A B 1k\n.ends part\n")
    deck = tmp_path / "d.sp"
    deck.write_text("* title\n.include ../ip/laidra_ncore.spice\n.include part.inc\n"
                    ".param vs=0.4 code=2\n.control\nshell $ROOT/x\n.endc\n.end\n")
    a = model.assemble(deck, {"code": "8"})
    lines = a.splitlines()
    assert lines[:3] == ["* title", ".include header.spice", ".include cells.spice"]
    assert "../ip/" not in a and "R1 A B 1k" in a
    assert ".param vs=0.4 code=8" in lines
    assert f"shell {model.ROOT}/x" in lines


# ---------------------------------------------------------------- the command line

@pytest.mark.parametrize("args", [
    ["ontime", "--corner", "xx", "--temp", "27"],
    ["ontime", "--corner", "ss", "--temp", "27"],
    ["ontime", "--corner", "ff", "--temp", "hot"],
    ["ontime", "--corner", "tt", "--temp", "27", "--code", "3"],
    ["ontime", "--corner", "tt", "--temp", "27", "--code", "two"],
    ["ontime", "--temp", "27"],
    ["nothing"],
])
def test_cli_bad_arguments(args, capsys):
    assert model.main(args) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("error: ")


def test_bench_without_environment(monkeypatch, capsys):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(k, raising=False)
    assert model.main(["bench"]) == 1
    assert "not set" in capsys.readouterr().err


def test_bench_bad_code(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CODE", "3.0")
    assert model.main(["bench"]) == 1
    assert "code 3" in capsys.readouterr().err


def test_corner_map():
    assert model.CORNERS[("ff", 70)] == "ff_hot"
    assert model.CORNERS[("ss", 0)] == "ss_cold"
    assert set(model.CORNERS.values()) == set(model.LOCK_CORNERS)
    assert model.UNUSED[24] == () and model.UNUSED[2] == (1, 2, 3, 4)
