#!/usr/bin/env python3
"""Real-number model at this corner"""

import copy
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hoisense import model, modelparams, polefit, spice  # noqa: E402

# First resonator's test-mode frequency against its AC centre frequency, from the testmode
# bench in the clean-clone CI run of 14844c7. The second resonator is trimmed the same way
# and is given the same error.
TESTMODE_ERROR_PCT = {"ss_cold": -0.320, "tt": -0.048, "ff_hot": -0.065}

# What the tester's code choice leaves: one count of the sum of four windows (fs/4096) and
# half of the largest frequency-bank step (0.495% in the same run)
COUNT_ERROR_PCT = 100 / 1024 + 0.495 / 2

# The peak lies at full scale wherever the input noise sets the floor
AMPLITUDES = (0.5, 0.7, 0.8, 0.9, 1.0)


def production_trim(params, corner):
    """Both resonators as the production trim leaves them, the second off in either direction.

    The first resonator is moved by its test-mode error and the count error on the same side,
    the worst of the two, and the second by the same amount on either side of it.
    """
    if corner not in TESTMODE_ERROR_PCT:
        raise ValueError(f"no test-mode error is recorded for corner {corner}")
    error = TESTMODE_ERROR_PCT[corner]
    side = -1.0 if error < 0 else 1.0
    first = error + side * COUNT_ERROR_PCT
    cases = []
    for second in (first, error - side * COUNT_ERROR_PCT):
        trimmed = copy.deepcopy(params)
        trimmed["resonator1"]["f0_hz"] *= 1 + first / 100
        trimmed["resonator2"]["f0_hz"] *= 1 + second / 100
        cases.append((first, second, trimmed))
    return cases


def main():
    _, _, folder, _ = spice.signoff_files()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"model bench at {corner}", flush=True)

    # Measure the parameters from this corner's block simulations
    try:
        params, _ = modelparams.measure(folder / "model_parameters.json", log=lambda line: print(line, flush=True))
    except (spice.SimulationError, polefit.FitError, modelparams.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    model.validate(params)

    # Build once in each simulator
    commands = {simulator: model.build(folder / simulator, simulator) for simulator in ("verilator", "icarus")}

    # Sweep SNDR at the production trim
    peaks = []
    for first, second, trimmed in production_trim(params, corner):
        print(f"SNDR sweep with resonator 1 at {first:+.3f}% and resonator 2 at {second:+.3f}% of their AC centre frequencies", flush=True)
        _, peak = model.sndr_sweep(trimmed, folder / "sndr", amplitudes=AMPLITUDES, command=commands["verilator"])
        print(f"  peak {peak:.2f} dB", flush=True)
        peaks.append(peak)
    resolution = model.FS / model.RECORD
    print(f"record {model.SETTLE} + {model.RECORD} cycles, Hann window, {model.BAND:.0f} Hz band at fs/4 "
          f"in {int(model.BAND / resolution) + 1} bins of {resolution:.2f} Hz, tones {model.TONE_BINS} bins off fs/4", flush=True)
    print(f"sndr_peak_db = {min(peaks):.2f}")
    _, peak = model.sndr_sweep(params, folder / "sndr_ac", amplitudes=AMPLITUDES, command=commands["verilator"])
    print(f"sndr_peak_ac_codes_db = {peak:.2f}")
    print(f"thermal_snr_db = {params['noise']['thermal_snr_db']:.2f}")

    # Check the centre frequency in both simulators
    for simulator, command in commands.items():
        error, _ = model.centre_frequency(params, folder / "f0", simulator, command=command)
        print(f"f0_error_{simulator}_pct = {error:.5f}")

    # Convert like the imbalance bench, for comparison with the transistors
    for label, dcap in (("plus", 0.45e-12), ("minus", -0.9e-12)):
        _, _, error = model.conversion(params, folder / "convert", dcap, command=commands["verilator"])
        print(f"convert_{label}_error_pct_fs = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
