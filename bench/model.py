"""Model bench: the transistors calibrated and held at the corner, the model beside them."""

import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent

# Run as a script, this file's folder heads the path and its name would hide the model package.
sys.path[:] = [str(ROOT)] + [entry for entry in sys.path if pathlib.Path(entry or ".").resolve() != HERE]

from bench import calib, measure  # noqa: E402
from model import bgr_model as model  # noqa: E402

# block runs
BLOCK_TEMPS = (0.0, 27.0, 85.0)
PNP_CURRENTS = (0.15e-6, 0.5e-6, 2.0e-6)
RESISTOR_CURRENT = 1e-6

# trim step from codes either side of the held one, closed loop, VREF kept inside its window
STEP_SPAN = 6

# op-amp and DAC operating points of the netlist, for the gm ratios of the mismatch terms
PAIR_CURRENT = 2.0e-6
LOAD_CURRENT = 2.3e-6
DAC_UNIT_CURRENT = 0.25e-6 / 28

NOISE_BAND = (0.1, 10.0)
DRAWS = 1000
SEED = 1

# Both sweeps solve the same netlist from the same .nodeset, so they should agree exactly.
# A larger difference means another operating point, and the offset term would not belong
# to the VREF it is compared with.


# netlist sizes and gm/ID tables

def device_size(path, name):
    """Kit device, W and L of one instance line in a netlist."""
    text = pathlib.Path(path).read_text()
    found = re.search(rf"^{re.escape(name)}\s.*?sky130_fd_pr__(\w+)\s+(.*)$", text,
                      re.MULTILINE | re.IGNORECASE)
    if not found:
        raise measure.MeasureError(f"{name} not in {path}")
    parameters = dict(re.findall(r"(\w+)=(\S+)", found.group(2)))
    try:
        return found.group(1), float(parameters["w"]), float(parameters["l"])
    except (KeyError, ValueError) as error:
        raise measure.MeasureError(f"{name} in {path} has no numeric w and l") from error


def gm_over_id(device, length, current_per_width):
    """gm/ID at a current density, from the project's tt 27 C tables, nearest length."""
    path = ROOT / "model" / f"gmid_{device}.csv"
    try:
        with open(path) as handle:
            handle.readline()
            header = handle.readline().strip().split(",")
            rows = np.loadtxt(handle, delimiter=",", ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"{path}: {error}") from error
    lengths = {float(name[len("gm_id_l"):].replace("p", ".")): name[len("gm_id_l"):]
               for name in header if name.startswith("gm_id_l")}
    if not lengths:
        raise measure.MeasureError(f"{path}: no gm/ID columns")
    tag = lengths[min(lengths, key=lambda value: abs(math.log(value / length)))]
    density = rows[:, header.index(f"id_w_l{tag}")]
    ratio = rows[:, header.index(f"gm_id_l{tag}")]
    if not density[0] <= current_per_width <= density[-1]:
        raise measure.MeasureError(f"{path}: {current_per_width:g} A/um outside the table")
    return float(np.interp(math.log(current_per_width), np.log(density), ratio))


def mismatch_sigmas(unit_resistance, temp):
    """Sigmas from the kit's mismatch coefficients and the sizes in the netlists."""
    opamp = ROOT / "ip" / "bgr_opamp.spice"
    dac = ROOT / "ip" / "bgr_trimdac.spice"
    core = ROOT / "ip" / "bgr_core.spice"

    pair_device, pair_width, pair_length = device_size(opamp, "XM1")
    load_device, load_width, load_length = device_size(opamp, "XM3")
    gm_pair = gm_over_id(pair_device, pair_length, PAIR_CURRENT / pair_width) * PAIR_CURRENT
    gm_load = gm_over_id(load_device, load_length, LOAD_CURRENT / load_width) * LOAD_CURRENT
    pair_sigma = model.vth_sigma(pair_device, pair_width, pair_length)
    load_sigma = model.vth_sigma(load_device, load_width, load_length) * gm_load / gm_pair
    offset = math.sqrt(2 * pair_sigma ** 2 + 2 * load_sigma ** 2)

    # weak inversion, so gm/ID goes as 1/T from the tables' 27 C
    thermal = model.kelvin(27.0) / model.kelvin(temp)
    unit_device, unit_width, unit_length = device_size(dac, "XU0_0")
    half_device, half_width, half_length = device_size(dac, "XH")
    unit_gm_id = gm_over_id(unit_device, unit_length, DAC_UNIT_CURRENT / unit_width) * thermal
    half_gm_id = gm_over_id(half_device, half_length, DAC_UNIT_CURRENT / 2 / half_width) * thermal

    _, resistor_width, resistor_length = device_size(core, "XR1")
    return model.Sigmas(
        offset_v=offset,
        resistor=model.resistor_sigma(resistor_width, resistor_length, unit_resistance),
        pnp_is=model.PNP_IS_MISMATCH,
        pnp_bf=model.PNP_BF_MISMATCH,
        dac_unit=unit_gm_id * model.vth_sigma(unit_device, unit_width, unit_length),
        dac_half=half_gm_id * model.vth_sigma(half_device, half_width, half_length),
    )


# whole circuit at the held code: trim step, noise, then VA - VB against temperature

def echo_op(prefix):
    lines = []
    for name, expression in (("vref", "v(vref)"), ("vos", "v(xdut.va)-v(xdut.vb)")):
        lines += [f"let {prefix}_{name} = {expression}",
                  f'echo "{prefix}_{name} = $&{prefix}_{name}"']
    return lines


def step_codes(code):
    low = min(max(code - STEP_SPAN, 0), model.CODES - 1 - 2 * STEP_SPAN)
    return low, low + 2 * STEP_SPAN


def loop_deck(setup, code, state):
    """The calibration bench's held netlist, so that a mismatch run keeps its draw."""
    vdd = setup["vdd"]
    lines = [f"model runs with code {code} held"]
    lines += calib.held_lines(setup, code, state)
    lines += [
        # KLU breaks .noise
        ".options sparse",
        ".control",
        "set num_threads=1",
    ]
    for step_code, prefix in zip(step_codes(code), ("low", "high")):
        lines += calib.alter_code_lines(step_code, vdd)
        lines += ["op"] + echo_op(prefix)
    lines += calib.alter_code_lines(code, vdd)
    lines += ["op"] + echo_op("held")
    lines += [
        f"noise v(vref) vsup dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
        # a noise run leaves its totals current and its spectrum just before them
        "setplot previous",
        "wrdata model_noise.dat onoise_spectrum",
        ".endc",
        ".end",
    ]
    return lines


# pnp and resistor units alone

BLOCK_VECTORS = (["temperature_now", "v(ru)"]
                 + [f"v(qe{index})" for index in range(len(PNP_CURRENTS))]
                 + [f"i(vqb{index})" for index in range(len(PNP_CURRENTS))])


def block_deck(setup):
    """pnp units at fixed emitter currents and a resistor unit at a fixed current, kept
    out of the loop deck so that they can't change its path to an operating point."""
    _, width, length = device_size(ROOT / "ip" / "bgr_core.spice", "XR1")
    lines = ["model block runs", f".include {setup['header']}"]
    for index, current in enumerate(PNP_CURRENTS):
        lines += [
            f"Iqe{index} 0 qe{index} dc {current:g}",
            f"Vqb{index} qb{index} 0 0",
            f"XQ{index} 0 qb{index} qe{index} sky130_fd_pr__pnp_05v5_W3p40L3p40",
        ]
    lines += [
        f"Iru 0 ru dc {RESISTOR_CURRENT:g} ac 1",
        f"XRU ru 0 0 sky130_fd_pr__res_high_po w={width:g} l={length:g}",
        calib.TIGHT,
        ".options sparse",
        ".control",
        "set num_threads=1",
        "noise v(ru) iru dec 1 1 10",
        "setplot previous",
        "let resistor_noise = onoise_spectrum[0]",
        'echo "resistor_noise = $&resistor_noise"',
        "set appendwrite",
        f"foreach temperature {' '.join(f'{t:g}' for t in BLOCK_TEMPS)}",
        "  option temp=$temperature",
        "  op",
        "  let temperature_now = $temperature",
        "  wrdata model_blocks.dat " + " ".join(BLOCK_VECTORS),
        "end",
        ".endc",
        ".end",
    ]
    return lines


def read_blocks(path):
    """Temperature, the resistor unit's resistance, each pnp unit's VBE and base current."""
    names = [f"column{index}" for index in range(len(BLOCK_VECTORS))]
    data = measure.read_wrdata(path, names)
    table = measure.finite(np.column_stack([data[name] for name in names]), "block runs")
    if table.shape[0] != len(BLOCK_TEMPS) or not np.allclose(table[:, 0], BLOCK_TEMPS):
        raise measure.MeasureError(f"block runs at {table[:, 0]}, not {BLOCK_TEMPS}")
    count = len(PNP_CURRENTS)
    return {
        "temp": table[:, 0],
        "resistor": table[:, 1] / RESISTOR_CURRENT,
        "vbe": table[:, 2:2 + count],
        "base": np.abs(table[:, 2 + count:2 + 2 * count]),
    }


def block_models(blocks):
    """pnp unit and resistor unit fitted to the block runs."""
    temps = np.repeat(blocks["temp"], len(PNP_CURRENTS))
    currents = np.tile(PNP_CURRENTS, len(blocks["temp"]))
    try:
        pnp, fit_residual = model.fit_pnp(temps, currents, blocks["vbe"].ravel())
        unit = model.fit_resistor(blocks["temp"], blocks["resistor"])
    except model.ModelError as error:
        raise measure.MeasureError(f"block fit: {error}") from error
    return pnp, unit, fit_residual


def beta_at(blocks, temp):
    """IE/IB - 1 of the middle pnp current, interpolated to a temperature."""
    middle = len(PNP_CURRENTS) // 2
    base = float(np.interp(temp, blocks["temp"], blocks["base"][:, middle]))
    current = PNP_CURRENTS[middle]
    if not 0 < base < current:
        raise measure.MeasureError(f"pnp base current {base:g} A is not a forward transistor's")
    return current / base - 1


def resistor_noise_check(density, resistance, temp):
    """Fails unless the resistor unit shows its 4kTR noise, so the poly resistors are live
    in .noise."""
    expected = math.sqrt(4 * model.BOLTZMANN * float(model.kelvin(temp)) * resistance)
    if not 0.9 < density / expected < 1.1:
        raise measure.MeasureError(
            f"resistor unit noise {density:.4g} V/rtHz, 4kTR gives {expected:.4g}: "
            "poly resistors are silent in .noise")
    return density / expected


# figures

def vref_error_mv(model_vref, transistor_vref):
    """Worst model error against the transistors over temperature, in mV."""
    model_vref = measure.finite(model_vref, "model VREF")
    transistor_vref = measure.finite(transistor_vref, "transistor VREF")
    if model_vref.shape != transistor_vref.shape:
        raise measure.MeasureError("model and transistor VREF differ in length")
    return measure.worst_magnitude(model_vref - transistor_vref) * 1e3


def model_figures(corner_temp, code, values, sweep, steps, blocks, noise, resistor_noise):
    """Every figure of the bench, from the parsed transistor runs."""
    temps = np.array(sweep["temp"], dtype=float)
    transistor_vref = np.array(sweep["vref"], dtype=float)
    vos = np.array(sweep["vos"], dtype=float)
    vos_mid = values["mid_va"] - values["mid_vb"]

    low, high = step_codes(code)
    step_vos = np.array([steps["low_vos"], steps["high_vos"]])
    lsb = (step_vos[0] - step_vos[1]) / (high - low)
    if not 0.02e-3 < lsb < 2e-3:
        raise measure.MeasureError(f"trim step {lsb * 1e3:.4f} mV at the input is implausible")
    transistor_gain = (steps["high_vref"] - steps["low_vref"]) / (step_vos[0] - step_vos[1])

    pnp, unit, fit_residual = block_models(blocks)
    resistance = float(unit.resistance(corner_temp))
    resistor_noise_check(resistor_noise, resistance, corner_temp)
    try:
        # VREF against temperature with the transistors' own offset term
        curve = model.solve_loop(pnp, unit, temps, vos)
        fixed = model.solve_loop(pnp, unit, temps, steps["held_vos"])
        shifted = model.solve_loop(pnp, unit, corner_temp, step_vos)
        model_gain = (shifted["vref"][1] - shifted["vref"][0]) / (step_vos[0] - step_vos[1])

        # calibrated spread, mismatch only
        sigmas = mismatch_sigmas(resistance, corner_temp)
        parts = model.calibrated_parts(pnp, unit, corner_temp, sigmas, vos_mid, lsb,
                                       beta_at(blocks, corner_temp), DRAWS, SEED)
        return {
            "error_mv": vref_error_mv(curve["vref"], transistor_vref),
            "vref_3sigma_pct": model.spread_3sigma_pct(parts["vref"]),
            "noise_uvrms": model.noise_estimate_uvrms(*noise, *NOISE_BAND),
            "code_model": int(model.sar_search(vos_mid, lsb)),
            "error_fixed_offset_mv": vref_error_mv(fixed["vref"], transistor_vref),
            "lsb_mv": lsb * 1e3,
            "offset_gain": transistor_gain,
            "offset_gain_model": model_gain,
            "offset_sigma_mv": sigmas.offset_v * 1e3,
            "residual_sigma_mv": float(np.std(parts["residual"]) * 1e3),
            "pnp_fit_uv": fit_residual * 1e6,
            "unit_kohm": resistance / 1e3,
        }
    except model.ModelError as error:
        raise measure.MeasureError(f"model: {error}") from error


def main():
    setup = calib.environment()
    corner_temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    folder = setup["folder"]

    # transistors: calibrate, hold, sweep
    code, state = calib.calibrate(setup)
    values, sweep = calib.held_analyses(setup, code, state)
    measure.check_vref(values["mid_vref"], calib.UNTRIMMED_WINDOW)
    for value in [values["trimmed_vref"], *sweep["vref"]]:
        measure.check_vref(value)

    # trim step, noise and VA - VB at the held code, then the blocks alone
    for name in ("model_noise.dat", "model_blocks.dat"):
        (folder / name).unlink(missing_ok=True)
    text = calib.run_ngspice(folder, "model_loop", loop_deck(setup, code, state))
    steps = measure.read_figures(
        text, [f"{prefix}_{name}" for prefix in ("low", "high", "held") for name in ("vref", "vos")])
    for value in [steps["low_vref"], steps["high_vref"], steps["held_vref"]]:
        measure.check_vref(value)
    noise = measure.read_wrdata(folder / "model_noise.dat", ["onoise"])
    text = calib.run_ngspice(folder, "model_blocks", block_deck(setup))
    resistor_noise = measure.read_figures(text, ["resistor_noise"])["resistor_noise"]
    blocks = read_blocks(folder / "model_blocks.dat")

    figures = model_figures(corner_temp, code, values, sweep, steps, blocks,
                            (noise["scale"], noise["onoise"]), resistor_noise)
    print(f"error_mv = {figures.pop('error_mv'):.6g}")
    print(f"vref_3sigma_pct = {figures.pop('vref_3sigma_pct'):.6g}")
    print("noise_uvrms is an estimate: 0.1 to 10 Hz, integrated from .noise at the held code")
    print(f"noise_uvrms = {figures.pop('noise_uvrms'):.6g}")
    print(f"code = {code}")
    print(f"vref_v = {values['trimmed_vref']:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, subprocess.TimeoutExpired) as error:
        sys.exit(f"model: {error}")
