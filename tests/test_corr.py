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


def test_design_gain_known_answer():
    figures = post_corr.figures(post_corr.corr_points(corr_text(lambda t: 100e-9 + 1e-9 * t)))
    assert figures["corr_gain"] == pytest.approx(DESIGN)
    assert figures["corr_gain_design"] == pytest.approx(DESIGN)
    assert figures["corr_gain_dev_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["corr_sink_27c_na"] == pytest.approx(127.0)
    assert figures["corr_ic_27c_na"] == pytest.approx(127.0 / post_corr.MIRROR_GAIN)
    assert figures["corr_sink_min_na"] == pytest.approx(100.0)
    assert figures["corr_sink_max_na"] == pytest.approx(185.0)
    assert figures["corr_sink_diff_na"] == pytest.approx(0.0, abs=1e-9)


def test_gain_deviation_keeps_its_sign_at_the_worst_temperature():
    # 2 % low at 85 C and 0.5 % high at 0 C: the worst is -2 %, then the mirror image
    def low_hot(t):
        return 100e-9 * (1 - 0.02 * (t == 85.0) + 0.005 * (t == 0.0))

    def high_hot(t):
        return 100e-9 * (1 + 0.02 * (t == 85.0) - 0.005 * (t == 0.0))

    drive = lambda t: 100e-9 * R2 / DESIGN  # noqa: E731
    assert post_corr.figures(post_corr.corr_points(corr_text(low_hot, drive=drive)))[
        "corr_gain_dev_pct"] == pytest.approx(-2.0)
    assert post_corr.figures(post_corr.corr_points(corr_text(high_hot, drive=drive)))[
        "corr_gain_dev_pct"] == pytest.approx(2.0)


def test_sink_difference_is_a_magnitude_both_orders():
    base = lambda t: 100e-9  # noqa: E731
    more = lambda t: 100e-9 + 3e-9 * (t == 40.0)  # noqa: E731
    for va, vb in ((more, base), (base, more)):
        figures = post_corr.figures(post_corr.corr_points(corr_text(va, vb)))
        assert figures["corr_sink_diff_na"] == pytest.approx(3.0)


def test_dead_generator_fails():
    with pytest.raises(MeasureError, match="dead or reversed"):
        post_corr.figures(post_corr.corr_points(corr_text(lambda t: 1e-12)))


def test_reversed_drive_fails():
    with pytest.raises(MeasureError, match="not positive"):
        post_corr.figures(post_corr.corr_points(
            corr_text(lambda t: 100e-9, drive=lambda t: -1e-3)))


def test_missing_and_garbled_points_fail():
    text = corr_text(lambda t: 100e-9)
    with pytest.raises(MeasureError, match="not"):
        post_corr.corr_points("\n".join(text.splitlines()[:-1]))
    with pytest.raises(MeasureError, match="unparsed"):
        post_corr.corr_points(text.replace("corr_point 85 ", "corr_point 85 nan? "))
    with pytest.raises(MeasureError, match="not finite"):
        post_corr.figures(post_corr.corr_points(text.replace("corr_point 40 1e-07", "corr_point 40 1e999")))
