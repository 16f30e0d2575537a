#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# integ1_transfer_post.py  per-cycle transfer error of the first integrator
# ------------------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.measure import MeasureError, linear_part, read_cycles, read_transfer, spread, transfer_errors  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        text = (folder / "integ1_transfer.txt").read_text()
        cycles = transfer_errors(read_transfer(text))
        common = read_cycles(text, 2, "cm")
        (offset, u_term, v_term, leak), residuals = linear_part(cycles)
        _, raw_rms, raw_worst = spread([cycle[0] for cycle in cycles])
        _, residual_rms, residual_worst = spread(list(residuals))
        step_mean, step_rms, _ = spread([cycle[4] for cycle in cycles])
    except (OSError, MeasureError) as problem:
        sys.exit(f"integ1_transfer_post: {problem}")

    # OTA1's output and input common modes at the end of each counted phase 2: after reset they settle
    # over about ten cycles, and the p/n asymmetry of the top-plate wiring turns that into a differential
    # error, so the counted cycles must find them settled (failures.md 31)
    x1_cm = [values[0] for values in common.values()]
    vg_cm = [values[1] for values in common.values()]
    print(f"x1_cm_drift_mv = {(max(x1_cm) - min(x1_cm)) * 1e3:.3f}")
    print(f"vg_cm_drift_mv = {(max(vg_cm) - min(vg_cm)) * 1e3:.3f}")

    # Cs = Ci1, so an error of X1 is the same error referred to the input
    print(f"transfer_cycles = {len(cycles)}")
    print(f"transfer_raw_rms_uv = {raw_rms * 1e6:.2f}")
    print(f"transfer_raw_worst_uv = {raw_worst * 1e6:.2f}")
    print(f"transfer_offset_uv = {offset * 1e6:.2f}")
    print(f"transfer_u_gain_ppm = {u_term * 1e6:.1f}")
    print(f"transfer_v_gain_ppm = {v_term * 1e6:.1f}")
    print(f"transfer_leak_ppm = {leak * 1e6:.1f}")
    print(f"transfer_rms_uv = {residual_rms * 1e6:.2f}")
    print(f"transfer_worst_uv = {residual_worst * 1e6:.2f}")
    print(f"phase1_step_mean_uv = {step_mean * 1e6:.2f}")
    print(f"phase1_step_rms_uv = {step_rms * 1e6:.2f}")


if __name__ == "__main__":
    main()
