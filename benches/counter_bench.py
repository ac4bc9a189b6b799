#!/usr/bin/env python3
"""Toggle counter's self-checking bench"""

import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from hoisense import model  # noqa: E402
from hoisense.loop import F0  # noqa: E402

# An untrimmed first resonator, so that the count moves between windows
OFFSET = 0.97
SEED = 7


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--counter", default=str(ROOT / "rtl" / "toggle_counter.sv"), help="counter source to check")
    parser.add_argument("--folder", help="run folder (default: SIGNOFF_DIR, else a new temporary folder)")
    arguments = parser.parse_args()
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="counter_bench_"))
    folder.mkdir(parents=True, exist_ok=True)
    print(f"counter bench in {folder} on {arguments.counter}", flush=True)

    # Design parameters with the first resonator off its trim
    params = model.design_parameters()
    params["resonator1"]["f0_hz"] = OFFSET * F0

    # Build in Verilator and run
    sources = [ROOT / "benches" / "counter_bench.sv", ROOT / "model" / "hoisense_model.sv", Path(arguments.counter)]
    try:
        command = model.build(folder, "verilator", sources=sources, top="counter_bench")
        log = model.execute([*command, *model.plusargs(params, seed=SEED, kick=model.limit_kick(params))], folder, "counter_bench")
    except model.ModelError as error:
        print(error, file=sys.stderr)
        return 1
    # Hand the bench's own figures on under the bench's names
    summary = re.compile(r"^(windows|checks|failures) = (\d+)$")
    figures = {}
    for line in log.splitlines():
        found = summary.match(line)
        if found:
            figures[found[1]] = found[2]
        elif line.strip():
            print(line)
    if set(figures) != {"windows", "checks", "failures"}:
        print("the bench ended without its summary", file=sys.stderr)
        return 1
    print(f"counter_windows = {figures['windows']}")
    print(f"counter_checks = {figures['checks']}")
    print(f"failures = {figures['failures']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
