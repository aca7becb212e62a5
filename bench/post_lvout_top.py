"""Figures of the whole-circuit bench of the low-voltage output from its waveforms."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import circuit, measure  # noqa: E402

WAVES = ["vref", "vref_lv", "lv_en", "done", "isup", "phi"]
QUIET = 10e-6
GUARD = 0.1e-6
GLITCH_WINDOW = 20e-6
RECOVERY = 10e-6
ENABLE_CHECK = 30e-6
ON_WINDOW = (35e-6, 55e-6)
SETTLED_CONNECTIONS = 1


def glitch(time, vref, edge):
    """Peak VREF excursion from its level in the 10 us before an edge, and the largest
    excursion left from 10 us to 20 us after it, both in mV. The level is taken up to 0.1 us
    before the edge is detected, so that the edge itself is not in it."""
    before = measure.window_mean(time, vref, edge - QUIET, edge - GUARD)
    after = (time >= edge) & (time <= edge + GLITCH_WINDOW)
    late = (time >= edge + RECOVERY) & (time <= edge + GLITCH_WINDOW)
    if not after.any() or not late.any():
        raise measure.MeasureError("the record ends before the glitch window")
    return (float(np.max(np.abs(vref[after] - before))) * 1e3,
            float(np.max(np.abs(vref[late] - before))) * 1e3, before)


def top_figures(data, vdd):
    time = data["scale"]
    done = measure.rising_edges(time, data["done"], 0.3 * vdd, 0.7 * vdd)
    if len(done) != 1:
        raise measure.MeasureError(f"done rose {len(done)} times")
    rises = measure.rising_edges(time, data["lv_en"], 0.3 * vdd, 0.7 * vdd)
    falls = measure.falling_edges(time, data["lv_en"], 0.3 * vdd, 0.7 * vdd)
    if len(rises) != 1 or len(falls) != 1:
        raise measure.MeasureError(f"lv_en rose {len(rises)} and fell {len(falls)} times")
    rise, fall = rises[0], falls[0]
    if not done[0] + QUIET < rise < fall - ON_WINDOW[1]:
        raise measure.MeasureError("lv_en does not rise after calibration and stay high")
    ends = [end for end in measure.connection_ends(time, data["phi"], vdd)
            if rise + ON_WINDOW[1] < end < fall - QUIET]
    if len(ends) <= SETTLED_CONNECTIONS:
        raise measure.MeasureError(f"{len(ends)} connections of the sampling capacitor "
                                   "while the output is on")

    on_start, on_stop = rise + ON_WINDOW[0], rise + ON_WINDOW[1]
    vref_lv = measure.window_mean(time, data["vref_lv"], on_start, on_stop)
    vref_on = measure.window_mean(time, data["vref"], on_start, on_stop)
    if not 0.5 < vref_lv < 1.2:
        raise measure.MeasureError(f"vref_lv at {vref_lv:.4g} V is no buffered level")
    at_check = float(np.interp(rise + ENABLE_CHECK, time, data["vref_lv"]))
    errors = (np.interp(ends, time, data["vref_lv"]) - vref_lv) / vref_lv * 100
    rise_peak, rise_left, vref_off = glitch(time, data["vref"], rise)
    fall_peak, fall_left, _ = glitch(time, data["vref"], fall)
    return {
        "vref_v": vref_off,
        "vref_lv_v": vref_lv,
        "ratio_error_pct": (vref_lv / (circuit.LV_RATIO * vref_on) - 1) * 100,
        "enable_error_pct": abs(at_check - vref_lv) / vref_lv * 100,
        "sample_error_pct": measure.worst_magnitude(errors[SETTLED_CONNECTIONS:]),
        "connections": len(ends),
        "idd_off_ua": -measure.window_mean(time, data["isup"], rise - QUIET, rise - GUARD) * 1e6,
        "idd_on_ua": -measure.window_mean(time, data["isup"], on_start, on_stop) * 1e6,
        "vref_shift_mv": (vref_on - vref_off) * 1e3,
        "rise_glitch_mv": rise_peak,
        "rise_left_mv": rise_left,
        "fall_glitch_mv": fall_peak,
        "fall_left_mv": fall_left,
        "glitch_mv": max(rise_peak, fall_peak),
        "glitch_left_mv": max(rise_left, fall_left),
    }


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = measure.read_wrdata(folder / "lvout_top.dat", WAVES)
    for name, value in top_figures(data, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"post_lvout_top: {error}")
