#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# clkgen_timing_post.py  edge order and non-overlap of the clock generator
# ------------------------------------------------------------------------------------------
"""Read the waveforms that clkgen_timing wrote and print its figures.

    python3 benches/clkgen_timing_post.py [FILE]

FILE defaults to $SIGNOFF_DIR/clkgen_timing.txt. Edges are taken at half the supply, except
the checks that pq and pl fall only after Cc's switch is off (below).
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.waves import WaveError, read_wrdata  # noqa: E402

SIGNALS = ["clk", "p1", "p1e", "p2", "p2e", "pl", "pq", "pd"]
START = 400e-9          # s, the first cycles are left to settle
PD_SKEW = 2e-9          # s, pd rises with p1 within this

# A switch is off once its clock is below 10% of the supply; pq and pl have started to fall
# at 90%. pq must wait for the summing node's switch (p1), and pl, whose fall reconnects the
# comparators' gates to OTA2's output, for Cc's output switch (p1e).
OFF_LEVEL = 0.1
MOVE_LEVEL = 0.9


def fail(message):
    sys.exit(f"clkgen_timing_post: {message}")


def read(path):
    """Columns of wrdata (time and value pairs), as one time vector and a dict of signals."""
    try:
        time, waves = read_wrdata(path, [f"v({name})" for name in SIGNALS])
    except WaveError as problem:
        fail(problem)
    return time, {name: waves[f"v({name})"] for name in SIGNALS}


def edges(time, value, level):
    """Rising and falling crossings of level, linearly interpolated."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    crossing = time[index] + share * (time[index + 1] - time[index])
    rising = above[index + 1]
    return crossing[rising], crossing[~rising]


def first_after(times, moment):
    later = times[times > moment]
    return later[0] if len(later) else np.nan


def last_before(times, moment):
    earlier = times[times < moment]
    return earlier[-1] if len(earlier) else np.nan


def figures(time, signal):
    """The bench's figures over every whole cycle after START; times in ns."""
    supply = np.max(signal["clk"])
    rise, fall = {}, {}
    for name in SIGNALS:
        rise[name], fall[name] = edges(time, signal[name], 0.5 * supply)
    p1_off = edges(time, signal["p1"], OFF_LEVEL * supply)[1]
    p1e_off = edges(time, signal["p1e"], OFF_LEVEL * supply)[1]
    pq_move = edges(time, signal["pq"], MOVE_LEVEL * supply)[1]
    pl_move = edges(time, signal["pl"], MOVE_LEVEL * supply)[1]

    gaps, leads, pl_delays, pq_delays = [], [], [], []
    decide, window, after_p1, after_p1e = [], [], [], []
    ok = True
    starts = rise["p1"][rise["p1"] > START]
    cycles = 0
    for p1_up in starts:
        p1_down = first_after(fall["p1"], p1_up)
        p2_up = first_after(rise["p2"], p1_down)
        p2_down = first_after(fall["p2"], p2_up)
        next_p1 = first_after(rise["p1"], p2_down)
        if np.isnan(next_p1):
            break
        cycles += 1
        p1e_up = last_before(rise["p1e"], p1_up)
        p1e_down = first_after(fall["p1e"], p1e_up)
        p2e_up = first_after(rise["p2e"], p1e_down)
        p2e_down = first_after(fall["p2e"], p2e_up)
        next_p1e = first_after(rise["p1e"], p2e_down)
        pl_up = first_after(rise["pl"], p1_up)
        pl_down = first_after(fall["pl"], pl_up)
        pq_up = first_after(rise["pq"], p1_up)
        pq_down = first_after(fall["pq"], pq_up)
        pq_start = first_after(pq_move, pq_up)
        switch_off = first_after(p1_off, p1_up)
        pl_start = first_after(pl_move, pl_up)
        cc_off = first_after(p1e_off, p1e_up)
        pd_up = first_after(rise["pd"], p1_up - PD_SKEW)
        moments = [p1e_up, p1e_down, p2e_up, p2e_down, next_p1e, pl_up, pl_down, pq_up, pq_down,
                   pq_start, switch_off, pl_start, cc_off, pd_up]
        if any(np.isnan(moment) for moment in moments):
            ok = False
            continue

        # phase 1 to phase 2, then phase 2 to the next phase 1
        gaps.append(min(p2_up, p2e_up) - max(p1_down, p1e_down))
        gaps.append(min(next_p1, next_p1e) - max(p2_down, p2e_down))
        leads += [p1_down - p1e_down, p2_down - p2e_down]
        pl_delays.append(pl_up - p1_up)
        pq_delays.append(pq_up - p1_up)
        decide.append(pq_up - pl_up)
        window.append(p1e_down - pq_up)
        after_p1.append(pq_start - switch_off)
        after_p1e.append(pl_start - cc_off)

        # p1e, p1, then pq fall, each before phase 2 rises
        order = [
            p1e_up < p1_up,
            p1_up < pl_up < pq_up < p1e_down,
            p1e_down < p1_down < pq_down < min(p2e_up, p2_up),
            switch_off < pq_start,
            cc_off < pl_start,
            p2e_down < p2_down,
            pl_down < min(p2e_up, p2_up),
            abs(pd_up - p1_up) < PD_SKEW,
        ]
        ok = ok and all(order)
    if cycles < 3:
        fail(f"only {cycles} whole cycles after {START * 1e9:.0f} ns")
    if not gaps:
        fail("no cycle has every edge")
    ns = 1e9
    return {
        "nonoverlap_ns": min(gaps) * ns,
        "order_ok": int(ok),
        "pl_ns": max(pl_delays) * ns,
        "pq_ns": max(pq_delays) * ns,
        "pl_min_ns": min(pl_delays) * ns,
        "pl_max_ns": max(pl_delays) * ns,
        "pq_min_ns": min(pq_delays) * ns,
        "pq_max_ns": max(pq_delays) * ns,
        "pq_after_pl_ns": min(decide) * ns,
        "pq_window_ns": min(window) * ns,
        "pq_after_p1_ns": min(after_p1) * ns,
        "pl_after_p1e_ns": min(after_p1e) * ns,
        "lead_min_ns": min(leads) * ns,
        "lead_max_ns": max(leads) * ns,
        "cycles": cycles,
    }


def main():
    if len(sys.argv) > 1:
        path = Path(sys.argv[1])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            fail("SIGNOFF_DIR is not set and no file was given")
        path = Path(folder) / "clkgen_timing.txt"
    time, signal = read(path)
    for name, value in figures(time, signal).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
