#!/usr/bin/env python3
"""Logic bench: the RTL closed around the real-number models, and the reset test"""

import glob
import os
import re
import resource
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMETERS = os.path.join(ROOT, "tests", "cases", "model_typ.txt")
MODELS = ["ebering_dco_model.sv", "ebering_tdc_model.sv", "ebering_counter_model.sv"]

CASES = ["latency", "tracking_step", "rails", "carry_ramp", "short_span", "no_edges", "cold_start",
         "pull_in", "fcw_change", "start_error", "gain_range", "reset_norm", "unequal_intervals",
         "lock_time", "ramp"]

# The reset table is given at FCW 10, where a DCO cycle is 2000 ps
TABLE_PERIOD_PS = 2000.0

CASE_LINE = re.compile(r"^case (\w+)$")
FIGURE_LINE = re.compile(r"^  figure (\w+) (\S+)$")
MISS_LINE = re.compile(r"^  miss: (.+)$")
RESULT_LINE = re.compile(r"^result (\w+) checks (\d+) failures (\d+) cycles (\d+) limit (\d+)$")
SIMULATOR_LINES = [re.compile(pattern) for pattern in (
    r"^- \S+:\d+: Verilog \$finish$",
    r"^- S i m u l a t i o n   R e p o r t: Verilator .*$",
    r"^- Verilator: .*$",
)]

RESET_LINE = re.compile(r"^reset_unknowns (\d+)$")
RESET_NOTES = [re.compile(pattern) for pattern in (
    r"^unknown output bits \(.*\): [01]+$",
    r"^unknown reg_rdata bits at address \d+: [01]+$",
    r"^\S+:\d+: \$finish called at \d+ \(1ps\)$",
)]


class BenchError(Exception):
    pass


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read_table_widths(path):
    """RESET_WIDTHS for the DUT from the parameter file: E's intervals at FCW 10 in Q5.3 fine steps."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0] in ("intervals_ps", "fine_step_ps"):
                if fields[0] in values:
                    raise BenchError(f"{path}: {fields[0]} given twice")
                try:
                    values[fields[0]] = [float(field) for field in fields[1:]]
                except ValueError:
                    raise BenchError(f"{path}: unreadable line: {line.strip()}") from None
    intervals = values.get("intervals_ps")
    step = values.get("fine_step_ps")
    if not intervals or len(intervals) != 8 or not step or len(step) != 1:
        raise BenchError(f"{path}: needs intervals_ps with eight widths and fine_step_ps with one")
    if step[0] <= 0 or min(intervals) <= 0:
        raise BenchError(f"{path}: widths and step must be positive")
    total = sum(intervals)
    widths = [round(8 * TABLE_PERIOD_PS * width / total / step[0]) for width in intervals]
    if max(widths) > 255:
        raise BenchError(f"{path}: an interval of {max(widths) / 8:.1f} steps does not fit Q5.3")
    return "64'h" + "".join(f"{width:02x}" for width in reversed(widths))


def parse_case(name, text, status):
    """Checks, failures, cycles, limit, figures and misses of one case; a broken run raises."""
    lines = text.splitlines()
    if not lines or CASE_LINE.match(lines[0]) is None or CASE_LINE.match(lines[0])[1] != name:
        raise BenchError(f"{name}: the run did not start the case")
    figures = {}
    misses = []
    result = None
    for line in lines[1:]:
        if (match := FIGURE_LINE.match(line)):
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise BenchError(f"{name}: figure {match[1]} is not a number: {match[2]}") from None
        elif (match := MISS_LINE.match(line)):
            misses.append(match[1])
        elif (match := RESULT_LINE.match(line)):
            if result is not None or match[1] != name:
                raise BenchError(f"{name}: unexpected result line: {line}")
            result = [int(match[index]) for index in range(2, 6)]
        elif not any(pattern.match(line) for pattern in SIMULATOR_LINES):
            raise BenchError(f"{name}: unparsed line: {line[:100]}")
    if status != 0:
        raise BenchError(f"{name}: the simulation exited with status {status}")
    if result is None:
        raise BenchError(f"{name}: no result line")
    checks, failures, cycles, limit = result
    if failures != len(misses):
        raise BenchError(f"{name}: {failures} failures reported against {len(misses)} misses")
    return {"checks": checks, "failures": failures, "cycles": cycles, "limit": limit,
            "figures": figures, "misses": misses}


def parse_reset(text, status):
    """Unknown output bits counted by the reset test; anything unread raises."""
    counts = []
    for line in text.splitlines():
        if (match := RESET_LINE.match(line)):
            counts.append(int(match[1]))
        elif not any(pattern.match(line) for pattern in RESET_NOTES):
            raise BenchError(f"reset test: unparsed line: {line[:100]}")
    if status != 0:
        raise BenchError(f"reset test: exited with status {status}")
    if len(counts) != 1:
        raise BenchError(f"reset test: {len(counts)} reset_unknowns lines, expected one")
    return counts[0]


def run(command, cwd, log):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    return result


def compile_bench(work, widths):
    rtl = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not rtl:
        raise BenchError("no RTL in rtl/")
    command = (["verilator", "--binary", "--timing", "-j", "1", "--unroll-count", "4", "-Wno-fatal",
                "--top-module", "logic_tb", f"-GRESET_WIDTHS={widths}", "-I" + os.path.join(ROOT, "model"),
                "--Mdir", os.path.join(work, "obj_dir"), "-o", "logic_tb"]
               + rtl + [os.path.join(ROOT, "model", name) for name in MODELS]
               + [os.path.join(ROOT, "benches", "logic_tb.sv")])
    result = run(command, work, os.path.join(work, "compile.log"))
    binary = os.path.join(work, "obj_dir", "logic_tb")
    if result.returncode != 0 or not os.path.isfile(binary):
        print("\n".join((result.stdout + result.stderr).splitlines()[-20:]))
        raise BenchError("the testbench does not compile with Verilator")
    return binary


def run_case(binary, work, name):
    result = run([binary, f"+case={name}", f"+model_parameters={PARAMETERS}"], work,
                 os.path.join(work, f"case_{name}.log"))
    return parse_case(name, result.stdout + result.stderr, result.returncode)


def reset_test(work):
    rtl = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    vvp = os.path.join(work, "reset.vvp")
    result = run(["iverilog", "-g2012", "-o", vvp, "-s", "logic_reset_tb"] + rtl
                 + [os.path.join(ROOT, "benches", "logic_reset_tb.sv")], work, os.path.join(work, "reset_compile.log"))
    if result.returncode != 0:
        print("\n".join((result.stdout + result.stderr).splitlines()[-20:]))
        raise BenchError("the reset test does not compile with Icarus")
    result = run(["vvp", "-n", vvp], work, os.path.join(work, "reset.log"))
    return parse_reset(result.stdout + result.stderr, result.returncode)


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(work, exist_ok=True)
    started = child_cpu()

    print(f"compiling the RTL, the models and the testbench with Verilator in {work}", flush=True)
    binary = compile_bench(work, read_table_widths(PARAMETERS))
    print(f"  {child_cpu() - started:.1f} s of CPU", flush=True)

    failures = 0
    passed = 0
    missed = []
    for name in CASES:
        before = child_cpu()
        try:
            outcome = run_case(binary, work, name)
        except BenchError as error:
            print(f"case {name}: broken ({error})", flush=True)
            failures += 1
            missed.append(name)
            continue
        verdict = "passed" if outcome["failures"] == 0 else f"{outcome['failures']} failed checks"
        print(f"case {name}: {verdict} of {outcome['checks']}, {outcome['cycles']} cycles of a limit of "
              f"{outcome['limit']}, {child_cpu() - before:.2f} s of CPU", flush=True)
        for figure, value in outcome["figures"].items():
            print(f"  {figure}: {value:g}")
        for miss in outcome["misses"]:
            print(f"  miss: {miss}")
        failures += outcome["failures"]
        if outcome["failures"] == 0:
            passed += 1
        else:
            missed.append(name)

    print("Icarus reset test", flush=True)
    unknowns = reset_test(work)
    print(f"  {unknowns} unknown output bits", flush=True)

    print(f"{passed} of {len(CASES)} cases passed" + (f", missed: {', '.join(missed)}" if missed else ""))
    print(f"logic bench: {child_cpu() - started:.1f} s of CPU", flush=True)
    measure.print_figure("failures", failures)
    measure.print_figure("cases_passed", passed)
    measure.print_figure("reset_unknowns", unknowns)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
