"""Bridge imbalance from the bitstream"""

import numpy as np

from hoisense import design
from hoisense.loop import F0, T, Pulses, Resonator, dac_phasor

FULL_SCALE = 1e-12
SETTLE = 32


def bitstream_phasor(bits, carrier, settle=SETTLE):
    """fs/4 phasor of the bitstream relative to CAR, from CAR and CAR one clock late.

    A period-4 square wave sampled once a clock is exactly sqrt(2) cos(pi n/2 - pi/4),
    so CAR[n] - j CAR[n-1] is sqrt(2) exp(j(pi n/2 - pi/4)) in CAR's own phase.
    """
    bits = np.asarray(bits, dtype=float)
    carrier = np.asarray(carrier, dtype=float)
    if bits.ndim != 1 or bits.shape != carrier.shape:
        raise ValueError("bitstream and CAR must be one-dimensional and of equal length")
    if len(bits) < settle + 64:
        raise ValueError(f"{len(bits)} decisions are too few for a {settle}-cycle settle and a window")
    if not (np.all(np.isfinite(bits)) and np.all(np.isfinite(carrier))):
        raise ValueError("bitstream or CAR holds a non-finite value")
    if not np.all(np.isin(carrier, (-1.0, 1.0))):
        raise ValueError("CAR must be +1 or -1 at every decision")
    used = carrier[settle - 1 :]
    pattern = used[1:] * used[:-1]
    if np.any(np.convolve(pattern, [1, 1], "valid") != 0):
        raise ValueError("CAR is not a square wave at fs/4 over the correlation window")

    in_phase = carrier[settle:]
    quadrature = carrier[settle - 1 : -1]
    window = np.hanning(len(in_phase) + 2)[1:-1]
    bits = bits[settle:]
    reference = (in_phase - 1j * quadrature) / np.sqrt(2)
    # reference[n] is exp(j(pi n/2 - pi/4 - theta)); d's phasor D gives sum d conj(...) = D/2 per sample
    correlation = np.sum(window * bits * reference) / np.sum(window)
    return 2 * correlation * np.exp(-1j * np.pi / 4)


def design_gain(weights, pulses=Pulses(), vref=0.9, rin=2.5e3, bridge=8e-12, q1=design.Q_DESIGN):
    """Bitstream phasor per farad of imbalance, from the design's own values.

    The loop drives the comparator input's fs/4 part to zero, so the bridge current I and
    the bitstream phasor B meet H1 (I + D1 B) / R12 + D2 B = 0, with H1 the first resonator
    at f0 and D1, D2 the DAC phasors. The bridge's packets enter on the CLK falling edge
    half a clock before CAR's first +1 decision. An infinite q1 leaves B = -I / D1.
    """
    nrz1, rz1, nrz2, rz2 = weights
    w0 = 2 * np.pi * F0
    packet_phase = np.exp(-1j * w0 * (-T / 2))
    network = 1 / (1 + 1j * w0 * rin * bridge)
    input_per_farad = vref / T * packet_phase * network
    feedback = dac_phasor(nrz1, rz1, pulses)
    if np.isfinite(q1):
        first = Resonator(F0, q1, F0, design.RN).response(F0)
        feedback = feedback + dac_phasor(nrz2, rz2, pulses) * design.R12 / first
    return -input_per_farad / feedback


def estimate(bits, carrier, weights, pulses=Pulses(), vref=0.9, rin=2.5e3, bridge=8e-12, q1=design.Q_DESIGN):
    """Imbalance in farads (real part) and the quadrature residue in farads."""
    value = bitstream_phasor(bits, carrier) / design_gain(weights, pulses, vref, rin, bridge, q1)
    return value.real, value.imag
