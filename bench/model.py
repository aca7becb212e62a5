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


def kit_devices(text, cell, prefix, kinds=("fet",)):
    """Every kit MOSFET (or other kit device named in kinds: "pnp", "res_high_po") inside an
    instance of a cell, through the cell's own subcircuits, with the ngspice path of its model
    instance and its nets as the cell names them."""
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
            if kind.startswith("sky130_fd_sc_"):
                continue
            if kind in cells:
                walk(kind, f"{path}{words[0]}.".lower(), dict(zip(cells[kind]["ports"], pins)))
                continue
            if not kind.startswith("sky130_fd_pr__"):
                continue
            family = next((family for family in kinds if family in kind), None)
            if family is None or (family == "fet") != (len(pins) == 4):
                continue
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            try:
                size = {key: float(parameters.get(key, "1")) for key in ("w", "l", "mult")}
            except ValueError as error:
                raise measure.MeasureError(f"{words[0]} in {name}: {error}") from error
            letter = {"fet": "m", "pnp": "q", "res_high_po": "r"}[family]
            instance = f"{path}{words[0]}".lower()
            model_path = (f"@r.{prefix}.{instance}.rbody" if family == "res_high_po"
                          else f"@{letter}.{prefix}.{instance}.{letter}{kind}".lower())
            devices.append({
                "path": model_path,
                "family": family,
                "type": kind[len("sky130_fd_pr__"):],
                "drain": pins[0], "gate": pins[1], "source": pins[2] if len(pins) > 2 else "",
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


def loop_targets(pnp, unit, temps, correction=model.NO_CORRECTION):
    """Closed-loop VA, VREF and core current of the model with no offset, which set the
    op-amp block's common mode, output level and load. The core's current is what its two R2
    strings carry from VREF."""
    temps = np.asarray(temps, dtype=float)
    try:
        loop = model.corrected_loop(pnp, unit, temps, correction)
    except model.ModelError as error:
        raise measure.MeasureError(f"model: {error}") from error
    r2 = (model.R2_UNITS + correction.r2_extra) * unit.resistance(temps)
    current = 2 * loop["vref"] / r2 - (loop["va"] + loop["vb"]) / r2
    return {"temp": list(temps), "va": loop["va"], "vref": loop["vref"], "current": current}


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


# curvature correction: generator and sinks at the corner

CORE = ROOT / "ip" / "bgr_core.spice"

# steps of the mismatch probes: Vth of a MOSFET, IS of a pnp unit and a resistor's body
VTH_STEP = 1e-3
RELATIVE_STEP = 0.01


def core_segments(path=CORE):
    """Instance names of the core's short R1 segment and of one side's Rp segments, empty where
    the core has none. A segment string is XR1f, XRPA0, XRPA1 and so on."""
    cells = subcircuits(pathlib.Path(path).read_text())
    body = cells.get("bgr_core", {"body": []})["body"]
    names = [words[0] for words in body]
    r1 = [name for name in names if name.upper() == "XR1F"]
    rp_a = [name for name in names if name.upper().startswith("XRPA")]
    rp_b = [name for name in names if name.upper().startswith("XRPB")]
    if len(rp_a) != len(rp_b):
        raise measure.MeasureError(f"{path}: Rp has {len(rp_a)} segments at VA, {len(rp_b)} at VB")
    sizes = {device_size(path, name)[1:] for name in rp_a + rp_b}
    if len(sizes) > 1:
        raise measure.MeasureError(f"{path}: Rp segments differ in size {sorted(sizes)}")
    return r1, rp_a


def mismatch_probes(text):
    """The devices whose mismatch moves the correction: every kit device of bgr_bias and the
    MOSFETs of bgr_core (its sinks), each with the parameter to step and its sigma in units of
    that step. The core's pnps and R2/R1 strings are the model's own draws, and Rp has its own."""
    probes = []
    devices = (kit_devices(text, "bgr_bias", "xbias", ("fet", "pnp", "res_high_po"))
               + kit_devices(text, "bgr_core", "xcore"))
    for device in devices:
        if device["family"] == "fet":
            if device["type"] not in model.VTH_MISMATCH:
                raise measure.MeasureError(f"{device['path']}: no mismatch coefficient for {device['type']}")
            sigma = model.vth_sigma(device["type"], device["w"] * device["mult"], device["l"])
            probes.append({"path": device["path"], "parameter": "delvto", "step": VTH_STEP,
                           "relative": False, "sigma_steps": sigma / VTH_STEP})
        elif device["family"] == "pnp":
            probes.append({"path": device["path"], "parameter": "area", "step": RELATIVE_STEP,
                           "relative": True, "sigma_steps": model.PNP_IS_MISMATCH / RELATIVE_STEP})
        else:
            probes.append({"path": device["path"], "parameter": "r", "step": RELATIVE_STEP,
                           "relative": True, "sigma_steps": None, "w": device["w"],
                           "l": device["l"]})
    return probes


def sink_expressions(text):
    """ngspice expressions of the correction's currents into VA and VB: the drain currents of
    the core's MOSFETs that hang from each node. None for a core without sinks."""
    devices = kit_devices(text, "bgr_core", "xcore")
    sums = {}
    for node in ("va", "vb"):
        paths = [device["path"] for device in devices if device["drain"] == node]
        sums[node] = " + ".join(f"{path}[id]" for path in paths) if paths else None
    if (sums["va"] is None) != (sums["vb"] is None):
        raise measure.MeasureError("bgr_core: a correction sink at one of VA and VB only")
    return sums


def corr_deck(setup, temps, vref, probes, sinks):
    """bgr_bias and bgr_core as bgr_top wires them, VREF from a source at the transistors'
    level at each temperature, the op-amp's bias lines on diodes. The sink currents at every
    temperature, then at each block temperature with every probe stepped in turn."""
    vdd = setup["vdd"]
    lines = [
        "curvature generator and the core's sinks",
        f".include {setup['header']}",
        f".include {setup['netlist']}",
        circuit.TIGHT,
        f"Vsup vdd 0 {vdd}",
        "Vcal cal 0 0",
        top_instance("bgr_bias", {}),
        "Xtail ibias_tail ibias_tail 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "Xout ibias_out ibias_out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Xdac idac idac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 m=28 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        f"Vref vref 0 {vref[0]:.6f}",
        top_instance("bgr_core", {}),
        ".control",
        "set num_threads=1",
    ]
    echo = [f"let sink_va = {sinks['va']}", f"let sink_vb = {sinks['vb']}"]
    for temp, level in zip(temps, vref):
        lines += [f"option temp={temp:g}", f"alter vref dc = {level:.6f}", "op"] + echo
        lines += [f'echo "corr_point {temp:g} $&sink_va $&sink_vb"']
    for temp in BLOCK_TEMPS:
        lines += [f"option temp={temp:g}",
                  f"alter vref dc = {float(np.interp(temp, temps, vref)):.6f}", "op"] + echo
        lines += [f'echo "probe_point {temp:g} -1 $&sink_va $&sink_vb"']
        for number, probe in enumerate(probes):
            target = f"{probe['path']}[{probe['parameter']}]"
            changed = (f"probe_nominal * {1 + probe['step']:g}" if probe["relative"]
                       else f"probe_nominal + {probe['step']:g}")
            # An op starts a new plot, so the nominal value is kept in a variable for the way back
            lines += [f"let probe_nominal = {target}", f"let probe_changed = {changed}",
                      'set probe_value = "$&probe_nominal"', f"alter {target} = probe_changed",
                      "op"]
            lines += echo + [f'echo "probe_point {temp:g} {number} $&sink_va $&sink_vb"',
                             f"alter {target} = $probe_value"]
    for number, probe in enumerate(probes):
        if probe["parameter"] == "r":
            head = probe["path"][:-len("rbody")] + "rhead"
            lines += [f"let probe_body = {probe['path']}[r]", f"let probe_head = {head}[r]",
                      f'echo "resistor_point {number} $&probe_body $&probe_head"']
    lines += [".endc", ".end"]
    return lines


def read_corr(text, temps, probes):
    """Sink currents at each temperature, and each probe's change of them for one sigma of its
    device at each block temperature, as (devices, block temperatures) arrays."""
    points = measure.read_points(text, "corr_point", 3)
    if [point[0] for point in points] != [float(temp) for temp in temps]:
        raise measure.MeasureError("correction run: temperature points missing or out of order")
    sink_a = measure.finite([point[1] for point in points], "sink current at VA")
    sink_b = measure.finite([point[2] for point in points], "sink current at VB")
    if not (np.all(sink_a > 0) and np.all(sink_b > 0)):
        raise measure.MeasureError("correction run: a sink carries no current, generator dead or reversed")

    for number, body, head in measure.read_points(text, "resistor_point", 3):
        probe = probes[int(number)]
        total = body + head
        probe["sigma_steps"] = model.resistor_sigma(probe["w"], probe["l"], total) / RELATIVE_STEP
    if any(probe["sigma_steps"] is None for probe in probes):
        raise measure.MeasureError("correction run: a resistor probe has no resistance")

    count = len(probes)
    steps = np.full((len(BLOCK_TEMPS), count + 1, 2), np.nan)
    for temp, number, current_a, current_b in measure.read_points(text, "probe_point", 4):
        if temp not in BLOCK_TEMPS or not -1 <= number < count:
            raise measure.MeasureError(f"correction probe point {temp:g} {number:g} out of place")
        row = steps[BLOCK_TEMPS.index(temp), int(number) + 1]
        if np.isfinite(row).any():
            raise measure.MeasureError(f"correction probe point {temp:g} {number:g} given twice")
        row[:] = (current_a, current_b)
    if not np.all(np.isfinite(steps)):
        raise measure.MeasureError(f"correction run: {int(np.sum(np.isnan(steps[..., 0])))} probe points missing")
    sigma_steps = np.array([probe["sigma_steps"] for probe in probes])
    change = (steps[:, 1:, :] - steps[:, :1, :]) * sigma_steps[None, :, None]
    return {"sink_a": sink_a, "sink_b": sink_b,
            "spread_a": change[:, :, 0].T, "spread_b": change[:, :, 1].T}


def segment_ratio(blocks_text, name, temps):
    """A core segment's resistance against the unit at temperatures, quadratic through the
    block temperatures."""
    points = measure.read_points(blocks_text, f"segment_{name}", 2)
    if [point[0] for point in points] != list(BLOCK_TEMPS):
        raise measure.MeasureError(f"segment {name} at {[point[0] for point in points]}, not {list(BLOCK_TEMPS)}")
    ratios = measure.finite([point[1] for point in points], f"segment {name}")
    if not np.all(ratios > 0):
        raise measure.MeasureError(f"segment {name}: ratio {ratios} is not a resistance")
    fit = np.polyfit(BLOCK_TEMPS, ratios, 2)
    return np.polyval(fit, np.asarray(temps, dtype=float))


def correction_of(setup, blocks_text, corner_temp, sweep, r2_extra, unit):
    """The correction as the model takes it at the corner, or none where the core has no Rp
    and no sinks."""
    text = pathlib.Path(setup["netlist"]).read_text()
    sinks = sink_expressions(text)
    r1, rp = core_segments()
    r1_extra = float(segment_ratio(blocks_text, "r1", corner_temp)) if r1 else 0.0
    if sinks["va"] is None and not rp:
        return dataclasses.replace(model.NO_CORRECTION, r2_extra=r2_extra, r1_extra=r1_extra)
    temps = list(sweep["temp"])
    probes = mismatch_probes(text)
    lines = corr_deck(setup, temps, sweep["vref"], probes, sinks)
    corr = read_corr(circuit.run_ngspice(setup["folder"], "model_corr", lines), temps, probes)
    rp_units = None
    rp_sigma = 0.0
    if rp:
        rp_units = (len(rp) * segment_ratio(blocks_text, "rp", temps)).tolist()
        _, width, length = device_size(CORE, rp[0])
        resistance = float(segment_ratio(blocks_text, "rp", corner_temp) * unit.resistance(corner_temp))
        rp_sigma = model.resistor_sigma(width, length, resistance) / np.sqrt(len(rp))
    return model.Correction(
        temps=temps, sink_a=corr["sink_a"].tolist(), sink_b=corr["sink_b"].tolist(),
        rp=rp_units, rp_sigma=float(rp_sigma), spread_temps=list(BLOCK_TEMPS),
        spread_a=corr["spread_a"].tolist(), spread_b=corr["spread_b"].tolist(),
        r2_extra=r2_extra, r1_extra=r1_extra)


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
    r1, rp = core_segments()
    segments = [(name, instances[0]) for name, instances in (("r1", r1), ("rp", rp)) if instances]
    for name, instance in segments:
        _, segment_width, segment_length = device_size(CORE, instance)
        lines += [f"Is{name} 0 s{name} dc {RESISTOR_CURRENT:g}",
                  f"XS{name} s{name} 0 0 sky130_fd_pr__res_high_po w={segment_width:g} "
                  f"l={segment_length:g}"]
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
    ]
    for name, _ in segments:
        lines += [f"  let segment_now = v(s{name}) / v(ru)",
                  f'  echo "segment_{name} $temperature $&segment_now"']
    lines += [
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
    pnp, unit, fit_residual, blocks, resistor_noise, correction = fits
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
        curve = model.corrected_loop(pnp, unit, temps, correction, swept["held"])
        fixed = model.corrected_loop(pnp, unit, temps, correction, corner["held"])
        shifted = model.corrected_loop(pnp, unit, corner_temp, correction,
                                       np.array([corner["low"], corner["high"]]))
        model_gain = (shifted["vref"][1] - shifted["vref"][0]) / (corner["low"] - corner["high"])

        # calibrated spread, mismatch only
        sigmas = mismatch_sigmas(devices["groups"], devices, resistance)
        parts = model.calibrated_parts(pnp, unit, corner_temp, sigmas, corner["mid"], lsb,
                                       beta_at(blocks, corner_temp), DRAWS, SEED, correction)
        # the same parts with the correction's own errors left out, for its share of the spread
        quiet = dataclasses.replace(correction, spread_a=np.zeros(np.shape(correction.spread_a)).tolist(),
                                    spread_b=np.zeros(np.shape(correction.spread_b)).tolist(),
                                    rp_sigma=0.0)
        without = model.calibrated_parts(pnp, unit, corner_temp, sigmas, corner["mid"], lsb,
                                         beta_at(blocks, corner_temp), DRAWS, SEED, quiet)
        sink_a, sink_b, _ = correction.nominal(corner_temp)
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
            "r2_extra_units": correction.r2_extra,
            "r1_extra_units": correction.r1_extra,
            "corr_sink_va_na": float(sink_a) * 1e9,
            "corr_sink_vb_na": float(sink_b) * 1e9,
            "corr_devices": correction.devices,
            "vref_3sigma_uncorrected_errors_pct": model.spread_3sigma_pct(without["vref"]),
            "corr_3sigma_pct": model.spread_3sigma_pct(parts["vref"] - without["vref"]
                                                       + np.mean(parts["vref"])),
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
        "correction": dataclasses.asdict(correction),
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

    # curvature correction: generator and sinks at the transistors' VREF, with its mismatch
    correction = correction_of(setup, text, corner_temp, sweep, r2_extra, unit)

    # op-amp block at the model's closed-loop levels
    low, high = step_codes(code)
    codes = {"held": code, "mid": model.MID_CODE, "low": low, "high": high}
    groups = opamp_groups(kit_devices(pathlib.Path(setup["netlist"]).read_text(), "bgr_opamp", "xamp"))
    targets = loop_targets(pnp, unit, [corner_temp] + list(sweep["temp"]), correction)
    text = circuit.run_ngspice(folder, "model_opamp", opamp_deck(setup, codes, targets, groups))
    offsets, devices = read_opamp(text, targets, groups)
    devices["groups"] = groups

    # low-voltage output's buffer and divider at the corner
    text = circuit.run_ngspice(folder, "model_lvout", lvout_deck(setup, values["trimmed_vref"]))
    lvout = read_lvout(text)

    figures, parameters = model_figures(
        corner_temp, code, sweep, steps, (pnp, unit, fit_residual, blocks, resistor_noise, correction),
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
