#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import re
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from hoisense import model, polefit, sndr  # noqa: E402
from hoisense.loop import F0, FS  # noqa: E402

CORNERS = ("ss_cold", "tt", "ff_hot")
COLOURS = {"ss_cold": "tab:blue", "tt": "tab:green", "ff_hot": "tab:red"}
CODE_SOURCES = re.compile(r"alter v(ftrim|qtrim)([12])_(\d) dc=([-+0-9.eE]+)")
TABLE = re.compile(r"wrdata (\S+\.txt)")


def trim_points(folder):
    """(code, f0) of resonator 1 for every AC run of a trim bench at Q code 16."""
    log = (folder / "trim.log").read_text()
    levels = {}
    points = {}
    for line in log.splitlines():
        if found := CODE_SOURCES.search(line):
            levels[(found[1] + found[2], int(found[3]))] = float(found[4]) > 0.5
        elif found := TABLE.search(line):
            code = {name: sum(1 << bit for (key, bit), high in levels.items() if key == name and high)
                    for name in ("ftrim1", "qtrim1", "qtrim2")}
            if code["qtrim1"] != 16 or code["qtrim2"] != 0:
                continue
            data = np.loadtxt(folder / found[1], ndmin=2)
            fit = polefit.fit_resonator(data[:, 0], data[:, 1] + 1j * data[:, 2])
            points[code["ftrim1"]] = fit.f0_hz
    if len(points) < 3:
        raise SystemExit(f"{folder} holds {len(points)} runs at Q code 16")
    return sorted(points.items())


def plot_trim(spec, output):
    """Centre frequency against frequency code, joined between the points as 1/f^2 linear in the code."""
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        points = trim_points(spec / "trim" / corner)
        codes, freqs = np.array(points).T
        line = np.arange(512)
        axes.plot(line, 1e-3 / np.sqrt(np.interp(line, codes, 1 / freqs ** 2)), color=COLOURS[corner], label=corner)
        axes.plot(codes, freqs * 1e-3, "o", color=COLOURS[corner], markersize=4)
    axes.axhline(F0 * 1e-3, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("FTRIM1 code")
    axes.set_ylabel("centre frequency (kHz)")
    axes.set_title("Resonator 1 at QTRIM1 = 16, AC pole fits (extracted cell)")
    axes.legend()
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    print(f"wrote {output}", flush=True)


def plot_spectrum_and_sweep(spec, spectrum_output, sweep_output, corner_for_spectrum="tt"):
    """Output spectrum at the peak amplitude and SNDR against amplitude, from each corner's model parameters."""
    with tempfile.TemporaryDirectory(prefix="datasheet_") as scratch:
        command = model.build(Path(scratch) / "verilator", "verilator")
        sweeps = {}
        for corner in CORNERS:
            params = model.load(spec / "model" / corner / "model_parameters.json")
            print(f"SNDR sweep at {corner}", flush=True)
            sweeps[corner], _ = model.sndr_sweep(params, Path(scratch) / corner, command=command)

        # Spectrum at the amplitude of the peak
        params = model.load(spec / "model" / corner_for_spectrum / "model_parameters.json")
        amplitude = max(sweeps[corner_for_spectrum], key=lambda item: item[1])[0]
        tone = model.TONE_BINS * FS / model.RECORD
        bits, _, _ = model.run(command, params, Path(scratch) / "spectrum", model.SETTLE + model.RECORD, name="spectrum",
                               amplitude=amplitude * model.FULL_SCALE, tone=tone)
    power = sndr.spectrum(bits[model.SETTLE:])
    freq = np.arange(len(power)) * FS / model.RECORD

    figure, (wide, narrow) = plt.subplots(1, 2, figsize=(9, 3.8))
    level = 10 * np.log10(np.maximum(power, 1e-30))
    for axes in (wide, narrow):
        axes.plot(freq * 1e-3, level, linewidth=0.6)
        axes.set_xlabel("frequency (kHz)")
        axes.grid(alpha=0.3)
        axes.axvspan((F0 - model.BAND / 2) * 1e-3, (F0 + model.BAND / 2) * 1e-3, color="tab:orange", alpha=0.3)
    wide.set_ylabel("power per bin (dB, bitstream of +/-1)")
    wide.set_title(f"Model at {corner_for_spectrum}, {amplitude:.2f} FS, 2^{model.RECORD.bit_length() - 1} samples, Hann")
    narrow.set_xlim((F0 - 20e3) * 1e-3, (F0 + 20e3) * 1e-3)
    narrow.set_title("around fs/4 (band shaded)")
    figure.tight_layout()
    figure.savefig(spectrum_output, dpi=100)
    print(f"wrote {spectrum_output}", flush=True)

    figure, axes = plt.subplots(figsize=(6, 4))
    for corner, results in sweeps.items():
        amplitudes, values = np.array(results).T
        axes.plot(20 * np.log10(amplitudes), values, "o--" if corner == "ss_cold" else "o-", color=COLOURS[corner],
                  label=corner, markersize=4)
    axes.axhline(80, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("imbalance amplitude (dB of 1 pF)")
    axes.set_ylabel("SNDR in 1 kHz at fs/4 (dB)")
    axes.set_title("Model, AC-fitted trim codes, noise from .noise (estimate)")
    axes.legend()
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(sweep_output, dpi=100)
    print(f"wrote {sweep_output}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="spec folder of a signoff run of signoff/hoisense.toml")
    parser.add_argument("--output", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()
    plot_trim(arguments.spec, arguments.output / "centre_frequency.png")
    plot_spectrum_and_sweep(arguments.spec, arguments.output / "spectrum.png", arguments.output / "sndr_sweep.png")


if __name__ == "__main__":
    main()
