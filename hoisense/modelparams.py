"""Real-number model parameters"""

import argparse
import json
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from hoisense import design, imbalance, polefit, spice, trim
from hoisense.loop import F0, T, Pulses, Resonator, simulate

W0 = 2 * np.pi * F0
BAND_HZ = 1e3
FULL_SCALE = 1e-12
# Both signoff's cell file and the project's extraction title the drawn resonator so
EXTRACTED = re.compile(r"(?m)^\* resonator, extracted\b")

# Dense sweep around each fitted f0, so that a few points fall inside a 1000-Q bandwidth
DENSE_SPAN = 0.04
DENSE_POINTS = 321

# Block transient: one decision a clock from a fixed bit pattern at the comparator input
PATTERN = [1, 1, -1, 1, -1, -1, -1, 1, 1, -1, 1, 1, 1, -1, -1, 1, -1, 1, 1, -1]
WARMUP = 4
INPUT_DIFFERENCE = 0.04
PACKET_DCAP = 1e-12
RESET_RELEASE = 100e-9

RIN_INSTANCE = "sky130_fd_pr__res_high_po w=2 l=15.1"
R12_INSTANCE = "sky130_fd_pr__res_high_po w=1 l=152.6"
RESISTOR_BIAS = 0.01

# Loop check on the extracted set
CHECK_DCAP = 0.45e-12
CHECK_CYCLES = 256
CHECK_ERROR_PCT = 5.0
CHECK_SWING_V = 0.6


# The budget's 2.6 pA/rtHz is each side's own noise. The model's per-side input is the
# differential current over two, whose equivalent noise is smaller by the square root of 2.
BUDGET_NOISE = 2.6e-12 / np.sqrt(2)


class MeasurementError(ValueError):
    pass


def design_parameters(corner="tt"):
    """The parameter set of the design values, for tests and as a reference."""
    nrz1, rz1, nrz2, rz2 = design.dac_weights()
    resonator = {"f0_hz": F0, "q": float(design.Q_DESIGN), "zero_hz": F0, "gain_ohm": design.RN}
    pulses = Pulses()
    return {
        "corner": corner,
        "source": "design",
        "trim": {"ftrim1": 256, "qtrim1": 0, "ftrim2": 256, "qtrim2": 0},
        "resonator1": dict(resonator),
        "resonator2": dict(resonator),
        "r12_ohm": design.R12,
        "dac_a": {"nrz1": nrz1, "rz1": rz1, "nrz2": nrz2, "rz2": rz2},
        "pulses_s": {"delay": pulses.delay, "rz_start": pulses.rz_start, "rz_stop": pulses.rz_stop},
        "input": {"vref_v": design.VREF, "tau_s": design.RIN * design.BRIDGE, "full_scale_f": FULL_SCALE},
        "noise": {"input_a_per_rthz": BUDGET_NOISE, "thermal_snr_db": thermal_snr_db(BUDGET_NOISE, design.VREF, design.RIN * design.BRIDGE)},
    }


# Resonator mapping

def first_order_numerator(numerator, freq_hz=F0):
    """Gain and zero of g (1 + s/wz) that equal a fitted numerator (ascending powers of s) at one frequency."""
    coefficients = np.asarray(numerator, dtype=float)
    if coefficients.ndim != 1 or coefficients.size < 1 or not np.all(np.isfinite(coefficients)):
        raise MeasurementError("numerator must be a finite 1-D coefficient list")
    value = np.polyval(coefficients[::-1], 2j * np.pi * freq_hz)
    if value.real == 0 or value.imag == 0:
        raise MeasurementError(f"numerator {value:.4g} at {freq_hz:.0f} Hz has no first-order zero")
    gain = value.real
    zero_hz = freq_hz * value.real / value.imag
    return float(gain), float(zero_hz)


def resonator_entry(fit, freq_hz=F0):
    """A pole fit in the convention of loop.Resonator, numerator matched at fs/4."""
    gain, zero_hz = first_order_numerator(fit.numerator, freq_hz)
    return {"f0_hz": fit.f0_hz, "q": fit.q, "zero_hz": zero_hz, "gain_ohm": gain}


def as_resonator(entry):
    return Resonator(entry["f0_hz"], entry["q"], entry["zero_hz"], entry["gain_ohm"])


# Input network

def network_tau(freq_hz, transfer, at_hz=F0):
    """Time constant and the real part of 1/T from a measured input network T = 1/(1 + s tau)."""
    freq = np.asarray(freq_hz, dtype=float)
    values = np.asarray(transfer, dtype=complex)
    if freq.ndim != 1 or values.shape != freq.shape or freq.size < 2:
        raise MeasurementError("input network needs equal 1-D frequency and transfer arrays")
    if not (np.all(np.isfinite(values)) and np.all(values != 0)):
        raise MeasurementError("input network transfer holds a zero or non-finite value")
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasurementError(f"{at_hz:.0f} Hz is outside the swept {freq[0]:.0f} to {freq[-1]:.0f} Hz")
    inverse = 1 / values
    tau = np.interp(at_hz, freq, inverse.imag / (2 * np.pi * freq))
    if not tau > 0:
        raise MeasurementError(f"input network time constant {tau:.3g} s is not positive")
    return float(tau), float(np.interp(at_hz, freq, inverse.real))


# Waveform measurements

def charge(times, current, start, stop):
    """Integral of a sampled current between two times, by trapezoids on the samples and the end points."""
    times = np.asarray(times, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (times[0] <= start < stop <= times[-1]):
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is outside the waveform")
    inside = (times > start) & (times < stop)
    t = np.concatenate([[start], times[inside], [stop]])
    i = np.concatenate([[np.interp(start, times, current)], current[inside], [np.interp(stop, times, current)]])
    return float(np.trapezoid(i, t))


def check_waveform(times, *signals):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < 10 or np.any(np.diff(times) <= 0):
        raise MeasurementError("waveform times must be 1-D, strictly increasing and at least 10 samples")
    for signal in signals:
        values = np.asarray(signal, dtype=float)
        if values.shape != times.shape or not np.all(np.isfinite(values)):
            raise MeasurementError("waveform signal is missing samples or holds a non-finite value")


def rising_crossings(times, values, level):
    """Times at which a signal rises through a level, by linear interpolation."""
    values = np.asarray(values, dtype=float)
    index = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    t0, t1 = times[index], times[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def falling_crossings(times, values, level):
    return rising_crossings(times, -np.asarray(values, dtype=float), -level)


def dac_pulses(times, current, edges, bits, period=T):
    """Pulse currents and charge-equivalent edges of one DAC pair from its per-side current.

    edges are the CLK rising edges, bits[k] the decision taken at edges[k]. The levels come
    from quiet stretches of each half period. Each edge is then placed where an ideal
    rectangular pulse of those levels delivers the measured charge, so switching glitches
    count in the edge times. RZ stop comes from the clocks that keep their bit and the NRZ
    edge from those that flip it.
    """
    check_waveform(times, current)
    edges = np.asarray(edges, dtype=float)
    bits = np.asarray(bits, dtype=float)
    if edges.ndim != 1 or bits.shape != edges.shape or edges.size < 4:
        raise MeasurementError("need one bit for each of at least four clock edges")
    if not np.all(np.isin(bits, (-1.0, 1.0))):
        raise MeasurementError("bits must be +1 or -1")
    if np.any(np.abs(np.diff(edges) - period) > 0.01 * period):
        raise MeasurementError("clock edges are not one period apart")
    steps = bits[1:] * bits[:-1]
    if not (np.any(steps > 0) and np.any(steps < 0)):
        raise MeasurementError("the bits must both keep and flip between clocks")

    def mean(start, stop):
        return charge(times, current, start, stop) / (stop - start)

    nrz = float(np.mean([mean(e + 0.15 * period, e + 0.45 * period) * b for e, b in zip(edges, bits)]))
    total = float(np.mean([mean(e + 0.65 * period, e + 0.95 * period) * b for e, b in zip(edges, bits)]))
    rz = total - nrz
    if abs(nrz) < 1e-12 or abs(rz) < 1e-12:
        raise MeasurementError(f"pulse currents {nrz:.3g} A (NRZ) and {rz:.3g} A (RZ) are too small to time")

    # RZ start within 0.3 to 0.7 of the period
    starts = []
    for edge, bit in zip(edges, bits):
        window = 0.4 * period
        q = charge(times, current, edge + 0.3 * period, edge + 0.7 * period)
        starts.append(0.7 * period - (q - nrz * bit * window) / (rz * bit))

    # RZ stop and NRZ edge within 0.2 of the period either side of the next rising edge
    window = 0.4 * period
    stops, delays = [], []
    for k in range(len(edges) - 1):
        low = edges[k + 1] - 0.2 * period
        q = charge(times, current, low, edges[k + 1] + 0.2 * period)
        if bits[k + 1] == bits[k]:
            stops.append((q - nrz * bits[k] * window) / (rz * bits[k]) + low - edges[k])
    rz_stop = float(np.mean(stops))
    for k in range(len(edges) - 1):
        if bits[k + 1] != bits[k]:
            low = edges[k + 1] - 0.2 * period
            q = charge(times, current, low, edges[k + 1] + 0.2 * period)
            used = rz_stop - (low - edges[k])
            crossing = (q - rz * bits[k] * used - nrz * bits[k + 1] * window) / (nrz * (bits[k] - bits[k + 1]))
            delays.append(crossing - 0.2 * period)
    return {"nrz": nrz, "rz": rz, "delay": float(np.mean(delays)), "rz_start": float(np.mean(starts)),
            "rz_stop": rz_stop, "spread": float(max(np.ptp(starts), np.ptp(stops), np.ptp(delays)))}


def packet_vref(times, current, edges, signs, dcap, period=T):
    """VREF from the charge of each bridge packet, and the packet time constant from its centroid.

    edges are the times at which EXC_P crosses mid-swing, signs +1 where it rises.
    """
    check_waveform(times, current)
    edges = np.asarray(edges, dtype=float)
    signs = np.asarray(signs, dtype=float)
    if edges.size < 2 or signs.shape != edges.shape or not np.all(np.isin(signs, (-1.0, 1.0))):
        raise MeasurementError("need a sign of +1 or -1 for each of at least two EXC edges")
    if not dcap > 0:
        raise MeasurementError("the packet imbalance must be positive")
    charges, centroids = [], []
    times = np.asarray(times, dtype=float)
    current = np.asarray(current, dtype=float)
    for edge, sign in zip(edges, signs):
        start, stop = edge - 0.1 * period, edge + 0.9 * period
        q = charge(times, current, start, stop)
        moment = charge(times, current * (times - edge), start, stop)
        charges.append(q * sign)
        centroids.append(moment / q)
    vref = float(np.mean(charges) / dcap)
    if not vref > 0:
        raise MeasurementError(f"packets deliver {vref:.3g} V of VREF, with the wrong sign")
    return vref, float(np.mean(centroids)), float(np.ptp(charges) / dcap)


# Noise

def signal_rms(vref, tau, dcap=FULL_SCALE):
    """Per-side fs/4 input current (rms) of the bridge's packets after the input network."""
    peak = dcap * vref / T / abs(1 + 1j * W0 * tau)
    return peak / np.sqrt(2)


def thermal_snr_db(noise_a_per_rthz, vref, tau, dcap=FULL_SCALE, band_hz=BAND_HZ):
    """SNR of a full-scale input against a per-side input current noise density in a band."""
    if not (np.isfinite(noise_a_per_rthz) and noise_a_per_rthz > 0):
        raise MeasurementError(f"noise density {noise_a_per_rthz} A/rtHz is not positive")
    return float(20 * np.log10(signal_rms(vref, tau, dcap) / (noise_a_per_rthz * np.sqrt(band_hz))))


def refer_noise(freq_hz, inoise, transfer, at_hz=F0):
    """Noise density referred to a source, moved to the virtual ground through the input network."""
    freq = np.asarray(freq_hz, dtype=float)
    density = np.asarray(inoise, dtype=float)
    if freq.ndim != 1 or density.shape != freq.shape or freq.size < 1:
        raise MeasurementError("noise needs equal 1-D frequency and density arrays")
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise MeasurementError("noise density is negative or not finite (a fully-on g5v0d10v5 switch reads so)")
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasurementError(f"{at_hz:.0f} Hz is outside the noise sweep")
    return float(np.interp(at_hz, freq, density) * abs(transfer))


# Simulations

def source_kind(netlist):
    return "extracted" if EXTRACTED.search(Path(netlist).read_text()) else "schematic"


def held_blocks(vdd):
    """Comparator, DAC, carrier driver and bridge around virtual grounds held at VCM."""
    stop = spice.FIRST_EDGE + len(PATTERN) * spice.PERIOD
    half = INPUT_DIFFERENCE / 2
    positive, negative = [f"0 {0.9 + PATTERN[0] * half}"], [f"0 {0.9 - PATTERN[0] * half}"]
    for k, bit in enumerate(PATTERN[1:], start=1):
        change = spice.FIRST_EDGE + (k - 1) * spice.PERIOD + 0.6 * spice.PERIOD
        positive += [f"{change} {0.9 + PATTERN[k - 1] * half}", f"{change + 1e-9} {0.9 + bit * half}"]
        negative += [f"{change} {0.9 - PATTERN[k - 1] * half}", f"{change + 1e-9} {0.9 - bit * half}"]
    half_cap = PACKET_DCAP / 2
    c0 = 4e-12
    lines = [
        "* supply, references and clock as on the bench",
        f"vsupply vdd 0 {vdd}",
        "vreference reference 0 0.9",
        "rreference reference vref 50",
        "creference vref 0 100n",
        f"virefsupply irefsupply 0 {vdd}",
        "iiref irefsupply iref 10u",
        f"vclock clock clockmid pulse(0 {vdd / 2} {spice.FIRST_EDGE - 1e-9} 1n 1n 249n {spice.PERIOD})",
        f"vclockmid clockmid 0 pulse(0 {vdd / 2} {spice.FIRST_EDGE} 1n 1n 249n {spice.PERIOD})",
        "rclock clock clk 50",
        "cpin_clk clk 0 1p",
        f"vreset rst_n 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 2e-9} {vdd})",
        "vtest test 0 0",
        "* comparator inputs, changed while CLK is low",
        f"vinp inp 0 pwl({' '.join(positive)})",
        f"vinn inn 0 pwl({' '.join(negative)})",
        "xcomparator inp inn clk d db vdd 0 comparator",
        "xdac d db clk test iref vgp1 vgn1 vgp2 vgn2 vdd 0 dac",
        "xdout d dout vdd 0 hoisense_buffer",
        "cpin_dout dout 0 50f",
        "cwd d 0 30f",
        "cwdb db 0 30f",
        "* held virtual grounds",
        "vgroundp1 vgp1 0 0.9",
        "vgroundn1 vgn1 0 0.9",
        "vgroundp2 vgp2 0 0.9",
        "vgroundn2 vgn2 0 0.9",
        "* carrier driver and bridge, the input resistors on their own held grounds",
        "xcarrier clk rst_n test vref exc_p exc_n car vdd 0 carrier_driver",
        f"cbridge1 exc_p sns_p {c0 + half_cap}",
        f"cbridge4 exc_n sns_n {c0 + half_cap}",
        f"cbridge2 exc_p sns_n {c0 - half_cap}",
        f"cbridge3 exc_n sns_p {c0 - half_cap}",
        "cpin_exc_p exc_p 0 1p",
        "cpin_exc_n exc_n 0 1p",
        "cpin_sns_p sns_p 0 1p",
        "cpin_sns_n sns_n 0 1p",
        "cpin_car car 0 50f",
        f"xrinp sns_p rgp 0 {RIN_INSTANCE}",
        f"xrinn sns_n rgn 0 {RIN_INSTANCE}",
        "vresistorp rgp 0 0.9",
        "vresistorn rgn 0 0.9",
        "* copies of Rin and R12 with a small drop about VCM",
        f"xrincopy rina rinb 0 {RIN_INSTANCE}",
        f"vrina rina 0 {0.9 + RESISTOR_BIAS}",
        "vrinb rinb 0 0.9",
        f"xr12copy r12a r12b 0 {R12_INSTANCE}",
        f"vr12a r12a 0 {0.9 + RESISTOR_BIAS}",
        "vr12b r12b 0 0.9",
        spice.TRANSIENT_OPTIONS,
    ]
    control = [
        "op",
        "print i(vrina) i(vr12a)",
        "save v(clk) v(exc_p) v(d) i(vgroundp1) i(vgroundn1) i(vgroundp2) i(vgroundn2) i(vresistorp) i(vresistorn)",
        f"tran 20p {stop} 0 2n",
        "let dac1 = (i(vgroundp1) - i(vgroundn1)) / 2",
        "let dac2 = (i(vgroundp2) - i(vgroundn2)) / 2",
        "let packet = (i(vresistorp) - i(vresistorn)) / 2",
        "wrdata model_blocks.txt v(clk) v(exc_p) v(d) dac1 dac2 packet",
    ]
    return lines, control


def run_blocks(vdd, log):
    lines, control = held_blocks(vdd)
    started = time.time()
    text = spice.run(spice.deck("comparator, DAC and bridge around held virtual grounds", lines, control), "model_blocks")
    log(f"block transient of {len(PATTERN)} clocks took {time.time() - started:.0f} s")
    # The sources sink the resistor current, so it reads negative
    rin = -RESISTOR_BIAS / spice.printed(text, "i(vrina)")
    r12 = -RESISTOR_BIAS / spice.printed(text, "i(vr12a)")

    _, _, folder, _ = spice.signoff_files()
    times, (clk, exc_p, d, dac1, dac2, packet) = spice.read_columns(folder / "model_blocks.txt", 6)
    edges = rising_crossings(times, clk, vdd / 2)
    if len(edges) < len(PATTERN) - 1:
        raise MeasurementError(f"block transient has {len(edges)} CLK rising edges, {len(PATTERN)} expected")
    edges = edges[WARMUP : len(PATTERN) - 1]
    bits = np.array(PATTERN[WARMUP : len(PATTERN) - 1], dtype=float)

    # The comparator must take every decision of the pattern
    taken = np.where(np.interp(edges + T / 4, times, d) > vdd / 2, 1.0, -1.0)
    if np.any(taken != bits):
        raise MeasurementError(f"comparator decided {taken.astype(int).tolist()} for {bits.astype(int).tolist()}")

    first = dac_pulses(times, dac1, edges, bits)
    second = dac_pulses(times, dac2, edges, bits)
    for name, found in (("DAC1", first), ("DAC2", second)):
        log(f"{name}: NRZ {found['nrz'] * 1e6:+.3f} uA, RZ {found['rz'] * 1e6:+.3f} uA, delay {found['delay'] * 1e9:.3f} ns, "
            f"RZ {found['rz_start'] * 1e9:.2f} to {found['rz_stop'] * 1e9:.2f} ns, edge spread {found['spread'] * 1e12:.0f} ps")

    rises = rising_crossings(times, exc_p, 0.45)
    falls = falling_crossings(times, exc_p, 0.45)
    exc_edges = np.concatenate([rises, falls])
    signs = np.concatenate([np.ones(len(rises)), -np.ones(len(falls))])
    keep = (exc_edges > RESET_RELEASE + 2 * T) & (exc_edges < times[-1] - T)
    vref, centroid, spread = packet_vref(times, packet, exc_edges[keep], signs[keep], PACKET_DCAP)

    # The model puts each packet on the CLK falling edge
    clock_falls = falling_crossings(times, clk, vdd / 2)
    lag = np.mean([edge - clock_falls[np.argmin(np.abs(clock_falls - edge))] for edge in exc_edges[keep]])
    log(f"bridge packets: {np.count_nonzero(keep)} edges, VREF {vref:.4f} V (spread {spread * 1e3:.2f} mV), "
        f"EXC_P {lag * 1e9:.2f} ns after the CLK falling edge, centroid {centroid * 1e9:.2f} ns after the EXC_P edge")
    return {"rin": rin, "r12": r12, "dac1": first, "dac2": second, "vref": vref, "packet_centroid": centroid, "exc_lag": lag}


def sweep_lines(setting, vdd, source, vectors, table, grid):
    """Control lines for one AC sweep in the trim session, driven by one current source."""
    lines = spice.code_alters(setting, vdd)
    for name in INJECTIONS:
        lines.append(f"alter @{name}[acmag]={1 if name == source else 0}")
    lines.append(grid)
    names = []
    for index, expression in enumerate(vectors):
        lines.append(f"let vector{index} = {expression}")
        names += [f"real(vector{index})", f"imag(vector{index})"]
    lines += [f"wrdata {table} {' '.join(names)}", "destroy all"]
    return lines


INJECTIONS = ("iinject", "ivirtual1", "ivirtual2")
FIRST = "(v(xdut.outp1) - v(xdut.outn1)) / 2"
SECOND = "(v(xdut.outp2) - v(xdut.outn2)) / 2"
RATIO = "(v(xdut.outp2) - v(xdut.outn2)) / (v(xdut.outp1) - v(xdut.outn1))"


def measure_sweep(trimmer, setting, source, vectors, centre_hz, label):
    """Broad and dense sweeps, joined; returns the frequencies and one complex array a vector."""
    start, stop, points = trim.SWEEP
    grids = [f"ac dec {int(points / np.log10(stop / start))} {start} {stop}",
             f"ac lin {DENSE_POINTS} {centre_hz * (1 - DENSE_SPAN)} {centre_hz * (1 + DENSE_SPAN)}"]
    pieces = []
    for index, grid in enumerate(grids):
        table = f"model_{label}_{index}.txt"
        trimmer.session.command(sweep_lines(setting, trimmer.vdd, source, vectors, table, grid))
        data = np.loadtxt(trimmer.session.folder / table, ndmin=2)
        if data.shape[1] != 1 + 2 * len(vectors) or len(data) < 20:
            raise spice.SimulationError(f"{table} has {data.shape[1]} columns and {len(data)} rows")
        pieces.append(data)
    data = np.concatenate(pieces)
    data = data[np.argsort(data[:, 0])]
    data = data[np.concatenate([[True], np.diff(data[:, 0]) > 0])]
    return data[:, 0], [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(len(vectors))]


def run_resonators(vdd, rin, r12, log):
    """Trim at this corner, then both resonators' fits mapped to current at their virtual grounds."""
    extra = ["iinject sns_n sns_p dc 0 ac 1", "ivirtual1 xdut.vgn1 xdut.vgp1 dc 0 ac 0", "ivirtual2 xdut.vgn2 xdut.vgp2 dc 0 ac 0"]
    body = [f'.include "{spice.ROOT}/circuits/hoisense.spice"'] + spice.dut(spice.Setting(extra=extra), vdd, clock=False)
    started = time.time()
    trimmer = trim.Trimmer(vdd, name="model_trim", body=body)
    try:
        setting = trim.trim_both(trimmer, log=log)
        trim_fits = (trimmer.fit(trim.view(setting, 1), 1), trimmer.fit(setting, 2))
        log(f"trim took {trimmer.runs} AC runs, {time.time() - started:.0f} s")

        # Resonator 1 is read with resonator 2 at Q code 0, as the trim reads it
        reading1 = trim.view(setting, 1)
        freq1, (first,) = measure_sweep(trimmer, reading1, "iinject", [FIRST], trim_fits[0].f0_hz, "sense1")
        freq1v, (direct1,) = measure_sweep(trimmer, reading1, "ivirtual1", [FIRST], trim_fits[0].f0_hz, "virtual1")
        freq2, (ratio,) = measure_sweep(trimmer, setting, "iinject", [RATIO], trim_fits[1].f0_hz, "sense2")
        freq2v, (direct2, back) = measure_sweep(trimmer, setting, "ivirtual2", [SECOND, FIRST], trim_fits[1].f0_hz, "virtual2")
    finally:
        trimmer.close()
    if not (np.array_equal(freq1, freq1v) and np.array_equal(freq2, freq2v)):
        raise MeasurementError("the sense-pin and virtual-ground sweeps have different frequencies")

    # Take the input network from the sense-pin response over the virtual-ground one. The drop
    # across Rin does not give it: near f0 the virtual ground moves by the output over the OTA
    # gain, which is many times the drop.
    transfer = first / direct1
    tau, real_part = network_tau(freq1, transfer)
    if abs(real_part - 1) > 0.01:
        raise MeasurementError(f"the input network is not one pole: 1/T has a real part of {real_part:.4f} at fs/4")

    # Map the trim's two responses to current at each virtual ground
    fit1 = polefit.fit_resonator(freq1, first * (1 + 2j * np.pi * freq1 * tau))
    fit2 = polefit.fit_resonator(freq2, ratio * r12)

    # Check against the currents injected at the virtual grounds. Near f0 resonator 2's virtual
    # ground moves enough to drive resonator 1 back through R12, so its injected current is
    # counted with the current that R12 brings from resonator 1's output.
    direct_fit1 = polefit.fit_resonator(freq1v, direct1)
    reverse = np.interp(F0, freq2, np.abs(ratio * back / direct2))
    direct2 = direct2 / (1 + back / r12)
    direct_fit2 = polefit.fit_resonator(freq2v, direct2)
    r12_check = np.interp(F0, freq2, (direct2 / ratio).real)
    inverse = 1 / transfer
    near = (freq1 > 0.7 * F0) & (freq1 < 1.4 * F0)
    taus = inverse.imag[near] / (2 * np.pi * freq1[near])
    dense1 = polefit.fit_resonator(freq1, first * (1 + 2j * np.pi * freq1 * tau), band=(1 - DENSE_SPAN, 1 + DENSE_SPAN))
    dense2 = polefit.fit_resonator(freq2, ratio * r12, band=(1 - DENSE_SPAN, 1 + DENSE_SPAN))

    entries = (resonator_entry(fit1), resonator_entry(fit2))
    checks = (resonator_entry(direct_fit1), resonator_entry(direct_fit2))
    for which in (0, 1):
        entry, check = entries[which], checks[which]
        log(f"resonator {which + 1}: f0 {entry['f0_hz']:.1f} Hz, Q {entry['q']:.0f}, zero {entry['zero_hz']:.0f} Hz, "
            f"gain {entry['gain_ohm']:.0f} ohm; at its virtual ground f0 {check['f0_hz']:.1f} Hz, Q {check['q']:.0f}, "
            f"zero {check['zero_hz']:.0f} Hz, gain {check['gain_ohm']:.0f} ohm")
    log(f"Q from the trim sweep {trim_fits[0].q:.0f} and {trim_fits[1].q:.0f}, joined sweeps {fit1.q:.0f} and {fit2.q:.0f}, "
        f"dense sweep alone {dense1.q:.0f} and {dense2.q:.0f}; residuals {fit1.residual * 100:.3f}% and {fit2.residual * 100:.3f}%")
    log(f"input network: Rin {rin:.1f} ohm, tau {tau * 1e9:.3f} ns (1/T real part {real_part:.6f}), "
        f"sense node {tau / rin * 1e12:.3f} pF; R12 {r12:.0f} ohm, {r12_check:.0f} ohm from the virtual-ground injection")
    figures = {
        "q1_spread_pct": 100 * np.ptp([trim_fits[0].q, fit1.q, dense1.q, direct_fit1.q]) / fit1.q,
        "q2_spread_pct": 100 * np.ptp([trim_fits[1].q, fit2.q, dense2.q, direct_fit2.q]) / fit2.q,
        "f1_check_ppm": 1e6 * (checks[0]["f0_hz"] / entries[0]["f0_hz"] - 1),
        "f2_check_ppm": 1e6 * (checks[1]["f0_hz"] / entries[1]["f0_hz"] - 1),
        "gain1_check_pct": 100 * (checks[0]["gain_ohm"] / entries[0]["gain_ohm"] - 1),
        "gain2_check_pct": 100 * (checks[1]["gain_ohm"] / entries[1]["gain_ohm"] - 1),
        "r12_check_pct": 100 * (r12_check / r12 - 1),
        "tau_flatness_pct": 100 * np.ptp(taus) / tau,
        "reverse_loop_gain": reverse,
    }
    return setting, entries, tau, transfer, freq1, figures


def run_noise(setting, vdd, transfer, freq, log):
    """Noise of the whole input path with CLK held, referred to the sense pins and then to the virtual ground."""
    extra = ["iinject sns_n sns_p dc 0 ac 1"]
    body = spice.dut(spice.Setting(setting.ftrim1, setting.qtrim1, setting.ftrim2, setting.qtrim2, extra=extra), vdd, clock=False)
    nodesets = trim.operating_point(body, "model_noise_op")
    control = [
        "noise v(xdut.outp2, xdut.outn2) iinject lin 5 498e3 502e3",
        "setplot noise1",
        "wrdata model_noise2.txt inoise_spectrum",
        "noise v(xdut.outp1, xdut.outn1) iinject lin 5 498e3 502e3",
        "setplot noise3",
        "wrdata model_noise1.txt inoise_spectrum",
    ]
    started = time.time()
    spice.run(spice.deck("input path noise, CLK held", body + nodesets, control), "model_noise")
    log(f"noise runs took {time.time() - started:.0f} s")
    _, _, folder, _ = spice.signoff_files()
    at_vg = np.interp(F0, freq, np.abs(transfer))
    results = {}
    for name in ("model_noise2", "model_noise1"):
        noise_freq, (density,) = spice.read_columns(folder / f"{name}.txt", 1)
        results[name] = refer_noise(noise_freq, density, at_vg)
    log(f"input noise per side at fs/4: {results['model_noise2'] * 1e12:.3f} pA/rtHz to the comparator input, "
        f"{results['model_noise1'] * 1e12:.3f} pA/rtHz to resonator 1's output")
    return results["model_noise2"], results["model_noise1"]


def loop_check(parameters, log=print):
    """Behavioural loop on a parameter set; returns the error in % FS and the peak swings."""
    first, second = as_resonator(parameters["resonator1"]), as_resonator(parameters["resonator2"])
    dac = parameters["dac_a"]
    weights = np.array([dac["nrz1"], dac["rz1"], dac["nrz2"], dac["rz2"]])
    pulses = Pulses(**parameters["pulses_s"])
    source = parameters["input"]
    bits, carrier, swing1, swing2 = simulate(first, second, parameters["r12_ohm"], weights, pulses, CHECK_DCAP,
                                             CHECK_CYCLES, source["vref_v"], source["tau_s"])
    value, _ = imbalance.estimate(bits, carrier, design.dac_weights(), Pulses(), design.VREF, design.RIN, design.BRIDGE)
    error = (value - CHECK_DCAP) / imbalance.FULL_SCALE * 100
    log(f"behavioural loop at {CHECK_DCAP * 1e12:+.2f} pF: {value * 1e12:+.4f} pF, error {error:+.3f}% FS, "
        f"swings {swing1:.3f} V and {swing2:.3f} V per side")
    return error, swing1, swing2


def measure(path=None, log=print):
    """Every block simulation at the environment's corner; returns the parameter set and writes it to path."""
    header, netlist, folder, vdd = spice.signoff_files()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    log(f"model parameters at {corner}, {os.environ.get('SIGNOFF_TEMP', '?')} C, {vdd} V")
    started = time.time()

    blocks = run_blocks(vdd, log)
    setting, (first, second), tau, transfer, freq, figures = run_resonators(vdd, blocks["rin"], blocks["r12"], log)
    noise, noise_first = run_noise(setting, vdd, transfer, freq, log)

    dac1, dac2 = blocks["dac1"], blocks["dac2"]
    parameters = {
        "corner": corner,
        "source": source_kind(netlist),
        "trim": {name: getattr(setting, name) for name in ("ftrim1", "qtrim1", "ftrim2", "qtrim2")},
        "resonator1": first,
        "resonator2": second,
        "r12_ohm": blocks["r12"],
        "dac_a": {"nrz1": dac1["nrz"], "rz1": dac1["rz"], "nrz2": dac2["nrz"], "rz2": dac2["rz"]},
        "pulses_s": {key: (dac1[key] + dac2[key]) / 2 for key in ("delay", "rz_start", "rz_stop")},
        "input": {"vref_v": blocks["vref"], "tau_s": tau, "full_scale_f": FULL_SCALE},
        "noise": {"input_a_per_rthz": noise, "thermal_snr_db": thermal_snr_db(noise, blocks["vref"], tau)},
    }
    figures["rin_ohm"] = blocks["rin"]
    figures["sense_capacitance_f"] = tau / blocks["rin"]
    figures["noise_first_a_per_rthz"] = noise_first
    figures["packet_centroid_s"] = blocks["packet_centroid"]
    figures["exc_lag_s"] = blocks["exc_lag"]
    for key in ("delay", "rz_start", "rz_stop"):
        figures[f"dac1_{key}_s"] = dac1[key]
        figures[f"dac2_{key}_s"] = dac2[key]
    error, swing1, swing2 = loop_check(parameters, log)
    figures["loop_error_pct_fs"] = error
    figures["loop_swing1_v"] = swing1
    figures["loop_swing2_v"] = swing2
    figures["run_time_s"] = time.time() - started

    if path is not None:
        Path(path).write_text(json.dumps(parameters, indent=2) + "\n")
        log(f"wrote {path}")
    return parameters, figures


def flatten(parameters, prefix=""):
    """Numbers of a parameter set as name = number lines."""
    lines = []
    for key, value in parameters.items():
        name = f"{prefix}{key}"
        if isinstance(value, dict):
            lines += flatten(value, f"{name}_")
        elif isinstance(value, (int, float)) and not isinstance(value, bool):
            lines.append(f"{name} = {value:.6g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="model parameters from block simulations at the signoff corner")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args(argv)
    try:
        parameters, figures = measure(arguments.output, log=lambda line: print(line, flush=True))
    except (spice.SimulationError, polefit.FitError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in flatten(parameters) + flatten(figures):
        print(line)

    # The loop must convert and hold its swing on the measured set
    if abs(figures["loop_error_pct_fs"]) > CHECK_ERROR_PCT or max(figures["loop_swing1_v"], figures["loop_swing2_v"]) > CHECK_SWING_V:
        print("error: the behavioural loop does not convert on the measured set", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
