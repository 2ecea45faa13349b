"""The func pattern: PRBS-7 known answer, the OE-low settling rule (design review of the plan,
second round, case 2), coverage of both released levels, and the generated stimulus file."""
from pathlib import Path

import pytest

from laidra import func_pattern as fp

ROOT = Path(__file__).resolve().parent.parent


def test_prbs7_known_answer():
    # x^7 + x^6 + 1 from the all-ones seed: seven ones, then six zeros, then a one
    assert fp.prbs7(16) == [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 0, 0]
    # period 127
    s = fp.prbs7(254)
    assert s[:127] == s[127:]
    assert sum(s[:127]) == 64
    with pytest.raises(fp.PatternError):
        fp.prbs7(8, seed=0)


def test_settling_slot_after_every_release_from_a_driven_bit():
    slots = fp.schedule()
    for prev, cur in zip(slots, slots[1:]):
        if prev.judged and prev.oe == 1 and cur.oe == 0:
            assert not cur.judged and cur.length == pytest.approx(400e-9)
    # every judged bit lasts 50 ns, and there are 16 of them
    judged = [s for s in slots if s.judged]
    assert len(judged) == 16 and all(s.length == pytest.approx(50e-9) for s in judged)
    # time runs on without gaps
    for a, b in zip(slots, slots[1:]):
        assert b.start == pytest.approx(a.end)


def test_coverage_both_levels():
    cov = fp.coverage(fp.schedule())
    assert cov["released_from"] == {0, 1}
    assert cov["a_tristate"] == {0, 1}
    # a pattern with OE low only at the start never shows a release
    cov0 = fp.coverage(fp.schedule(oe_low=(0, 1)))
    assert cov0["released_from"] == set()


def test_errors_known_answer_and_garbled():
    slots = fp.schedule(bits=[1, 0], oe_low=())
    t = [slots[0].start, slots[0].end, slots[1].end]
    assert fp.errors(t, [1.8, 1.70, 0.10], 1.8, slots) == []
    bad = fp.errors(t, [1.8, 1.60, 0.10], 1.8, slots)        # 1.60 V is under 0.9 * 1.8
    assert len(bad) == 1 and "bit 0" in bad[0]
    bad = fp.errors(t, [1.8, 1.70, 0.20], 1.8, slots)        # 0.20 V is over 0.1 * 1.8
    assert len(bad) == 1 and "bit 1" in bad[0]
    with pytest.raises(fp.PatternError):
        fp.errors(t, [0, 0, 0], 0.0, slots)


def test_generated_stimulus_is_current():
    assert (ROOT / "benches" / "func_stim.inc").read_text() == fp.stim_text(fp.schedule())
