"""Known-answer, both-order and garbled-input cases for laidra.measure."""
import math

import pytest

from laidra import measure as m


def ramp_wave(n=1001, t_end=100e-9):
    t = [k * t_end / (n - 1) for k in range(n)]
    return t


def test_first_interval_above_known_answer():
    t = ramp_wave()
    # a trapezoid: 0 V until 10 ns, 1 V from 20 ns to 50 ns, 0 V from 60 ns
    def v_of(x):
        if x < 10e-9 or x > 60e-9:
            return 0.0
        if x < 20e-9:
            return (x - 10e-9) / 10e-9
        if x <= 50e-9:
            return 1.0
        return (60e-9 - x) / 10e-9
    v = [v_of(x) for x in t]
    # above 0.5 V from 15 ns to 55 ns: 40 ns (a factor of 2 or a swapped edge is far off)
    assert m.first_interval_above(t, v, 0.5) == pytest.approx(40e-9, rel=1e-3)
    assert m.first_interval_above(t, v, 0.9) == pytest.approx(32e-9, rel=1e-3)
    # never above
    assert m.first_interval_above(t, v, 1.5) == 0.0
    # negative-going pulse is not above a positive level
    assert m.first_interval_above(t, [-x for x in v], 0.5) == 0.0


def test_first_interval_above_takes_the_first_of_two():
    t = ramp_wave()
    v = [1.0 if 10e-9 <= x < 20e-9 or 40e-9 <= x < 80e-9 else 0.0 for x in t]
    got = m.first_interval_above(t, v, 0.5)
    assert got == pytest.approx(10e-9, abs=0.2e-9)


def test_time_below_known_answer_and_never():
    t = ramp_wave()
    v = [x / 100e-9 for x in t]          # 0 -> 1 V over 100 ns
    assert m.time_below(t, v, 0.3) == pytest.approx(30e-9, rel=1e-3)
    assert m.time_below(t, v, 2.0) == pytest.approx(100e-9)
    assert m.time_below(t, [0.9] * len(t), 0.5) == 0.0


def test_settle_time_both_directions_and_failure():
    t = ramp_wave()
    up = [min(1.0, x / 50e-9) for x in t]            # reaches 1 V at 50 ns
    assert m.settle_time(t, up, 0.8, above=True) == pytest.approx(40e-9, rel=1e-3)
    down = [1.0 - u for u in up]
    assert m.settle_time(t, down, 0.2, above=False) == pytest.approx(40e-9, rel=1e-3)
    with pytest.raises(m.MeasureError):
        m.settle_time(t, up, 1.5, above=True)
    # a dip after settling moves the settle time to the last crossing
    dip = [u if not 70e-9 < x < 80e-9 else 0.0 for x, u in zip(t, up)]
    assert m.settle_time(t, dip, 0.8) == pytest.approx(80e-9, abs=0.2e-9)


def test_peak_and_peak_abs_both_orders():
    assert m.peak([0.1, 0.7, 0.3]) == 0.7
    assert m.peak([0.3, 0.7, 0.1]) == 0.7
    assert m.peak_abs([0.2, -0.9, 0.5]) == -0.9
    assert m.peak_abs([0.5, -0.9, 0.2]) == -0.9
    with pytest.raises(m.MeasureError):
        m.peak([])


def test_share_at_peak_known_answer_both_orders():
    ipad = [0.0, 0.3, 0.1]
    widths = {"a": 20.0, "b": 10.0}
    cur = {"a": [0.0, 2.0e-3, 0.0], "b": [0.0, 0.5e-3, 9.0]}   # b's large value is off-peak
    # per um at the peak: a 0.1 mA/um, b 0.05 mA/um -> 0.5
    assert m.share_at_peak(ipad, cur, widths) == pytest.approx(0.5)
    swapped = {"a": cur["b"], "b": cur["a"]}
    assert m.share_at_peak(ipad, swapped, {"a": 10.0, "b": 20.0}) == pytest.approx(0.5)
    # a negative pad current peak is found by magnitude
    assert m.share_at_peak([0.0, -0.3, 0.1], cur, widths) == pytest.approx(0.5)


def test_share_at_peak_refuses_bad_input():
    with pytest.raises(m.MeasureError):
        m.share_at_peak([0.1], {"a": [1.0]}, {"a": 1.0})
    with pytest.raises(m.MeasureError):
        m.share_at_peak([0.1], {"a": [1.0], "b": [1.0]}, {"a": 1.0})
    with pytest.raises(m.MeasureError):
        m.share_at_peak([0.1], {"a": [0.0], "b": [0.0]}, {"a": 1.0, "b": 1.0})


def hbm_like(n=4001, t_end=800e-9, tau=150e-9, rise=5e-9):
    t = [k * t_end / (n - 1) for k in range(n)]
    i = [0.333 * (1 - math.exp(-x / rise)) * math.exp(-x / tau) for x in t]
    return t, i


def test_rise_and_decay_known_answer():
    t, i = hbm_like()
    # the 10-90% rise of 1-exp(-t/5ns) is 5 ns * ln(9) = 11 ns, shortened by the decay
    r = m.rise_time(t, i)
    assert 7e-9 < r < 11e-9
    d = m.decay_time(t, i)
    assert d == pytest.approx(150e-9, rel=0.1)
    # a negative pulse gives the same magnitudes
    assert m.decay_time(t, [-x for x in i]) == pytest.approx(d)
    with pytest.raises(m.MeasureError):
        m.decay_time(t[:200], i[:200])     # the record stops before 36.8%


def test_value_at_interpolates_and_refuses_outside():
    t = [0.0, 1.0, 2.0]
    v = [0.0, 10.0, 0.0]
    assert m.value_at(t, v, 0.25) == pytest.approx(2.5)
    assert m.value_at(t, v, 1.5) == pytest.approx(5.0)
    with pytest.raises(m.MeasureError):
        m.value_at(t, v, 2.5)


def test_garbled_inputs_fail(tmp_path):
    with pytest.raises(m.MeasureError):
        m.first_interval_above([0.0, 1.0, 0.5], [0, 1, 0], 0.5)     # time goes back
    with pytest.raises(m.MeasureError):
        m.first_interval_above([0.0, 1.0], [0.0], 0.5)              # length mismatch
    with pytest.raises(m.MeasureError):
        m.time_below([0.0, 1.0], [0.0, float("nan")], 0.5)
    with pytest.raises(m.MeasureError):
        m.read_wrdata(tmp_path / "missing.dat")
    f = tmp_path / "a.dat"
    f.write_text("time v\n0 1\n1e-9 2\n2e-9 x\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(f)
    f.write_text("t v\n0 1\n1e-9 2\n2e-9 3\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(f)
    f.write_text("time v\n0 1\n1e-9 2 5\n2e-9 3\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(f)


def test_read_wrdata_known_answer(tmp_path):
    f = tmp_path / "b.dat"
    f.write_text(" time  vpad  ipad\n 0.0 1.0 -2.0\n 1e-9 1.5 -3.0\n 2e-9 2.0 -4.0\n")
    d = m.read_wrdata(f)
    assert d["time"] == [0.0, 1e-9, 2e-9]
    assert d["vpad"] == [1.0, 1.5, 2.0]
    assert d["ipad"][2] == -4.0


def test_rise_and_decay_refuse_a_flat_record():
    t = [0.0, 1e-9, 2e-9]
    with pytest.raises(m.MeasureError):
        m.rise_time(t, [0.0, 0.0, 0.0])
    with pytest.raises(m.MeasureError):
        m.decay_time(t, [0.0, 0.0, 0.0])


def test_integral_and_mean_abs_known_answer_and_sign_change():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert m.integral_abs(t, [2.0] * 5, 1.0, 3.0) == pytest.approx(4.0)
    assert m.mean_abs(t, [-2.0] * 5, 0.5, 3.5) == pytest.approx(2.0)
    # +1 to -1 across one step: two triangles of 0.25 each, not a cancelling zero
    assert m.integral_abs([0.0, 1.0], [1.0, -1.0], 0.0, 1.0) == pytest.approx(0.5)
    # a ramp 0..4 over 0..4: |v| from 1 to 3 is 4; ends interpolated between samples
    assert m.integral_abs(t, t, 1.5, 2.5) == pytest.approx(2.0)


def test_integral_refuses_a_window_outside_the_record():
    t = [0.0, 1.0, 2.0]
    with pytest.raises(m.MeasureError):
        m.integral_abs(t, [1.0] * 3, 1.0, 2.5)
    with pytest.raises(m.MeasureError):
        m.integral_abs(t, [1.0] * 3, 1.0, 1.0)
    with pytest.raises(m.MeasureError):
        m.integral_abs(t, [1.0, float("nan"), 1.0], 0.0, 2.0)


def test_crossings_both_directions_in_order():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert m.crossings(t, [0.0, 2.0, 2.0, 0.0, 2.0], 1.0) == pytest.approx([0.5, 2.5, 3.5])
    assert m.crossings(t, [0.0] * 5, 1.0) == []
