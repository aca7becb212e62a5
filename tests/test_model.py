import math
import pathlib

import numpy as np
import pytest

from bench import measure
from bench import model as bench_model
from bench.measure import MeasureError
from model import bgr_model as model
from model.bgr_model import ModelError

CASES = pathlib.Path(__file__).parent / "cases"
TEMPS = np.arange(0.0, 86.0, 5.0)


def ideal_pnp(is0=1e-18, xti=3.0, eg=1.12):
    return model.Pnp(n=1.0, is0=is0, xti=xti, eg=eg)


def flat_resistor(r0=50e3):
    return model.Resistor(r0=r0, tc1=0.0, tc2=0.0)


# core equations

def test_ideal_vref_hand_value():
    # R1 = 50 kOhm: I = VT ln 8 / R1 = 1.075692 uA, VBE = VT ln(I / (2 x 1e-18)) = 0.698633 V
    loop = model.solve_loop(ideal_pnp(), flat_resistor(), 27.0)
    assert loop["i1"] == pytest.approx(1.075692e-6, rel=1e-5)
    assert loop["va"] == pytest.approx(0.698633, abs=1e-6)
    assert loop["vref"] == pytest.approx(1.236479, abs=1e-6)


def test_extra_r2_segment_adds_its_share():
    # half a unit more in each R2 string: VREF - VBE1 = 10.5 VT ln 8
    plain = model.solve_loop(ideal_pnp(), flat_resistor(), 27.0)
    longer = model.solve_loop(ideal_pnp(), flat_resistor(), 27.0, r2_extra=0.5)
    assert longer["i1"] == pytest.approx(plain["i1"], rel=1e-9)
    assert longer["vref"] - longer["va"] == pytest.approx(
        1.05 * (plain["vref"] - plain["va"]), rel=1e-9)


def test_ptat_term_ideal_devices():
    # (R2/R1) VT ln 8, 0.537846 V at 27 C, whatever the resistors' TC
    unit = model.Resistor(r0=34.4e3, tc1=5e-4, tc2=1.2e-6)
    assert model.ptat_term(ideal_pnp(), unit, 27.0) == pytest.approx(0.537846, abs=1e-6)
    for temp in (0.0, 85.0):
        expected = 10 * model.thermal_voltage(temp) * math.log(8)
        assert model.ptat_term(ideal_pnp(), unit, temp) == pytest.approx(expected, rel=1e-9)


def test_offset_gain_is_not_first_order():
    # dVREF/dVos = -(G + a)(1 + (1 + a)/G) = -12.03 for G = 10, a = 1/ln 8, not -11
    pnp, unit = ideal_pnp(), flat_resistor()
    loops = model.solve_loop(pnp, unit, 27.0, np.array([-1e-4, 1e-4]))
    slope = (loops["vref"][1] - loops["vref"][0]) / 2e-4
    assert model.offset_gain() == pytest.approx(12.033, abs=1e-3)
    assert -slope == pytest.approx(12.033, rel=2e-3)


def test_offset_sign_and_branches():
    # a positive VA - VB lowers VREF, and each branch obeys its own resistor
    pnp, unit = ideal_pnp(), flat_resistor()
    loop = model.solve_loop(pnp, unit, 27.0, 2e-3)
    assert loop["vref"] < model.solve_loop(pnp, unit, 27.0)["vref"]
    assert loop["va"] - loop["vb"] == pytest.approx(2e-3, abs=1e-12)
    assert loop["vref"] - loop["va"] == pytest.approx(loop["i1"] * 10 * 50e3, rel=1e-9)
    assert loop["vref"] - loop["vb"] == pytest.approx(loop["i2"] * 10 * 50e3, rel=1e-9)


def test_closed_form_with_mismatch():
    # VREF = VBE1 - Vos + (R2b/R1)(n VT ln(8 (IS2/IS1)(I1/I2)) - Vos), R2b = 0.99 x 10 units
    pnp, unit = ideal_pnp(), flat_resistor()
    loop = model.solve_loop(pnp, unit, 27.0, 1e-3, r2a=1.01, r2b=0.99, r1=1.02, q1=1.003,
                            q2=0.998)
    vt = model.thermal_voltage(27.0)
    ratio = loop["i1"] / loop["i2"]
    assert ratio == pytest.approx((0.99 * 500e3 - 1e-3 / loop["i2"]) / (1.01 * 500e3), rel=1e-12)
    delta_vbe = vt * math.log(8 * 0.998 / 1.003 * ratio)
    expected = loop["va"] - 1e-3 + 0.99 * 10 / 1.02 * (delta_vbe - 1e-3)
    assert loop["vref"] == pytest.approx(expected, abs=1e-12)


def test_rp_and_sinks_by_node_equations():
    # Rp of 80 units from VA and VB, sinks of 40 and 45 nA: each R2 string carries its branch,
    # V/Rp and its sink, and VREF - VA equals VREF - VB plus the offset
    pnp, unit = ideal_pnp(), flat_resistor()
    loop = model.solve_loop(pnp, unit, 27.0, 0.5e-3, rpa=80.0, rpb=80.0, sink_a=40e-9,
                            sink_b=45e-9)
    r2, rp = 10 * 50e3, 80 * 50e3
    top_a = r2 * (loop["i1"] + loop["va"] / rp + 40e-9)
    top_b = r2 * (loop["i2"] + loop["vb"] / rp + 45e-9)
    assert loop["vref"] == pytest.approx(loop["va"] + top_a, abs=1e-12)
    assert loop["vref"] == pytest.approx(loop["vb"] + top_b, abs=1e-12)
    vt = model.thermal_voltage(27.0)
    delta_vbe = vt * math.log(8 * loop["i1"] / loop["i2"])
    assert delta_vbe - loop["i2"] * 50e3 == pytest.approx(0.5e-3, abs=1e-12)


def test_rp_scales_vbe_and_sinks_add_r2_times_current():
    # with matched sinks, VREF = VBE1 (1 + R2/Rp) + (R2/R1) VT ln 8 + R2 Is to first order
    pnp, unit = ideal_pnp(), flat_resistor()
    plain = model.solve_loop(pnp, unit, 27.0)
    scaled = model.solve_loop(pnp, unit, 27.0, rpa=80.0, rpb=80.0)
    assert scaled["i1"] == pytest.approx(plain["i1"], rel=1e-9)
    assert scaled["vref"] - plain["vref"] == pytest.approx(plain["va"] / 8, rel=1e-9)
    sunk = model.solve_loop(pnp, unit, 27.0, sink_a=30e-9, sink_b=30e-9)
    assert sunk["vref"] - plain["vref"] == pytest.approx(500e3 * 30e-9, rel=1e-9)
    # a sink at VB alone raises VREF by more than R2 Is, one at VA alone lowers it, and for
    # small currents the two add up to the matched pair's R2 Is
    at_a = model.solve_loop(pnp, unit, 27.0, sink_a=3e-9)["vref"] - plain["vref"]
    at_b = model.solve_loop(pnp, unit, 27.0, sink_b=3e-9)["vref"] - plain["vref"]
    assert at_b > 500e3 * 3e-9 > 0 > at_a
    assert at_a + at_b == pytest.approx(500e3 * 3e-9, rel=1e-2)


def test_one_code_step_off_gives_about_four_and_a_half_mv():
    pnp, unit = ideal_pnp(), flat_resistor()
    lsb = 0.375e-3
    vos_mid = -0.385e-3
    code = int(model.sar_search(vos_mid, lsb))
    right = model.solve_loop(pnp, unit, TEMPS, model.offset_at_code(vos_mid, code, lsb))
    wrong = model.solve_loop(pnp, unit, TEMPS, model.offset_at_code(vos_mid, code + 1, lsb))
    error = model.error_mv(wrong["vref"], right["vref"])
    assert error == pytest.approx(lsb * 12.03 * 1e3, rel=0.02)
    assert 4.3 < error < 4.7


def test_box_tc_of_a_model_curve():
    # With n = 1 and VBE0 + 10 VT0 ln 8 = EG (Q1 of two units) the curve is EG + (1 - XTI) VT ln(T/T0):
    # 1.226656 V at 0 C, 1.220000 V at 27 C, 1.203642 V at 85 C, so 221.93 ppm/C.
    eg, xti = 1.22, 4.0
    unit = flat_resistor()
    vt0 = model.thermal_voltage(27.0)
    current = vt0 * math.log(8) / 50e3
    is0 = current * math.exp(-(eg - 10 * vt0 * math.log(8)) / vt0) / model.Q1_UNITS
    curve = model.solve_loop(ideal_pnp(is0=is0, xti=xti, eg=eg), unit, TEMPS)["vref"]
    assert curve[0] == pytest.approx(1.226656, abs=1e-6)
    assert curve[-1] == pytest.approx(1.203642, abs=1e-6)
    assert measure.box_tc_ppm(TEMPS, curve) == pytest.approx(221.93, abs=0.05)


def test_error_is_a_magnitude_and_worst_after_abs():
    # model 2 mV below the transistors
    assert model.error_mv([1.2300], [1.2320]) == pytest.approx(2.0, abs=1e-9)
    assert model.error_mv([1.2330, 1.2370], [1.2360, 1.2369]) == pytest.approx(3.0, abs=1e-9)
    assert model.error_mv([1.2370, 1.2330], [1.2369, 1.2360]) == pytest.approx(3.0, abs=1e-9)
    assert model.error_mv([1.2361, 1.2364], [1.2360, 1.2360]) == pytest.approx(0.4, abs=1e-9)
    with pytest.raises(ModelError):
        model.error_mv([1.23, 1.24], [1.23])
    with pytest.raises(ModelError):
        model.error_mv([1.23, float("nan")], [1.23, 1.24])


# block fits

def fake_pnp_points(pnp, temps=(0.0, 27.0, 85.0), currents=(0.15e-6, 0.5e-6, 2e-6)):
    temps_grid = np.repeat(temps, len(currents))
    currents_grid = np.tile(currents, len(temps))
    return temps_grid, currents_grid, pnp.vbe(currents_grid, temps_grid)


def test_pnp_fit_recovers_its_parameters():
    truth = model.Pnp(n=1.012, is0=5.3e-18, xti=5.5, eg=1.111, dn=1.6e-5)
    fitted, residual = model.fit_pnp(*fake_pnp_points(truth))
    assert residual < 1e-9
    assert fitted.n == pytest.approx(1.012, rel=1e-6)
    assert fitted.dn == pytest.approx(1.6e-5, rel=1e-4)
    assert fitted.is0 == pytest.approx(5.3e-18, rel=1e-4)
    assert fitted.xti == pytest.approx(5.5, rel=1e-4)
    assert fitted.eg == pytest.approx(1.111, rel=1e-6)


def test_pnp_fit_refuses_bad_data():
    temps, currents, vbe = fake_pnp_points(ideal_pnp())
    with pytest.raises(ModelError):
        model.fit_pnp(temps[:6], currents[:6], vbe[:6])        # two temperatures
    with pytest.raises(ModelError):
        model.fit_pnp(temps, currents, np.where(vbe > 0.7, np.nan, vbe))
    with pytest.raises(ModelError):
        model.fit_pnp(temps, currents, vbe[:-1])
    with pytest.raises(ModelError):
        model.fit_pnp(temps, currents, -vbe)                    # reversed junction


def test_resistor_fit_known_answer_and_refusals():
    unit = model.fit_resistor([0.0, 27.0, 85.0], [34000.0, 34436.0, 35577.0])
    assert unit.resistance(27.0) == pytest.approx(34436.0, rel=1e-12)
    assert unit.resistance(85.0) == pytest.approx(35577.0, rel=1e-12)
    assert unit.tc1 > 0
    with pytest.raises(ModelError):
        model.fit_resistor([0.0, 85.0], [34000.0, 35577.0])
    with pytest.raises(ModelError):
        model.fit_resistor([0.0, 27.0, 85.0], [34000.0, -1.0, 35577.0])


def test_block_runs_from_a_file():
    blocks = bench_model.read_blocks(CASES / "model_blocks_tt.dat")
    pnp, unit, residual = bench_model.block_models(blocks)
    assert unit.resistance(27.0) == pytest.approx(34436.0, abs=1.0)
    assert 1.0 < pnp.n < 1.03
    assert 1.05 < pnp.eg < 1.2
    assert residual < 50e-6
    assert 10 < bench_model.beta_at(blocks, 27.0) < 20


@pytest.mark.parametrize("name", ["model_blocks_short.dat", "model_blocks_garbled.dat",
                                  "model_blocks_absent.dat"])
def test_block_runs_missing_or_garbled_fail(name):
    with pytest.raises(MeasureError):
        bench_model.block_models(bench_model.read_blocks(CASES / name))


def test_block_runs_with_nan_fail(tmp_path):
    rows = (CASES / "model_blocks_tt.dat").read_text().splitlines()
    values = rows[1].split()
    values[5] = "nan"
    path = tmp_path / "blocks.dat"
    path.write_text("\n".join([rows[0], " ".join(values), rows[2]]) + "\n")
    with pytest.raises(MeasureError):
        bench_model.read_blocks(path)


def test_silent_resistors_fail_the_noise_check():
    # 34.4 kOhm at 27 C: 23.87 nV/rtHz
    assert bench_model.resistor_noise_check(23.87e-9, 34.4e3, 27.0) == pytest.approx(1, abs=1e-3)
    with pytest.raises(MeasureError):
        bench_model.resistor_noise_check(0.0, 34.4e3, 27.0)
    with pytest.raises(MeasureError):
        bench_model.resistor_noise_check(2 * 23.87e-9, 34.4e3, 27.0)


# trim DAC and search

def test_ideal_dac_steps_one_lsb():
    codes = np.arange(model.CODES)
    shifts = model.trim_shift(codes, 0.4e-3) - model.trim_shift(np.full(64, 32), 0.4e-3)
    assert np.allclose(shifts, (codes - 32) * 0.4e-3, atol=1e-15)


def test_dac_unit_error_moves_its_own_bit():
    errors = np.zeros(model.CODES - 1)
    errors[0] = 0.1                                  # the single unit of bit 0
    step = model.trim_shift(1, 1.0, errors) - model.trim_shift(0, 1.0, errors)
    assert step == pytest.approx(1.1, abs=1e-12)
    carry = model.trim_shift(32, 1.0, errors) - model.trim_shift(31, 1.0, errors)
    assert carry == pytest.approx(0.9, abs=1e-12)


@pytest.mark.parametrize("vos_lsb, code, residual_lsb", [
    (0.0, 32, 0.0), (0.6, 33, -0.4), (-0.6, 31, 0.4), (0.4, 32, 0.4), (-0.4, 32, -0.4),
    (5.2, 37, 0.2), (-12.7, 19, 0.3), (40.0, 63, 9.0), (-40.0, 0, -8.0),
])
def test_search_rounds_to_the_nearest_code(vos_lsb, code, residual_lsb):
    lsb = 0.4e-3
    found = int(model.sar_search(vos_lsb * lsb, lsb))
    assert found == code
    residual = model.offset_at_code(vos_lsb * lsb, found, lsb)
    assert residual == pytest.approx(residual_lsb * lsb, abs=1e-12)


def test_search_of_the_typical_corner():
    # transistors at tt: VA - VB = -0.385 mV at mid code, 0.4162 mV a step, code 31
    assert int(model.sar_search(-0.385e-3, 0.4162e-3)) == 31


def test_search_residual_stays_within_half_an_lsb():
    lsb = 0.4e-3
    offsets = np.linspace(-12e-3, 12e-3, 2001)
    codes = model.sar_search(offsets, lsb)
    residual = model.offset_at_code(offsets, codes, lsb)
    assert np.max(np.abs(residual)) <= lsb / 2 + 1e-12
    assert np.all(np.diff(codes) >= 0)


# mismatch

def test_vth_and_resistor_sigmas():
    assert model.vth_sigma("nfet_01v8_lvt", 20, 2) == pytest.approx(0.8627e-3, rel=1e-3)
    assert model.resistor_sigma(0.69, 72, 34436.0) == pytest.approx(3.025e-3, rel=1e-3)


def test_pnp_scale_follows_the_kit_reference():
    assert model.pnp_scale(np.zeros((1, 8)), np.zeros((1, 8)), 0.0, 1.0, 14.0) == 1.0
    at_reference = model.pnp_scale(np.full((1, 1), 0.01), np.zeros((1, 1)), 30.0, 1.0, 14.0)
    assert at_reference == pytest.approx(1.01, rel=1e-12)
    hot = model.pnp_scale(np.full((1, 1), 0.01), np.zeros((1, 1)), 85.0, 1.0, 14.0)
    assert hot > at_reference
    # BF 2 % high with BF = 14: the emitter-referred IS falls by 0.02/15
    beta = model.pnp_scale(np.zeros((1, 1)), np.full((1, 1), 0.02), 30.0, 1.0, 14.0)
    assert beta == pytest.approx(1 - 0.02 / 15, rel=1e-12)


def test_quantisation_alone_gives_a_uniform_residual():
    lsb = 0.4e-3
    sigmas = model.Sigmas(offset_v=2e-3, resistor=0, pnp_is=0, pnp_bf=0, dac_unit=0, dac_half=0)
    parts = model.calibrated_parts(ideal_pnp(), flat_resistor(), 27.0, sigmas, 0.0, lsb, 14.0)
    assert np.max(np.abs(parts["residual"])) <= lsb / 2 + 1e-12
    assert np.std(parts["residual"]) == pytest.approx(lsb / math.sqrt(12), rel=0.08)
    # 3 x 12.03 x LSB/sqrt(12) over 1.254 V
    spread = model.spread_3sigma_pct(parts["vref"])
    assert spread == pytest.approx(3 * 12.03 * lsb / math.sqrt(12) / 1.2544 * 100, rel=0.08)


def test_draws_repeat_with_the_seed():
    sigmas = model.Sigmas(2e-3, 3e-3, 2e-3, 2.5e-2, 2e-2, 1.4e-2)
    first = model.calibrated_parts(ideal_pnp(), flat_resistor(), 27.0, sigmas, 0.0, 4e-4, 14.0)
    second = model.calibrated_parts(ideal_pnp(), flat_resistor(), 27.0, sigmas, 0.0, 4e-4, 14.0)
    assert np.array_equal(first["vref"], second["vref"])
    assert first["vref"].size == 1000


def test_spread_known_answer():
    # sample sigma of (1.0, 1.2) is 0.141421, 3 sigma over the mean 1.1 is 38.57 %
    assert model.spread_3sigma_pct([1.0, 1.2]) == pytest.approx(38.5695, abs=1e-3)
    with pytest.raises(ModelError):
        model.spread_3sigma_pct([1.2])


def test_size_reader():
    assert bench_model.device_size(CASES / "model_sizes.spice", "XM1") == ("nfet_01v8_lvt", 20, 2)
    assert bench_model.device_size(CASES / "model_sizes.spice", "XM3") == ("pfet_01v8", 20, 2)
    with pytest.raises(MeasureError):
        bench_model.device_size(CASES / "model_sizes.spice", "XBAD")
    with pytest.raises(MeasureError):
        bench_model.device_size(CASES / "model_sizes.spice", "XM9")


# op-amp block run

def opamp_text(extracted):
    """A bgr_opamp with two-finger sides and a trim DAC, either as a schematic with the DAC in
    its own subcircuit or flattened with numbered devices, swapped ends and dummies."""
    pair = "sky130_fd_pr__nfet_01v8_lvt w=5 l=2"
    load = "sky130_fd_pr__pfet_01v8 w=5 l=2"
    unit = "sky130_fd_pr__nfet_01v8 w=2 l=8"
    half = "sky130_fd_pr__nfet_01v8 w=2 l=16.6"
    head = ".subckt bgr_opamp vdd vss va vb vref ibias_tail ibias_out idac cal trim5 trim4 " \
           "trim3 trim2 trim1 trim0 cmp"
    if extracted:
        lines = [head]
        devices = [f"diode inm tail vss {pair}", f"tail inm diode vss {pair}",
                   f"out1 va tail vss {pair}", f"tail va out1 vss {pair}",
                   f"diode diode vdd vdd {load}", f"vdd diode diode vdd {load}",
                   f"out1 diode vdd vdd {load}", f"vdd diode out1 vdd {load}",
                   f"vss vss vss vss {unit}", f"idac idac vss vss {unit}",
                   f"xdac_half idac vss vss {half}"]
        devices += [f"vss idac xdac_bit{index % 6} vss {unit}" for index in range(63)]
        lines += [f"X{number} {device}" for number, device in enumerate(devices)]
        return "\n".join(lines + [".ends bgr_opamp"]) + "\n"
    lines = [head,
             f"XM1 diode inm tail vss {pair} mult=2 m=2",
             f"XM2 out1 va tail vss {pair} mult=2 m=2",
             f"XM3 diode diode vdd vdd {load} mult=2 m=2",
             f"XM4 out1 diode vdd vdd {load}",
             f"+ mult=2 m=2",
             "Xdac vdd vss idac out1 diode cal trim5 trim4 trim3 trim2 trim1 trim0 bgr_trimdac",
             ".ends bgr_opamp",
             ".subckt bgr_trimdac vdd vss idac out1 diode cal trim5 trim4 trim3 trim2 trim1 trim0",
             f"XR0 idac idac vss vss {unit}",
             f"XH half idac vss vss {half}"]
    lines += [f"XU{index} bit{index % 6} idac vss vss {unit}" for index in range(63)]
    return "\n".join(lines + [".ends bgr_trimdac"]) + "\n"


@pytest.mark.parametrize("extracted", [False, True])
def test_opamp_groups_schematic_and_extracted(extracted):
    groups = bench_model.opamp_groups(bench_model.kit_devices(opamp_text(extracted), "bgr_opamp", "xamp"))
    # two fingers of 5 x 2 a side, whether by mult or by two instances
    assert bench_model.side_area(groups["pair_va"]) == ("nfet_01v8_lvt", 20.0)
    assert bench_model.side_area(groups["pair_inm"]) == ("nfet_01v8_lvt", 20.0)
    assert bench_model.side_area(groups["load_out1"]) == ("pfet_01v8", 20.0)
    assert bench_model.side_area(groups["load_diode"]) == ("pfet_01v8", 20.0)
    assert len(groups["unit"]) == 63
    assert groups["half"][0]["l"] == 16.6
    paths = {device["path"] for role in groups.values() for device in role}
    if extracted:
        assert "@m.xamp.x2.msky130_fd_pr__nfet_01v8_lvt" in paths
        assert "@m.xamp.x9.msky130_fd_pr__nfet_01v8" not in paths       # reference diode
    else:
        assert "@m.xamp.xm2.msky130_fd_pr__nfet_01v8_lvt" in groups["pair_va"][0]["path"]
        assert groups["unit"][0]["path"] == "@m.xamp.xdac.xu0.msky130_fd_pr__nfet_01v8"
        assert groups["half"][0]["drain"] == "xdac.half"


def test_opamp_groups_missing_devices_fail():
    text = opamp_text(True)
    with pytest.raises(MeasureError, match="device groups"):
        bench_model.opamp_groups(bench_model.kit_devices(
            text.replace("X11 vss idac xdac_bit0 vss", "X11 vss vss xdac_bit0 vss"), "bgr_opamp", "xamp"))
    with pytest.raises(MeasureError, match="reference diode"):
        bench_model.opamp_groups(bench_model.kit_devices(
            text.replace("X9 idac idac vss vss", "X9 vss vss vss vss"), "bgr_opamp", "xamp"))
    with pytest.raises(MeasureError, match="no .subckt bgr_opamp"):
        bench_model.kit_devices(text.replace("bgr_opamp", "other"), "bgr_opamp", "xamp")


def test_mismatch_sigmas_from_areas_and_gm():
    groups = bench_model.opamp_groups(bench_model.kit_devices(opamp_text(False), "bgr_opamp", "xamp"))
    devices = {"pair_gm": 40e-6, "load_gm": 20e-6, "unit_gm_id": 25.0, "half_gm_id": 26.0}
    sigmas = bench_model.mismatch_sigmas(groups, devices, 34436.0)
    # 5.456 mV um / sqrt(20) = 1.2200 mV a pair side, 5.856 / sqrt(20) x 20/40 = 0.6547 mV a load
    pair, load = 5.456e-3 / math.sqrt(20), 5.856e-3 / math.sqrt(20) * 0.5
    assert sigmas.offset_v == pytest.approx(math.sqrt(2 * pair ** 2 + 2 * load ** 2), rel=1e-12)
    assert sigmas.offset_v == pytest.approx(1.9581e-3, rel=1e-4)
    assert sigmas.dac_unit == pytest.approx(25.0 * 3.356e-3 / 4, rel=1e-12)
    assert sigmas.dac_half == pytest.approx(26.0 * 3.356e-3 / math.sqrt(2 * 16.6), rel=1e-12)


def opamp_log(vos=(-0.3e-3, 2.6e-3, -2.4e-3, 0.1e-3), vref=1.236, temps=2, bias_dac=2.5e-7):
    lines = []
    for index in range(temps):
        for number, value in enumerate(vos):
            lines.append(f"block_point {index} {number} {value + index * 1e-5} {vref}")
    lines += [f"bias_tail = 1e-6", "bias_out = 1e-6", f"bias_dac = {bias_dac}"]
    rows = [(0, 1e-6, 23e-6), (0, 1e-6, 23e-6), (1, 1.1e-6, 25e-6), (1, 0.9e-6, 21e-6),
            (2, -1.1e-6, 17e-6), (2, -1.1e-6, 17e-6), (3, -1.1e-6, 17e-6), (3, -1.1e-6, 17e-6)]
    rows += [(4, 9e-9, 2.1e-7)] * 62 + [(4, 11e-9, 2.5e-7), (5, 4.5e-9, 1.2e-7)]
    lines += [f"device_point {number} {current} {gm}" for number, current, gm in rows]
    return "\n".join(lines) + "\n"


def block_setting():
    groups = bench_model.opamp_groups(bench_model.kit_devices(opamp_text(True), "bgr_opamp", "xamp"))
    return groups, {"temp": [27.0, 0.0], "vref": [1.236, 1.2361]}


def test_opamp_log_known_answer():
    groups, targets = block_setting()
    offsets, devices = bench_model.read_opamp(opamp_log(), targets, groups)
    assert offsets["held"] == pytest.approx([0.1e-3, 0.11e-3], abs=1e-15)
    assert offsets["low"][0] == pytest.approx(2.6e-3)
    # a side is the sum of its fingers, and the two sides are averaged
    assert devices["pair_current"] == pytest.approx(2.0e-6, rel=1e-12)
    assert devices["pair_gm"] == pytest.approx(46e-6, rel=1e-12)
    assert devices["load_current"] == pytest.approx(2.2e-6, rel=1e-12)
    assert devices["unit_current"] == pytest.approx((62 * 9 + 11) / 63 * 1e-9, rel=1e-12)
    assert devices["unit_gm_id"] == pytest.approx((62 * 2.1e-7 + 2.5e-7) / (62 * 9e-9 + 11e-9), rel=1e-12)
    assert devices["half_gm_id"] == pytest.approx(1.2e-7 / 4.5e-9, rel=1e-12)
    codes = {"low": 25, "high": 37}
    assert bench_model.block_lsb(offsets, codes)[0] == pytest.approx(5e-3 / 12, rel=1e-12)
    with pytest.raises(MeasureError, match="implausible"):
        bench_model.block_lsb({"low": [2.6e-3], "high": [-2.4e-3]}, {"low": 37, "high": 25})


def test_opamp_log_faults_fail():
    groups, targets = block_setting()
    text = opamp_log()
    with pytest.raises(MeasureError, match="points missing"):
        bench_model.read_opamp(text.replace("block_point 1 3", "block_dropped 1 3"), targets, groups)
    with pytest.raises(MeasureError, match="out of place"):
        bench_model.read_opamp(text + "block_point 0 3 1e-4 1.236\n", targets, groups)
    with pytest.raises(MeasureError, match="servo lost it"):
        bench_model.read_opamp(opamp_log(vref=1.2), targets, groups)
    with pytest.raises(MeasureError, match="bias block dead"):
        bench_model.read_opamp(opamp_log(bias_dac=0.0), targets, groups)
    with pytest.raises(MeasureError, match="operating points for 63 unit"):
        bench_model.read_opamp(text.replace("device_point 4 1.1e-08", "device_gone 4 1.1e-08"), targets, groups)
    with pytest.raises(MeasureError, match="unparsed line"):
        bench_model.read_opamp(text.replace("block_point 0 0 -0.0003", "block_point 0 0 nan"), targets, groups)


def test_loop_targets_hand_value():
    # R1 = 50 kOhm: 1.075692 uA a branch, both drawn from VREF
    targets = bench_model.loop_targets(ideal_pnp(), flat_resistor(), [27.0, 27.0])
    assert targets["current"] == pytest.approx([2.151384e-6] * 2, rel=1e-5)
    assert targets["va"][0] == pytest.approx(0.698633, abs=1e-6)
    assert targets["vref"][0] == pytest.approx(1.236479, abs=1e-6)


# noise

def test_noise_white_and_flicker_known_answers():
    freq = np.logspace(-1, 1, 41)
    # 100 nV/rtHz flat over 9.9 Hz: 0.31464 uV
    flat = model.noise_estimate_uvrms(freq, np.full(freq.size, 100e-9))
    assert flat == pytest.approx(0.31464, abs=1e-5)
    # 1 uV/rtHz at 1 Hz falling as 1/sqrt(f): sqrt(1e-12 ln 100) = 2.146 uV
    flicker = model.noise_estimate_uvrms(freq, 1e-6 / np.sqrt(freq))
    assert flicker == pytest.approx(2.146, rel=5e-3)


def test_noise_refuses_a_short_or_bad_sweep():
    freq = np.logspace(0, 1, 21)
    with pytest.raises(ModelError):
        model.noise_estimate_uvrms(freq, np.full(freq.size, 1e-7))
    freq = np.logspace(-1, 1, 41)
    with pytest.raises(ModelError):
        model.noise_estimate_uvrms(freq, np.full(freq.size, -1e-7))
    with pytest.raises(ModelError):
        model.noise_estimate_uvrms(freq[::-1], np.full(freq.size, 1e-7))


# held-code curves of calibrated parts

def test_held_curves_meet_the_calibration_at_its_temperature():
    sigmas = model.Sigmas(2e-3, 3e-3, 2e-3, 2.5e-2, 2e-2, 1.4e-2)
    pnp, unit = ideal_pnp(), flat_resistor()
    parts = model.calibrated_parts(pnp, unit, 27.0, sigmas, 1e-4, 4e-4, 14.0, count=200)
    curves = model.held_curves(pnp, unit, [0.0, 27.0, 85.0], parts, [1.3e-4, 1e-4, 0.4e-4],
                               [3.7e-4, 4e-4, 4.6e-4], [13.0, 14.0, 15.0])
    assert curves["vref"].shape == (3, 200)
    assert np.allclose(curves["vref"][1], parts["vref"], rtol=0, atol=1e-12)
    assert np.allclose(curves["residual"][1], parts["residual"], rtol=0, atol=1e-15)


def test_held_curves_follow_the_step_drift():
    # no mismatch: vos_mid of 2.2 LSB at 27 C gives code 34, and at 85 C the residual is
    # vos_mid(85) - 2 LSB(85) = 1.0 mV - 2 x 0.5 mV = 0
    sigmas = model.Sigmas(0, 0, 0, 0, 0, 0)
    pnp, unit = ideal_pnp(), flat_resistor()
    parts = model.calibrated_parts(pnp, unit, 27.0, sigmas, 0.88e-3, 0.4e-3, 14.0, count=3)
    assert list(parts["code"]) == [34, 34, 34]
    curves = model.held_curves(pnp, unit, [27.0, 85.0], parts, [0.88e-3, 1.0e-3], [0.4e-3, 0.5e-3],
                               [14.0, 14.0])
    assert curves["residual"][0] == pytest.approx([0.08e-3] * 3, abs=1e-15)
    assert curves["residual"][1] == pytest.approx([0.0] * 3, abs=1e-15)
    nominal = model.solve_loop(pnp, unit, 85.0, 0.0)["vref"]
    assert curves["vref"][1] == pytest.approx([nominal] * 3, abs=1e-12)
    with pytest.raises(ModelError, match="differ in length"):
        model.held_curves(pnp, unit, [27.0, 85.0], parts, [0.88e-3], [0.4e-3, 0.5e-3], [14.0, 14.0])


def test_block_instances_follow_the_top_level(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".subckt bgr_top vdd vss vref cal\n"
                   "Xbias vdd vss kick cal_a ibias_tail ibias_out idac vref flat_ok bgr_bias\n"
                   "Xamp vdd vss va vb vref ibias_tail ibias_out idac cal_a trim5_a trim4_a\n"
                   "+ trim3_a trim2_a trim1_a trim0_a cmp bgr_opamp\n"
                   ".ends bgr_top\n")
    line = bench_model.top_instance("bgr_bias", {"idac": "dac_bias"}, top)
    assert line == "Xbias vdd 0 kick cal ibias_tail ibias_out dac_bias vref flat_ok bgr_bias"
    line = bench_model.top_instance("bgr_opamp", {}, top)
    assert line.endswith("idac cal trim5 trim4 trim3 trim2 trim1 trim0 cmp bgr_opamp")
    with pytest.raises(MeasureError, match="places bgr_core 0 times"):
        bench_model.top_instance("bgr_core", {}, top)


# short R2 segment

def fraction_log(*points):
    return "\n".join(["noise", *(f"fraction_point {t:g} {ratio}" for t, ratio in points), "done"])


def test_fraction_segment_read_at_each_temperature():
    fraction = bench_model.read_fraction(fraction_log((0, 0.361), (27, 0.362), (85, 0.364)))
    assert list(fraction["temp"]) == [0.0, 27.0, 85.0]
    assert list(fraction["ratio"]) == pytest.approx([0.361, 0.362, 0.364])


@pytest.mark.parametrize("text", [
    fraction_log((0, 0.361), (27, 0.362)),
    fraction_log((0, 0.361), (27, "nan"), (85, 0.364)),
    fraction_log((0, 0.361), (27, 3.62), (85, 0.364)),
    fraction_log((0, 0.361), (27, "0.36x"), (85, 0.364)),
    "",
])
def test_fraction_segment_missing_or_garbled_fails(text):
    with pytest.raises(MeasureError):
        bench_model.read_fraction(text)


# curvature correction in the model bench

CORR_NETLIST = """
.subckt bgr_core vref va vb vss corr_gate corr_casc
XMSA0 sa corr_gate vss vss sky130_fd_pr__nfet_01v8 w=3 l=20
XMCA va corr_casc sa vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1
XMSB0 sb corr_gate vss vss sky130_fd_pr__nfet_01v8 w=3 l=20
XMCB vb corr_casc sb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1
XQ1a vss vss va sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends bgr_core
.subckt bgr_bias vdd vss corr_gate corr_casc
XMG gd corr_casc gt vss sky130_fd_pr__nfet_01v8_lvt w=25 l=20 mult=2
XQC vss vss corr_casc sky130_fd_pr__pnp_05v5_W3p40L3p40
XRC cp cx vss sky130_fd_pr__res_high_po w=2.85 l=291
Xinv gd vss vss vdd vdd out sky130_fd_sc_hd__inv_1
.ends bgr_bias
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


def test_correction_probes_and_sinks_from_the_netlist():
    probes = bench_model.mismatch_probes(CORR_NETLIST)
    paths = [probe["path"] for probe in probes]
    assert paths == ["@m.xbias.xmg.msky130_fd_pr__nfet_01v8_lvt",
                     "@q.xbias.xqc.qsky130_fd_pr__pnp_05v5_w3p40l3p40",
                     "@r.xbias.xrc.rbody",
                     "@m.xcore.xmsa0.msky130_fd_pr__nfet_01v8",
                     "@m.xcore.xmca.msky130_fd_pr__nfet_01v8_lvt",
                     "@m.xcore.xmsb0.msky130_fd_pr__nfet_01v8",
                     "@m.xcore.xmcb.msky130_fd_pr__nfet_01v8_lvt"]
    # lvt 5.456 mV um over sqrt(2 x 25 x 20) is 0.172 mV, 0.172 steps of 1 mV
    assert probes[0]["sigma_steps"] == pytest.approx(5.456e-3 / math.sqrt(1000) / 1e-3, rel=1e-9)
    assert probes[1]["parameter"] == "area" and probes[1]["relative"]
    assert probes[2]["sigma_steps"] is None
    sinks = bench_model.sink_expressions(CORR_NETLIST)
    assert sinks == {"va": "@m.xcore.xmca.msky130_fd_pr__nfet_01v8_lvt[id]",
                     "vb": "@m.xcore.xmcb.msky130_fd_pr__nfet_01v8_lvt[id]"}


def test_sink_at_one_node_only_fails():
    with pytest.raises(MeasureError, match="one of VA and VB"):
        bench_model.sink_expressions(CORR_NETLIST.replace("XMCB vb", "XMCB vx"))


def corr_log(temps, change_b=2e-9):
    lines = [f"corr_point {temp:g} {40e-9 + temp * 1e-10:g} {41e-9 + temp * 1e-10:g}" for temp in temps]
    for temp in bench_model.BLOCK_TEMPS:
        lines.append(f"probe_point {temp:g} -1 5e-08 6e-08")
        lines.append(f"probe_point {temp:g} 0 5.1e-08 6e-08")
        lines.append(f"probe_point {temp:g} 1 5e-08 {6e-08 + change_b:g}")
    lines.append("resistor_point 1 33000 115")
    return "\n".join(lines) + "\n"


def corr_probes():
    return [{"sigma_steps": 0.2}, {"sigma_steps": None, "w": 2.85, "l": 291}]


def test_read_corr_known_changes():
    temps = [0.0, 27.0, 85.0]
    corr = bench_model.read_corr(corr_log(temps), temps, corr_probes())
    assert corr["sink_a"] == pytest.approx([40e-9, 42.7e-9, 48.5e-9])
    assert corr["sink_b"] == pytest.approx([41e-9, 43.7e-9, 49.5e-9])
    # probe 0: 1 nA a step at VA, 0.2 steps a sigma; probe 1: 2 nA a step at VB, by its sigma
    assert corr["spread_a"][0] == pytest.approx([0.2e-9] * 3)
    assert corr["spread_b"][0] == pytest.approx([0.0] * 3, abs=1e-21)
    sigma = model.resistor_sigma(2.85, 291, 33115) / bench_model.RELATIVE_STEP
    assert corr["spread_b"][1] == pytest.approx([2e-9 * sigma] * 3)


def test_read_corr_missing_or_dead_fails():
    temps = [0.0, 27.0, 85.0]
    text = corr_log(temps)
    with pytest.raises(MeasureError, match="probe points missing"):
        bench_model.read_corr(text.replace("probe_point 85 1", "other 85 1"), temps, corr_probes())
    with pytest.raises(MeasureError, match="no resistance"):
        bench_model.read_corr(text.replace("resistor_point", "other"), temps, corr_probes())
    with pytest.raises(MeasureError, match="out of order"):
        bench_model.read_corr(text, [0.0, 27.0], corr_probes())
    dead = text.replace("corr_point 27 4.27e-08", "corr_point 27 -1e-12")
    with pytest.raises(MeasureError, match="no current"):
        bench_model.read_corr(dead, temps, corr_probes())
    with pytest.raises(MeasureError):
        bench_model.read_corr(text.replace("5.1e-08", "5.1e-0x"), temps, corr_probes())
