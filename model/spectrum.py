# ------------------------------------------------------------------------------------------
# spectrum.py  harmonic distortion of a coherently sampled tone
# ------------------------------------------------------------------------------------------
import math

import numpy as np


class SpectrumError(Exception):
    """The samples can't give the figure."""


def read_samples(path, count):
    """Sample values of a wrdata file of (cycle, sample) rows with a header, exactly count of them."""
    try:
        lines = path.read_text().split("\n")
    except OSError as problem:
        raise SpectrumError(f"no samples: {problem}") from None
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not lines[0].strip() or len(lines[0].split()) != 2:
        raise SpectrumError(f"{path} has no header of two columns")
    if len(rows) != count:
        raise SpectrumError(f"{path} holds {len(rows)} samples, {count} expected")
    try:
        table = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise SpectrumError(f"{path} has a line that is not numbers") from None
    if table.ndim != 2 or table.shape[1] != 2:
        raise SpectrumError(f"{path} has rows of other than two columns")
    if not np.array_equal(table[:, 0], np.arange(count)):
        raise SpectrumError(f"{path} has cycles out of order")
    return table[:, 1]


def harmonic_amplitudes(samples, periods, highest):
    """Amplitudes of harmonics 1..highest of a tone of exactly `periods` periods in the record.

    The record is coherent, so harmonic k sits in bin k * periods and no window is needed.
    Harmonics that land above fs/2 are folded back to their alias bin.
    """
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if samples.ndim != 1 or count < 4 * highest:
        raise SpectrumError(f"{count} samples are too few for {highest} harmonics")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("a sample is not a number")
    if periods < 1 or periods != int(periods) or math.gcd(int(periods), count) != 1:
        raise SpectrumError(f"{periods} periods in {count} samples is not a coherent record")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) * 2 / count
    bins = [(k * int(periods)) % count for k in range(1, highest + 1)]
    bins = [min(b, count - b) for b in bins]
    if any(b in (0, count // 2) for b in bins[1:]):
        raise SpectrumError("a harmonic folds onto DC or fs/2")
    fundamental = spectrum[bins[0]]
    if fundamental <= 0 or fundamental < 10 * np.delete(spectrum, bins[0]).max():
        raise SpectrumError("the record holds no dominant tone at the fundamental bin")
    return np.array([spectrum[b] for b in bins])


def thd_of(amplitudes):
    """THD of harmonic amplitudes 2.. against the first, in dBc."""
    ratio = np.sum(amplitudes[1:] ** 2) / amplitudes[0] ** 2
    return 10 * math.log10(max(ratio, 1e-30))


def thd_dbc(samples, periods=1, highest=9):
    """THD of harmonics 2..highest against the fundamental, in dBc."""
    return thd_of(harmonic_amplitudes(samples, periods, highest))


def band_sndr(samples, periods, band_bins):
    """SNDR in bins 2..band_bins of a record holding exactly `periods` periods of a tone, Hann window.

    A coherent tone under a Hann window occupies its bin and the two beside it, so do its harmonics.
    Bins 0 and 1 hold the window's DC leakage and are left out. Returns the SNDR in dB and the
    levels of harmonics 2 and 3 in dBc (those that fall in the band)."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise SpectrumError("the record is not a row of numbers")
    if periods != int(periods) or not 3 <= periods or 3 * periods + 1 > band_bins or 2 * band_bins > count:
        raise SpectrumError(f"{periods} periods and a band of {band_bins} bins do not fit {count} samples")
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    power = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2
    signal = power[periods - 1:periods + 2].sum()
    band = power[2:band_bins + 1].sum()
    if signal <= 0 or signal < 0.5 * band:
        raise SpectrumError("the record holds no dominant tone at the fundamental bin")
    harmonics = [power[h * periods - 1:h * periods + 2].sum() for h in (2, 3)]
    rest = band - signal
    return 10 * math.log10(signal / max(rest, 1e-300)), [10 * math.log10(max(p, 1e-300) / signal) for p in harmonics]
