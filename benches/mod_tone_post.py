#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# mod_tone_post.py  quantizer input against the loop model, and every decision, of the mod_tone run
# ------------------------------------------------------------------------------------------
"""Figures of the mod_tone run (benches/mod_tone.sp).

Cycle n of the deck is phase 1 from clk's rise at (n + 1/4) T, then phase 2 (T the period). The
deck prints, for every cycle n after reset: X1 and X2 at clk's rise (the end of phase 2 of n - 1),
the input there (U2[n-1], what qsum samples at the end of phase 2) and at clk's fall (U1[n], what
integ1 samples at the end of phase 1), and Y[n], OTA2's output 1 ns before pl rises (the
comparators' gates hold it at pl). The input is the deck's sine from time zero; the sampling
instants are taken at clk's edges, not at p1e's and p2e's falls, a few ns off, which at the
tone's steepest (75 mV/us) moves a sample by well under 1 mV.

vq_rms_err_pct (row model_agreement): the quantizer input less its input feed-forward part is
Q[n] = Y[n] - U2[n-1]: in the loop equations (architecture.md) Y[n] = U2[n-1] + b1 X1[n-1] +
b2 X2[n-1] - E[n-1], so Q is what the loop filter and the coupling branch add, the part that the
loop's quantization noise shapes. On transistors U2[n-1] is the deck's input sample at clk's rise
ending cycle n - 1, with its ideal weight of 1 (a weight error in qsum stays in Q). In the model,
model.loop.run on the same samples U1 and U2 (the deck's, checked against the sine; in the reset
cycles, where the deck prints none, the sine's) from cycle 0, with the same reset (the first
reset_cycles cycles held in reset, so the first cycle after it sums U2 of the last reset cycle,
as on transistors where rst falls in phase 2) and the ideal Parameters (no bench here measures
one; no offset is drawn), Q[n] = y[n] less the U2 that its cycle sums. Over the counted cycles
(after reset and warm-up):
    vq_rms_err_pct = 100 |rms(Q on transistors) - rms(Q of the model)| / rms(Q of the model)
The two loops do not follow each other code for code (a decision that differs sends the shaped
noise another way), so the figure compares the level of the shaped signal, not cycle by cycle.

Decisions (design review R25): comparator k should read 1 when Y lies above (k - 8) x 80 mV; the
latches' outputs are read 20 ns after pl in every counted cycle, as in mod_dc. Printed: the
misses and the worst miss in all, and of each threshold k (thresh_misses_kNN,
thresh_worst_mv_kNN, 0.00 without a miss), and Y's lowest and highest value at the latch.

Any missing or unreadable line exits non-zero before a figure is printed.
"""
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.dwa import UNITS  # noqa: E402
from model.loop import Parameters, run  # noqa: E402
from model.measure import (MeasureError, Record, decision_misses, read_cycles, read_settings,  # noqa: E402
                           read_vcd, threshold_misses)

SETTINGS = ["period", "amplitude", "fin", "tstop", "reset_cycles", "warm_cycles", "run_cycles"]
# V, the deck's printed input samples against the sine at clk's edges: the deck prints the period
# to six digits (195.312 ns), 0.11 ns off by the last cycle, 9 uV at the tone's steepest
SAMPLE_TOLERANCE = 50e-6


def samples(amplitude, fin, period, count):
    """U1[n] at clk's fall, (n + 3/4) T, and U2[n] at clk's rise that ends cycle n, (n + 5/4) T."""
    n = np.arange(count)
    return (amplitude * np.sin(2 * np.pi * fin * (n + 0.75) * period),
            amplitude * np.sin(2 * np.pi * fin * (n + 1.25) * period))


def rms(values):
    return math.sqrt(sum(v * v for v in values) / len(values))


def rms_err_pct(measured, model):
    """|rms(measured) - rms(model)| in percent of rms(model)."""
    reference = rms(model)
    if not reference > 0:
        raise MeasureError("the model's Q is zero over the counted cycles")
    return 100 * abs(rms(measured) - reference) / reference


def figures(text, vcd_text):
    """Every printed figure, in order, from the deck's text output and its VCD."""
    settings = read_settings(text, SETTINGS)
    period = settings["period"]
    reset, warm, count = (int(settings[name]) for name in ("reset_cycles", "warm_cycles", "run_cycles"))
    if reset < 1 or warm < 0 or count < 1:
        raise MeasureError(f"reset {reset}, warm-up {warm} and {count} counted cycles: nothing to compare")
    first, total = reset + warm, reset + warm + count
    cycles = read_cycles(text, 4)
    latched = read_cycles(text, 2, "ypl")
    for name, rows in (("cycle", cycles), ("ypl", latched)):
        missing = [n for n in range(reset, total) if n not in rows]
        if missing:
            raise MeasureError(f"no {name} row for cycle {missing[0]}")

    # the sine's samples; from reset on, the deck's own, which must lie on the same sine
    u1, u2 = samples(settings["amplitude"], settings["fin"], period, total)
    for n in range(reset, total):
        _, _, u_before, u_mid = cycles[n]
        if abs(u_before - u2[n - 1]) > SAMPLE_TOLERANCE or abs(u_mid - u1[n]) > SAMPLE_TOLERANCE:
            raise MeasureError(f"cycle {n}: the deck's input samples {u_before:.6f} and {u_mid:.6f} V"
                               f" are not the sine's {u2[n - 1]:.6f} and {u1[n]:.6f} V")
        u2[n - 1], u1[n] = u_before, u_mid

    counted = range(first, total)
    q_transistors = [latched[n][1] - cycles[n][2] for n in counted]
    model = run(u1, Parameters(), 1, u2, reset_cycles=reset)
    q_model = [model.y[n] - u2[n - 1] for n in counted]

    record = Record(read_vcd(vcd_text), period)
    # each counted cycle's decisions, read 20 ns after pl (a decision takes at most 10 ns)
    decisions = [(latched[n][0] + 20e-9, latched[n][1]) for n in counted]
    misses, worst = decision_misses(decisions, record.thermometer)
    per_misses, per_worst = threshold_misses(decisions, record.thermometer)
    y = [latched[n][1] for n in counted]

    out = [
        ("vq_rms_mv", f"{rms(q_transistors) * 1e3:.3f}"),
        ("vq_rms_model_mv", f"{rms(q_model) * 1e3:.3f}"),
        ("vq_rms_err_pct", f"{rms_err_pct(q_transistors, q_model):.2f}"),
        ("y_min_mv", f"{min(y) * 1e3:.1f}"),
        ("y_max_mv", f"{max(y) * 1e3:.1f}"),
        ("overload_resets", f"{record.overload_resets()}"),
        ("model_overload_resets", f"{int(model.resets[reset:].sum())}"),
        ("decision_misses", f"{misses}"),
        ("decision_worst_mv", f"{worst * 1e3:.2f}"),
    ]
    for k in range(1, UNITS + 1):
        out.append((f"thresh_misses_k{k:02d}", f"{per_misses[k - 1]}"))
        out.append((f"thresh_worst_mv_k{k:02d}", f"{per_worst[k - 1] * 1e3:.2f}"))
    return out


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        out = figures((folder / "mod_tone.txt").read_text(), (folder / "mod_tone.vcd").read_text())
    except (OSError, MeasureError, ValueError) as problem:
        sys.exit(f"mod_tone_post: {problem}")
    for name, value in out:
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
