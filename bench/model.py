"""Model bench: the transistors calibrated and held at the corner, the model beside them."""

import dataclasses
import json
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

from bench import circuit, measure  # noqa: E402
from model import bgr_model as model  # noqa: E402
from model import lvout_model  # noqa: E402

# block runs
BLOCK_TEMPS = (0.0, 27.0, 85.0)
PNP_CURRENTS = (0.15e-6, 0.5e-6, 2.0e-6)
RESISTOR_CURRENT = 1e-6

# trim step from codes either side of the held one, closed loop, VREF kept inside its window
STEP_SPAN = 6

NOISE_BAND = (0.1, 10.0)
DRAWS = 1000
SEED = 1


# netlist devices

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


def subcircuits(text):
    """Ports and instance lines of every .subckt in a netlist, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, name = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = {"ports": [word for word in words[2:] if "=" not in word], "body": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            cells[name]["body"].append(words)
    return cells


def kit_devices(text, cell, prefix):
    """Every kit MOSFET inside an instance of a cell, through the cell's own subcircuits, with
    the ngspice path of its model instance and its nets as the cell names them."""
    cells = subcircuits(text)
    if cell not in cells:
        raise measure.MeasureError(f"no .subckt {cell} in the netlist")
    devices = []

    def walk(name, path, nets):
        for words in cells[name]["body"]:
            if not words[0].lower().startswith("x"):
                continue
            plain = [word for word in words[1:] if "=" not in word]
            kind = plain[-1]
            pins = [nets.get(pin, f"{path}{pin}") for pin in plain[:-1]]
            if kind in cells:
                walk(kind, f"{path}{words[0]}.".lower(), dict(zip(cells[kind]["ports"], pins)))
                continue
            if not (kind.startswith("sky130_fd_pr__") and "fet" in kind and len(pins) == 4):
                continue
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            try:
                size = {key: float(parameters.get(key, "1")) for key in ("w", "l", "mult")}
            except ValueError as error:
                raise measure.MeasureError(f"{words[0]} in {name}: {error}") from error
            devices.append({
                "path": f"@m.{prefix}.{path}{words[0]}.m{kind}".lower(),
                "type": kind[len("sky130_fd_pr__"):],
                "drain": pins[0], "gate": pins[1], "source": pins[2],
                **size,
            })

    walk(cell, "", {port: port for port in cells[cell]["ports"]})
    return devices


# matched groups of bgr_opamp, each probed at the corner
ROLES = ("pair_va", "pair_inm", "load_out1", "load_diode", "unit", "half")


def opamp_groups(devices):
    """Pair and load sides, DAC units and the half-unit of bgr_opamp, found by their nets so
    that the schematic and the extracted netlist read alike."""
    def far_end(device, net):
        return device["source"] if device["drain"] == net else device["drain"]

    groups = {role: [] for role in ROLES}
    reference = []
    for device in devices:
        ends = (device["drain"], device["source"])
        if device["type"] == "nfet_01v8_lvt" and "tail" in ends and device["gate"] in ("va", "inm"):
            groups[f"pair_{device['gate']}"].append(device)
        elif device["type"] == "pfet_01v8" and device["gate"] == "diode" and "vdd" in ends:
            side = far_end(device, "vdd")
            if side in ("out1", "diode"):
                groups[f"load_{side}"].append(device)
        elif device["gate"] == "idac" and "idac" in ends:
            reference.append(device)
    if not reference:
        raise measure.MeasureError("bgr_opamp: no DAC reference diode on idac")
    unit_size = (reference[0]["w"], reference[0]["l"])
    for device in devices:
        if device["gate"] == "idac" and "idac" not in (device["drain"], device["source"]):
            same = (device["w"], device["l"]) == unit_size
            groups["unit" if same else "half"].append(device)

    counts = {role: len(group) for role, group in groups.items()}
    if (min(counts.values()) == 0 or counts["unit"] != model.CODES - 1 or counts["half"] != 1
            or counts["pair_va"] != counts["pair_inm"] or counts["load_out1"] != counts["load_diode"]):
        raise measure.MeasureError(f"bgr_opamp: device groups {counts}")
    return groups


def side_area(group):
    """Device type and W L of one matched side, every finger counted."""
    types = {device["type"] for device in group}
    if len(types) != 1:
        raise measure.MeasureError(f"one side mixes {sorted(types)}")
    return types.pop(), sum(device["w"] * device["l"] * device["mult"] for device in group)


def mismatch_sigmas(groups, devices, unit_resistance):
    """Sigmas from the kit's mismatch coefficients, the sizes in the netlists and the gm of
    the op-amp block run at the corner."""
    pair_type, pair_area = side_area(groups["pair_va"])
    load_type, load_area = side_area(groups["load_out1"])
    pair_sigma = model.vth_sigma(pair_type, pair_area, 1.0)
    load_sigma = model.vth_sigma(load_type, load_area, 1.0) * devices["load_gm"] / devices["pair_gm"]
    offset = math.sqrt(2 * pair_sigma ** 2 + 2 * load_sigma ** 2)

    unit_type, unit_area = side_area(groups["unit"][:1])
    half_type, half_area = side_area(groups["half"])
    _, resistor_width, resistor_length = device_size(ROOT / "ip" / "bgr_core.spice", "XR1")
    return model.Sigmas(
        offset_v=offset,
        resistor=model.resistor_sigma(resistor_width, resistor_length, unit_resistance),
        pnp_is=model.PNP_IS_MISMATCH,
        pnp_bf=model.PNP_BF_MISMATCH,
        dac_unit=devices["unit_gm_id"] * model.vth_sigma(unit_type, unit_area, 1.0),
        dac_half=devices["half_gm_id"] * model.vth_sigma(half_type, half_area, 1.0),
    )


# op-amp block run

BLOCK_CODES = ("mid", "low", "high", "held")

# gain of the servo from the output's error to VB, so the output sits within VA - VB / 100
# of its target
SERVO_GAIN = 100
TARGET_TOLERANCE = 1e-3


def loop_targets(pnp, unit, temps, r2_extra=0.0):
    """Closed-loop VA, VREF and core current of the model with no offset, which set the
    op-amp block's common mode, output level and load."""
    try:
        loop = model.solve_loop(pnp, unit, np.asarray(temps, dtype=float), r2_extra=r2_extra)
    except model.ModelError as error:
        raise measure.MeasureError(f"model: {error}") from error
    return {"temp": list(temps), "va": loop["va"], "vref": loop["vref"],
            "current": loop["i1"] + loop["i2"]}


def top_instance(cell, renamed, top=ROOT / "ip" / "bgr_top.spice"):
    """The instance line of a block as bgr_top wires it, with the logic pins taken straight
    from the bench instead of the kit buffers and some nets renamed."""
    cells = subcircuits(pathlib.Path(top).read_text())
    lines = [words for words in cells.get("bgr_top", {"body": []})["body"]
             if words[-1] == cell and words[0].lower().startswith("x")]
    if len(lines) != 1:
        raise measure.MeasureError(f"bgr_top places {cell} {len(lines)} times")
    names = {"vss": "0", "cal_a": "cal", **{f"trim{bit}_a": f"trim{bit}" for bit in range(6)}}
    names.update(renamed)
    words = lines[0]
    return " ".join([words[0]] + [names.get(net, net) for net in words[1:-1]] + [cell])


def opamp_deck(setup, codes, targets, groups):
    """bgr_opamp with its trim DAC and bgr_bias alone, cal low. VA is held at the loop's
    common mode, VB servoed until the output sits at the loop's VREF with the core's current
    drawn from it, at each temperature and code. The first temperature is the corner's, where
    the devices' operating points are printed at the held code."""
    vdd = setup["vdd"]
    lines = [
        "op-amp block with bias, cal low, code " + ", ".join(str(codes[name]) for name in BLOCK_CODES),
        f".include {setup['header']}",
        f".include {setup['netlist']}",
        circuit.TIGHT,
        f"Vsup vdd 0 {vdd}",
        "",
        "* bias block as in bgr_top, each output through an ammeter",
        top_instance("bgr_bias", {"ibias_tail": "tail_bias", "ibias_out": "out_bias",
                                  "idac": "dac_bias"}),
        "Vtail tail_bias ibias_tail 0",
        "Vout out_bias ibias_out 0",
        "Vdac dac_bias idac 0",
        "",
        "* logic pins through 1 kOhm, cal low",
        "Vhcal hcal 0 0",
        "Rhcal hcal cal 1k",
    ]
    for bit in range(5, -1, -1):
        level = vdd if codes["held"] >> bit & 1 else 0
        lines += [f"Vh{bit} h{bit} 0 {level}", f"Rh{bit} h{bit} trim{bit} 1k"]
    lines += [
        top_instance("bgr_opamp", {}),
        "",
        "* VA at the common mode, VB from the servo",
        f"Vva va 0 {targets['va'][0]:.6f}",
        f"Vtarget target 0 {targets['vref'][0]:.6f}",
        f"Eservo vb va vref target {SERVO_GAIN}",
        "",
        "* output load: 2 pF MIM, the core's current and the low-voltage output, off as in the",
        "* calib bench, whose divider stays on VREF",
        "Xload vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6",
        f"Iload vref 0 {targets['current'][0]:.6e}",
        "Vlv lv_en 0 0",
        top_instance("bgr_lvout", {}),
        "Rload vref_lv 0 410k",
        f".nodeset v(vref)={targets['vref'][0]:.6f} v(vb)={targets['va'][0]:.6f}",
        ".control",
        "set num_threads=1",
    ]
    for index, temp in enumerate(targets["temp"]):
        lines += [
            f"option temp={temp:g}",
            f"alter vva dc = {targets['va'][index]:.6f}",
            f"alter vtarget dc = {targets['vref'][index]:.6f}",
            f"alter iload dc = {targets['current'][index]:.6e}",
        ]
        for number, name in enumerate(BLOCK_CODES):
            lines += circuit.alter_code_lines(codes[name], vdd)
            lines += ["op",
                      "let block_vos = v(va) - v(vb)",
                      "let block_vref = v(vref)",
                      f'echo "block_point {index} {number} $&block_vos $&block_vref"']
        if index:
            continue
        for name in ("tail", "out", "dac"):
            lines += [f"let bias_{name} = i(v{name})", f'echo "bias_{name} = $&bias_{name}"']
        for number, role in enumerate(ROLES):
            for device in groups[role]:
                lines += [f"let device_id = {device['path']}[id]",
                          f"let device_gm = {device['path']}[gm]",
                          f'echo "device_point {number} $&device_id $&device_gm"']
    lines += [".endc", ".end"]
    return lines


# low-voltage output at the corner

LVOUT = ROOT / "ip" / "bgr_lvout.spice"

# The buffer's offset: the pair, and every device whose current error lands on the pair's
# drains (the mirror with its self-cascodes and the bleed sources).
LVOUT_OFFSET_DEVICES = ("XIP", "XIM", "XLD", "XLDC", "XLO", "XLOC", "XBA", "XBB")


def divider_units(path=LVOUT):
    """Segments of the divider above and below the buffer's tap, and the segment's size."""
    cells = subcircuits(pathlib.Path(path).read_text())
    body = cells.get("bgr_lvout", {"body": []})["body"]
    chain = [words for words in body if words[0].upper().startswith("XRD")]
    names = [words[0] for words in chain]
    above = [index for index, words in enumerate(chain) if "tap" in words[1:3]]
    if not chain or len(above) != 2:
        raise measure.MeasureError(f"{path}: no divider with one tap")
    _, width, length = device_size(path, names[0])
    if any(device_size(path, name)[1:] != (width, length) for name in names):
        raise measure.MeasureError(f"{path}: divider segments differ in size")
    return above[1], len(chain) - above[1], width, length


def lvout_deck(setup, vref):
    """bgr_lvout on, with bgr_bias for its kick line and VREF from a source at the loop's
    level. The buffer's devices and the divider at the corner temperature."""
    vdd = setup["vdd"]
    lines = [
        "low-voltage output with bias, lv_en high",
        f".include {setup['header']}",
        f".include {setup['netlist']}",
        circuit.TIGHT,
        f"Vsup vdd 0 {vdd}",
        "Vcal cal 0 0",
        top_instance("bgr_bias", {"vref": "hold"}),
        "Vhold hold 0 0",
        "Vtail ibias_tail 0 0",
        "Vout ibias_out 0 0",
        "Vdac idac 0 0",
        f"Vref vref 0 {vref:.6f}",
        f"Vlv lv_en 0 {vdd}",
        top_instance("bgr_lvout", {}),
        "Rload vref_lv 0 410k",
        ".control",
        "set num_threads=1",
        "op",
        "let lv_ratio = v(vref_lv) / v(vref)",
        "let divider_ratio = v(xlv.tap) / v(vref)",
        "let divider_current = -i(vref)",
        'echo "lv_ratio = $&lv_ratio"',
        'echo "divider_ratio = $&divider_ratio"',
        'echo "divider_current = $&divider_current"',
    ]
    for number, name in enumerate(LVOUT_OFFSET_DEVICES):
        kind, _, _ = device_size(LVOUT, name)
        lines += [f"let device_gm = @m.xlv.{name.lower()}.msky130_fd_pr__{kind}[gm]",
                  f'echo "lvout_point {number} $&device_gm"']
    lines += [".endc", ".end"]
    return lines


def read_lvout(text):
    """Output ratio, divider current and each offset device's gm from the lvout run."""
    figures = measure.read_figures(text, ["lv_ratio", "divider_ratio", "divider_current"])
    points = measure.read_points(text, "lvout_point", 2)
    if [int(number) for number, _ in points] != list(range(len(LVOUT_OFFSET_DEVICES))):
        raise measure.MeasureError("lvout run: device points missing or out of order")
    gms = [gm for _, gm in points]
    if not all(gm > 0 for gm in gms):
        raise measure.MeasureError(f"lvout run: a device has no gm ({gms})")
    if not 0.5 < figures["lv_ratio"] < 0.8 or not figures["divider_current"] > 0:
        raise measure.MeasureError(f"lvout run: ratio {figures['lv_ratio']:g}, divider "
                                   f"{figures['divider_current']:g} A, buffer or divider dead")
    return {**figures, "gm": dict(zip(LVOUT_OFFSET_DEVICES, gms))}


def lvout_sigmas(lvout, vref):
    """Relative sigma of the divider's ratio and the buffer's input offset in volts."""
    above, below, width, length = divider_units()
    segment = vref / lvout["divider_current"] / (above + below)
    ratio = lvout_model.divider_ratio_sigma(above, below, width, length, segment)
    gm_input = (lvout["gm"]["XIP"] + lvout["gm"]["XIM"]) / 2
    devices = [(*device_size(LVOUT, name), lvout["gm"][name]) for name in LVOUT_OFFSET_DEVICES]
    return ratio, lvout_model.offset_sigma(devices, gm_input)


def read_opamp(text, targets, groups):
    """Closed-loop offsets of the block by temperature and code, and the device figures at
    the corner. Every point must be there once, with the output at its target."""
    count = len(targets["temp"])
    offsets = np.full((count, len(BLOCK_CODES)), np.nan)
    for index, number, vos, vref in measure.read_points(text, "block_point", 4):
        index, number = int(index), int(number)
        if not (0 <= index < count and 0 <= number < len(BLOCK_CODES)) or np.isfinite(offsets[index, number]):
            raise measure.MeasureError(f"op-amp block point {index} {number} out of place")
        if abs(vref - targets["vref"][index]) > TARGET_TOLERANCE:
            raise measure.MeasureError(
                f"op-amp block output {vref:.4f} V at {targets['temp'][index]:g} C, "
                f"target {targets['vref'][index]:.4f} V: the servo lost it")
        offsets[index, number] = vos
    if not np.all(np.isfinite(offsets)):
        raise measure.MeasureError(f"op-amp block: {int(np.sum(np.isnan(offsets)))} points missing")

    bias = measure.read_figures(text, ["bias_tail", "bias_out", "bias_dac"])
    sums = {role: [0.0, 0.0, 0] for role in ROLES}
    for number, current, gm in measure.read_points(text, "device_point", 3):
        role = ROLES[int(number)]
        sums[role][0] += abs(current)
        sums[role][1] += gm
        sums[role][2] += 1
    for role in ROLES:
        if sums[role][2] != len(groups[role]):
            raise measure.MeasureError(
                f"op-amp block: {sums[role][2]} operating points for {len(groups[role])} {role} devices")
        if not sums[role][0] > 0 or not sums[role][1] > 0:
            raise measure.MeasureError(f"op-amp block: {role} carries no current")
    if not bias["bias_dac"] > 1e-9:
        raise measure.MeasureError(f"op-amp block: idac {bias['bias_dac']:g} A, bias block dead")

    def side(role):
        return sums[role][0], sums[role][1]

    pair = [side("pair_va"), side("pair_inm")]
    load = [side("load_out1"), side("load_diode")]
    unit_current, unit_gm, unit_count = sums["unit"]
    devices = {
        "pair_current": np.mean([current for current, _ in pair]),
        "pair_gm": np.mean([gm for _, gm in pair]),
        "load_current": np.mean([current for current, _ in load]),
        "load_gm": np.mean([gm for _, gm in load]),
        "unit_current": unit_current / unit_count,
        "unit_gm_id": unit_gm / unit_current,
        "half_current": sums["half"][0],
        "half_gm_id": sums["half"][1] / sums["half"][0],
        "bias": bias,
    }
    return {name: offsets[:, number] for number, name in enumerate(BLOCK_CODES)}, devices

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
    lines += circuit.held_lines(setup, code, state)
    lines += [
        # KLU breaks .noise
        ".options sparse",
        ".control",
        "set num_threads=1",
    ]
    for step_code, prefix in zip(step_codes(code), ("low", "high")):
        lines += circuit.alter_code_lines(step_code, vdd)
        lines += ["op"] + echo_op(prefix)
    lines += circuit.alter_code_lines(code, vdd)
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
    _, fraction_width, fraction_length = device_size(ROOT / "ip" / "bgr_core.spice", "XR2af")
    lines += [
        f"Iru 0 ru dc {RESISTOR_CURRENT:g} ac 1",
        f"XRU ru 0 0 sky130_fd_pr__res_high_po w={width:g} l={length:g}",
        f"Irf 0 rf dc {RESISTOR_CURRENT:g}",
        f"XRF rf 0 0 sky130_fd_pr__res_high_po w={fraction_width:g} l={fraction_length:g}",
        circuit.TIGHT,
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
        "  let fraction_now = v(rf) / v(ru)",
        '  echo "fraction_point $temperature $&fraction_now"',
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


def read_fraction(text):
    """The short R2 segment against the resistor unit, at each block temperature."""
    points = measure.read_points(text, "fraction_point", 2)
    temps = [point[0] for point in points]
    if temps != list(BLOCK_TEMPS):
        raise measure.MeasureError(f"fraction segment at {temps}, not {list(BLOCK_TEMPS)}")
    ratios = measure.finite([point[1] for point in points], "fraction segment")
    if not np.all((0 < ratios) & (ratios < 1)):
        raise measure.MeasureError(f"fraction segment {ratios} of a unit is not a short segment")
    return {"temp": np.array(temps), "ratio": ratios}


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


def block_lsb(offsets, codes):
    """Trim step at the input from the block's offsets at the low and high codes."""
    lsb = (np.asarray(offsets["low"]) - np.asarray(offsets["high"])) / (codes["high"] - codes["low"])
    if not np.all((0.02e-3 < lsb) & (lsb < 2e-3)):
        raise measure.MeasureError(f"trim step {np.min(lsb) * 1e3:.4f} to {np.max(lsb) * 1e3:.4f} mV "
                                   "at the input is implausible")
    return lsb


def model_figures(corner_temp, code, sweep, steps, fits, block, noise, lvout):
    """Every figure of the bench. The model's offset, trim step and mid-code offset come from
    the op-amp block run, whose first point is at the corner temperature and the rest at the
    temperatures of the transistors' sweep."""
    pnp, unit, fit_residual, blocks, resistor_noise, r2_extra = fits
    offsets, devices, codes = block
    temps = np.array(sweep["temp"], dtype=float)
    transistor_vref = np.array(sweep["vref"], dtype=float)
    loop_vos = np.array(sweep["vos"], dtype=float)
    corner = {name: values[0] for name, values in offsets.items()}
    swept = {name: np.asarray(values[1:]) for name, values in offsets.items()}
    if swept["held"].shape != temps.shape:
        raise measure.MeasureError("op-amp block run and transistor sweep differ in temperatures")

    lsb = float(block_lsb(corner, codes))
    loop_low, loop_high = step_codes(code)
    loop_lsb = (steps["low_vos"] - steps["high_vos"]) / (loop_high - loop_low)
    transistor_gain = (steps["high_vref"] - steps["low_vref"]) / (steps["low_vos"] - steps["high_vos"])

    resistance = float(unit.resistance(corner_temp))
    resistor_noise_check(resistor_noise, resistance, corner_temp)
    try:
        # VREF against temperature with the block's offset at the held code
        curve = model.solve_loop(pnp, unit, temps, swept["held"], r2_extra=r2_extra)
        fixed = model.solve_loop(pnp, unit, temps, corner["held"], r2_extra=r2_extra)
        shifted = model.solve_loop(pnp, unit, corner_temp, np.array([corner["low"], corner["high"]]),
                                   r2_extra=r2_extra)
        model_gain = (shifted["vref"][1] - shifted["vref"][0]) / (corner["low"] - corner["high"])

        # calibrated spread, mismatch only
        sigmas = mismatch_sigmas(devices["groups"], devices, resistance)
        parts = model.calibrated_parts(pnp, unit, corner_temp, sigmas, corner["mid"], lsb,
                                       beta_at(blocks, corner_temp), DRAWS, SEED, r2_extra)
        # low-voltage output: the divider's ratio and the buffer's offset on each part
        vref_corner = float(np.interp(corner_temp, temps, transistor_vref))
        ratio_sigma, buffer_sigma = lvout_sigmas(lvout, vref_corner)
        rng = np.random.default_rng(SEED + 1)
        vref_lv = (parts["vref"] * lvout["lv_ratio"] * (1 + rng.normal(0, ratio_sigma, DRAWS))
                   + rng.normal(0, buffer_sigma, DRAWS))
        figures = {
            "error_mv": vref_error_mv(curve["vref"], transistor_vref),
            "vref_3sigma_pct": model.spread_3sigma_pct(parts["vref"]),
            "noise_uvrms": model.noise_estimate_uvrms(*noise, *NOISE_BAND),
            "code_model": int(model.sar_search(corner["mid"], lsb)),
            "error_fixed_offset_mv": vref_error_mv(fixed["vref"], transistor_vref),
            "block_offset_error_uv": measure.worst_magnitude(swept["held"] - loop_vos) * 1e6,
            "vos_block_held_mv": corner["held"] * 1e3,
            "vos_block_mid_mv": corner["mid"] * 1e3,
            "lsb_mv": lsb * 1e3,
            "lsb_loop_mv": loop_lsb * 1e3,
            "offset_gain": transistor_gain,
            "offset_gain_model": model_gain,
            "offset_sigma_mv": sigmas.offset_v * 1e3,
            "residual_sigma_mv": float(np.std(parts["residual"]) * 1e3),
            "pair_current_ua": devices["pair_current"] * 1e6,
            "load_current_ua": devices["load_current"] * 1e6,
            "dac_unit_na": devices["unit_current"] * 1e9,
            "pair_gm_id": devices["pair_gm"] / devices["pair_current"],
            "load_gm_id": devices["load_gm"] / devices["load_current"],
            "dac_unit_gm_id": devices["unit_gm_id"],
            "pnp_fit_uv": fit_residual * 1e6,
            "unit_kohm": resistance / 1e3,
            "r2_extra_units": r2_extra,
            "vref_lv_v": vref_corner * lvout["lv_ratio"],
            "vref_lv_3sigma_pct": model.spread_3sigma_pct(vref_lv),
            "lv_divider_sigma_pct": ratio_sigma * 100,
            "lv_buffer_offset_sigma_mv": buffer_sigma * 1e3,
        }
    except model.ModelError as error:
        raise measure.MeasureError(f"model: {error}") from error
    parameters = {
        "corner_temp": float(corner_temp),
        "code": int(code),
        "pnp": dataclasses.asdict(pnp),
        "resistor": dataclasses.asdict(unit),
        "r2_extra": float(r2_extra),
        "sigmas": dataclasses.asdict(sigmas),
        "beta_temp": [float(value) for value in blocks["temp"]],
        "beta": [float(beta_at(blocks, value)) for value in blocks["temp"]],
        "lsb": lsb,
        "vos_mid": float(corner["mid"]),
        "temps": temps.tolist(),
        "transistor_vref": transistor_vref.tolist(),
        "vos_held": swept["held"].tolist(),
        "vos_mid_swept": swept["mid"].tolist(),
        "lsb_swept": block_lsb(swept, codes).tolist(),
        "draws": DRAWS,
        "seed": SEED,
    }
    return figures, parameters


def main():
    setup = circuit.environment()
    corner_temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    folder = setup["folder"]

    # transistors: calibrate, hold, sweep
    code, state = circuit.calibrate(setup)
    values, sweep, _ = circuit.held_analyses(setup, code, state)
    measure.check_vref(values["mid_vref"], circuit.UNTRIMMED_WINDOW)
    for value in [values["trimmed_vref"], *sweep["vref"]]:
        measure.check_vref(value)

    # trim step, noise and VA - VB at the held code
    for name in ("model_noise.dat", "model_blocks.dat", "model_parameters.json"):
        (folder / name).unlink(missing_ok=True)
    text = circuit.run_ngspice(folder, "model_loop", loop_deck(setup, code, state))
    steps = measure.read_figures(
        text, [f"{prefix}_{name}" for prefix in ("low", "high", "held") for name in ("vref", "vos")])
    for value in [steps["low_vref"], steps["high_vref"], steps["held_vref"]]:
        measure.check_vref(value)
    noise = measure.read_wrdata(folder / "model_noise.dat", ["onoise"])

    # pnp and resistor units alone
    text = circuit.run_ngspice(folder, "model_blocks", block_deck(setup))
    resistor_noise = measure.read_figures(text, ["resistor_noise"])["resistor_noise"]
    blocks = read_blocks(folder / "model_blocks.dat")
    pnp, unit, fit_residual = block_models(blocks)
    fraction = read_fraction(text)
    r2_extra = float(np.interp(corner_temp, fraction["temp"], fraction["ratio"]))

    # op-amp block at the model's closed-loop levels
    low, high = step_codes(code)
    codes = {"held": code, "mid": model.MID_CODE, "low": low, "high": high}
    groups = opamp_groups(kit_devices(pathlib.Path(setup["netlist"]).read_text(), "bgr_opamp", "xamp"))
    targets = loop_targets(pnp, unit, [corner_temp] + list(sweep["temp"]), r2_extra)
    text = circuit.run_ngspice(folder, "model_opamp", opamp_deck(setup, codes, targets, groups))
    offsets, devices = read_opamp(text, targets, groups)
    devices["groups"] = groups

    # low-voltage output's buffer and divider at the corner
    text = circuit.run_ngspice(folder, "model_lvout", lvout_deck(setup, values["trimmed_vref"]))
    lvout = read_lvout(text)

    figures, parameters = model_figures(
        corner_temp, code, sweep, steps, (pnp, unit, fit_residual, blocks, resistor_noise, r2_extra),
        (offsets, devices, codes), (noise["scale"], noise["onoise"]), lvout)
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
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
