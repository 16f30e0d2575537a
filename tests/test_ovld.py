# ------------------------------------------------------------------------------------------
# test_ovld.py  the overload detector against its Python reference
# ------------------------------------------------------------------------------------------
import random
from pathlib import Path

import pytest
from icarus import run_codes

from model.dwa import UNITS, thermometer
from model.ovld import RUN, Detector

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl/ovld.sv", ROOT / "tests/bench/ovld_tb.sv"]


def reference(codes):
    detector = Detector()
    return [detector.clock(therm) for therm in codes]


def simulate(codes, folder):
    return [int(line) for line in run_codes(SOURCES, codes, folder, "ovld")]


def test_reference_fires_once_after_a_run():
    top, bottom, inner = thermometer(UNITS), thermometer(0), thermometer(8)
    pulses = reference([top] * (RUN - 1) + [inner] + [bottom] * RUN + [bottom] * 3)
    assert pulses == [0] * (RUN - 1) + [0] + [0] * (RUN - 1) + [1] + [0, 0, 0]


def test_reference_counts_the_outer_comparators_through_a_bubble():
    bubble_top = thermometer(UNITS)
    bubble_top[7] = 0                              # comparator 15 high, a bubble inside
    assert reference([bubble_top] * RUN)[-1] == 1
    assert reference([thermometer(14)] * RUN + [thermometer(1)] * RUN) == [0] * (2 * RUN)


def test_rtl_matches_reference(tmp_path):
    generator = random.Random(20260614)
    codes = []
    for _ in range(600):
        # runs of outer codes of every length, between inner ones
        codes += [thermometer(generator.choice([0, UNITS]))] * generator.randint(0, 2 * RUN + 1)
        codes.append(thermometer(generator.randint(1, UNITS - 1)))
    codes += [[generator.randint(0, 1) for _ in range(UNITS)] for _ in range(300)]  # bubbles
    expected = reference(codes)
    got = simulate(codes, tmp_path)
    assert sum(expected) > 50, "the stimulus fires too seldom to test"
    differing = [n for n, (a, b) in enumerate(zip(got, expected)) if a != b]
    assert not differing, f"{len(differing)} cycles differ, first at {differing[0]}: rtl {got[differing[0]]}, model {expected[differing[0]]}"


def test_rtl_comparison_catches_a_short_run(tmp_path):
    codes = [thermometer(UNITS)] * (RUN - 1) + [thermometer(8)]
    assert simulate(codes, tmp_path) == [0] * RUN
    assert reference(codes) == [0] * RUN
