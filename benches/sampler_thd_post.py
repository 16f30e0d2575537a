#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# sampler_thd_post.py  THD of the charge that the input sampler took
# ------------------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.spectrum import SpectrumError, harmonic_amplitudes, read_samples, thd_of  # noqa: E402

COUNT = 128             # samples, one period of fs/128
HIGHEST = 9             # harmonics 2..9 are counted


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        samples = read_samples(folder / "sampler_thd.txt", COUNT)
        amplitudes = harmonic_amplitudes(samples, 1, HIGHEST)
    except SpectrumError as problem:
        sys.exit(f"sampler_thd_post: {problem}")
    print(f"sampler_amplitude_v = {amplitudes[0]:.6f}")
    print(f"sampler_thd_dbc = {thd_of(amplitudes):.2f}")


if __name__ == "__main__":
    main()
