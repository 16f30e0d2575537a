#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# quant_thresh_post.py  thresholds of the quantizer from the bisection of quant_thresh
# ------------------------------------------------------------------------------------------
"""Read the waveforms that quant_thresh wrote and print the threshold figures.

    python3 benches/quant_thresh_post.py [DIR]

DIR defaults to $SIGNOFF_DIR. Each test cycle gives one pair: OTA2's differential output Y at
the rise of pl, and comparator k's decision 40 ns later (held by its SR latch). The threshold
of block (k, P) lies between the highest Y decided low and the lowest Y decided high.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.waves import WaveError, read_counts, read_wrdata, rising  # noqa: E402

LSB = 0.08              # V, the level step D; threshold k is ideally at (k - 8) D
PREV = (+0.6, -0.6)     # V, X2 in the previous phase for the even and odd blocks
READ_AFTER = 40e-9      # s, the decision is read this long after pl rises
READ_BEFORE = 1e-9      # s, inputs are read this long before pl rises, ahead of the gates' kick
NAMES = ["yd", "v(pl)", "v(ncy)"] + [f"v(t{k})" for k in range(1, 16)]
WINDOW = 0.00375        # V, the bisection reaches 2 + 1 + 0.5 mV from the ideal, and 0.25 beyond


def fail(message):
    sys.exit(f"quant_thresh_post: {message}")


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        warm, per_block, blocks = read_counts(folder, "quant_thresh", 3)
        time, wave = read_wrdata(folder / "quant_thresh.txt", NAMES)
    except WaveError as problem:
        fail(problem)
    if blocks != 2 * 15:
        print(f"note: {blocks} blocks, not all 30 (a scratch run)")
    half = 0.5 * np.max(wave["v(pl)"])
    tests = {}
    for edge in rising(time, wave["v(pl)"], half):
        cycle = int(round(np.interp(edge, time, wave["v(ncy)"])))
        block, step = divmod(cycle - warm, per_block)
        if cycle < warm or block >= blocks:
            continue
        if edge + READ_AFTER > time[-1]:
            fail(f"the run ends before the decision of cycle {cycle} is read")
        k = block // 2 + 1
        y = float(np.interp(edge - READ_BEFORE, time, wave["yd"]))
        decided = float(np.interp(edge + READ_AFTER, time, wave[f"v(t{k})"])) > half
        tests.setdefault(block, []).append((y, decided))

    print(" k   ideal_mV   after X2=+0.6 V   after X2=-0.6 V   static_mV   memory_mV")
    worst_static = 0.0
    worst_memory = 0.0
    worst_any = 0.0
    for k in range(1, 16):
        pair = []
        for side in (0, 1):
            block = 2 * (k - 1) + side
            if block >= blocks:
                continue
            cases = tests.get(block, [])
            if len(cases) != per_block:
                fail(f"block {block} has {len(cases)} decisions, expected {per_block}")
            ideal = (k - 8) * LSB
            low = [y for y, d in cases if not d]
            high = [y for y, d in cases if d]
            if not low:
                # every test decided high: the threshold lies below the window
                threshold, note = ideal - WINDOW, "<"
            elif not high:
                threshold, note = ideal + WINDOW, ">"
            elif max(low) < min(high):
                threshold, note = 0.5 * (max(low) + min(high)), " "
            else:
                # decisions not monotonic in Y: take the bracket's end furthest from the ideal
                ends = (max(low), min(high))
                threshold = max(ends, key=lambda y: abs(y - ideal))
                note = "?"
            pair.append((threshold, note))
            worst_any = max(worst_any, abs(threshold - ideal))
        if len(pair) < 2:
            continue
        ideal = (k - 8) * LSB
        static = 0.5 * (pair[0][0] + pair[1][0]) - ideal
        memory = pair[0][0] - pair[1][0]
        worst_static = max(worst_static, abs(static))
        worst_memory = max(worst_memory, abs(memory))
        print(f"{k:2d} {1e3 * ideal:9.1f}   {pair[0][1]}{1e3 * pair[0][0]:10.2f} mV     "
              f"{pair[1][1]}{1e3 * pair[1][0]:10.2f} mV   {1e3 * static:9.2f}   {1e3 * memory:9.2f}")
    if not tests:
        fail("no test cycle was found")
    print("(< or >: beyond the bisection's reach, printed at 3.75 mV; ?: decisions not monotonic in Y)")
    print(f"thresh_err_mv = {1e3 * worst_static:.3f}")
    print(f"thresh_memory_mv = {1e3 * worst_memory:.3f}")
    print(f"thresh_worst_mv = {1e3 * worst_any:.3f}")


if __name__ == "__main__":
    main()
