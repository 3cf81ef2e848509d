import numpy as np


def _power_spectrum(samples, window):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 8 or not np.all(np.isfinite(samples)):
        raise ValueError("a spectrum needs one finite record of at least 8 samples")
    samples = samples - samples.mean()
    taper = np.hanning(len(samples)) if window else np.ones(len(samples))
    spectrum = np.abs(np.fft.rfft(samples * taper)) ** 2
    return spectrum / np.sum(taper**2)


def sfdr_db(samples):
    """SFDR of a coherent record: the tone's bin against the largest other bin (DC left out)."""
    power = _power_spectrum(samples, window=False)
    power[0] = 0.0
    tone = int(np.argmax(power))
    spurs = np.delete(power[1:], tone - 1)
    if spurs.max() <= 0:
        raise ValueError("the record has no spur to compare with")
    return 10 * np.log10(power[tone] / spurs.max())


def sndr_db(samples, sample_rate, band, tone_bins=3):
    """SNDR in the band from a Hann-windowed record; the tone takes its bin and tone_bins on each side."""
    power = _power_spectrum(samples, window=True)
    resolution = sample_rate / len(samples)
    last = int(band / resolution)
    if last < 2 * tone_bins + 4:
        raise ValueError("the record is too short for the band")
    inband = power[: last + 1].copy()
    inband[:3] = 0.0
    tone = int(np.argmax(inband))
    low, high = max(tone - tone_bins, 0), tone + tone_bins + 1
    signal = inband[low:high].sum()
    inband[low:high] = 0.0
    noise = inband.sum()
    if noise <= 0:
        raise ValueError("no noise in the band")
    return 10 * np.log10(signal / noise)
