#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# overload_post.py  recovery time of the loop after the overloading input
# ------------------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.measure import MeasureError, read_cycles, read_settings, recovery_cycles  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        text = (folder / "overload.txt").read_text()
        first = int(read_settings(text, ["first_cycle"])["first_cycle"])
        rows = read_cycles(text, 3)
        cycles = recovery_cycles(rows, first)
        peak_y = max(abs(rows[n][2]) for n in rows if n >= first)
    except (OSError, MeasureError) as problem:
        sys.exit(f"overload_post: {problem}")

    # X1, X2 and Y each against the range it keeps over the run's last 100 cycles
    print(f"recovery_cycles = {cycles}")
    print(f"y_peak_after_v = {peak_y:.4f}")


if __name__ == "__main__":
    main()
