"""Figures of the cal-low start-up bench from its waveforms."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import measure  # noqa: E402
from bench.circuit import code_at_end  # noqa: E402

RAMP_END = 10e-6
WAVES = ["vref", "por_n", "isup", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]


def start_figures(data, vdd):
    """Settling of VREF after the ramp, por_n edges, the final VREF and the held code."""
    time = data["scale"]
    settle = measure.settle_time(time, data["vref"], 0.01) - RAMP_END
    edges = measure.rising_edges(time, data["por_n"], 0.3 * vdd, 0.7 * vdd)
    return {
        "settle_us": max(settle, 0.0) * 1e6,
        "por_edges": len(edges),
        "vref_v": measure.check_vref(data["vref"][-1]),
        "code": code_at_end(data, vdd),
    }


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = measure.read_wrdata(folder / "startup_loop.dat", WAVES)
    for name, value in start_figures(data, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"post_startup_loop: {error}")
