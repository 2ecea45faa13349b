"""The mismatch summary: a known answer, the least in both orders, and missing, garbled or empty
inputs that must fail."""
import math

import pytest

from laidra import mc

HEAD = "row,where,value,unit,netlist\n"


def values_csv(tmp_path, rows, extra=""):
    lines = [HEAD]
    for name, numbers in rows.items():
        lines.append(f"{name},tt,{min(numbers) - 1},ns,schematic\n")          # the plain run
        lines += [f"{name},tt sample {k + 1},{v!r},ns,schematic\n" for k, v in enumerate(numbers)]
    path = tmp_path / "values.csv"
    path.write_text("".join(lines) + extra)
    return path


def test_known_answer():
    s = mc.stats([20.0, 22.0, 24.0, 26.0, 28.0])
    assert s["n"] == 5
    assert s["mean"] == pytest.approx(24.0)
    assert s["sigma"] == pytest.approx(math.sqrt(10.0))        # n - 1: sqrt(40 / 4), not sqrt(8)
    assert s["least"] == 20.0
    assert s["mean_3sigma"] == pytest.approx(24.0 - 3 * math.sqrt(10.0))


@pytest.mark.parametrize("numbers", [[30.0, 41.0, 45.0], [45.0, 41.0, 30.0]])
def test_least_in_both_orders(tmp_path, numbers):
    found = mc.read_samples(values_csv(tmp_path, {"nd_ton_mc": numbers}))
    s = mc.summarise(found, "nd_ton_mc", 3)
    assert s.least == 30.0 and s.mean == pytest.approx(116.0 / 3)
    assert s.corner == "tt" and s.netlist == "schematic" and s.unit == "ns"


def test_plain_run_and_statistic_lines_are_not_samples(tmp_path):
    path = values_csv(tmp_path, {"ps_ton_mc": [100.0, 110.0]},
                      extra="ps_ton_mismatch,\"tt, 3sigma of 2 samples\",80.0,ns,schematic\n")
    found = mc.read_samples(path)
    assert set(found) == {"ps_ton_mc"}
    assert [one["value"] for one in found["ps_ton_mc"]] == [100.0, 110.0]


def test_main_prints_every_row(tmp_path, capsys):
    path = values_csv(tmp_path, {"ps_ton_mc": [100.0, 110.0], "nd_ton_mc": [40.0, 44.0]})
    assert mc.main([str(path), "--samples", "2", "ps_ton_mc", "nd_ton_mc"]) == 0
    out = capsys.readouterr().out
    assert "ps_ton_mc" in out and "nd_ton_mc" in out and "83.787" in out    # 105 - 3 * 7.071


def test_missing_file_fails(tmp_path):
    with pytest.raises(mc.McError):
        mc.read_samples(tmp_path / "none.csv")
    assert mc.main([str(tmp_path / "none.csv"), "--samples", "2", "ps_ton_mc"]) == 1


def test_garbled_inputs_fail(tmp_path):
    bad_value = values_csv(tmp_path, {"ps_ton_mc": [100.0, 110.0]},
                           extra="ps_ton_mc,tt sample 3,nan-ish,ns,schematic\n")
    with pytest.raises(mc.McError):
        mc.read_samples(bad_value)
    (tmp_path / "nan.csv").write_text(HEAD + "ps_ton_mc,tt sample 1,nan,ns,schematic\n")
    with pytest.raises(mc.McError):
        mc.read_samples(tmp_path / "nan.csv")
    (tmp_path / "head.csv").write_text("row,where,value\nps_ton_mc,tt sample 1,100\n")
    with pytest.raises(mc.McError):
        mc.read_samples(tmp_path / "head.csv")
    (tmp_path / "short.csv").write_text(HEAD + "ps_ton_mc,tt sample 1,100\n")
    with pytest.raises(mc.McError):
        mc.read_samples(tmp_path / "short.csv")


def test_missing_or_repeated_samples_fail(tmp_path):
    found = mc.read_samples(values_csv(tmp_path, {"ps_ton_mc": [100.0, 110.0, 105.0]}))
    with pytest.raises(mc.McError):
        mc.summarise(found, "ps_ton_mc", 30)                    # 3 of 30
    with pytest.raises(mc.McError):
        mc.summarise(found, "nd_ton_mc", 3)                     # row absent
    twice = values_csv(tmp_path, {"ps_ton_mc": [100.0, 110.0]},
                       extra="ps_ton_mc,tt sample 2,120.0,ns,schematic\n")
    with pytest.raises(mc.McError):
        mc.summarise(mc.read_samples(twice), "ps_ton_mc", 3)


def test_empty_sample_set_fails(tmp_path):
    with pytest.raises(mc.McError):
        mc.stats([])
    with pytest.raises(mc.McError):
        mc.stats([25.0])
    (tmp_path / "empty.csv").write_text(HEAD)
    with pytest.raises(mc.McError):
        mc.summarise(mc.read_samples(tmp_path / "empty.csv"), "ps_ton_mc", 30)
    assert mc.main([str(tmp_path / "empty.csv"), "--samples", "30", "ps_ton_mc"]) == 1
