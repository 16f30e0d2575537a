#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# overload_post.py  recovery time of the loop after the overloading input
# ------------------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.measure import MeasureError, read_cycles, read_settings, recovery_cycles  # noqa: E402

RANGE = 0.64            # V at Y: the outermost level plus half a step
SETTLED = 100           # cycles at the run's end that give each quantity's range


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        text = (folder / "overload.txt").read_text()
        first = int(read_settings(text, ["first_cycle"])["first_cycle"])
        rows = read_cycles(text, 3)
        resets = read_cycles(text, 1, "orst")
        half = read_settings(text, ["vdd"])["vdd"] / 2
        final_peak_y = max(abs(rows[n][2]) for n in sorted(rows)[-SETTLED:])
        after = max(rows) - first + 1

        # A loop whose last cycles still overload the quantizer has not recovered within the run, and
        # its final range would hide that: the run's length after the step is then a lower bound.
        cycles = recovery_cycles(rows, first, SETTLED) if final_peak_y <= RANGE else after
    except (OSError, MeasureError) as problem:
        sys.exit(f"overload_post: {problem}")

    # X1, X2 and Y each against the range it keeps over the run's last 100 cycles
    print(f"recovery_cycles = {cycles}")
    print(f"settled_y_peak_v = {final_peak_y:.4f}")
    # cycles in which the overload detector cleared the integrators and the stored error
    print(f"overload_resets = {sum(1 for (value,) in resets.values() if value > half)}")


if __name__ == "__main__":
    main()
