#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# plot_overload.py  X1, X2 and Y of an overload run, cycle by cycle, with the detector's resets
# ------------------------------------------------------------------------------------------
"""python3 tools/plot_overload.py RUN_FOLDER OUT.png: the run folder of signoff's overload bench."""
from plotting import arguments, plt  # also puts the repository's root on the path

from model.measure import read_cycles, read_settings


def main():
    folder, out = arguments(__doc__)
    text = (folder / "overload.txt").read_text()
    settings = read_settings(text, ["first_cycle", "vdd"])
    rows, resets = read_cycles(text, 3), read_cycles(text, 1, "orst")
    cycles = sorted(rows)

    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    for column, name in enumerate(["X1", "X2", "Y"]):
        axis.plot(cycles, [rows[n][column] for n in cycles], linewidth=0.8, label=name)
    for n in cycles:
        if resets[n][0] > settings["vdd"] / 2:
            axis.axvspan(n - 0.5, n + 0.5, color="0.85")
    axis.axvline(settings["first_cycle"] - 0.5, color="k", linestyle="--", linewidth=0.8, label="input to half scale")
    axis.axhline(0.64, color="tab:red", linewidth=0.6)
    axis.axhline(-0.64, color="tab:red", linewidth=0.6, label="no-overload range of Y")
    axis.set_xlabel("cycle (reset released at 16); grey: detector's reset")
    axis.set_ylabel("V, differential")
    axis.set_title("overload, tt: +1.2 of full scale for 30 cycles, then half scale")
    axis.legend(fontsize=7, loc="lower right", ncol=2)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot: {out}")


if __name__ == "__main__":
    main()
