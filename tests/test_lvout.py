import math
import pathlib

import numpy as np
import pytest

from bench import lvout_loop, measure, post_lvout, post_lvout_top
from bench.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
VDD = 1.8
LEVEL = 0.823
TAP = 0.8226
VREF = 1.2345


def ramp(time, start, low, high, edge=20e-9):
    return low + (high - low) * np.clip((time - start) / edge, 0, 1)


def block_run(end_errors=None, connections=10):
    """Waveforms of bench/lvout.sp: lv_en at 20 us, DC load at 70 us, connections from 80 us.

    vref_lv dips by 70 mV at each connection and is end_errors[k] (V) off its unloaded level
    at the end of connection k.
    """
    time = np.arange(0, 180e-6, 10e-9)
    if end_errors is None:
        end_errors = [2e-3, 1e-3, 0.6e-3] + [0.2e-3] * (connections - 3)
    lv_en = ramp(time, 20e-6, 0, VDD)
    vref_lv = np.where(time < 20e-6, 0.0, LEVEL * (1 - np.exp(-(time - 20e-6) / 2e-6)))
    phi = np.zeros_like(time)
    for index in range(connections):
        start = 80e-6 + index * 10e-6
        inside = (time >= start) & (time < start + 1e-6)
        phi[inside] = VDD
        decay = np.exp(-(time[inside] - start) / 0.1e-6)
        vref_lv[inside] += -0.07 * decay + end_errors[index] * (1 - decay)
        after = (time >= start + 1e-6) & (time < start + 10e-6)
        vref_lv[after] += end_errors[index] * np.exp(-(time[after] - start - 1e-6) / 1e-6)
    phi = np.convolve(phi, np.ones(3) / 3, mode="same")
    current = np.where(time < 20e-6, 1e-10, np.where(time < 70e-6, 5.5e-6, 7.5e-6))
    return {"scale": time, "vref_lv": vref_lv, "vref": np.full_like(time, VREF), "phi": phi,
            "ilv": current, "lv_en": lv_en, "tap": np.full_like(time, TAP)}


def test_block_known_answer():
    figures = post_lvout.lvout_figures(block_run(), VDD)
    assert figures["vref_lv_v"] == pytest.approx(LEVEL, rel=1e-6)
    assert figures["ratio_error_pct"] == pytest.approx((LEVEL / (VREF * 2 / 3) - 1) * 100,
                                                       abs=1e-4)
    assert figures["connections"] == 10
    assert figures["buffer_offset_mv"] == pytest.approx(0.4, rel=1e-3)
    assert figures["divider_error_pct"] == pytest.approx((TAP / (VREF * 2 / 3) - 1) * 100,
                                                         abs=1e-4)
    # judged after the third connection, at the end of each
    assert figures["sample_error_pct"] == pytest.approx(0.2e-3 / LEVEL * 100, rel=0.02)
    assert figures["first_sample_error_pct"] == pytest.approx(2e-3 / LEVEL * 100, rel=0.02)
    assert figures["on_ua"] == pytest.approx(5.5, rel=1e-3)
    assert figures["on_loaded_ua"] == pytest.approx(7.5, rel=1e-3)
    assert figures["off_ua"] == pytest.approx(1e-4, rel=1e-6)
    assert figures["enable_error_pct"] < 1e-3


def test_block_worst_sample_is_a_magnitude_in_either_order():
    for errors in ([0.1e-3] * 3 + [-0.5e-3, 0.3e-3] + [0.1e-3] * 5,
                   [0.1e-3] * 3 + [0.3e-3, -0.5e-3] + [0.1e-3] * 5):
        figures = post_lvout.lvout_figures(block_run(errors), VDD)
        assert figures["sample_error_pct"] == pytest.approx(0.5e-3 / LEVEL * 100, rel=0.02)


def test_block_slow_enable_is_seen():
    data = block_run()
    late = data["scale"] < 60e-6
    data["vref_lv"][late] = np.where(data["scale"][late] < 20e-6, 0,
                                     LEVEL * (1 - np.exp(-(data["scale"][late] - 20e-6) / 10e-6)))
    figures = post_lvout.lvout_figures(data, VDD)
    assert figures["enable_error_pct"] == pytest.approx(100 * math.exp(-3), rel=0.02)


def test_block_bad_runs_fail(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "lvout.dat", post_lvout.WAVES)
    (tmp_path / "lvout.dat").write_text("0 1 0 1\n1 2 1 2\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "lvout.dat", post_lvout.WAVES)
    data = block_run()
    data["lv_en"][:] = 0
    with pytest.raises(MeasureError, match="lv_en"):
        post_lvout.lvout_figures(data, VDD)
    data = block_run(connections=3)
    with pytest.raises(MeasureError, match="connections"):
        post_lvout.lvout_figures(data, VDD)
    data = block_run()
    data["vref_lv"][:] = 0
    with pytest.raises(MeasureError, match="no buffered level"):
        post_lvout.lvout_figures(data, VDD)


def top_run(rise_step=0.5e-3, fall_step=-0.8e-3, fall=True, end_errors=(1e-3, 0.2e-3, -0.3e-3,
                                                                     0.1e-3, 0.2e-3)):
    """Waveforms of bench/lvout_top.sp: done at 100 us, lv_en up at 120 us and down at 235 us
    with a VREF step at each edge that decays in 2 us, and connections of the sampling
    capacitor from 180 us every 10 us, which leave vref_lv end_errors[k] (V) off at their ends."""
    time = np.arange(0, 260e-6, 20e-9)
    done = ramp(time, 100e-6, 0, VDD)
    lv_en = ramp(time, 120e-6, 0, VDD)
    if fall:
        lv_en = lv_en - ramp(time, 235e-6, 0, VDD)
    vref = np.full_like(time, VREF)
    for edge, step in ((120e-6, rise_step), (235e-6, fall_step)):
        after = time >= edge
        vref[after] += step * np.exp(-(time[after] - edge) / 2e-6)
    on = (time > 120e-6) & (time < 235e-6)
    vref_lv = np.where(on, LEVEL * (1 - np.exp(-(time - 120e-6) / 3e-6)), 0)
    phi = np.zeros_like(time)
    for index, error in enumerate(end_errors):
        start = 180e-6 + index * 10e-6
        inside = (time >= start) & (time < start + 1e-6)
        phi[inside] = VDD
        decay = np.exp(-(time[inside] - start) / 0.1e-6)
        vref_lv[inside] += -0.07 * decay + error * (1 - decay)
        after = (time >= start + 1e-6) & (time < start + 10e-6)
        vref_lv[after] += error * np.exp(-(time[after] - start - 1e-6) / 1e-6)
    phi = np.convolve(phi, np.ones(3) / 3, mode="same")
    isup = -np.where(on, 34.5e-6, 27e-6)
    return {"scale": time, "vref": vref, "vref_lv": vref_lv, "lv_en": lv_en, "done": done,
            "isup": isup, "phi": phi}


def test_top_known_answer():
    figures = post_lvout_top.top_figures(top_run(), VDD)
    assert figures["vref_v"] == pytest.approx(VREF, rel=1e-5)
    assert figures["vref_lv_v"] == pytest.approx(LEVEL, rel=1e-5)
    assert figures["idd_on_ua"] == pytest.approx(34.5, rel=1e-3)
    assert figures["idd_off_ua"] == pytest.approx(27.0, rel=1e-3)
    assert figures["rise_glitch_mv"] == pytest.approx(0.5, rel=0.02)
    assert figures["fall_glitch_mv"] == pytest.approx(0.8, rel=0.02)
    assert figures["glitch_mv"] == pytest.approx(0.8, rel=0.02)
    # 10 us after each edge the 2 us decay has left exp(-5) of the step
    assert figures["glitch_left_mv"] == pytest.approx(0.8 * math.exp(-5), rel=0.02)
    assert figures["enable_error_pct"] == pytest.approx(100 * math.exp(-10), rel=0.05)
    # the first connection is left out, the worst of the others is -0.3 mV
    assert figures["connections"] == 5
    assert figures["sample_error_pct"] == pytest.approx(0.3e-3 / LEVEL * 100, rel=0.02)


def test_top_worst_in_either_order():
    figures = post_lvout_top.top_figures(
        top_run(-0.9e-3, 0.4e-3, end_errors=(1e-3, 0.1e-3, 0.4e-3, -0.2e-3, 0.1e-3)), VDD)
    assert figures["glitch_mv"] == pytest.approx(0.9, rel=0.02)
    assert figures["rise_glitch_mv"] == pytest.approx(0.9, rel=0.02)
    assert figures["fall_glitch_mv"] == pytest.approx(0.4, rel=0.02)
    assert figures["sample_error_pct"] == pytest.approx(0.4e-3 / LEVEL * 100, rel=0.02)


def test_top_bad_runs_fail():
    with pytest.raises(MeasureError, match="lv_en"):
        post_lvout_top.top_figures(top_run(fall=False), VDD)
    data = top_run()
    data["done"][:] = 0
    with pytest.raises(MeasureError, match="done"):
        post_lvout_top.top_figures(data, VDD)
    with pytest.raises(MeasureError, match="connections"):
        post_lvout_top.top_figures(top_run(end_errors=(1e-3,)), VDD)


# loop bench

def test_open_block_moves_only_the_inverting_gate():
    text = (ROOT / "ip/bgr_lvout.spice").read_text()
    opened = lvout_loop.open_block(text)
    lines = opened.splitlines()
    assert lines[0] == ".subckt bgr_lvout_open vdd vss vref kick lv_en vref_lv fb"
    gates = [line.split()[2] for line in lines if line.split()[:1] == ["XIM"]]
    assert gates == ["fb"]
    assert opened.count(" fb ") == 1
    # everything else on vref_lv stays on it
    assert sum(line.count("vref_lv") for line in lines[1:]) == \
        sum(line.count("vref_lv") for line in text.splitlines()[2:]) - 1


def test_open_block_refuses_a_changed_block():
    text = (ROOT / "ip/bgr_lvout.spice").read_text()
    with pytest.raises(MeasureError, match="no subcircuit"):
        lvout_loop.open_block(text.replace("bgr_lvout", "bgr_other"))
    with pytest.raises(MeasureError, match="devices named XIM"):
        lvout_loop.open_block(text.replace("XIM ", "XIN "))
    with pytest.raises(MeasureError, match="gate"):
        lvout_loop.open_block(text.replace("XIM pb vref_lv", "XIM pb tap"))


def write_case(folder, case, freq, gain, source, load):
    """The two wrdata files of one case for a loop T with impedances source and load either
    side of the break (source on the output's side)."""
    ratio = source / load
    tv = gain * (1 + ratio) + ratio
    ti = gain * (1 + 1 / ratio) + 1 / ratio
    fb = 1 / (1 + tv)
    out = -tv * fb
    current = ti / (1 + ti)
    np.savetxt(folder / f"{case}_voltage.dat",
               np.column_stack([freq, out.real, out.imag, freq, fb.real, fb.imag]))
    np.savetxt(folder / f"{case}_current.dat", np.column_stack([freq, current.real, current.imag]))


def test_loop_report_known_answer(tmp_path):
    freq = np.logspace(0, 9, 361)
    source = 1e3 / (1 + 2j * np.pi * freq * 1e3 * 22e-12)
    load = 1e12 / (1 + 2j * np.pi * freq * 1e12 * 0.2e-12)
    # DC gain 3000, poles at 100 Hz and 1 MHz: crossover near 300 kHz
    gains = {}
    for case, second in (("loaded", 1e6), ("unloaded", 0.5e6)):
        gains[case] = 3000 / ((1 + 1j * freq / 100) * (1 + 1j * freq / second))
        write_case(tmp_path, case, freq, gains[case], source, load)
    figures = lvout_loop.loop_report(tmp_path)
    for case in gains:
        expected = measure.loop_figures(freq, gains[case])
        assert figures[f"pm_{case}_deg"] == pytest.approx(expected["pm_deg"], abs=0.2)
    assert figures["pm_unloaded_deg"] < figures["pm_loaded_deg"]
    assert figures["pm_deg"] == pytest.approx(figures["pm_unloaded_deg"])
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(3000), abs=0.05)


def test_loop_report_missing_case_fails(tmp_path):
    freq = np.logspace(0, 9, 361)
    gain = 3000 / ((1 + 1j * freq / 100) * (1 + 1j * freq / 1e6))
    write_case(tmp_path, "loaded", freq, gain, np.full(freq.shape, 1e3), np.full(freq.shape, 1e9))
    with pytest.raises(MeasureError):
        lvout_loop.loop_report(tmp_path)
