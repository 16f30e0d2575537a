# ------------------------------------------------------------------------------------------
# test_loop.py  the loop model against the figures of its equations
# ------------------------------------------------------------------------------------------
import dataclasses
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from model.figures import amplitude, distortion, peak_sndr, sndr_db, vq_peak_ratio
from model.loop import RANGE, THRESHOLDS, Parameters, draw, gains, run, settling_share
from model.measure import MeasureError, excursion_cycles

CASES = tomllib.loads((Path(__file__).parent / "cases/loop_stimuli.toml").read_text())
STEP = 0.08             # V, one level to the next
OSR = 16


def sqnr_db(dbfs, order_terms):
    """Tone power over the in-band power of a white error of STEP^2/12 under |NTF|^2 ~ terms."""
    return 10 * math.log10(amplitude(dbfs) ** 2 / 2 / (STEP ** 2 / 12 * order_terms))


THIRD_ORDER = math.pi ** 6 / (7 * OSR ** 7)             # (1 - z^-1)^3
SECOND_ORDER_TIMES_4 = 4 * math.pi ** 4 / (5 * OSR ** 5)    # (1 - z^-1)^2 (1 + z^-1)


# ---- ideal loop ----------------------------------------------------------------------------

@pytest.mark.parametrize("dbfs", CASES["ideal_tone"]["levels_dbfs"])
def test_ideal_loop_gives_the_textbook_sqnr(dbfs):
    """The loop's NTF is (1 - z^-1)^3: the second-order loop's (1 - z^-1)^2 times the coupling's
    (1 - z^-1) (Analog Circuit Design: Robust Design, Sigma Delta Converters, RFID; Part II,
    "Noise-Coupled Delta-Sigma ADCs", section 2.1, eq. (1)). A white quantization error of D^2/12,
    D = 80 mV, spread evenly to fs/2 and shaped by |NTF|^2 ~ w^6 leaves D^2/12 pi^6 / (7 OSR^7) in
    band: 16.5 uV rms at OSR 16. SQNR = 10 log10((A^2/2) / (D^2/12 pi^6 / (7 OSR^7))): 83.19 dB at
    -5 dBFS (A = 0.337 V), 68.19 dB at -20 dBFS. Tolerance +-1 dB for four records of 16384 codes."""
    assert sndr_db(Parameters(), dbfs) == pytest.approx(sqnr_db(dbfs, THIRD_ORDER), abs=1.0)


def test_ideal_loop_agrees_with_the_difference_equations_code_for_code():
    """With a2 = 2 and b2 = 1/2, the coefficients of the short loop in test_band_sndr.py, written
    apart from the model, the model gives the same 512 codes of a 0.3 V tone."""
    from test_band_sndr import COUNT, PERIODS, ideal_codes
    turn = 2 * np.pi * PERIODS / COUNT * np.arange(COUNT + 64)
    result = run(0.3 * np.sin(turn), Parameters(a2=2.0, b2=0.5), u2=0.3 * np.sin(turn + np.pi * PERIODS / COUNT))
    levels = (2 * result.ones[64:] - 15) / 15 * 0.6
    assert np.max(np.abs(levels - ideal_codes())) < 1e-12


def test_ideal_loop_stays_in_range_at_minus_5_dbfs():
    """||h||1 of (1 - z^-1)^3 is 8, so |E| <= D/2 holds up to -4.4 dBFS; at -5 dBFS with coupling
    errors of -5, 0 and +5 % the ideal loop's Y stays under the 0.64 V bound (ratio < 1), and at
    -3 dBFS it leaves it."""
    assert 0.85 < vq_peak_ratio(Parameters(), dbfs=-5.0) < 1.0
    assert vq_peak_ratio(Parameters(), dbfs=-3.0, coupling_errors_pct=()) > 1.0


# ---- coupling branch ---------------------------------------------------------------------

@pytest.mark.parametrize("error", CASES["coupling"]["errors_pct"])
def test_coupling_error_of_5_percent_costs_under_1_db(error):
    """A weight of (1 + e) on the stored error turns the coupling's zero into 1 - (1 + e) z^-1, and
    |1 - (1 + e) e^-jw|^2 = (1 + e) |1 - e^-jw|^2 + e^2, so the in-band noise grows by
    (1 + e) + e^2 7 / (5 (pi/OSR)^2): 0.57 dB for +5 %, 0.17 dB for -5 % in a white-noise estimate
    (the same section's Fig. 9 shows under 1 dB at -6 dBFS). Judged: under 1 dB at -5 dBFS, noise
    averaged over eight records of 16384 codes."""
    case = CASES["coupling"]
    periods = tuple(case["periods"])
    ideal = sndr_db(Parameters(), case["level_dbfs"], periods=periods)
    coupled = sndr_db(Parameters(coupling_err_pct=error), case["level_dbfs"], periods=periods)
    assert ideal - coupled < 1.0


def test_reversed_coupling_sign_fails():
    """Weight +1 on the stored error puts the third zero at fs/2: NTF = (1 - z^-1)^2 (1 + z^-1),
    |1 + z^-1|^2 ~ 4 in band, so the in-band noise is 4 D^2/12 pi^4 / (5 OSR^5) and the SQNR 61.57 dB
    at -5 dBFS. The peak over the sweep up to -5 dBFS must miss the specification's 68 dB and lie
    within +-1.5 dB of that figure."""
    peak, dbfs = peak_sndr(Parameters(coupling_weight=1.0), sweep=(-12.0, -7.0, -5.0))
    assert peak < 68.0
    assert dbfs == -5.0
    assert peak == pytest.approx(sqnr_db(-5.0, SECOND_ORDER_TIMES_4), abs=1.5)


# ---- overload and recovery (design review R4) --------------------------------------------

def burst_input():
    case = CASES["burst"]
    u = np.concatenate([np.zeros(case["reset_cycles"]), np.full(case["burst_cycles"], case["burst_v"]),
                        np.full(case["after_cycles"], case["after_v"])])
    return u, case["reset_cycles"] + case["burst_cycles"]


def tone_input(start, cycles=CASES["tone_at_peak"]["cycles"]):
    """The -5 dBFS tone of the cases, U1 and U2 (half a cycle later), from the phase `start`."""
    case = CASES["tone_at_peak"]
    turn = 2 * np.pi * case["periods"] / 16384 * np.arange(cycles) + start
    peak = amplitude(case["level_dbfs"])
    return peak * np.sin(turn), peak * np.sin(turn + np.pi * case["periods"] / 16384)


def rows(result):
    return list(zip(result.x1, result.x2, result.y))


def limits(result, skip=100):
    """The largest |X1|, |X2| and |Y| of a run without the overload."""
    return [float(np.max(np.abs(values[skip:]))) for values in (result.x1, result.x2, result.y)]


def test_unclipped_loop_diverges_after_a_burst():
    """1.2 of full scale for 30 cycles, then half scale: with no swing limit and no overload detector,
    the quantizer saturates, the stored error and both integrators wind up, and the loop never
    returns (|Y| of the last 100 cycles above 100 times the 0.64 V bound)."""
    u, _ = burst_input()
    result = run(u, Parameters(overload_run=None))
    assert np.max(np.abs(result.y[-100:])) > 100 * RANGE


def test_unclipped_loop_diverges_on_a_tone_starting_at_its_peak():
    """The STF is 5 at fs/2: a -5 dBFS tone that starts at its peak is a 0.34 V step, and the loop
    without a swing limit or overload detector diverges."""
    u1, u2 = tone_input(np.pi / 2)
    result = run(u1, Parameters(overload_run=None), u2=u2)
    assert np.max(np.abs(result.y[-100:])) > 100 * RANGE


@pytest.mark.parametrize("swing", CASES["swing"]["values_v"])
def test_clipped_loop_recovers_from_a_burst_within_50_cycles(swing):
    """The same burst into the loop as built: both OTAs clipped at the swing and the overload
    detector clearing Ci1, Ci2 and Cc after four outer decisions. Recovered: from the cycle after
    the burst at most 50 cycles until X1, X2 and Y stay within the largest values of a run of half
    scale alone. The swings are assumed values (no bench measures them yet)."""
    parameters = Parameters(ota1_swing_v=swing, ota2_swing_v=swing)
    u, first = burst_input()
    reference = run(np.concatenate([np.zeros(30), np.full(4000, CASES["burst"]["after_v"])]), parameters)
    result = run(u, parameters)
    assert np.max(np.abs(result.y)) == pytest.approx(swing)
    assert excursion_cycles(rows(result), first, limits(reference)) <= 50


@pytest.mark.parametrize("swing", CASES["swing"]["values_v"])
def test_clipped_loop_recovers_from_a_tone_starting_at_its_peak(swing):
    """The tone at its peak into the loop as built recovers within 50 cycles: X1, X2 and Y within the
    largest values of the same tone started at zero, over 16384 cycles."""
    parameters = Parameters(ota1_swing_v=swing, ota2_swing_v=swing)
    u1, u2 = tone_input(0.0, 16384)
    reference = run(u1, parameters, u2=u2)
    u1, u2 = tone_input(np.pi / 2)
    result = run(u1, parameters, u2=u2)
    assert excursion_cycles(rows(result), 0, limits(reference)) <= 50


def test_clipping_alone_leaves_the_loop_swinging_rail_to_rail():
    """Without the overload detector, a loop clipped at 1.8 V never settles after the burst: the
    stored error, fed back with weight -1, integrates while the quantizer sits at one end, and Y
    swings between the rails through the last 100 cycles (doc/failures.md, entries 17 and 30)."""
    u, _ = burst_input()
    result = run(u, Parameters(ota1_swing_v=1.8, ota2_swing_v=1.8, overload_run=None))
    assert np.max(result.y[-100:]) == pytest.approx(1.8)
    assert np.min(result.y[-100:]) == pytest.approx(-1.8)


# ---- noise and mismatch -------------------------------------------------------------------

def test_ktc_noise_adds_to_the_quantization_noise():
    """kT/C of 2 pF a side at 85 C: 4kT/(Cs OSR) = 24.86 uV rms in band, 79.64 dB under a -5 dBFS
    tone; with the 83.19 dB of the ideal loop 78.05 dB. At 0.5 pF the noise power is four times:
    73.17 dB. Tolerance +-1 dB; a factor of 2 in the noise's rms moves the figure 4.6 dB."""
    quantization = 10 ** (-sqnr_db(-5.0, THIRD_ORDER) / 10)
    for cs_pf in (2.0, 0.5):
        thermal = 4 * 1.380649e-23 * (85 + 273.15) / (cs_pf * 1e-12) / OSR / (amplitude(-5.0) ** 2 / 2)
        expected = -10 * math.log10(quantization + thermal)
        assert sndr_db(Parameters(ktc_temp_c=85.0, cs_pf=cs_pf), -5.0) == pytest.approx(expected, abs=1.0)


def test_ota_noise_is_in_band_and_input_referred():
    """24.86 uV rms of OTA noise in band is the same noise as kT/C of 2 pF at 85 C, draw for draw."""
    ktc = sndr_db(Parameters(ktc_temp_c=85.0), -5.0, periods=(127,))
    ota = sndr_db(Parameters(ota_noise_uvrms=24.8616029), -5.0, periods=(127,))
    assert ota == pytest.approx(ktc, abs=1e-3)


def test_comparator_offsets_and_scale_are_drawn_at_their_sigma():
    """3 mV offset sigma and 0.45 % scale sigma over 40 samples of 15 comparators: the threshold
    errors' rms is sqrt(3^2 + (0.0045 t)^2) over the thresholds t, 3.49 mV; +-10 %."""
    parameters = Parameters(comparator_offset_sigma_mv=3.0, comparator_scale_sigma_pct=0.45)
    errors = np.array([np.subtract(draw(parameters, np.random.default_rng(seed)).thresholds, THRESHOLDS)
                       for seed in range(40)])
    expected = math.sqrt(3e-3 ** 2 + np.mean((0.0045 * np.array(THRESHOLDS)) ** 2))
    assert math.sqrt(np.mean(errors ** 2)) == pytest.approx(expected, rel=0.10)


def test_a_sample_keeps_its_draws_when_another_sigma_changes():
    first = draw(Parameters(comparator_offset_sigma_mv=3.0), np.random.default_rng(7))
    second = draw(Parameters(comparator_offset_sigma_mv=3.0, dac_unit_sigma_pct=0.35), np.random.default_rng(7))
    assert first.thresholds == second.thresholds
    assert first.dac_units != second.dac_units


def test_measured_units_stand_in_for_the_drawn_ones():
    """A sample's measured units (model_thd): DAC unit k is UNIT (1 + e_k) / mean(1 + e), 40 mV
    times its share of the mean; Cdq unit k is UNIT (1 + c_k). Each replaces its draw whatever
    its sigma, and the thresholds and the stored error's weight keep their draws."""
    dac = tuple(0.1 * k - 0.7 for k in range(15))          # mean 0, so unit k is 40 mV (1 + e_k)
    cdq = (0.8,) + (0.0,) * 14
    sigmas = dict(comparator_offset_sigma_mv=3.0, dac_unit_sigma_pct=5.0, cdq_unit_sigma_pct=5.0,
                  coupling_sigma_pct=5.0)
    drawn = draw(Parameters(**sigmas), np.random.default_rng(7))
    measured = Parameters(**sigmas, dac_unit_errors_pct=dac, cdq_unit_errors_pct=cdq)
    d = draw(measured, np.random.default_rng(7))
    assert d.dac_units == pytest.approx([0.04 * (1 + e / 100) for e in dac], rel=1e-12)
    assert d.dac_units[0] == pytest.approx(0.03972, rel=1e-12)
    assert d.cdq_units == pytest.approx([0.04 * 1.008] + [0.04] * 14, rel=1e-12)
    assert d.thresholds == drawn.thresholds
    assert d.coupling == drawn.coupling
    # the DAC's mean is a loop gain, so only the spread of the measured units reaches the loop
    shifted = draw(dataclasses.replace(measured, dac_unit_errors_pct=tuple(e + 2.0 for e in dac)),
                   np.random.default_rng(7))
    assert shifted.dac_units == pytest.approx([0.04 * (1.02 + e / 100) / 1.02 for e in dac], rel=1e-12)


def test_cc_over_cu_scales_the_thresholds_and_leaves_the_weight():
    """OTA2 gives (Cu/Cc)(U2 + b1 X1 + b2 X2 - E[n-1]) in phase 1 and (Cu/Cc)(Y - V) after pq, so
    a Cc/Cu of 1.003 leaves the stored error's weight at 1 and moves every threshold, in the sum's
    volts, by 0.3 %: threshold 15 (0.56 V) by 1.68 mV."""
    ideal = draw(Parameters(), np.random.default_rng(7))
    d = draw(Parameters(cc_cu_err_pct=0.3), np.random.default_rng(7))
    assert d.thresholds == pytest.approx([t * 1.003 for t in THRESHOLDS], rel=1e-12)
    assert d.thresholds[14] - ideal.thresholds[14] == pytest.approx(1.68e-3, rel=1e-9)
    assert d.coupling == ideal.coupling == 1.0


def test_finite_gain_gives_leak_and_branch_gain():
    """Charge on Ci with the virtual ground at -X/A: X = X_old (1 + 1/A)/(1 + (1 + a)/A) + a (U - V)/(1 + (1 + a)/A);
    at 60 dB and a = 1: leak 0.999002, gain 0.998004."""
    leak, gain = gains(60.0, 1.0)
    assert leak == pytest.approx(1.001 / 1.002, rel=1e-9)
    assert gain == pytest.approx(1 / 1.002, rel=1e-9)
    assert gains(math.inf, 1.0) == (1.0, 1.0)


def test_settling_share_of_one_pole():
    """One pole that reaches 0.02 % in 90 ns leaves exactly 0.02 % at 90 ns and 0.0002^2 at 180 ns."""
    assert settling_share(90.0, phase_ns=90.0) == pytest.approx(2e-4, rel=1e-12)
    assert settling_share(90.0, phase_ns=180.0) == pytest.approx(4e-8, rel=1e-12)
    assert settling_share(45.0, phase_ns=90.0) == pytest.approx(4e-8, rel=1e-12)
    with pytest.raises(ValueError):
        settling_share(0.0)


# one value a parameter, away from the ideal
SETTINGS = dict(
    a1=1.05, a2=2.0, b1=1.05, b2=0.5, coupling_weight=-0.9, ota1_gain_db=40.0, ota2_gain_db=40.0,
    integ1_settling=0.01, integ2_settling=0.01, sum_settling=0.01, capture_settling=0.01,
    transfer_offset_v=1e-3, transfer_u=1e-3, transfer_v=1e-3, transfer_x1=1e-3,
    transfer_code_v=(1e-3,) * 16, transfer_rms_v=1e-3, coupling_err_pct=2.0, cdq_ratio_err_pct=2.0,
    u_weight_err_pct=2.0, capture_v_mv=2.0, comparator_offsets_mv=(5.0,) * 15,
    comparator_offset_sigma_mv=3.0, threshold_scale_err_pct=2.0, comparator_scale_sigma_pct=1.0,
    dac_unit_sigma_pct=1.0, cdq_unit_sigma_pct=1.0, coupling_sigma_pct=1.0,
    dac_unit_errors_pct=(1.0, -1.0) * 7 + (0.0,), cdq_unit_errors_pct=(1.0, -1.0) * 7 + (0.0,),
    cc_cu_err_pct=2.0, cs_pf=1.0,
    ktc_temp_c=85.0, ota_noise_uvrms=30.0, sampler_k2=0.01, sampler_k3=0.01, ota1_swing_v=0.1,
    ota2_swing_v=0.5, overload_run=1)


def test_every_parameter_moves_the_loop():
    """Each parameter, alone away from its ideal value, changes the codes or Y of a -4 dBFS tone
    (cs_pf with kT/C on): none is left out of the equations."""
    assert set(SETTINGS) == {item.name for item in dataclasses.fields(Parameters)}
    u1, u2 = tone_input(0.0, 2000)
    u1, u2 = u1 * amplitude(-4.0) / amplitude(-5.0), u2 * amplitude(-4.0) / amplitude(-5.0)
    for name, value in SETTINGS.items():
        base = Parameters(ktc_temp_c=85.0) if name == "cs_pf" else Parameters()
        ideal = run(u1, base, u2=u2)
        moved = run(u1, dataclasses.replace(base, **{name: value}), u2=u2)
        assert not (np.array_equal(ideal.ones, moved.ones) and np.array_equal(ideal.y, moved.y)), name


# ---- distortion (model_thd) ----------------------------------------------------------------

def sampler_h3_dbc(k3, dbfs=-6.0, periods=127, count=16384):
    """H3 against the fundamental in the codes, for U1 + k3 U1^3 at the input sampler. From the
    loop equations with b1 = 1/a1, b2 = 1/(a1 a2): V = z^-1 (2 - z^-1) U1 + (1 - z^-1)^2 z^-1 U2
    + (1 - z^-1)^3 E, U2 half a cycle after U1. The cube's H3, k3 A^3/4, enters with U1 alone;
    the fundamental through both paths (STF 1.000004 at 39.7 kHz)."""
    w = 2 * np.pi * periods / count
    z1 = np.exp(-1j * w)
    stf = z1 * ((2 - z1) + (1 - z1) ** 2 * np.exp(1j * w / 2))
    z3 = np.exp(-3j * w)
    peak = amplitude(dbfs)
    return 20 * math.log10(k3 * peak ** 3 / 4 * abs(z3 * (2 - z3)) / (peak * abs(stf)))


@pytest.mark.parametrize("level_dbc", [-70.0, -64.0])
def test_thd_of_a_cubic_sampler_reads_its_third_harmonic(level_dbc):
    """k3 set for an H3 of -70 (and, twice as large, -64) dBc at the input at -6 dBFS: the codes
    read H3 0.18 dB higher, through the integrator path's |2 - z^-3|; THD and SFDR agree with it
    within 0.5 dB, beside the ideal loop's own harmonics near -94 dBc."""
    k3 = 4 * 10 ** (level_dbc / 20) / amplitude(-6.0) ** 2
    thd, sfdr, floor = distortion(Parameters(sampler_k3=k3))
    expected = sampler_h3_dbc(k3)
    assert expected == pytest.approx(level_dbc + 0.18, abs=0.01)
    assert thd == pytest.approx(expected, abs=0.5)
    assert sfdr == pytest.approx(-expected, abs=0.5)
    assert floor < expected - 30


# ---- picking the largest, in both orders -------------------------------------------------

def test_peak_sweep_takes_the_best_level_in_either_order():
    short = dict(periods=(31,), count=4096)
    forward = peak_sndr(Parameters(), sweep=(-20.0, -5.0), **short)
    backward = peak_sndr(Parameters(), sweep=(-5.0, -20.0), **short)
    assert forward == backward
    assert forward[1] == -5.0


def test_vq_peak_takes_the_largest_case_in_either_order():
    short = dict(periods=31, count=4096, dbfs=-4.5)
    forward = vq_peak_ratio(Parameters(), coupling_errors_pct=(-5.0, 5.0), **short)
    backward = vq_peak_ratio(Parameters(), coupling_errors_pct=(5.0, -5.0), **short)
    plus = vq_peak_ratio(Parameters(coupling_err_pct=5.0), coupling_errors_pct=(), **short)
    minus = vq_peak_ratio(Parameters(coupling_err_pct=-5.0), coupling_errors_pct=(), **short)
    assert forward == backward == max(plus, minus, vq_peak_ratio(Parameters(), coupling_errors_pct=(), **short))
    assert plus != minus


# ---- garbled inputs -------------------------------------------------------------------------

def test_reset_cycles_end_cleared_with_the_last_sample_of_u2_taken():
    u1 = np.sin(np.arange(40) / 5) * 0.3
    u2 = np.sin(np.arange(40) / 5 + 0.1) * 0.3
    # unequal DAC units, so that a DWA pointer left over from the reset cycles would show
    units = Parameters(dac_unit_sigma_pct=2.0)
    held = run(u1, units, u2=u2, reset_cycles=6)
    # the first cycle after reset sums U2 of the last reset cycle alone
    assert held.y[6] == pytest.approx(u2[5])
    assert np.all(held.resets[:6] == 1) and held.resets[6] == 0
    assert np.all(held.x1[:6] == 0) and np.all(held.e[:6] == 0)
    # what the loop did in reset leaves no trace: another input in the reset cycles, the same U2[5]
    other = run(np.concatenate((-u1[:6], u1[6:])), units, u2=np.concatenate((-u2[:5], u2[5:])), reset_cycles=6)
    assert np.array_equal(held.ones[6:], other.ones[6:])
    assert np.allclose(held.y[6:], other.y[6:])
    # no reset cycle leaves the loop as before
    assert np.array_equal(run(u1, u2=u2, reset_cycles=0).ones, run(u1, u2=u2).ones)
    with pytest.raises(ValueError):
        run(u1, reset_cycles=41)


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        run([0.1, float("nan"), 0.2])
    with pytest.raises(ValueError):
        run([0.1, 0.2], u2=[0.1])
    with pytest.raises(ValueError):
        run([])
    with pytest.raises(ValueError):
        Parameters(ota1_gain_db=float("nan"))
    with pytest.raises(ValueError):
        Parameters(comparator_offsets_mv=(0.0,) * 14)
    with pytest.raises(ValueError):
        Parameters(sum_settling=1.0)
    with pytest.raises(ValueError):
        Parameters(dac_unit_errors_pct=(0.1,) * 14)
    with pytest.raises(ValueError):
        Parameters(cdq_unit_errors_pct=(0.1,) * 14 + (float("nan"),))
    with pytest.raises(ValueError):
        Parameters(cdq_unit_errors_pct=[0.1] * 15)
    with pytest.raises(ValueError):
        Parameters(cc_cu_err_pct=-100.0)
    with pytest.raises(ValueError):
        peak_sndr(Parameters(), sweep=(-6.0, -3.0))
    with pytest.raises(ValueError):
        vq_peak_ratio(Parameters(), seeds=())


def test_excursion_counts_to_the_last_cycle_beyond_a_limit():
    quiet = [(0.0, 0.0, 0.1)]
    record = quiet * 10 + [(0.0, 0.0, 0.9)] + quiet * 5 + [(0.3, 0.0, 0.1)] + quiet * 20
    assert excursion_cycles(record, 5, (0.2, 0.2, 0.5)) == 12
    assert excursion_cycles(record, 5, (0.4, 0.2, 0.5)) == 6
    assert excursion_cycles(record, 12, (0.4, 0.2, 0.5)) == 0
    with pytest.raises(MeasureError):
        excursion_cycles(record, 40, (0.2, 0.2, 0.5))
    with pytest.raises(MeasureError):
        excursion_cycles(record, 5, (0.2, 0.5))
    with pytest.raises(MeasureError):
        excursion_cycles(record[:3] + [(0.0, float("nan"), 0.1)], 0, (0.2, 0.2, 0.5))
