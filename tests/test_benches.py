import pathlib

import numpy as np
import pytest

from bench import calib, circuit, post_dac, post_startup, post_startup_loop
from bench import measure
from bench.measure import MeasureError

VDD = 1.8


def power_up_record(done_at=105e-6, vref_final=1.236, code=41, por_pulses=1):
    time = np.linspace(0, 260e-6, 26001)
    vref = vref_final * (1 - np.exp(-np.maximum(time - 10e-6, 0) / 3e-6))
    # a 2 percent step when the loop closes, gone 5 us later
    vref = vref + 0.02 * vref_final * ((time > done_at) & (time < done_at + 5e-6))
    por = np.where(time > 20e-6, VDD, 0.0)
    if por_pulses == 2:
        por = np.where((time > 60e-6) & (time < 61e-6), 0.0, por)
    done = np.where(time > done_at, VDD, 0.0)
    data = {"scale": time, "vref": vref, "por_n": por, "done": done, "cal": VDD - done,
            "isup": np.full_like(time, -30e-6)}
    for bit in range(6):
        data[f"trim{bit}"] = np.full_like(time, VDD if code >> bit & 1 else 0.0)
    return data


def test_power_up_known_answer():
    figures = post_startup.power_up_figures(power_up_record(), VDD)
    # settles when the close step ends, 110 us, minus the 10 us ramp
    assert figures["settle_us"] == pytest.approx(100.0, abs=0.05)
    assert figures["done_us"] == pytest.approx(95.0, abs=0.05)
    assert figures["idd_ua"] == pytest.approx(30.0, rel=1e-6)
    assert figures["vref_v"] == pytest.approx(1.236, abs=1e-6)
    assert figures["por_edges"] == 1
    assert figures["code"] == 41
    # the close step goes up by 2 percent, so the lowest VREF after close is the final value
    assert figures["vref_close_min_v"] == pytest.approx(1.236, abs=1e-4)


def test_power_up_close_dip():
    data = power_up_record()
    time = data["scale"]
    data["vref"] = np.where((time > 105.5e-6) & (time < 106e-6), 0.7, data["vref"])
    assert post_startup.power_up_figures(data, VDD)["vref_close_min_v"] == pytest.approx(0.7)


def test_power_up_code_bit_order():
    assert post_startup.power_up_figures(power_up_record(code=0b000011), VDD)["code"] == 3
    assert post_startup.power_up_figures(power_up_record(code=0b110000), VDD)["code"] == 48


def test_power_up_counts_a_second_reset():
    assert post_startup.power_up_figures(power_up_record(por_pulses=2), VDD)["por_edges"] == 2


def test_power_up_without_done_fails():
    data = power_up_record()
    data["done"] = np.zeros_like(data["scale"])
    with pytest.raises(MeasureError, match="done rose 0 times"):
        post_startup.power_up_figures(data, VDD)


def test_power_up_half_level_trim_fails():
    data = power_up_record()
    data["trim3"][-1] = VDD / 2
    with pytest.raises(MeasureError, match="no logic level"):
        post_startup.power_up_figures(data, VDD)


def loop_start_record(tau=0.5e-6, vref_final=1.236, por_pulses=1, code=31):
    time = np.linspace(0, 200e-6, 20001)
    vref = vref_final * (1 - np.exp(-np.maximum(time - 10e-6, 0) / tau))
    por = np.where(time > 12e-6, VDD, 0.0)
    if por_pulses == 2:
        por = np.where((time > 30e-6) & (time < 31e-6), 0.0, por)
    data = {"scale": time, "vref": vref, "por_n": por, "isup": np.full_like(time, -25e-6)}
    for bit in range(6):
        data[f"trim{bit}"] = np.full_like(time, VDD if code >> bit & 1 else 0.0)
    return data


def test_loop_start_known_answer():
    figures = post_startup_loop.start_figures(loop_start_record(tau=2e-6), VDD)
    # within 1 percent after tau ln 100 from the end of the ramp
    assert figures["settle_us"] == pytest.approx(2 * np.log(100), abs=0.02)
    assert figures["por_edges"] == 1
    assert figures["vref_v"] == pytest.approx(1.236, abs=1e-6)
    assert figures["code"] == 31
    assert post_startup_loop.start_figures(loop_start_record(code=32), VDD)["code"] == 32


def test_loop_start_counts_a_second_por_edge():
    figures = post_startup_loop.start_figures(loop_start_record(por_pulses=2), VDD)
    assert figures["por_edges"] == 2


def test_loop_start_never_settles_fails():
    data = loop_start_record()
    # a loop that rings with 3 percent to the end of the record
    data["vref"] = data["vref"] * (1 + 0.03 * np.sin(2 * np.pi * data["scale"] / 7e-6))
    with pytest.raises(MeasureError, match="never settles"):
        post_startup_loop.start_figures(data, VDD)


def test_loop_start_dead_loop_fails():
    data = loop_start_record(vref_final=0.3)
    with pytest.raises(MeasureError, match="dead or stalled"):
        post_startup_loop.start_figures(data, VDD)


def test_loop_start_missing_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(MeasureError, match="startup_loop.dat"):
        post_startup_loop.main()


def test_loop_start_from_the_file(monkeypatch, tmp_path, capsys):
    data = loop_start_record(tau=2e-6)
    columns = []
    for name in post_startup_loop.WAVES:
        columns += [data["scale"], data[name]]
    np.savetxt(tmp_path / "startup_loop.dat", np.column_stack(columns))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    post_startup_loop.main()
    figures = measure.read_figures(capsys.readouterr().out, ["settle_us", "por_edges", "vref_v"])
    assert figures["settle_us"] == pytest.approx(2 * np.log(100), abs=0.02)
    assert figures["por_edges"] == 1


def dac_text(points, names):
    lines = ["noise line", "dac_points follow"]
    for code, values in enumerate(points):
        lines.append("dac_point " + " ".join(str(v) for v in [code, *values]))
    return "\n".join(lines)


def test_dac_alone_known_answer():
    unit = 9e-9
    rows = [((2 * code - 63.5) * unit, (2 * code - 62.5) * unit) for code in range(64)]
    points = post_dac.dac_points(dac_text(rows, 2), ["sink_cal", "sink_loop"])
    figures = post_dac.alone_figures(points)
    assert figures["unit_na"] == pytest.approx(9.0, rel=1e-9)
    assert figures["half_shift_lsb"] == pytest.approx(0.5, rel=1e-9)
    assert figures["dnl_alone_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_dac_loop_known_answer_and_sign():
    lsb = 0.4e-3
    rows = [(1.236 - 11 * (12.6e-3 - code * lsb), 12.6e-3 - code * lsb) for code in range(64)]
    figures = post_dac.loop_figures(post_dac.dac_points(dac_text(rows, 2), ["vref", "offset"]))
    assert figures["lsb_mv"] == pytest.approx(0.4, rel=1e-9)
    assert figures["vos_code32_mv"] == pytest.approx(-0.2, abs=1e-9)
    # an offset that rises with the code is a swapped DAC
    swapped = [(vref, -offset) for vref, offset in rows]
    with pytest.raises(MeasureError, match="does not fall"):
        post_dac.loop_figures(post_dac.dac_points(dac_text(swapped, 2), ["vref", "offset"]))


def test_dac_loop_dead_code_fails():
    rows = [(1.2, 10e-3 - code * 0.4e-3) for code in range(64)]
    rows[17] = (0.3, rows[17][1])
    with pytest.raises(MeasureError, match="dead or stalled"):
        post_dac.loop_figures(post_dac.dac_points(dac_text(rows, 2), ["vref", "offset"]))


def test_dac_points_missing_code_fails():
    rows = [(1.2, 0.0)] * 63
    with pytest.raises(MeasureError):
        post_dac.dac_points(dac_text(rows, 2), ["vref", "offset"])


def test_calib_sweep_points():
    text = "\n".join(f"sweep_point {t} {1.236 + 1e-5 * t} 2e-5" for t in circuit.TEMPS)
    sweep = circuit.sweep_points(text)
    assert sweep["temp"] == [float(t) for t in circuit.TEMPS]
    assert sweep["vref"][-1] == pytest.approx(1.236 + 85e-5)


def test_calib_sweep_missing_point_fails():
    text = "\n".join(f"sweep_point {t} 1.236 0" for t in circuit.TEMPS[:-1])
    with pytest.raises(MeasureError):
        circuit.sweep_points(text)


def test_calib_held_code_levels(monkeypatch, tmp_path):
    monkeypatch.setattr(circuit, "common_lines", lambda setup: [])
    setup = {"vdd": VDD}
    held = circuit.circuit_lines(setup, 0b100101)
    assert "Vh5 h5 0 1.8" in held
    assert "Vh4 h4 0 0" in held
    assert "Vh0 h0 0 1.8" in held
    assert ".param r_logic=1T r_held=1k" in held
    # the calibration run has the same devices, with the held sources parked
    free = circuit.circuit_lines(setup)
    assert ".param r_logic=1k r_held=1T" in free
    assert len(free) == len(held)


def test_dac_points_any_order_but_each_code_once():
    rows = [(1.2, 10e-3 - code * 0.4e-3) for code in range(64)]
    text = dac_text(rows, 2)
    lines = text.splitlines()
    shuffled = "\n".join(lines[:2] + lines[34:] + lines[2:34])
    points = post_dac.dac_points(shuffled, ["vref", "offset"])
    assert points["offset"][0] == pytest.approx(10e-3)
    assert points["offset"][63] == pytest.approx(10e-3 - 63 * 0.4e-3)
    with pytest.raises(MeasureError):
        post_dac.dac_points(text + "\ndac_point 5 1.2 0.0", ["vref", "offset"])


def test_core_points_and_missing_temperature():
    from bench import post_core
    text = "\n".join(f"core_point {t:g} {1.2355 + 1e-6 * t} 3.16" for t in post_core.TEMPS)
    temps, vref, current = post_core.core_points(text)
    assert temps == post_core.TEMPS
    assert vref[-1] == pytest.approx(1.2355 + 85e-6)
    with pytest.raises(MeasureError):
        post_core.core_points("\n".join(text.splitlines()[:-1]))


def test_garbled_point_line_fails():
    rows = [(1.2, 10e-3 - code * 0.4e-3) for code in range(64)]
    with pytest.raises(MeasureError, match="unparsed line"):
        post_dac.dac_points(dac_text(rows, 2) + "\ndac_point 3 oops", ["vref", "offset"])
    text = "\n".join(f"sweep_point {t} 1.236 0" for t in circuit.TEMPS)
    with pytest.raises(MeasureError, match="unparsed line"):
        circuit.sweep_points(text.replace("sweep_point 40 1.236 0", "sweep_point 40 nan 0"))


CASES = pathlib.Path(__file__).parent / "cases"


def test_calib_mid_code_outside_vref_window_is_measured():
    # 4.70 mV untrimmed puts VREF at 1.297 V at mid code, within the trim range
    values, sweep = circuit.read_held((CASES / "calib_held_high_mid.log").read_text())
    figures = calib.held_figures(values, sweep)
    assert figures["vos_untrimmed_mv"] == pytest.approx(4.70, abs=1e-6)
    assert figures["vos_residual_mv"] == pytest.approx(0.192, abs=1e-6)
    assert figures["vos_residual_signed_mv"] == pytest.approx(-0.192, abs=1e-6)
    vnom = 1.23826 + (1.23884 - 1.23826) * 2 / 5
    assert figures["tc_ppm"] == pytest.approx((1.24315 - 1.23477) / (vnom * 85) * 1e6, rel=1e-6)
    assert figures["vref_v"] == pytest.approx(1.2385)
    # signed, so the two ends keep their own signs
    assert figures["vos_trimmed_0c_mv"] == pytest.approx(0.0286027, abs=1e-9)
    assert figures["vos_trimmed_85c_mv"] == pytest.approx(-0.653379, abs=1e-9)


def test_calib_offset_at_an_end_needs_its_point():
    sweep = {"temp": [0.0, 40.0, 85.0], "vref": [1.235] * 3, "vos": [-2e-4, 0.0, 3e-4]}
    assert calib.sweep_offset_mv(sweep, 0.0) == pytest.approx(-0.2, abs=1e-12)
    assert calib.sweep_offset_mv(sweep, 85.0) == pytest.approx(0.3, abs=1e-12)
    with pytest.raises(MeasureError, match="0 points at 85"):
        calib.sweep_offset_mv({**sweep, "temp": [0.0, 40.0, 80.0]}, 85.0)
    with pytest.raises(MeasureError, match="2 points at 0"):
        calib.sweep_offset_mv({**sweep, "temp": [0.0, 0.0, 85.0]}, 0.0)
    with pytest.raises(MeasureError, match="not finite"):
        calib.sweep_offset_mv({**sweep, "vos": [float("nan"), 0.0, 3e-4]}, 0.0)


def test_calib_dead_mid_code_fails():
    text = (CASES / "calib_held_dead_mid.log").read_text()
    with pytest.raises(MeasureError, match="dead or stalled"):
        calib.held_figures(*circuit.read_held(text))
    # stalled with the start-up injection balancing the sink
    stalled = text.replace("mid_vref = 0\n", "mid_vref = 0.30\n")
    with pytest.raises(MeasureError, match="dead or stalled"):
        calib.held_figures(*circuit.read_held(stalled))
    # further out than the trim range can reach
    with pytest.raises(MeasureError, match="dead or stalled"):
        calib.held_figures(*circuit.read_held(stalled.replace("mid_vref = 0.30\n", "mid_vref = 1.49\n")))


def test_calib_calibrated_state_keeps_the_vref_window():
    text = (CASES / "calib_held_high_mid.log").read_text()
    with pytest.raises(MeasureError, match="dead or stalled"):
        calib.held_figures(*circuit.read_held(text.replace("trimmed_vref = 1.2385", "trimmed_vref = 1.2974")))
    # one point of the TC sweep outside the window
    with pytest.raises(MeasureError, match="dead or stalled"):
        calib.held_figures(*circuit.read_held(text.replace("sweep_point 40 1.23991", "sweep_point 40 1.29991")))


def test_calib_held_log_missing_line_fails():
    text = (CASES / "calib_held_high_mid.log").read_text()
    with pytest.raises(MeasureError, match="mid_vb"):
        circuit.read_held(text.replace("mid_vb = 0.697830\n", ""))


def test_calib_without_pdk_root_fails(monkeypatch, tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt bgr_core vref va vb vss\n.ends\n")
    setup = {"netlist": netlist, "folder": tmp_path}
    for unset in (lambda: monkeypatch.delenv("PDK_ROOT", raising=False),
                  lambda: monkeypatch.setenv("PDK_ROOT", "")):
        unset()
        with pytest.raises(MeasureError, match="PDK_ROOT is not set"):
            circuit.kit_cells(setup)
    assert not (tmp_path / "kit_cells.spice").exists()


def test_calib_refused_verdict():
    live = (CASES / "calib_held_high_mid.log").read_text()
    assert calib.refused(*circuit.read_held(live)) == 0
    dead = (CASES / "calib_held_dead_mid.log").read_text()
    assert calib.refused(*circuit.read_held(dead)) == 1
    # the dead state at the found code as well
    dead = dead.replace("trimmed_vref = 1.2385", "trimmed_vref = 0")
    assert calib.refused(*circuit.read_held(dead)) == 1
    # any other fault is no verdict
    with pytest.raises(MeasureError, match="not finite"):
        calib.refused(*circuit.read_held(live.replace("mid_va = 0.693130", "mid_va = 1e999")))


def test_model_vref_error_is_a_magnitude_both_orders():
    from bench import model as model_bench
    # -3 mV at one temperature beats +1 mV at the other, in either order
    assert model_bench.vref_error_mv([1.2330, 1.2370], [1.2360, 1.2360]) == pytest.approx(3.0, abs=1e-9)
    assert model_bench.vref_error_mv([1.2370, 1.2330], [1.2360, 1.2360]) == pytest.approx(3.0, abs=1e-9)
    assert model_bench.vref_error_mv([1.2361, 1.2364], [1.2360, 1.2360]) == pytest.approx(0.4, abs=1e-9)
    with pytest.raises(MeasureError, match="differ in length"):
        model_bench.vref_error_mv([1.23, 1.24], [1.23])
    with pytest.raises(MeasureError):
        model_bench.vref_error_mv([1.23, float("nan")], [1.23, 1.24])


def load_plots():
    import importlib.util
    path = pathlib.Path(__file__).parent.parent / "doc" / "plots.py"
    spec = importlib.util.spec_from_file_location("plots", path)
    plots = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(plots)
    return plots


def write_seeds(runs, codes):
    for sample, code in enumerate(codes, 1):
        folder = runs / "calib" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(
            f"code = {code}\nvos_residual_mv = 0.1\ntc_ppm = {10 + 9 * abs(code - 31.5):g}\n")


def test_tc_plot_seeds_known_answer(tmp_path):
    plots = load_plots()
    codes = [31, 32, 24, 39] + [30] * 16
    write_seeds(tmp_path, codes)
    distance, tc = plots.tc_seeds(tmp_path)
    assert sorted(distance) == sorted(abs(code - 31.5) for code in codes)
    # a line through the seeds gives back 9 ppm/C a code and 10 ppm/C at mid range
    slope, offset = np.polyfit(distance, tc, 1)
    assert slope == pytest.approx(9.0, rel=1e-9)
    assert offset == pytest.approx(10.0, rel=1e-9)


def test_tc_plot_missing_or_garbled_seed_fails(tmp_path):
    plots = load_plots()
    write_seeds(tmp_path / "short", [31] * 19)
    with pytest.raises(MeasureError, match="19 calib seeds"):
        plots.tc_seeds(tmp_path / "short")
    write_seeds(tmp_path / "lost", [31] * 20)
    (tmp_path / "lost/calib/tt_sample_7/command.log").unlink()
    with pytest.raises(MeasureError, match="tt_sample_7"):
        plots.tc_seeds(tmp_path / "lost")
    write_seeds(tmp_path / "garbled", [31] * 20)
    (tmp_path / "garbled/calib/tt_sample_3/command.log").write_text("code = 31\ntc_ppm = x\n")
    with pytest.raises(MeasureError, match="tc_ppm"):
        plots.tc_seeds(tmp_path / "garbled")


def test_calib_load_figures_known_answer_and_missing_line():
    text = "load_closed = 4.6e-06\nload_replica = 4.0e-06\n"
    figures = circuit.load_figures(text)
    assert figures["load_closed_ua"] == pytest.approx(4.6)
    assert figures["load_replica_ua"] == pytest.approx(4.0)
    assert figures["load_difference_ua"] == pytest.approx(0.6)
    lower = circuit.load_figures("load_closed = 3.8e-06\nload_replica = 4.0e-06\n")
    assert lower["load_difference_ua"] == pytest.approx(-0.2)
    with pytest.raises(MeasureError, match="load_replica"):
        circuit.load_figures("load_closed = 4.6e-06\n")
    with pytest.raises(MeasureError, match="not finite"):
        circuit.load_figures("load_closed = 1e999\nload_replica = 4.0e-06\n")
