#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# tone_post.py  in-band SNDR and harmonics of the tone run's codes
# ------------------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.measure import MeasureError, Record, level, read_settings, read_vcd  # noqa: E402
from model.spectrum import SpectrumError, band_sndr  # noqa: E402

OSR = 16


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        settings = read_settings((folder / "tone.txt").read_text(), ["period", "fin", "warm_cycles", "run_cycles"])
        count = int(settings["run_cycles"])
        # the deck echoes the period to six digits
        periods = settings["fin"] * count * settings["period"]
        if abs(periods - round(periods)) > 1e-3:
            raise MeasureError(f"{periods} periods of the tone in the record: not coherent")
        record = Record(read_vcd((folder / "tone.vcd").read_text()), settings["period"])
        levels = [level(ones) for ones in record.codes(int(settings["warm_cycles"]), count)]
        sndr, (h2, h3) = band_sndr(levels, round(periods), count // (2 * OSR))
    except (OSError, MeasureError, SpectrumError) as problem:
        sys.exit(f"tone_post: {problem}")
    print(f"tone_sndr_db = {sndr:.2f}")
    print(f"tone_h2_dbc = {h2:.2f}")
    print(f"tone_h3_dbc = {h3:.2f}")


if __name__ == "__main__":
    main()
