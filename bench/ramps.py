"""Ramp bench: power-up with the SAR at four supply ramp times, or with a late clock, one
mismatch draw."""

import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import circuit, measure  # noqa: E402
from bench.circuit import WAVES, code_at_end  # noqa: E402

# ramp names and times, with the specified 10 us ramp as the reference
RAMPS = [("1us", 1e-6), ("10us", 10e-6), ("100us", 100e-6), ("1ms", 1e-3)]
REFERENCE = "10us"

# calibration ends about 100 us after release, and release comes at the end of the ramp or
# just before it
RUN_AFTER_RAMP = 250e-6
END_WINDOW = 20e-6
RAMP_WAVES = WAVES + ["va", "vb"]

# late clock: the reference ramp with the clock's first edge 40 us later than usual, about
# 34 us after por_n rises at tt, and never less than 20 us after it
LATE_CLOCK_DELAY = 40e-6
MIN_CLOCK_WAIT = 20e-6

# Vclk in powerup.spice: first rise starts at ramp/2 + clock_delay and takes 20 ns
CLOCK_RISE = 20e-9


def ramp_lines(setup, name, ramp, clock_delay=0.0):
    """One power-up deck. Every run uses the same netlist, and only the values of ramp and
    clock_delay differ, so all runs of a bench see the same mismatch draw."""
    stop = ramp + clock_delay + RUN_AFTER_RAMP
    lines = [f"power-up {name}: {ramp:g} s supply ramp, clock {clock_delay:g} s late"]
    lines += circuit.circuit_lines(setup)
    lines += [
        f".param ramp={ramp:g}",
        f".param clock_delay={clock_delay:g}",
        ".control",
        "set num_threads=1",
        "save v(vref) v(por_n) v(done) v(cal) i(vsup) "
        + " ".join(f"v(trim{bit})" for bit in range(5, -1, -1)) + " v(xdut.va) v(xdut.vb)",
        f"tran 20n {stop:g} 0 200n",
        f"wrdata ramp_{name}.dat v(vref) v(por_n) v(done) v(cal) i(vsup) "
        + " ".join(f"v(trim{bit})" for bit in range(5, -1, -1)) + " v(xdut.va) v(xdut.vb)",
        ".endc",
        ".end",
    ]
    return lines


def first_clock_edge(ramp, clock_delay):
    return ramp / 2 + clock_delay + CLOCK_RISE / 2


def end_state(data, vdd, window=END_WINDOW):
    """Code, por_n edges, and VREF and the closed-loop offset averaged over the record's end."""
    time = data["scale"]
    done = measure.rising_edges(time, data["done"], 0.3 * vdd, 0.7 * vdd)
    if len(done) != 1:
        raise measure.MeasureError(f"done rose {len(done)} times")
    start = time[-1] - window
    if done[0] > start:
        raise measure.MeasureError("done rose inside the averaging window at the end")
    vref = measure.window_mean(time, data["vref"], start, time[-1])
    offset = measure.window_mean(time, data["va"] - data["vb"], start, time[-1])
    releases = measure.rising_edges(time, data["por_n"], 0.3 * vdd, 0.7 * vdd)
    return {
        "code": code_at_end(data, vdd),
        "por_edges": len(releases),
        "por_release_s": releases[0] if releases else None,
        "vref_v": vref,
        "vos_residual_mv": measure.offset_mv(offset, 0.0, vref),
    }


def ramp_state(path, vdd):
    return end_state(measure.read_wrdata(path, RAMP_WAVES), vdd)


def ramp_figures(states, reference=REFERENCE):
    """Figures by ramp: the code's distance from the reference ramp's code, the offset, VREF
    and the por_n edges."""
    names = [name for name, _ in RAMPS]
    missing = [name for name in names if name not in states]
    if missing:
        raise measure.MeasureError(f"no power-up for ramps {missing}")
    figures = {f"code_{reference}": states[reference]["code"]}
    for name in names:
        state = states[name]
        if name != reference:
            figures[f"code_step_{name}"] = abs(state["code"] - states[reference]["code"])
        figures[f"vos_residual_{name}_mv"] = state["vos_residual_mv"]
        figures[f"vref_{name}_v"] = state["vref_v"]
        figures[f"por_edges_{name}"] = state["por_edges"]
    return figures


def late_clock_figures(states, first_edge, reference=REFERENCE):
    """Figures of the late-clock power-up against the reference power-up of the same draw. The
    case is void, and fails, unless the clock's first edge comes well after por_n rises."""
    missing = [name for name in (reference, "late") if name not in states]
    if missing:
        raise measure.MeasureError(f"no power-up for {missing}")
    late = states["late"]
    if late["por_release_s"] is None:
        raise measure.MeasureError("por_n never rose in the late-clock power-up")
    wait = first_edge - late["por_release_s"]
    if not wait >= MIN_CLOCK_WAIT:
        raise measure.MeasureError(
            f"the clock's first edge came {wait * 1e6:.1f} us after por_n rose, "
            f"less than {MIN_CLOCK_WAIT * 1e6:g} us")
    return {
        f"code_{reference}": states[reference]["code"],
        "code_late": late["code"],
        "code_step_late": abs(late["code"] - states[reference]["code"]),
        "vos_residual_late_mv": late["vos_residual_mv"],
        "vref_late_v": late["vref_v"],
        "por_edges_late": late["por_edges"],
        "clock_wait_us": wait * 1e6,
    }


def run_power_up(setup, name, ramp, clock_delay=0.0):
    circuit.run_ngspice(setup["folder"], f"ramp_{name}",
                        ramp_lines(setup, name, ramp, clock_delay))
    return ramp_state(setup["folder"] / f"ramp_{name}.dat", setup["vdd"])


def main(mode):
    setup = circuit.environment()
    if mode == "ramps":
        states = {name: run_power_up(setup, name, ramp) for name, ramp in RAMPS}
        figures = ramp_figures(states)
    elif mode == "late_clock":
        ramp = dict(RAMPS)[REFERENCE]
        states = {REFERENCE: run_power_up(setup, REFERENCE, ramp),
                  "late": run_power_up(setup, "late", ramp, LATE_CLOCK_DELAY)}
        figures = late_clock_figures(states, first_clock_edge(ramp, LATE_CLOCK_DELAY))
    else:
        raise measure.MeasureError(f"unknown mode {mode!r}: ramps or late_clock")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "ramps")
    except (measure.MeasureError, subprocess.TimeoutExpired) as error:
        sys.exit(f"ramps: {error}")
