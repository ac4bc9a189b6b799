#!/usr/bin/env python3
"""Trim and OTA gain of one mismatch sample"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hoisense import otagain, spice, trim, trimsearch  # noqa: E402

MIN_GAIN_DB = 34
MAX_ERROR_PCT = 1


def main():
    _, _, _, vdd = spice.signoff_files()
    print(f"mismatch sample {os.environ.get('SIGNOFF_SEED', '?')} at {os.environ.get('SIGNOFF_CORNER', '?')}", flush=True)

    # Trim the first resonator's frequency code at the middle Q code
    trimmer = trim.Trimmer(vdd)
    try:
        start = spice.Setting(qtrim1=16)
        try:
            code, f0, runs = trimsearch.choose_frequency_code(lambda value: trimmer.f0(trim.codes(start, 1, ftrim=value), 1), trim.TARGET)
            error = (f0 / trim.TARGET - 1) * 100
            print(f"frequency code {code}: {f0:.0f} Hz after {runs} AC runs", flush=True)
        except trimsearch.TrimRangeError as reason:
            code = start.ftrim1
            print(f"no frequency code reaches fs/4: {reason}", flush=True)
            error = float("inf")
        except ValueError as reason:
            # A bank whose f0 does not fall with the code cannot be trimmed, so the sample fails
            code = start.ftrim1
            print(f"frequency search refused the bank: {reason}", flush=True)
            error = float("inf")

        # Read the OTA's gain in the same netlist and draw, at the chosen code
        gain = otagain.measure(trimmer, trim.codes(start, 1, ftrim=code))
        print(f"OTA gain at code {code}: {gain:.2f} dB", flush=True)
    finally:
        trimmer.close()

    passed = abs(error) <= MAX_ERROR_PCT and gain >= MIN_GAIN_DB
    if abs(error) < float("inf"):
        print(f"f0_error_pct = {error:.4f}")
    print(f"ota_gain_500k_db = {gain:.3f}")
    print(f"pass = {int(passed)}")


if __name__ == "__main__":
    main()
