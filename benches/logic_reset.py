#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_reset.py       Icarus reset test of the control logic
# ----------------------------------------------------------------------------
"""Compiles tests/logic/reset_tb.sv with the logic in Icarus and runs it.

Prints the test's own line, reset_unknown_bits = N, then the CPU seconds of
Icarus as reset_cpu_s. A missing tool, a failed compile or simulation, or a
missing or repeated result line exits non-zero with no figure. Other sources
can stand in for rtl/pll_ctrl.sv on the command line.

With --directed it runs the directed sequence test tests/logic/ctrl_tb.sv
instead, prints its pass and fail lines, and exits non-zero on any failure.
"""
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "tests" / "logic" / "reset_tb.sv"
DIRECTED = ROOT / "tests" / "logic" / "ctrl_tb.sv"
DESIGN = [ROOT / "rtl" / "pll_ctrl.sv"]
LINE = re.compile(r"^reset_unknown_bits = (\d+)$", re.M)
DIRECTED_LINE = re.compile(r"^ctrl_tb (checks|failures) = (\d+)$", re.M)
TIMEOUT_S = 120


class Failure(RuntimeError):
    pass


def unknown_bits(output):
    """The count from the test's output, which must hold the line exactly once."""
    found = LINE.findall(output)
    if len(found) != 1:
        raise Failure(f"expected one reset_unknown_bits line, found {len(found)}")
    return int(found[0])


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, what):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise Failure(f"{what} timed out after {TIMEOUT_S} s")
    if result.returncode != 0:
        raise Failure(f"{what} failed (exit {result.returncode}):\n{result.stdout}{result.stderr}")
    return result.stdout


def icarus(testbench, sources):
    """Compile and run one testbench; returns its output and the CPU seconds."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise Failure(f"missing tool: {tool}")
    for source in [testbench, *sources]:
        if not Path(source).is_file():
            raise Failure(f"missing source: {source}")

    start_s = child_cpu_s()
    with tempfile.TemporaryDirectory() as folder:
        image = Path(folder) / "test.vvp"
        run(["iverilog", "-g2012", "-o", str(image), str(testbench), *map(str, sources)], "iverilog")
        output = run(["vvp", "-n", str(image)], "vvp")
    return output, child_cpu_s() - start_s


def reset_test(sources=DESIGN):
    """The reset test's count of unknown output bits, and its CPU seconds."""
    output, cpu_s = icarus(TESTBENCH, sources)
    return unknown_bits(output), cpu_s


def directed_failures(output):
    """Failures of the directed test, which must report its checks and failures."""
    pairs = DIRECTED_LINE.findall(output)
    found = dict(pairs)
    if len(pairs) != 2 or len(found) != 2 or int(found["checks"]) == 0:
        raise Failure("directed test did not report its checks and failures")
    listed = len(re.findall(r"^FAIL ", output, re.M))
    if listed != int(found["failures"]):
        raise Failure(f"directed test lists {listed} failures but reports {found['failures']}")
    return listed


def main(arguments):
    try:
        if arguments[:1] == ["--directed"]:
            output, cpu_s = icarus(DIRECTED, [Path(name) for name in arguments[1:]] or DESIGN)
            print(output, end="")
            failures = directed_failures(output)
            print(f"directed_cpu_s = {cpu_s:.2f}")
            return 1 if failures else 0
        count, cpu_s = reset_test([Path(name) for name in arguments] or DESIGN)
    except Failure as failure:
        print(f"logic_reset: {failure}", file=sys.stderr)
        return 1
    print(f"reset_unknown_bits = {count}")
    print(f"reset_cpu_s = {cpu_s:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
