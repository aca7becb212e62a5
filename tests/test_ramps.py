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


def late_states(reference_code=33, late_code=33, por_release=9.5e-6):
    found = {"code": reference_code, "vos_residual_mv": 0.15, "vref_v": 1.236, "por_edges": 1,
             "por_release_s": 9.6e-6}
    late = {"code": late_code, "vos_residual_mv": 0.26, "vref_v": 1.238, "por_edges": 1,
            "por_release_s": por_release}
    return {"10us": found, "late": late}


def test_first_clock_edge_follows_the_deck():
    assert ramps.first_clock_edge(10e-6, 40e-6) == pytest.approx(45.01e-6, abs=1e-12)
    assert ramps.first_clock_edge(10e-6, 0.0) == pytest.approx(5.01e-6, abs=1e-12)


def test_late_clock_figures_known_answer():
    figures = ramps.late_clock_figures(late_states(), 45.01e-6)
    assert figures["code_10us"] == 33
    assert figures["code_late"] == 33
    assert figures["code_step_late"] == 0
    assert figures["vos_residual_late_mv"] == 0.26
    assert figures["vref_late_v"] == 1.238
    assert figures["por_edges_late"] == 1
    assert figures["clock_wait_us"] == pytest.approx(35.51, abs=1e-9)


def test_late_clock_step_is_a_distance_either_way():
    assert ramps.late_clock_figures(late_states(35, 31), 45e-6)["code_step_late"] == 4
    assert ramps.late_clock_figures(late_states(31, 35), 45e-6)["code_step_late"] == 4


def test_late_clock_figures_refuse_a_clock_that_did_not_wait():
    # first edge 15 us after por_n rose, and one that came before it
    with pytest.raises(MeasureError, match="after por_n rose"):
        ramps.late_clock_figures(late_states(por_release=30e-6), 45e-6)
    with pytest.raises(MeasureError, match="after por_n rose"):
        ramps.late_clock_figures(late_states(por_release=50e-6), 45e-6)


def test_late_clock_figures_missing_run_or_release_fails():
    partial = late_states()
    del partial["late"]
    with pytest.raises(MeasureError, match="late"):
        ramps.late_clock_figures(partial, 45e-6)
    with pytest.raises(MeasureError, match="never rose"):
        ramps.late_clock_figures(late_states(por_release=None), 45e-6)


def test_end_state_gives_the_release_time():
    state = ramps.end_state(ramp_record(), VDD)
    assert state["por_release_s"] == pytest.approx(12e-6, abs=25e-9)
    data = ramp_record()
    data["por_n"] = np.zeros_like(data["scale"])
    state = ramps.end_state(data, VDD)
    assert state["por_edges"] == 0
    assert state["por_release_s"] is None


def test_late_clock_deck_differs_only_in_the_clock(monkeypatch):
    monkeypatch.setattr(ramps.circuit, "common_lines", lambda setup: [])
    setup = {"vdd": VDD}
    reference = ramps.ramp_lines(setup, "10us", 10e-6)
    late = ramps.ramp_lines(setup, "late", 10e-6, ramps.LATE_CLOCK_DELAY)
    assert ".param clock_delay=0" in reference
    assert ".param clock_delay=4e-05" in late
    assert len(late) == len(reference)
    differing = [line for line, other in zip(late, reference) if line != other]
    # the title, the clock delay, the stop time and the file name
    assert len(differing) == 4
    assert not any(line.startswith(".param ramp=") for line in differing)
