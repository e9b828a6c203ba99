"""Measurement helpers"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def square(frequency, duration, step=5e-12, delay=0.0):
    time = np.arange(0.0, duration, step)
    value = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * frequency * (time - delay)))
    return time, value


def test_frequency_of_known_square():
    time, value = square(500e6, 40e-9)
    edges = measure.crossings(time, value, 0.6)
    assert measure.frequency(edges) == pytest.approx(500e6, rel=1e-3)


def test_rising_and_falling_differ_by_half_period():
    time, value = square(400e6, 20e-9, delay=0.3e-9)
    rising = measure.crossings(time, value, 0.6, rising=True)
    falling = measure.crossings(time, value, 0.6, rising=False)
    assert rising[0] == pytest.approx(0.3e-9, abs=6e-12)
    assert falling[0] == pytest.approx(0.3e-9 + 1.25e-9, abs=6e-12)


def test_interpolation_is_exact_on_a_ramp():
    time = np.array([0.0, 1e-9, 2e-9])
    value = np.array([0.0, 0.3, 1.2])
    assert measure.crossings(time, value, 0.6)[0] == pytest.approx(1e-9 + 1e-9 / 3)


def test_phase_sign_dco_lagging_is_positive():
    dco = np.arange(0, 400) * 2.0e-9
    slow = np.arange(0, 400) * 2.02e-9
    reference = np.arange(0, 30) * 20e-9 + 1e-9
    on_time = measure.tracking_error(dco, reference, 10, 0, 0.0)
    lagging = measure.tracking_error(slow, reference, 10, 0, 0.0)
    assert np.max(np.abs(on_time)) < 1e-9
    assert lagging[5] == pytest.approx(10 * 5 * (1 - 2.0 / 2.02), rel=1e-6)
    assert lagging[5] > 0


def test_offset_sets_first_error():
    dco = np.arange(0, 200) * 2.0e-9
    reference = np.arange(0, 20) * 20e-9 + 1e-9
    error = measure.tracking_error(dco, reference, 10, 2, 0.25)
    assert error[2] == pytest.approx(0.25)
    assert error[7] == pytest.approx(0.25)


def test_wrap_limits():
    assert measure.wrap(0.75) == pytest.approx(-0.25)
    assert measure.wrap(-0.6) == pytest.approx(0.4)


def test_too_few_edges_fails():
    with pytest.raises(measure.MeasureError):
        measure.frequency([1e-9, 2e-9])


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(tmp_path / "absent.txt"))


def test_garbled_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, "garbled_wrdata.txt"))


def test_reads_two_signals():
    time, values = measure.read_wrdata(os.path.join(CASES, "two_signal_wrdata.txt"), columns=2)
    assert values.shape == (4, 2)
    assert time[-1] == pytest.approx(3e-12)
    assert values[3, 1] == pytest.approx(1.2)


def test_instant_outside_edges_fails():
    with pytest.raises(measure.MeasureError):
        measure.phase_at([1e-9, 2e-9, 3e-9], [5e-9])
