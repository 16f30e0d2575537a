# ------------------------------------------------------------------------------------------
# test_model_sndr.py  the model bench's readings of its three runs
# ------------------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model_sndr  # noqa: E402
from model_sndr import BenchError, gain_db, integ1_parameters, sum_parameters, tail_share, thresholds  # noqa: E402

from model.loop import THRESHOLDS, UNITS, gains  # noqa: E402
from model.measure import MeasureError, level  # noqa: E402


# ---- single readings ------------------------------------------------------------------------

def test_tail_share_of_one_pole():
    """x = 1 - 0.5 exp(-t / 8 ns) read at 0, 10 and 20 ns: 0.5 exp(-20/8) = 41.04 mV is still missing
    of a 1 V step; a factor of 2 in the time constant misses by far more than the 1 % allowed."""
    samples = [1 - 0.5 * math.exp(-t / 8.0) for t in (0.0, 10.0, 20.0)]
    assert tail_share(samples, 1.0) == pytest.approx(0.5 * math.exp(-2.5), rel=0.01)
    assert tail_share(samples, -2.0) == pytest.approx(0.25 * math.exp(-2.5), rel=0.01)


def test_tail_share_without_a_decay():
    """A change that does not shrink counts both changes; one that turns back counts the last."""
    assert tail_share([0.0, 1e-6, 3e-6], 0.5) == pytest.approx(6e-6)
    assert tail_share([0.0, 1e-6, 2e-6], 0.5) == pytest.approx(4e-6)
    assert tail_share([0.0, 2e-6, 0.0], 0.5) == pytest.approx(4e-6)
    assert tail_share([0.0, -2e-6, 1e-6], 0.5) == pytest.approx(6e-6)


def test_gain_is_the_slope_of_output_over_input():
    """Output 0.3 V at an input of 0.3 mV: 1000, 60 dB; a negative slope reads the same magnitude."""
    outputs = np.linspace(-0.3, 0.3, 9)
    points = [(y, y / 1000 + 2e-5) for y in outputs]
    assert gain_db(points, "test") == pytest.approx(60.0, abs=1e-6)
    assert gain_db([(y, -y / 3162.3) for y in outputs], "test") == pytest.approx(70.0, abs=1e-3)


def test_gain_fails_on_noise_or_a_small_span():
    generator = np.random.default_rng(1)
    with pytest.raises(BenchError):
        gain_db([(y, 1e-5 * generator.standard_normal()) for y in np.linspace(-0.3, 0.3, 9)], "test")
    with pytest.raises(BenchError):
        gain_db([(y, y / 1000) for y in np.linspace(-0.05, 0.05, 9)], "test")


# ---- the first integrator's run -------------------------------------------------------------

def integ1_text(gain=1000.0, offset=0.0, u_term=0.0, v_term=0.0, x1_term=0.0, bump=None, drop=None):
    """Rows that the integ1 deck would write for a first integrator of that OTA gain and transfer
    terms, on the bench's own stimulus, settled to 1e-6 of each step."""
    _, cycles = model_sndr.integ1_stimulus()
    first = model_sndr.RESET_CYCLES + model_sndr.INTEG1_WARM
    leak, branch = gains(20 * math.log10(gain), 1.0)
    share = 1e-6
    held = 0.0
    lines = ["period = 1.953125e-07"]
    for n in range(first, len(cycles)):
        ones, u = cycles[n]
        v = level(ones)
        error = offset + u_term * u + v_term * v + x1_term * held + (bump[1] if bump and ones == bump[0] else 0.0)
        target = leak * held + branch * (u - v) + error
        end = held + (1 - share) * (target - held)
        if n != drop:
            lines.append(f"cycle {n} {held:.12e} {end:.12e} {u:.12e} {ones:.4f}")
            lines.append(f"gain {n} {end:.12e} {end / gain:.12e}")
            common = 0.9 + 2e-3 * 0.7 ** (n - first)
            lines.append(f"cm {n} {common:.12e} {common:.12e}")
            step = end - held
            tail = [end - share * step * r for r in (3.0, 1.0, 0.0)]
            lines.append(f"tail {n} {tail[0]:.12e} {tail[1]:.12e} {tail[2]:.12e}")
        held = end
    return "\n".join(lines) + "\n"


def test_integ1_reads_gain_and_linear_terms():
    """A 66 dB OTA and offset, U, V and X1 terms of 20 uV, 300, -200 and 500 ppm come back from the
    rows, each within 1 % (the terms) or 0.01 dB, and leave no residual."""
    gain = 10 ** (66 / 20)
    values, record = integ1_parameters(integ1_text(gain, 20e-6, 300e-6, -200e-6, 500e-6))
    assert values["ota1_gain_db"] == pytest.approx(66.0, abs=0.01)
    assert values["transfer_offset_v"] == pytest.approx(20e-6, rel=0.01)
    assert values["transfer_u"] == pytest.approx(300e-6, rel=0.01)
    assert values["transfer_v"] == pytest.approx(-200e-6, rel=0.01)
    assert values["transfer_x1"] == pytest.approx(500e-6, rel=0.01)
    assert record["transfer_rms_uv"] < 0.1


def test_integ1_puts_a_code_error_on_its_code():
    """80 uV more at code 9 alone: code 9 carries the largest residual, with the sign of the error."""
    values, record = integ1_parameters(integ1_text(bump=(9, 80e-6)))
    by_code = values["transfer_code_v"]
    assert len(by_code) == UNITS + 1
    assert max(range(UNITS + 1), key=lambda k: abs(by_code[k])) == 9
    assert by_code[9] > 40e-6
    assert record["transfer_worst_uv"] == pytest.approx(1e6 * by_code[9], rel=1e-6)


def test_integ1_fails_on_a_missing_cycle():
    first = model_sndr.RESET_CYCLES + model_sndr.INTEG1_WARM
    with pytest.raises((BenchError, MeasureError)):
        integ1_parameters(integ1_text(drop=first + 5))
    with pytest.raises((BenchError, MeasureError)):
        integ1_parameters(integ1_text().replace("cycle", "cycle x", 1))


# ---- the sum's run ----------------------------------------------------------------------------

def sum_text(weight=1.0, ratio=1.0, u_weight=1.0, v_term=0.0, late=0.0, flip_code=False, x2_left=0.0):
    """Rows that the sum deck would write: Y[n+1] = u_weight U[n] + weight (-E[n]) + v_term V[n]
    + 8/15 X2, the pq step -ratio V[n], Y at pl short of its settled value by `late` of its step
    from X2, and X2 left at +-x2_left in turn before each cycle after the first."""
    _, u = model_sndr.sum_stimulus()
    codes = list(model_sndr.SUM_CODES)
    if flip_code:
        codes[4] = 15 - codes[4]
    settled, before, lines = 0.0, 0.0, ["period = 1.953125e-07"]
    for n, code in enumerate(codes):
        v = level(code)
        stored = settled - ratio * v
        latched = settled + late * (before - settled)
        lines.append(f"cycle {n} {latched:.12e} {settled:.12e} {stored:.12e} {before:.12e} {code} {u[n]:.12e}")
        lines.append(f"tail {n} {stored + 4e-6:.12e} {stored + 1e-6:.12e} {stored:.12e}")
        before = x2_left * (-1) ** n
        settled = u_weight * u[n] + weight * stored + v_term * v + 8 / 15 * before
    return "\n".join(lines) + "\n"


def test_sum_reads_weight_ratio_and_terms():
    """Weight 1.007, Cdq/Cu 0.996, U weight 0.998 and a V term of -1 mV at full scale come back as
    +0.7 %, -0.4 %, -0.2 % and -1 mV."""
    values, record = sum_parameters(sum_text(1.007, 0.996, 0.998, -1e-3 / 0.6), 0.6)
    assert values["coupling_err_pct"] == pytest.approx(0.7, abs=0.01)
    assert values["cdq_ratio_err_pct"] == pytest.approx(-0.4, abs=0.01)
    assert values["u_weight_err_pct"] == pytest.approx(-0.2, abs=0.01)
    assert values["capture_v_mv"] == pytest.approx(-1.0, abs=0.01)
    assert record["coupling_fit_residual_uv"] < 0.1


def test_sum_takes_the_x2_left_by_integ2s_reset_off_the_read():
    """20 mV of X2 left in turn with both signs moves nothing of the fit."""
    values, record = sum_parameters(sum_text(1.007, 0.996, 0.998, x2_left=0.02), 0.6)
    assert values["coupling_err_pct"] == pytest.approx(0.7, abs=0.01)
    assert record["x2_left_mv"] == pytest.approx(20.0)
    assert record["coupling_fit_residual_uv"] < 0.1


def test_sum_reads_the_latch_error_as_a_share_of_the_step():
    values, _ = sum_parameters(sum_text(late=0.002), 0.6)
    assert values["sum_settling"] == pytest.approx(0.002, rel=1e-6)
    assert values["capture_settling"] < 1e-4


def test_sum_fails_when_the_codes_are_not_the_stimulus():
    with pytest.raises(BenchError):
        sum_parameters(sum_text(flip_code=True), 0.6)
    with pytest.raises((BenchError, MeasureError)):
        sum_parameters("\n".join(line for line in sum_text().splitlines() if not line.startswith("tail 3")), 0.6)


# ---- thresholds -----------------------------------------------------------------------------

def test_thresholds_follow_the_line_of_the_tested_ones_and_move_outward():
    """Comparator 1 at +1 mV, 15 at +2 mV: the line gives +1.5 mV at threshold 8 and
    +1.5 + 0.5 t / 0.56 V elsewhere; the larger memory (0.6 mV) moves each threshold 0.3 mV outward,
    whichever comparator holds it."""
    for measured in ({1: (1e-3, 0.4e-3), 15: (2e-3, -0.6e-3)}, {15: (2e-3, 0.6e-3), 1: (1e-3, -0.4e-3)}):
        offsets, memory = thresholds(measured)
        assert memory == pytest.approx(0.6e-3)
        assert offsets[7] == pytest.approx(1.5)
        assert offsets[0] == pytest.approx(1.0 - 0.3)
        assert offsets[14] == pytest.approx(2.0 + 0.3)
        assert offsets[11] == pytest.approx(1.5 + 0.5 * THRESHOLDS[11] / 0.56 + 0.3)
        assert offsets[3] == pytest.approx(1.5 + 0.5 * THRESHOLDS[3] / 0.56 - 0.3)


def quant_record(folder, thresholds_mv, tests_mv):
    """A wrdata record of the quantizer run: per test cycle Y (held), pl rising 31 ns in, and the
    tested comparator's decision, high where Y lies above its threshold for that block."""
    period, warm = 195.3125e-9, 2
    names = ["yd", "v(pl)", "v(ncy)"] + [f"v(t{k})" for k in range(1, 16)]
    rows = []
    for cycle in range(warm + 4 * 4):
        block, step = divmod(cycle - warm, 4)
        k = (1, 15)[block // 2] if cycle >= warm else 8
        ideal = THRESHOLDS[k - 1]
        y = ideal + (1e-3 * tests_mv[block][step] if cycle >= warm else 0.0)
        high = cycle >= warm and y > ideal + 1e-3 * thresholds_mv[block]
        for offset, pl in ((0.0, 0.0), (30e-9, 0.0), (32e-9, 1.8), (90e-9, 1.8), (92e-9, 0.0), (194e-9, 0.0)):
            bits = [1.8 if (j == k and high and offset > 60e-9) else 0.0 for j in range(1, 16)]
            rows.append([cycle * period + offset, y, pl, cycle] + bits)
    lines = [" ".join(f"time {name}" for name in names)]
    for row in rows:
        lines.append(" ".join(f"{row[0]:.9e} {value:.9e}" for value in row[1:]))
    (folder / "model_sndr_quant.txt").write_text("\n".join(lines) + "\n")
    return "model_sndr_quant: cycles 2 4 4\n"


def test_quant_brackets_each_threshold_and_its_memory(tmp_path):
    """Comparator 1 at +1.2 mV after X2 = +0.6 V and +0.2 mV after -0.6 V; tests at 0, 2, 1, 1.5 mV
    and 0, 2, 1, 0.5 mV bracket them at 1.25 and 0.25 mV: static +0.75 mV, memory +1.0 mV.
    Comparator 15 with the two sides swapped reads memory -1.0 mV."""
    tests = [(0, 2, 1, 1.5), (0, 2, 1, 0.5), (0, 2, 1, 0.5), (0, 2, 1, 1.5)]
    log = quant_record(tmp_path, (1.2, 0.2, 0.2, 1.2), tests)
    measured = model_sndr.quant_parameters(tmp_path, log)
    assert measured[1][0] == pytest.approx(0.75e-3, abs=1e-9)
    assert measured[1][1] == pytest.approx(1.0e-3, abs=1e-9)
    assert measured[15][1] == pytest.approx(-1.0e-3, abs=1e-9)


def test_quant_fails_on_a_short_or_garbled_record(tmp_path):
    tests = [(0, 2, 1, 1.5)] * 4
    log = quant_record(tmp_path, (1.2, 0.2, 0.2, 1.2), tests)
    with pytest.raises(BenchError):
        model_sndr.quant_parameters(tmp_path, log.replace("cycles 2 4 4", "cycles 2 4 6"))
    text = (tmp_path / "model_sndr_quant.txt").read_text().splitlines()
    (tmp_path / "model_sndr_quant.txt").write_text("\n".join(text[:-40]) + "\n")
    with pytest.raises(BenchError):
        model_sndr.quant_parameters(tmp_path, log)
    (tmp_path / "model_sndr_quant.txt").write_text("\n".join(text[:5] + ["1 2 three"]) + "\n")
    with pytest.raises(BenchError):
        model_sndr.quant_parameters(tmp_path, log)
