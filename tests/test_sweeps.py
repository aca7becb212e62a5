import json
import pathlib

import numpy as np
import pytest

from bench import circuit, draws, sweeps
from bench.measure import MeasureError
from model import bgr_model as model

CASES = pathlib.Path(__file__).parent / "cases"
CORNERS = [{"name": "tt_1v80", "process": "tt", "vdd": 1.8},
           {"name": "ss_1v71", "process": "ss", "vdd": 1.71}]


def write_run(folder, name, tc=14.293, cold=0.0893, hot=-0.1366):
    run = folder / name / "spec" / "calib" / name
    run.mkdir(parents=True)
    (run / "command.log").write_text(
        f"code = 31\nvos_residual_mv = 0.098\ntc_ppm = {tc}\nvos_trimmed_0c_mv = {cold}\n"
        f"vos_trimmed_85c_mv = {hot}\nvref_v = 1.2347\nvref_span_mv = 1.5\n")
    points = "\n".join(f"sweep_point {t} {1.2340 + 1e-5 * t} 1e-4" for t in circuit.TEMPS)
    (run / "calib_held.log").write_text(points + "\n")


def test_summary_known_answer_and_a_failed_corner(tmp_path):
    write_run(tmp_path, "tt_1v80")
    rows = sweeps.collect(tmp_path, CORNERS)
    assert rows[0]["status"] == "ran"
    assert rows[0]["tc_ppm"] == pytest.approx(14.293)
    assert rows[0]["vos_trimmed_85c_mv"] == pytest.approx(-0.1366)
    assert rows[0]["sweep"]["vref"][-1] == pytest.approx(1.2340 + 85e-5)
    assert rows[1]["status"].startswith("failed: ss_1v71")
    text = sweeps.table(rows)
    assert "| tt_1v80 | tt | 1.8 | 31 | 1.23470 | 14.29 | 1.5 | 0.0893 | -0.1366 | ran |" in text
    assert "| ss_1v71 | ss | 1.71 |" in text and "failed" in text


def test_summary_refuses_a_garbled_or_short_run(tmp_path):
    write_run(tmp_path, "tt_1v80", tc="x")
    write_run(tmp_path, "ss_1v71")
    log = tmp_path / "ss_1v71/spec/calib/ss_1v71/calib_held.log"
    log.write_text("\n".join(log.read_text().splitlines()[:-1]) + "\n")
    rows = sweeps.collect(tmp_path, CORNERS)
    assert "tc_ppm" in rows[0]["status"]
    assert "temperatures" in rows[1]["status"]


def test_summary_exits_non_zero_with_a_failed_corner(tmp_path, monkeypatch):
    write_run(tmp_path, "tt_1v80")
    monkeypatch.setattr(sweeps, "corners", lambda: CORNERS)
    assert sweeps.main([str(tmp_path)]) == 1
    assert "failed" in (tmp_path / "summary.md").read_text()
    assert (tmp_path / "vref.png").exists()
    write_run(tmp_path, "ss_1v71")
    assert sweeps.main([str(tmp_path)]) == 0


def test_sweep_config_lists_process_and_supply():
    names = {(corner["process"], corner["vdd"], corner["temp"]) for corner in sweeps.corners()}
    assert names == {(process, vdd, 27) for process in ("tt", "ss", "ff") for vdd in (1.71, 1.8, 1.89)}


def parameters(**changes):
    temps = [0.0, 27.0, 85.0]
    data = {
        "corner_temp": 27.0, "code": 33, "lsb": 0.4e-3, "vos_mid": 0.5e-3, "draws": 50, "seed": 1,
        "correction": {"temps": temps, "sink_a": [0.0] * 3, "sink_b": [0.0] * 3, "rp": None,
                       "rp_sigma": 0.0, "spread_temps": temps, "spread_a": [], "spread_b": [],
                       "r2_extra": 0.3},
        "pnp": {"n": 1.0, "is0": 1e-18, "xti": 3.0, "eg": 1.12},
        "resistor": {"r0": 50e3, "tc1": 0.0, "tc2": 0.0},
        "sigmas": {"offset_v": 0, "resistor": 0, "pnp_is": 0, "pnp_bf": 0, "dac_unit": 0,
                   "dac_half": 0},
        "beta_temp": temps, "beta": [13.0, 14.0, 15.0], "temps": temps,
        "vos_mid_swept": [0.45e-3, 0.5e-3, 0.6e-3], "lsb_swept": [0.36e-3, 0.4e-3, 0.48e-3],
        "transistor_vref": [1.25, 1.25, 1.25],
    }
    data.update(changes)
    return data


def test_draws_without_mismatch_are_the_nominal_part(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters()))
    setting = draws.load(path)
    parts, curves = draws.draw(setting)
    # 0.5 mV at mid code is 1.25 LSB, so code 33; residual 0.1 mV at 27 C, 0.12 mV at 85 C
    assert set(parts["code"]) == {33}
    assert curves["residual"][:, 0] == pytest.approx([0.09e-3, 0.1e-3, 0.12e-3], abs=1e-15)
    pnp, unit = model.Pnp(1.0, 1e-18, 3.0, 1.12), model.Resistor(50e3, 0.0, 0.0)
    nominal = model.solve_loop(pnp, unit, np.array([0.0, 27.0, 85.0]), [0.09e-3, 0.1e-3, 0.12e-3],
                               r2_extra=0.3)
    assert curves["vref"][:, 7] == pytest.approx(nominal["vref"], abs=1e-12)
    values, tc = draws.figures(setting, parts, curves)
    assert values["draws"] == 50
    assert values["vref_3sigma_pct"] == pytest.approx(0.0, abs=1e-9)
    assert tc == pytest.approx([tc[0]] * 50)


def test_draws_carry_the_correction(tmp_path):
    # sinks of 40 and 48 nA and Rp of 80 units, no mismatch: every part is the nominal loop
    temps = [0.0, 27.0, 85.0]
    correction = {"temps": temps, "sink_a": [30e-9, 40e-9, 60e-9], "sink_b": [36e-9, 48e-9, 72e-9],
                  "rp": [80.0, 80.0, 80.0], "rp_sigma": 0.0, "spread_temps": temps,
                  "spread_a": [[1e-9, 1e-9, 1e-9]], "spread_b": [[0.0, 0.0, 0.0]],
                  "r2_extra": 0.3, "r1_extra": 0.1}
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters(correction=correction)))
    setting = draws.load(path)
    parts, curves = draws.draw(setting)
    pnp, unit = model.Pnp(1.0, 1e-18, 3.0, 1.12), model.Resistor(50e3, 0.0, 0.0)
    # part 7's draw of the one device moves its VA sink by that many nA
    extra = parts["parts"]["corr"][7, 0] * 1e-9
    nominal = model.solve_loop(pnp, unit, np.array(temps), [0.09e-3, 0.1e-3, 0.12e-3],
                               r2_extra=0.3, r1_extra=0.1, rpa=80.0, rpb=80.0,
                               sink_a=np.array([30e-9, 40e-9, 60e-9]) + extra,
                               sink_b=[36e-9, 48e-9, 72e-9])
    assert curves["vref"][:, 7] == pytest.approx(nominal["vref"], abs=1e-12)


def test_draws_refuse_missing_or_short_parameters(tmp_path):
    path = tmp_path / "parameters.json"
    with pytest.raises(MeasureError):
        draws.load(path)
    broken = parameters()
    del broken["sigmas"]
    path.write_text(json.dumps(broken))
    with pytest.raises(MeasureError, match="sigmas"):
        draws.load(path)
    path.write_text(json.dumps(parameters(lsb_swept=[0.4e-3, 0.4e-3])))
    with pytest.raises(MeasureError, match="differ in length"):
        draws.load(path)
    path.write_text(json.dumps(parameters(vos_mid_swept=[0.45e-3, None, 0.6e-3])))
    with pytest.raises(MeasureError):
        draws.load(path)
    path.write_text("{ not json")
    with pytest.raises(MeasureError):
        draws.load(path)
