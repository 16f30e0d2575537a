#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# plot_mod_dc.py  codes of a mod_dc run against its input
# ------------------------------------------------------------------------------------------
"""python3 tools/plot_mod_dc.py RUN_FOLDER OUT.png: the run folder of signoff's mod_dc bench."""
from plotting import arguments, plt  # also puts the repository's root on the path

from model.measure import Record, level, mean_error_pct, read_settings, read_vcd


def main():
    folder, out = arguments(__doc__)
    settings = read_settings((folder / "mod_dc.txt").read_text(), ["period", "vin", "warm_cycles", "run_cycles"])
    record = Record(read_vcd((folder / "mod_dc.vcd").read_text()), settings["period"])
    warm, run = int(settings["warm_cycles"]), int(settings["run_cycles"])
    ones = record.codes(0, warm + run)
    levels = [level(n) for n in ones]
    error, mean = mean_error_pct(ones[warm:], settings["vin"])

    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    axis.step(range(1, len(levels) + 1), levels, where="mid", linewidth=0.8, label="DAC level")
    axis.axhline(settings["vin"], color="k", linestyle="--", linewidth=0.8, label="input")
    axis.axhline(mean, color="tab:red", linewidth=0.8, label=f"mean of cycles {warm + 1}-{warm + run}")
    axis.axvspan(0.5, warm + 0.5, color="0.9", label="warm-up")
    axis.set_xlabel("cycle after reset")
    axis.set_ylabel("V, differential")
    axis.set_title(f"mod_dc, tt: mean error {error:.3f}% of full scale")
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(out)
    print(f"mean_err_pct = {error:.4f}")
    print(f"plot: {out}")


if __name__ == "__main__":
    main()
