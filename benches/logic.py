#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py             Self-checking logic bench around the loop model
# ----------------------------------------------------------------------------
"""Command bench "logic" of signoff/pll.toml.

Builds the loop model around the Verilated rtl/pll_ctrl.sv, runs every case
in tests/cases/logic through it, and runs the Icarus reset test. Prints
failures (failed checks of every case), cases and reset_unknown_bits, with
one line for each case. A case whose model run crashes or prints no result
counts every one of its checks as failed. The reset test is run last, and a
reset test that cannot run fails the bench.
"""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
MODEL = ROOT / "build" / "model" / "pll_model"
RESET_TEST = ROOT / "benches" / "logic_reset.py"
CASE_TIMEOUT_S = 120

CHECK = re.compile(r"^check (\S+) (\S+) ([^:]+): (pass|FAIL) \((.*)\)$", re.M)
FAILURES = re.compile(r"^failures = (\d+)$", re.M)
CPU = re.compile(r"^cpu_s = ([-+0-9.eE]+)$", re.M)
EXPECT = re.compile(r"^\s*expect\s", re.M)
UNKNOWN = re.compile(r"^reset_unknown_bits = (\d+)$", re.M)

# Comparisons in words, so that no line but a figure holds "="
WORDS = {"=": "equal to", "!=": "other than", "<=": "at most", ">=": "at least", "in": "within"}


class Failure(RuntimeError):
    pass


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def expected_checks(case_text):
    """Number of expect lines in a case file."""
    return len(EXPECT.findall(case_text))


def case_outcome(output, returncode, checks):
    """Failed checks of one case and the failing check lines.

    The model exits 0 with every check passed and 1 with a failed check. Any
    other exit, a missing or repeated failures line, a count that disagrees
    with the listed checks, or fewer checks than the case holds counts every
    check of the case as failed.
    """
    counts = FAILURES.findall(output)
    listed = CHECK.findall(output)
    failed = [f"{name} read {value}, expected {WORDS.get(op, op)} {bound}"
              for name, op, bound, verdict, value in listed if verdict == "FAIL"]
    trusted = (returncode in (0, 1) and len(counts) == 1 and int(counts[0]) == len(failed)
               and len(listed) == checks and (returncode == 1) == bool(failed))
    if not trusted:
        reason = f"model exited {returncode}" if returncode not in (0, 1) else "model output is incomplete"
        return max(checks, 1), [reason]
    return len(failed), failed


def reset_unknown_bits(output):
    """The reset test's count, which must be printed exactly once."""
    found = UNKNOWN.findall(output)
    if len(found) != 1:
        raise Failure(f"reset test printed {len(found)} reset_unknown_bits lines, one expected")
    return int(found[0])


def build_model():
    result = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not MODEL.is_file():
        raise Failure(f"make model failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")


def run_case(path, folder):
    text = path.read_text()
    checks = expected_checks(text)
    try:
        result = subprocess.run([str(MODEL), str(path), "case"], cwd=ROOT, capture_output=True, text=True,
                                timeout=CASE_TIMEOUT_S)
        output, returncode = result.stdout + result.stderr, result.returncode
    except subprocess.TimeoutExpired:
        output, returncode = f"timed out after {CASE_TIMEOUT_S} s", -1
    (folder / f"{path.stem}.out").write_text(output)
    failures, lines = case_outcome(output, returncode, checks)
    cpu = CPU.findall(output)
    return failures, checks, lines, float(cpu[-1]) if cpu else 0.0


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    start_s = child_cpu_s()
    try:
        build_model()
        paths = sorted(CASES.glob("*.case"))
        if not paths:
            raise Failure(f"no cases in {CASES.relative_to(ROOT)}")

        # Cases around the model
        total = 0
        for path in paths:
            failures, checks, lines, cpu_s = run_case(path, folder)
            total += failures
            verdict = "pass" if failures == 0 else f"FAIL {failures} of {checks}"
            print(f"case {path.stem:<16} {verdict:<12} {cpu_s:.2f} s")
            for line in lines:
                print(f"    {line}")
        print(f"failures = {total}")
        print(f"cases = {len(paths)}")
        sys.stdout.flush()

        # Icarus reset test
        if not RESET_TEST.is_file():
            raise Failure(f"reset test {RESET_TEST.relative_to(ROOT)} is missing")
        result = subprocess.run([sys.executable, str(RESET_TEST)], cwd=ROOT, capture_output=True, text=True,
                                timeout=CASE_TIMEOUT_S)
        (folder / "reset_test.out").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise Failure(f"reset test exited {result.returncode}: {result.stderr.strip()[-500:]}")
        print(f"reset_unknown_bits = {reset_unknown_bits(result.stdout)}")
    except (Failure, OSError, subprocess.TimeoutExpired) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"cpu_s = {child_cpu_s() - start_s:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
