"""Figures of the cal-low start-up bench from its waveforms."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import measure  # noqa: E402

RAMP_END = 10e-6


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = measure.read_wrdata(folder / "startup_loop.dat", ["vref", "por_n", "isup"])
    time = data["scale"]
    settle = measure.settle_time(time, data["vref"], 0.01) - RAMP_END
    edges = measure.rising_edges(time, data["por_n"], 0.3 * vdd, 0.7 * vdd)
    print(f"settle_us = {max(settle, 0.0) * 1e6:.6g}")
    print(f"por_edges = {len(edges)}")
    print(f"vref_v = {measure.check_vref(data['vref'][-1]):.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"post_startup_loop: {error}")
