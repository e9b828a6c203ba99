"""Real-number models: known answers in Icarus, lint in Verilator, and unreadable parameter files"""

import os
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
MODEL = os.path.join(ROOT, "model")
SOURCES = [os.path.join(MODEL, name) for name in
           ("ebering_dco_model.sv", "ebering_tdc_model.sv", "ebering_counter_model.sv")]
BENCH = os.path.join(ROOT, "tests", "model", "tb_models.sv")
CASES = os.path.join(ROOT, "tests", "cases")


@pytest.fixture(scope="module")
def simulation(tmp_path_factory):
    output = str(tmp_path_factory.mktemp("models") / "models.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", MODEL, "-s", "tb_models", "-o", output]
                            + SOURCES + [BENCH], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return output


def run(simulation, parameters):
    return subprocess.run(["vvp", "-n", simulation, f"+model_parameters={parameters}"],
                          capture_output=True, text=True)


def test_known_answers(simulation):
    result = run(simulation, os.path.join(CASES, "model_known.txt"))
    print(result.stdout)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert "END" in lines
    assert "0 failures" in lines
    assert not [line for line in lines if line.startswith("FAIL")]
    assert len([line for line in lines if line.startswith("PASS")]) == 13


@pytest.mark.parametrize("name, message", [
    ("model_garbled.txt", "expected one value after kick_acq_cycles"),
    ("model_missing_entry.txt", "1 entries missing or repeated"),
    ("no_such_file.txt", "cannot open"),
])
def test_unreadable_parameters(simulation, name, message):
    result = run(simulation, os.path.join(CASES, name))
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert "END" not in result.stdout


def test_typical_parameters_read(simulation):
    result = run(simulation, os.path.join(CASES, "model_typ.txt"))
    assert "model parameters:" not in result.stdout + result.stderr
    assert "END" in result.stdout.splitlines()


def test_lint(tmp_path):
    result = subprocess.run(["verilator", "--lint-only", "--timing", "-I" + MODEL, "--top-module", "tb_models"]
                            + SOURCES + [BENCH], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
