"""In-band SNDR of a sampled record"""

import numpy as np

# Hann bins on each side of a coherent tone's own bin that carry its power
LOBE = 1


def _record(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 64:
        raise ValueError("the record must be one-dimensional with at least 64 samples")
    if not np.all(np.isfinite(samples)):
        raise ValueError("the record holds a non-finite sample")
    return samples


def spectrum(samples):
    """One-sided power per bin of the Hann-windowed record.

    The scale makes a coherent tone of amplitude A sum to A^2/2 over its three bins, and
    white noise of variance s^2 sum to s^2 over all bins.
    """
    samples = _record(samples)
    count = len(samples)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    transform = np.fft.rfft(samples * window)
    power = 2 * np.abs(transform) ** 2 / (count * np.sum(window**2))
    power[0] /= 2
    if count % 2 == 0:
        power[-1] /= 2
    return power


def sndr(samples, rate, centre, bandwidth, tones):
    """Signal to noise and distortion in dB within centre +/- bandwidth/2.

    Each tone must sit on a bin and inside the band. Its bin and LOBE bins either side are
    signal, and every other bin of the band is noise and distortion, scaled up to the whole
    band. Power outside the band counts for neither.
    """
    samples = _record(samples)
    count = len(samples)
    resolution = rate / count
    power = spectrum(samples)
    bins = np.arange(len(power))
    band = np.abs(bins * resolution - centre) <= bandwidth / 2
    if not np.any(band) or centre - bandwidth / 2 < 0 or centre + bandwidth / 2 > rate / 2:
        raise ValueError("the band does not lie within the record's spectrum")
    if len(tones) == 0:
        raise ValueError("at least one signal tone is needed")

    signal = np.zeros_like(band)
    for tone in tones:
        if abs(tone - centre) > bandwidth / 2:
            raise ValueError(f"the tone at {tone} Hz lies outside the band")
        position = tone / resolution
        if abs(position - round(position)) > 1e-6:
            raise ValueError(f"the tone at {tone} Hz is not on a bin of {resolution} Hz")
        signal |= np.abs(bins - round(position)) <= LOBE
    signal &= band
    noise = band & ~signal
    if not np.any(noise):
        raise ValueError("the tones leave no noise bin in the band")

    signal_power = np.sum(power[signal])
    noise_power = np.sum(power[noise]) * np.count_nonzero(band) / np.count_nonzero(noise)
    if noise_power == 0:
        return float("inf")
    return 10 * np.log10(signal_power / noise_power)
