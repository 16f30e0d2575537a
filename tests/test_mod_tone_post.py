# ------------------------------------------------------------------------------------------
# test_mod_tone_post.py  the mod_tone post script on a small hand-made run
# ------------------------------------------------------------------------------------------
# tests/cases/mod_tone: 2 reset cycles, 1 warm-up cycle and 2 counted cycles (3 and 4) of a zero
# input. The ideal loop from reset on a zero input, by hand: cycle 2 sums nothing, Y = 0, 7 ones
# (V = -40 mV), E = -40 mV, X1 = 40 mV, X2 = 15/8 x 40 = 75 mV; cycle 3: Y = 40 + 8/15 x 75 + 40
# = 120 mV, 9 ones, E = 0, X1 = 40 - 120 = -80 mV, X2 = 75 - 150 = -75 mV; cycle 4: Y = -80 -
# 40 = -120 mV. The model's Q over cycles 3 and 4 is 120 mV rms; the case's Y reads +-132 mV, so
# vq_rms_err_pct = 10.00. Its latches hold 9 ones in cycle 3 (right) and 7 in cycle 4, where Y =
# -132 mV lies below comparator 7's threshold of -80 mV: one miss, 52 mV, at k = 7.
import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "mod_tone_post.py"
CASE = ROOT / "tests" / "cases" / "mod_tone"
spec = importlib.util.spec_from_file_location("mod_tone_post", SCRIPT)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


def run_post(folder):
    done = subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(folder), "PATH": ""},
                          capture_output=True, text=True, cwd=ROOT)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done.returncode, figures


def test_the_hand_made_run_gives_its_known_figures():
    code, figures = run_post(CASE)
    assert code == 0
    assert figures["vq_rms_mv"] == "132.000"
    assert figures["vq_rms_model_mv"] == "120.000"
    assert figures["vq_rms_err_pct"] == "10.00"
    assert figures["decision_misses"] == "1"
    assert figures["decision_worst_mv"] == "52.00"
    assert figures["thresh_misses_k07"] == "1"
    assert figures["thresh_worst_mv_k07"] == "52.00"
    others = [k for k in range(1, 16) if k != 7]
    assert all(figures[f"thresh_misses_k{k:02d}"] == "0" for k in others)
    assert all(figures[f"thresh_worst_mv_k{k:02d}"] == "0.00" for k in others)
    assert (figures["y_min_mv"], figures["y_max_mv"]) == ("-132.0", "132.0")


def garbled(tmp_path, edit):
    shutil.copy(CASE / "mod_tone.vcd", tmp_path)
    text = (CASE / "mod_tone.txt").read_text()
    (tmp_path / "mod_tone.txt").write_text(edit(text))
    return run_post(tmp_path)


def test_a_missing_or_garbled_line_gives_no_figure(tmp_path):
    edits = [
        lambda text: text.replace("ypl 4 8.700781e-07 -1.320000e-01\n", ""),     # a counted Y missing
        lambda text: text.replace("ypl 3 6.747656e-07 1.320000e-01", "ypl 3 6.747656e-07 1.32o000e-01"),
        lambda text: text.replace("run_cycles = 2\n", ""),
        lambda text: text.replace("cycle 3 4.000000e-02 7.500000e-02 0.000000e+00 0.000000e+00\n", ""),
        # an input sample off the sine by 1 mV: the deck's phase is not the model's
        lambda text: text.replace("cycle 4 -8.000000e-02 -7.500000e-02 0.000000e+00", "cycle 4 -8.000000e-02 -7.500000e-02 1.000000e-03"),
    ]
    for index, edit in enumerate(edits):
        folder = tmp_path / str(index)
        folder.mkdir()
        code, figures = garbled(folder, edit)
        assert code != 0 and figures == {}, index


def test_samples_sit_at_the_clock_edges():
    period, fin = 195.3125e-9, 40e3
    u1, u2 = post.samples(0.3, fin, period, 3)
    assert np.isclose(u1[1], 0.3 * np.sin(2 * np.pi * fin * 1.75 * period))
    assert np.isclose(u2[1], 0.3 * np.sin(2 * np.pi * fin * 2.25 * period))
