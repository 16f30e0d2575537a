# ------------------------------------------------------------------------------------------
# test_transfer.py  the first integrator's transfer measurement on records with known answers
# ------------------------------------------------------------------------------------------
import pytest

from model.measure import (MeasureError, level, linear_part, read_cycles, read_phase1_steps, read_transfer,
                           recovery_cycles, spread,
                           transfer_errors)


def make_record(offset=0.0, u_gain=0.0, v_gain=0.0, leak=0.0, bow=0.0, phase1=0.0):
    """The bench's pattern (k ones at U = Vk + d, then 15 - k at -U), integrated with known errors."""
    lines, held = ["period = 1.953125e-07"], 0.0
    steps = []
    for k in range(8):
        for d in (-0.1, 0.1):
            u = level(k) + d
            steps += [(u, k), (-u, 15 - k)]
    for cycle, (u, ones) in enumerate(steps, start=3):
        v = level(ones)
        error = offset + u_gain * u + v_gain * v + leak * held + bow * (v * v - 0.12)
        end = held + u - v + error - phase1
        lines.append(f"cycle {cycle} {held!r} {end!r} {u!r} {ones}")
        held = end + phase1
    return "\n".join(lines)


def test_ideal_record_has_no_error():
    cycles = transfer_errors(read_transfer(make_record()))
    assert len(cycles) == 31
    assert max(abs(cycle[0]) for cycle in cycles) < 1e-12


def test_linear_terms_are_found_and_leave_no_residual():
    cycles = transfer_errors(read_transfer(make_record(offset=20e-6, u_gain=-300e-6, v_gain=200e-6, leak=400e-6)))
    (offset, u_gain, v_gain, leak), residuals = linear_part(cycles)
    assert offset == pytest.approx(20e-6, abs=1e-9)
    assert u_gain == pytest.approx(-300e-6, abs=1e-8)
    assert v_gain == pytest.approx(200e-6, abs=1e-8)
    assert leak == pytest.approx(400e-6, abs=1e-8)
    assert max(abs(r) for r in residuals) < 1e-9


def test_a_bow_stays_in_the_residual():
    # 100 uV/V^2 of bow: 36 uV at the outer levels, 12 uV below the mean at the middle
    cycles = transfer_errors(read_transfer(make_record(bow=100e-6)))
    _, residuals = linear_part(cycles)
    _, rms, worst = spread(list(residuals))
    assert 15e-6 < worst < 30e-6
    assert 7e-6 < rms < 15e-6


def test_phase1_part_is_apart_from_phase2():
    cycles = transfer_errors(read_transfer(make_record(phase1=-50e-6)))
    assert all(cycle[4] == pytest.approx(-50e-6, abs=1e-12) for cycle in cycles)
    assert all(cycle[0] == pytest.approx(0.0, abs=1e-12) for cycle in cycles)


def test_spread_takes_the_mean_out():
    mean, rms, worst = spread([1.0, 3.0])
    assert (mean, rms, worst) == (2.0, 1.0, 1.0)
    assert spread([3.0, -1.0, 1.0])[2] == 2.0


def test_garbled_records_fail():
    good = make_record().splitlines()
    with pytest.raises(MeasureError):
        read_transfer("\n".join(good[:2]))
    with pytest.raises(MeasureError):
        read_transfer("\n".join(good[:5] + ["cycle 9 0.1 0.2 nan?? 3"] + good[6:]))
    with pytest.raises(MeasureError):
        read_transfer("\n".join(good[:5] + good[6:]))
    with pytest.raises(MeasureError):
        transfer_errors(read_transfer("\n".join(line.replace(" 15", " 15.5") for line in good)))
    with pytest.raises(MeasureError):
        linear_part(transfer_errors(read_transfer("\n".join(good[:8]))))


def test_phase1_steps_of_the_modulator_run():
    text = "period = 1.95e-07\nx1 26 0.0100 0.0098\nx1 27 -0.0200 -0.0200\nx1 28 0.0050 0.0056\n"
    steps = read_phase1_steps(text)
    assert steps == pytest.approx([-0.0002, 0.0, 0.0006], abs=1e-12)
    with pytest.raises(MeasureError):
        read_phase1_steps(text.replace("x1 27", "x1 29"))
    with pytest.raises(MeasureError):
        read_phase1_steps(text.replace("-0.0200 -0.0200", "-0.0200"))
    with pytest.raises(MeasureError):
        read_phase1_steps("period = 1.95e-07\nx1 26 0.01 0.0098\n")


def test_recovery_counts_to_the_last_cycle_out_of_the_settled_range():
    settled = {n: (0.01 * (n % 3), -0.02 * (n % 2), 0.1 * (n % 4)) for n in range(60, 200)}
    rows = {n: (0.5, 0.0, 0.0) for n in range(40, 60)} | settled
    assert recovery_cycles(rows, 50) == 10
    rows[57] = (0.0, 0.0, 0.0)
    rows[58] = (0.0, 0.0, 0.0)
    rows[59] = (0.0, 0.0, 0.0)
    assert recovery_cycles(rows, 50) == 7
    rows[75] = (0.0, 0.0, 0.35)
    assert recovery_cycles(rows, 50) == 26
    assert recovery_cycles(settled, 60) == 0
    with pytest.raises(MeasureError):
        recovery_cycles(rows, 150)


def test_cycle_rows_must_be_whole():
    text = "cycle 1 0.1 0.2 0.3\ncycle 2 0.1 0.2 0.3\n"
    assert read_cycles(text, 3) == {1: (0.1, 0.2, 0.3), 2: (0.1, 0.2, 0.3)}
    with pytest.raises(MeasureError):
        read_cycles(text + "cycle 4 0.1 0.2 0.3\n", 3)
    with pytest.raises(MeasureError):
        read_cycles("cycle 1 0.1 0.2\n", 3)
    with pytest.raises(MeasureError):
        read_cycles("cycle 1 0.1 x 0.3\n", 3)
