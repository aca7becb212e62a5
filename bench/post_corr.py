"""Figures of the curvature generator bench: correction current, its gain and the sink difference."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import measure  # noqa: E402

TEMPS = [0.0, 5.0, 10.0, 15.0, 20.0, 25.0, 27.0, 30.0, 35.0, 40.0, 45.0, 50.0, 55.0, 60.0,
         65.0, 70.0, 75.0, 80.0, 85.0]

# design: R2 is ten core units and the l=111 segment, Rc five units, each sink one reference
# sink, so the gain from the loaded pnp difference to VREF is R2 / Rc
R2_UNITS = 10
RC_UNITS = 5
MIRROR_GAIN = 1

NAMES = ("temp", "i_va", "i_vb", "drive", "r_unit", "r_segment")

# A held generator gives about 10 nA at 0 C at every corner; a dead or reversed one gives none
LIVE_NA = 1.0


def corr_points(text):
    """Temperature, sink currents at VA and VB, pnp difference and the two resistor values."""
    rows = measure.read_points(text, "corr_point", 6)
    temps = [row[0] for row in rows]
    if temps != TEMPS:
        raise measure.MeasureError(f"correction points at {temps}, not {TEMPS}")
    columns = [measure.finite(column, name) for column, name in
               zip(zip(*rows), NAMES)]
    return dict(zip(NAMES, columns))


def figures(points):
    """The gain is the swing of R2 times the sink current over the swing of the pnp difference
    from 0 to 85 C, because the swing is what tilts VREF; a constant offset of the hold loop
    only shifts VREF. The point-wise ratio is printed beside it."""
    i_va = points["i_va"]
    i_vb = points["i_vb"]
    common = (i_va + i_vb) / 2
    if common.min() * 1e9 < LIVE_NA:
        raise measure.MeasureError(
            f"correction current {common.min() * 1e9:.3g} nA under {LIVE_NA} nA: dead or reversed")
    drive = points["drive"]
    if drive.min() <= 0:
        raise measure.MeasureError("pnp difference not positive: the sinks would have to source")
    if drive[-1] <= drive[0]:
        raise measure.MeasureError("pnp difference does not rise from 0 to 85 C")
    r2 = R2_UNITS * points["r_unit"] + points["r_segment"]
    design = MIRROR_GAIN * r2 / (RC_UNITS * points["r_unit"])
    nominal = TEMPS.index(27.0)
    swing = (r2[-1] * common[-1] - r2[0] * common[0]) / (drive[-1] - drive[0])
    pointwise = (r2 * common / drive / design - 1) * 100
    worst = int(np.argmax(np.abs(pointwise)))
    return {
        "corr_ic_27c_na": float(common[nominal] / MIRROR_GAIN * 1e9),
        "corr_sink_27c_na": float(common[nominal] * 1e9),
        "corr_sink_min_na": float(common.min() * 1e9),
        "corr_sink_max_na": float(common.max() * 1e9),
        "corr_gain": float(swing),
        "corr_gain_design": float(design[nominal]),
        "corr_gain_dev_pct": float((swing / design[nominal] - 1) * 100),
        "corr_gain_point_dev_pct": float(pointwise[worst]),
        "corr_swing_mv": float((r2[-1] * common[-1] - r2[0] * common[0]) * 1e3),
        "corr_sink_diff_na": float(measure.worst_magnitude(i_va - i_vb) * 1e9),
    }


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    points = corr_points((folder / "run.log").read_text(errors="replace"))
    for name, value in figures(points).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError) as error:
        sys.exit(f"post_corr: {error}")
