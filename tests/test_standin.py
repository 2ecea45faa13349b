"""The stand-in reads signoff's printed verdicts: met, missed, missing and garbled cases."""
import pytest

from laidra import standin

GOOD = """zap_ps tt: ton_ns=111
row ps_ton, met on the schematic: 111 ns (at least 25) at tt
row nd_ton, met on the schematic: 44.9 ns (at least 25) at tt
row ps_ton_mismatch, met on the schematic (stretch): 100 ns (at least 20) at tt
"""


def test_all_met():
    assert standin.judge("tt", GOOD, ["ps_ton", "nd_ton"], ["ps_ton_mismatch"]) == []


def test_a_missed_row_fails_in_either_order():
    text = GOOD.replace("row nd_ton, met on the schematic", "row nd_ton, missed on the schematic")
    bad = standin.judge("tt", text, ["ps_ton", "nd_ton"], [])
    assert len(bad) == 1 and "nd_ton" in bad[0]
    text = GOOD.replace("row ps_ton, met on the schematic", "row ps_ton, missed on the schematic")
    bad = standin.judge("tt", text, ["nd_ton", "ps_ton"], [])
    assert len(bad) == 1 and "ps_ton" in bad[0]


def test_a_missed_stretch_row_is_printed_not_failed(capsys):
    text = GOOD.replace("row ps_ton_mismatch, met", "row ps_ton_mismatch, missed")
    assert standin.judge("tt", text, ["ps_ton"], ["ps_ton_mismatch"]) == []
    assert "stretch row ps_ton_mismatch" in capsys.readouterr().out


def test_a_row_not_printed_fails():
    bad = standin.judge("ss_cold", GOOD, ["ps_ton", "ramp_glitch"], [])
    assert bad == ["ss_cold: row ramp_glitch was not printed"]


def test_garbled_output_fails():
    assert standin.judge("tt", "row ps_ton met 111 ns\n", ["ps_ton"], []) != []
    with pytest.raises(standin.StandinError):
        standin.verdicts(GOOD + "row ps_ton, met on the schematic: 112 ns\n")
