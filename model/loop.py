# ------------------------------------------------------------------------------------------
# loop.py  the modulator's loop, cycle by cycle
# ------------------------------------------------------------------------------------------
import math
import numbers
from dataclasses import dataclass, field, fields

import numpy as np

from model.dwa import UNITS, Dwa
from model.measure import FULL_SCALE
from model.noise import BOLTZMANN
from model.ovld import RUN, Detector

STEP = 2 * FULL_SCALE / UNITS       # V, one DAC level to the next (80 mV)
UNIT = FULL_SCALE / UNITS           # V, one DAC or Cdq unit's share of a level (40 mV)
RANGE = FULL_SCALE + STEP / 2       # V, the no-overload bound of Y (0.64 V)
OSR = 16
THRESHOLDS = tuple((k - 8) * STEP for k in range(1, UNITS + 1))    # comparator k, at Y


@dataclass(frozen=True)
class Parameters:
    """Named loop parameters; every default is the ideal loop, and a bench passes its measured values.

    Fractions are plain numbers; the unit of every other value is in its name or beside it."""

    # coefficients: unit counts of the netlist
    a1: float = 1.0                             # Cs/Ci1, 15/15 units
    a2: float = 15 / 8                          # Cs2/Ci2, 15/8 units
    b1: float = 1.0                             # C1/Cu, 15/15 units
    b2: float = 8 / 15                          # C2/Cu, 8/15 units
    coupling_weight: float = -1.0               # weight of E[n-1] in Y[n]

    # finite gain: integrators' leak, branch gains and the sum's gain (ota1_ac, ota2_ac: gain_db)
    ota1_gain_db: float = math.inf
    ota2_gain_db: float = math.inf

    # incomplete settling: the share of its step that each quantity still lacks when it is taken
    integ1_settling: float = 0.0                # X1 at the end of phase 2 (settle, settling_share)
    integ2_settling: float = 0.0                # X2 at the end of phase 2, cascaded on X1
    sum_settling: float = 0.0                   # Y at pl, from OTA2's phase-2 output X2 (phase1_timing)
    capture_settling: float = 0.0               # -E at p1e, from Y (phase1_timing)

    # first integrator's per-cycle transfer error at X1 (integ1_transfer: linear_part and residuals)
    transfer_offset_v: float = 0.0
    transfer_u: float = 0.0                     # V of error a V of U
    transfer_v: float = 0.0                     # V of error a V of the DAC level
    transfer_x1: float = 0.0                    # V of error a V of the held X1
    transfer_code_v: tuple = (0.0,) * (UNITS + 1)    # V, by the code's ones
    transfer_rms_v: float = 0.0                 # V rms, white, seeded

    # sum and coupling branch (qsum_weight)
    coupling_err_pct: float = 0.0               # weight of the stored error against 1
    cdq_ratio_err_pct: float = 0.0              # Cdq/Cu against 1
    u_weight_err_pct: float = 0.0               # weight of U2 in Y against 1
    capture_v_mv: float = 0.0                   # term in Y[n+1] at the full-scale level V[n]

    # quantizer, at Y
    comparator_offsets_mv: tuple = (0.0,) * UNITS   # systematic, comparator 1..15 (quant_thresh)
    comparator_offset_sigma_mv: float = 0.0         # drawn (comp_offset)
    threshold_scale_err_pct: float = 0.0            # systematic, every threshold
    comparator_scale_sigma_pct: float = 0.0         # drawn per comparator (comp_offset)

    # mismatch of the unit capacitors, drawn (kit: 2.8 % / sqrt(area in um2))
    dac_unit_sigma_pct: float = 0.0             # integ1's 15 DAC units
    cdq_unit_sigma_pct: float = 0.0             # qsum's 15 Cdq units
    coupling_sigma_pct: float = 0.0             # the stored error's weight (measured Cc/Cu: cc_cu_err_pct)

    # the units as measured in one mismatch sample (model_thd); None draws them at the sigmas above
    dac_unit_errors_pct: tuple | None = None    # integ1's 15 DAC units, each against their mean
    cdq_unit_errors_pct: tuple | None = None    # qsum's 15 Cdq units, each against Cu/15
    # Cc/Cu against 1. OTA2's output is Cu/Cc times the sum, stored error included, so the stored
    # error's weight stays 1 and the ratio scales Y against every threshold (charge on S in phase 1)
    cc_cu_err_pct: float = 0.0

    # thermal noise, input-referred, seeded
    cs_pf: float = 2.0                          # Cs per side, for kT/C (noise: cs_pf)
    ktc_temp_c: float | None = None             # None leaves kT/C out
    ota_noise_uvrms: float = 0.0                # in band (noise, less its kT/C term)

    # input sampler's distortion, U1 + k2 U1^2 + k3 U1^3 (sampler_thd)
    sampler_k2: float = 0.0                     # 1/V
    sampler_k3: float = 0.0                     # 1/V^2

    # output swing, differential peak
    ota1_swing_v: float = math.inf              # X1
    ota2_swing_v: float = math.inf              # X2, Y and -E

    # overload detector (rtl/ovld.sv): outer decisions in a row; None leaves it out
    overload_run: int | None = RUN

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            values = value if isinstance(value, tuple) else (value,)
            if any(v is not None and (not isinstance(v, numbers.Real) or math.isnan(v)) for v in values):
                raise ValueError(f"{item.name} = {value!r} is not a number")
        if len(self.transfer_code_v) != UNITS + 1 or len(self.comparator_offsets_mv) != UNITS:
            raise ValueError("transfer_code_v needs 16 values and comparator_offsets_mv 15")
        for name in ("dac_unit_errors_pct", "cdq_unit_errors_pct"):
            value = getattr(self, name)
            if value is not None and (not isinstance(value, tuple) or len(value) != UNITS
                                      or any(v is None or not -100 < v for v in value)):
                raise ValueError(f"{name} needs {UNITS} numbers above -100 %")
        if not -100 < self.cc_cu_err_pct:
            raise ValueError("cc_cu_err_pct must lie above -100 %")
        for name in ("integ1_settling", "integ2_settling", "sum_settling", "capture_settling"):
            if not 0 <= getattr(self, name) < 1:
                raise ValueError(f"{name} must lie in 0..1")
        if min(self.ota1_swing_v, self.ota2_swing_v) <= 0:
            raise ValueError("a swing must be positive")
        if self.overload_run is not None and (not isinstance(self.overload_run, int) or self.overload_run < 1):
            raise ValueError("overload_run must be a count of cycles or None")


def settling_share(settle_ns, phase_ns=93.0, band=2e-4):
    """Share of a step left after phase_ns, for one pole that settles to `band` in settle_ns (settle)."""
    if not 0 < settle_ns:
        raise ValueError("settle_ns must be positive")
    return band ** (phase_ns / settle_ns)


@dataclass
class Draws:
    """One mismatch sample: comparator thresholds and unit capacitors."""

    thresholds: list            # V at Y, comparator 1..15
    dac_units: list             # integ1's units, V each in a level
    cdq_units: list             # Cdq's units, V each in the coupling DAC's level
    coupling: float             # the stored error's weight factor


def draw(parameters, generator):
    """Mismatch of one sample. Every array is drawn whatever its sigma, so a sample keeps its values
    when another sigma changes."""
    p = parameters
    offsets = generator.standard_normal(UNITS)
    scales = generator.standard_normal(UNITS)
    dac = generator.standard_normal(UNITS)
    cdq = generator.standard_normal(UNITS)
    coupling = generator.standard_normal()

    # Y reaches the comparators as Cu/Cc times the loop's sum: the thresholds, in the sum's volts, grow by Cc/Cu
    scale = (1 + p.threshold_scale_err_pct / 100) * (1 + p.cc_cu_err_pct / 100)
    thresholds = [t * (scale + p.comparator_scale_sigma_pct / 100 * s)
                  + 1e-3 * (fixed + p.comparator_offset_sigma_mv * o)
                  for t, s, fixed, o in zip(THRESHOLDS, scales, p.comparator_offsets_mv, offsets)]

    # each unit's relative error: drawn at its sigma, or the sample's measured value in its place
    def error(measured_pct, sigma_pct, drawn):
        return sigma_pct / 100 * drawn if measured_pct is None else np.array(measured_pct) / 100

    dac = error(p.dac_unit_errors_pct, p.dac_unit_sigma_pct, dac)
    cdq = error(p.cdq_unit_errors_pct, p.cdq_unit_sigma_pct, cdq)
    coupling = p.coupling_sigma_pct / 100 * coupling

    # integ1's input shares the DAC's units, so their mean is a loop gain against Ci1; only the spread is kept
    dac_units = 1 + dac
    dac_units = UNIT * dac_units / dac_units.mean()
    cdq_units = UNIT * (1 + p.cdq_ratio_err_pct / 100) * (1 + cdq)
    weight = (1 + p.coupling_err_pct / 100) * (1 + coupling)
    return Draws(thresholds, dac_units.tolist(), cdq_units.tolist(), weight)


@dataclass
class Run:
    """Per cycle: the code's ones, Y at the latch, X1 and X2 at the end of phase 2, the stored error
    and the overload detector's reset."""

    ones: np.ndarray
    y: np.ndarray
    x1: np.ndarray
    x2: np.ndarray
    e: np.ndarray
    resets: np.ndarray
    draws: Draws = field(repr=False)


def gains(gain_db, ratio):
    """Leak of an integrator's held value and gain of its input branch, for an OTA gain in dB and Cs/Ci."""
    inverse = 0.0 if math.isinf(gain_db) else 10 ** (-gain_db / 20)
    denominator = 1 + (1 + ratio) * inverse
    return (1 + inverse) / denominator, 1 / denominator


def clip(value, limit):
    return max(-limit, min(limit, value))


def run(u1, parameters=Parameters(), seed=1, u2=None, reset_cycles=0):
    """The loop from reset on U1[n], the input at the end of phase 1 of cycle n; U2[n], the input
    half a cycle later that qsum samples, defaults to U1[n] (a held input).

    Cycle 0 starts with X1, X2, the stored error and qsum's samples at zero, the DWA's pointer and
    the overload detector cleared. seed draws the mismatch sample and, apart from it, the noise.
    reset_cycles: the first cycles held in reset, as rst holds the transistors (rtl/ovld.sv: orst =
    rst): each ends with X1, X2 and the stored error cleared, the DWA and the detector cleared, and
    qsum's sample of U2 taken, so the first cycle after them sums U2 of the last reset cycle."""
    p = parameters
    u1 = np.asarray(u1, dtype=float)
    u2 = u1 if u2 is None else np.asarray(u2, dtype=float)
    if u1.ndim != 1 or u2.shape != u1.shape or not len(u1):
        raise ValueError("U1 and U2 must be rows of one length")
    if not (np.all(np.isfinite(u1)) and np.all(np.isfinite(u2))):
        raise ValueError("an input value is not a number")
    count = len(u1)
    if not isinstance(reset_cycles, int) or not 0 <= reset_cycles <= count:
        raise ValueError("reset_cycles must be a count of cycles within the run")
    mismatch, noise = (np.random.default_rng(s) for s in np.random.SeedSequence(seed).spawn(2))
    d = draw(p, mismatch)

    # input sampler: distortion, then white input-referred noise with 1/OSR of its power in band
    power = (p.ota_noise_uvrms * 1e-6) ** 2 * OSR
    if p.ktc_temp_c is not None:
        power += 4 * BOLTZMANN * (p.ktc_temp_c + 273.15) / (p.cs_pf * 1e-12)
    sampled = u1 + p.sampler_k2 * u1 ** 2 + p.sampler_k3 * u1 ** 3
    sampled = (sampled + math.sqrt(power) * noise.standard_normal(count)).tolist()
    transfer = (p.transfer_rms_v * noise.standard_normal(count)).tolist()
    held = u2.tolist()

    leak1, gain1 = gains(p.ota1_gain_db, p.a1)
    leak2, gain2 = gains(p.ota2_gain_db, p.a2)
    # OTA2 in phase 1: Cu, C1, C2, Cdq and Cc on its virtual ground, Cc in its feedback
    feedback = 0.0 if math.isinf(p.ota2_gain_db) else 10 ** (-p.ota2_gain_db / 20)
    sum_gain = 1 / (1 + (3 + p.b1 + p.b2) * feedback)
    u_weight = 1 + p.u_weight_err_pct / 100
    capture_v = 1e-3 * p.capture_v_mv / FULL_SCALE
    step1, step2 = 1 - p.integ1_settling, 1 - p.integ2_settling
    swing1, swing2 = p.ota1_swing_v, p.ota2_swing_v
    dwa = Dwa()
    detector = Detector(run=p.overload_run) if p.overload_run is not None else None

    x1 = x2 = e = u2_held = v_code = 0.0
    reset = 0
    cycles = []
    for n in range(count):
        if n < reset_cycles:
            reset = 1
        # phase 1: OTA2 sums what qsum sampled at the end of the last phase 2
        total = u_weight * u2_held + p.b1 * x1 + p.b2 * x2 + p.coupling_weight * d.coupling * e + capture_v * v_code
        y = sum_gain * total
        y = clip(y + p.sum_settling * (x2 - y), swing2)
        therm = [int(y > threshold) for threshold in d.thresholds]
        ones = sum(therm)
        v_code = (2 * ones - UNITS) * UNIT

        # pq: the coupling DAC, driven by the thermometer code, leaves -E on OTA2's output and Cc
        v_dq = sum(unit if bit else -unit for bit, unit in zip(therm, d.cdq_units))
        captured = sum_gain * (total - v_dq)
        captured = clip(captured + p.capture_settling * (y - captured), swing2)
        e = -captured * (1 + feedback)

        # phase 2: integ1 on the DWA's selection, integ2 delay-free behind it
        select = dwa.select(therm)
        v = sum(unit if bit else -unit for bit, unit in zip(select, d.dac_units))
        u = sampled[n]
        error = (p.transfer_offset_v + p.transfer_u * u + p.transfer_v * v + p.transfer_x1 * x1
                 + p.transfer_code_v[ones] + transfer[n])
        target = leak1 * x1 + p.a1 * gain1 * (u - v) + error
        x1 = clip(x1 + step1 * (target - x1), swing1)
        target = leak2 * x2 + p.a2 * gain2 * x1
        x2 = clip(x2 + step2 * (target - x2), swing2)
        if reset:
            x1 = x2 = e = 0.0
        u2_held = held[n]

        cycles.append((ones, y, x1, x2, e, reset))

        # pd of the next cycle: the DWA's pointer and the detector take this cycle's code
        dwa.clock(therm)
        reset = detector.clock(therm) if detector else 0
        if n < reset_cycles:
            dwa.reset()
            if detector:
                detector.reset()
            reset = 0

    ones, y, x1, x2, e, resets = np.array(cycles).T
    return Run(ones.astype(int), y, x1, x2, e, resets.astype(int), d)
