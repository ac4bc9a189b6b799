# Model parameters from block simulations

import json

import numpy as np
import pytest

from hoisense import design, modelparams, polefit, spice
from hoisense.loop import F0, T, Pulses, Resonator, simulate

KEYS = {
    "corner": None,
    "source": None,
    "trim": {"ftrim1", "qtrim1", "ftrim2", "qtrim2"},
    "resonator1": {"f0_hz", "q", "zero_hz", "gain_ohm"},
    "resonator2": {"f0_hz", "q", "zero_hz", "gain_ohm"},
    "r12_ohm": None,
    "dac_a": {"nrz1", "rz1", "nrz2", "rz2"},
    "pulses_s": {"delay", "rz_start", "rz_stop"},
    "input": {"vref_v", "tau_s", "full_scale_f"},
    "noise": {"input_a_per_rthz", "thermal_snr_db"},
}


def ramp(times, edge, width):
    """0 before and 1 after an edge, with a straight ramp of the given width centred on it."""
    return np.clip((times - edge) / width + 0.5, 0.0, 1.0)


def dac_waveform(bits, nrz, rz, delay, rz_start, rz_stop, glitch=0.0, points_per_period=20000):
    """Per-side DAC current of ideal pulses with 0.3 ns ramps, and optional charge glitches at each NRZ flip."""
    count = len(bits)
    times = np.linspace(-T, (count + 1) * T, (count + 2) * points_per_period + 1)
    current = np.zeros_like(times)
    edges = np.arange(count) * T
    for k, bit in enumerate(bits):
        before = bits[k - 1] if k else bit
        current += nrz * (bit - before) * ramp(times, edges[k] + delay, 0.3e-9)
        current += rz * bit * (ramp(times, edges[k] + rz_start, 0.3e-9) - ramp(times, edges[k] + rz_stop, 0.3e-9))
        if bit != before:
            current += glitch * np.exp(-(((times - edges[k] - delay) / 0.1e-9) ** 2)) / (0.1e-9 * np.sqrt(np.pi))
    current += nrz * bits[0]
    return times, current, edges


def test_design_set_has_the_interface_and_design_values():
    print("\ncase design parameter set")
    parameters = json.loads(json.dumps(modelparams.design_parameters("ss_cold")))
    assert set(parameters) == set(KEYS)
    for key, fields in KEYS.items():
        if fields:
            assert set(parameters[key]) == fields, key
    assert parameters["source"] == "design" and parameters["corner"] == "ss_cold"
    assert parameters["resonator1"] == {"f0_hz": 500e3, "q": 400.0, "zero_hz": 500e3, "gain_ohm": 12.7e3}
    assert parameters["r12_ohm"] == 50e3
    assert [parameters["dac_a"][name] for name in ("nrz1", "rz1", "nrz2", "rz2")] == design.dac_weights()
    assert parameters["pulses_s"] == {"delay": 1.1e-9, "rz_start": T / 2, "rz_stop": T}
    assert parameters["input"] == {"vref_v": 0.9, "tau_s": pytest.approx(20e-9), "full_scale_f": 1e-12}
    assert parameters["noise"]["thermal_snr_db"] == pytest.approx(86.8, abs=0.1)


def test_first_order_numerator_matches_at_fs4():
    print("\ncase numerator of a gain and a zero, then with a second-order term")
    gain, zero = 12.7e3, 520e3
    numerator = (gain, gain / (2 * np.pi * zero))
    assert modelparams.first_order_numerator(numerator) == (pytest.approx(gain), pytest.approx(zero))

    # A second-order term is folded in where the loop runs
    wider = (gain, gain / (2 * np.pi * zero), -1e-10)
    found_gain, found_zero = modelparams.first_order_numerator(wider)
    s = 2j * np.pi * F0
    assert found_gain * (1 + s / (2 * np.pi * found_zero)) == pytest.approx(np.polyval(wider[::-1], s))

    # Signs come through
    assert modelparams.first_order_numerator((-gain, -gain / (2 * np.pi * zero))) == (pytest.approx(-gain), pytest.approx(zero))
    with pytest.raises(modelparams.MeasurementError):
        modelparams.first_order_numerator((gain,))
    with pytest.raises(modelparams.MeasurementError):
        modelparams.first_order_numerator((gain, np.nan))


def test_pole_fit_maps_back_to_the_resonator():
    print("\ncase Q 900 resonator behind a 60 MHz OTA pole, fitted and mapped")
    truth = Resonator(499.7e3, 900, 515e3, 12.8e3)
    freq = np.concatenate([np.geomspace(250e3, 1.1e6, 240), np.linspace(480e3, 520e3, 321)])
    freq = np.unique(freq)
    response = truth.response(freq) / (1 + 1j * freq / 60e6)
    entry = modelparams.resonator_entry(polefit.fit_resonator(freq, response))
    mapped = modelparams.as_resonator(entry)
    print(f"  f0 {entry['f0_hz']:.1f} Hz, Q {entry['q']:.1f}, zero {entry['zero_hz']:.0f} Hz, gain {entry['gain_ohm']:.1f} ohm")
    assert entry["f0_hz"] == pytest.approx(truth.f0, rel=1e-5)
    assert entry["q"] == pytest.approx(900, rel=0.01)
    assert mapped.response(F0) == pytest.approx(truth.response(F0) / (1 + 1j * F0 / 60e6), rel=1e-3)
    assert entry["gain_ohm"] == pytest.approx(12.8e3, rel=0.01)


def test_network_tau_of_a_pole():
    print("\ncase input network of 23.9 ns")
    freq = np.geomspace(250e3, 1.1e6, 100)
    transfer = 1 / (1 + 2j * np.pi * freq * 23.9e-9)
    tau, real_part = modelparams.network_tau(freq, transfer)
    assert tau == pytest.approx(23.9e-9, rel=1e-6) and real_part == pytest.approx(1.0)
    assert modelparams.network_tau(freq, 1 / (1 + 2j * np.pi * freq * 47.8e-9))[0] == pytest.approx(47.8e-9, rel=1e-6)
    with pytest.raises(modelparams.MeasurementError, match="not positive"):
        modelparams.network_tau(freq, np.conj(transfer))
    with pytest.raises(modelparams.MeasurementError, match="non-finite"):
        modelparams.network_tau(freq, np.where(freq > 6e5, np.nan, transfer))
    with pytest.raises(modelparams.MeasurementError, match="outside"):
        modelparams.network_tau(freq[60:], transfer[60:])
    with pytest.raises(modelparams.MeasurementError, match="equal"):
        modelparams.network_tau(freq, transfer[:-1])


def test_charge_of_a_known_pulse():
    print("\ncase charge of a 2 uA, 100 ns pulse with ramps, and partial windows")
    times = np.linspace(0, 500e-9, 5001)
    current = 2e-6 * (ramp(times, 100e-9, 1e-9) - ramp(times, 200e-9, 1e-9))
    assert modelparams.charge(times, current, 0, 500e-9) == pytest.approx(200e-15, rel=1e-6)
    assert modelparams.charge(times, current, 150.05e-9, 400e-9) == pytest.approx(2e-6 * 49.95e-9, rel=1e-6)
    with pytest.raises(modelparams.MeasurementError, match="outside"):
        modelparams.charge(times, current, 0, 600e-9)


def test_crossings():
    times = np.linspace(0, 1, 1001)
    values = np.sin(2 * np.pi * 2 * times)
    assert modelparams.rising_crossings(times, values, 0.0) == pytest.approx([0.5], abs=1e-9)
    assert modelparams.falling_crossings(times, values, 0.0) == pytest.approx([0.25, 0.75], abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_dac_pulses_of_known_edges(sign):
    print(f"\ncase DAC pair of -3.5 and +12 uA, delay 1.6 ns, RZ 250.8 to 500.6 ns, bits times {sign}")
    bits = sign * np.array(modelparams.PATTERN, dtype=float)
    times, current, edges = dac_waveform(bits, -3.5e-6, 12e-6, 1.6e-9, 250.8e-9, 500.6e-9)
    found = modelparams.dac_pulses(times, current, edges[1:-1], bits[1:-1])
    print(f"  NRZ {found['nrz'] * 1e6:.4f} uA, RZ {found['rz'] * 1e6:.4f} uA, delay {found['delay'] * 1e9:.4f} ns, "
          f"RZ {found['rz_start'] * 1e9:.4f} to {found['rz_stop'] * 1e9:.4f} ns")
    assert found["nrz"] == pytest.approx(-3.5e-6, rel=1e-4)
    assert found["rz"] == pytest.approx(12e-6, rel=1e-4)
    assert found["delay"] == pytest.approx(1.6e-9, abs=2e-12)
    assert found["rz_start"] == pytest.approx(250.8e-9, abs=2e-12)
    assert found["rz_stop"] == pytest.approx(500.6e-9, abs=2e-12)


def test_dac_glitch_charge_moves_the_nrz_edge():
    print("\ncase 2 fC at each NRZ flip against a 7 uA step")
    bits = np.array(modelparams.PATTERN, dtype=float)
    times, current, edges = dac_waveform(bits, -3.5e-6, 12e-6, 1.6e-9, 250.8e-9, 500.6e-9)
    # A glitch that always adds charge in the new bit's direction looks like an earlier edge
    glitch = np.zeros_like(current)
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            glitch += 2e-15 * bits[k] * -1 * np.exp(-(((times - edges[k] - 1.6e-9) / 0.1e-9) ** 2)) / (0.1e-9 * np.sqrt(np.pi))
    found = modelparams.dac_pulses(times, current + glitch, edges[1:-1], bits[1:-1])
    print(f"  delay {found['delay'] * 1e9:.4f} ns")
    # NRZ carries -3.5 uA per unit bit, so a step is 7 uA and 2 fC is 0.286 ns
    assert found["delay"] == pytest.approx(1.6e-9 - 2e-15 / 7e-6, abs=5e-12)


def test_dac_pulses_refuse_garbled_input():
    print("\ncase garbled DAC waveforms")
    bits = np.array(modelparams.PATTERN, dtype=float)
    times, current, edges = dac_waveform(bits, -3.5e-6, 12e-6, 1.6e-9, 250.8e-9, 500.6e-9)
    with pytest.raises(modelparams.MeasurementError, match="non-finite"):
        modelparams.dac_pulses(times, np.where(times > 3e-6, np.nan, current), edges[1:-1], bits[1:-1])
    with pytest.raises(modelparams.MeasurementError, match="one bit"):
        modelparams.dac_pulses(times, current, edges[1:-1], bits[1:-2])
    with pytest.raises(modelparams.MeasurementError, match="keep and flip"):
        modelparams.dac_pulses(times, current, edges[1:-1], np.ones(len(bits) - 2))
    with pytest.raises(modelparams.MeasurementError, match="missing"):
        modelparams.dac_pulses(times, current[:-5], edges[1:-1], bits[1:-1])
    with pytest.raises(modelparams.MeasurementError, match="too small"):
        modelparams.dac_pulses(times, 0 * current, edges[1:-1], bits[1:-1])
    with pytest.raises(modelparams.MeasurementError, match="period"):
        modelparams.dac_pulses(times, current, edges[1:-1] * 1.1, bits[1:-1])


def test_packet_vref_and_centroid():
    print("\ncase exponential packets of 0.9 pC per pF, 24 ns, alternating sign")
    tau, vref, dcap = 24e-9, 0.9, 1e-12
    times = np.linspace(0, 8e-6, 800001)
    current = np.zeros_like(times)
    edges = 0.5e-6 + 2 * T * np.arange(7)
    signs = np.array([1, -1, 1, -1, 1, -1, 1], dtype=float)
    for edge, sign in zip(edges, signs):
        later = times >= edge
        current[later] += sign * dcap * vref / tau * np.exp(-(times[later] - edge) / tau)
    found, centroid, spread = modelparams.packet_vref(times, current, edges, signs, dcap)
    assert found == pytest.approx(0.9, rel=1e-3)
    assert centroid == pytest.approx(tau, rel=1e-3)
    assert spread < 1e-3
    with pytest.raises(modelparams.MeasurementError, match="wrong sign"):
        modelparams.packet_vref(times, current, edges, -signs, dcap)
    with pytest.raises(modelparams.MeasurementError, match="sign of"):
        modelparams.packet_vref(times, current, edges, signs[:-1], dcap)


def test_thermal_snr_and_noise_referral():
    print("\ncase SNR of 1 pA/rtHz against a full-scale bridge in 1 kHz")
    signal = 1e-12 * 0.9 * 2e6 / np.sqrt(2)
    assert modelparams.thermal_snr_db(1e-12, 0.9, 0.0) == pytest.approx(20 * np.log10(signal / (1e-12 * np.sqrt(1e3))))
    assert modelparams.thermal_snr_db(2e-12, 0.9, 0.0) == pytest.approx(modelparams.thermal_snr_db(1e-12, 0.9, 0.0) - 6.0206, abs=1e-3)
    with_network = modelparams.thermal_snr_db(1e-12, 0.9, 20e-9)
    assert with_network == pytest.approx(modelparams.thermal_snr_db(1e-12, 0.9, 0.0) + 20 * np.log10(1 / abs(1 + 2j * np.pi * F0 * 20e-9)))
    with pytest.raises(modelparams.MeasurementError):
        modelparams.thermal_snr_db(-1e-12, 0.9, 20e-9)

    freq = np.array([498e3, 499e3, 500e3, 501e3, 502e3])
    assert modelparams.refer_noise(freq, np.full(5, 2e-12), 0.99) == pytest.approx(1.98e-12)
    with pytest.raises(modelparams.MeasurementError, match="g5v0d10v5"):
        modelparams.refer_noise(freq, np.array([2e-12, 2e-12, -1e-13, 2e-12, 2e-12]), 1.0)
    with pytest.raises(modelparams.MeasurementError, match="outside"):
        modelparams.refer_noise(freq[3:], np.full(2, 2e-12), 1.0)


def test_comparator_input_follows_the_pattern():
    print("\ncase block transient deck: comparator input at each decision")
    lines, control = modelparams.held_blocks(1.8)
    sources = {}
    for line in lines:
        if line.startswith(("vinp ", "vinn ")):
            values = [float(x) for x in line.split("pwl(")[1].rstrip(")").split()]
            sources[line.split()[0]] = (np.array(values[0::2]), np.array(values[1::2]))
    decisions = spice.FIRST_EDGE + spice.PERIOD * np.arange(len(modelparams.PATTERN))
    difference = np.interp(decisions, *sources["vinp"]) - np.interp(decisions, *sources["vinn"])
    assert np.sign(difference).tolist() == modelparams.PATTERN
    assert np.allclose(np.abs(difference), modelparams.INPUT_DIFFERENCE)
    assert any(line.startswith("tran ") for line in control)


def test_loop_converts_with_late_rz_edges():
    print("\ncase behavioural loop with RZ from 250.8 to 500.6 ns")
    parameters = modelparams.design_parameters()
    parameters["pulses_s"] = {"delay": 1.6e-9, "rz_start": 250.8e-9, "rz_stop": 500.6e-9}
    error, swing1, swing2 = modelparams.loop_check(parameters)
    assert abs(error) < 1.0 and max(swing1, swing2) < modelparams.CHECK_SWING_V

    # Without its packets the loop would read zero, so a lost bridge edge shows as -45% FS
    assert abs(modelparams.loop_check(modelparams.design_parameters())[0]) < 0.5


def test_rz_overrun_is_carried_into_the_next_clock():
    print("\ncase RZ overrun: 0.6 ns past the edge moves the charge, not the count")
    resonator = Resonator(500e3, 400, 500e3, 12.7e3)
    weights = np.array(design.dac_weights())
    late = Pulses(delay=1.1e-9, rz_start=T / 2 + 0.6e-9, rz_stop=T + 0.6e-9)
    bits, carrier, _, _ = simulate(resonator, resonator, design.R12, weights, late, 0.45e-12, 128)
    on_time, _, _, _ = simulate(resonator, resonator, design.R12, weights, Pulses(), 0.45e-12, 128)
    assert np.mean(bits == on_time) > 0.7
    with pytest.raises(ValueError, match="fit one clock"):
        simulate(resonator, resonator, design.R12, weights, Pulses(rz_start=T / 2, rz_stop=1.6 * T), 0.45e-12, 8)


def test_flatten_and_source(tmp_path):
    print("\ncase figures as name = number, netlist kind")
    lines = modelparams.flatten({"corner": "tt", "input": {"vref_v": 0.9}, "trim": {"ftrim1": 257}})
    assert lines == ["input_vref_v = 0.9", "trim_ftrim1 = 257"]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench modelparams\n* resonator, extracted by the project\n* resonator\n")
    assert modelparams.source_kind(netlist) == "extracted"
    netlist.write_text("* resonator, extracted by Magic from the drawn layout\n")
    assert modelparams.source_kind(netlist) == "extracted"
    netlist.write_text("* Single-amplifier resonator\n")
    assert modelparams.source_kind(netlist) == "schematic"


def test_entry_fails_outside_signoff(monkeypatch, tmp_path, capsys):
    print("\ncase entry without the signoff environment")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert modelparams.main([str(tmp_path / "out.json")]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err
    assert not (tmp_path / "out.json").exists()
