# ------------------------------------------------------------------------------------------
# test_dwa.py  the DWA logic against its Python reference
# ------------------------------------------------------------------------------------------
import random
from pathlib import Path

import pytest
from icarus import run_codes

from model.dwa import UNITS, Dwa, thermometer

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl/dwa.sv", ROOT / "tests/bench/dwa_tb.sv"]
LOGIC = [ROOT / "rtl/decision_register.sv", ROOT / "rtl/dwa.sv", ROOT / "rtl/ovld.sv", ROOT / "rtl/dwa_logic.sv",
         ROOT / "rtl/dwa_cosim.sv", ROOT / "tests/bench/dwa_cosim_tb.sv"]


def reference(codes):
    dwa, rows = Dwa(), []
    for therm in codes:
        rows.append((dwa.select(therm), dwa.code))
        dwa.clock(therm)
    return rows


def simulate(codes, folder, sources=SOURCES):
    rows = []
    for line in run_codes(sources, codes, folder, "dwa"):
        bits, code = line.split()
        rows.append(([int(bit) for bit in reversed(bits)], int(code)))
    return rows


def test_reference_rotates_contiguously():
    dwa = Dwa()
    assert dwa.select(thermometer(4)) == [1] * 4 + [0] * 11
    dwa.clock(thermometer(4))
    assert dwa.select(thermometer(13)) == [1] * 2 + [0] * 2 + [1] * 11
    dwa.clock(thermometer(13))
    assert dwa.pointer == 2 and dwa.code == 13


def test_reference_rejects_a_level_out_of_range():
    with pytest.raises(ValueError):
        thermometer(16)


def test_every_unit_used_equally():
    dwa, uses = Dwa(), [0] * UNITS
    for level in [7] * 15:
        uses = [a + b for a, b in zip(uses, dwa.select(thermometer(level)))]
        dwa.clock(thermometer(level))
    assert uses == [7] * UNITS


def test_rtl_matches_reference_on_random_codes(tmp_path):
    generator = random.Random(20261223)
    codes = [thermometer(generator.randint(0, UNITS)) for _ in range(2000)]
    codes += [[generator.randint(0, 1) for _ in range(UNITS)] for _ in range(200)]  # bubbles
    expected = reference(codes)
    got = simulate(codes, tmp_path)
    differing = [n for n, (a, b) in enumerate(zip(got, expected)) if a != b]
    assert not differing, f"{len(differing)} cycles differ, first at {differing[0]}: rtl {got[differing[0]]}, model {expected[differing[0]]}"


def test_rtl_comparison_catches_a_wrong_rotation(tmp_path):
    codes = [thermometer(level) for level in (3, 9, 14, 1, 15, 0, 8)]
    wrong = [(sel[1:] + sel[:1], code) for sel, code in reference(codes)]
    assert simulate(codes, tmp_path) != wrong


def test_register_holds_the_code_taken_at_pq(tmp_path):
    # the bench moves the latches to the complement after pq: sel must follow the code taken at pq
    generator = random.Random(20261224)
    codes = [thermometer(generator.randint(0, UNITS)) for _ in range(300)]
    expected = reference(codes)
    got = simulate(codes, tmp_path, LOGIC)
    differing = [n for n, (a, b) in enumerate(zip(got, expected)) if a != b]
    assert not differing, f"{len(differing)} cycles differ, first at {differing[0]}: rtl {got[differing[0]]}, model {expected[differing[0]]}"
