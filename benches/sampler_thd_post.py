#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# sampler_thd_post.py  THD of the charge that the input sampler took
# ------------------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.spectrum import SpectrumError, harmonic_fit, read_turns, thd_of  # noqa: E402

HIGHEST = 9             # harmonics 2..9 are counted
SHORTEST = 32           # samples; the deck spreads them evenly over one period of the tone


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "sampler_thd.txt"
    try:
        turns, samples = read_turns(path)
        if len(samples) < SHORTEST:
            raise SpectrumError(f"{path} holds {len(samples)} samples, at least {SHORTEST} expected")
        amplitudes = harmonic_fit(samples, turns, HIGHEST)
    except SpectrumError as problem:
        sys.exit(f"sampler_thd_post: {problem}")
    print(f"sampler_amplitude_v = {amplitudes[0]:.6f}")
    print(f"sampler_thd_dbc = {thd_of(amplitudes):.2f}")


if __name__ == "__main__":
    main()
