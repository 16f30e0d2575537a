# ------------------------------------------------------------------------------------------
# spectrum.py  harmonic distortion of a coherently sampled tone
# ------------------------------------------------------------------------------------------
import math

import numpy as np


class SpectrumError(Exception):
    """The samples can't give the figure."""


FIT_CONDITION = 3.0     # largest condition number of harmonic_fit's design matrix


def read_table(path):
    """(n, 2) array of a wrdata file of two-column rows under a header of two names."""
    try:
        lines = path.read_text().split("\n")
    except OSError as problem:
        raise SpectrumError(f"no samples: {problem}") from None
    if not lines[0].strip() or len(lines[0].split()) != 2:
        raise SpectrumError(f"{path} has no header of two columns")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if any(len(row) != 2 for row in rows):
        raise SpectrumError(f"{path} has rows of other than two columns")
    try:
        return np.array([[float(word) for word in row] for row in rows]).reshape(-1, 2)
    except ValueError:
        raise SpectrumError(f"{path} has a line that is not numbers") from None


def read_samples(path, count):
    """Sample values of a wrdata file of (cycle, sample) rows with a header, exactly count of them."""
    table = read_table(path)
    if len(table) != count:
        raise SpectrumError(f"{path} holds {len(table)} samples, {count} expected")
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


def read_turns(path):
    """Places in the tone's period (turns, 0 to 1) and values of a wrdata file of (turn, sample) rows
    with a header."""
    table = read_table(path)
    turns, values = table[:, 0], table[:, 1]
    if not np.all(np.isfinite(table)) or np.any(turns < 0) or np.any(turns >= 1) or np.any(np.diff(turns) <= 0):
        raise SpectrumError(f"{path} has turns outside 0 to 1 or out of order")
    return turns, values


def harmonic_fit(samples, turns, highest):
    """Amplitudes of harmonics 1..highest of a tone of known frequency, by least squares.

    turns holds each sample's place in the tone's period (0 to 1). The fit takes an offset and a
    cosine and a sine of each harmonic at those phases; for phases spread evenly over one period it
    gives the same amplitudes as the DFT. Phases that leave part of the period empty make the fit
    amplify the samples' own error, so such a record is refused.
    """
    samples = np.asarray(samples, dtype=float)
    turns = np.asarray(turns, dtype=float)
    if samples.ndim != 1 or turns.shape != samples.shape:
        raise SpectrumError("samples and turns are not two rows of one length")
    if not np.all(np.isfinite(samples)) or not np.all(np.isfinite(turns)):
        raise SpectrumError("a sample or a turn is not a number")
    unknowns = 2 * highest + 1
    if len(samples) < unknowns + 2:
        raise SpectrumError(f"{len(samples)} samples are too few for {highest} harmonics")
    phase = 2 * np.pi * turns
    columns = [np.ones_like(phase)]
    for k in range(1, highest + 1):
        columns += [np.cos(k * phase), np.sin(k * phase)]
    design = np.array(columns).T
    # evenly spread phases give sqrt(2); 0.94 of a period gives about 4, 0.87 about 17
    if np.linalg.cond(design) > FIT_CONDITION:
        raise SpectrumError("the samples' phases do not spread over the period: the harmonics can't be told apart")
    fit, _, _, _ = np.linalg.lstsq(design, samples, rcond=None)
    amplitudes = np.hypot(fit[1::2], fit[2::2])
    residual = np.sqrt(np.mean((samples - design @ fit) ** 2))
    if amplitudes[0] <= 0 or amplitudes[0] < 10 * max(amplitudes[1:].max(), residual):
        raise SpectrumError("the record holds no dominant tone at the fundamental")
    return amplitudes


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


def band_distortion(samples, periods, band_bins):
    """THD and SFDR in bins 2..band_bins of a record holding exactly `periods` periods of a tone,
    Hann window, as band_sndr reads it.

    Every component is the power of its bin and the two beside it, which is all of a coherent
    tone's power under the window. THD: harmonics 2, 3, ... whose bins lie in the band, against the
    fundamental, in dBc. SFDR: the fundamental against the largest three-bin power anywhere else in
    the band (a harmonic, another tone, or the noise), in dB. Also returned, the record's floor: the
    median three-bin power of the band away from the tone and its harmonics, in dBc, under which a
    harmonic can't be told from the noise (design review R29)."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise SpectrumError("the record is not a row of numbers")
    if periods != int(periods) or not 3 <= periods or 2 * periods + 1 > band_bins or 2 * band_bins > count:
        raise SpectrumError(f"{periods} periods and a band of {band_bins} bins do not fit {count} samples"
                            " with the second harmonic in the band")
    periods = int(periods)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    power = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2
    # three-bin power centred on each bin j of 3..band_bins-1, so that it stays inside bins 2..band_bins
    centres = np.arange(3, band_bins)
    triple = power[centres - 1] + power[centres] + power[centres + 1]
    signal = power[periods - 1:periods + 2].sum()
    band = power[2:band_bins + 1].sum()
    if signal <= 0 or signal < 0.5 * band:
        raise SpectrumError("the record holds no dominant tone at the fundamental bin")
    harmonics = list(range(2 * periods, band_bins, periods))
    thd = 10 * math.log10(max(sum(triple[h - 3] for h in harmonics), 1e-300) / signal)
    # the fundamental's own bins, and the windows that overlap them, are not a spur
    others = np.abs(centres - periods) > 2
    sfdr = 10 * math.log10(signal / max(triple[others].max(), 1e-300))
    quiet = others & np.all([np.abs(centres - h) > 2 for h in harmonics], axis=0)
    floor = 10 * math.log10(max(float(np.median(triple[quiet])), 1e-300) / signal)
    return thd, sfdr, floor
