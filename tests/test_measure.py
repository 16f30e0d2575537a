# ------------------------------------------------------------------------------------------
# test_measure.py  the mod_dc measurement on records with known answers
# ------------------------------------------------------------------------------------------
import pytest

from model.dwa import UNITS, Dwa, thermometer
from model.measure import (MeasureError, Record, decision_misses, mean_error_pct, read_settings, read_vcd,
                           threshold_misses)

PERIOD = 195.3125e-9


def make_vcd(levels, rotate=0, unknown_at=None, late=None, unregistered=False):
    """A VCD as the bench writes it: reset for one cycle, then one decision a cycle 40 ns after pd,
    taken by the decision register at pq, 45 ns after pd. late: {cycle: level} that the latches
    change to 60 ns after pd, after the register has taken the code; with unregistered, the
    selection follows them, as a DWA without the register would."""
    names = ["dpd", "dpq", "drst"] + [f"dt{k}" for k in range(1, UNITS + 1)] + [f"ds{k}" for k in range(1, UNITS + 1)]
    codes = {name: chr(33 + index) for index, name in enumerate(names)}
    events, dwa, registered = [], Dwa(), thermometer(0)
    events.append((0, {"dpd": 0, "dpq": 0, "drst": 1, **{f"dt{k}": 0 for k in range(1, 16)}, **{f"ds{k}": 0 for k in range(1, 16)}}))
    events.append((int(0.9 * PERIOD * 1e12), {"drst": 0}))
    for cycle, new in enumerate(levels, start=1):
        edge = int(cycle * PERIOD * 1e12)
        dwa.clock(registered)
        events.append((edge, {"dpd": 1}))
        latched = thermometer(new)
        change = {f"dt{k + 1}": latched[k] for k in range(UNITS)}
        if unknown_at == cycle:
            change["dt3"] = "x"
        events.append((edge + 40000, change))
        registered = latched
        sel = dwa.select(registered)
        sel = sel[rotate:] + sel[:rotate]
        events.append((edge + 45000, {"dpq": 1} | {f"ds{k + 1}": sel[k] for k in range(UNITS)}))
        if late and cycle in late:
            moved = thermometer(late[cycle])
            change = {f"dt{k + 1}": bit for k, bit in enumerate(moved)}
            if unregistered:
                change |= {f"ds{k + 1}": bit for k, bit in enumerate(dwa.select(moved))}
            events.append((edge + 60000, change))
        events.append((edge + 97000, {"dpd": 0, "dpq": 0}))
    lines = ["$timescale 1 ps $end"] + [f"$var wire 1 {codes[name]} {name} $end" for name in names] + ["$enddefinitions $end"]
    for time, change in events:
        lines.append(f"#{time}")
        lines += [f"{value}{codes[name]}" for name, value in change.items()]
    return "\n".join(lines) + "\n"


def test_mean_error_of_a_known_code_pattern():
    levels = [11, 12] * 20
    record = Record(read_vcd(make_vcd(levels)), PERIOD)
    ones = record.codes(2, 30)
    assert sorted(set(ones)) == [11, 12]
    error, mean = mean_error_pct(ones, 0.3)
    assert mean == pytest.approx(0.32)
    assert error == pytest.approx(100 * 0.02 / 0.6)


def test_mean_error_sign_of_input_matters():
    ones = [11, 12] * 10
    assert mean_error_pct(ones, 0.3)[0] == pytest.approx(3.3333, abs=1e-3)
    assert mean_error_pct(ones, -0.3)[0] == pytest.approx(103.3333, abs=1e-3)


def test_first_counted_code_is_the_one_after_warm_up():
    levels = [1, 2, 3, 4, 5, 6]
    record = Record(read_vcd(make_vcd(levels)), PERIOD)
    assert record.codes(1, 3) == [2, 3, 4]
    assert record.codes(3, 1) == [4]


def test_dwa_check_counts_no_difference_on_the_reference():
    record = Record(read_vcd(make_vcd([3, 9, 14, 1, 15, 0, 8, 7, 7, 2])), PERIOD)
    assert record.dwa_differences() == (0, 10)


def test_dwa_check_counts_a_wrong_rotation():
    differing, cycles = Record(read_vcd(make_vcd([3, 9, 14, 1, 13, 4, 8, 7, 6, 2], rotate=1)), PERIOD).dwa_differences()
    assert (differing, cycles) == (10, 10)


def test_dwa_check_takes_the_code_at_pq():
    # the latches move after pq in two cycles; the register, and so the DAC, keeps the code taken at pq
    levels = [3, 9, 14, 1, 13, 4, 8, 7, 6, 2]
    record = Record(read_vcd(make_vcd(levels, late={3: 2, 6: 12})), PERIOD)
    assert record.dwa_differences() == (0, 10)
    record = Record(read_vcd(make_vcd(levels, late={3: 2, 6: 12}, unregistered=True)), PERIOD)
    assert record.dwa_differences() == (2, 10)


def test_dwa_check_without_pq_fails():
    text = make_vcd([5, 6]).replace(" dpq ", " other ")
    with pytest.raises(MeasureError):
        Record(read_vcd(text), PERIOD).dwa_differences()


def test_too_few_cycles_fails():
    record = Record(read_vcd(make_vcd([5] * 10)), PERIOD)
    with pytest.raises(MeasureError):
        record.codes(5, 10)


def test_unknown_bit_at_a_sample_fails():
    record = Record(read_vcd(make_vcd([5, 6, 7, 8], unknown_at=2)), PERIOD)
    with pytest.raises(MeasureError):
        record.codes(0, 3)


def test_missing_signal_fails():
    text = make_vcd([5, 6]).replace(" ds7 ", " other ")
    with pytest.raises(MeasureError):
        Record(read_vcd(text), PERIOD)


def test_garbled_vcd_fails():
    with pytest.raises(MeasureError):
        read_vcd(make_vcd([5, 6]) + "q!\n")
    with pytest.raises(MeasureError):
        read_vcd("$var wire 1 ! dpd $end\n")


def test_settings_missing_or_garbled_fail():
    assert read_settings("vin = 0.3\nperiod = 1.95E-07\n", ["vin", "period"]) == {"vin": 0.3, "period": 1.95e-7}
    with pytest.raises(MeasureError):
        read_settings("vin = 0.3\n", ["vin", "period"])
    with pytest.raises(MeasureError):
        read_settings("vin = abc\nperiod = 1\n", ["vin", "period"])


def test_decisions_of_an_ideal_quantizer_all_agree():
    # Y half a step from every level's threshold: each code is the nearest level's thermometer
    samples = [(n, (2 * n - 15) * 0.04 + 0.003) for n in range(16)]
    assert decision_misses(samples, lambda n: thermometer(n)) == (0, 0.0)


def test_a_decision_against_its_input_is_counted_with_its_distance():
    # Y 36 mV above threshold 14 (0.48 V) but comparator 14 read 0: the code of 13 ones
    samples = [(0, 0.516), (1, 0.2)]
    codes = {0: thermometer(13), 1: thermometer(10)}
    misses, worst = decision_misses(samples, codes.get)
    assert misses == 1
    assert worst == pytest.approx(0.036)


def test_a_bubble_is_a_miss():
    bits = thermometer(12)
    bits[13] = 1          # t14 set above a 0 at t13: a bubble
    misses, worst = decision_misses([(0, 0.33)], lambda _: bits)
    assert misses == 1
    assert worst == pytest.approx(0.15)


def test_misses_are_kept_threshold_by_threshold():
    # cycle 0: Y 36 mV above threshold 14, comparator 14 read 0; cycle 1: Y 10 mV below threshold 3
    # (-0.40 V), comparator 3 read 1; cycle 2: Y 20 mV above threshold 14, comparator 14 read 0
    samples = [(0, 0.516), (1, -0.41), (2, 0.5)]
    codes = {0: thermometer(13), 1: thermometer(3), 2: thermometer(13)}
    misses, worst = threshold_misses(samples, codes.get)
    assert misses == [0, 0, 1] + [0] * 10 + [2, 0]
    assert worst[13] == pytest.approx(0.036) and worst[2] == pytest.approx(0.010)
    assert sum(worst) == pytest.approx(0.046)
    assert (sum(misses), max(worst)) == pytest.approx(decision_misses(samples, codes.get))


def test_a_selection_after_the_run_is_refused():
    record = Record(read_vcd(make_vcd([3, 9, 14])), PERIOD)
    last_edge = record.edges[-1]
    with pytest.raises(MeasureError):
        record.dwa_differences(last_edge + 0.5 * PERIOD)
    assert record.dwa_differences(last_edge + 0.8 * PERIOD)[1] == len(record.edges)
