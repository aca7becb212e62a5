"""Figures from ngspice results: TC, offset, settling, loop gain, PSRR, DNL and edges."""

import math
import re

import numpy as np

VREF_WINDOW = (1.15, 1.29)


class MeasureError(Exception):
    """A figure that can't be taken from the data given."""


# ngspice output

def read_wrdata(path, names):
    """Read a file written by ngspice's wrdata with one scale column before each vector.

    ngspice writes the scale again before every vector, so a file of n vectors has 2n
    columns. Complex vectors (AC) take three columns each: scale, real, imaginary.
    """
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if rows.size == 0:
        raise MeasureError(f"{path}: no data")
    columns = rows.shape[1]
    if columns == 2 * len(names):
        width = 2
    elif columns == 3 * len(names):
        width = 3
    else:
        raise MeasureError(
            f"{path}: {columns} columns for {len(names)} vectors {names}")
    data = {"scale": rows[:, 0]}
    for index, name in enumerate(names):
        base = index * width
        if width == 2:
            data[name] = rows[:, base + 1]
        else:
            data[name] = rows[:, base + 1] + 1j * rows[:, base + 2]
    return data


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_figures(text, names):
    """Values of `name = number` lines in a log; every name must be there exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text,
                           re.MULTILINE)
        if not found:
            raise MeasureError(f"no line '{name} = number'")
        if len(found) > 1 and len(set(found)) > 1:
            raise MeasureError(f"'{name}' printed {len(found)} times with other values")
        values[name] = float(found[0])
    return values


def read_points(text, tag, columns):
    """Rows of `TAG v1 ... vN` lines, as tuples of floats in the order printed. A line that
    starts with the tag and doesn't parse is an error, never skipped."""
    pattern = re.compile(rf"{re.escape(tag)}" + rf"\s+({NUMBER})" * columns + r"\s*")
    rows = []
    for line in text.splitlines():
        if line.split(maxsplit=1)[:1] != [tag]:
            continue
        found = pattern.fullmatch(line.strip())
        if not found:
            raise MeasureError(f"unparsed line: {line.strip()}")
        rows.append(tuple(float(value) for value in found.groups()))
    return rows


def finite(values, what):
    array = np.asarray(values, dtype=float)
    if array.size == 0:
        raise MeasureError(f"{what}: no values")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what}: a value is not finite")
    return array


# operating point checks

def check_vref(vref, window=VREF_WINDOW):
    """A dead or stalled loop would give VA - VB near zero too, so every figure taken at an
    operating point is refused unless VREF lies in the window of the vref row."""
    vref = float(vref)
    if not math.isfinite(vref) or not window[0] <= vref <= window[1]:
        raise MeasureError(
            f"VREF {vref:.4f} V outside {window[0]} to {window[1]} V: dead or stalled loop")
    return vref


def offset_mv(va, vb, vref, window=VREF_WINDOW):
    """Magnitude of the closed-loop input offset VA - VB in mV."""
    check_vref(vref, window)
    values = finite([va, vb], "offset")
    return abs(values[0] - values[1]) * 1e3


def worst_magnitude(values):
    """Largest magnitude of signed values, so -3 beats +0.2."""
    array = finite(values, "worst")
    return float(np.max(np.abs(array)))


# temperature coefficient

def box_tc_ppm(temps, vref, tnom=27.0):
    """Box-method TC: (Vmax - Vmin) / (V(tnom) * (Tmax - Tmin)) in ppm/C."""
    temps = finite(temps, "temperature")
    vref = finite(vref, "VREF")
    if temps.shape != vref.shape or temps.size < 2:
        raise MeasureError("TC needs two or more matched temperature points")
    span = temps.max() - temps.min()
    if span <= 0:
        raise MeasureError("TC needs more than one temperature")
    order = np.argsort(temps)
    vnom = np.interp(tnom, temps[order], vref[order])
    for value in vref:
        check_vref(value)
    return float((vref.max() - vref.min()) / (vnom * span) * 1e6)


# transient figures

def settle_time(time, signal, tolerance=0.01, final=None, tail=0.05):
    """First time after which the signal stays within tolerance (relative) of its final value.

    Without a given final value we take the mean of the last `tail` of the record, and
    the signal must then have settled for at least that long.
    """
    time = finite(time, "time")
    signal = finite(signal, "signal")
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("settling needs matched time and signal")
    tail_start = time[-1] - tail * (time[-1] - time[0])
    if final is None:
        final = float(np.mean(signal[time >= tail_start]))
    band = abs(final) * tolerance
    outside = np.nonzero(np.abs(signal - final) > band)[0]
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == time.size - 1 or time[last + 1] > tail_start:
        raise MeasureError("signal never settles within the record")
    return float(time[last + 1])


def rising_edges(time, signal, low, high):
    """Times of rising edges, with hysteresis: a rise counts once the signal passes high
    after it was last below low."""
    time = finite(time, "time")
    signal = finite(signal, "signal")
    if time.shape != signal.shape:
        raise MeasureError("edges need matched time and signal")
    if not low < high:
        raise MeasureError("edge thresholds must have low < high")
    edges = []
    armed = signal[0] < low
    for moment, value in zip(time, signal):
        if armed and value > high:
            edges.append(float(moment))
            armed = False
        elif value < low:
            armed = True
    return edges


def window_mean(time, signal, start, stop):
    """Time average of a signal over [start, stop], by the trapezoid rule."""
    time = finite(time, "time")
    signal = finite(signal, "signal")
    if not stop > start:
        raise MeasureError("averaging window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("averaging window outside the record")
    grid = np.linspace(start, stop, 2001)
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (stop - start))


# small-signal figures

def crossing_frequency(freq, magnitude, level=1.0):
    """First frequency where a falling magnitude crosses level, interpolated in log-log."""
    freq = finite(freq, "frequency")
    magnitude = finite(magnitude, "magnitude")
    above = magnitude >= level
    if not above[0]:
        raise MeasureError("magnitude is below the level at the first frequency")
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size == 0:
        raise MeasureError("magnitude never falls through the level")
    index = falls[0]
    x0, x1 = np.log10(freq[index]), np.log10(freq[index + 1])
    y0, y1 = np.log10(magnitude[index]), np.log10(magnitude[index + 1])
    x = x0 + (math.log10(level) - y0) * (x1 - x0) / (y1 - y0)
    return float(10 ** x)


def double_injection(voltage_ratio, current_ratio):
    """Return ratio T from Middlebrook's voltage and current injections at one break.

    Tv = -v_return/v_forward reads T (1 + Zs/Zl) + Zs/Zl and Ti = -i_return/i_forward reads
    T (1 + Zl/Zs) + Zl/Zs, where Zs and Zl are the impedances either side of the break, so
    T = (Tv Ti - 1) / (Tv + Ti + 2) whatever their ratio.
    """
    voltage_ratio = np.asarray(voltage_ratio, dtype=complex)
    current_ratio = np.asarray(current_ratio, dtype=complex)
    if voltage_ratio.shape != current_ratio.shape or voltage_ratio.size == 0:
        raise MeasureError("the two injections need matched points")
    if not (np.all(np.isfinite(voltage_ratio)) and np.all(np.isfinite(current_ratio))):
        raise MeasureError("an injection ratio is not finite")
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise MeasureError("double injection is singular at some frequency")
    return (voltage_ratio * current_ratio - 1) / denominator


def loop_figures(freq, loop_gain):
    """Crossover frequency, phase margin and low-frequency gain of a complex loop gain T.

    T is the return ratio, which is positive at DC for negative feedback, so the
    phase margin is 180 degrees plus the phase of T at crossover.
    """
    freq = finite(freq, "frequency")
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if loop_gain.shape != freq.shape or freq.size < 3:
        raise MeasureError("loop gain needs matched frequency points")
    if not np.all(np.isfinite(loop_gain)):
        raise MeasureError("loop gain is not finite")
    if loop_gain[0].real <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency: positive feedback")
    magnitude = np.abs(loop_gain)
    crossover = crossing_frequency(freq, magnitude, 1.0)
    phase = np.unwrap(np.angle(loop_gain))
    phase_at = np.interp(np.log10(crossover), np.log10(freq), phase)
    margin = 180.0 + math.degrees(phase_at)
    return {"crossover_hz": crossover, "pm_deg": margin,
            "dc_gain_db": 20 * math.log10(magnitude[0])}


def gain_margin(freq, loop_gain):
    """Frequency where the phase of T first falls to -180 degrees, and -|T| in dB there.

    A loop whose phase never gets there within the sweep has no figure to give, so that
    is an error rather than an infinite margin.
    """
    freq = finite(freq, "frequency")
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if loop_gain.shape != freq.shape or freq.size < 3 or not np.all(np.isfinite(loop_gain)):
        raise MeasureError("gain margin needs a finite loop gain at matched points")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    below = np.nonzero(phase <= -180.0)[0]
    if below.size == 0:
        raise MeasureError("phase of the loop gain never reaches -180 degrees in the sweep")
    index = below[0]
    if index == 0:
        raise MeasureError("phase of the loop gain is at -180 degrees at the first frequency")
    log_freq = np.log10(freq)
    x = np.interp(-180.0, [phase[index], phase[index - 1]], [log_freq[index], log_freq[index - 1]])
    level = np.interp(x, log_freq, np.log10(np.abs(loop_gain)))
    return {"phase_crossover_hz": float(10 ** x), "gain_margin_db": float(-20 * level)}


def gain_db_at(freq, response, frequency):
    """Gain in dB of a complex response at one frequency, interpolated in log frequency."""
    freq = finite(freq, "frequency")
    magnitude = np.abs(np.asarray(response, dtype=complex))
    if not np.all(np.isfinite(magnitude)):
        raise MeasureError("response is not finite")
    if not freq[0] <= frequency <= freq[-1]:
        raise MeasureError(f"{frequency} Hz outside the sweep")
    level = np.interp(np.log10(frequency), np.log10(freq), np.log10(np.maximum(magnitude, 1e-30)))
    return float(20 * level)


def psrr_db(freq, vref_over_vdd, frequency=1e3):
    """Supply rejection in dB: minus the gain from VDD to VREF."""
    return -gain_db_at(freq, vref_over_vdd, frequency)


# trim DAC

def dac_figures(levels):
    """Mean step and worst DNL of a monotonic staircase given in code order."""
    levels = finite(levels, "DAC levels")
    if levels.size < 3:
        raise MeasureError("DNL needs three or more codes")
    steps = np.diff(levels)
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    if lsb == 0:
        raise MeasureError("DAC range is zero")
    dnl = steps / lsb - 1
    return {"lsb": float(lsb), "dnl_worst": worst_magnitude(dnl),
            "worst_code": int(np.argmax(np.abs(dnl)))}


# sampled load

def falling_edges(time, signal, low, high):
    return rising_edges(time, -np.asarray(signal), -high, -low)


def connection_ends(time, phi, vdd):
    """Times at which phi falls through half the supply, where the sampling switch is off."""
    time = finite(time, "time")
    phi = finite(phi, "phi")
    level = vdd / 2
    index = np.nonzero((phi[:-1] >= level) & (phi[1:] < level))[0]
    return [float(np.interp(level, [phi[i + 1], phi[i]], [time[i + 1], time[i]])) for i in index]
