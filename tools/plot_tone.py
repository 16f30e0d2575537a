#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# plot_tone.py  output spectrum of a tone run
# ------------------------------------------------------------------------------------------
"""python3 tools/plot_tone.py RUN_FOLDER OUT.png: the run folder of the tone bench (make tone)."""
import numpy as np
from plotting import arguments, plt  # also puts the repository's root on the path

from model.measure import Record, level, read_settings, read_vcd
from model.spectrum import band_sndr


def main():
    folder, out = arguments(__doc__)
    settings = read_settings((folder / "tone.txt").read_text(), ["period", "fin", "warm_cycles", "run_cycles"])
    record = Record(read_vcd((folder / "tone.vcd").read_text()), settings["period"])
    count = int(settings["run_cycles"])
    levels = np.array([level(n) for n in record.codes(int(settings["warm_cycles"]), count)])
    periods = round(settings["fin"] * count * settings["period"])
    sndr, _ = band_sndr(levels, periods, count // 32)

    # Hann window, scaled so that a full-scale sine reads 0 dBFS
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    spectrum = np.abs(np.fft.rfft((levels - levels.mean()) * window)) / (window.sum() / 2) / 0.6
    frequency = np.arange(len(spectrum)) / (count * settings["period"])

    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    axis.semilogx(frequency[1:] / 1e3, 20 * np.log10(spectrum[1:] + 1e-12), linewidth=0.8)
    axis.axvline(160, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBFS")
    axis.set_title(f"tone on transistors, tt: -6 dBFS at 40 kHz, {count} codes, SNDR {sndr:.1f} dB in 160 kHz", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main()
