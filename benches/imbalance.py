#!/usr/bin/env python3
"""Bridge imbalance conversion"""

import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hoisense import design, imbalance, spice, trim  # noqa: E402
from hoisense.loop import Pulses  # noqa: E402

CYCLES = 256
RESET_RELEASE = 100e-9


def convert(setting, vdd, name="convert"):
    """Whole circuit for CYCLES clocks; returns bits, CAR and the peak swing of each resonator per side."""
    stop = spice.FIRST_EDGE + CYCLES * spice.PERIOD + 50e-9
    body = spice.dut(setting, vdd, reset_release=RESET_RELEASE) + [spice.TRANSIENT_OPTIONS]
    control = [
        "save v(dout) v(car) v(xdut.outp1) v(xdut.outn1) v(xdut.outp2) v(xdut.outn2)",
        f"tran 2n {stop} 0 10n",
        "let first = (v(xdut.outp1) - v(xdut.outn1)) / 2",
        "let second = (v(xdut.outp2) - v(xdut.outn2)) / 2",
        f"wrdata {name}.txt v(dout) v(car) first second",
    ]
    started = time.time()
    spice.run(spice.deck(f"bridge conversion {setting}", body, control), name)
    print(f"transient of {CYCLES} cycles took {time.time() - started:.0f} s", flush=True)
    _, _, folder, _ = spice.signoff_files()
    times, (dout, car, first, second) = spice.read_columns(folder / f"{name}.txt", 4)

    # Sample DOUT mid-period and CAR at each rising edge
    edges = spice.FIRST_EDGE + spice.PERIOD * np.arange(CYCLES)
    bits = np.where(np.interp(edges + spice.PERIOD / 2, times, dout) > vdd / 2, 1.0, -1.0)
    carrier = np.where(np.interp(edges, times, car) > vdd / 2, 1.0, -1.0)
    return bits, carrier, np.max(np.abs(first)), np.max(np.abs(second))


def main():
    _, _, _, vdd = spice.signoff_files()
    try:
        dcap = float(os.environ["SIGNOFF_DCAP"])
    except KeyError:
        raise SystemExit("SIGNOFF_DCAP is not set: the imbalance rows give dcap") from None
    print(f"imbalance bench at {os.environ.get('SIGNOFF_CORNER', '?')}, dcap {dcap * 1e12:+.3f} pF", flush=True)

    # Trim both resonators by AC pole fit at this corner
    started = time.time()
    trimmer = trim.Trimmer(vdd)
    try:
        setting = trim.trim_both(trimmer, log=lambda line: print(line, flush=True))
    finally:
        trimmer.close()
    print(f"trim took {trimmer.runs} AC runs, {time.time() - started:.0f} s", flush=True)

    # Convert and correlate
    bits, carrier, swing1, swing2 = convert(spice.Setting(setting.ftrim1, setting.qtrim1, setting.ftrim2, setting.qtrim2, dcap=dcap), vdd)
    weights = design.dac_weights()
    value, residue = imbalance.estimate(bits, carrier, weights, Pulses(), design.VREF, design.RIN, design.BRIDGE)
    error = (value - dcap) / imbalance.FULL_SCALE * 100
    print(f"recovered_pf = {value * 1e12:.5f}")
    print(f"quadrature_pf = {residue * 1e12:.5f}")
    print(f"signed_error_pct_fs = {error:.4f}")
    print(f"error_pct_fs = {abs(error):.4f}")
    print(f"swing1_v = {swing1:.4f}")
    print(f"swing2_v = {swing2:.4f}")
    trim.print_codes(setting)


if __name__ == "__main__":
    main()
