# Real-number model against the behavioural loop

import copy
import json

import numpy as np
import pytest

from hoisense import design, imbalance, model
from hoisense.loop import F0, FS, T, Pulses, Resonator, simulate


@pytest.fixture(scope="module")
def verilator(tmp_path_factory):
    print("\nbuilding the model in Verilator")
    return model.build(tmp_path_factory.mktemp("verilator"), "verilator")


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    print("\nbuilding the model in Icarus")
    return model.build(tmp_path_factory.mktemp("icarus"), "icarus")


@pytest.fixture
def params():
    return model.design_parameters()


def test_design_parameters(params):
    print("\ncase design parameter set")
    assert model.validate(params)["source"] == "design"
    assert model.weights(params) == design.dac_weights()
    assert params["input"]["tau_s"] == pytest.approx(20e-9)
    assert params["noise"]["thermal_snr_db"] == pytest.approx(86.8, abs=0.05)


def test_parameter_file_round_trip(params, tmp_path):
    print("\ncase parameter file written and read back")
    path = tmp_path / "tt.json"
    model.save(params, path)
    assert model.load(path) == params


def garble(params, path, value):
    changed = copy.deepcopy(params)
    *parents, last = path.split(".")
    target = changed
    for key in parents:
        target = target[key]
    if value is KeyError:
        del target[last]
    else:
        target[last] = value
    return changed


@pytest.mark.parametrize("path, value, match", [
    ("resonator1.q", KeyError, "lacks q"),
    ("noise", KeyError, "lacks noise"),
    ("r12_ohm", "50k", "finite number"),
    ("resonator2.f0_hz", float("nan"), "finite number"),
    ("pulses_s.delay", True, "finite number"),
    ("trim.qtrim1", 3.0, "integer"),
    ("trim.ftrim2", 512, "9 bits"),
    ("source", "guess", "source must be"),
    ("corner", "", "non-empty"),
    ("dac_a.rz1", -12e-6, "sign"),
    ("dac_a.nrz2", -9.0, "amperes"),
    ("resonator1.f0_hz", 5e4, "not near"),
    ("resonator2.q", -300.0, "positive"),
    ("pulses_s.rz_stop", 2e-7, "rz_stop"),
    ("input.full_scale_f", 2e-12, "1e-12"),
    ("input.spare", 1.0, "unknown fields spare"),
])
def test_missing_or_garbled_field_fails(params, path, value, match):
    print(f"\ncase {path} set to {value!r}")
    with pytest.raises(model.ParameterError, match=match):
        model.validate(garble(params, path, value))


def test_garbled_file_fails(params, tmp_path):
    print("\ncase a truncated parameter file")
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(params)[:-20])
    with pytest.raises(model.ParameterError):
        model.load(path)
    with pytest.raises(model.ParameterError):
        model.load(tmp_path / "absent.json")


def test_model_refuses_a_missing_parameter(icarus, params, tmp_path):
    print("\ncase the model started without +r12")
    arguments = [item for item in model.plusargs(params) if not item.startswith("+r12=")]
    with pytest.raises(model.ModelError, match="r12"):
        model.execute([*icarus, "+cycles=8", "+bits=bits.txt", *arguments], tmp_path, "missing")


@pytest.mark.parametrize("dcap", [0.45e-12, -0.9e-12])
def test_bits_match_behavioural_loop(verilator, params, tmp_path, dcap):
    cycles = 256
    bits, carrier, _ = model.run(verilator, params, tmp_path, cycles, dcap=dcap, noise=False)
    resonator = Resonator(F0, design.Q_DESIGN, F0, design.RN)
    expected, expected_carrier, _, _ = simulate(resonator, resonator, design.R12, np.array(design.dac_weights()),
                                                Pulses(), dcap, cycles)
    differing = np.count_nonzero(bits != expected)
    value, _ = imbalance.estimate(bits, carrier, design.dac_weights())
    reference, _ = imbalance.estimate(expected, expected_carrier, design.dac_weights())
    print(f"\ncase {dcap * 1e12:+.2f} pF: {differing} of {cycles} bits differ, "
          f"{value * 1e12:+.5f} pF against {reference * 1e12:+.5f} pF")
    assert np.array_equal(carrier, expected_carrier)
    assert differing == 0
    assert value == pytest.approx(reference, abs=1e-4 * model.FULL_SCALE)


def test_icarus_matches_verilator(verilator, icarus, params, tmp_path):
    print("\ncase 120 decisions with noise in both simulators")
    runs = [model.run(command, params, tmp_path / name, 120, dcap=0.3e-12, noise=True, seed=11)
            for name, command in (("verilator", verilator), ("icarus", icarus))]
    assert np.array_equal(runs[0][0], runs[1][0])
    assert np.array_equal(runs[0][1], runs[1][1])


def test_ring_frequency_of_a_known_sinusoid():
    print("\ncase damped sinusoid at 493.21 kHz sampled at 4 MHz")
    times = np.arange(4000) * T / 2
    ring = 0.1 * np.exp(-times / 200e-6) * np.cos(2 * np.pi * 493.21e3 * times + 1.0)
    assert model.ring_frequency(times, ring) == pytest.approx(493.21e3, rel=1e-7)
    assert model.ring_frequency(times, ring, nominal=480e3) == pytest.approx(493.21e3, rel=1e-7)
    with pytest.raises(ValueError):
        model.ring_frequency(times[:10], ring[:10])
    with pytest.raises(ValueError):
        model.ring_frequency(times, np.where(times > 1e-4, np.nan, ring))


@pytest.mark.parametrize("simulator, cycles", [("verilator", 1000), ("icarus", 300)])
def test_pole_pair_rings_at_f0(verilator, icarus, params, tmp_path, simulator, cycles):
    command = verilator if simulator == "verilator" else icarus
    params["resonator1"].update(f0_hz=487.3e3, q=400.0)
    # Test mode with a damped first resonator and no limit leaves the bare pole pair
    _, _, trace = model.run(command, params, tmp_path, cycles, test=True, trace=True, noise=False,
                            kick=model.limit_kick(params), test_q1=400.0, test_limit=1e6)
    frequency = model.ring_frequency(trace[:, 0] * 1e-9, trace[:, 1], nominal=487.3e3)
    error = 100 * (frequency / 487.3e3 - 1)
    print(f"\ncase {simulator}: pole pair at 487.3 kHz, Q 400 rings at {frequency:.2f} Hz ({error:+.5f}%)")
    assert abs(error) < 0.05


def test_test_mode_oscillates_at_f0(verilator, params, tmp_path):
    params["resonator1"]["f0_hz"] = 0.97 * F0
    error, frequency = model.centre_frequency(params, tmp_path, "verilator", command=verilator)
    bits, carrier, _ = model.run(verilator, params, tmp_path, 1025, test=True, noise=True, kick=model.limit_kick(params))
    toggles = np.count_nonzero(np.diff(bits[-513:]))
    print(f"\ncase test mode at 485 kHz: {error:+.5f}%, {toggles} toggles in 512 cycles")
    assert abs(error) < 0.01
    assert np.all(carrier == carrier[0])
    assert toggles == pytest.approx(2 * 0.97 * F0 * 512 * T, abs=1.5)


def test_centre_frequency_in_icarus(icarus, params, tmp_path):
    print("\ncase centre-frequency check in Icarus, shortened")
    error, _ = model.centre_frequency(params, tmp_path, "icarus", command=icarus, settle=100, cycles=300)
    assert abs(error) < 0.01


def test_noiseless_sndr_is_high(verilator, params, tmp_path):
    print("\ncase SNDR at 0.5 FS without noise")
    results, peak = model.sndr_sweep(params, tmp_path, amplitudes=(0.5,), command=verilator, noise=False)
    assert peak > 100


def test_noise_sets_the_snr(verilator, params, tmp_path):
    print("\ncase SNDR at full scale with the input noise")
    _, peak = model.sndr_sweep(params, tmp_path, amplitudes=(1.0,), command=verilator, noise=True)
    # A sine of the imbalance puts half the power of a steady full-scale carrier into its sidebands
    expected = params["noise"]["thermal_snr_db"] - 10 * np.log10(2)
    print(f"  expected about {expected:.1f} dB from the noise alone")
    assert peak == pytest.approx(expected, abs=1.5)


@pytest.mark.parametrize("dcap", [0.45e-12, -0.9e-12])
def test_conversion_recovers_the_imbalance(verilator, params, tmp_path, dcap):
    print(f"\ncase 256-cycle conversion at {dcap * 1e12:+.2f} pF")
    _, _, error = model.conversion(params, tmp_path, dcap, command=verilator)
    assert abs(error) < 0.1


def test_sndr_record_is_coherent():
    print("\ncase sweep tone on a bin of the record")
    tone = model.TONE_BINS * FS / model.RECORD
    assert (F0 + tone) / (FS / model.RECORD) == pytest.approx(round((F0 + tone) / (FS / model.RECORD)))
    assert tone < model.BAND / 2
