#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# delay.py  inverter delay tables of the clock generator
# ------------------------------------------------------------------------------------------
"""Build inverter delay tables from the kit with ngspice, or look a size up in them.

    python3 tools/delay.py build [--corner tt ...]
    python3 tools/delay.py lookup --wn 1.0 [--corner tt]
"""
import csv
import sys

from kit import CORNERS, LIBRARY, TABLES, command_line, read_table, simulate

WIDTHS = [0.42, 0.84, 1.5, 3.0, 6.0, 12.0]   # um, nfet; the pfet is RATIO times wider
RATIO = 2.0
LENGTH = 0.15                                # um, both devices
LOADS = (100e-15, 400e-15)                   # F, fixed loads; their delay difference gives the drive resistance
PERIOD = 10e-9                               # s, input period
COLUMNS = ["wn_um", "wp_um", "cin_ff", "tpd_fo4_ps", "tphl_fo4_ps", "tplh_fo4_ps",
           "tfall_fo4_ps", "trise_fo4_ps", "tpd_100f_ps", "rdrive_ohm"]


def inverter(name, a, y, width):
    """One static inverter of standard 1.8 V devices, junction areas from the width."""
    wp = RATIO * width
    return [f"x{name}n {y} {a} 0 0 sky130_fd_pr__nfet_01v8 w={width} l={LENGTH} "
            f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * width + 0.58:.4g} ps={2 * width + 0.58:.4g}",
            f"x{name}p {y} {a} vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={LENGTH} "
            f"ad={0.29 * wp:.4g} as={0.29 * wp:.4g} pd={2 * wp + 0.58:.4g} ps={2 * wp + 0.58:.4g}"]


def deck(corner):
    process, vdd, temp = CORNERS[corner]
    half = vdd / 2
    lines = [f"inverter delays at {corner}", f".lib {LIBRARY} {process}", f".temp {temp}",
             f"vdd vdd 0 {vdd}",
             f"vin in 0 pulse(0 {vdd} 0.2n 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})"]
    measures = []
    for index, width in enumerate(WIDTHS):
        s = f"s{index}"
        # shaping stage, then the device under test with four copies of itself as load
        lines += inverter(f"{s}a", "in", f"{s}b", width)
        lines += inverter(f"{s}d", f"{s}b", f"{s}y", width)
        for copy in range(4):
            lines += inverter(f"{s}l{copy}", f"{s}y", f"{s}z{copy}", width)
        # the same stage into each fixed load
        for number, load in enumerate(LOADS):
            lines += inverter(f"{s}f{number}", f"{s}b", f"{s}w{number}", width)
            lines.append(f"c{s}w{number} {s}w{number} 0 {load}")
        # input charge of one copy driven from an ideal edge
        lines.append(f"v{s}q in {s}q 0")
        lines += inverter(f"{s}q", f"{s}q", f"{s}r", width)
        lines += inverter(f"{s}k", f"{s}r", f"{s}t", width)
        edge = f"trig v({s}b) val={half}"
        measures += [
            f".meas tran tphl_{index} {edge} rise=2 targ v({s}y) val={half} fall=2",
            f".meas tran tplh_{index} trig v({s}b) val={half} fall=2 targ v({s}y) val={half} rise=2",
            f".meas tran tfall_{index} trig v({s}y) val={0.8 * vdd} fall=2 targ v({s}y) val={0.2 * vdd} fall=2",
            f".meas tran trise_{index} trig v({s}y) val={0.2 * vdd} rise=2 targ v({s}y) val={0.8 * vdd} rise=2",
            f".meas tran tfhl_{index} {edge} rise=2 targ v({s}w0) val={half} fall=2",
            f".meas tran tflh_{index} trig v({s}b) val={half} fall=2 targ v({s}w0) val={half} rise=2",
            f".meas tran tghl_{index} {edge} rise=2 targ v({s}w1) val={half} fall=2",
            f".meas tran tglh_{index} trig v({s}b) val={half} fall=2 targ v({s}w1) val={half} rise=2",
            f".meas tran qin_{index} integ i(v{s}q) from={PERIOD + 0.1e-9} to={PERIOD + PERIOD / 2}",
        ]
    lines += measures
    lines += [".control", "set num_threads=1", f"tran 5p {2 * PERIOD}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text):
    values = {}
    for line in text.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[1] == "=":
            try:
                values[words[0].lower()] = float(words[2])
            except ValueError:
                pass
    return values


def build(corner):
    _, vdd, _ = CORNERS[corner]
    stdout, _ = simulate("delay", corner, deck(corner))
    values = parse(stdout)
    rows = []
    for index, width in enumerate(WIDTHS):
        names = [f"{kind}_{index}" for kind in ("tphl", "tplh", "tfall", "trise", "tfhl", "tflh", "tghl", "tglh", "qin")]
        missing = [name for name in names if name not in values]
        if missing:
            sys.exit(f"delay: measures {missing} not found at {corner}")
        tphl, tplh, tfall, trise, tfhl, tflh, tghl, tglh, qin = (values[name] for name in names)
        cin = abs(qin) / vdd
        tpd, tpd_load, tpd_heavy = (tphl + tplh) / 2, (tfhl + tflh) / 2, (tghl + tglh) / 2
        rdrive = (tpd_heavy - tpd_load) / (0.69 * (LOADS[1] - LOADS[0]))
        rows.append([width, RATIO * width, f"{cin * 1e15:.4g}", f"{tpd * 1e12:.4g}", f"{tphl * 1e12:.4g}",
                     f"{tplh * 1e12:.4g}", f"{tfall * 1e12:.4g}", f"{trise * 1e12:.4g}",
                     f"{tpd_load * 1e12:.4g}", f"{rdrive:.4g}"])
    path = TABLES / f"delay_{corner}.csv"
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by tools/delay.py from the kit at {corner}; nfet_01v8/pfet_01v8 inverters, "
                     f"L = {LENGTH} um, wp = {RATIO} wn, fanout 4 and {LOADS[0] * 1e15:.0f}/{LOADS[1] * 1e15:.0f} fF loads\n")
        out = csv.writer(handle)
        out.writerow(COLUMNS)
        out.writerows(rows)


def load(corner):
    path, rows = read_table("delay", f"delay_{corner}")
    if not rows or any(set(row) != set(COLUMNS) for row in rows):
        sys.exit(f"delay: {path} is garbled")
    return [{key: float(value) for key, value in row.items()} for row in rows]


def lookup(width, corner):
    """The row at that nfet width, interpolated linearly between the two widths around it."""
    rows = sorted(load(corner), key=lambda row: row["wn_um"])
    if not rows[0]["wn_um"] <= width <= rows[-1]["wn_um"]:
        sys.exit(f"delay: wn {width} um is outside the table ({rows[0]['wn_um']}-{rows[-1]['wn_um']} um)")
    for low, high in zip(rows, rows[1:]):
        if low["wn_um"] <= width <= high["wn_um"]:
            share = (width - low["wn_um"]) / (high["wn_um"] - low["wn_um"])
            return {key: low[key] + share * (high[key] - low[key]) for key in COLUMNS}
    return rows[-1]


def main():
    args = command_line(__doc__, build, 2, {"--wn": {"type": float}})
    if args is None:
        return
    row = lookup(args.wn, args.corner)
    print(f"inverter wn = {row['wn_um']:.3g} um, wp = {row['wp_um']:.3g} um at {args.corner}: "
          f"cin = {row['cin_ff']:.3g} fF, fanout-4 delay = {row['tpd_fo4_ps']:.0f} ps "
          f"(fall {row['tfall_fo4_ps']:.0f} ps, rise {row['trise_fo4_ps']:.0f} ps), "
          f"rdrive = {row['rdrive_ohm']:.0f} Ohm")


if __name__ == "__main__":
    main()
