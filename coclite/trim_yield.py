"""Trim yield of the feedback array, a Monte Carlo over the DC transimpedance."""

import math
from dataclasses import dataclass

import numpy as np

from coclite import trim

BRANCHES = trim.CODE_BITS
BRANCH_UNITS = (16, 8, 4, 2, 1)
TEMPERATURES = (-40.0, 27.0, 125.0)
SUPPLIES = (1.08, 1.2, 1.32)
TRIM_POINT = (27.0, 1.2)
LOW_OHM = 0.95 * trim.TARGET_OHM
HIGH_OHM = 1.05 * trim.TARGET_OHM

# rppd geometry and local variation (resistors_mod_mismatch.lib, subckt rppd
# and model res_rppd, which is r3_cmc with sw_mman=1 and sw_mmgeo=0)
RPPD_SHEET_OHM = 260.0
RPPD_WIDTH_BIAS_UM = 0.006
RPPD_XW_UM = 0.006
RPPD_CONTACT_OHM_UM = 35.0
SMM_RSH_PCT_UM = 1.5
SMM_W_UM = 0.01
SMM_L_UM = 0.01

# MOS local variation (sg13g2_moslv_mismatch.lib)
NMOS_FACTUO_MM = 0.005
NMOS_DW_UM = 0.004
NMOS_DL_UM = 0.002
PMOS_DELVTO_MM = 0.0022
PMOS_FACTUO_MM = 0.0033
PMOS_DW_UM = 0.004
PMOS_DL_UM = 0.002

# Square-law gm/Id of the PMOS load at the 0.23 V VDSsat of its sizing.
LOAD_GM_PER_AMP = 2.0 / 0.23

# drawn sizes (w, l) in um, as in ip/tia.spice and ip/tia_pair.spice
UNIT_SIZE = (0.5, 55.7)
BASE_SIZE = (1.0, 19.77)
INPUT_SIZE = (48.0, 0.16)
LOAD_SIZE = (240.0, 0.5)
DIODE_SIZE = (3.33, 0.5)


def rppd_resistance(width_um, length_um):
    """Nominal rppd resistance with b=0, body and both contacts."""
    effective_width = width_um + RPPD_WIDTH_BIAS_UM + RPPD_XW_UM
    body = RPPD_SHEET_OHM * length_um / effective_width
    contacts = 2.0 * RPPD_CONTACT_OHM_UM / width_um
    return body + contacts


def rppd_mismatch_sigma(width_um, length_um):
    """Relative standard deviation of one rppd from the r3_cmc mismatch terms.

    The kit draws rsh as smm_rsh / sqrt(L W) in percent, W as smm_w / sqrt(L)
    and L as smm_l / sqrt(W), all in um with the W that the subckt passes
    (w + 0.006u). The contacts do not vary, so only the body share counts.
    """
    drawn_width = width_um + RPPD_WIDTH_BIAS_UM
    effective_width = drawn_width + RPPD_XW_UM
    sheet = 0.01 * SMM_RSH_PCT_UM / math.sqrt(length_um * drawn_width)
    width = SMM_W_UM / math.sqrt(length_um) / effective_width
    length = SMM_L_UM / math.sqrt(drawn_width) / length_um
    body = RPPD_SHEET_OHM * length_um / effective_width
    share = body / rppd_resistance(width_um, length_um)
    return share * math.sqrt(sheet**2 + width**2 + length**2)


def _beta_sigma(factuo_mm, dw_um, dl_um, width_um, length_um):
    """Relative sigma of a MOS beta from factuo, dw and dl."""
    return math.sqrt(
        (factuo_mm / math.sqrt(width_um * length_um)) ** 2
        + (dw_um / width_um) ** 2
        + (dl_um / length_um) ** 2
    )


def _load_current_sigma():
    """Relative sigma of the stage current copied from the bias diode XMD to the load XMP."""
    threshold = PMOS_DELVTO_MM * math.sqrt(1.0 / math.prod(DIODE_SIZE) + 1.0 / math.prod(LOAD_SIZE))
    beta = math.hypot(
        _beta_sigma(PMOS_FACTUO_MM, PMOS_DW_UM, PMOS_DL_UM, *DIODE_SIZE),
        _beta_sigma(PMOS_FACTUO_MM, PMOS_DW_UM, PMOS_DL_UM, *LOAD_SIZE),
    )
    return math.hypot(LOAD_GM_PER_AMP * threshold, beta)


# Kit sigmas for the yield run
# cornerRES.lib puts rsh_rppd at 234 and 286 around 260 (10%), taken as three
# sigma. resistors_stat.lib draws mc_rsh_rppd with the same 0.033.
SHEET_SIGMA = 0.10 / 3.0

# unit w=0.5u l=55.7u: rsh 0.28%, w 0.26%, l 0.03%, body 99.5% gives 0.38%
UNIT_SIGMA = rppd_mismatch_sigma(*UNIT_SIZE)

# base w=1u l=19.77u: rsh 0.34%, w 0.22%, l 0.05%, body 98.6% gives 0.40%
BASE_SIGMA = rppd_mismatch_sigma(*BASE_SIZE)

# A = gm / go goes as sqrt(beta / I), because go follows the stage current.
# Input beta at 48u/0.16u is 1.26%, mostly dl. The load current takes 8.7/V
# times 1.72 mV of delvto and 0.63% of beta, so 1.62%. Half of both in
# quadrature is 1.03%. This is local mismatch only, since the process spread
# of A is already in the points measured at each corner.
GAIN_SIGMA = 0.5 * math.hypot(
    _beta_sigma(NMOS_FACTUO_MM, NMOS_DW_UM, NMOS_DL_UM, *INPUT_SIZE),
    _load_current_sigma(),
)

# Assumed for the test floor voltmeter, one reading of atestp - atestn.
METER_SIGMA_V = 50e-6


class YieldError(ValueError):
    """Input that the yield run cannot use."""


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise YieldError(f"{name} is not a number") from None
    if not math.isfinite(value) or value <= 0.0:
        raise YieldError(f"{name} of {value} must be positive and finite")
    return value


def _finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise YieldError(f"{name} is not a number") from None
    if not math.isfinite(value):
        raise YieldError(f"{name} is not finite")
    return value


@dataclass(frozen=True)
class OperatingPoint:
    """Small-signal DC figures of the main TIA at one temperature and supply.

    go is the conductance at the output node without the feedback array.
    Each branch conductance covers the whole branch with its switch, bit 0
    (16 units) first.
    """

    temp: float
    vdd: float
    gm: float
    go: float
    base_conductance: float
    branch_conductance: tuple

    def __post_init__(self):
        set_field = object.__setattr__
        set_field(self, "temp", _finite("temperature", self.temp))
        set_field(self, "vdd", _finite("supply", self.vdd))
        set_field(self, "gm", _positive("gm", self.gm))
        set_field(self, "go", _positive("go", self.go))
        set_field(self, "base_conductance", _positive("base conductance", self.base_conductance))
        try:
            branches = tuple(self.branch_conductance)
        except TypeError:
            raise YieldError("branch conductance must be a sequence") from None
        if len(branches) != BRANCHES:
            raise YieldError(f"{len(branches)} branch conductances given, {BRANCHES} needed")
        branches = tuple(_positive(f"branch {bit} conductance", value) for bit, value in enumerate(branches))
        set_field(self, "branch_conductance", branches)


def _transimpedance(point, bits, sheet, branch_error, base_error, gain_error):
    """Zt = (gm - Gf) / (Gf (gm + go)), elementwise over arrays of samples."""
    scale = 1.0 + sheet
    conductance = point.base_conductance / (scale * (1.0 + base_error))
    for bit in range(BRANCHES):
        conductance = conductance + bits[bit] * point.branch_conductance[bit] / (scale * (1.0 + branch_error[bit]))
    gm = point.gm * (1.0 + gain_error)
    return (gm - conductance) / (conductance * (gm + point.go))


def transimpedance(point, code, sheet=0.0, branch_error=(0.0,) * BRANCHES, base_error=0.0, gain_error=0.0):
    """Closed-loop DC transimpedance in ohms at a trim code.

    Every rppd, base and units alike, scales by 1 + sheet. The kit holds the
    contacts fixed (0.5% of a unit, 1.4% of the base), and we ignore that.
    The switch is scaled with its branch because it stays below 1/20 of it.
    gain_error is a relative change of gm and so of A.
    """
    if len(branch_error) != BRANCHES:
        raise YieldError(f"{len(branch_error)} branch errors given, {BRANCHES} needed")
    bits = trim.code_bits(code)
    return _transimpedance(point, bits, sheet, branch_error, base_error, gain_error)


@dataclass
class TrimYield:
    """Outcome of a yield run, one row per sample and one column per point."""

    yield_pct: float
    samples: int
    passed: int
    points: tuple
    codes: np.ndarray
    held: np.ndarray
    untrimmed: np.ndarray

    @property
    def standard_error_pct(self):
        fraction = self.passed / self.samples
        return 100.0 * math.sqrt(fraction * (1.0 - fraction) / self.samples)

    @property
    def untrimmed_range(self):
        return float(self.untrimmed.min()), float(self.untrimmed.max())


def _arrange(points):
    """The nine points in temperature-major order, each exactly once."""
    found = {}
    for point in points:
        if not isinstance(point, OperatingPoint):
            raise YieldError(f"{point!r} is not an OperatingPoint")
        key = None
        for temp in TEMPERATURES:
            for vdd in SUPPLIES:
                if abs(point.temp - temp) < 0.01 and abs(point.vdd - vdd) < 1e-4:
                    key = (temp, vdd)
        if key is None:
            raise YieldError(f"point at {point.temp} C and {point.vdd} V is not one of the nine")
        if key in found:
            raise YieldError(f"point at {key[0]} C and {key[1]} V is given twice")
        found[key] = point

    keys = tuple((temp, vdd) for temp in TEMPERATURES for vdd in SUPPLIES)
    missing = [key for key in keys if key not in found]
    if missing:
        names = ", ".join(f"{temp:g} C {vdd:g} V" for temp, vdd in missing)
        raise YieldError(f"points missing: {names}")
    return keys, [found[key] for key in keys]


def _readings(zt, errors):
    """Voltmeter readings of atestp - atestn at the two test currents, offset aside."""
    return [-zt * current + error for current, error in zip(trim.TEST_CURRENTS, errors)]


def trim_yield(
    points,
    samples,
    seed,
    sheet_sigma=SHEET_SIGMA,
    unit_sigma=UNIT_SIGMA,
    base_sigma=BASE_SIGMA,
    gain_sigma=GAIN_SIGMA,
    meter_sigma_v=METER_SIGMA_V,
):
    """Share of parts whose held code keeps Zt within 3.8 to 4.2 kOhm at all nine points.

    Each sample is trimmed by the production search at 27 C and 1.2 V on
    voltmeter readings with their own errors, and then judged on its true
    transimpedance. The untrimmed figures are taken at the mid code.
    """
    if isinstance(samples, bool) or not isinstance(samples, (int, np.integer)) or samples < 1:
        raise YieldError(f"samples must be a whole count of at least 1, not {samples!r}")
    sigmas = dict(sheet=sheet_sigma, unit=unit_sigma, base=base_sigma, gain=gain_sigma, meter=meter_sigma_v)
    for name, sigma in sigmas.items():
        if _finite(f"{name} sigma", sigma) < 0.0:
            raise YieldError(f"{name} sigma of {sigma} is negative")
    keys, ordered = _arrange(points)
    reference = ordered[keys.index(TRIM_POINT)]
    samples = int(samples)

    # Draws are all taken up front, so the stream does not depend on the codes
    # the search visits. Main-to-replica mismatch is not drawn, because the
    # replica output is the same at both test currents and drops out of the slope.
    rng = np.random.default_rng(seed)
    sheet = rng.normal(0.0, sheet_sigma, samples)
    base_error = rng.normal(0.0, base_sigma, samples)
    branch_sigma = np.array([unit_sigma / math.sqrt(units) for units in BRANCH_UNITS])
    branch_error = rng.normal(0.0, 1.0, (BRANCHES, samples)) * branch_sigma[:, None]
    gain_error = rng.normal(0.0, gain_sigma, samples)
    meter_error = rng.normal(0.0, meter_sigma_v, (samples, 1 << BRANCHES, len(trim.TEST_CURRENTS)))

    # production search at 27 C and 1.2 V
    codes = np.empty(samples, dtype=int)
    for index in range(samples):
        errors = branch_error[:, index]

        def measure(code):
            zt = float(transimpedance(reference, code, sheet[index], errors, base_error[index], gain_error[index]))
            return trim.transimpedance(*_readings(zt, meter_error[index, code]))

        codes[index] = trim.search(measure)

    # held and untrimmed transimpedance at the nine points
    bits = (codes[None, :] >> np.arange(BRANCHES)[:, None]) & 1
    mid_bits = trim.code_bits(trim.MID_CODE)
    held = np.empty((samples, len(keys)))
    untrimmed = np.empty((samples, len(keys)))
    for column, point in enumerate(ordered):
        held[:, column] = _transimpedance(point, bits, sheet, branch_error, base_error, gain_error)
        untrimmed[:, column] = _transimpedance(point, mid_bits, sheet, branch_error, base_error, gain_error)
    if not (np.all(np.isfinite(held)) and np.all(np.isfinite(untrimmed))):
        raise YieldError("a transimpedance came out not finite")

    inside = np.all((held >= LOW_OHM) & (held <= HIGH_OHM), axis=1)
    passed = int(inside.sum())
    return TrimYield(
        yield_pct=100.0 * passed / samples,
        samples=samples,
        passed=passed,
        points=keys,
        codes=codes,
        held=held,
        untrimmed=untrimmed,
    )
