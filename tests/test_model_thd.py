# ------------------------------------------------------------------------------------------
# test_model_thd.py  the model_thd bench: the blocks' units, their reading and their conversion
# ------------------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model_thd  # noqa: E402
from model_thd import BenchError, model_units, read_capacitances, subcircuits, units  # noqa: E402

BLOCKS = {name: (ROOT / "blocks" / f"{name}.sp").read_text() for name in ("integ1", "qsum")}


def cells(integ1=BLOCKS["integ1"], qsum=BLOCKS["qsum"]):
    return subcircuits(integ1) | subcircuits(qsum)


def nominal(dac=132.8, small=26.6):
    """Capacitances in fF of every unit, all at their nominal value."""
    values = {}
    for k in range(1, 16):
        for side in "pn":
            values[f"dac{k}{side}"] = dac
            for branch in ("dq", "cu", "cc"):
                values[f"{branch}{k}{side}"] = small
    return values


def log(values):
    return "".join(f"c_{name} = {value:.10e}\n" for name, value in values.items())


# ---- the units as the blocks draw them -------------------------------------------------------

def test_the_blocks_give_120_units_of_their_sizes():
    """integ1: 15 units of 8 x 8 um a side (133 fF); qsum: 15 Cdq, 15 Cu and 15 Cc units of
    3.5 x 3.5 um a side (26.7 fF)."""
    sizes = units(cells())
    assert len(sizes) == 120
    assert {sizes[f"dac{k}{side}"] for k in range(1, 16) for side in "pn"} == {(8.0, 8.0)}
    assert {size for name, size in sizes.items() if not name.startswith("dac")} == {(3.5, 3.5)}
    assert sum(name.startswith("cc") for name in sizes) == sum(name.startswith("dq") for name in sizes) == 30


def test_units_follow_their_select_lines():
    """Unit k is the one on s<k> (integ1) or t<k> (qsum), whatever its instance name."""
    line = "Xu1 vdd vss inp inn vrefp vrefn tp tn s1 "
    swapped = BLOCKS["integ1"].replace(line, line.replace(" s1 ", " s16 "))
    assert swapped != BLOCKS["integ1"]
    with pytest.raises(BenchError):
        units(cells(integ1=swapped))


def test_a_unit_made_with_m_is_refused():
    """Copies made with m share one mismatch draw: a unit must be an instance of its own."""
    shared = BLOCKS["qsum"].replace("XCc3p sp bcp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5",
                                    "XCc3p sp bcp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 mult=2")
    assert shared != BLOCKS["qsum"]
    with pytest.raises(BenchError):
        units(cells(qsum=shared))


def test_a_missing_unit_is_refused():
    missing = BLOCKS["qsum"].replace("XCu7n sn bun sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5\n", "")
    assert missing != BLOCKS["qsum"]
    with pytest.raises(BenchError):
        units(cells(qsum=missing))
    fourteen = BLOCKS["integ1"].replace("Xu15 ", "* Xu15 ")
    with pytest.raises(BenchError):
        units(cells(integ1=fourteen))


# ---- reading the log ------------------------------------------------------------------------

def test_reads_every_capacitance_of_the_log():
    values = nominal()
    assert read_capacitances(log(values), list(values)) == pytest.approx(values)


def test_a_missing_twice_or_garbled_capacitance_fails():
    values = nominal()
    names = list(values)
    text = log(values)
    with pytest.raises(BenchError):
        read_capacitances(text.replace("c_cc7p =", "c_cc7x ="), names)
    with pytest.raises(BenchError):
        read_capacitances(text + "c_dq3n = 26.6\n", names)
    with pytest.raises(BenchError):
        read_capacitances(text.replace("c_dq3n = 2.6600000000e+01", "c_dq3n = 2.66q01"), names)
    with pytest.raises(BenchError):
        read_capacitances(text.replace("c_dq3n = 2.6600000000e+01", "c_dq3n = -2.66e+01"), names)
    with pytest.raises(BenchError):
        read_capacitances("", names)


# ---- the units in the model's terms ---------------------------------------------------------

def test_nominal_units_are_ideal():
    measured = model_units(nominal())
    assert measured["dac_unit_errors_pct"] == pytest.approx((0.0,) * 15, abs=1e-12)
    assert measured["cdq_unit_errors_pct"] == pytest.approx((0.0,) * 15, abs=1e-12)
    assert measured["cc_cu_err_pct"] == pytest.approx(0.0, abs=1e-12)


def test_a_dac_unit_counts_against_the_mean_of_both_sides():
    """Unit 1 at +1.5 % on the p side only: the unit is +0.75 %, the mean +0.05 %, so unit 1 reads
    (1.0075/1.0005 - 1) = +0.6997 % and the others -0.04998 %."""
    values = nominal()
    values["dac1p"] *= 1.015
    errors = model_units(values)["dac_unit_errors_pct"]
    assert errors[0] == pytest.approx(100 * (1.0075 / 1.0005 - 1), rel=1e-9)
    assert errors[1] == pytest.approx(100 * (1 / 1.0005 - 1), rel=1e-9)


def test_cdq_and_cc_over_cu_of_a_known_branch():
    """Cdq unit 4 at +2 % on both sides reads +2 %; Cc at +0.6 % on the p side only (every unit)
    makes Cu/Cc = 1/1.006 there, the sides' mean g = (1/1.006 + 1)/2, Cc/Cu = 1/g - 1 = +0.2991 %,
    and each Cdq unit through the p side's Cc reads 15 (1/1.006 + 1)/2 / g / 15 - 1 = 0."""
    values = nominal()
    for side in "pn":
        values[f"dq4{side}"] *= 1.02
    for k in range(1, 16):
        values[f"cc{k}p"] *= 1.006
    measured = model_units(values)
    g = (1 / 1.006 + 1) / 2
    assert measured["cc_cu_err_pct"] == pytest.approx(100 * (1 / g - 1), rel=1e-9)
    assert measured["cc_cu_err_pct"] == pytest.approx(0.2991, abs=1e-4)
    assert measured["cdq_unit_errors_pct"][3] == pytest.approx(2.0, rel=1e-9)
    assert measured["cdq_unit_errors_pct"][0] == pytest.approx(0.0, abs=1e-9)


# ---- the bench as signoff runs it -------------------------------------------------------------

def test_a_failed_simulation_prints_no_figure(tmp_path):
    """A header without the kit's models leaves the MIM device undefined: ngspice fails, and the
    bench exits non-zero with no figure printed."""
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model_thd.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert " = " not in done.stdout
    assert (tmp_path / "model_thd.cir").exists()


def test_without_signoff_it_stops():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model_thd.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert done.stdout == ""


def test_the_deck_holds_one_instance_and_one_source_a_unit(tmp_path):
    sizes = units(cells())
    model_thd.write_deck(tmp_path, "/header.spice", sizes)
    deck = (tmp_path / "model_thd.cir").read_text()
    assert deck.count("sky130_fd_pr__cap_mim_m3_1 w=8 l=8") == 30
    assert deck.count("sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5") == 90
    assert deck.count(" ac 1\n") == 120
    assert "set num_threads=1" in deck
