#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# plot_model.py  the datasheet's curves of the loop model: NTF, SNDR against level, spectrum
# ------------------------------------------------------------------------------------------
"""python3 tools/plot_model.py OUT_FOLDER [--case LABEL=PARAMETERS.json ...] [--tone RUN_FOLDER]

Writes three PNGs into OUT_FOLDER:
  ntf.png           |NTF| of the loop, (1 - z^-1)^3, beside the second-order (1 - z^-1)^2 that the
                    two integrators give without the coupling branch
  model_sndr.png    SNDR in 160 kHz against input level: the ideal loop, and each --case, a set of
                    model parameters written by model_sndr into its run folder (parameters.json)
  model_spectrum.png  the codes' spectrum at -6 dBFS, 39.7 kHz: the ideal loop, and with --tone the
                    transistor codes of a mod_tone run folder (mod_tone.vcd, mod_tone.txt)
"""
import argparse
import json
from pathlib import Path

import numpy as np
from plotting import plt  # also puts the repository's root on the path

from model.figures import PERIODS, RECORD, WARM, record, sndr_db
from model.loop import OSR, Parameters
from model.measure import FULL_SCALE, Record, level, read_settings, read_vcd

BAND_HZ = 160e3
FS_HZ = 5.12e6
LEVELS = (-60, -50, -40, -30, -20, -15, -12, -9, -7, -6, -5, -4, -3)     # dBFS


def parameters_from(path):
    """Parameters from a JSON object of field names and values (lists become tuples)."""
    values = json.loads(Path(path).read_text())
    return Parameters(**{name: tuple(v) if isinstance(v, list) else v for name, v in values.items()})


def spectrum_dbfs(levels):
    """Hann-windowed spectrum of a code record, scaled so that a full-scale sine reads 0 dBFS."""
    count = len(levels)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    magnitude = np.abs(np.fft.rfft((levels - levels.mean()) * window)) / (window.sum() / 2) / FULL_SCALE
    return np.arange(len(magnitude)) * FS_HZ / count, 20 * np.log10(magnitude + 1e-12)


def finish(figure, axis, out, title, legend_size):
    """Title, grid and legend, then the PNG."""
    axis.set_title(title, fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=legend_size)
    figure.tight_layout()
    figure.savefig(out)


def plot_ntf(out):
    frequency = np.logspace(3, np.log10(FS_HZ / 2), 400)
    z = np.exp(2j * np.pi * frequency / FS_HZ)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.semilogx(frequency / 1e3, 20 * np.log10(np.abs((1 - 1 / z) ** 3)), label="(1 - z^-1)^3, with coupling")
    axis.semilogx(frequency / 1e3, 20 * np.log10(np.abs((1 - 1 / z) ** 2)), linestyle="--", label="(1 - z^-1)^2, without")
    axis.axvline(BAND_HZ / 1e3, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("frequency (kHz), fs = 5.12 MHz")
    axis.set_ylabel("|NTF| (dB)")
    finish(figure, axis, out, "noise transfer function of the loop", 8)


def plot_sndr(out, cases):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for label, parameters in [("ideal loop", Parameters())] + cases:
        sndr = [sndr_db(parameters, dbfs) for dbfs in LEVELS]
        axis.plot(LEVELS, sndr, marker="o", markersize=3, label=f"{label} (peak {max(sndr):.1f} dB)")
    axis.axhline(68, color="grey", linestyle=":", linewidth=0.8)
    axis.axvline(-5, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel(f"SNDR in 160 kHz, OSR {OSR} (dB)")
    finish(figure, axis, out, "loop model: SNDR against input level (4 records of 16384 codes a level)", 7)


def plot_spectrum(out, tone_folder):
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    _, ones, _ = record(Parameters(), -6.0, PERIODS[1])
    frequency, dbfs = spectrum_dbfs(np.array([level(k) for k in ones], dtype=float))
    axis.semilogx(frequency[1:] / 1e3, dbfs[1:], linewidth=0.6, label=f"ideal loop model, {RECORD} codes")
    if tone_folder:
        settings = read_settings((tone_folder / "mod_tone.txt").read_text(), ["period", "warm_cycles", "run_cycles"])
        codes = Record(read_vcd((tone_folder / "mod_tone.vcd").read_text()), settings["period"])
        count = int(settings["run_cycles"])
        levels = np.array([level(n) for n in codes.codes(int(settings["warm_cycles"]), count)], dtype=float)
        frequency, dbfs = spectrum_dbfs(levels)
        axis.semilogx(frequency[1:] / 1e3, dbfs[1:], linewidth=0.8, marker=".", label=f"transistors, mod_tone, {count} codes")
    axis.axvline(BAND_HZ / 1e3, color="grey", linestyle=":", linewidth=0.8)
    axis.set_ylim(-200, 10)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBFS (Hann window)")
    finish(figure, axis, out, f"codes' spectrum at -6 dBFS, 39.7 kHz ({WARM} cycles of warm-up left out)", 7)


def main():
    parser = argparse.ArgumentParser(usage=__doc__)
    parser.add_argument("out", type=Path)
    parser.add_argument("--case", action="append", default=[], help="LABEL=PARAMETERS.json")
    parser.add_argument("--tone", type=Path)
    arguments = parser.parse_args()
    cases = []
    for case in arguments.case:
        label, _, path = case.partition("=")
        if not path:
            parser.error(f"--case {case}: give LABEL=PARAMETERS.json")
        cases.append((label, parameters_from(path)))
    arguments.out.mkdir(parents=True, exist_ok=True)
    plot_ntf(arguments.out / "ntf.png")
    plot_sndr(arguments.out / "model_sndr.png", cases)
    plot_spectrum(arguments.out / "model_spectrum.png", arguments.tone)


if __name__ == "__main__":
    main()
