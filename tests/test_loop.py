"""Lock decision and waveform check of the loop bench"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def settling_log(cycles=60, restart=6, offset=0.25, lock_at=40, tail_error=None):
    phase = np.zeros(cycles)
    phase[restart:] = offset * np.exp(-np.arange(cycles - restart) / 4.0)
    if tail_error is not None:
        index, value = tail_error
        phase[index] = value
    lock = np.zeros(cycles)
    lock[restart + lock_at:] = 1
    return {
        "time_ns": np.arange(cycles) * 20.0 + 10.0,
        "phase_error": np.round(phase * 65536) / 65536,
        "lock": lock,
    }


def test_settled_loop_is_locked():
    decision = loop.lock_decision(settling_log(), 0.25)
    assert decision["locked"] == 1
    assert decision["restart_cycle"] == 6
    assert decision["first_error_cycles"] == pytest.approx(0.25)
    assert decision["lock_cycle"] == 40


def test_lock_flag_dropping_is_not_locked():
    log = settling_log()
    log["lock"][-1] = 0
    assert loop.lock_decision(log, 0.25)["locked"] == 0


def test_no_lock_flag_is_not_locked():
    log = settling_log()
    log["lock"][:] = 0
    assert loop.lock_decision(log, 0.25)["locked"] == 0


@pytest.mark.parametrize("index", [-32, -1])
def test_one_large_error_in_window_fails_either_end(index):
    decision = loop.lock_decision(settling_log(tail_error=(index, -0.06)), 0.25)
    assert decision["locked"] == 0
    assert decision["settled_error_cycles"] == pytest.approx(0.06, abs=1e-4)


def test_error_just_outside_window_is_ignored():
    decision = loop.lock_decision(settling_log(tail_error=(-33, 0.06)), 0.25)
    assert decision["locked"] == 1


def test_small_start_error_is_not_a_lock_test():
    decision = loop.lock_decision(settling_log(offset=0.1), 0.1)
    assert decision["first_error_cycles"] == pytest.approx(0.1, abs=1e-4)
    assert decision["locked"] == 0


def test_missing_restart_fails():
    with pytest.raises(loop.BenchError):
        loop.lock_decision(settling_log(offset=0.25), 0.3)


def test_garbled_log_fails():
    with pytest.raises(loop.BenchError):
        loop.read_logic_log(os.path.join(CASES, "garbled_logic_log.csv"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(loop.BenchError):
        loop.read_logic_log(str(tmp_path / "absent.csv"))


def test_log_scaling():
    log = loop.read_logic_log(os.path.join(CASES, "logic_log.csv"))
    assert log["phase_error"][1] == pytest.approx(0.25)
    assert log["phase_error"][2] == pytest.approx(-0.125)
    assert log["lock"][2] == 1


def waves_with_phase_step(step_cycles):
    """clk_out at 500 MHz that jumps by step_cycles at 200 ns, against a 50 MHz reference."""
    time_axis = np.arange(0, 1.4e-6, 10e-12)
    phase = 500e6 * time_axis + np.where(time_axis > 200e-9, -step_cycles, 0.0)
    clock = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * (phase - 0.25)))
    reference = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * (50e6 * time_axis - 0.25)))
    return time_axis, np.column_stack([clock, reference, np.zeros_like(time_axis)])


def test_waveform_error_sign_and_size():
    time_axis, waves = waves_with_phase_step(0.25)
    result = loop.analog_check(time_axis, waves, 1.2, 10, 100e-9)
    assert result["analog_start_error_cycles"] == pytest.approx(0.25, abs=0.01)
    assert result["analog_settled_pp_cycles"] < 0.01
    assert abs(result["analog_frequency_ppm"]) < 100


def test_waveform_frequency_error_is_seen():
    time_axis = np.arange(0, 1.4e-6, 10e-12)
    clock = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * 502e6 * time_axis))
    reference = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * (50e6 * time_axis - 0.25)))
    result = loop.analog_check(time_axis, np.column_stack([clock, reference, reference]), 1.2, 10, 100e-9)
    assert result["analog_frequency_ppm"] == pytest.approx(4000, rel=0.01)
