"""Behavioural model of rasa-bandgap: the Kuijk core, its trim search, mismatch and noise."""

from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

# core
Q1_UNITS = 2
Q2_UNITS = 16
R2_UNITS = 10
R1_UNITS = 1

# trim DAC
TRIM_BITS = 6
MID_CODE = 1 << (TRIM_BITS - 1)
CODES = 1 << TRIM_BITS

# kit mismatch coefficients, from the sky130A continuous models
VTH_MISMATCH = {                    # V um
    "nfet_01v8": 3.356e-3,
    "nfet_01v8_lvt": 5.456e-3,
    "pfet_01v8": 5.856e-3,
}
RES_BODY_MISMATCH = 2.060e-2        # res_high_po body sheet, um
RES_HEAD_MISMATCH = 6.300e-2        # poly head, sqrt(um)
RES_HEAD_SHEET = 345.83             # ohm um, one head of width w + 0.156 um
PNP_IS_MISMATCH = 0.13 * 1.662e-2   # W3p40L3p40 unit, IS and XTI together
PNP_BF_MISMATCH = 0.45 * 5.537e-2
PNP_XTI = 5.0                       # only to carry an IS draw to other temperatures
PNP_TREF = 30.0


class ModelError(Exception):
    """Block-run data that the model can't be fitted to, or a loop that won't solve."""


def kelvin(temp):
    return np.asarray(temp, dtype=float) + ZERO_CELSIUS


def thermal_voltage(temp):
    return BOLTZMANN * kelvin(temp) / CHARGE


def finite(values, what):
    array = np.asarray(values, dtype=float)
    if array.size == 0:
        raise ModelError(f"{what}: no values")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{what}: a value is not finite")
    return array


# pnp unit

@dataclass
class Pnp:
    """One pnp unit driven at its emitter:

        VBE(I, T) = n(T) VT ln I - n VT ln IS0 - XTI VT ln(T/T0) + EG (1 - T/T0)
        n(T) = n + dn (T - T0)

    With dn = 0 this is VBE = n VT ln(I / IS(T)), IS(T) = IS0 (T/T0)^(XTI/n)
    exp(EG/(n VT) (T/T0 - 1)). IS0 is referred to the emitter current, so the base
    current is part of it, and dn takes up the way that share drifts with temperature.
    """

    n: float
    is0: float
    xti: float
    eg: float
    dn: float = 0.0
    t0: float = 27.0

    def ideality(self, temp):
        return self.n + self.dn * (np.asarray(temp, dtype=float) - self.t0)

    def log_saturation(self, temp):
        """ln of the current at which VBE would be zero, so VBE = n(T) VT (ln I - this)."""
        vt = thermal_voltage(temp)
        ratio = kelvin(temp) / kelvin(self.t0)
        offset = (-self.n * vt * np.log(self.is0) - self.xti * vt * np.log(ratio)
                  + self.eg * (1 - ratio))
        return -offset / (self.ideality(temp) * vt)

    def saturation(self, temp):
        return np.exp(self.log_saturation(temp))

    def vbe(self, current, temp, scale=1.0):
        nvt = self.ideality(temp) * thermal_voltage(temp)
        return nvt * (np.log(current) - np.log(scale) - self.log_saturation(temp))


def fit_pnp(temps, currents, vbe, t0=27.0):
    """n, dn, IS0, XTI and EG of one unit from VBE at several emitter currents and
    temperatures. VBE is linear in (n, dn, n ln IS0, XTI, EG), so one least-squares solve
    gives them. Returns the unit and the worst fit residual in volts."""
    temps = finite(temps, "pnp temperatures").ravel()
    currents = finite(currents, "pnp currents").ravel()
    vbe = finite(vbe, "pnp VBE").ravel()
    if not temps.shape == currents.shape == vbe.shape:
        raise ModelError("pnp runs: temperatures, currents and VBE differ in length")
    if np.unique(temps).size < 3 or np.unique(currents).size < 2:
        raise ModelError("pnp fit needs three temperatures and two currents")
    if np.any(currents <= 0) or np.any((vbe < 0.2) | (vbe > 1.0)):
        raise ModelError("pnp runs: a current is not positive or a VBE is not a forward junction")

    vt = thermal_voltage(temps)
    ratio = kelvin(temps) / kelvin(t0)
    log_current = np.log(currents)
    columns = np.column_stack([vt * log_current, (temps - t0) * vt * log_current, -vt,
                               -vt * np.log(ratio), 1 - ratio])
    solution, _, rank, _ = np.linalg.lstsq(columns, vbe, rcond=None)
    if rank < columns.shape[1]:
        raise ModelError("pnp runs do not fix all five parameters")
    n, dn, n_log_is0, xti, eg = solution
    if not 0.9 < n < 1.2 or not 0.8 < eg < 1.5:
        raise ModelError(f"pnp fit gave n = {n:.4f}, EG = {eg:.4f} eV: not a junction")
    residual = vbe - columns @ solution
    unit = Pnp(float(n), float(np.exp(n_log_is0 / n)), float(xti), float(eg), float(dn), t0)
    return unit, float(np.max(np.abs(residual)))


# resistor unit

@dataclass
class Resistor:
    """One res_high_po unit segment: R(T) = R0 (1 + TC1 (T - T0) + TC2 (T - T0)^2)."""

    r0: float
    tc1: float
    tc2: float
    t0: float = 27.0

    def resistance(self, temp):
        delta = np.asarray(temp, dtype=float) - self.t0
        return self.r0 * (1 + self.tc1 * delta + self.tc2 * delta ** 2)


def fit_resistor(temps, values, t0=27.0):
    """R0, TC1 and TC2 through the unit's resistance at three or more temperatures."""
    temps = finite(temps, "resistor temperatures").ravel()
    values = finite(values, "resistance").ravel()
    if temps.shape != values.shape:
        raise ModelError("resistor runs: temperatures and resistances differ in length")
    if np.unique(temps).size < 3:
        raise ModelError("resistor fit needs three temperatures")
    if np.any(values <= 0):
        raise ModelError("resistor runs: a resistance is not positive")
    tc2, tc1, r0 = np.polyfit(temps - t0, values, 2)
    return Resistor(r0, tc1 / r0, tc2 / r0, t0)


# loop

def solve_loop(pnp, unit, temp, offset=0.0, r2a=1.0, r2b=1.0, r1=1.0, q1=1.0, q2=1.0,
               r2_extra=0.0, rpa=np.inf, rpb=np.inf, sink_a=0.0, sink_b=0.0, r1_extra=0.0):
    """Branch currents, VA, VB and VREF of the loop that holds VA - VB = offset.

    Q1 (two units) sits under R2a and Q2 (sixteen units) under R2b and R1, so

        VBE(I1, 2 IS1) - VBE(I2, 16 IS2) - I2 R1 = Vos
        I1 R2a - I2 R2b + Vos = 0

    which is the same as

        VREF = VBE1 - Vos + (R2b/R1) (n VT ln(8 (IS2/IS1) (I1/I2)) - Vos)

    with I1/I2 = (R2b - Vos/I2)/R2a. r2a, r2b and r1 scale the nominal strings, q1 and q2
    the mean saturation current of the Q1 and the Q2 units, and r2_extra and r1_extra are the
    short segments that the R2 strings and R1 carry beyond their whole units, in units. Every
    argument broadcasts.

    With the curvature correction, Rp (rpa, rpb, in resistor units at the temperature) runs
    from VA and from VB to vss, and the sinks draw sink_a and sink_b (A) there, so each R2
    string also carries V/Rp and its sink:

        (R2a) (I1 + VA/Rpa + Isa) - (R2b) (I2 + VB/Rpb + Isb) + Vos = 0
    """
    nvt = pnp.ideality(temp) * thermal_voltage(temp)
    segment = unit.resistance(temp)
    top_a = (R2_UNITS + r2_extra) * segment * np.asarray(r2a, dtype=float)
    top_b = (R2_UNITS + r2_extra) * segment * np.asarray(r2b, dtype=float)
    bottom = (R1_UNITS + r1_extra) * segment * np.asarray(r1, dtype=float)
    log_is1 = pnp.log_saturation(temp) + np.log(Q1_UNITS * np.asarray(q1, dtype=float))
    log_is2 = pnp.log_saturation(temp) + np.log(Q2_UNITS * np.asarray(q2, dtype=float))
    offset = np.asarray(offset, dtype=float)
    load_a = 1 / (np.asarray(rpa, dtype=float) * segment)
    load_b = 1 / (np.asarray(rpb, dtype=float) * segment)
    sink_a = np.asarray(sink_a, dtype=float)
    sink_b = np.asarray(sink_b, dtype=float)

    shape = np.broadcast_shapes(np.shape(nvt), top_a.shape, top_b.shape, bottom.shape,
                                log_is1.shape, log_is2.shape, offset.shape, load_a.shape,
                                load_b.shape, sink_a.shape, sink_b.shape)
    start = np.log(nvt * np.log(Q2_UNITS / Q1_UNITS) / bottom)
    x = np.broadcast_to(start, shape).copy()
    y = x.copy()

    # Newton on the log of the branch currents
    for _ in range(60):
        i1, i2 = np.exp(x), np.exp(y)
        va = nvt * (x - log_is1)
        f1 = nvt * (x - log_is1 - y + log_is2) - bottom * i2 - offset
        f2 = (top_a * (i1 + va * load_a + sink_a) - top_b * (i2 + (va - offset) * load_b + sink_b)
              + offset)
        j11, j12 = nvt, -nvt - bottom * i2
        j21 = top_a * i1 + nvt * (top_a * load_a - top_b * load_b)
        j22 = -top_b * i2
        det = j11 * j22 - j12 * j21
        dx = np.clip((f1 * j22 - f2 * j12) / det, -1, 1)
        dy = np.clip((j11 * f2 - j21 * f1) / det, -1, 1)
        x, y = x - dx, y - dy
        if np.all(np.abs(dx) < 1e-12) and np.all(np.abs(dy) < 1e-12):
            break
    else:
        raise ModelError("loop did not converge")

    i1, i2 = np.exp(x), np.exp(y)
    va = nvt * (x - log_is1)
    return {"vref": va + top_a * (i1 + va * load_a + sink_a), "va": va, "vb": va - offset,
            "i1": i1, "i2": i2}


@dataclass
class Correction:
    """The curvature correction as the loop sees it, from a block run of the generator with
    the core's sinks at the corner, at each temperature of that run: the sink currents at VA
    and VB (A), the short segments of R2 and R1 and one side's Rp (resistor units, None for
    a core without Rp), and the change of each sink current for one sigma of every matched
    device of the generator and the sinks (one row a device). Rp's own mismatch is rp_sigma,
    relative, a side."""

    temps: list
    sink_a: list
    sink_b: list
    rp: list
    rp_sigma: float
    spread_temps: list
    spread_a: list
    spread_b: list
    r2_extra: float = 0.0
    r1_extra: float = 0.0

    def nominal(self, temp):
        """Sink currents and Rp at temperatures, interpolated from the block run."""
        temp = np.asarray(temp, dtype=float)
        rp = (np.full(temp.shape, np.inf) if self.rp is None
              else np.interp(temp, self.temps, self.rp))
        return (np.interp(temp, self.temps, self.sink_a), np.interp(temp, self.temps, self.sink_b),
                rp)

    def spreads(self, temp):
        """Per-sigma changes of the two sink currents at temperatures, shape (..., devices)."""
        temp = np.asarray(temp, dtype=float)
        rows_a = np.asarray(self.spread_a, dtype=float)
        rows_b = np.asarray(self.spread_b, dtype=float)
        spread_a = np.stack([np.interp(temp, self.spread_temps, row) for row in rows_a], axis=-1)
        spread_b = np.stack([np.interp(temp, self.spread_temps, row) for row in rows_b], axis=-1)
        return spread_a, spread_b

    @property
    def devices(self):
        return len(self.spread_a)


NO_CORRECTION = Correction(temps=[0.0, 85.0], sink_a=[0.0, 0.0], sink_b=[0.0, 0.0], rp=None,
                           rp_sigma=0.0, spread_temps=[0.0, 85.0], spread_a=[], spread_b=[])


def corrected_loop(pnp, unit, temp, correction, offset=0.0, errors=None, **mismatch):
    """solve_loop with the correction's sinks and Rp at each temperature. errors, from a
    part's draw, holds its devices' normal draws (..., devices) and its two Rp errors."""
    sink_a, sink_b, rp = correction.nominal(temp)
    rpa = rpb = rp
    if errors is not None:
        if correction.devices:
            spread_a, spread_b = correction.spreads(temp)
            sink_a = sink_a + np.sum(errors["corr"] * spread_a, axis=-1)
            sink_b = sink_b + np.sum(errors["corr"] * spread_b, axis=-1)
        rpa = rp * (1 + errors["rpa"])
        rpb = rp * (1 + errors["rpb"])
    return solve_loop(pnp, unit, temp, offset, r2_extra=correction.r2_extra,
                      r1_extra=correction.r1_extra, rpa=rpa, rpb=rpb, sink_a=sink_a,
                      sink_b=sink_b, **mismatch)


def ptat_term(pnp, unit, temp, r2_extra=0.0):
    """VREF - VBE1 of a matched loop with no offset, (R2/R1) n VT ln 8 for ideal devices."""
    loop = solve_loop(pnp, unit, temp, r2_extra=r2_extra)
    return loop["vref"] - loop["va"]


def offset_gain(ratio=R2_UNITS / R1_UNITS, pnp_ratio=Q2_UNITS / Q1_UNITS):
    """-dVREF/dVos of an ideal loop, (G + a)(1 + (1 + a)/G) with G = R2/R1, a = 1/ln 8.

    The first-order 1 + R2/R1 leaves out that the offset also lowers the branch current,
    and with it VBE1 and the ln(I1/I2) part of the PTAT term.
    """
    a = 1 / np.log(pnp_ratio)
    return (ratio + a) * (1 + (1 + a) / ratio)


def error_mv(model_vref, transistor_vref):
    """Worst |VREF_model - VREF_transistor| in mV, taken after the absolute value."""
    model_vref = finite(model_vref, "model VREF")
    transistor_vref = finite(transistor_vref, "transistor VREF")
    if model_vref.shape != transistor_vref.shape:
        raise ModelError("model and transistor VREF differ in length")
    return float(np.max(np.abs(model_vref - transistor_vref)) * 1e3)


# trim DAC and the successive-approximation search

def unit_bits():
    """Bit of each of the 63 DAC units: bit k owns 2**k units."""
    return np.repeat(np.arange(TRIM_BITS), 1 << np.arange(TRIM_BITS))


def trim_shift(code, lsb, unit_errors=0.0):
    """Input offset added by the DAC at a code, (LSB/2) times the sum over the units of
    +-(1 + error): + where the unit's bit is set (it sinks from the first-stage output)."""
    code = np.asarray(code, dtype=int)
    if np.any((code < 0) | (code >= CODES)):
        raise ModelError(f"trim code outside 0 to {CODES - 1}")
    signs = np.where((code[..., None] >> unit_bits()) & 1, 1.0, -1.0)
    weights = 1 + np.asarray(unit_errors, dtype=float)
    return np.asarray(lsb, dtype=float) / 2 * np.sum(signs * weights, axis=-1)


def offset_at_code(vos_mid, code, lsb, unit_errors=0.0):
    """Closed-loop VA - VB at a code, given it at mid code. A higher code raises the
    op-amp output, which the loop answers with a lower VA - VB."""
    middle = trim_shift(np.full(np.shape(code), MID_CODE), lsb, unit_errors)
    return vos_mid - (trim_shift(code, lsb, unit_errors) - middle)


def sar_search(vos_mid, lsb, unit_errors=0.0, half_error=0.0, mode_offset=0.0):
    """Code that the search settles on, for closed-loop VA - VB of vos_mid at mid code.

    During calibration the half-unit sits on the mirror's diode side, which adds about
    LSB/2 to the offset seen by the comparator, and cmp = 1 (the bit is cleared) when that
    offset is negative. The search therefore ends within LSB/2 of zero in closed loop.
    """
    vos_mid = np.asarray(vos_mid, dtype=float)
    code = np.zeros(vos_mid.shape, dtype=int)
    half = np.asarray(lsb, dtype=float) / 2 * (1 + np.asarray(half_error, dtype=float))
    for bit in range(TRIM_BITS - 1, -1, -1):
        trial = code | (1 << bit)
        seen = offset_at_code(vos_mid, trial, lsb, unit_errors) + half + mode_offset
        code = np.where(seen < 0, code, trial)
    return code


# mismatch

def vth_sigma(device, width, length):
    """Threshold mismatch of one device, kit coefficient over sqrt(W L) in um."""
    return VTH_MISMATCH[device] / np.sqrt(width * length)


def resistor_sigma(width, length, resistance):
    """Relative mismatch of one res_high_po segment: body and head, each by its share."""
    head = RES_HEAD_SHEET / (width + 0.156)
    body = resistance - head
    body_part = RES_BODY_MISMATCH / np.sqrt(width * length) * body / resistance
    head_part = RES_HEAD_MISMATCH / np.sqrt(width) * head / resistance
    return float(np.hypot(body_part, head_part))


@dataclass
class Sigmas:
    """Standard deviations of one device each, relative unless named in volts."""

    offset_v: float          # op-amp input offset before trim
    resistor: float          # one resistor segment
    pnp_is: float            # IS (and XTI) of one pnp unit
    pnp_bf: float            # BF of one pnp unit
    dac_unit: float          # current of one DAC unit
    dac_half: float          # current of the half-unit


def draw_parts(count, sigmas, seed=1, correction=NO_CORRECTION):
    """Relative errors of every matched device of `count` parts, one row a part. The
    correction's draws come last, so the others are the same with or without it."""
    rng = np.random.default_rng(seed)
    parts = {
        "offset": rng.normal(0, sigmas.offset_v, count),
        "r2a": rng.normal(0, sigmas.resistor, (count, R2_UNITS)),
        "r2b": rng.normal(0, sigmas.resistor, (count, R2_UNITS)),
        "r1": rng.normal(0, sigmas.resistor, (count, R1_UNITS)),
        "q1_is": rng.normal(0, sigmas.pnp_is, (count, Q1_UNITS)),
        "q2_is": rng.normal(0, sigmas.pnp_is, (count, Q2_UNITS)),
        "q1_bf": rng.normal(0, sigmas.pnp_bf, (count, Q1_UNITS)),
        "q2_bf": rng.normal(0, sigmas.pnp_bf, (count, Q2_UNITS)),
        "dac": rng.normal(0, sigmas.dac_unit, (count, CODES - 1)),
        "half": rng.normal(0, sigmas.dac_half, count),
    }
    parts["corr"] = rng.normal(0, 1, (count, correction.devices))
    parts["rpa"] = rng.normal(0, correction.rp_sigma, count)
    parts["rpb"] = rng.normal(0, correction.rp_sigma, count)
    return parts


def pnp_scale(is_error, bf_error, temp, n, beta):
    """Mean emitter-referred IS factor of a group of units at a temperature.

    The kit draws one number for IS and XTI of a unit, so an IS error grows with the
    distance from the model's 30 C reference. A higher BF lowers the base current, which
    acts as a lower emitter-referred IS.
    """
    ratio = kelvin(temp) / kelvin(PNP_TREF)
    factor = (1 + is_error) * ratio ** (PNP_XTI * is_error / n) * (1 - bf_error / (1 + beta))
    return np.mean(factor, axis=-1)


def calibrated_parts(pnp, unit, temp, sigmas, vos_mid, lsb, beta, count=1000, seed=1,
                     correction=NO_CORRECTION):
    """VREF of `count` parts calibrated at temp: each part's search with its own DAC, then
    its loop with its resistors, pnp units, correction and residual offset."""
    parts = draw_parts(count, sigmas, seed, correction)
    untrimmed = vos_mid + parts["offset"]
    code = sar_search(untrimmed, lsb, parts["dac"], parts["half"])
    residual = offset_at_code(untrimmed, code, lsb, parts["dac"])
    loop = corrected_loop(
        pnp, unit, temp, correction, residual, parts,
        r2a=1 + parts["r2a"].mean(axis=1),
        r2b=1 + parts["r2b"].mean(axis=1),
        r1=1 + parts["r1"].mean(axis=1),
        q1=pnp_scale(parts["q1_is"], parts["q1_bf"], temp, pnp.n, beta),
        q2=pnp_scale(parts["q2_is"], parts["q2_bf"], temp, pnp.n, beta),
    )
    return {"vref": loop["vref"], "code": code, "residual": residual, "parts": parts}


def held_curves(pnp, unit, temps, calibrated, vos_mid, lsb, beta, correction=NO_CORRECTION):
    """VREF of each calibrated part over temperature with its code held.

    vos_mid and lsb are the nominal mid-code offset and trim step at each temperature, and
    beta the pnp's at each. A part's threshold offset and DAC errors stay as drawn, so its
    residual follows the nominal offset and the step's drift. One row a temperature.
    """
    parts = calibrated["parts"]
    temps = finite(temps, "temperatures").reshape(-1, 1)
    vos_mid = finite(vos_mid, "mid-code offsets").reshape(-1, 1)
    lsb = finite(lsb, "trim steps").reshape(-1, 1)
    beta = finite(beta, "pnp beta").reshape(-1, 1, 1)
    if not temps.shape == vos_mid.shape == lsb.shape or beta.shape[0] != temps.shape[0]:
        raise ModelError("temperatures, offsets, steps and beta differ in length")
    residual = offset_at_code(vos_mid + parts["offset"], calibrated["code"], lsb, parts["dac"])
    errors = {"corr": parts["corr"][None, :, :], "rpa": parts["rpa"], "rpb": parts["rpb"]}
    loop = corrected_loop(
        pnp, unit, temps, correction, residual, errors,
        r2a=1 + parts["r2a"].mean(axis=1),
        r2b=1 + parts["r2b"].mean(axis=1),
        r1=1 + parts["r1"].mean(axis=1),
        q1=pnp_scale(parts["q1_is"], parts["q1_bf"], temps[..., None], pnp.n, beta),
        q2=pnp_scale(parts["q2_is"], parts["q2_bf"], temps[..., None], pnp.n, beta),
    )
    return {"vref": loop["vref"], "residual": residual}


def spread_3sigma_pct(vref):
    """3-sigma of VREF about its mean, in percent of the mean."""
    vref = finite(vref, "VREF draws")
    if vref.size < 2:
        raise ModelError("spread needs two or more draws")
    return float(3 * np.std(vref, ddof=1) / np.mean(vref) * 100)


# noise

def noise_estimate_uvrms(freq, density, low=0.1, high=10.0):
    """RMS noise in uV over low to high from an output density in V/sqrt(Hz), by the
    trapezoid rule on the points given. It is an estimate: .noise linearises the loop at
    one operating point and knows no clocked or transient noise."""
    freq = finite(freq, "noise frequency")
    density = finite(density, "noise density")
    if freq.shape != density.shape or freq.size < 2:
        raise ModelError("noise needs matched frequency and density points")
    if np.any(np.diff(freq) <= 0) or np.any(density < 0):
        raise ModelError("noise frequencies must rise and densities be positive")
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise ModelError(f"noise sweep {freq[0]:g} to {freq[-1]:g} Hz misses {low} to {high} Hz")
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    power = np.trapezoid(density[inside] ** 2, freq[inside])
    return float(np.sqrt(power) * 1e6)
