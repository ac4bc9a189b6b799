# In-band SNDR measurement

import numpy as np
import pytest

from hoisense import sndr

RATE = 2e6
CENTRE = RATE / 4
BAND = 1e3


def noisy_tone(count, amplitude, sigma, tone, seed=3, extra=()):
    times = np.arange(count) / RATE
    record = amplitude * np.cos(2 * np.pi * tone * times + 0.3)
    for frequency, size in extra:
        record += size * np.cos(2 * np.pi * frequency * times)
    return record + np.random.default_rng(seed).normal(0, sigma, count)


def expected_db(amplitude, sigma, band=BAND):
    return 10 * np.log10(amplitude**2 / 2 / (sigma**2 * band / (RATE / 2)))


def test_tone_power_sums_to_half_amplitude_squared():
    print("\ncase coherent tone of amplitude 0.7 on bin 16391")
    count = 1 << 16
    power = sndr.spectrum(0.7 * np.cos(2 * np.pi * 16391 * np.arange(count) / count))
    assert np.sum(power[16390:16393]) == pytest.approx(0.7**2 / 2, rel=1e-9)
    assert np.sum(power) - np.sum(power[16390:16393]) < 1e-20


def test_white_noise_sums_to_its_variance():
    print("\ncase white noise of sigma 0.2")
    power = sndr.spectrum(np.random.default_rng(5).normal(0, 0.2, 1 << 16))
    assert np.sum(power) == pytest.approx(0.04, rel=0.02)


@pytest.mark.parametrize("amplitude, sigma", [(1.0, 1e-3), (0.01, 1e-4), (0.5, 0.02)])
def test_known_snr(amplitude, sigma):
    count = 1 << 20
    tone = CENTRE + 57 * RATE / count
    wanted = expected_db(amplitude, sigma)
    measured = sndr.sndr(noisy_tone(count, amplitude, sigma, tone), RATE, CENTRE, BAND, [tone])
    print(f"\ncase amplitude {amplitude}, sigma {sigma}: {measured:.2f} dB against {wanted:.2f} dB")
    assert measured == pytest.approx(wanted, abs=0.4)


def test_factor_of_two_in_amplitude_and_noise():
    print("\ncase amplitude and noise each doubled")
    count = 1 << 20
    tone = CENTRE - 101 * RATE / count
    base = sndr.sndr(noisy_tone(count, 0.5, 0.01, tone), RATE, CENTRE, BAND, [tone])
    louder = sndr.sndr(noisy_tone(count, 1.0, 0.01, tone), RATE, CENTRE, BAND, [tone])
    noisier = sndr.sndr(noisy_tone(count, 0.5, 0.02, tone), RATE, CENTRE, BAND, [tone])
    print(f"  {base:.2f} dB, amplitude x2 {louder:.2f} dB, noise x2 {noisier:.2f} dB")
    assert louder - base == pytest.approx(6.02, abs=0.05)
    assert noisier - base == pytest.approx(-6.02, abs=0.05)
    assert abs(louder - expected_db(0.5, 0.01)) > 5
    assert abs(noisier - expected_db(0.5, 0.01)) > 5


def test_two_sidebands_count_together():
    print("\ncase two equal sidebands 7 bins either side of fs/4")
    count = 1 << 20
    offset = 7 * RATE / count
    record = noisy_tone(count, 0.3, 0.002, CENTRE + offset, extra=[(CENTRE - offset, 0.3)])
    measured = sndr.sndr(record, RATE, CENTRE, BAND, [CENTRE - offset, CENTRE + offset])
    assert measured == pytest.approx(expected_db(0.3 * np.sqrt(2), 0.002), abs=0.4)


def test_out_of_band_power_is_not_counted():
    print("\ncase a large tone 5 kHz above fs/4 beside an in-band one")
    count = 1 << 20
    tone = CENTRE + 57 * RATE / count
    outside = CENTRE + 5e3 + 3 * RATE / count
    clean = sndr.sndr(noisy_tone(count, 0.1, 1e-3, tone), RATE, CENTRE, BAND, [tone])
    crowded = sndr.sndr(noisy_tone(count, 0.1, 1e-3, tone, extra=[(outside, 1.0)]), RATE, CENTRE, BAND, [tone])
    print(f"  {clean:.2f} dB alone, {crowded:.2f} dB beside the outside tone")
    assert crowded == pytest.approx(clean, abs=0.01)
    with pytest.raises(ValueError, match="outside the band"):
        sndr.sndr(noisy_tone(count, 1.0, 1e-3, outside), RATE, CENTRE, BAND, [outside])


def test_tone_between_bins_is_refused():
    print("\ncase a tone half a bin off")
    count = 1 << 16
    tone = CENTRE + 7.5 * RATE / count
    with pytest.raises(ValueError, match="not on a bin"):
        sndr.sndr(noisy_tone(count, 1.0, 1e-3, tone), RATE, CENTRE, BAND, [tone])


@pytest.mark.parametrize("record, match", [
    ([], "at least 64"),
    (np.zeros((2, 4096)), "one-dimensional"),
    (np.r_[np.ones(4095), np.nan], "non-finite"),
    (np.r_[np.ones(4095), np.inf], "non-finite"),
])
def test_bad_records_fail(record, match):
    print(f"\ncase bad record, expecting '{match}'")
    with pytest.raises(ValueError, match=match):
        sndr.sndr(record, RATE, CENTRE, BAND, [CENTRE])
    with pytest.raises(ValueError, match=match):
        sndr.spectrum(record)


def test_no_tone_fails():
    print("\ncase no signal tone given")
    with pytest.raises(ValueError, match="at least one"):
        sndr.sndr(np.ones(4096), RATE, CENTRE, BAND, [])
