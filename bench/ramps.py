"""Ramp bench: power-up with the SAR at four supply ramp times, one mismatch draw."""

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


def ramp_lines(setup, name, ramp):
    """One power-up deck. Every ramp uses the same netlist, and only the value of ramp differs,
    so the four runs see the same mismatch draw."""
    stop = ramp + RUN_AFTER_RAMP
    lines = [f"power-up with a {name} supply ramp"]
    lines += circuit.circuit_lines(setup)
    lines += [
        f".param ramp={ramp:g}",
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
    return {
        "code": code_at_end(data, vdd),
        "por_edges": len(measure.rising_edges(time, data["por_n"], 0.3 * vdd, 0.7 * vdd)),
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


def main():
    setup = circuit.environment()
    states = {}
    for name, ramp in RAMPS:
        circuit.run_ngspice(setup["folder"], f"ramp_{name}", ramp_lines(setup, name, ramp))
        states[name] = ramp_state(setup["folder"] / f"ramp_{name}.dat", setup["vdd"])
    for name, value in ramp_figures(states).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, subprocess.TimeoutExpired) as error:
        sys.exit(f"ramps: {error}")
