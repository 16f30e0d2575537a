#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# dwa_bench.py  the modulator's logic in Icarus against the Python reference
# ------------------------------------------------------------------------------------------
"""Write the cycle vectors from the model, run the self-checking bench and print its counts.

    python3 benches/dwa_bench.py [FOLDER]

FOLDER defaults to $SIGNOFF_DIR. The bench compares sel, code and orst with the model twice a
cycle and counts any unknown bit on them from the first reset on.
"""
import os
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.dwa import UNITS, Dwa, thermometer  # noqa: E402
from model.ovld import RUN, Detector  # noqa: E402

SOURCES = [ROOT / name for name in ("rtl/dwa_cosim.sv", "rtl/dwa_logic.sv", "rtl/decision_register.sv",
                                     "rtl/dwa.sv", "rtl/ovld.sv", "tests/bench/dwa_check_tb.sv")]
SEED = 20261225
RANDOM_CYCLES = 3000
BUBBLE_CYCLES = 300
RESET_SHARE = 0.005     # of the random cycles; a reset every 200 cycles on average
SUMMARY = re.compile(r"^dwa_check: cycles (\d+) failures (\d+) unknown_outputs (\d+)$", re.M)


class BenchError(Exception):
    pass


# ---- Stimulus ----------------------------------------------------------------------------
def stimulus(seed=SEED):
    """(rst, therm) a cycle: a reset first, random levels with resets among them, runs of outer
    codes for the overload detector, bubbles, then every level from every pointer position."""
    generator = random.Random(seed)
    cycles = [(1, thermometer(generator.randint(0, UNITS)))]
    for _ in range(RANDOM_CYCLES):
        cycles.append((int(generator.random() < RESET_SHARE), thermometer(generator.randint(0, UNITS))))
    for _ in range(60):
        outer = thermometer(generator.choice([0, UNITS]))
        cycles += [(0, outer)] * generator.randint(1, 2 * RUN)
        cycles.append((0, thermometer(generator.randint(1, UNITS - 1))))
    cycles += [(0, [generator.randint(0, 1) for _ in range(UNITS)]) for _ in range(BUBBLE_CYCLES)]
    cycles.append((1, thermometer(0)))
    return cycles + every_level_from_every_pointer(cycles)


def every_level_from_every_pointer(cycles):
    """Cycles that bring the pointer to each position and then hold each level there."""
    dwa = Dwa()
    for rst, therm in cycles:
        dwa.clock(therm)
        if rst:
            dwa.reset()
    added = []
    for start in range(UNITS):
        for level in range(UNITS + 1):
            added.append((0, thermometer((start - dwa.pointer) % UNITS)))
            dwa.clock(added[-1][1])
            added.append((0, thermometer(level)))
            dwa.clock(added[-1][1])
    return added


# ---- Reference -----------------------------------------------------------------------------
def expected(cycles):
    """sel, code and orst before pq and in phase 2 of each cycle, as the model gives them.
    pd moves the pointer and clocks the detector with the code held since the last pq; a reset
    inside the cycle clears both and the register, and pq then finds it still asserted."""
    dwa, detector = Dwa(), Detector()
    held, pulse, rows = [0] * UNITS, 0, []
    for number, (rst, therm) in enumerate(cycles):
        if number == 0 and not rst:
            raise BenchError("the first cycle must reset the logic")
        dwa.clock(held)
        pulse = detector.clock(held)
        if rst:
            dwa.reset()
            detector.reset()
            held, pulse = [0] * UNITS, 0
            early = ([0] * UNITS, 0, 1)
        else:
            early = (dwa.select(held), dwa.code, pulse)
            held = list(therm)
        rows.append((early, (dwa.select(held), dwa.code, pulse)))
    return rows


def bits(values):
    """Unit 1 (bit 0) on the right, as the bench reads a vector."""
    return "".join(str(value) for value in reversed(values))


def vector_lines(cycles, rows):
    lines = []
    for (rst, therm), outputs in zip(cycles, rows):
        fields = [str(rst), bits(therm)]
        for sel, code, orst in outputs:
            fields += [bits(sel), format(code, "04b"), str(orst)]
        lines.append(" ".join(fields) + "\n")
    return "".join(lines)


# ---- Bench ---------------------------------------------------------------------------------
def read_summary(text, cycles):
    """failures and unknown_outputs from the bench's last line, once it has run every cycle."""
    found = SUMMARY.findall(text)
    if len(found) != 1:
        raise BenchError("the bench printed no summary")
    ran, failures, unknown = map(int, found[0])
    if ran != cycles:
        raise BenchError(f"the bench ran {ran} of {cycles} cycles")
    return failures, unknown


def simulate(folder, text, sources=SOURCES):
    """Runs the bench over the vector lines in text; failures and unknown outputs."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not installed")
    if not text.strip():
        raise BenchError("no vectors")
    vectors = folder / "dwa_vectors.txt"
    vectors.write_text(text)

    image = folder / "dwa_check.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(image), f"+vectors={vectors}"], capture_output=True, text=True)
    (folder / "dwa_check.log").write_text(done.stdout + done.stderr)
    if done.returncode or "FATAL" in done.stdout.upper():
        raise BenchError(f"the bench stopped: {(done.stdout + done.stderr).strip()[-400:]}")
    return read_summary(done.stdout, len(text.splitlines()))


def run(folder):
    cycles = stimulus()
    return simulate(folder, vector_lines(cycles, expected(cycles)))


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("dwa_bench: give a folder or set SIGNOFF_DIR")
    try:
        failures, unknown = run(Path(folder))
    except (OSError, BenchError) as problem:
        sys.exit(f"dwa_bench: {problem}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
