#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# model_sndr.py  loop model's peak SNDR and range from this corner's blocks
# ------------------------------------------------------------------------------------------
"""Characterise the loop model at the corner that signoff gives, then print its figures.

    python3 benches/model_sndr.py        (a command bench: needs $SIGNOFF_DIR, $SIGNOFF_HEADER
                                           and $SIGNOFF_NETLIST)

Three short ngspice runs, one after the other in $SIGNOFF_DIR, each on the corner's header and
cells (blocks/ supplies the blocks that are not cells of the configuration):
  model_sndr_integ1  integ1 with OTA1: every code once, two input levels a code pair
  model_sndr_sum     integ2, qsum and the quantizer on OTA2: a few cycles of the sum
  model_sndr_quant   the quantizer's outer comparators, by bisection after X2 at either end
Each parameter that the model takes is printed under its own name, then the run's CPU time and
the figures. A run that fails or a value that can't be read stops the bench before any figure.

Parameters and the run that gives each:
  ota1_gain_db          integ1  slope of X1 over OTA1's input at the end of phase 2
  integ1_settling       integ1  X1's tail 24, 14 and 4 ns before phase 2 ends, one pole
  transfer_*            integ1  each cycle's step against the model's (leak, branch gain, settling),
                                fitted in offset, U, V, X1 and OTA1's input common mode; the
                                residual of each code is its term
  sum_settling          sum     Y 1 ns before pl against Y before pq, a share of its step from X2
  capture_settling      sum     -E's tail 20.5, 10.5 and 0.5 ns before p1e falls, one pole
  coupling_err_pct, u_weight_err_pct, capture_v_mv
                        sum     fit of Y[n+1] in U[n], -E[n] and V[n] (as qsum_weight)
  cdq_ratio_err_pct     sum     OTA2's step at pq against the level (as qsum_weight)
  comparator_offsets_mv quant   thresholds of comparators 1 and 15 after X2 = +-0.6 V (as
                                quant_thresh); the others on the line through them; every one
                                moved outward by half the larger memory
Not simulated here, for the CPU budget, and held by rows at every corner or left ideal:
  ota2_gain_db          60 dB, the ota2_gain row's bound
  comparator sigmas     3 mV offset and 0.5 % scale, the bounds of comp_offset's rows
  thermal noise         50 uV in band, the noise row's bound (kT/C and OTA1 together)
  integ2_settling       ideal: no run; its error reaches the loop through the first integrator
  unit mismatch         DAC, Cdq and Cc ideal: model_thd draws them
  sampler distortion    ideal: row sampler_thd holds it under -85 dBc
  output swings         not clipped: no bench measures them yet
  clocks of the sum     ideal sources at the clock generator's bounds (pl 30 ns after p1, pq 40 ns
                        before p1e falls); the integ1 run has clkgen itself (failures.md 53), the
                        quant run quant_thresh's latch clock driver
"""
import dataclasses
import json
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
from model.figures import peak_sndr, vq_peak_ratio  # noqa: E402
from model.loop import THRESHOLDS, UNITS, Parameters, gains  # noqa: E402
from model.measure import FULL_SCALE, MeasureError, level, read_cycles, spread  # noqa: E402
from model.waves import WaveError, read_wrdata, rising  # noqa: E402

PERIOD = 195.3125e-9    # s

# ---- budgets held by other rows at every corner ------------------------------------------
# A command bench gets no mismatch (signoff samples only a sampled row), so the draws use the
# sigmas that comp_offset's rows hold at the four corners.
OFFSET_SIGMA_MV = 3.0           # row comp_offset_sigma
SCALE_SIGMA_PCT = 0.5           # row comparator_scale_sigma
# In-band thermal noise, kT/C and OTA together, at the noise row's limit (50 uV at 85 C): a
# .noise run of the first integrator does not fit the bench's CPU budget.
NOISE_UVRMS = 50.0              # row noise
# OTA2's gain at the ota2_gain row's bound. Its input in the sum's run is that of a settling OTA,
# not Y/A (Y over it read 530 to 2700 over the load cycles at tt, failures.md 55). In phase 1 the
# measured weights hold OTA2's gain already, so the model counts it twice there (0.45 % at 60 dB).
OTA2_GAIN_DB = 60.0             # row ota2_gain
SEEDS = range(1, 41)            # fixed draws of the comparators' offsets and scale errors

# ---- integ1 stimulus ----------------------------------------------------------------------
# Pairs (k ones, U = V_k + d), then (15 - k ones, U = -(V_k + d)): X1 steps by d and returns, and
# the eight pairs hold every code once. d differs from pair to pair, so X1 spans +-0.25 V for
# OTA1's gain and U, V and X1 separate in the fit.
PAIRS = ((3, 0.25), (6, -0.25), (0, 0.15), (5, -0.15), (2, 0.20), (7, -0.20), (4, 0.10), (1, -0.05))
RESET_CYCLES = 2        # integ1 leaves reset 20 ns into phase 1 of cycle 2
INTEG1_WARM = 4         # cycles after reset before the counted ones (even: X1 starts a pair at zero)

# ---- sum stimulus -------------------------------------------------------------------------
# Per cycle: the code driven at pq and the stored error E it leaves (mV), from which U follows
# (Y[n+1] = U[n] - E[n] with X1 = X2 = 0). Two warm-up cycles, six that store and read, and a
# last one that only reads. The codes span 0 to 15, so the pq steps span the range for Cdq/Cu,
# and E takes both signs for the weight.
SUM_CODES = (7, 8, 14, 2, 11, 4, 13, 0, 7)
SUM_ERRORS_MV = (None, None, 30, -30, -30, 30, 30, -30, 0)
SUM_WARM = 2
B2 = 8 / 15             # C2/Cu, qsum's unit counts

# ---- quantizer stimulus -------------------------------------------------------------------
TESTED = (1, 15)        # comparators bisected; the others follow their line (see thresholds())
TESTS = 4               # bisection steps 2, 1, 0.5 mV: reach 3.5 mV, bracket 0.5 mV
WINDOW = 0.00375        # V, printed for a threshold beyond the bisection's reach
READ_AFTER = 40e-9      # s, the decision is read this long after pl rises
READ_BEFORE = 1e-9      # s, Y is read this long before pl rises


class BenchError(Exception):
    """A run failed or its output can't give a parameter."""


# ---- decks --------------------------------------------------------------------------------
def defined_cells(netlist):
    return set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist.read_text()))


def write_deck(folder, name, blocks, fixtures, stimulus):
    """The bench file with the corner's header, the cells, the blocks that are not cells and the
    stimulus inserted after its title line."""
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    cells = defined_cells(netlist)
    body = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    includes = [f".include {header}", f".include {netlist}"]
    includes += [f".include {ROOT / 'blocks' / block}.sp" for block in blocks if block not in cells]
    includes += [f".include {ROOT / 'benches' / fixture}" for fixture in fixtures]
    (folder / f"{name}_stim.sp").write_text(stimulus)
    includes.append(f".include {folder / (name + '_stim.sp')}")
    (folder / f"{name}.cir").write_text("\n".join([body[0]] + includes + body[1:]) + "\n")


def pwl(name, node, changes, initial, edge=1e-9):
    """A PWL source that steps to each (time, value) of `changes` with a 1 ns edge."""
    points = [(0.0, initial)]
    for time, value in changes:
        points += [(time, points[-1][1]), (time + edge, value)]
    text = " ".join(f"{t * 1e9:.3f}n {v:.6g}" for t, v in points)
    return f"{name} {node} 0 pwl({text})\n"


def cmfb_node():
    """OTA1's CMFB node inside integ1: xota.cmfb in the schematic, its flattened name in an extraction."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text() if "SIGNOFF_NETLIST" in os.environ else ""
    if re.search(r"(?im)^\s*\.subckt\s+integ1\s", netlist):
        names = set(re.findall(r"(?i)\b(xota[_/.]cmfb)\b", netlist))
        if len(names) != 1:
            raise BenchError(f"the extracted integ1 holds {len(names)} nets named like OTA1's CMFB node")
        return names.pop()
    return "xota.cmfb"


def integ1_stimulus():
    """U and s1..s15 of every cycle; the counted cycles run the pairs once, the earlier ones
    replay the pattern's end so that X1 arrives in its counted range."""
    pattern = []
    for k, d in PAIRS:
        first = level(k) + d
        pattern += [(k, first), (UNITS - k, -first)]
    first = RESET_CYCLES + INTEG1_WARM
    count = first + len(pattern) + 1
    cycles = [pattern[(n - first) % len(pattern)] for n in range(count)]
    # the input of cycle n steps 10 ns into phase 2 of cycle n - 1, the selection 50 ns into phase 1
    text = pwl("Vu", "u", [((n - 1) * PERIOD + PERIOD / 2 + 10e-9, u) for n, (_, u) in enumerate(cycles) if n], cycles[0][1])
    for j in range(1, UNITS + 1):
        bit = [int(ones >= j) for ones, _ in cycles]
        text += pwl(f"Vs{j}", f"s{j}u", [(n * PERIOD + 50e-9, b) for n, b in enumerate(bit) if n], bit[0], 0.5e-9)
        text += f"Es{j} s{j} 0 s{j}u 0 {{vdd}}\n"
    # OTA1's inputs, probed without a load
    text += "Evgp vgp_probe 0 xinteg1.vgp 0 1\nEvgn vgn_probe 0 xinteg1.vgn 0 1\n"
    # The SC CMFB node has no DC path; it starts at the sinks' nominal gate voltage (integ1_fixture.sp)
    text += f".ic v(xinteg1.{cmfb_node()})=0.73\n"
    text += f".param first={first} ncycles={count} tstop={count * PERIOD:.6e}\n"
    text += ".csparam first={first}\n.csparam ncycles={ncycles}\n.csparam tstop={tstop}\n"
    return text, cycles


def sum_stimulus():
    """U and the code of every cycle, U set so that each load cycle stores its error."""
    count = len(SUM_CODES)
    u = [0.0] * count
    errors = [None] * count
    for n, (code, error) in enumerate(zip(SUM_CODES, SUM_ERRORS_MV)):
        if error is not None:
            errors[n] = 1e-3 * error
    # warm-up: U = 0, so Y[1] = -E[0] with E[0] = V[0] (Y[0] = 0), and E[1] = V[1] - Y[1]
    stored = [level(SUM_CODES[0])]
    stored.append(level(SUM_CODES[1]) + stored[0])
    for n in range(SUM_WARM - 1, count - 1):
        target = level(SUM_CODES[n + 1]) - errors[n + 1]
        u[n] = target + stored[n]
        stored.append(errors[n + 1])
    text = pwl("vu", "u", [(n * PERIOD + 30e-9, u[n]) for n in range(1, count)], u[0])
    text += pwl("vcode", "code", [(n * PERIOD - 40e-9, SUM_CODES[n]) for n in range(1, count)], SUM_CODES[0])
    tstop = (count - 1) * PERIOD + PERIOD / 2 + 10e-9
    text += f".param ncycles={count} tstop={tstop:.6e}\n.csparam ncycles={{ncycles}}\n.csparam tstop={{tstop}}\n"
    return text, u


def quant_stimulus():
    """The comparator tested in each block: blocks 2i and 2i + 1 test TESTED[i] after X2 = +0.6 V
    and after -0.6 V."""
    blocks = 2 * len(TESTED)
    terms = " + ".join(f"(abs(v(blk) - {2 * i + 0.5}) < 0.75)*{k}" for i, k in enumerate(TESTED))
    text = f".param nblock={blocks}\nbk kth 0 v = '{terms}'\n"
    return text


# ---- runs ---------------------------------------------------------------------------------
def simulate(folder, name):
    """Run one deck; its CPU time in seconds (ngspice's user and system time) and its log."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = (folder / f"{name}.log").read_text(errors="replace")
    problems = [line for line in text.splitlines()
                if re.match(r"\s*error", line, re.IGNORECASE) or re.search(r"meas\w*.*fail|fail\w*.*meas", line, re.IGNORECASE)]
    if done.returncode != 0 or problems:
        raise BenchError(f"{name}: ngspice exited with {done.returncode}" + (f": {problems[0].strip()}" if problems else ""))
    analysis = re.search(r"Total analysis time \(seconds\) = (\S+)", text)
    if not analysis:
        raise BenchError(f"{name}: the log holds no analysis time, so the run did not finish")
    return after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime, float(analysis[1]), text


def gain_db(points, label):
    """OTA gain from (output, differential input) pairs: the slope of a straight-line fit."""
    output, inputs = np.array(points).T
    if np.ptp(output) < 0.2:
        raise BenchError(f"{label}: the output spans only {np.ptp(output):.3f} V")
    slope, _ = np.polyfit(inputs, output, 1)
    correlation = np.corrcoef(inputs, output)[0, 1]
    if not np.isfinite(slope) or abs(correlation) < 0.99:
        raise BenchError(f"{label}: the input does not follow the output (r = {correlation:.3f})")
    return 20 * math.log10(abs(slope))


def tail_share(samples, step):
    """Share of a step still missing after the last of three samples 10 ns apart, for one pole:
    the next differences shrink by r = d2/d1, so d2 r/(1 - r) remains. Where the second change is
    0.9 of the first or more (a slow drift), both stand in; where it turns back (an overshoot that
    has settled, or numerical noise), the second alone."""
    first, middle, last = samples
    d1, d2 = middle - first, last - middle
    ratio = d2 / d1 if d1 else math.inf
    if 0 < ratio < 0.9:
        remaining = abs(d2 * ratio / (1 - ratio))
    elif ratio <= 0:
        remaining = abs(d2)
    else:
        remaining = abs(d1) + abs(d2)
    return remaining / abs(step)


# ---- integ1: OTA1 gain, settling, transfer --------------------------------------------------
def integ1_parameters(text):
    rows = read_cycles(text, 4, "cycle")
    ota = read_cycles(text, 2, "gain")
    common = read_cycles(text, 2, "cm")
    tails = read_cycles(text, 3, "tail")
    order = sorted(rows)
    if any(sorted(table) != order for table in (ota, common, tails)) or len(rows) != 2 * len(PAIRS) + 1:
        raise BenchError(f"integ1: {len(rows)} cycles read, {2 * len(PAIRS) + 1} expected")
    # At the end of phase 2 only: OTA1's input moves by a few uV as phase 1 starts
    ota1 = gain_db([ota[n] for n in order], "OTA1")

    shares = [tail_share(tails[n], rows[n][1] - rows[n][0]) for n in order if abs(rows[n][1] - rows[n][0]) > 0.05]
    if not shares:
        raise BenchError("integ1: no cycle steps X1 far enough to read its settling")
    settling = max(shares)
    if not settling < 1:
        raise BenchError(f"integ1: X1 lacks {settling:.3f} of its step at the end of phase 2")

    # Each step against the model's own (OTA1's leak and branch gain, then settling), fitted in
    # offset, U, V, X1 and the change of OTA1's input common mode over the cycle. The last term
    # takes out the common mode's settling after reset, which the unequal p and n wiring turns into
    # a differential error; in the running loop the common mode stands still, so the model has no
    # such term. What remains is each code's own error.
    leak, branch = gains(ota1, 1.0)
    errors, terms, codes = [], [], []
    for n, following in zip(order, order[1:]):
        held, _, u, ones = rows[n]
        count = round(ones)
        if abs(ones - count) > 0.05 or not 0 <= count <= UNITS:
            raise BenchError(f"integ1: cycle {n} selects {ones:.3f} units")
        v = level(count)
        target = held + (rows[following][0] - held) / (1 - settling)
        errors.append(target - leak * held - branch * (u - v))
        terms.append([1.0, u, v, held, common[following][0] - common[n][0]])
        codes.append(count)
    if sorted(codes) != list(range(UNITS + 1)):
        raise BenchError(f"integ1: the counted cycles hold codes {sorted(codes)}, not each once")
    terms, errors = np.array(terms), np.array(errors)
    if np.linalg.matrix_rank(terms) < terms.shape[1]:
        raise BenchError("integ1: the stimulus does not separate U, V, X1 and the common mode")
    coefficients, *_ = np.linalg.lstsq(terms, errors, rcond=None)
    residuals = errors - terms @ coefficients
    offset, u_term, v_term, x1_term, cm_term = (float(c) for c in coefficients)
    by_code = [0.0] * (UNITS + 1)
    for code, residual in zip(codes, residuals):
        by_code[code] = float(residual)
    _, rms, worst = spread(list(residuals))
    drift = [common[n][1] for n in order]
    record = {
        "ota1_gain_db": ota1,
        "integ1_settling_ppm": 1e6 * settling,
        "integ1_vg_cm_drift_mv": 1e3 * (max(drift) - min(drift)),
        "transfer_offset_uv": 1e6 * offset,
        "transfer_u_gain_ppm": 1e6 * u_term,
        "transfer_v_gain_ppm": 1e6 * v_term,
        "transfer_leak_ppm": 1e6 * x1_term,
        "transfer_cm_uv_per_mv": 1e3 * cm_term,
        "transfer_rms_uv": 1e6 * rms,
        "transfer_worst_uv": 1e6 * worst,
    }
    values = dict(ota1_gain_db=ota1, integ1_settling=settling, transfer_offset_v=offset, transfer_u=u_term,
                  transfer_v=v_term, transfer_x1=x1_term, transfer_code_v=tuple(by_code))
    return values, record


# ---- sum: settling and coupling ----------------------------------------------------
def sum_parameters(text, full_scale):
    rows = read_cycles(text, 6, "cycle")
    tails = read_cycles(text, 3, "tail")
    count = len(SUM_CODES)
    if sorted(rows) != list(range(count)) or sorted(tails) != sorted(rows):
        raise BenchError(f"sum: {len(rows)} cycles read, {count} expected")
    latched, settled, stored, before, code, u = (np.array([rows[n][i] for n in range(count)]) for i in range(6))
    if np.any(np.abs(code - np.round(code)) > 0.05) or list(np.round(code).astype(int)) != list(SUM_CODES):
        raise BenchError("sum: the codes at pq are not the stimulus's")
    levels = np.array([level(int(k)) * full_scale / FULL_SCALE for k in np.round(code)])

    # Y at the latch against Y settled before pq, for the step from OTA2's phase-2 output
    shares = [abs((latched[n] - settled[n]) / (before[n] - settled[n]))
              for n in range(1, count) if abs(before[n] - settled[n]) > 0.1]
    captures = [tail_share(tails[n], stored[n] - settled[n])
                for n in range(1, count) if abs(stored[n] - settled[n]) > 0.1]
    if not shares or not captures:
        raise BenchError("sum: no cycle steps Y or -E far enough to read their settling")

    # Y[n+1] against U[n], the stored -E[n] and the level V[n], with an offset (as qsum_weight).
    # X2 is not quite zero when C2 samples it: at ss_cold integ2's reset nfet closes OTA2's phase-2
    # loop slowly enough to leave up to 20 mV, so its branch, b2 X2, comes off the read first.
    load = range(SUM_WARM, count - 1)
    terms = np.array([[u[n], stored[n], levels[n], 1.0] for n in load])
    read = np.array([settled[n + 1] - B2 * before[n + 1] for n in load])
    if np.linalg.matrix_rank(terms) < 4:
        raise BenchError("sum: the stimulus does not separate U, E and V")
    (u_weight, weight, v_term, offset), *_ = np.linalg.lstsq(terms, read, rcond=None)
    residual = float(np.sqrt(np.mean((read - terms @ np.array([u_weight, weight, v_term, offset])) ** 2)))

    # Cdq/Cu: OTA2's step at pq against the level
    steps = stored[1:] - settled[1:]
    dv = levels[1:] - levels[1:].mean()
    ratio = -float(np.mean(dv * (steps - steps.mean())) / np.mean(dv * dv))

    record = {
        "x2_left_mv": 1e3 * float(np.max(np.abs(before[1:]))),
        "sum_settling_pct": 100 * max(shares),
        "capture_settling_pct": 100 * max(captures),
        "coupling_err_pct": 100 * (weight - 1),
        "cdq_ratio_err_pct": 100 * (ratio - 1),
        "u_weight_err_pct": 100 * (u_weight - 1),
        "capture_v_mv": 1e3 * v_term * full_scale,
        "coupling_offset_uv": 1e6 * offset,
        "coupling_fit_residual_uv": 1e6 * residual,
    }
    values = dict(sum_settling=max(shares), capture_settling=max(captures),
                  coupling_err_pct=record["coupling_err_pct"], cdq_ratio_err_pct=record["cdq_ratio_err_pct"],
                  u_weight_err_pct=record["u_weight_err_pct"], capture_v_mv=record["capture_v_mv"])
    for name in ("sum_settling", "capture_settling"):
        if not values[name] < 1:
            raise BenchError(f"sum: {name} reads {values[name]:.3f} of its step")
    return values, record


# ---- quantizer: thresholds and memory -------------------------------------------------------
def quant_parameters(folder, log):
    found = re.search(r"model_sndr_quant: cycles (\S+) (\S+) (\S+)", log)
    if not found:
        raise BenchError("quant: the log does not give the cycle counts")
    warm, per_block, blocks = (int(round(float(word))) for word in found.groups())
    if per_block != TESTS or blocks != 2 * len(TESTED):
        raise BenchError(f"quant: {blocks} blocks of {per_block} tests, expected {2 * len(TESTED)} of {TESTS}")
    names = ["yd", "v(pl)", "v(ncy)"] + [f"v(t{k})" for k in range(1, UNITS + 1)]
    try:
        time, wave = read_wrdata(folder / "model_sndr_quant.txt", names)
    except WaveError as problem:
        raise BenchError(f"quant: {problem}") from None
    half = 0.5 * np.max(wave["v(pl)"])
    tests = {}
    for edge in rising(time, wave["v(pl)"], half):
        cycle = int(round(np.interp(edge, time, wave["v(ncy)"])))
        block = (cycle - warm) // per_block
        if cycle < warm or block >= blocks:
            continue
        if edge + READ_AFTER > time[-1]:
            raise BenchError(f"quant: the run ends before the decision of cycle {cycle}")
        k = TESTED[block // 2]
        y = float(np.interp(edge - READ_BEFORE, time, wave["yd"]))
        decided = float(np.interp(edge + READ_AFTER, time, wave[f"v(t{k})"])) > half
        tests.setdefault(block, []).append((y, decided))

    measured = {}
    for index, k in enumerate(TESTED):
        ideal = THRESHOLDS[k - 1]
        pair = []
        for block in (2 * index, 2 * index + 1):
            cases = tests.get(block, [])
            if len(cases) != per_block:
                raise BenchError(f"quant: block {block} has {len(cases)} decisions, expected {per_block}")
            low = [y for y, d in cases if not d]
            high = [y for y, d in cases if d]
            if not low:
                pair.append(ideal - WINDOW)
            elif not high:
                pair.append(ideal + WINDOW)
            elif max(low) < min(high):
                pair.append(0.5 * (max(low) + min(high)))
            else:
                pair.append(max((max(low), min(high)), key=lambda y: abs(y - ideal)))
        measured[k] = (0.5 * (pair[0] + pair[1]) - ideal, pair[0] - pair[1])
    return measured


def thresholds(measured):
    """Systematic threshold errors of comparators 1..15 in mV. The static errors of the tested
    comparators set a line in the threshold (a common offset and a scale error), which the others
    follow; each threshold also moves outward by half the largest memory, the side of the previous
    phase that lets the outer levels' errors grow."""
    tested = sorted(measured)
    at = np.array([THRESHOLDS[k - 1] for k in tested])
    static = np.array([measured[k][0] for k in tested])
    slope, offset = np.polyfit(at, static, 1) if len(tested) > 1 else (0.0, static[0])
    memory = max(abs(measured[k][1]) for k in tested)
    errors = []
    for k, threshold in enumerate(THRESHOLDS, start=1):
        error = measured[k][0] if k in measured else offset + slope * threshold
        errors.append(1e3 * (error + 0.5 * memory * np.sign(threshold)))
    return tuple(errors), memory


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in os.environ:
            sys.exit(f"model_sndr: ${name} is not set; signoff runs this bench")
    folder = Path(os.environ["SIGNOFF_DIR"])
    full_scale = float(os.environ.get("SIGNOFF_VREFP", 1.2)) - float(os.environ.get("SIGNOFF_VREFN", 0.6))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")

    integ1_text, _ = integ1_stimulus()
    sum_text, _ = sum_stimulus()
    write_deck(folder, "model_sndr_integ1", ["tg", "bias", "ota1", "integ1", "clkgen"], [], integ1_text)
    write_deck(folder, "model_sndr_sum", ["tg", "bias", "ota2", "integ2", "qsum", "comparator", "ladder", "quantizer"],
               ["comparator_fixture.sp"], sum_text)
    write_deck(folder, "model_sndr_quant", ["comparator", "ladder", "quantizer"], ["comparator_fixture.sp"],
               quant_stimulus())

    try:
        cpu = {}
        record = {}
        cpu["integ1"], _, _ = simulate(folder, "model_sndr_integ1")
        integ1, part = integ1_parameters((folder / "model_sndr_integ1.txt").read_text())
        record.update(part)
        cpu["sum"], _, _ = simulate(folder, "model_sndr_sum")
        summed, part = sum_parameters((folder / "model_sndr_sum.txt").read_text(), full_scale)
        record.update(part)
        cpu["quant"], _, log = simulate(folder, "model_sndr_quant")
        measured = quant_parameters(folder, log)
    except (OSError, MeasureError, BenchError) as problem:
        sys.exit(f"model_sndr: {problem}")

    offsets, memory = thresholds(measured)
    for k, (static, shift) in sorted(measured.items()):
        record[f"thresh{k}_err_mv"] = 1e3 * static
        record[f"thresh{k}_memory_mv"] = 1e3 * shift
    parameters = Parameters(
        **integ1, **summed,
        comparator_offsets_mv=offsets, comparator_offset_sigma_mv=OFFSET_SIGMA_MV,
        comparator_scale_sigma_pct=SCALE_SIGMA_PCT, ota_noise_uvrms=NOISE_UVRMS, ota2_gain_db=OTA2_GAIN_DB)

    for name, value in record.items():
        print(f"{name} = {value:.4f}")
    print("thresholds in the model, mV from ideal: " + " ".join(f"{value:+.2f}" for value in offsets))
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")

    # the parameter set, for the datasheet's curves (tools/plot_model.py --case); no other bench reads it
    (folder / "parameters.json").write_text(json.dumps(dataclasses.asdict(parameters), indent=1) + "\n")

    sndr, dbfs = peak_sndr(parameters)
    print(f"sndr_peak_dbfs = {dbfs:.1f}")
    print(f"sndr_peak_db = {sndr:.2f}")
    print(f"vq_peak_ratio = {vq_peak_ratio(parameters, seeds=SEEDS):.4f}")


if __name__ == "__main__":
    main()
