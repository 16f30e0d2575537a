#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# mod_dc_post.py  mean code and DWA check of the mod_dc run
# ------------------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.measure import (MeasureError, Record, decision_misses, mean_error_pct, read_cycles,  # noqa: E402
                           read_phase1_steps, read_settings, read_vcd, spread)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        text = (folder / "mod_dc.txt").read_text()
        settings = read_settings(text, ["period", "tstop", "vin", "warm_cycles", "run_cycles"])
        step_mean, step_rms, step_worst = spread(read_phase1_steps(text))
        record = Record(read_vcd((folder / "mod_dc.vcd").read_text()), settings["period"])
        ones = record.codes(int(settings["warm_cycles"]), int(settings["run_cycles"]))
        error, mean = mean_error_pct(ones, settings["vin"])
        differing, cycles = record.dwa_differences(settings["tstop"])
        resets = record.overload_resets()
        # each counted cycle's decisions, read 20 ns after pl (a decision takes at most 10 ns)
        latched = [(when + 20e-9, y) for when, y in read_cycles(text, 2, "ypl").values()]
        misses, worst = decision_misses(latched, record.thermometer)
    except (OSError, MeasureError) as problem:
        sys.exit(f"mod_dc_post: {problem}")
    print(f"mean_level_v = {mean:.6f}")
    print(f"mean_err_pct = {error:.4f}")
    print(f"dwa_cycles = {cycles}")
    print(f"dwa_diff_cycles = {differing}")
    print(f"overload_resets = {resets}")
    print(f"decision_misses = {misses}")
    print(f"decision_worst_mv = {worst * 1e3:.2f}")
    print(f"x1_phase1_step_mean_uv = {step_mean * 1e6:.2f}")
    print(f"x1_phase1_step_rms_uv = {step_rms * 1e6:.2f}")
    print(f"x1_phase1_step_worst_uv = {step_worst * 1e6:.2f}")


if __name__ == "__main__":
    main()
