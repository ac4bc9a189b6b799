#!/usr/bin/env python3
"""Resonator trim by AC pole fit"""

import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hoisense import spice, trim, trimsearch  # noqa: E402

# Binary carries give the largest steps of a binary bank
CARRIES = [(2**bit - 1, 2**bit) for bit in range(9)] + [(510, 511)]


def main():
    _, _, _, vdd = spice.signoff_files()
    print(f"trim bench at {os.environ.get('SIGNOFF_CORNER', '?')}", flush=True)
    started = time.time()
    trimmer = trim.Trimmer(vdd)
    try:
        setting = trim.trim_both(trimmer, log=lambda line: print(line, flush=True))
        first = trimmer.fit(trim.view(setting, 1), 1)
        second = trimmer.fit(setting, 2)
        reading = trim.view(setting, 1)

        # Q at both ends of the Q bank
        q_low = trimmer.q(trim.codes(reading, 1, qtrim=0), 1)
        q_high = trimmer.q(trim.codes(reading, 1, qtrim=31), 1)

        # Spread before trim, at the middle code
        untrimmed = trimmer.f0(trim.codes(reading, 1, ftrim=256), 1)

        # Steps at the carries and around the chosen code
        pairs = CARRIES + [(setting.ftrim1 - 1, setting.ftrim1), (setting.ftrim1, setting.ftrim1 + 1)]
        steps = []
        for low, high in pairs:
            if 0 <= low and high < 512:
                freqs = [trimmer.f0(trim.codes(reading, 1, ftrim=code), 1) for code in (low, high)]
                steps.append(trimsearch.step_max_pct(freqs))
                print(f"codes {low} to {high}: {freqs[0]:.0f} to {freqs[1]:.0f} Hz, step {steps[-1]:.3f}%", flush=True)
    finally:
        trimmer.close()
    print(f"{trimmer.runs} AC runs in {time.time() - started:.0f} s", flush=True)

    print(f"f0_error_pct = {(first.f0_hz / trim.TARGET - 1) * 100:.4f}")
    print(f"step_max_pct = {max(steps):.4f}")
    print(f"f0_untrimmed_pct = {(untrimmed / trim.TARGET - 1) * 100:.3f}")
    print(f"f1_hz = {first.f0_hz:.1f}")
    print(f"f2_minus_f1_pct = {(second.f0_hz / first.f0_hz - 1) * 100:.4f}")
    print(f"q1_trimmed = {first.q:.1f}")
    print(f"q2_trimmed = {second.q:.1f}")
    print(f"q1_code0 = {q_low:.1f}")
    print(f"q1_code31 = {q_high:.1f}")
    trim.print_codes(setting)


if __name__ == "__main__":
    main()
