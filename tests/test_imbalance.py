# Bridge imbalance estimator


import numpy as np
import pytest

from hoisense import design, imbalance
from hoisense.loop import F0, T, Pulses, Resonator, dac_phasor, map_weights, simulate

CARRIER = np.array([1.0, 1.0, -1.0, -1.0] * 64)
WEIGHTS = design.dac_weights()


def ideal_bits(phasor, count=256):
    """Real-valued bitstream whose fs/4 phasor is the given one, in CAR's frame."""
    return np.real(phasor * np.exp(1j * np.pi / 2 * np.arange(count)))


def packet_train_phasor(tau, vref=0.9, dcap=1e-12, points=20000):
    """fs/4 phasor per side of exponential packets, integrated over one carrier period."""
    period = 4 * T
    step = period / points
    times = (np.arange(8 * points) + 0.5) * step
    current = np.zeros_like(times)
    for edge in np.arange(-T / 2 - 8 * period, 8 * period, 2 * T):
        sign = 1.0 if round((edge + T / 2) / (2 * T)) % 2 == 0 else -1.0
        later = times >= edge
        current[later] += sign * dcap * vref / tau * np.exp(-(times[later] - edge) / tau)
    last = times >= 7 * period
    return 2 / period * np.sum(current[last] * np.exp(-2j * np.pi * F0 * times[last])) * step


def test_packet_train_of_80_ns_reads_0941_before_correction():
    print("\ncase 80 ns packet train, DR4")
    phasor = packet_train_phasor(80e-9)
    bits = ideal_bits(-phasor / dac_phasor(WEIGHTS[0], WEIGHTS[1], Pulses()))
    raw, _ = imbalance.estimate(bits, CARRIER, WEIGHTS, rin=0.0, q1=np.inf)
    corrected, residue = imbalance.estimate(bits, CARRIER, WEIGHTS, rin=10e3, bridge=8e-12, q1=np.inf)
    print(f"  in-phase {raw * 1e12:.4f} pF before correction, {corrected * 1e12:.4f} pF after, quadrature {residue * 1e12:.4f} pF")
    assert raw / 1e-12 == pytest.approx(0.941, abs=0.002)
    assert corrected / 1e-12 == pytest.approx(1.0, abs=0.002)
    assert abs(residue) < 0.002e-12


@pytest.mark.parametrize("dcap", [0.45e-12, -0.9e-12, 0.1e-12])
def test_behavioural_loop_is_recovered(dcap):
    resonator = Resonator(500e3, 400, 500e3, 12.7e3)
    weights = np.array(WEIGHTS)
    bits, carrier, _, _ = simulate(resonator, resonator, design.R12, weights, Pulses(), dcap, 256)
    value, residue = imbalance.estimate(bits, carrier, weights)
    error = (value - dcap) / imbalance.FULL_SCALE * 100
    print(f"\ncase loop model at {dcap * 1e12:+.2f} pF: {value * 1e12:+.4f} pF, error {error:+.3f}% FS")
    assert abs(error) < 1.5
    assert abs(residue) < 0.05e-12


def test_carrier_one_clock_late_gives_the_quadrature():
    print("\ncase CAR one clock late")
    phasor = packet_train_phasor(20e-9)
    bits = ideal_bits(-phasor / dac_phasor(WEIGHTS[0], WEIGHTS[1], Pulses()))
    right, _ = imbalance.estimate(bits, CARRIER, WEIGHTS, q1=np.inf)
    late, quadrature = imbalance.estimate(bits, np.roll(CARRIER, 1), WEIGHTS, q1=np.inf)
    inverted, _ = imbalance.estimate(bits, -CARRIER, WEIGHTS, q1=np.inf)
    print(f"  right {right * 1e12:.4f} pF, late {late * 1e12:.4f} + j{quadrature * 1e12:.4f} pF, inverted {inverted * 1e12:.4f} pF")
    assert right / 1e-12 == pytest.approx(1.0, abs=0.002)
    assert abs(late) < 0.01e-12 and abs(abs(quadrature) - 1e-12) < 0.01e-12
    assert inverted == pytest.approx(-right, rel=1e-9)


def test_garbled_inputs_raise():
    print("\ncase garbled bitstream and CAR")
    bits = np.ones(256)
    with pytest.raises(ValueError, match="equal length"):
        imbalance.estimate(bits[:200], CARRIER, WEIGHTS)
    with pytest.raises(ValueError, match="too few"):
        imbalance.estimate(bits[:90], CARRIER[:90], WEIGHTS)
    broken = CARRIER.copy()
    broken[100] = -broken[100]
    with pytest.raises(ValueError, match="square wave"):
        imbalance.estimate(bits, broken, WEIGHTS)
    with pytest.raises(ValueError, match="non-finite"):
        imbalance.estimate(np.where(np.arange(256) == 7, np.nan, bits), CARRIER, WEIGHTS)
    with pytest.raises(ValueError, match=r"\+1 or -1"):
        imbalance.estimate(bits, CARRIER * 0.5, WEIGHTS)


def test_finite_first_resonator_q_is_in_the_design_gain():
    print("\ncase loop model with Q1 = 300, 1024 cycles")
    first = Resonator(500e3, 300, 500e3, design.RN)
    second = Resonator(500e3, 400, 500e3, design.RN)
    dcap = -0.9e-12
    bits, carrier, _, _ = simulate(first, second, design.R12, np.array(WEIGHTS), Pulses(), dcap, 1024)
    with_q, _ = imbalance.estimate(bits, carrier, WEIGHTS, q1=300)
    without_q, _ = imbalance.estimate(bits, carrier, WEIGHTS, q1=np.inf)
    print(f"  {with_q / dcap:.5f} of the truth with Q1 in the gain, {without_q / dcap:.5f} without")
    assert with_q / dcap == pytest.approx(1.0, abs=0.0015)
    assert without_q / dcap == pytest.approx(0.99, abs=0.002)
