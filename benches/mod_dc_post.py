#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# mod_dc_post.py  mean code and DWA check of the mod_dc run
# ------------------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.measure import MeasureError, Record, mean_error_pct, read_settings, read_vcd  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        settings = read_settings((folder / "mod_dc.txt").read_text(), ["period", "vin", "warm_cycles", "run_cycles"])
        record = Record(read_vcd((folder / "mod_dc.vcd").read_text()), settings["period"])
        ones = record.codes(int(settings["warm_cycles"]), int(settings["run_cycles"]))
        error, mean = mean_error_pct(ones, settings["vin"])
        differing, cycles = record.dwa_differences()
    except (OSError, MeasureError) as problem:
        sys.exit(f"mod_dc_post: {problem}")
    print(f"mean_level_v = {mean:.6f}")
    print(f"mean_err_pct = {error:.4f}")
    print(f"dwa_cycles = {cycles}")
    print(f"dwa_diff_cycles = {differing}")


if __name__ == "__main__":
    main()
