"""Logic testbench: its phase-error peak against planted phase steps"""

import glob
import os
import re
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
PARAMETERS = os.path.join(ROOT, "tests", "cases", "model_typ.txt")
PEAK = re.compile(r"^  figure measure_peak_cycles (\S+)$", re.M)


@pytest.fixture(scope="module")
def simulation(tmp_path_factory):
    output = str(tmp_path_factory.mktemp("logic") / "logic.vvp")
    sources = (sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
               + [os.path.join(ROOT, "model", name) for name in
                  ("ebering_dco_model.sv", "ebering_tdc_model.sv", "ebering_counter_model.sv")]
               + [os.path.join(ROOT, "benches", "logic_tb.sv")])
    result = subprocess.run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "model"), "-s", "logic_tb", "-o", output]
                            + sources, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return output


def peak(simulation, *steps):
    arguments = [f"+{name}={value}" for name, value in zip(("first_step", "second_step"), steps)]
    result = subprocess.run(["vvp", "-n", simulation, "+case=measure_check", f"+model_parameters={PARAMETERS}"]
                            + arguments, capture_output=True, text=True)
    found = PEAK.findall(result.stdout)
    return result.stdout, (float(found[0]) if len(found) == 1 else None)


@pytest.mark.parametrize("first, second, expected", [
    (0.1, -0.25, 0.15), (-0.25, 0.1, 0.25), (-0.1, 0.25, 0.15), (0.25, -0.1, 0.25), (0.3, 0.0, 0.3),
])
def test_planted_steps(simulation, first, second, expected):
    output, value = peak(simulation, first, second)
    assert value == pytest.approx(expected, abs=1e-6), output
    assert "failures 0" in output


def test_missing_steps(simulation):
    output, value = peak(simulation, 0.1)
    assert value is None
    assert "miss: measure_check needs" in output
    assert "failures 1" in output
