#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# comp_offset_post.py  offset, memory and threshold scale from the bisections of comp_offset
# ------------------------------------------------------------------------------------------
"""Read the waveforms that comp_offset wrote and print its figures.

    python3 benches/comp_offset_post.py [DIR]

DIR defaults to $SIGNOFF_DIR. Each test cycle gives d = refp - refn and Y = inp - inn 1 ns before the
rise of pl, and the decision 40 ns later (held by the SR latch). A threshold lies between the
highest d decided high (Y > d) and the lowest d decided low.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.waves import WaveError, read_counts, read_wrdata, rising  # noqa: E402

READ_AFTER = 40e-9      # s, the decision is read this long after pl rises
READ_BEFORE = 1e-9      # s, inputs are read this long before pl rises, ahead of the gates' kick
OVERLAP = 1e-3          # V, largest overlap of high and low decisions taken as one threshold
NAMES = ["dref", "yin", "v(pl)", "v(ncy)", "v(outp)"]


def fail(message):
    sys.exit(f"comp_offset_post: {message}")


def bracket(tests, label):
    """Threshold in d from (d, y, decided high) tests; a check that cannot bracket fails."""
    high = [d for d, _, up in tests if up]
    low = [d for d, _, up in tests if not up]
    if not high or not low:
        fail(f"block {label}: every test decided the same way, the threshold is outside the bisection")
    if max(high) - min(low) > OVERLAP:
        fail(f"block {label}: decisions not monotonic in d ({max(high):.5f} high, {min(low):.5f} low)")
    # Back-to-back tests keep a fraction of a millivolt of memory; within OVERLAP the
    # threshold is the middle of the two
    return 0.5 * (max(high) + min(low))


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        warm, ntest = read_counts(folder, "comp_offset", 2)
        time, wave = read_wrdata(folder / "comp_offset.txt", NAMES)
    except WaveError as problem:
        fail(problem)
    per_ab = 2 * ntest
    half = 0.5 * np.max(wave["v(pl)"])
    blocks = {0: [], 1: [], 2: []}
    for edge in rising(time, wave["v(pl)"], half):
        cycle = int(round(np.interp(edge, time, wave["v(ncy)"])))
        if cycle < warm:
            continue
        if cycle < warm + 2 * per_ab:
            block, step = divmod(cycle - warm, per_ab)
            if step % 2 == 0:
                continue
        else:
            block, step = 2, cycle - warm - 2 * per_ab
            if step == 0 or step > ntest:
                continue
        if edge + READ_AFTER > time[-1]:
            fail(f"the run ends before the decision of cycle {cycle} is read")
        d = float(np.interp(edge - READ_BEFORE, time, wave["dref"]))
        y = float(np.interp(edge - READ_BEFORE, time, wave["yin"]))
        up = float(np.interp(edge + READ_AFTER, time, wave["v(outp)"])) > half
        blocks[block].append((d, y, up))
    for block, tests in blocks.items():
        if len(tests) != ntest:
            fail(f"block {block} has {len(tests)} tests, expected {ntest}")

    after_high = bracket(blocks[0], "A")
    after_low = bracket(blocks[1], "B")
    outer = bracket(blocks[2], "C")
    y_outer = float(np.mean([y for _, y, _ in blocks[2]]))
    # The comparator decides Y > d - offset: at Y = 0 the threshold d is minus the offset
    offset = -0.5 * (after_high + after_low)
    memory = after_low - after_high
    scale = (outer + offset) / y_outer - 1
    print(f"threshold after a high decision {1e3 * after_high:.3f} mV, after a low one "
          f"{1e3 * after_low:.3f} mV, at Y = {1e3 * y_outer:.1f} mV {1e3 * outer:.3f} mV")
    print(f"offset_mv = {1e3 * offset:.4f}")
    print(f"memory_mv = {1e3 * memory:.4f}")
    print(f"scale_err_pct = {100 * scale:.4f}")


if __name__ == "__main__":
    main()
