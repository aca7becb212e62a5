"""Figures of the two trim DAC benches from their per-code lines."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import measure  # noqa: E402

CODES = 64
LIVE_VREF = 0.9


def dac_points(text, names):
    """Values of `dac_point CODE VALUE...` lines, one line for every code, in code order."""
    rows = sorted(measure.read_points(text, "dac_point", 1 + len(names)))
    codes = [int(row[0]) for row in rows]
    if codes != list(range(CODES)):
        raise measure.MeasureError(
            f"dac_point lines for codes {codes}, not each of 0 to {CODES - 1} once")
    columns = list(zip(*[row[1:] for row in rows]))
    return dict(zip(names, columns))


def alone_figures(points):
    """A code step moves two unit currents from the diode side to the first-stage output.
    The half-unit changes sides when cal falls, which moves the difference by one unit,
    half an LSB."""
    alone = measure.dac_figures(points["sink_cal"])
    shifts = [loop - cal for loop, cal in zip(points["sink_loop"], points["sink_cal"])]
    return {
        "unit_na": alone["lsb"] / 2 * 1e9,
        "dnl_alone_lsb": alone["dnl_worst"],
        "half_shift_lsb": sum(shifts) / len(shifts) / alone["lsb"],
    }


def loop_figures(points):
    """VA - VB of the closed loop falls as the code rises; the trim range moves VREF by
    about 0.15 V either way, so the vref row's window doesn't apply, but every code must
    have a live loop above the start-up release."""
    low = min(points["vref"])
    if not low > LIVE_VREF:
        raise measure.MeasureError(f"VREF fell to {low:.3f} V at some code: dead or stalled loop")
    loop = measure.dac_figures([-value for value in points["offset"]])
    if loop["lsb"] <= 0:
        raise measure.MeasureError("closed-loop offset does not fall with the code")
    offset = points["offset"]
    return {
        "lsb_mv": loop["lsb"] * 1e3,
        "dnl_worst_lsb": loop["dnl_worst"],
        "dnl_worst_code": loop["worst_code"],
        "vos_code0_mv": offset[0] * 1e3,
        "vos_code32_mv": offset[32] * 1e3,
        "vos_code63_mv": offset[63] * 1e3,
        "vref_low_v": low,
        "vref_high_v": max(points["vref"]),
    }


def main(kind):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    text = (folder / "run.log").read_text(errors="replace")
    if kind == "alone":
        figures = alone_figures(dac_points(text, ["sink_cal", "sink_loop"]))
    elif kind == "loop":
        figures = loop_figures(dac_points(text, ["vref", "offset"]))
    else:
        raise measure.MeasureError(f"unknown DAC bench {kind}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (measure.MeasureError, OSError, IndexError) as error:
        sys.exit(f"post_dac: {error}")
