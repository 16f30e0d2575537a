# ------------------------------------------------------------------------------------------
# test_dwa_bench.py  the logic bench's vectors, reference and counts
# ------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from dwa_bench import (SOURCES, BenchError, expected, read_summary, simulate, stimulus,  # noqa: E402
                       vector_lines)

from model.dwa import UNITS, Dwa, thermometer  # noqa: E402

BENCH = ROOT / "tests/bench/dwa_check_tb.sv"


def test_stimulus_resets_first_and_in_the_middle():
    cycles = stimulus()
    resets = [number for number, (rst, _) in enumerate(cycles) if rst]
    assert resets[0] == 0
    assert len([number for number in resets if 0 < number < len(cycles) - 1]) >= 5


def test_stimulus_holds_every_level_at_every_pointer():
    dwa, seen = Dwa(), set()
    for rst, therm in stimulus():
        if rst:
            dwa.reset()
        elif therm == thermometer(sum(therm)):
            seen.add((dwa.pointer, sum(therm)))
        dwa.clock([0] * UNITS if rst else therm)
    assert seen == {(pointer, level) for pointer in range(UNITS) for level in range(UNITS + 1)}


def test_reference_by_hand():
    rows = expected([(1, thermometer(3)), (0, thermometer(4)), (0, thermometer(13))])
    zeros = [0] * UNITS
    assert rows[0] == ((zeros, 0, 1), (zeros, 0, 0))
    assert rows[1] == ((zeros, 0, 0), ([1] * 4 + [0] * 11, 0, 0))
    assert rows[2] == (([0] * 4 + [1] * 4 + [0] * 7, 4, 0), ([1] * 2 + [0] * 2 + [1] * 11, 4, 0))


def test_reference_needs_a_reset_first():
    with pytest.raises(BenchError):
        expected([(0, thermometer(3))])


def test_bench_passes_the_rtl_and_counts_one_wrong_bit(tmp_path):
    cycles = [(1, thermometer(0))] + [(0, thermometer(level)) for level in (3, 9, 14, 1, 15, 0, 8)]
    text = vector_lines(cycles, expected(cycles))
    assert simulate(tmp_path, text) == (0, 0)
    lines = text.splitlines(keepends=True)
    fields = lines[4].split()
    fields[4] = "1" if fields[4] == "0" else "0"        # orst expected before pq
    lines[4] = " ".join(fields) + "\n"
    assert simulate(tmp_path, "".join(lines)) == (1, 0)


def test_bench_counts_an_unknown_output(tmp_path):
    stub = tmp_path / "stub.sv"
    stub.write_text("module dwa_cosim (input logic [17:0] din, output logic [19:0] dout);\n"
                    "    assign dout = {1'bx, 19'b0};\nendmodule\n")
    cycles = [(1, thermometer(0))] + [(0, thermometer(0))] * 3
    text = vector_lines(cycles, expected(cycles))
    failures, unknown = simulate(tmp_path, text, [stub, BENCH])
    assert unknown == 2 * len(cycles) and failures >= unknown


@pytest.mark.parametrize("text", ["", "garbled\n", "0 000000000000000\n"])
def test_bench_fails_on_bad_vectors(tmp_path, text):
    with pytest.raises(BenchError):
        simulate(tmp_path, text)


def test_summary_must_cover_every_cycle():
    assert read_summary("dwa_check: cycles 5 failures 2 unknown_outputs 1\n", 5) == (2, 1)
    with pytest.raises(BenchError):
        read_summary("dwa_check: cycles 4 failures 0 unknown_outputs 0\n", 5)
    with pytest.raises(BenchError):
        read_summary("the bench stopped\n", 5)


def test_a_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError):
        simulate(tmp_path, "0\n", SOURCES)
