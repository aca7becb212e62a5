"""Figures of the supply-rejection bench from its AC results."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import measure  # noqa: E402


def psrr_figures(folder):
    text = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
    point = measure.read_figures(text, ["vref_op", "va_op", "vb_op"])
    measure.check_vref(point["vref_op"])
    data = measure.read_wrdata(folder / "psrr.dat", ["vref"])
    freq = data["scale"].real
    return {
        "psrr_1k_db": measure.psrr_db(freq, data["vref"], 1e3),
        "psrr_dc_db": measure.psrr_db(freq, data["vref"], freq[0]),
        "vref_v": point["vref_op"],
    }


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in psrr_figures(folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"post_psrr: {error}")
