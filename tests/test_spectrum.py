# ------------------------------------------------------------------------------------------
# test_spectrum.py  THD of coherent records with known answers
# ------------------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from model.spectrum import (SpectrumError, band_distortion, harmonic_fit, read_samples, read_turns, thd_dbc,
                            thd_of)

COUNT = 128


def tone(harmonics, periods=1, count=COUNT, offset=0.01):
    """A record of sum(a_k sin(2 pi k periods n / count + k)), harmonics = {k: a_k}."""
    n = np.arange(count)
    return offset + sum(a * np.sin(2 * np.pi * k * periods * n / count + k) for k, a in harmonics.items())


def test_third_harmonic_at_minus_80_dbc():
    assert thd_dbc(tone({1: 0.3, 3: 0.3e-4})) == pytest.approx(-80.0, abs=0.01)


def test_second_and_ninth_add_as_power():
    expected = 10 * math.log10((1e-4**2 + 2e-5**2) / 0.15**2)
    assert thd_dbc(tone({1: 0.15, 2: 1e-4, 9: 2e-5})) == pytest.approx(expected, abs=0.01)


def test_factor_of_two_in_the_harmonic_shows():
    assert thd_dbc(tone({1: 0.3, 5: 2 * 0.3e-4})) == pytest.approx(-80.0 + 6.02, abs=0.01)


def test_tenth_harmonic_and_off_harmonic_bins_are_not_counted():
    clean = tone({1: 0.3, 3: 0.3e-4})
    n = np.arange(COUNT)
    spur = 0.3e-3 * np.sin(2 * np.pi * 10 * n / COUNT)
    assert thd_dbc(clean + spur) == pytest.approx(-80.0, abs=0.01)


def test_harmonics_sit_at_multiples_of_the_periods():
    record = tone({1: 0.3, 3: 0.3e-4}, periods=3)
    n = np.arange(COUNT)
    wrong_bin = 0.3e-3 * np.sin(2 * np.pi * 2 * n / COUNT)
    assert thd_dbc(record, periods=3) == pytest.approx(-80.0, abs=0.01)
    assert thd_dbc(record + wrong_bin, periods=3) == pytest.approx(-80.0, abs=0.01)
    with pytest.raises(SpectrumError):
        thd_dbc(record, periods=1)


def test_short_record_fails():
    with pytest.raises(SpectrumError):
        thd_dbc(tone({1: 0.3, 3: 1e-5}, count=20), periods=1)


def test_not_a_number_fails():
    record = tone({1: 0.3})
    record[17] = np.nan
    with pytest.raises(SpectrumError):
        thd_dbc(record)


def test_incoherent_record_fails():
    with pytest.raises(SpectrumError):
        thd_dbc(tone({1: 0.3}, periods=2), periods=2)


def test_noise_without_a_tone_fails():
    record = np.random.default_rng(5).normal(size=COUNT)
    with pytest.raises(SpectrumError):
        thd_dbc(record)


def write(path, rows, header="cycle sample"):
    path.write_text(header + "\n" + "".join(f" {c} {v}\n" for c, v in rows))
    return path


def test_reads_the_samples_of_a_wrdata_file(tmp_path):
    values = tone({1: 0.3, 3: 0.3e-4})
    path = write(tmp_path / "s.txt", [(f"{c:.9e}", f"{v:.9e}") for c, v in enumerate(values)])
    assert thd_dbc(read_samples(path, COUNT)) == pytest.approx(-80.0, abs=0.01)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpectrumError):
        read_samples(tmp_path / "none.txt", COUNT)


def test_short_file_fails(tmp_path):
    path = write(tmp_path / "s.txt", [(c, 0.1) for c in range(COUNT - 1)])
    with pytest.raises(SpectrumError):
        read_samples(path, COUNT)


def test_garbled_file_fails(tmp_path):
    rows = [(c, 0.1) for c in range(COUNT)]
    rows[40] = (40, "0.1q")
    with pytest.raises(SpectrumError):
        read_samples(write(tmp_path / "s.txt", rows), COUNT)
    rows[40] = (41, 0.1)
    with pytest.raises(SpectrumError):
        read_samples(write(tmp_path / "t.txt", rows), COUNT)
    with pytest.raises(SpectrumError):
        read_samples(write(tmp_path / "u.txt", [(c, 0.1) for c in range(COUNT)], header=""), COUNT)


# ---- least-squares fit at the tone's known phases (sampler_thd: 32 samples over one period)
SPREAD = 32


def phased(harmonics, turns, offset=0.01):
    """sum(a_k sin(2 pi k turn + k)) at the given turns, harmonics = {k: a_k}."""
    return offset + sum(a * np.sin(2 * np.pi * k * turns + k) for k, a in harmonics.items())


def test_fit_of_32_even_phases_reads_minus_80_dbc():
    turns = np.arange(SPREAD) / SPREAD
    assert thd_of(harmonic_fit(phased({1: 0.15, 2: 0.15e-4}, turns), turns, 9)) == pytest.approx(-80.0, abs=0.01)


def test_fit_shows_a_factor_of_two_and_adds_harmonics_as_power():
    turns = np.arange(SPREAD) / SPREAD
    amplitudes = harmonic_fit(phased({1: 0.15, 3: 2e-5, 9: 4e-5}, turns), turns, 9)
    assert amplitudes[0] == pytest.approx(0.15, rel=1e-9)
    assert amplitudes[2] == pytest.approx(2e-5, rel=1e-6)
    assert amplitudes[8] == pytest.approx(4e-5, rel=1e-6)
    assert thd_of(amplitudes) == pytest.approx(10 * math.log10((2e-5**2 + 4e-5**2) / 0.15**2), abs=0.01)


def test_fit_agrees_with_the_fft_of_the_whole_record():
    record = tone({1: 0.3, 2: 1e-4, 5: 3e-5})
    turns = np.arange(COUNT) / COUNT
    assert thd_of(harmonic_fit(record, turns, 9)) == pytest.approx(thd_dbc(record), abs=1e-6)


def test_fit_takes_uneven_phases_over_the_period():
    turns = np.sort(np.random.default_rng(3).uniform(0, 1, 48))
    assert thd_of(harmonic_fit(phased({1: 0.15, 2: 0.15e-4}, turns), turns, 9)) == pytest.approx(-80.0, abs=0.01)


def test_fit_over_part_of_the_period_fails():
    turns = 0.9 * np.arange(SPREAD) / SPREAD
    with pytest.raises(SpectrumError):
        harmonic_fit(phased({1: 0.15, 2: 0.15e-4}, turns), turns, 9)


def test_fit_of_too_few_samples_fails():
    turns = np.arange(18) / 18
    with pytest.raises(SpectrumError):
        harmonic_fit(phased({1: 0.15}, turns), turns, 9)


def test_fit_of_a_missing_or_garbled_sample_fails():
    turns = np.arange(SPREAD) / SPREAD
    record = phased({1: 0.15}, turns)
    record[5] = np.nan
    with pytest.raises(SpectrumError):
        harmonic_fit(record, turns, 9)
    with pytest.raises(SpectrumError):
        harmonic_fit(record[:-1], turns, 9)


def test_fit_of_noise_without_a_tone_fails():
    turns = np.arange(SPREAD) / SPREAD
    with pytest.raises(SpectrumError):
        harmonic_fit(np.random.default_rng(5).normal(size=SPREAD), turns, 9)


def test_reads_the_turns_of_a_wrdata_file(tmp_path):
    turns = np.arange(SPREAD) / SPREAD
    values = phased({1: 0.15, 2: 0.15e-4}, turns)
    path = write(tmp_path / "s.txt", [(f"{t:.9e}", f"{v:.9e}") for t, v in zip(turns, values)], header="turn sample")
    read, samples = read_turns(path)
    assert np.array_equal(read, np.round(turns, 9))
    assert thd_of(harmonic_fit(samples, read, 9)) == pytest.approx(-80.0, abs=0.01)


def test_garbled_or_missing_turns_file_fails(tmp_path):
    with pytest.raises(SpectrumError):
        read_turns(tmp_path / "none.txt")
    rows = [(c / SPREAD, 0.1) for c in range(SPREAD)]
    rows[7] = (7 / SPREAD, "0.1q")
    with pytest.raises(SpectrumError):
        read_turns(write(tmp_path / "s.txt", rows))
    rows[7] = (9 / SPREAD, 0.1)
    with pytest.raises(SpectrumError):
        read_turns(write(tmp_path / "t.txt", rows))
    with pytest.raises(SpectrumError):
        read_turns(write(tmp_path / "u.txt", [(c, 0.1) for c in range(SPREAD)]))


# ---- in-band THD and SFDR of a modulator's codes (model_thd: Hann window, bins 2..band) --------
LONG, CYCLES, BAND = 4096, 31, 128      # 31 periods in 4096 codes; the band of OSR 16 holds 128 bins


def in_band(harmonics, spurs=(), noise=0.0, count=LONG, periods=CYCLES, offset=0.01):
    """sum(a_k sin(2 pi k periods n / count + k)) plus tones {bin: a} and seeded white noise of rms `noise`."""
    n = np.arange(count)
    record = offset + sum(a * np.sin(2 * np.pi * k * periods * n / count + k) for k, a in harmonics.items())
    record += sum(a * np.sin(2 * np.pi * b * n / count + 0.7) for b, a in dict(spurs).items())
    return record + noise * np.random.default_rng(4).standard_normal(count)


def test_band_thd_and_sfdr_of_one_harmonic_at_minus_85_dbc():
    """H3 at 0.3e-85/20 V under a 0.3 V tone: THD -85 dBc and SFDR 85 dB, both within 0.01 dB."""
    thd, sfdr, _ = band_distortion(in_band({1: 0.3, 3: 0.3 * 10 ** (-85 / 20)}), CYCLES, BAND)
    assert thd == pytest.approx(-85.0, abs=0.01)
    assert sfdr == pytest.approx(85.0, abs=0.01)


def test_band_thd_and_sfdr_show_a_factor_of_two():
    """The same H3 twice as large: -78.98 dBc and 78.98 dB, 6.02 dB from the case above."""
    thd, sfdr, _ = band_distortion(in_band({1: 0.3, 3: 2 * 0.3 * 10 ** (-85 / 20)}), CYCLES, BAND)
    assert thd == pytest.approx(-85.0 + 6.02, abs=0.01)
    assert sfdr == pytest.approx(85.0 - 6.02, abs=0.01)


def test_band_thd_adds_in_band_harmonics_as_power_and_leaves_the_rest():
    """H2 at -90 and H4 (bin 124) at -92 dBc add as power; H5 (bin 155) lies beyond the band's
    128 bins and counts in neither figure; SFDR is the larger harmonic's 90 dB."""
    record = in_band({1: 0.3, 2: 0.3 * 10 ** (-90 / 20),
                      4: 0.3 * 10 ** (-92 / 20), 5: 0.3 * 10 ** (-60 / 20)})
    thd, sfdr, _ = band_distortion(record, CYCLES, BAND)
    assert thd == pytest.approx(10 * math.log10(10 ** -9 + 10 ** -9.2), abs=0.01)
    assert sfdr == pytest.approx(90.0, abs=0.01)


def test_band_sfdr_takes_a_tone_that_is_no_harmonic():
    """A tone at bin 100 at -88 dBc is a spur for SFDR but not a harmonic for THD."""
    record = in_band({1: 0.3, 3: 0.3 * 10 ** (-95 / 20)}, spurs={100: 0.3 * 10 ** (-88 / 20)})
    thd, sfdr, _ = band_distortion(record, CYCLES, BAND)
    assert thd == pytest.approx(-95.0, abs=0.01)
    assert sfdr == pytest.approx(88.0, abs=0.01)


def test_band_floor_of_white_noise():
    """White noise of rms s under a tone of amplitude A, Hann window: each bin holds s^2 N 3/8 of
    |FFT|^2 and the tone's three bins (A N/4)^2 (1 + 1/2), so a three-bin power of noise reads
    12 s^2 / (A^2 N) against the tone: -74.87 dBc for 1 mV under 0.3 V in 4096 codes. The floor is
    the median, which lies a little under that mean (0.3 to 1.7 dB in six seeds): within +-2 dB.
    Twice the noise lifts it by 6.02 dB."""
    _, _, floor = band_distortion(in_band({1: 0.3}, noise=1e-3), CYCLES, BAND)
    _, _, louder = band_distortion(in_band({1: 0.3}, noise=2e-3), CYCLES, BAND)
    assert floor == pytest.approx(10 * math.log10(12 * 1e-3 ** 2 / (0.3 ** 2 * LONG)), abs=2.0)
    assert louder - floor == pytest.approx(6.02, abs=0.01)


def test_band_distortion_of_garbled_records_fails():
    with pytest.raises(SpectrumError):
        band_distortion(in_band({1: 0.3})[:200], CYCLES, BAND)
    record = in_band({1: 0.3})
    record[99] = np.nan
    with pytest.raises(SpectrumError):
        band_distortion(record, CYCLES, BAND)
    with pytest.raises(SpectrumError):
        band_distortion(in_band({}, noise=1e-3), CYCLES, BAND)
    with pytest.raises(SpectrumError):
        band_distortion(in_band({1: 0.3}), 31.5, BAND)
    with pytest.raises(SpectrumError):       # no second harmonic in the band
        band_distortion(in_band({1: 0.3}, periods=70), 70, BAND)
