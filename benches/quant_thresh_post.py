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
import re
import sys
from pathlib import Path

import numpy as np

LSB = 0.08              # V, the level step D; threshold k is ideally at (k - 8) D
PREV = (+0.6, -0.6)     # V, X2 in the previous phase for the even and odd blocks
READ_AFTER = 40e-9      # s, the decision is read this long after pl rises
READ_BEFORE = 1e-9      # s, inputs are read this long before pl rises, ahead of the gates' kick
WINDOW = 0.00375        # V, the bisection reaches 2 + 1 + 0.5 mV from the ideal, and 0.25 beyond


def fail(message):
    sys.exit(f"quant_thresh_post: {message}")


def read_counts(folder):
    """Warm-up cycles, cycles a block and blocks, as the deck echoed them."""
    log = folder / "run.log"
    if not log.exists():
        fail(f"no {log}")
    found = re.search(r"quant_thresh: cycles (\S+) (\S+) (\S+)", log.read_text())
    if not found:
        fail("run.log does not give the cycle counts")
    return [int(round(float(word))) for word in found.groups()]


def read_waves(path):
    if not path.exists():
        fail(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        fail(f"{path} is empty")
    header = lines[0].split()
    names = [header[index] for index in range(1, len(header), 2)]
    expected = ["yd", "v(pl)", "v(ncy)"] + [f"v(t{k})" for k in range(1, 16)]
    if names != expected:
        fail(f"{path} holds {names}, expected {expected}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        fail(f"{path} has a line that is not numbers")
    if data.ndim != 2 or data.shape[1] != 2 * len(expected) or not np.all(np.isfinite(data)):
        fail(f"{path} is garbled")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        fail(f"{path} runs backwards in time")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(expected)}


def rising(time, value, level):
    above = value > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    warm, per_block, blocks = read_counts(folder)
    if blocks != 2 * 15:
        print(f"note: {blocks} blocks, not all 30 (a scratch run)")
    time, wave = read_waves(folder / "quant_thresh.txt")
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
