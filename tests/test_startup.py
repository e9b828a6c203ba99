"""Start-up figures"""

import os
import subprocess
import sys

import numpy as np
import pytest

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
sys.path.insert(0, BENCHES)
import measure  # noqa: E402
import startup_post  # noqa: E402

STEP = 10e-12
VDD = 1.2
RAMP = 100e-9
RING_START = 60e-9
FINAL_HZ = 500e6
# released at the end of BIAS_WAIT after the supply's 90 % point, as in the deck
RELEASE = 0.9 * RAMP + 1280e-9
STOP = RELEASE + 90e-9

LOG_TEXT = """Netlist loading time = 0.25
Subckt and Param expansion time = 0.5
Netlist parsing time = 0.25
Total analysis time (seconds) = 99.0
"""


def waves(frequency, acq_ramp=(100e-9, 300e-9), trk_ramp=(150e-9, 250e-9), ring=True, release=RELEASE):
    """Supply ramp, the ring's differential output at frequency(t), two rippled probe currents
    and the bypass, released at the given instant."""
    time = np.arange(0.0, STOP, STEP)
    supply = np.minimum(time / RAMP, 1.0) * VDD
    rate = np.where(time >= RING_START, frequency(time), 0.0)
    phase = np.concatenate(([0.0], np.cumsum(rate[1:] * STEP)))
    ring_out = np.sign(np.sin(2 * np.pi * phase)) * supply if ring else 0.1 * supply
    ripple = 3e-6 * np.sin(2 * np.pi * FINAL_HZ * time)
    currents = []
    for (start, end), final in zip((acq_ramp, trk_ramp), (6e-6, 1e-6)):
        ramp = np.clip((time - start) / (end - start), 0.0, 1.0) * final
        currents.append(-(ramp + ripple))
    spare = np.zeros_like(time)
    bypass = supply * (time < release)
    return time, np.column_stack([supply, ring_out, currents[0], currents[1], spare, spare, spare, bypass])


def step_frequency(at=300e-9, before=1.01):
    return lambda time: np.where(time < at, before * FINAL_HZ, FINAL_HZ)


HELD = {"acq": -10e-6, "trk": -2e-6}
RELEASED = {"acq": -10.005e-6, "trk": -2e-6}


def write_point(path, currents):
    with open(path, "w") as handle:
        handle.write(" ".join(f"1.0 {currents[probe]:.8e}" for probe in startup_post.PROBES) + "\n")


def write_run(folder, time, columns, log=LOG_TEXT, held=HELD, released=RELEASED):
    pairs = np.column_stack([value for column in columns.T for value in (time, column)])
    np.savetxt(os.path.join(folder, startup_post.WAVE_FILE), pairs)
    for name, currents in ((startup_post.HELD_FILE, held), (startup_post.RELEASED_FILE, released)):
        if currents is not None:
            write_point(os.path.join(folder, name), currents)
    if log is not None:
        with open(os.path.join(folder, startup_post.LOG_FILE), "w") as handle:
            handle.write(log)


def run_post(folder):
    return subprocess.run([sys.executable, os.path.join(BENCHES, "startup_post.py"), folder],
                          capture_output=True, text=True)


def printed(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


def test_step_known_answer():
    # 1 % high until 300 ns: the last 20 ns window more than a tenth before the step
    # ends at 318 ns, and the supply passes 90 % at 90 ns
    figures = startup_post.figures(*waves(step_frequency()))
    assert figures["supply_90_ns"] == pytest.approx(90.0, abs=0.05)
    assert figures["settle_ns"] == pytest.approx(228.0, abs=2.5)
    assert figures["f_final_mhz"] == pytest.approx(500.0, abs=0.01)
    assert figures["bias_wait_margin"] == pytest.approx(1280.0 / figures["settle_ns"])


def test_bias_currents_known_answer():
    # linear ramps reach 90 % at 280 and 240 ns; the ripple averages out
    figures = startup_post.figures(*waves(step_frequency()))
    assert figures["bias_acq_ns"] == pytest.approx(190.0, abs=1.0)
    assert figures["bias_trk_ns"] == pytest.approx(150.0, abs=1.0)
    assert figures["bias_ns"] == figures["bias_acq_ns"]


def test_last_exit_from_band_counts():
    # within the band from 200 ns, 1 % high from 300 to 400 ns, settled after
    def overshoot(time):
        return np.where(time < 200e-9, 0.9, np.where((time >= 300e-9) & (time < 400e-9), 1.01, 1.0)) * FINAL_HZ

    figures = startup_post.figures(*waves(overshoot))
    assert figures["settle_ns"] == pytest.approx(328.0, abs=2.5)


def test_slower_ring_is_not_read_twice_as_fast():
    figures = startup_post.figures(*waves(lambda time: np.where(time < 300e-9, 0.5e9, 0.25e9)))
    assert figures["f_final_mhz"] == pytest.approx(250.0, abs=0.01)


def test_ring_that_never_settles_fails():
    drifting = lambda time: FINAL_HZ * (1 + 0.05 * (time / STOP))  # noqa: E731
    with pytest.raises(measure.MeasureError, match="does not settle"):
        startup_post.figures(*waves(drifting))


def test_ring_that_never_starts_fails():
    with pytest.raises(measure.MeasureError, match="does not run"):
        startup_post.figures(*waves(step_frequency(), ring=False))


def test_dead_bias_fails():
    time, columns = waves(step_frequency())
    columns[:, 2] = 0.0
    with pytest.raises(measure.MeasureError, match="no current"):
        startup_post.figures(time, columns)


def test_post_prints_figures_and_cpu(tmp_path):
    write_run(str(tmp_path), *waves(step_frequency()))
    result = run_post(str(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["cpu_s"] == pytest.approx(100.0)
    assert figures["settle_ns"] == pytest.approx(228.0, abs=2.5)
    for name in ("bias_ns", "f_final_mhz", "bias_wait_margin", "release_step_pct"):
        assert name in figures
    # a 0.05 % drift on the acquisition probe against the 0.1 % band gives a margin of 2,
    # below the settling margin of about 5.6
    assert figures["release_drift_pct"] == pytest.approx(0.05, abs=1e-6)
    assert figures["bias_wait_margin"] == pytest.approx(2.0, abs=1e-6)


def test_missing_waveform_fails(tmp_path):
    with open(os.path.join(str(tmp_path), startup_post.LOG_FILE), "w") as handle:
        handle.write(LOG_TEXT)
    result = run_post(str(tmp_path))
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_garbled_waveform_fails(tmp_path):
    write_run(str(tmp_path), *waves(step_frequency()))
    with open(os.path.join(str(tmp_path), startup_post.WAVE_FILE), "a") as handle:
        handle.write("1.0e-6 1.2 timestep too small\n")
    result = run_post(str(tmp_path))
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_missing_signal_fails(tmp_path):
    time, columns = waves(step_frequency())
    write_run(str(tmp_path), time, columns[:, :4])
    result = run_post(str(tmp_path))
    assert result.returncode != 0


def test_log_without_cpu_fails(tmp_path):
    write_run(str(tmp_path), *waves(step_frequency()), log="Total elapsed time (seconds) = 5\n")
    result = run_post(str(tmp_path))
    assert result.returncode != 0
    assert "the log has no line" in result.stderr


def step_at_release(change, at=RELEASE):
    return lambda time: np.where(time < 300e-9, 1.01, np.where(time < at, 1.0, 1.0 + change)) * FINAL_HZ


def test_release_step_known_answer():
    # 0.05 % up at the release: printed with its sign, half the band, so a margin of 2
    # below the settling margin of about 5.6
    figures = startup_post.figures(*waves(step_at_release(5e-4)))
    assert figures["release_step_pct"] == pytest.approx(0.05, abs=0.005)
    assert figures["release_ns"] == pytest.approx(1280.0, abs=0.5)
    assert figures["settle_ns"] == pytest.approx(228.0, abs=2.5)
    assert figures["bias_wait_margin"] == pytest.approx(2.0, rel=0.1)


def test_kick_at_the_release_is_not_a_step():
    # 2 % fast for 5 ns just after the release, then back: the final frequency holds
    def kick(time):
        return np.where(time < 300e-9, 1.01, np.where((time >= RELEASE) & (time < RELEASE + 5e-9), 1.02, 1.0)) * FINAL_HZ

    figures = startup_post.figures(*waves(kick))
    assert abs(figures["release_step_pct"]) < 0.005


def test_release_step_down_keeps_its_sign():
    figures = startup_post.figures(*waves(step_at_release(-5e-4)))
    assert figures["release_step_pct"] == pytest.approx(-0.05, abs=0.005)


def test_release_step_over_band_fails_the_margin():
    # 0.3 % down at the release: three times the band, so a margin of a third
    figures = startup_post.figures(*waves(step_at_release(-3e-3)))
    assert figures["release_step_pct"] == pytest.approx(-0.3, abs=0.01)
    assert figures["settle_ns"] == pytest.approx(228.0, abs=2.5)
    assert figures["bias_wait_margin"] == pytest.approx(1 / 3, rel=0.03)


def test_drift_known_answer_and_margin():
    # 0.2 % on the acquisition probe against the 0.1 % band halves the margin
    released = {"acq": -10.02e-6, "trk": -2e-6}
    figures = startup_post.figures(*waves(step_frequency()), HELD, released)
    assert figures["release_drift_pct"] == pytest.approx(0.2, abs=1e-6)
    assert figures["bias_wait_margin"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("worse", ["acq", "trk"])
def test_drift_takes_the_worse_probe(worse):
    released = {probe: HELD[probe] * (1.003 if probe == worse else 0.9995) for probe in startup_post.PROBES}
    drift, probe = startup_post.release_drift(HELD, released)
    assert probe == worse
    assert drift == pytest.approx(3e-3)
    released = {probe: HELD[probe] * (0.997 if probe == worse else 1.0005) for probe in startup_post.PROBES}
    drift, probe = startup_post.release_drift(HELD, released)
    assert probe == worse
    assert drift == pytest.approx(-3e-3)


def test_bypass_never_released_fails():
    with pytest.raises(measure.MeasureError, match="never released"):
        startup_post.figures(*waves(step_frequency(), release=2 * STOP))


def test_run_ending_at_the_release_fails():
    with pytest.raises(measure.MeasureError, match="after the release"):
        startup_post.figures(*waves(step_frequency(), release=STOP - 30e-9))


def test_one_operating_point_alone_fails():
    with pytest.raises(measure.MeasureError, match="missing"):
        startup_post.figures(*waves(step_frequency()), HELD, None)


def test_missing_operating_point_fails(tmp_path):
    write_run(str(tmp_path), *waves(step_frequency()), released=None)
    result = run_post(str(tmp_path))
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_garbled_operating_point_fails(tmp_path):
    write_run(str(tmp_path), *waves(step_frequency()))
    with open(os.path.join(str(tmp_path), startup_post.RELEASED_FILE), "w") as handle:
        handle.write("1.0 -1.0e-05 1.0 singular\n")
    result = run_post(str(tmp_path))
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_dead_probe_in_operating_point_fails(tmp_path):
    write_run(str(tmp_path), *waves(step_frequency()), held={"acq": 0.0, "trk": -2e-6})
    result = run_post(str(tmp_path))
    assert result.returncode != 0
    assert "no current" in result.stderr
