import math
import pathlib

import numpy as np
import pytest

from bench import measure
from bench.measure import MeasureError

CASES = pathlib.Path(__file__).parent / "cases"


# operating point and offset

def test_dead_loop_log_fails():
    # VREF stalled at 0.30 V with a tiny offset must not pass as a good part
    text = (CASES / "dead_loop_op.log").read_text()
    values = measure.read_figures(text, ["vref", "va", "vb"])
    with pytest.raises(MeasureError, match="dead or stalled"):
        measure.offset_mv(values["va"], values["vb"], values["vref"])


def test_offset_known_answer():
    assert measure.offset_mv(0.6912, 0.6909, 1.236) == pytest.approx(0.3, abs=1e-9)


def test_offset_is_a_magnitude():
    # a large negative offset must not pass a max-only limit
    assert measure.offset_mv(0.690, 0.693, 1.268) == pytest.approx(3.0, abs=1e-9)


def test_worst_magnitude_both_orders():
    assert measure.worst_magnitude([-3.0, 0.2]) == 3.0
    assert measure.worst_magnitude([0.2, -3.0]) == 3.0
    assert measure.worst_magnitude([0.1, 0.4]) == 0.4
    assert measure.worst_magnitude([0.4, 0.1]) == 0.4


def test_vref_window_edges():
    assert measure.check_vref(1.236) == 1.236
    for bad in (1.149, 1.291, float("nan"), 0.0):
        with pytest.raises(MeasureError):
            measure.check_vref(bad)


def test_read_figures_missing_and_garbled():
    with pytest.raises(MeasureError):
        measure.read_figures("vref = 1.23\n", ["vref", "va"])
    with pytest.raises(MeasureError):
        measure.read_figures("vref = 1.2.3\n", ["vref"])
    with pytest.raises(MeasureError):
        measure.read_figures("vref = 1.23\nvref = 0.5\n", ["vref"])
    assert measure.read_figures("  vref = 1.23e0\n", ["vref"]) == {"vref": 1.23}


# temperature coefficient

def test_box_tc_linear_known_answer():
    temps = np.linspace(0, 85, 18)
    # 100 uV/C on 1.2 V: 83.33 ppm/C
    vref = 1.2 + 100e-6 * (temps - 27)
    assert measure.box_tc_ppm(temps, vref) == pytest.approx(100e-6 / 1.2 * 1e6, rel=1e-6)


def test_box_tc_bow_and_sign():
    temps = np.linspace(0, 85, 171)
    bow = 1.236 - 1e-3 * ((temps - 42.5) / 42.5) ** 2
    expected = 1e-3 / (np.interp(27, temps, bow) * 85) * 1e6
    assert measure.box_tc_ppm(temps, bow) == pytest.approx(expected, rel=1e-6)
    # a falling curve gives the same positive figure
    assert measure.box_tc_ppm(temps, 2.472 - bow) == pytest.approx(
        1e-3 / (np.interp(27, temps, 2.472 - bow) * 85) * 1e6, rel=1e-6)


def test_box_tc_unsorted_temperatures():
    temps = np.array([85, 0, 27, 55])
    vref = 1.2 + 50e-6 * (temps - 27)
    assert measure.box_tc_ppm(temps, vref) == pytest.approx(50e-6 / 1.2 * 1e6, rel=1e-6)


def test_box_tc_refuses_bad_input():
    with pytest.raises(MeasureError):
        measure.box_tc_ppm([27], [1.2])
    with pytest.raises(MeasureError):
        measure.box_tc_ppm([0, 85], [1.2])
    with pytest.raises(MeasureError):
        measure.box_tc_ppm([0, 85], [0.3, 0.3])
    with pytest.raises(MeasureError):
        measure.box_tc_ppm([0, 85], [1.2, float("nan")])


# transient figures

def test_settle_time_exponential():
    time = np.linspace(0, 100e-6, 100001)
    tau = 5e-6
    signal = 1.236 * (1 - np.exp(-time / tau))
    # within 1 percent after tau * ln(100)
    expected = tau * math.log(100)
    assert measure.settle_time(time, signal, 0.01) == pytest.approx(expected, rel=1e-3)


def test_settle_time_late_excursion_counts():
    time = np.linspace(0, 100e-6, 1001)
    signal = np.full_like(time, 1.236)
    signal[(time > 60e-6) & (time < 61e-6)] = 1.1
    assert measure.settle_time(time, signal, 0.01) == pytest.approx(61e-6, abs=0.2e-6)


def test_settle_time_never_settles():
    time = np.linspace(0, 1, 101)
    signal = np.where(time < 0.97, 0.0, 1.0)
    with pytest.raises(MeasureError, match="never settles"):
        measure.settle_time(time, signal, 0.01)


def test_settle_time_given_final():
    time = np.linspace(0, 10, 1001)
    signal = np.where(time < 4, 0.0, 1.2)
    assert measure.settle_time(time, signal, 0.01, final=1.2) == pytest.approx(4.0, abs=0.011)
    # against a wrong final value it never settles
    with pytest.raises(MeasureError):
        measure.settle_time(time, signal, 0.01, final=2.4)


def test_rising_edges_count_and_order():
    time = np.linspace(0, 10, 1001)
    square = np.where(np.sin(2 * np.pi * 0.5 * time) > 0, 1.8, 0.0)
    edges = measure.rising_edges(time, square, 0.6, 1.2)
    assert len(edges) == 5
    assert edges == sorted(edges)
    # a falling edge is not counted as rising
    falling = 1.8 - np.clip(time, 0, 1) * 1.8
    assert measure.rising_edges(time, falling, 0.6, 1.2) == []


def test_rising_edges_runt_is_not_an_edge():
    time = np.linspace(0, 4, 401)
    signal = np.zeros_like(time)
    signal[100:150] = 1.0  # never passes 1.2
    signal[300:] = 1.8
    assert len(measure.rising_edges(time, signal, 0.6, 1.2)) == 1


def test_window_mean():
    time = np.linspace(0, 1, 1001)
    signal = 10 * time
    assert measure.window_mean(time, signal, 0.2, 0.4) == pytest.approx(3.0, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.window_mean(time, signal, 0.5, 1.5)


# loop gain and PSRR

def two_pole_loop(freq, dc_gain, pole1, pole2):
    s = 1j * freq
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def test_loop_figures_two_pole_known_answer():
    freq = np.logspace(0, 9, 2001)
    dc_gain, pole1, pole2 = 1e4, 100.0, 1e6
    loop = two_pole_loop(freq, dc_gain, pole1, pole2)
    figures = measure.loop_figures(freq, loop)
    # solve |T| = 1 exactly on a fine grid
    fine = np.logspace(5, 7, 200001)
    exact = fine[np.argmin(np.abs(np.abs(two_pole_loop(fine, dc_gain, pole1, pole2)) - 1))]
    margin = 180 - math.degrees(math.atan(exact / pole1) + math.atan(exact / pole2))
    assert figures["crossover_hz"] == pytest.approx(exact, rel=2e-3)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["dc_gain_db"] == pytest.approx(80, abs=0.01)


def test_loop_figures_swapped_sign_fails():
    freq = np.logspace(0, 9, 200)
    with pytest.raises(MeasureError, match="positive feedback"):
        measure.loop_figures(freq, -two_pole_loop(freq, 1e4, 100.0, 1e6))


def test_loop_figures_no_crossing_fails():
    freq = np.logspace(0, 3, 50)
    with pytest.raises(MeasureError):
        measure.loop_figures(freq, two_pole_loop(freq, 1e4, 1e6, 1e7))


def test_psrr_known_answer():
    freq = np.logspace(0, 6, 601)
    # a zero at 10 Hz on -60 dB: -60 + 20 log10(sqrt(1 + 100^2)) at 1 kHz
    response = 1e-3 * (1 + 1j * freq / 10)
    expected = 60 - 20 * math.log10(abs(1 + 1j * 100))
    assert measure.psrr_db(freq, response, 1e3) == pytest.approx(expected, abs=0.01)
    with pytest.raises(MeasureError):
        measure.psrr_db(freq, response, 1e7)


# trim DAC

def test_dac_figures_known_answer():
    levels = np.arange(64) * 0.4
    levels[32:] += 0.1  # one wide step at the 31 to 32 carry
    figures = measure.dac_figures(levels)
    lsb = levels[-1] / 63
    assert figures["lsb"] == pytest.approx(lsb)
    assert figures["dnl_worst"] == pytest.approx(0.5 / lsb - 1, rel=1e-9)
    assert figures["worst_code"] == 31


def test_dac_figures_negative_step_is_worst():
    levels = np.arange(8, dtype=float)
    levels[4] = 3.0  # a missing step
    figures = measure.dac_figures(levels)
    assert figures["worst_code"] in (3, 4)
    assert figures["dnl_worst"] == pytest.approx(1.0, rel=1e-9)


def test_dac_figures_worst_is_a_magnitude_both_orders():
    # one narrow step of -0.6 LSB among wide ones of +0.2, early and late in the code range
    for steps, code in (([0.4, 1.2, 1.2, 1.2], 0), ([1.2, 1.2, 1.2, 0.4], 3)):
        figures = measure.dac_figures(np.concatenate([[0.0], np.cumsum(steps)]))
        assert figures["lsb"] == pytest.approx(1.0, rel=1e-9)
        assert figures["dnl_worst"] == pytest.approx(0.6, rel=1e-9)
        assert figures["worst_code"] == code
    # one wide step of +0.6 LSB among narrow ones of -0.2
    for steps, code in (([1.6, 0.8, 0.8, 0.8], 0), ([0.8, 0.8, 0.8, 1.6], 3)):
        figures = measure.dac_figures(np.concatenate([[0.0], np.cumsum(steps)]))
        assert figures["dnl_worst"] == pytest.approx(0.6, rel=1e-9)
        assert figures["worst_code"] == code


def test_read_wrdata(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("0 1.0 0 2.0\n1 1.5 1 2.5\n")
    data = measure.read_wrdata(path, ["a", "b"])
    assert list(data["b"]) == [2.0, 2.5]
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["a", "b", "c"])
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "missing.dat", ["a"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1.0 x\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(garbled, ["a"])


def test_read_points_order_count_and_garbled():
    text = "header\npoint 1 2.5e-3\nother 9\npoint -2 3\n"
    assert measure.read_points(text, "point", 2) == [(1.0, 2.5e-3), (-2.0, 3.0)]
    assert measure.read_points(text, "missing", 2) == []
    with pytest.raises(MeasureError):
        measure.read_points(text, "point", 3)
    # a longer tag that starts with the same letters is another line
    assert measure.read_points("points 1 2\npoint 3 4\n", "point", 2) == [(3.0, 4.0)]
