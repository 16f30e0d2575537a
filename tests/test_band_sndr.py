# ------------------------------------------------------------------------------------------
# test_band_sndr.py  in-band SNDR of the tone run, on records with known answers
# ------------------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from model.spectrum import SpectrumError, band_sndr

COUNT, PERIODS, BAND = 512, 4, 16           # 40 kHz at 5.12 MS/s, 160 kHz band
FULL_SCALE = 0.6


def tone(amplitude, harmonics=(), noise=0.0, seed=1):
    n = np.arange(COUNT)
    record = amplitude * np.sin(2 * np.pi * PERIODS * n / COUNT + 0.3)
    for order, level in harmonics:
        record += level * np.sin(2 * np.pi * order * PERIODS * n / COUNT + order)
    return record + noise * np.random.default_rng(seed).standard_normal(COUNT)


def ideal_codes(amplitude=0.3):
    """DAC levels of the ideal loop: a1 = 1, a2 = 2, b1 = 1, b2 = 1/2, coupling weight -1, 16 levels."""
    thresholds = (np.arange(1, 16) - 8) * 0.08
    x1 = x2 = e = u2 = 0.0
    levels = []
    for n in range(COUNT + 64):
        y = u2 + x1 + 0.5 * x2 - e
        v = (2 * np.count_nonzero(y > thresholds) - 15) / 15 * FULL_SCALE
        e = v - y
        u1 = amplitude * math.sin(2 * math.pi * PERIODS * n / COUNT)
        u2 = amplitude * math.sin(2 * math.pi * PERIODS * (n + 0.5) / COUNT)
        x1 += u1 - v
        x2 += 2 * x1
        levels.append(v)
    return np.array(levels[64:])


def test_white_noise_of_known_power():
    # a 0.3 V tone over 1 mV rms of white noise: the band keeps 12 of the 256 bins' noise
    # (bins 2 to 16 less the tone's 3), and the window weighs tone and noise alike
    sndrs = [band_sndr(tone(0.3, noise=1e-3, seed=seed), PERIODS, BAND)[0] for seed in range(20)]
    expected = 10 * math.log10(0.3**2 / 2 / (1e-3**2 * 12 / 256))
    assert np.mean(sndrs) == pytest.approx(expected, abs=1.0)


def test_doubled_noise_costs_six_db():
    quiet = band_sndr(tone(0.3, noise=1e-3), PERIODS, BAND)[0]
    loud = band_sndr(tone(0.3, noise=2e-3), PERIODS, BAND)[0]
    assert quiet - loud == pytest.approx(6.02, abs=0.05)


def test_harmonics_are_read_apart():
    sndr, (h2, h3) = band_sndr(tone(0.3, harmonics=[(2, 0.3e-3), (3, 0.3e-4)]), PERIODS, BAND)
    assert h2 == pytest.approx(-60.0, abs=0.01)
    assert h3 == pytest.approx(-80.0, abs=0.01)
    assert sndr == pytest.approx(60.0, abs=0.05)


def test_ideal_loop_sets_the_analysis_floor():
    # the ideal loop at -6 dBFS reads above 78 dB: the analysis can show the 68 dB row with room
    sndr, (h2, h3) = band_sndr(ideal_codes(), PERIODS, BAND)
    assert sndr > 78
    assert h2 < -80 and h3 < -80


def test_garbled_records_fail():
    with pytest.raises(SpectrumError):
        band_sndr(tone(0.3)[:20], PERIODS, BAND)
    with pytest.raises(SpectrumError):
        band_sndr(np.append(tone(0.3)[:-1], np.nan), PERIODS, BAND)
    with pytest.raises(SpectrumError):
        band_sndr(tone(0.0, noise=1e-3), PERIODS, BAND)
    with pytest.raises(SpectrumError):
        band_sndr(tone(0.3), 4.5, BAND)
