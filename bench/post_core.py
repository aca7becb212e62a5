"""Figures of the core-alone bench: the balance point of VREF against temperature."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import measure  # noqa: E402

TEMPS = [0.0, 27.0, 55.0, 85.0]


def core_points(text):
    rows = measure.read_points(text, "core_point", 3)
    temps = [row[0] for row in rows]
    if temps != TEMPS:
        raise measure.MeasureError(f"core points at {temps}, not {TEMPS}")
    return temps, [row[1] for row in rows], [row[2] for row in rows]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    temps, vref, current = core_points((folder / "run.log").read_text(errors="replace"))
    print(f"core_vref_v = {vref[1]:.6g}")
    print(f"core_bow_mv = {(max(vref) - min(vref)) * 1e3:.6g}")
    print(f"core_tc_ppm = {measure.box_tc_ppm(temps, vref):.6g}")
    print(f"core_current_ua = {current[1]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError) as error:
        sys.exit(f"post_core: {error}")
