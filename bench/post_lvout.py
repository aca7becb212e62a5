"""Figures of the bgr_lvout block bench from its waveforms."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import circuit, measure  # noqa: E402

WAVES = ["vref_lv", "vref", "phi", "ilv", "lv_en", "tap"]

# schedule of bench/lvout.sp
OFF_WINDOW = (14e-6, 19e-6)
ENABLE_CHECK = 30e-6
UNLOADED_WINDOW = (65e-6, 70e-6)
LOADED_WINDOW = (75e-6, 80e-6)
SETTLED_CONNECTIONS = 3


def lvout_figures(data, vdd):
    time = data["scale"]
    vref_lv = data["vref_lv"]
    enable = measure.rising_edges(time, data["lv_en"], 0.3 * vdd, 0.7 * vdd)
    if len(enable) != 1:
        raise measure.MeasureError(f"lv_en rose {len(enable)} times")
    unloaded = measure.window_mean(time, vref_lv, *UNLOADED_WINDOW)
    vref = measure.window_mean(time, data["vref"], *UNLOADED_WINDOW)
    tap = measure.window_mean(time, data["tap"], *UNLOADED_WINDOW)
    if not 0.5 < unloaded < 1.2:
        raise measure.MeasureError(f"vref_lv at {unloaded:.4g} V is no buffered level")
    at_check = float(np.interp(enable[0] + ENABLE_CHECK, time, vref_lv))

    ends = measure.connection_ends(time, data["phi"], vdd)
    if len(ends) <= SETTLED_CONNECTIONS:
        raise measure.MeasureError(f"{len(ends)} connections of the sampling capacitor")
    at_ends = np.interp(ends, time, vref_lv)
    errors = (at_ends - unloaded) / unloaded * 100

    return {
        "vref_lv_v": unloaded,
        "ratio_error_pct": (unloaded / (circuit.LV_RATIO * vref) - 1) * 100,
        "divider_error_pct": (tap / (circuit.LV_RATIO * vref) - 1) * 100,
        "buffer_offset_mv": (unloaded - tap) * 1e3,
        "enable_error_pct": abs(at_check - unloaded) / unloaded * 100,
        "dc_load_error_pct": (measure.window_mean(time, vref_lv, *LOADED_WINDOW) - unloaded)
        / unloaded * 100,
        "sample_error_pct": measure.worst_magnitude(errors[SETTLED_CONNECTIONS:]),
        "first_sample_error_pct": float(abs(errors[0])),
        "connections": len(ends),
        "off_ua": measure.window_mean(time, data["ilv"], *OFF_WINDOW) * 1e6,
        "on_ua": measure.window_mean(time, data["ilv"], *UNLOADED_WINDOW) * 1e6,
        "on_loaded_ua": measure.window_mean(time, data["ilv"], *LOADED_WINDOW) * 1e6,
        "off_vref_lv_mv": measure.window_mean(time, vref_lv, *OFF_WINDOW) * 1e3,
    }


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = measure.read_wrdata(folder / "lvout.dat", WAVES)
    for name, value in lvout_figures(data, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"post_lvout: {error}")
