"""bgr_top's behavioural view in Icarus, with the calibration RTL, against the model's search."""

import pathlib
import re
import shutil
import subprocess

import pytest

from model import bgr_model as model

ROOT = pathlib.Path(__file__).resolve().parent.parent
LSB_MV = 0.414
GAIN = 11.70
VREF_ZERO = 1.2078


def run_view(tmp_path, offset_mv):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    binary = tmp_path / f"view_{offset_mv:+.4f}.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale",
                    f"-Pbgr_top_view_tb.OFFSET_MV={offset_mv!r}", "-o", str(binary),
                    str(ROOT / "tests/cases/bgr_top_view_tb.sv"), str(ROOT / "views/bgr_top.sv"),
                    str(ROOT / "rtl/bgr_cal.sv")], check=True)
    text = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True,
                          text=True).stdout
    assert "timeout" not in text
    figures = dict(re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE))
    assert set(figures) == {"code", "vref", "vref_lv", "done_us", "unknowns"}, text
    return {name: float(value) for name, value in figures.items()}


# offsets a hundredth of an LSB either side of the decision points, and the range ends
BOUNDARIES = [LSB_MV * (code - 32) - LSB_MV / 2 for code in (1, 17, 31, 32, 33, 47, 62)]
OFFSETS = [edge + side * 0.01 * LSB_MV for edge in BOUNDARIES for side in (-1, 1)] + [-14.0, 14.0]


@pytest.mark.parametrize("offset_mv", OFFSETS)
def test_view_search_matches_model(tmp_path, offset_mv):
    figures = run_view(tmp_path, offset_mv)
    expected = int(model.sar_search(offset_mv * 1e-3, LSB_MV * 1e-3))
    assert figures["code"] == expected
    assert figures["unknowns"] == 0

    residual_mv = offset_mv - LSB_MV * (expected - 32)
    assert figures["vref"] == pytest.approx(VREF_ZERO - GAIN * residual_mv * 1e-3, abs=2e-6)
    assert figures["vref_lv"] == pytest.approx(figures["vref"] * 2 / 3, abs=2e-6)
    # power-up: 10 us ramp, por_n 2.4 us after 1.53 V, four settling clocks and six decisions
    assert 100 < figures["done_us"] < 200


def test_view_leaves_small_residual(tmp_path):
    figures = run_view(tmp_path, 5.3)
    residual_mv = 5.3 - LSB_MV * (figures["code"] - 32)
    assert abs(residual_mv) <= LSB_MV / 2 + 1e-9
    assert figures["code"] == 45
