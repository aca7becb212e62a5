import pathlib

import numpy as np
import pytest

from bench import flat_loop, post_flat
from bench.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).parent / "cases"


def flat_text(current, fa_minus_fb=0.0):
    lines = []
    for temp in post_flat.TEMPS:
        fa = 0.70 - 0.002 * temp
        lines.append(f"flat_point {temp:g} {current(temp)} {fa} {fa - fa_minus_fb} 1.8 5.0")
    return "\n".join(lines)


def test_drift_known_answer():
    # a straight 20 ppm/C slope over 85 C is 20 ppm/C by the box method
    points = post_flat.flat_points(flat_text(lambda t: 0.25 * (1 + 20e-6 * (t - 27))))
    figures = post_flat.figures(points)
    assert figures["flat_drift_ppm"] == pytest.approx(20.0, rel=1e-3)
    assert figures["flat_idac_27c_ua"] == pytest.approx(0.25)
    assert figures["flat_fa_0c_v"] == pytest.approx(0.70)
    assert figures["flat_fa_85c_v"] == pytest.approx(0.53)


def test_drift_of_a_bow_and_of_a_falling_current():
    # 1 nA bow peaking mid-range on 0.25 uA: (1 nA / 0.25 uA) / 85 C = 47 ppm/C
    bow = post_flat.flat_points(flat_text(lambda t: 0.25 + 1e-3 * (1 - ((t - 42.5) / 42.5) ** 2)))
    assert post_flat.figures(bow)["flat_drift_ppm"] == pytest.approx(47.0, rel=0.02)
    falling = post_flat.flat_points(flat_text(lambda t: 0.25 * (1 - 40e-6 * (t - 27))))
    assert post_flat.figures(falling)["flat_drift_ppm"] == pytest.approx(40.0, rel=1e-3)


def test_balance_is_a_magnitude_both_orders():
    for sign in (1, -1):
        points = post_flat.flat_points(flat_text(lambda t: 0.25, fa_minus_fb=sign * 1.5e-3))
        assert post_flat.figures(points)["flat_balance_worst_mv"] == pytest.approx(1.5)


def test_dead_loop_fails():
    points = post_flat.flat_points(flat_text(lambda t: 0.25 if t < 60 else 1e-6))
    with pytest.raises(MeasureError, match="dead or stalled"):
        post_flat.figures(points)


def test_missing_or_garbled_point_fails():
    text = flat_text(lambda t: 0.25)
    with pytest.raises(MeasureError):
        post_flat.flat_points("\n".join(text.splitlines()[:-1]))
    with pytest.raises(MeasureError, match="unparsed line"):
        post_flat.flat_points(text.replace("flat_point 40 0.25", "flat_point 40 nan"))
    with pytest.raises(MeasureError):
        post_flat.flat_points("")


def test_drift_needs_matched_points():
    with pytest.raises(MeasureError):
        post_flat.box_drift_ppm(np.array([0.0, 85.0]), np.array([0.25]))
    with pytest.raises(MeasureError):
        post_flat.box_drift_ppm(np.array([27.0, 27.0]), np.array([0.25, 0.26]))


def test_break_moves_the_drains_on_fg():
    copy = flat_loop.broken_bias((ROOT / "ip/bgr_bias.spice").read_text())
    lines = copy.splitlines()
    assert lines[0].startswith(".subckt bgr_bias_break ")
    assert lines[0].endswith(" flat_ok corr_gate corr_casc fg_drive fg")
    drains = [line.split()[1] for line in lines[1:] if line.startswith("XMF")]
    assert drains.count("fg_drive") == 3
    assert drains.count("fg") == 0
    gates_on_fg = [line for line in lines if line.startswith("XMF") and line.split()[2] == "fg"]
    assert len(gates_on_fg) >= 6
    assert any(line.startswith("XCFC fg vdd") for line in lines)


def test_break_without_the_output_pair_fails():
    with pytest.raises(MeasureError, match="no amplifier output pair"):
        flat_loop.broken_bias((CASES / "flat_bias_no_pair.spice").read_text())
    with pytest.raises(MeasureError, match="no .subckt bgr_bias"):
        flat_loop.broken_bias("* empty netlist\n")


def open_sweep(false_balance=False):
    # fa - fb falls through zero at fg = 0.73 V (the operating point) and is positive above,
    # 10 % of fa where the pnps are off; a false balance puts a zero near fa = 0.42 V
    fg = np.linspace(0.5, 1.8, 651)
    fa = np.clip(0.65 - 1.5 * (fg - 0.73), 0.0, 0.8)
    difference = np.where(fg < 0.73, (fg - 0.73) * 2, 0.1 * fa)
    if false_balance:
        difference = np.where(np.abs(fa - 0.42) < 0.01, -1e-4, difference)
    return fg, fa, fa - difference


def test_unbalance_margin_known_answer():
    fg, fa, fb = open_sweep()
    # the least 10 % of fa with fa at or above 0.3 V is 30 mV
    assert flat_loop.unbalance_margin(fg, fa, fb) == pytest.approx(0.030, abs=1e-3)
    # the sweep given in falling order reads the same
    assert flat_loop.unbalance_margin(fg[::-1], fa[::-1], fb[::-1]) == pytest.approx(
        0.030, abs=1e-3)


def test_unbalance_margin_sees_a_false_balance():
    fg, fa, fb = open_sweep(false_balance=True)
    assert flat_loop.unbalance_margin(fg, fa, fb) == pytest.approx(-1e-4)


def test_unbalance_margin_without_operating_point_fails():
    fg, fa, fb = open_sweep()
    with pytest.raises(MeasureError, match="no operating point"):
        flat_loop.unbalance_margin(fg, fa, fa + 0.01)
    with pytest.raises(MeasureError):
        flat_loop.unbalance_margin(fg[:2], fa[:2], fb[:2])
