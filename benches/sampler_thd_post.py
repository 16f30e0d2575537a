#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# sampler_thd_post.py  THD of the charge that the input sampler took
# ------------------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.spectrum import SpectrumError, harmonic_amplitudes, read_samples, thd_of  # noqa: E402

HIGHEST = 9             # harmonics 2..9 are counted
SHORTEST = 64           # samples; the deck sets the record length and the tone to one period of it


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "sampler_thd.txt"
    try:
        count = len([line for line in path.read_text().split("\n")[1:] if line.strip()])
    except OSError as problem:
        sys.exit(f"sampler_thd_post: no samples: {problem}")
    if count < SHORTEST:
        sys.exit(f"sampler_thd_post: {path} holds {count} samples, at least {SHORTEST} expected")
    try:
        samples = read_samples(path, count)
        amplitudes = harmonic_amplitudes(samples, 1, HIGHEST)
    except SpectrumError as problem:
        sys.exit(f"sampler_thd_post: {problem}")
    print(f"sampler_amplitude_v = {amplitudes[0]:.6f}")
    print(f"sampler_thd_dbc = {thd_of(amplitudes):.2f}")


if __name__ == "__main__":
    main()
