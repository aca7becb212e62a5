"""Figures of the power-up bench from its waveforms."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import measure  # noqa: E402
from bench.circuit import WAVES, code_at_end  # noqa: E402

RAMP_END = 10e-6
CLOSE_WINDOW = 10e-6


def power_up_figures(data, vdd, window=(220e-6, 260e-6)):
    time = data["scale"]
    vref = data["vref"]
    done_edges = measure.rising_edges(time, data["done"], 0.3 * vdd, 0.7 * vdd)
    if len(done_edges) != 1:
        raise measure.MeasureError(f"done rose {len(done_edges)} times")
    vref_settled = measure.settle_time(time, vref, 0.01)
    settle = max(done_edges[0], vref_settled) - RAMP_END
    idd = -measure.window_mean(time, data["isup"], *window)
    closing = (time >= done_edges[0]) & (time <= done_edges[0] + CLOSE_WINDOW)
    return {
        "settle_us": settle * 1e6,
        "vref_v": float(vref[time >= window[0]].mean()),
        "idd_ua": idd * 1e6,
        "por_edges": len(measure.rising_edges(time, data["por_n"], 0.3 * vdd, 0.7 * vdd)),
        "done_us": (done_edges[0] - RAMP_END) * 1e6,
        "vref_close_min_v": float(vref[closing].min()),
        "code": code_at_end(data, vdd),
    }


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = measure.read_wrdata(folder / "startup.dat", WAVES)
    for name, value in power_up_figures(data, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"post_startup: {error}")
