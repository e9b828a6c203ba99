"""DCO tuning post-processing"""

import csv
import os
import subprocess
import sys

import numpy as np
import pytest

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
sys.path.insert(0, BENCHES)
import dco_post  # noqa: E402
import measure  # noqa: E402

SETTLE = 2e-9
STEP = 20e-12


def tuning(step_mhz=10.0, span_steps=None):
    """Known frequencies: a linear acquisition curve and a tracking span in steps for each code."""
    span_steps = np.full(dco_post.CODES, 2.0) if span_steps is None else np.asarray(span_steps)
    known = {}
    for code in range(dco_post.CODES):
        low = (300.0 + step_mhz * code) * 1e6
        known[code, 0] = low
        known[code, 255] = low + span_steps[code] * step_mhz * 1e6
    return known


def write_run(folder, known, periods=4.0, order=None):
    """Sine at each window's frequency, phase continuous, with the window marker beside it."""
    order = dco_post.WINDOWS if order is None else order
    frequency = np.array([known[key] for key in order])
    length = SETTLE + periods / frequency
    starts = np.concatenate(([0.0], np.cumsum(length)))
    phase_at_start = np.concatenate(([0.0], np.cumsum(frequency * length)))
    time = np.arange(0.0, starts[-1], STEP)
    window = np.searchsorted(starts, time, side="right") - 1
    phase = phase_at_start[window] + frequency[window] * (time - starts[window])
    index = np.array([dco_post.WINDOWS.index(key) for key in order], dtype=float)
    marker = np.where(time - starts[window] >= SETTLE, index[window], -1.0)
    tap = 0.6 + 0.6 * np.sin(2 * np.pi * phase)
    np.savetxt(os.path.join(folder, dco_post.TAP_FILE), np.column_stack([time, tap]))
    np.savetxt(os.path.join(folder, dco_post.WINDOW_FILE), np.column_stack([time, marker]))


def run_post(folder):
    return subprocess.run([sys.executable, os.path.join(BENCHES, "dco_post.py")], cwd=folder,
                          capture_output=True, text=True)


def printed(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def test_known_tuning_gives_its_figures(tmp_path):
    known = tuning()
    write_run(tmp_path, known)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert list(values) == ["f_min_mhz", "f_max_mhz", "track_over_acq"]
    assert values["f_min_mhz"] == pytest.approx(300.0, rel=1e-3)
    assert values["f_max_mhz"] == pytest.approx(300.0 + 630.0 + 20.0, rel=1e-3)
    assert values["track_over_acq"] == pytest.approx(2.0, rel=1e-3)


def test_tuning_table_is_written(tmp_path):
    known = tuning()
    write_run(tmp_path, known)
    assert run_post(tmp_path).returncode == 0
    with open(tmp_path / dco_post.TUNING_FILE) as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == dco_post.CODES
    assert float(rows[10]["f_trk0_mhz"]) == pytest.approx(400.0, rel=1e-3)
    assert float(rows[10]["f_trk255_mhz"]) == pytest.approx(420.0, rel=1e-3)


@pytest.mark.parametrize("worst", [0, dco_post.CODES - 2])
def test_worst_code_is_found_first_or_last(tmp_path, worst):
    spans = np.linspace(2.4, 1.6, dco_post.CODES) if worst == dco_post.CODES - 2 else \
        np.linspace(1.6, 2.4, dco_post.CODES)
    spans[-1] = 3.0
    write_run(tmp_path, tuning(span_steps=spans))
    values = printed(run_post(tmp_path).stdout)
    assert values["track_over_acq"] == pytest.approx(spans[worst], rel=1e-3)


def test_swapped_tracking_ends_are_not_hidden(tmp_path):
    spans = np.full(dco_post.CODES, 2.0)
    spans[30] = -1.5
    write_run(tmp_path, tuning(span_steps=spans))
    values = printed(run_post(tmp_path).stdout)
    assert values["track_over_acq"] == pytest.approx(-1.5, rel=1e-3)


def test_measured_in_window_not_in_settling(tmp_path):
    known = tuning()
    order = list(dco_post.WINDOWS)
    write_run(tmp_path, known, order=order)
    time, tap = measure.read_wrdata(str(tmp_path / dco_post.TAP_FILE))
    marker_time, marker = measure.read_wrdata(str(tmp_path / dco_post.WINDOW_FILE))
    frequencies = dco_post.window_frequencies(time, tap, marker_time, marker)
    assert frequencies[5, 255] == pytest.approx(known[5, 255], rel=1e-4)
    assert frequencies[6, 0] == pytest.approx(known[6, 0], rel=1e-4)


def test_too_few_edges_fail(tmp_path):
    write_run(tmp_path, tuning(), periods=1.5)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "rising edges" in result.stderr
    assert "f_min_mhz" not in result.stdout


def test_missing_file_fails(tmp_path):
    write_run(tmp_path, tuning())
    os.remove(tmp_path / dco_post.TAP_FILE)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert result.stdout == ""


def test_garbled_file_fails(tmp_path):
    write_run(tmp_path, tuning())
    with open(tmp_path / dco_post.TAP_FILE, "a") as handle:
        handle.write("1.0e-06 nan-ish\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_window_fails(tmp_path):
    order = [key for key in dco_post.WINDOWS if key != (40, 255)]
    write_run(tmp_path, tuning(), order=order)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert f"window {dco_post.WINDOWS.index((40, 255))}" in result.stderr
