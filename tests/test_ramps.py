import pathlib

import numpy as np
import pytest

from bench import ramps
from bench.measure import MeasureError

VDD = 1.71
CASES = pathlib.Path(__file__).parent / "cases"


def ramp_record(code=38, offset=0.2e-3, vref=1.2351, done_at=105e-6, stop=260e-6,
                por_pulses=1):
    time = np.linspace(0, stop, 13001)
    data = {"scale": time}
    data["vref"] = np.where(time > 20e-6, vref, 0.0)
    # the offset steps when the loop closes, and only the closed-loop value counts
    data["vb"] = np.full_like(time, 0.74)
    data["va"] = data["vb"] + np.where(time > done_at, offset, 2e-3)
    por = np.where(time > 12e-6, VDD, 0.0)
    if por_pulses == 2:
        por = np.where((time > 30e-6) & (time < 32e-6), 0.0, por)
    data["por_n"] = por
    data["done"] = np.where(time > done_at, VDD, 0.0)
    data["cal"] = VDD - data["done"]
    data["isup"] = np.full_like(time, -25e-6)
    for bit in range(6):
        data[f"trim{bit}"] = np.full_like(time, VDD if code >> bit & 1 else 0.0)
    return data


def test_end_state_known_answer():
    state = ramps.end_state(ramp_record(), VDD)
    assert state["code"] == 38
    assert state["por_edges"] == 1
    assert state["vref_v"] == pytest.approx(1.2351, abs=1e-9)
    assert state["vos_residual_mv"] == pytest.approx(0.2, abs=1e-6)


def test_end_state_offset_is_a_magnitude():
    state = ramps.end_state(ramp_record(offset=-0.7e-3), VDD)
    assert state["vos_residual_mv"] == pytest.approx(0.7, abs=1e-6)


def test_end_state_counts_a_second_release():
    assert ramps.end_state(ramp_record(por_pulses=2), VDD)["por_edges"] == 2


def test_end_state_without_done_fails():
    data = ramp_record()
    data["done"] = np.zeros_like(data["scale"])
    with pytest.raises(MeasureError, match="done rose 0 times"):
        ramps.end_state(data, VDD)


def test_end_state_done_in_the_end_window_fails():
    with pytest.raises(MeasureError, match="averaging window"):
        ramps.end_state(ramp_record(done_at=250e-6), VDD)


def test_end_state_dead_loop_fails():
    with pytest.raises(MeasureError, match="dead or stalled"):
        ramps.end_state(ramp_record(vref=0.3), VDD)


def states(codes, offsets=(0.1, 0.2, 0.3, 0.4)):
    names = [name for name, _ in ramps.RAMPS]
    return {name: {"code": code, "vos_residual_mv": offset, "vref_v": 1.235, "por_edges": 1}
            for name, code, offset in zip(names, codes, offsets)}


def test_ramp_figures_known_answer():
    figures = ramps.ramp_figures(states([36, 38, 39, 31]))
    assert figures["code_10us"] == 38
    assert figures["code_step_1us"] == 2
    assert figures["code_step_100us"] == 1
    assert figures["code_step_1ms"] == 7
    assert "code_step_10us" not in figures
    assert figures["vos_residual_1ms_mv"] == 0.4
    assert figures["vref_100us_v"] == 1.235


def test_ramp_figures_step_is_a_distance_either_way():
    assert ramps.ramp_figures(states([38, 31, 31, 31]))["code_step_1us"] == 7
    assert ramps.ramp_figures(states([31, 38, 38, 38]))["code_step_1us"] == 7


def test_ramp_figures_missing_ramp_fails():
    partial = states([38, 38, 38, 38])
    del partial["1ms"]
    with pytest.raises(MeasureError, match="1ms"):
        ramps.ramp_figures(partial)


def test_ramp_decks_differ_only_in_the_ramp(monkeypatch):
    monkeypatch.setattr(ramps.circuit, "common_lines", lambda setup: [])
    setup = {"vdd": VDD}
    decks = {name: ramps.ramp_lines(setup, name, ramp) for name, ramp in ramps.RAMPS}
    reference = decks["10us"]
    assert ".param ramp=1e-05" in reference
    for name, deck in decks.items():
        assert len(deck) == len(reference)
        differing = [line for line, other in zip(deck, reference) if line != other]
        if name == "10us":
            assert differing == []
            continue
        # the title, the ramp, the stop time and the file name
        assert len(differing) == 4
        assert any(line.startswith(".param ramp=") for line in differing)


def test_garbled_or_missing_record_fails():
    # a ramp_1ms.dat with a non-numeric field, and one with a column missing
    with pytest.raises(MeasureError):
        ramps.ramp_state(CASES / "ramp_garbled.dat", VDD)
    with pytest.raises(MeasureError, match="columns"):
        ramps.ramp_state(CASES / "ramp_short.dat", VDD)
    with pytest.raises(MeasureError):
        ramps.ramp_state(CASES / "no_such_ramp.dat", VDD)
