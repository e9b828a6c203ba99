"""Logic bench: reading the testbench's output and the parameter file"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logic  # noqa: E402

CASE_OUTPUT = """case rails
  figure rail_top_50_cycles 412
  miss: top rail, 1.00 steps beyond: neither lock nor fail flag within 750 cycles
  figure rail_top_100_cycles -1
result rails checks 32 failures 1 cycles 7720 limit 20000
- benches/logic_tb.sv:184: Verilog $finish
- S i m u l a t i o n   R e p o r t: Verilator 5.046 2026-02-28
- Verilator: $finish at 154us; walltime 0.020 s; speed 7.649 ms/s
"""

RESET_OUTPUT = """unknown output bits (acq_seg, acq_bin, trk_seg, trk_bin, lock, bias_bypass): 000000000000000000000001
unknown reg_rdata bits at address 9: 0000000000000011
reset_unknowns 3
benches/logic_reset_tb.sv:73: $finish called at 4111000 (1ps)
"""


def test_case_known_answer():
    outcome = logic.parse_case("rails", CASE_OUTPUT, 0)
    assert outcome["checks"] == 32
    assert outcome["failures"] == 1
    assert outcome["cycles"] == 7720
    assert outcome["limit"] == 20000
    assert outcome["figures"] == {"rail_top_50_cycles": 412.0, "rail_top_100_cycles": -1.0}
    assert outcome["misses"] == ["top rail, 1.00 steps beyond: neither lock nor fail flag within 750 cycles"]


def test_case_unparsed_line():
    text = CASE_OUTPUT.replace("result rails", "%Error: logic_tb.sv:12: something\nresult rails")
    with pytest.raises(logic.BenchError, match="unparsed"):
        logic.parse_case("rails", text, 0)


def test_case_without_result():
    text = "\n".join(line for line in CASE_OUTPUT.splitlines() if not line.startswith("result"))
    with pytest.raises(logic.BenchError, match="no result"):
        logic.parse_case("rails", text, 0)


def test_case_crash():
    with pytest.raises(logic.BenchError, match="status"):
        logic.parse_case("rails", CASE_OUTPUT, 134)


def test_case_other_name():
    with pytest.raises(logic.BenchError, match="did not start"):
        logic.parse_case("latency", CASE_OUTPUT, 0)


def test_case_failures_without_misses():
    with pytest.raises(logic.BenchError, match="misses"):
        logic.parse_case("rails", CASE_OUTPUT.replace("failures 1", "failures 2"), 0)


def test_case_garbled_figure():
    with pytest.raises(logic.BenchError, match="not a number"):
        logic.parse_case("rails", CASE_OUTPUT.replace("412", "4x2"), 0)


def test_reset_known_answer():
    assert logic.parse_reset(RESET_OUTPUT, 0) == 3
    assert logic.parse_reset("reset_unknowns 0\n", 0) == 0


def test_reset_garbled():
    with pytest.raises(logic.BenchError, match="unparsed"):
        logic.parse_reset(RESET_OUTPUT + "VVP ERROR: something\n", 0)
    with pytest.raises(logic.BenchError, match="expected one"):
        logic.parse_reset(RESET_OUTPUT + "reset_unknowns 0\n", 0)
    with pytest.raises(logic.BenchError, match="expected one"):
        logic.parse_reset("", 0)
    with pytest.raises(logic.BenchError, match="status"):
        logic.parse_reset(RESET_OUTPUT, 1)


def write_parameters(path, intervals, step="25.0"):
    path.write_text("# test\nfine_step_ps " + step + "\nintervals_ps " + " ".join(intervals) + "\n")
    return str(path)


def test_table_widths_known_answer(tmp_path):
    # Equal intervals of 250 ps at FCW 10 over a 25 ps step are ten steps, 80 in Q5.3
    equal = write_parameters(tmp_path / "equal.txt", ["200"] * 8)
    assert logic.read_table_widths(equal) == "64'h" + "50" * 8
    # Entry 0 sits in the lowest byte, so the wider first interval shows last
    unequal = write_parameters(tmp_path / "unequal.txt", ["300"] + ["200"] * 6 + ["100"])
    widths = logic.read_table_widths(unequal)
    assert widths == "64'h28" + "50" * 6 + "78"


def test_table_widths_bad_input(tmp_path):
    with pytest.raises(logic.BenchError, match="no such file"):
        logic.read_table_widths(str(tmp_path / "missing.txt"))
    with pytest.raises(logic.BenchError, match="eight widths"):
        logic.read_table_widths(write_parameters(tmp_path / "short.txt", ["200"] * 7))
    with pytest.raises(logic.BenchError, match="unreadable"):
        logic.read_table_widths(write_parameters(tmp_path / "garbled.txt", ["200"] * 7 + ["2o0"]))
    with pytest.raises(logic.BenchError, match="does not fit"):
        logic.read_table_widths(write_parameters(tmp_path / "slow.txt", ["200"] * 8, step="7.0"))
