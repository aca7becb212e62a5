"""Figures of the loop-gain and supply-rejection benches from their AC results."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import measure  # noqa: E402


def operating_point(folder):
    text = (folder / "run.log").read_text(errors="replace")
    values = measure.read_figures(text, ["vref_op", "va_op", "vb_op"])
    measure.check_vref(values["vref_op"])
    return values


def main(kind):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    point = operating_point(folder)
    if kind == "loop":
        data = measure.read_wrdata(folder / "loop.dat", ["loop_gain"])
        figures = measure.loop_figures(data["scale"].real, data["loop_gain"])
        print(f"pm_deg = {figures['pm_deg']:.4g}")
        print(f"crossover_khz = {figures['crossover_hz'] / 1e3:.4g}")
        print(f"loop_gain_dc_db = {figures['dc_gain_db']:.4g}")
        print(f"loop_gain_1k_db = {measure.gain_db_at(data['scale'].real, data['loop_gain'], 1e3):.4g}")
    elif kind == "psrr":
        data = measure.read_wrdata(folder / "psrr.dat", ["vref"])
        print(f"psrr_1k_db = {measure.psrr_db(data['scale'].real, data['vref'], 1e3):.4g}")
        print(f"psrr_dc_db = {measure.psrr_db(data['scale'].real, data['vref'], data['scale'][0].real):.4g}")
    else:
        raise measure.MeasureError(f"unknown bench {kind}")
    print(f"vref_v = {point['vref_op']:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (measure.MeasureError, IndexError) as error:
        sys.exit(f"post_ac: {error}")
