import pytest

from bench import post_corr
from bench.measure import MeasureError

R_UNIT = 33.3e3
R_SEGMENT = 13.0e3
R2 = post_corr.R2_UNITS * R_UNIT + R_SEGMENT
DESIGN = post_corr.MIRROR_GAIN * R2 / (post_corr.RC_UNITS * R_UNIT)


def corr_text(sink_va, sink_vb=None, drive=None):
    sink_vb = sink_vb or sink_va
    drive = drive or (lambda t: sink_va(t) * R2 / DESIGN)
    return "\n".join(
        f"corr_point {temp:g} {sink_va(temp)} {sink_vb(temp)} {drive(temp)} {R_UNIT} {R_SEGMENT}"
        for temp in post_corr.TEMPS)


def figures(text):
    return post_corr.figures(post_corr.corr_points(text))


def test_design_gain_known_answer():
    result = figures(corr_text(lambda t: 100e-9 + 1e-9 * t))
    assert result["corr_gain"] == pytest.approx(DESIGN)
    assert result["corr_gain_design"] == pytest.approx(DESIGN)
    assert result["corr_gain_dev_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["corr_gain_point_dev_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["corr_sink_27c_na"] == pytest.approx(127.0)
    assert result["corr_ic_27c_na"] == pytest.approx(127.0 / post_corr.MIRROR_GAIN)
    assert result["corr_sink_min_na"] == pytest.approx(100.0)
    assert result["corr_sink_max_na"] == pytest.approx(185.0)
    assert result["corr_swing_mv"] == pytest.approx(R2 * 85e-9 * 1e3)
    assert result["corr_sink_diff_na"] == pytest.approx(0.0, abs=1e-9)


def test_constant_offset_moves_the_points_but_not_the_swing():
    # the hold loop 0.3 mV off: the drive reads 0.3 mV more at every temperature
    sink = lambda t: 100e-9 + 1e-9 * t  # noqa: E731
    result = figures(corr_text(sink, drive=lambda t: sink(t) * R2 / DESIGN + 3e-4))
    assert result["corr_gain_dev_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["corr_gain_point_dev_pct"] < -1


def test_gain_deviation_signs_both_ways():
    sink = lambda t: 100e-9 + 1e-9 * t  # noqa: E731
    for factor, expected in ((0.98, 2.0408), (1.02, -1.9608)):
        result = figures(corr_text(sink, drive=lambda t, f=factor: sink(t) * R2 / DESIGN * f))
        assert result["corr_gain_dev_pct"] == pytest.approx(expected, rel=1e-3)


def test_sink_difference_is_a_magnitude_both_orders():
    base = lambda t: 100e-9 + 1e-9 * t  # noqa: E731
    more = lambda t: base(t) + 3e-9 * (t == 40.0)  # noqa: E731
    for va, vb in ((more, base), (base, more)):
        assert figures(corr_text(va, vb, drive=lambda t: base(t) * R2 / DESIGN))[
            "corr_sink_diff_na"] == pytest.approx(3.0)


def test_dead_generator_fails():
    with pytest.raises(MeasureError, match="dead or reversed"):
        figures(corr_text(lambda t: 1e-12 * (1 + t)))


def test_reversed_or_flat_drive_fails():
    sink = lambda t: 100e-9 + 1e-9 * t  # noqa: E731
    with pytest.raises(MeasureError, match="not positive"):
        figures(corr_text(sink, drive=lambda t: -1e-3))
    with pytest.raises(MeasureError, match="does not rise"):
        figures(corr_text(sink, drive=lambda t: 5e-3))


def test_missing_and_garbled_points_fail():
    text = corr_text(lambda t: 100e-9 + 1e-9 * t)
    with pytest.raises(MeasureError, match="not"):
        post_corr.corr_points("\n".join(text.splitlines()[:-1]))
    with pytest.raises(MeasureError, match="unparsed"):
        post_corr.corr_points(text.replace("corr_point 85 ", "corr_point 85 nan? "))
    flat = corr_text(lambda t: 1e-07, drive=lambda t: 1e-3 + 1e-5 * t)
    with pytest.raises(MeasureError, match="not finite"):
        post_corr.corr_points(flat.replace("corr_point 40 1e-07", "corr_point 40 1e999"))
