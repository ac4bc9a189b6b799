"""Continuous-time bandpass loop"""

import warnings
from dataclasses import dataclass

import numpy as np
from scipy import linalg, signal

FS = 2e6
T = 1 / FS
F0 = FS / 4


@dataclass
class Resonator:
    """Single-amplifier resonator, current in, voltage out (per side)."""

    f0: float
    q: float
    zero_hz: float
    gain_ohm: float

    def tf(self):
        w0 = 2 * np.pi * self.f0
        wz = 2 * np.pi * self.zero_hz
        num = [self.gain_ohm / wz, self.gain_ohm]
        den = [1 / w0**2, 1 / (w0 * self.q), 1.0]
        return num, den

    def response(self, freq_hz):
        num, den = self.tf()
        s = 2j * np.pi * np.asarray(freq_hz)
        return np.polyval(num, s) / np.polyval(den, s)


@dataclass
class Pulses:
    """DAC pulse edges relative to the comparator's decision (CLK rising edge)."""

    # Comparator, latch and DAC switch together: 1.0 ns at tt, 0.8 ns at ff_hot and 1.6 ns at ss_cold
    delay: float = 1.1e-9
    rz_start: float = T / 2
    rz_stop: float = T


def ntf_prototype(h_inf=1.5):
    """Fourth-order bandpass NTF with both zero pairs at fs/4.

    A second-order maximally flat lowpass NTF is designed for the out-of-band
    gain and moved to fs/4 by z -> -z^2, which keeps the gain profile.
    """

    def lowpass(cutoff):
        _, poles, _ = signal.butter(2, cutoff, "high", output="zpk")
        return np.poly(poles)

    def peak(cutoff):
        den = lowpass(cutoff)
        w = np.linspace(0, np.pi, 4001)
        z = np.exp(1j * w)
        return np.max(np.abs((z - 1) ** 2 / np.polyval(den, z)))

    low, high = 1e-3, 0.99
    for _ in range(80):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if peak(middle) < h_inf else (low, middle)
    a = lowpass(0.5 * (low + high))

    # z -> -z^2 on (z^2 + a1 z + a2) gives z^4 - a1 z^2 + a2
    denominator = np.array([1.0, 0.0, -a[1], 0.0, a[2]])
    numerator = np.array([1.0, 0.0, 2.0, 0.0, 1.0])
    return numerator, denominator


def loop_impulse(numerator, denominator, count):
    """Samples l[1..count] of L(z) = 1/NTF - 1."""
    difference = np.polysub(denominator, numerator)
    with warnings.catch_warnings():
        # L(z) has no z^4 term, which dimpulse reports as a bad coefficient and handles
        warnings.simplefilter("ignore", signal.BadCoefficients)
        _, response = signal.dimpulse((difference, numerator, 1), n=count + 1)
    return np.squeeze(response)[1:]


def state_space(first, second, r12):
    """Both resonators in cascade; inputs are DAC1 current, DAC2 current and the bridge current."""
    with warnings.catch_warnings():
        # The numerator's leading term is small in these units, which tf2ss reports but handles
        warnings.simplefilter("ignore", signal.BadCoefficients)
        a1, b1, c1, _ = signal.tf2ss(*first.tf())
        a2, b2, c2, _ = signal.tf2ss(*second.tf())
    a = np.block([[a1, np.zeros((2, 2))], [b2 @ c1 / r12, a2]])
    b_dac1 = np.vstack([b1, np.zeros((2, 1))])
    b_dac2 = np.vstack([np.zeros((2, 1)), b2])
    c_out = np.hstack([np.zeros((1, 2)), c2])
    c_first = np.hstack([c1, np.zeros((1, 2))])
    return a, b_dac1, b_dac2, c_out, c_first


def pulse_response(a, b, c, start, stop, count):
    """Output at t = nT, n = 1..count, for a unit current pulse from start to stop."""
    samples = []
    identity = np.eye(a.shape[0])
    inverse = np.linalg.inv(a)

    def charged(duration):
        return inverse @ (linalg.expm(a * duration) - identity) @ b

    for n in range(1, count + 1):
        t = n * T
        if t <= start:
            samples.append(0.0)
            continue
        state = charged(min(t, stop) - start)
        if t > stop:
            state = linalg.expm(a * (t - stop)) @ state
        samples.append((c @ state).item())
    return np.array(samples)


def map_weights(first, second, r12, pulses, h_inf=1.5, count=48):
    """DAC weights (A per side, NRZ1 RZ1 NRZ2 RZ2) whose sampled pulse responses give the target NTF.

    The result is up to one common factor, since a one-bit quantizer sets no loop gain of its own.
    The returned weights are scaled to NRZ1 + RZ1 magnitude 1 and the residual is relative.
    """
    numerator, denominator = ntf_prototype(h_inf)
    target = loop_impulse(numerator, denominator, count)
    a, b1, b2, c, _ = state_space(first, second, r12)
    columns = [
        pulse_response(a, b1, c, pulses.delay, T + pulses.delay, count),
        pulse_response(a, b1, c, pulses.rz_start, pulses.rz_stop, count),
        pulse_response(a, b2, c, pulses.delay, T + pulses.delay, count),
        pulse_response(a, b2, c, pulses.rz_start, pulses.rz_stop, count),
    ]
    matrix = np.column_stack(columns)
    # The loop subtracts the DAC, so its sampled response is -l[n]
    weights, *_ = np.linalg.lstsq(matrix, -target, rcond=None)
    residual = np.linalg.norm(matrix @ weights + target) / np.linalg.norm(target)
    return weights, residual, (numerator, denominator)


def pulse_phasor(start, stop, amplitude=1.0):
    """Fourier integral of a rectangular pulse at fs/4."""
    w0 = 2 * np.pi * F0
    return amplitude * (np.exp(-1j * w0 * start) - np.exp(-1j * w0 * stop)) / (1j * w0)


def dac_phasor(nrz, rz, pulses):
    """fs/4 current phasor of one resonator's DAC per unit phasor of the bitstream, per side."""
    return (pulse_phasor(pulses.delay, T + pulses.delay, nrz) + pulse_phasor(pulses.rz_start, pulses.rz_stop, rz)) / T


def simulate(first, second, r12, weights, pulses, dcap, cycles, vref=0.9, tau=20e-9, substeps=8):
    """Behavioural run of the loop with the bridge's charge packets.

    Returns the bitstream, CAR at each decision, and the peak output of each resonator (per side).
    EXC_P rises on the CLK falling edge before each pair of +1 CAR samples.
    """
    a, b1, b2, c_out, c_first = state_space(first, second, r12)
    order = a.shape[0]
    a_full = np.zeros((order + 1, order + 1))
    a_full[:order, :order] = a
    a_full[:order, order:] = b1
    a_full[order, order] = -1 / tau
    b_full = np.vstack([np.hstack([b1, b2]), np.zeros((1, 2))])

    def step(duration):
        top = np.zeros((order + 3, order + 3))
        top[: order + 1, : order + 1] = a_full * duration
        top[: order + 1, order + 1 :] = b_full * duration
        both = linalg.expm(top)
        return both[: order + 1, : order + 1], both[: order + 1, order + 1 :]

    # An RZ pulse that ends after the next CLK rising edge runs on into the next clock with the
    # bit it started with. The bridge's edge at T/2 always starts a piece, so a late RZ start cannot hide it.
    if not (0 <= pulses.delay < T / 2 and 0 < pulses.rz_start < T and pulses.rz_start < pulses.rz_stop < pulses.rz_start + T):
        raise ValueError(f"pulse edges {pulses} do not fit one clock")
    overrun = max(pulses.rz_stop - T, 0.0)
    edges = sorted({0.0, overrun, pulses.delay, T / 2, pulses.rz_start, min(pulses.rz_stop, T), T})
    pieces = []
    for start, stop in zip(edges[:-1], edges[1:]):
        pieces.append((start, [step((stop - start) / substeps)] * substeps))

    nrz1, rz1, nrz2, rz2 = weights
    state = np.zeros(order + 1)
    previous = 1.0
    bits, carrier, peak_first, peak_out = [], [], 0.0, 0.0
    packet = dcap * vref / tau
    for n in range(cycles):
        bit = 1.0 if (c_out @ state[:order]).item() >= 0 else -1.0
        car = 1.0 if (n % 4) in (0, 1) else -1.0
        bits.append(bit)
        carrier.append(car)
        for start, steps in pieces:
            if abs(start - T / 2) < 1e-15 and n % 2 == 1:
                # EXC edges on the CLK falling edge; next CAR sample flips sign
                next_car = 1.0 if ((n + 1) % 4) in (0, 1) else -1.0
                state[order] += packet * (next_car - car) / 2 * 1.0
            nrz_bit = previous if start < pulses.delay else bit
            if pulses.rz_start <= start < pulses.rz_stop:
                rz_bit = bit
            elif start < overrun:
                rz_bit = previous
            else:
                rz_bit = 0.0
            drive = np.array([nrz1 * nrz_bit + rz1 * rz_bit, nrz2 * nrz_bit + rz2 * rz_bit])
            for matrix, gain in steps:
                state = matrix @ state + gain @ drive
                peak_first = max(peak_first, abs((c_first @ state[:order]).item()))
                peak_out = max(peak_out, abs((c_out @ state[:order]).item()))
        previous = bit
    return np.array(bits), np.array(carrier), peak_first, peak_out
