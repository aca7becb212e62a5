import math

import numpy as np
import pytest

from bench import circuit, loop, measure, post_psrr
from bench.measure import MeasureError

# three real poles, 50 dB at DC
DC_GAIN = 10 ** (50 / 20)
POLES = (1.2e3, 2.0e6, 30e6)
# impedances either side of the break: op-amp output above the network at DC, as on VREF
SOURCE_R, SOURCE_C = 675e3, 0.2e-12
LOAD_R, LOAD_C = 180e3, 2.2e-12


def true_loop(freq):
    gain = np.full(freq.shape, DC_GAIN, dtype=complex)
    for pole in POLES:
        gain /= 1 + 1j * freq / pole
    return gain


def impedance(freq, resistance, capacitance):
    return resistance / (1 + 2j * math.pi * freq * resistance * capacitance)


def injections(freq):
    ratio = impedance(freq, SOURCE_R, SOURCE_C) / impedance(freq, LOAD_R, LOAD_C)
    gain = true_loop(freq)
    return gain * (1 + ratio) + ratio, gain * (1 + 1 / ratio) + 1 / ratio


def known_margins():
    """Crossover and phase crossover of the three-pole loop by bisection on its equations."""
    def phase(f):
        return -sum(math.degrees(math.atan(f / pole)) for pole in POLES)

    def magnitude(f):
        return DC_GAIN / math.prod(math.hypot(1, f / pole) for pole in POLES)

    def solve(function, target, low, high):
        for _ in range(200):
            middle = math.sqrt(low * high)
            if function(middle) > target:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    crossover = solve(magnitude, 1.0, 1.0, 1e9)
    phase_crossover = solve(phase, -180.0, 1.0, 1e9)
    return (crossover, 180 + phase(crossover), phase_crossover,
            -20 * math.log10(magnitude(phase_crossover)))


def write_runs(folder, freq, voltage_ratio, current_ratio):
    """The two wrdata files of the bench, as ngspice writes complex AC vectors."""
    vref = 1 / (1 + voltage_ratio)
    amp_out = -voltage_ratio * vref
    current = current_ratio / (1 + current_ratio)
    rows = np.column_stack([freq, amp_out.real, amp_out.imag, freq, vref.real, vref.imag])
    np.savetxt(folder / "loop_voltage.dat", rows)
    np.savetxt(folder / "loop_current.dat", np.column_stack([freq, current.real, current.imag]))


def test_double_injection_recovers_the_loop():
    freq = np.logspace(0, 9, 361)
    voltage_ratio, current_ratio = injections(freq)
    assert np.allclose(measure.double_injection(voltage_ratio, current_ratio), true_loop(freq),
                       rtol=1e-9)
    # the series source alone reads the DC gain high by 1 + Zs/Zl
    assert abs(voltage_ratio[0]) == pytest.approx(DC_GAIN * (1 + SOURCE_R / LOAD_R)
                                                  + SOURCE_R / LOAD_R, rel=1e-6)


def test_bench_files_give_the_known_margins(tmp_path):
    freq = np.logspace(0, 9, 361)
    write_runs(tmp_path, freq, *injections(freq))
    points, gain, voltage_only = circuit.loop_gain(tmp_path)
    figures = measure.loop_figures(points, gain)
    figures.update(measure.gain_margin(points, gain))
    crossover, phase_margin, phase_crossover, margin = known_margins()
    assert figures["dc_gain_db"] == pytest.approx(50.0, abs=0.01)
    assert figures["crossover_hz"] == pytest.approx(crossover, rel=5e-3)
    assert figures["pm_deg"] == pytest.approx(phase_margin, abs=0.2)
    assert figures["phase_crossover_hz"] == pytest.approx(phase_crossover, rel=5e-3)
    assert figures["gain_margin_db"] == pytest.approx(margin, abs=0.1)
    # the voltage injection alone reads the DC loop gain 14 dB high
    assert 20 * math.log10(abs(voltage_only[0])) == pytest.approx(63.55, abs=0.05)


def test_swapped_current_sign_is_not_the_loop(tmp_path):
    freq = np.logspace(0, 9, 361)
    voltage_ratio, current_ratio = injections(freq)
    write_runs(tmp_path, freq, voltage_ratio, -current_ratio - 2)
    _, gain, _ = circuit.loop_gain(tmp_path)
    assert not np.allclose(gain, true_loop(freq), rtol=0.05)


def test_gain_margin_takes_the_first_phase_crossing():
    # phase falls through -180 degrees at 1 kHz, comes back above it, and falls again near
    # 180 kHz, where the loop is far smaller: the first crossing sets the margin, 20 dB
    freq = np.logspace(0, 8, 801)
    decade = np.log10(freq)
    phase = np.where(decade <= 4, -90 - 30 * decade,
                     np.where(decade <= 5, -210 + 40 * (decade - 4), -170 - 40 * (decade - 5)))
    gain = (100 / freq) * np.exp(1j * np.radians(phase))
    figures = measure.gain_margin(freq, gain)
    assert figures["phase_crossover_hz"] == pytest.approx(1e3, rel=1e-6)
    assert figures["gain_margin_db"] == pytest.approx(20.0, abs=1e-6)


def test_gain_margin_without_phase_crossing_fails():
    freq = np.logspace(0, 6, 100)
    with pytest.raises(MeasureError, match="never reaches"):
        measure.gain_margin(freq, 1e3 / (1 + 1j * freq / 10))


def test_missing_or_garbled_runs_fail(tmp_path):
    with pytest.raises(MeasureError):
        circuit.loop_gain(tmp_path)
    freq = np.logspace(0, 9, 361)
    write_runs(tmp_path, freq, *injections(freq))
    (tmp_path / "loop_current.dat").write_text("1 0.5\n")
    with pytest.raises(MeasureError):
        circuit.loop_gain(tmp_path)
    write_runs(tmp_path, freq, *injections(freq))
    np.savetxt(tmp_path / "loop_current.dat", np.column_stack([freq * 2, freq * 0, freq * 0]))
    with pytest.raises(MeasureError, match="frequency points"):
        circuit.loop_gain(tmp_path)


def test_added_capacitance(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CEXTRA", raising=False)
    assert loop.added_capacitance() == 0
    monkeypatch.setenv("SIGNOFF_CEXTRA", "2e-11")
    assert loop.added_capacitance() == pytest.approx(20e-12)
    for bad in ("20p", "-1e-12", "1"):
        monkeypatch.setenv("SIGNOFF_CEXTRA", bad)
        with pytest.raises(MeasureError):
            loop.added_capacitance()


# supply rejection

def write_psrr(folder, vref_op=1.236):
    freq = np.logspace(0, 7, 141)
    # -60 dB with a zero at 10 Hz
    response = 1e-3 * (1 + 1j * freq / 10)
    np.savetxt(folder / "psrr.dat", np.column_stack([freq, response.real, response.imag]))
    (folder / "run.log").write_text(f"vref_op = {vref_op}\nva_op = 0.69\nvb_op = 0.69\n")
    return 60 - 20 * math.log10(abs(1 + 1j * 100))


def test_psrr_figures_known_answer(tmp_path):
    expected = write_psrr(tmp_path)
    figures = post_psrr.psrr_figures(tmp_path)
    assert figures["psrr_1k_db"] == pytest.approx(expected, abs=0.01)
    assert figures["psrr_dc_db"] == pytest.approx(60 - 20 * math.log10(abs(1 + 0.1j)), abs=0.01)
    assert figures["vref_v"] == pytest.approx(1.236)


def test_psrr_dead_loop_and_missing_data_fail(tmp_path):
    write_psrr(tmp_path, vref_op=0.30)
    with pytest.raises(MeasureError, match="dead or stalled"):
        post_psrr.psrr_figures(tmp_path)
    write_psrr(tmp_path)
    (tmp_path / "psrr.dat").unlink()
    with pytest.raises(MeasureError):
        post_psrr.psrr_figures(tmp_path)
