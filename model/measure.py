# ------------------------------------------------------------------------------------------
# measure.py  figures of the whole-modulator benches
# ------------------------------------------------------------------------------------------
import re

import numpy

from model.dwa import UNITS, Dwa

FULL_SCALE = 0.6        # V, differential peak


class MeasureError(Exception):
    """The bench's output can't give the figure."""


def read_vcd(text):
    """{signal: [(time in s, '0' | '1' | 'x' | 'z')]} of a one-bit-per-signal VCD, as ngspice's eprvcd writes."""
    names, scale, changes, now = {}, None, {}, None
    unit = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not unit:
        raise MeasureError("the VCD has no timescale")
    scale = int(unit[1]) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[unit[2]]
    for code, name in re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end", text):
        names[code] = name
        changes[name] = []
    if not names:
        raise MeasureError("the VCD declares no signal")
    body = text.split("$enddefinitions", 1)
    if len(body) != 2:
        raise MeasureError("the VCD has no definitions section end")
    for line in body[1].split("\n")[1:]:
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line[0] == "#":
            now = int(line[1:]) * scale
        elif line[0] in "01xXzZ" and line[1:] in names:
            changes[names[line[1:]]].append((now if now is not None else 0.0, line[0].lower()))
        else:
            raise MeasureError(f"unreadable VCD line {line!r}")
    return changes


def value_at(changes, time):
    """The value that a signal holds at the time (the last change at or before it)."""
    held = None
    for when, value in changes:
        if when > time:
            break
        held = value
    if held not in ("0", "1"):
        raise MeasureError(f"a signal is {held or 'undriven'} at {time * 1e9:.2f} ns")
    return int(held)


def rising_edges(changes):
    return [when for (_, before), (when, after) in zip(changes, changes[1:]) if before == "0" and after == "1"]


def level(ones, units=UNITS):
    """DAC level in volts, differential, of a code with that many ones."""
    return (2 * ones - units) / units * FULL_SCALE


class Record:
    """Quantizer codes and DWA selections, cycle by cycle, from the bench's VCD."""

    def __init__(self, changes, period):
        for name in ["dpd", "drst"] + [f"dt{k}" for k in range(1, UNITS + 1)] + [f"ds{k}" for k in range(1, UNITS + 1)]:
            if name not in changes:
                raise MeasureError(f"the VCD lacks {name}")
        self.changes, self.period = changes, period
        releases = [when for (_, before), (when, after) in zip(changes["drst"], changes["drst"][1:]) if before == "1" and after == "0"]
        if not releases:
            raise MeasureError("reset is never released")
        self.release = releases[-1]
        self.edges = [when for when in rising_edges(changes["dpd"]) if when > self.release]

    def bits(self, prefix, time):
        return [value_at(self.changes[f"{prefix}{k}"], time) for k in range(1, UNITS + 1)]

    def held(self, edge):
        """The code that the latches hold as pd rises."""
        return self.bits("dt", edge - 1e-12)

    def codes(self, first, count):
        """Ones of the codes held at pd edges first+1 .. first+count after reset (edge 0 holds the reset cycle's)."""
        if len(self.edges) < first + count + 1:
            raise MeasureError(f"{len(self.edges)} pd edges after reset, {first + count + 1} needed")
        return [sum(self.held(edge)) for edge in self.edges[first + 1:first + count + 1]]

    def overload_resets(self):
        """Pulses of the overload detector's reset (dorst) after the power-up reset is released."""
        if "dorst" not in self.changes:
            raise MeasureError("the VCD lacks dorst")
        return sum(1 for when in rising_edges(self.changes["dorst"]) if when > self.release)

    def thermometer(self, time):
        """The latches' outputs t1..t15 at that time."""
        return self.bits("dt", time)

    def dwa_differences(self, end=None):
        """Cycles whose selection in phase 2 differs from the reference DWA fed the latches' code read at pq.

        The decision register takes t1..t15 as pq rises, so the reference takes them just before that
        edge; pd then clocks its pointer with the code registered in the cycle before. end: the
        run's last time; a cycle whose phase 2 lies beyond it can't be compared."""
        if "dpq" not in self.changes:
            raise MeasureError("the VCD lacks dpq")
        registers = [when for when in rising_edges(self.changes["dpq"]) if when > self.release]
        reference, registered, differing = Dwa(), [0] * UNITS, 0
        for edge in self.edges:
            reference.clock(registered)
            taken = [when for when in registers if edge < when < edge + self.period / 2]
            if len(taken) != 1:
                raise MeasureError(f"{len(taken)} pq edges in phase 1 after the pd edge at {edge * 1e9:.1f} ns")
            middle = edge + 0.75 * self.period
            if end is not None and middle > end:
                raise MeasureError(f"the run ends at {end * 1e9:.1f} ns, before the selection of the pd edge at {edge * 1e9:.1f} ns")
            registered = self.bits("dt", taken[0] - 1e-12)
            if self.bits("ds", middle) != reference.select(registered):
                differing += 1
        return differing, len(self.edges)


def decision_misses(samples, code_at):
    """Comparator decisions that disagree with the quantizer input they latched.

    samples: [(time of the latch, Y just before it)]; code_at(time): the thermometer t1..t15 held then.
    Comparator k should read 1 when Y lies above its threshold, midway between the DAC levels of
    k - 1 and k ones ((k - 8) x 80 mV). Returns the number of disagreeing decisions and the largest
    distance in volts of Y from the threshold of one of them."""
    misses, worst = 0, 0.0
    for time, y in samples:
        for k, bit in enumerate(code_at(time), start=1):
            threshold = (level(k - 1) + level(k)) / 2
            if bit != (y > threshold):
                misses += 1
                worst = max(worst, abs(y - threshold))
    return misses, worst


def threshold_misses(samples, code_at):
    """decision_misses threshold by threshold: for comparator k = 1..15, the decisions that disagree
    with the Y they latched and the largest distance in volts of Y from the threshold of one of them
    (0 without a miss), as two lists of 15."""
    misses, worst = [0] * UNITS, [0.0] * UNITS
    for time, y in samples:
        for k, bit in enumerate(code_at(time), start=1):
            threshold = (level(k - 1) + level(k)) / 2
            if bit != (y > threshold):
                misses[k - 1] += 1
                worst[k - 1] = max(worst[k - 1], abs(y - threshold))
    return misses, worst


def mean_error_pct(ones, vin):
    """|mean DAC level - input| in percent of full scale."""
    if not ones:
        raise MeasureError("no codes to average")
    mean = sum(level(n) for n in ones) / len(ones)
    return abs(mean - vin) / FULL_SCALE * 100, mean


def read_settings(text, names):
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the bench wrote no {', '.join(missing)}")
    try:
        return {name: float(found[name]) for name in names}
    except ValueError as error:
        raise MeasureError(f"unreadable setting: {error}") from None


def read_transfer(text):
    """Per-cycle rows of integ1_transfer: (cycle, X1 held in phase 1, X1 at the end of phase 2, U, ones)."""
    rows = read_cycles(text, 4)
    if len(rows) < 3:
        raise MeasureError(f"{len(rows)} transfer cycles, at least 3 needed")
    return [(cycle, *rows[cycle]) for cycle in sorted(rows)]


def transfer_errors(rows, ratio=1.0):
    """Per-cycle error of X1 against ratio (U - V), V the DAC level of the selection's ones.

    Cycle n moves the held X1 from rows[n] to rows[n+1]: its error is that step less ratio (U - V).
    Also returned, for each cycle: U, V, the held X1 it started from, and the part of the error that
    arrives between the end of phase 2 and the held value of phase 1."""
    cycles = []
    for (_, held, end, u, ones), (_, next_held, _, _, _) in zip(rows, rows[1:]):
        count = round(ones)
        if abs(ones - count) > 0.05 or not 0 <= count <= UNITS:
            raise MeasureError(f"the selection has {ones:.3f} ones")
        v = level(count)
        cycles.append((next_held - held - ratio * (u - v), u, v, held, next_held - end))
    return cycles


def linear_part(cycles):
    """Least-squares fit of the errors to c + a U + b V + l X1: (c, a, b, l) and the residuals.

    Offset, gain errors of the input and the DAC, and the integrator's leak are shaped or harmless
    and belong to the loop model; the residual is the code-dependent error that nothing shapes."""
    if len(cycles) < 8:
        raise MeasureError(f"{len(cycles)} cycles cannot separate four terms")
    errors = numpy.array([cycle[0] for cycle in cycles])
    terms = numpy.array([[1.0, u, v, held] for _, u, v, held, _ in cycles])
    if numpy.linalg.matrix_rank(terms) < 4:
        raise MeasureError("the stimulus does not separate U, V and X1")
    coefficients, *_ = numpy.linalg.lstsq(terms, errors, rcond=None)
    return coefficients, errors - terms @ coefficients


def spread(values):
    """Mean, rms about the mean and largest distance from the mean."""
    if not values:
        raise MeasureError("no values")
    mean = sum(values) / len(values)
    deviations = [value - mean for value in values]
    rms = (sum(d * d for d in deviations) / len(deviations)) ** 0.5
    return mean, rms, max(abs(d) for d in deviations)


def read_phase1_steps(text):
    """X1's change from the end of phase 2 to its held value in phase 1, from the bench's 'x1' rows."""
    rows = read_cycles(text, 2, "x1")
    if len(rows) < 2:
        raise MeasureError(f"{len(rows)} X1 rows, at least 2 needed")
    return [rows[cycle][1] - rows[cycle][0] for cycle in sorted(rows)]


def read_cycles(text, columns, prefix="cycle"):
    """Rows 'PREFIX N a b ...' of a bench with `columns` values each, as {N: (a, b, ...)}, consecutive."""
    rows = {}
    for line in text.splitlines():
        if not line.startswith(prefix + " "):
            continue
        fields = line.split()[1:]
        if len(fields) != columns + 1:
            raise MeasureError(f"unreadable {prefix} line {line!r}")
        try:
            cycle, values = int(fields[0]), tuple(float(field) for field in fields[1:])
        except ValueError:
            raise MeasureError(f"unreadable {prefix} line {line!r}") from None
        if cycle in rows:
            raise MeasureError(f"{prefix} row {cycle} stands twice")
        rows[cycle] = values
    if not rows or sorted(rows) != list(range(min(rows), min(rows) + len(rows))):
        raise MeasureError(f"the {prefix} rows are missing or not consecutive")
    return rows


def recovery_cycles(rows, first, final=100):
    """Cycles from `first` until every quantity stays inside the range it keeps over the last `final` cycles.

    0 when no cycle from `first` on leaves that range."""
    cycles = sorted(rows)
    if cycles[-1] - first + 1 < final or first < cycles[0]:
        raise MeasureError(f"cycles {cycles[0]}..{cycles[-1]} do not hold {final} settled cycles after {first}")
    settled = [rows[n] for n in cycles[-final:]]
    lowest = [min(values) for values in zip(*settled)]
    highest = [max(values) for values in zip(*settled)]
    last = first - 1
    for n in range(first, cycles[-1] + 1):
        if any(not low <= value <= high for value, low, high in zip(rows[n], lowest, highest)):
            last = n
    return last - first + 1


def excursion_cycles(rows, first, limits):
    """Cycles from `first` to the last one at which some |value| of a row exceeds its limit.

    rows: one tuple of values a cycle from cycle 0 (X1, X2, Y, for example); limits: the bound on each
    value's magnitude, taken from a run without the overload. 0 when no cycle from `first` on exceeds."""
    if not 0 <= first < len(rows):
        raise MeasureError(f"cycle {first} is outside the {len(rows)} cycles of the record")
    if any(len(row) != len(limits) for row in rows):
        raise MeasureError(f"a row does not hold {len(limits)} values")
    if not numpy.all(numpy.isfinite(numpy.asarray(rows, dtype=float))) or not all(limit > 0 for limit in limits):
        raise MeasureError("a value is not a number or a limit is not positive")
    last = first - 1
    for n in range(first, len(rows)):
        if any(abs(value) > limit for value, limit in zip(rows[n], limits)):
            last = n
    return last - first + 1
