#!/usr/bin/env python3
"""Counter reset test in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "benches/counter_reset_tb.sv", ROOT / "rtl/toggle_counter.sv"]

CASES = re.compile(r"^counter reset test: (\d+) cases$", re.M)
RESULT = re.compile(
    r"^result: (\d+) cases, (\d+) checks, (\d+) unknown output bits, (\d+) reset value errors$",
    re.M)
# vvp exits with 0 after $error, so its messages are looked for too
SIMULATOR_ERROR = re.compile(r"^(ERROR|FATAL|Error|Fatal)\b", re.M)


class ResetTestError(RuntimeError):
    pass


def read_result(log):
    """Unknown output bits from the testbench's log; anything incomplete raises."""
    if SIMULATOR_ERROR.search(log):
        raise ResetTestError("the simulator reported an error")
    announced = CASES.findall(log)
    results = RESULT.findall(log)
    if len(announced) != 1 or len(results) != 1:
        raise ResetTestError("the log has no single case count and result line")
    cases, checks, unknown, value_errors = (int(field) for field in results[0])
    if cases != int(announced[0]) or checks == 0:
        raise ResetTestError(f"{cases} of {announced[0]} cases finished with {checks} checks")
    return unknown, value_errors


def run(command, work):
    print("  " + " ".join(str(part) for part in command), flush=True)
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/counter_reset")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    image = work / "counter_reset.vvp"
    image.unlink(missing_ok=True)

    # Compile
    print("compiling the reset test", flush=True)
    status, log = run(["iverilog", "-g2012", "-Wall", "-s", "counter_reset_tb",
                       "-o", image, *SOURCES], work)
    (work / "compile.log").write_text(log)
    if log.strip():
        print(log.rstrip())
    if status != 0 or not image.exists():
        print(f"error: iverilog exited with {status}", file=sys.stderr)
        return 1

    # Simulate
    print("simulating", flush=True)
    status, log = run(["vvp", "-n", image], work)
    (work / "simulation.log").write_text(log)
    print(log.rstrip())
    if status != 0:
        print(f"error: vvp exited with {status}", file=sys.stderr)
        return 1
    try:
        unknown, value_errors = read_result(log)
    except ResetTestError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # A wrong reset value is a failed test, though not an unknown output
    if value_errors:
        print(f"error: outputs away from their reset value at {value_errors} checks",
              file=sys.stderr)
        return 1

    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
