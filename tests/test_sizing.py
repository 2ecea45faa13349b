"""The sizing code refuses sizes outside the kit's model bins (design review DR-9) and computes
first-cut sizes from the tables with known answers."""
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
    lines = sizing.first_cut(tmp_path)
    text = "\n".join(lines)
    assert "nfet finger W >= 20.0 um" in text
    assert "pfet finger W >= 50.0 um" in text
    assert "clamp nfet W >= 1000 um" in text
    # MC1: 40 ns * 1 uA / 0.5 V = 80 fF, less Mdn1's 37.8 fF: 42.2 fF / 2.1 fF/um2 = 20 um2
    assert "80 fF on the keeper's gate" in text and "MC1 >= 20 um2" in text
    # MC2: 40 ns * 4 uA / 0.5 V = 320 fF, less Mdp1's 252 fF: 68 fF / 2.1 fF/um2 = 32 um2
    assert "320 fF on the keeper's gate" in text and "MC2 >= 32 um2" in text
    # NG bleeder: 130 ns / 100 fF = 1.30 MOhm; PG: 100 ns / 220 fF = 0.45 MOhm
    assert "NG bleeder, one a finger: 1.30 MOhm" in text
    assert "PG bleeder, one a finger: 0.45 MOhm" in text


def test_first_cut_without_tables_fails(tmp_path):
    with pytest.raises(tables.TableError):
        sizing.first_cut(tmp_path)
