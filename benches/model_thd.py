#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# model_thd.py  loop model's THD and SFDR at -6 dBFS, 40 kHz, on one sample's unit capacitors
# ------------------------------------------------------------------------------------------
"""The mismatch of the DAC and the coupling branch in one sample, measured, then the loop model.

    python3 benches/model_thd.py        (a command bench: signoff sets $SIGNOFF_DIR, $SIGNOFF_HEADER
                                          and $SIGNOFF_NETLIST, once for each corner and sample)

One deck in $SIGNOFF_DIR holds each unit capacitor of integ1's DAC and of qsum's coupling branch
as its own instance, with the device and size that the blocks give it, each on its own 1 V ac
source; one .ac point at 1 MHz reads every capacitance from its source's current. Under signoff's
samples the header loads the kit's mismatch, so each instance carries its own draw (0.47 % /
sqrt(area in um2) in the models that the header loads, not the notes' 2.8 %: doc/failures.md 50),
and the 40 samples of the rows are 40 draws of these 120 capacitors.
The instances are read from the blocks' netlists (the configuration's cells where they define
integ1 or qsum, blocks/ otherwise), so the deck follows the blocks:
  DAC     integ1: 15 integ1_unit instances, each a capacitor per side, unit k on select line s<k>
  Cdq     qsum: 15 qsum_unit instances, each a capacitor per side, unit k on comparator line t<k>
  Cu, Cc  qsum: 15 capacitors per side between S and the input's and the stored error's bottom plates

What the model takes, per the charge on S in phase 1 (architecture.md, "Sum, quantizer and
coupling"), both sides averaged as a differential signal sees them:
  dac_unit_errors_pct   each DAC unit (both sides' mean) against the mean of the 15: the mean is
                        a loop gain against Ci1, shared with the input, and drops out
  cdq_unit_errors_pct   each Cdq unit against Cu/15, through the side's Cc: OTA2 gives -E as
                        Cu/Cc (Y - sum Cdq_k D_k/Cu), so Cdq_k/Cu weighs unit k of the coupling DAC
  cc_cu_err_pct         Cc/Cu against 1: it scales Y against the thresholds and leaves the stored
                        error's weight at 1
Every other parameter of the model stays ideal in this first cut (offsets, gains, settling,
noise, the sampler's distortion): the rows judge the units' mismatch, and the model_sndr bench
(not merged yet) is to characterise the rest. The figures come from one record of 16384 codes after 256 of warm-up,
a tone of 127 periods (39.7 kHz, its second to fourth harmonics in the 160 kHz band), Hann
window: THD of the in-band harmonics, SFDR against the largest other three-bin power in band.

A run that fails, a capacitance missing or unread, or a deck that does not match the blocks
stops the bench with a message and no figure. Cost a sample (signoff sim, tt, 40 samples, 84be5f8):
0.12 to 0.21 s of ngspice CPU, kit models included, and 0.22 to 0.38 s of Python CPU.
"""
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.figures import distortion  # noqa: E402
from model.loop import UNITS, Parameters  # noqa: E402
from model.spectrum import SpectrumError  # noqa: E402

DEVICE = "sky130_fd_pr__cap_mim_m3_1"
FREQUENCY = 1e6         # Hz of the .ac point; the kit's MIM model is a plain capacitor
LEVEL_DBFS = -6.0
# qsum's branch capacitors by their two nets: (top plate S, bottom plate) -> (branch, side)
QSUM_BRANCHES = {("sp", "bup"): ("cu", "p"), ("sn", "bun"): ("cu", "n"),
                 ("sp", "bcp"): ("cc", "p"), ("sn", "bcn"): ("cc", "n")}


class BenchError(Exception):
    """The deck, the run or its output can't give the units."""


# ---- the blocks' unit capacitors -----------------------------------------------------------
def logical_lines(text):
    """Netlist lines in lower case with continuations joined and comments removed."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split("$", 1)[0].split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise BenchError(f"a continuation line opens the netlist: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: (ports, [instance lines as word lists])} of the .subckt definitions of a netlist."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            current = found[words[1]] = (ports, [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and not words[0].startswith("."):
            current[1].append(words)
    return found


def split_instance(words):
    """(name, nodes, subcircuit, {parameter: value}) of an X line."""
    plain = [w for w in words if "=" not in w]
    parameters = dict(w.split("=", 1) for w in words if "=" in w)
    return plain[0], plain[1:-1], plain[-1], parameters


def unit_size(words, where):
    """(w, l) of a unit capacitor line; anything but the kit's MIM device on its own is refused."""
    name, nodes, device, parameters = split_instance(words)
    if device != DEVICE or len(nodes) != 2:
        raise BenchError(f"{where} {name}: {device} with {len(nodes)} nodes, not a {DEVICE}")
    if set(parameters) != {"w", "l"}:
        # m or mult would give the copies one shared mismatch draw
        raise BenchError(f"{where} {name}: parameters {sorted(parameters)}; a unit is w and l alone")
    try:
        return float(parameters["w"]), float(parameters["l"])
    except ValueError:
        raise BenchError(f"{where} {name}: unreadable size {parameters}") from None


def caps_in(cells, parent, unit, line_port, line_prefix, side_ports):
    """Capacitors of the `unit` instances inside `parent`: {(k, side): (w, l)}, k from the net that
    each unit's `line_port` joins (line_prefix + k), side from the port that the capacitor's first
    node is (side_ports: {port: side})."""
    if parent not in cells or unit not in cells:
        raise BenchError(f"no subcircuit {parent if parent not in cells else unit} in the netlists")
    unit_ports, unit_lines = cells[unit]
    inner = {}
    for words in unit_lines:
        if words[0].startswith("x") and split_instance(words)[2] == DEVICE:
            _, nodes, _, _ = split_instance(words)
            if nodes[0] not in side_ports:
                raise BenchError(f"{unit}: {words[0]} is not on {' or '.join(side_ports)}")
            side = side_ports[nodes[0]]
            if side in inner:
                raise BenchError(f"{unit}: two capacitors on side {side}")
            inner[side] = unit_size(words, unit)
    if sorted(inner) != sorted(set(side_ports.values())):
        raise BenchError(f"{unit}: capacitors on sides {sorted(inner)}")
    found = {}
    for words in cells[parent][1]:
        name, nodes, model, _ = split_instance(words)
        if model != unit:
            continue
        if len(nodes) != len(unit_ports):
            raise BenchError(f"{parent} {name}: {len(nodes)} nodes for {unit}'s {len(unit_ports)} ports")
        line = nodes[unit_ports.index(line_port)]
        match = re.fullmatch(re.escape(line_prefix) + r"(\d+)", line)
        if not match:
            raise BenchError(f"{parent} {name}: its {line_port} is {line}, not {line_prefix}<k>")
        k = int(match[1])
        for side, size in inner.items():
            if (k, side) in found:
                raise BenchError(f"{parent}: two units on {line}")
            found[(k, side)] = size
    wanted = {(k, side) for k in range(1, UNITS + 1) for side in inner}
    if set(found) != wanted:
        raise BenchError(f"{parent}: {len(found) // max(len(inner), 1)} {unit} instances, "
                         f"not one on each of {line_prefix}1..{line_prefix}{UNITS}")
    return found


def branch_caps(cells):
    """qsum's Cu and Cc units: {(branch, side): [(w, l), ...]}, 15 of each."""
    if "qsum" not in cells:
        raise BenchError("no subcircuit qsum in the netlists")
    found = {key: [] for key in QSUM_BRANCHES.values()}
    for words in cells["qsum"][1]:
        if not words[0].startswith("x"):
            continue
        _, nodes, model, _ = split_instance(words)
        if model == DEVICE and tuple(nodes) in QSUM_BRANCHES:
            found[QSUM_BRANCHES[tuple(nodes)]].append(unit_size(words, "qsum"))
    for (branch, side), sizes in found.items():
        if len(sizes) != UNITS:
            raise BenchError(f"qsum: {len(sizes)} units of {branch} on side {side}, {UNITS} expected")
    return found


def read_cells(netlist):
    """The subcircuits that the bench needs: the configuration's cells first, blocks/ for the rest."""
    cells = subcircuits(netlist.read_text())
    for block in ("integ1", "qsum"):
        if block not in cells:
            for name, body in subcircuits((ROOT / "blocks" / f"{block}.sp").read_text()).items():
                cells.setdefault(name, body)
    return cells


def units(cells):
    """Every unit capacitor that the bench measures: {deck name: (w, l)}."""
    sizes = {}
    for (k, side), size in caps_in(cells, "integ1", "integ1_unit", "s", "s", {"tp": "p", "tn": "n"}).items():
        sizes[f"dac{k}{side}"] = size
    for (k, side), size in caps_in(cells, "qsum", "qsum_unit", "t", "t", {"sp": "p", "sn": "n"}).items():
        sizes[f"dq{k}{side}"] = size
    for (branch, side), listed in branch_caps(cells).items():
        for k, size in enumerate(listed, start=1):
            sizes[f"{branch}{k}{side}"] = size
    return sizes


# ---- deck and run --------------------------------------------------------------------------
def write_deck(folder, header, sizes):
    lines = ["model_thd: the unit capacitors of integ1's DAC and qsum's coupling branch, one instance each",
             f".include {header}"]
    for name, (w, l) in sizes.items():
        lines += [f"v{name} n{name} 0 dc 0 ac 1", f"x{name} n{name} 0 {DEVICE} w={w:g} l={l:g}"]
    lines += [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    # the source's current is -j w C for 1 V: C in fF
    for name in sizes:
        lines += [f"let c_{name} = -imag(v{name}#branch) / (2 * pi * {FREQUENCY:g}) * 1e15", f"print c_{name}"]
    lines += ["rusage time", ".endc", ".end"]
    (folder / "model_thd.cir").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                       "set ngbehavior=hsa\n")


def simulate(folder):
    """Run the deck: ngspice's CPU seconds (user and system) and its log."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "model_thd.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "model_thd.cir"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = (folder / "model_thd.log").read_text(errors="replace")
    problems = [line.strip() for line in text.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if done.returncode != 0 or problems:
        raise BenchError(f"ngspice exited with {done.returncode}" + (f": {problems[0]}" if problems else ""))
    return after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime, text


def read_capacitances(text, names):
    """{name: fF} from the log's 'c_NAME = value' lines: each name once, positive and finite."""
    found = {}
    for name, value in re.findall(r"(?m)^c_(\w+) = (\S+)\s*$", text):
        if name in found:
            raise BenchError(f"c_{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"c_{name} = {value} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the log lacks {len(missing)} capacitances ({', '.join(missing[:3])} ...)")
    extra = sorted(set(found) - set(names))
    if extra:
        raise BenchError(f"the log holds capacitances that the deck has not: {', '.join(extra[:3])}")
    bad = [name for name, c in found.items() if not math.isfinite(c) or c <= 0]
    if bad:
        raise BenchError(f"capacitance {bad[0]} = {found[bad[0]]} fF")
    return found


# ---- the units in the model's terms ---------------------------------------------------------
def model_units(c):
    """Model parameters of one sample's capacitances (fF by deck name), as the module's docstring
    derives them."""
    ks = range(1, UNITS + 1)
    dac = np.array([(c[f"dac{k}p"] + c[f"dac{k}n"]) / 2 for k in ks])
    cu = {side: sum(c[f"cu{k}{side}"] for k in ks) for side in "pn"}
    cc = {side: sum(c[f"cc{k}{side}"] for k in ks) for side in "pn"}
    gain = (cu["p"] / cc["p"] + cu["n"] / cc["n"]) / 2         # OTA2's output per volt of the sum
    cdq = np.array([UNITS * (c[f"dq{k}p"] / cc["p"] + c[f"dq{k}n"] / cc["n"]) / 2 / gain for k in ks])
    return dict(dac_unit_errors_pct=tuple(100 * (dac / dac.mean() - 1)),
                cdq_unit_errors_pct=tuple(100 * (cdq - 1)),
                cc_cu_err_pct=100 * (1 / gain - 1))


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in os.environ:
            sys.exit(f"model_thd: ${name} is not set; signoff runs this bench")
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        sizes = units(read_cells(Path(os.environ["SIGNOFF_NETLIST"])))
        write_deck(folder, os.environ["SIGNOFF_HEADER"], sizes)
        ngspice_s, log = simulate(folder)
        measured = model_units(read_capacitances(log, list(sizes)))
        thd, sfdr, floor = distortion(Parameters(**measured), LEVEL_DBFS)
    except (OSError, BenchError, SpectrumError, ValueError) as problem:
        sys.exit(f"model_thd: {problem}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    python_s = own.ru_utime + own.ru_stime          # the whole process, imports and model included

    print(f"dac_unit_rms_pct = {np.std(measured['dac_unit_errors_pct']):.4f}")
    print(f"cdq_unit_rms_pct = {np.sqrt(np.mean(np.square(measured['cdq_unit_errors_pct']))):.4f}")
    print(f"cc_cu_err_pct = {measured['cc_cu_err_pct']:.4f}")
    print(f"floor_dbc = {floor:.2f}")
    print(f"ngspice_cpu_s = {ngspice_s:.2f}")
    print(f"python_cpu_s = {python_s:.2f}")
    print(f"thd_dbc = {thd:.2f}")
    print(f"sfdr_db = {sfdr:.2f}")


if __name__ == "__main__":
    main()
