# ------------------------------------------------------------------------------------------
# figures.py  SNDR and quantizer range of the loop model
# ------------------------------------------------------------------------------------------
import dataclasses

import numpy as np

from model.loop import OSR, RANGE, Parameters, run
from model.measure import FULL_SCALE, level
from model.spectrum import band_distortion, band_sndr

RECORD = 16384                      # cycles of one record: 512 bins of 312.5 Hz in 160 kHz
PERIODS = (125, 127, 129, 131)      # tones of 39.1 to 40.9 kHz, one a record
WARM = 256                          # cycles from reset before a record starts
SWEEP = (-20.0, -12.0, -9.0, -7.0, -6.0, -5.0)      # dBFS


def amplitude(dbfs):
    return FULL_SCALE * 10 ** (dbfs / 20)


def tone(peak, periods, count, warm=WARM):
    """U1 and U2 (half a cycle later) of a sine that holds exactly `periods` periods in the `count`
    cycles after `warm`, starting from zero at the first warm-up cycle."""
    turn = 2 * np.pi * periods / count * np.arange(count + warm)
    return peak * np.sin(turn), peak * np.sin(turn + np.pi * periods / count)


def record(parameters, dbfs, periods, seed=1, count=RECORD):
    """The loop's run on one tone; the warm-up cycles are left out of every returned row."""
    u1, u2 = tone(amplitude(dbfs), periods, count)
    result = run(u1, parameters, seed, u2)
    return result, result.ones[WARM:], result.y[WARM:]


def sndr_db(parameters=Parameters(), dbfs=-5.0, seed=1, periods=PERIODS, count=RECORD):
    """SNDR in 160 kHz at OSR 16, from the codes of one record a tone; the records' noise powers
    are averaged. seed draws one mismatch sample, the same in every record."""
    ratios = []
    for count_periods in periods:
        _, ones, _ = record(parameters, dbfs, count_periods, seed, count)
        sndr, _ = band_sndr([level(k) for k in ones], count_periods, count // (2 * OSR))
        ratios.append(10 ** (-sndr / 10))
    return -10 * np.log10(np.mean(ratios))


def distortion(parameters=Parameters(), dbfs=-6.0, periods=PERIODS[1], seed=1, count=RECORD):
    """In-band THD (dBc), SFDR (dB) and the record's floor (dBc) of the codes of one record of a tone
    of `periods` periods (PERIODS[1]: 39.7 kHz, its second to fourth harmonics in the band)."""
    _, ones, _ = record(parameters, dbfs, periods, seed, count)
    return band_distortion([level(k) for k in ones], periods, count // (2 * OSR))


def peak_sndr(parameters=Parameters(), sweep=SWEEP, seed=1, periods=PERIODS, count=RECORD):
    """Highest SNDR over input levels up to -5 dBFS: (SNDR in dB, its level in dBFS)."""
    if not sweep or max(sweep) > -5.0:
        raise ValueError("the sweep must hold levels up to -5 dBFS")
    return max((sndr_db(parameters, dbfs, seed, periods, count), dbfs) for dbfs in sweep)


def vq_peak_ratio(parameters=Parameters(), seeds=(1,), dbfs=-5.0, coupling_errors_pct=(-5.0, 5.0),
                  periods=PERIODS[1], count=RECORD):
    """Largest |Y| at the latch against the no-overload bound (0.64 V), over the mismatch samples
    of `seeds`, each with the coupling error of `parameters` and with each of `coupling_errors_pct`."""
    if not seeds:
        raise ValueError("no mismatch sample to run")
    cases = [parameters] + [dataclasses.replace(parameters, coupling_err_pct=error) for error in coupling_errors_pct]
    worst = 0.0
    for case in cases:
        for seed in seeds:
            _, _, y = record(case, dbfs, periods, seed, count)
            worst = max(worst, float(np.max(np.abs(y))) / RANGE)
    return worst
