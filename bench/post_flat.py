"""Figures of the flat-current bench: drift of the trim reference over 0 to 85 C."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import measure  # noqa: E402

TEMPS = [0.0, 5.0, 10.0, 15.0, 20.0, 25.0, 27.0, 30.0, 35.0, 40.0, 45.0, 50.0, 55.0, 60.0,
         65.0, 70.0, 75.0, 80.0, 85.0]

# A live loop gives about 0.25 uA into the DAC's diode at every corner, and a stalled one
# gives nothing, so anything under 0.1 uA is refused before a drift is taken from it.
LIVE_UA = 0.1


def flat_points(text):
    """Temperature, flat current, fa, fb, flat_ok and supply current, one row a temperature."""
    rows = measure.read_points(text, "flat_point", 6)
    temps = [row[0] for row in rows]
    if temps != TEMPS:
        raise measure.MeasureError(f"flat points at {temps}, not {TEMPS}")
    columns = list(zip(*rows))
    return {name: np.array(column) for name, column in
            zip(("temp", "idac_ua", "fa_v", "fb_v", "ok_v", "idd_ua"), columns)}


def box_drift_ppm(temps, current, tnom=27.0):
    """Box-method drift (Imax - Imin) / (I(tnom) (Tmax - Tmin)) in ppm/C of a live current."""
    temps = measure.finite(temps, "temperature")
    current = measure.finite(current, "current")
    if temps.shape != current.shape or temps.size < 2:
        raise measure.MeasureError("drift needs two or more matched temperature points")
    if current.min() < LIVE_UA:
        raise measure.MeasureError(
            f"flat current {current.min():.3g} uA under {LIVE_UA} uA: dead or stalled loop")
    order = np.argsort(temps)
    span = temps.max() - temps.min()
    if span <= 0:
        raise measure.MeasureError("drift needs more than one temperature")
    inom = np.interp(tnom, temps[order], current[order])
    return float((current.max() - current.min()) / (inom * span) * 1e6)


def figures(points):
    temps = points["temp"]
    nominal = int(np.nonzero(temps == 27.0)[0][0])
    offset = np.abs(points["fa_v"] - points["fb_v"]) * 1e3
    return {
        "flat_drift_ppm": box_drift_ppm(temps, points["idac_ua"]),
        "flat_idac_27c_ua": float(points["idac_ua"][nominal]),
        "flat_idac_min_ua": float(points["idac_ua"].min()),
        "flat_idac_max_ua": float(points["idac_ua"].max()),
        "flat_balance_worst_mv": float(offset.max()),
        "flat_fa_85c_v": float(points["fa_v"][-1]),
        "flat_fa_0c_v": float(points["fa_v"][0]),
        "flat_ok_low_v": float(points["ok_v"].min()),
        "bias_idd_27c_ua": float(points["idd_ua"][nominal]),
    }


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    points = flat_points((folder / "run.log").read_text(errors="replace"))
    for name, value in figures(points).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError) as error:
        sys.exit(f"post_flat: {error}")
