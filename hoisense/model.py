"""Real-number model runs"""

import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
from scipy import optimize

from hoisense import design, imbalance, sndr
from hoisense.modelparams import design_parameters
from hoisense.loop import F0, FS, T, Pulses
from hoisense.spice import ROOT

SOURCES = [ROOT / "model" / "hoisense_run.sv", ROOT / "model" / "hoisense_model.sv"]
TOP = "hoisense_run"
FULL_SCALE = 1e-12
BAND = 1e3

# RK4 at T/128 moves a 500 kHz ring by (w h)^4 / 120 = 2e-10 in frequency and damps it by
# (w h)^5 / 144 = 2e-12 a radian, against 1/(2 Q) = 1.2e-3 at Q = 400. A step is 0.2 of the
# input network's tau, where RK4 is off by 2e-6 a step.
MAX_STEP = T / 128

# Test mode: the first resonator's Q bank near its top, the second at code 0
TEST_Q1 = -100.0
TEST_Q2 = 26.0
TEST_LIMIT = 0.1

# SNDR sweep: 2^16 decisions after the loop has settled, Hann window, bins of 30.5 Hz. The band
# holds 33 bins, and the two sidebands of the imbalance sine 7 bins either side of fs/4 take 6.
RECORD = 1 << 18
SETTLE = 4096
TONE_BINS = 28
AMPLITUDES = (0.01, 0.1, 0.3, 0.5, 0.7, 0.8, 0.9, 1.0)

# Centre-frequency check: the test-mode oscillation, settled at its limit, then fitted
F0_SETTLE = 200
F0_CYCLES = 1000

SCHEMA = {
    "corner": str,
    "source": str,
    "trim": {"ftrim1": int, "qtrim1": int, "ftrim2": int, "qtrim2": int},
    "resonator1": {"f0_hz": float, "q": float, "zero_hz": float, "gain_ohm": float},
    "resonator2": {"f0_hz": float, "q": float, "zero_hz": float, "gain_ohm": float},
    "r12_ohm": float,
    "dac_a": {"nrz1": float, "rz1": float, "nrz2": float, "rz2": float},
    "pulses_s": {"delay": float, "rz_start": float, "rz_stop": float},
    "input": {"vref_v": float, "tau_s": float, "full_scale_f": float},
    "noise": {"input_a_per_rthz": float, "thermal_snr_db": float},
}
SOURCES_ALLOWED = ("schematic", "extracted", "design")
TRIM_BITS = {"ftrim1": 9, "qtrim1": 5, "ftrim2": 9, "qtrim2": 5}


class ParameterError(ValueError):
    pass


class ModelError(RuntimeError):
    pass


def _check_fields(value, schema, where):
    if not isinstance(value, dict):
        raise ParameterError(f"{where} must be an object")
    missing = sorted(set(schema) - set(value))
    extra = sorted(set(value) - set(schema))
    if missing:
        raise ParameterError(f"{where} lacks {', '.join(missing)}")
    if extra:
        raise ParameterError(f"{where} has unknown fields {', '.join(extra)}")
    for key, kind in schema.items():
        name = f"{where}.{key}" if where else key
        item = value[key]
        if isinstance(kind, dict):
            _check_fields(item, kind, name)
        elif kind is str:
            if not isinstance(item, str) or not item:
                raise ParameterError(f"{name} must be a non-empty string")
        elif kind is int:
            if isinstance(item, bool) or not isinstance(item, int):
                raise ParameterError(f"{name} must be an integer")
        else:
            if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
                raise ParameterError(f"{name} must be a finite number")


def validate(params):
    """Check a parameter set against the shared layout and its physical ranges; returns it."""
    _check_fields(params, SCHEMA, "")

    def require(condition, text):
        if not condition:
            raise ParameterError(text)

    require(params["source"] in SOURCES_ALLOWED, f"source must be one of {', '.join(SOURCES_ALLOWED)}")
    for key, bits in TRIM_BITS.items():
        require(0 <= params["trim"][key] < (1 << bits), f"trim.{key} is outside {bits} bits")
    for name in ("resonator1", "resonator2"):
        resonator = params[name]
        require(0.5 * F0 < resonator["f0_hz"] < 2 * F0, f"{name}.f0_hz is not near fs/4")
        require(resonator["q"] > 0, f"{name}.q must be positive (a damped resonator)")
        require(resonator["zero_hz"] > 0, f"{name}.zero_hz must be positive")
        require(resonator["gain_ohm"] > 0, f"{name}.gain_ohm must be positive")
    require(params["r12_ohm"] > 0, "r12_ohm must be positive")
    for key, sign in design.SIGNS.items():
        require(params["dac_a"][key] * sign > 0, f"dac_a.{key} must have the sign {sign:+d}")
        require(abs(params["dac_a"][key]) < 1e-3, f"dac_a.{key} is not in amperes")
    pulses = params["pulses_s"]
    require(0 <= pulses["delay"] < T / 4, "pulses_s.delay must lie in the first quarter period")
    require(0 <= pulses["rz_start"] < T, "pulses_s.rz_start must lie within the period")
    require(pulses["rz_start"] < pulses["rz_stop"] <= pulses["rz_start"] + T, "pulses_s.rz_stop must follow rz_start within a period")
    require(params["input"]["vref_v"] > 0, "input.vref_v must be positive")
    require(0 < params["input"]["tau_s"] < T / 4, "input.tau_s must be positive and well under a period")
    require(params["input"]["full_scale_f"] == FULL_SCALE, "input.full_scale_f must be 1e-12")
    require(params["noise"]["input_a_per_rthz"] >= 0, "noise.input_a_per_rthz must not be negative")
    return params


def load(path):
    """Read and check one corner's parameter file."""
    path = Path(path)
    try:
        params = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from None
    return validate(params)


def save(params, path):
    Path(path).write_text(json.dumps(validate(params), indent=2) + "\n")


def weights(params):
    return [params["dac_a"][key] for key in design.SIGNS]


def number(value):
    return format(float(value), ".17g")


def plusargs(params, noise=True, seed=1, kick=0.0, test_q1=TEST_Q1, test_q2=TEST_Q2, test_limit=TEST_LIMIT):
    first, second = params["resonator1"], params["resonator2"]
    values = {
        "res1_f0": first["f0_hz"], "res1_q": first["q"], "res1_zero": first["zero_hz"], "res1_gain": first["gain_ohm"],
        "res2_f0": second["f0_hz"], "res2_q": second["q"], "res2_zero": second["zero_hz"], "res2_gain": second["gain_ohm"],
        "r12": params["r12_ohm"],
        **params["dac_a"],
        **params["pulses_s"],
        "vref": params["input"]["vref_v"], "tau": params["input"]["tau_s"],
        "noise": params["noise"]["input_a_per_rthz"] if noise else 0.0,
        "test_q1": test_q1, "test_q2": test_q2, "test_limit": test_limit,
        "max_step": MAX_STEP, "kick": kick, "seed": seed,
    }
    return [f"+{key}={number(value)}" for key, value in values.items()]


def execute(command, folder, what):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{what}.log").write_text(log)
    if done.returncode != 0 or re.search(r"%Fatal|%Error|FATAL|ERROR", log):
        raise ModelError(f"{what} failed in {folder}:\n{log[-3000:]}")
    return log


def build(folder, simulator, sources=SOURCES, top=TOP):
    """Compile the model with its top into folder; returns the command that runs it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(Path(source).resolve()) for source in sources]
    if simulator == "icarus":
        if shutil.which("iverilog") is None:
            raise ModelError("iverilog is not on PATH")
        execute(["iverilog", "-g2012", "-Wall", "-o", f"{top}.vvp", "-s", top, *sources], folder, "icarus_build")
        return ["vvp", "-n", str(folder / f"{top}.vvp")]
    if simulator == "verilator":
        if shutil.which("verilator") is None:
            raise ModelError("verilator is not on PATH")
        execute(["verilator", "--binary", "--timing", "-Wall", "-O3", "-CFLAGS", "-O2", "-j", "2",
              "--top-module", top, "-Mdir", "verilator", "-o", top, *sources], folder, "verilator_build")
        return [str(folder / "verilator" / top)]
    raise ValueError(f"unknown simulator {simulator}")


def limit_kick(params, swing=TEST_LIMIT):
    """Charge per side that starts resonator 1 ringing at about the given swing."""
    first = params["resonator1"]
    w0 = 2 * np.pi * first["f0_hz"]
    return swing / (first["gain_ohm"] * math.hypot(1, first["f0_hz"] / first["zero_hz"]) * w0)


def read_bits(path, cycles):
    try:
        table = np.loadtxt(path, dtype=int, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None
    if table.shape != (cycles, 2) or not np.all(np.isin(table, (0, 1))):
        raise ModelError(f"{path} holds {table.shape[0]} rows of 0 and 1, expected {cycles} rows of two")
    return 2.0 * table[:, 0] - 1, 2.0 * table[:, 1] - 1


def run(command, params, folder, cycles, name="run", test=False, dcap=0.0, amplitude=0.0, tone=0.0,
        trace=False, **settings):
    """One model run; returns bits and CAR as +1/-1, and the trace (time, OUT1, OUT2) if asked."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    arguments = [f"+cycles={cycles}", f"+bits={name}_bits.txt", f"+test={int(test)}",
                 f"+dcap={number(dcap)}", f"+amplitude={number(amplitude)}", f"+tone={number(tone)}"]
    if trace:
        arguments.append(f"+trace={name}_trace.txt")
    execute([*command, *arguments, *plusargs(params, **settings)], folder, name)
    bits, carrier = read_bits(folder / f"{name}_bits.txt", cycles)
    if not trace:
        return bits, carrier, None
    table = np.loadtxt(folder / f"{name}_trace.txt", ndmin=2)
    if table.shape[1] != 3 or not np.all(np.isfinite(table)):
        raise ModelError(f"{folder / name}_trace.txt is garbled")
    return bits, carrier, table


def sndr_sweep(params, folder, amplitudes=AMPLITUDES, command=None, noise=True, log=print):
    """SNDR in the 1 kHz band at fs/4 for each amplitude (fraction of full scale) and the peak."""
    folder = Path(folder)
    if command is None:
        command = build(folder, "verilator")
    tone = TONE_BINS * FS / RECORD
    results = []
    for amplitude in amplitudes:
        name = f"sndr_{amplitude:.3f}"
        bits, _, _ = run(command, params, folder, SETTLE + RECORD, name=name,
                         amplitude=amplitude * FULL_SCALE, tone=tone, noise=noise)
        value = sndr.sndr(bits[SETTLE:], FS, F0, BAND, [F0 - tone, F0 + tone])
        log(f"  amplitude {amplitude:5.3f} FS: SNDR {value:6.1f} dB")
        results.append((amplitude, value))
    peak = max(value for _, value in results)
    return results, peak


def ring_frequency(times, values, nominal=F0):
    """Frequency of a sampled, possibly decaying sinusoid.

    A first estimate comes from the slope of the phase against a nominal sinusoid, averaged
    over whole nominal periods. A least-squares fit of a damped sinusoid then removes what is
    left of the image at twice the frequency, which the averaging cancels only at the nominal.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1 or len(times) < 64:
        raise ValueError("a ring needs at least 64 samples of equal times and values")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("the ring holds a non-finite sample")
    spacing = np.diff(times)
    per_period = round(1 / (nominal * np.mean(spacing)))
    if per_period < 4 or np.ptp(spacing) > 1e-3 * np.mean(spacing):
        raise ValueError("the ring must be sampled evenly, at four or more samples a nominal period")

    # Estimate from the phase slope
    turned = values * np.exp(-2j * np.pi * nominal * times)
    blocks = len(turned) // per_period
    averaged = turned[: blocks * per_period].reshape(blocks, per_period).mean(axis=1)
    centres = times[: blocks * per_period].reshape(blocks, per_period).mean(axis=1)
    if np.min(np.abs(averaged)) < 1e-6 * np.max(np.abs(values)):
        raise ValueError("the ring has died out or never started")
    phase = np.unwrap(np.angle(averaged))
    slope, offset = np.polyfit(centres - centres[0], phase, 1)
    decay = -np.polyfit(centres - centres[0], np.log(np.abs(averaged)), 1)[0]
    first = nominal + slope / (2 * np.pi)

    # Refine with a damped sinusoid fitted to every sample
    elapsed = times - centres[0]
    scale = np.max(np.abs(values))
    start_amplitude = 2 * np.abs(averaged[0]) / scale

    def residual(parameters):
        omega, rate, cosine, sine, level = parameters
        envelope = np.exp(-rate * elapsed)
        return envelope * (cosine * np.cos(omega * elapsed) + sine * np.sin(omega * elapsed)) + level - values / scale

    angle = offset + 2 * np.pi * nominal * centres[0]
    guess = [2 * np.pi * first, decay, start_amplitude * np.cos(angle), -start_amplitude * np.sin(angle), 0.0]
    fitted = optimize.least_squares(residual, guess, x_scale=[2 * np.pi * first * 1e-4, 1e3, 1, 1, 1],
                                    xtol=1e-14, ftol=1e-14, gtol=1e-14)
    if not fitted.success:
        raise ValueError(f"the damped-sinusoid fit failed: {fitted.message}")
    return fitted.x[0] / (2 * np.pi)


def centre_frequency(params, folder, simulator, command=None, settle=F0_SETTLE, cycles=F0_CYCLES, log=print):
    """Resonator 1's test-mode oscillation frequency in the model against its f0, in percent."""
    folder = Path(folder)
    if command is None:
        command = build(folder / simulator, simulator)
    first = params["resonator1"]
    _, _, trace = run(command, params, folder / simulator, settle + cycles, name="f0", test=True,
                      trace=True, noise=False, kick=limit_kick(params))
    times = trace[:, 0] * 1e-9
    used = times >= times[0] + settle * T
    frequency = ring_frequency(times[used], trace[used, 1], nominal=first["f0_hz"])
    error = 100 * (frequency / first["f0_hz"] - 1)
    swing = np.max(np.abs(trace[used, 1]))
    log(f"  {simulator}: oscillation {frequency:.3f} Hz against f0 {first['f0_hz']:.3f} Hz, "
        f"error {error:+.5f}%, swing {swing * 1e3:.1f} mV")
    return error, frequency


def conversion(params, folder, dcap, command=None, cycles=256, noise=False, log=print):
    """Imbalance recovered from a short conversion, by the estimator and design values of the transistor bench.

    The noise is off by default because the transistors are silent in a transient.
    """
    folder = Path(folder)
    if command is None:
        command = build(folder, "verilator")
    bits, carrier, _ = run(command, params, folder, cycles, name=f"convert_{dcap * 1e12:+.3f}pF", dcap=dcap, noise=noise)
    value, residue = imbalance.estimate(bits, carrier, design.dac_weights(), Pulses(), design.VREF, design.RIN, design.BRIDGE)
    error = 100 * (value - dcap) / FULL_SCALE
    log(f"  {dcap * 1e12:+.3f} pF: recovered {value * 1e12:+.4f} pF, error {error:+.3f}% FS, "
        f"quadrature {residue * 1e12:+.4f} pF")
    return value, residue, error


def main():
    import argparse

    parser = argparse.ArgumentParser(description="Run the model's SNDR sweep, centre-frequency check and conversions")
    parser.add_argument("folder", help="run folder")
    parser.add_argument("--params", help="parameter file (default: the design values)")
    parser.add_argument("--quiet", action="store_true", help="leave the input noise out")
    arguments = parser.parse_args()
    folder = Path(arguments.folder)
    params = load(arguments.params) if arguments.params else design_parameters()
    print(f"model runs in {folder}, {params['source']} parameters at {params['corner']}", flush=True)

    # Build once in each simulator
    commands = {simulator: build(folder / simulator, simulator) for simulator in ("verilator", "icarus")}

    print("SNDR sweep (Verilator)", flush=True)
    _, peak = sndr_sweep(params, folder / "sndr", command=commands["verilator"], noise=not arguments.quiet)
    print(f"sndr_peak_db = {peak:.2f}")
    print(f"thermal_snr_db = {params['noise']['thermal_snr_db']:.2f}")

    print("Centre frequency of resonator 1", flush=True)
    for simulator, command in commands.items():
        error, _ = centre_frequency(params, folder / "f0", simulator, command=command)
        print(f"f0_error_{simulator}_pct = {error:.5f}")

    print("256-cycle conversions", flush=True)
    for dcap in (0.45e-12, -0.9e-12):
        _, _, error = conversion(params, folder / "convert", dcap, command=commands["verilator"])
        print(f"convert_{'plus' if dcap > 0 else 'minus'}_error_pct_fs = {error:.4f}")


if __name__ == "__main__":
    main()
