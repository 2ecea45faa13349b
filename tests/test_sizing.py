"""The sizing code refuses sizes outside the kit's model bins (design review DR-9), computes
first-cut sizes from the tables with known answers, and reads the bleeders and coupling capacitors
from the block files."""
import csv

import pytest

from laidra import sizing, tables


@pytest.mark.parametrize("dev,w,l", [
    ("nfet", 0.3, 1.0),        # under the least width
    ("pfet", 1.0, 0.13),       # under the least length
    ("pfet", 0.5, 40.0),       # a "longer" MR1 in one piece: over the bins, use segments
    ("nfet", 1.0, 20.5),
    ("nfet", 0.42, 20.0),      # aborts at ss in the kit's model
    ("pfet", 0.42, 20.0),
    ("nfet", float("nan"), 1.0),
    ("jfet", 1.0, 1.0),
])
def test_out_of_bin_sizes_are_refused(dev, w, l):
    with pytest.raises(sizing.SizeError):
        sizing.check_bin(dev, w, l)


@pytest.mark.parametrize("dev,w,l", [
    ("nfet", 0.42, 0.15), ("pfet", 0.5, 20.0), ("nfet", 1.0, 20.0), ("pfet", 0.42, 15.0),
    ("pfet", 58.0, 0.15),
])
def test_in_bin_sizes_pass(dev, w, l):
    sizing.check_bin(dev, w, l)


def test_every_block_device_is_in_bin():
    devs = sizing.netlist_devices()
    assert len(devs) > 100
    for f, inst, dev, w, l in devs:
        sizing.check_bin(dev, w, l, f"{f} {inst}")


def test_a_netlist_with_an_out_of_bin_device_is_refused(tmp_path):
    (tmp_path / "bad.spice").write_text(
        ".subckt bad a b\nXMR a b c d sky130_fd_pr__pfet_01v8 w=0.5 l=40 ad=1 as=1 pd=1 ps=1\n.ends\n")
    devs = sizing.netlist_devices(tmp_path)
    assert devs == [("bad.spice", "XMR", "pfet", 0.5, 40.0)]
    with pytest.raises(sizing.SizeError):
        for f, inst, dev, w, l in devs:
            sizing.check_bin(dev, w, l, f"{f} {inst}")


def _write(path, header, rows):
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(header)
        w.writerows(rows)


NOUT = """* test block: NMOS fingers
.subckt laidra_nout PAD VSS VDD NRDY NG0 NG1
XBI nbl NRDY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM0 PAD NG0 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=1 as=1 pd=1 ps=1
XCC0 PAD NG0 sky130_fd_pr__cap_mim_m3_1 w=5 l=10  $ coupling
XRB0 NG0 nb0 VSS sky130_fd_pr__res_high_po_0p35 l=500  $ bleeder
XSB0 nb0 nbl VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XM1 PAD NG1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=1 as=1 pd=1 ps=1
XCC1 PAD NG1 sky130_fd_pr__cap_mim_m3_1 w=5 l=10
XRB1 NG1 nb1 VSS sky130_fd_pr__res_high_po_0p35
+ l=500
XSB1 nb1 nbl VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends laidra_nout
"""
POUT = """* test block: PMOS fingers, two on one gate net with a shared switch
.subckt laidra_pout PAD VDD PG0 VSS swg
XSB0 pb0 swg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.18
XM0 PAD PG0 VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.2 ad=1 as=1 pd=1 ps=1
XMC0 VSS PG0 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=5
XRB0 PG0 pb0 VDD sky130_fd_pr__res_high_po_0p35 l=200
XM1 PAD PG0 VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.2 ad=1 as=1 pd=1 ps=1
XMC1 VSS PG0 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=5
XRB1 PG0 pb0 VDD sky130_fd_pr__res_high_po_0p35 l=200
.ends laidra_pout
"""


def test_drawn_bleeders_known_answers(tmp_path):
    (tmp_path / "laidra_nout.spice").write_text(NOUT)
    (tmp_path / "laidra_pout.spice").write_text(POUT)
    d = sizing.drawn_gate_nets(tmp_path)
    assert d["NG"]["fingers"] == 2 and d["PG"]["fingers"] == 2
    assert d["NG"]["bleeder_l_um"] == [500.0, 500.0]
    # one 8 um switch shared by two bleeders: 4 um a bleeder
    assert d["PG"]["switch_w_um"] == [4.0, 4.0]
    text = "\n".join(sizing.bleeder_lines(tmp_path))
    # 500 um of res_high_po_0p35 at 1112.41 Ohm/um: 0.556 MOhm; 200 um: 0.222 MOhm
    assert "NG bleeders as drawn (laidra_nout.spice): 2 for 2 nfet fingers" in text
    assert "L 500 um (0.556 MOhm), behind nfet switches of W 2 um a bleeder at L 0.15 um" in text
    assert "L 200 um (0.222 MOhm), behind pfet switches of W 4 um a bleeder at L 0.18 um" in text
    # MIM 5 x 10 um: 2.00 * 50 + 0.19 * 30 = 105.7 fF; MOS capacitor 4 x 5 um: 8.4 * 20 = 168 fF
    assert "2 x MIM 5 x 10 um to PAD, about 106 fF each" in text
    assert "2 x nfet MOS capacitor 4 x 5 um to VSS, about 168 fF each" in text
    # NG: 0.556 MOhm * (105.7 + 25.2 fF) = 73 ns; PG: 0.222 MOhm * (168 + 84 fF) = 56 ns
    assert "finger's 25 fF of gate oxide) about 73 ns" in text
    assert "finger's 84 fF of gate oxide) about 56 ns" in text


def test_drawn_bleeders_of_the_cell_match_its_blocks():
    # the figures follow the block files: every finger has its own bleeder and coupling capacitor
    d = sizing.drawn_gate_nets()
    for side in ("NG", "PG"):
        assert d[side]["fingers"] == 12
        assert len(d[side]["bleeder_l_um"]) == 12 and len(d[side]["caps"]) == 12
    assert {c[4] for c in d["NG"]["caps"]} == {"PAD"}
    assert all("MOS capacitor" in c[0] for c in d["PG"]["caps"])
    lines = sizing.bleeder_lines()
    assert [ln.split()[0] for ln in lines] == ["NG", "NG", "PG", "PG"]


@pytest.mark.parametrize("drop", ["XRB", "XCC", "XSB", "XM"])
def test_a_block_without_its_gate_net_parts_is_refused(tmp_path, drop):
    garbled = "\n".join(ln for ln in NOUT.splitlines()
                         if not ln.startswith(drop) and not ln.startswith("+"))
    (tmp_path / "laidra_nout.spice").write_text(garbled)
    (tmp_path / "laidra_pout.spice").write_text(POUT)
    with pytest.raises(sizing.SizeError):
        sizing.drawn_gate_nets(tmp_path)


def test_missing_block_file_is_refused(tmp_path):
    (tmp_path / "laidra_nout.spice").write_text(NOUT)
    with pytest.raises(sizing.SizeError):
        sizing.drawn_gate_nets(tmp_path)


def test_first_cut_known_answers(tmp_path, monkeypatch):
    names = [c["name"] for c in tables.corners()]
    for c in names:
        # 0.121 mA/um nfet and 0.0484 mA/um pfet at ss_hot: 20.0 um and 50.0 um
        _write(tmp_path / f"{c}.drive.csv", ["vdd", "n_ma_per_um", "p_ma_per_um"],
               [[1.62, 0.121, 0.0484]])
        # chain currents 1 uA (MR1) and 4 uA (MR2) at 3 V; clamp 0.33 mA/um -> 1000 um
        _write(tmp_path / f"{c}.mos_r.csv", ["rail", "p_mr_ua", "n_mr_ua", "clamp_ma_per_um"],
               [[2.0, 0.5, 2.0, 0.2], [4.0, 1.5, 6.0, 0.46]])
        _write(tmp_path / f"{c}.delay.csv", ["tphl_ps", "tplh_ps"], [[30, 50]])
    ipdir = tmp_path / "ip"
    ipdir.mkdir()
    (ipdir / "laidra_nout.spice").write_text(NOUT)
    (ipdir / "laidra_pout.spice").write_text(POUT)
    lines = sizing.first_cut(tmp_path, ipdir)
    text = "\n".join(lines)
    assert "nfet finger W >= 20.0 um" in text
    assert "pfet finger W >= 50.0 um" in text
    assert "clamp nfet W >= 1000 um" in text
    # MC1: 40 ns * 1 uA / 0.5 V = 80 fF, less Mdn1's 37.8 fF: 42.2 fF / 2.1 fF/um2 = 20 um2
    assert "80 fF on the keeper's gate" in text and "MC1 >= 20 um2" in text
    # MC2: 40 ns * 4 uA / 0.5 V = 320 fF, less Mdp1's 252 fF: 68 fF / 2.1 fF/um2 = 32 um2
    assert "320 fF on the keeper's gate" in text and "MC2 >= 32 um2" in text
    # the bleeders come from the block files, after the sizes from the tables
    assert lines[-4].startswith("NG bleeders as drawn") and "(0.556 MOhm)" in lines[-4]
    assert lines[-2].startswith("PG bleeders as drawn") and "(0.222 MOhm)" in lines[-2]


def test_first_cut_without_tables_fails(tmp_path):
    with pytest.raises(tables.TableError):
        sizing.first_cut(tmp_path)
