"""Flat-current loop gain: double injection between the amplifier's output and the gate line fg."""

import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import circuit, measure  # noqa: E402

# The break sits in a run-time copy of bgr_bias with one more pair of ports: every device whose
# drain is on fg (the amplifier's output pair and the start-up pull-down) moves to fg_drive,
# and the gates and the capacitor stay on fg. Devices are found by their nets, because the
# netlist renames them.
DRAIN_FG = re.compile(r"^(\S+)\s+fg\s+(\S+)\s+(\S+\s+\S+\s+sky130\S*fet\S*.*)$", re.IGNORECASE)

# A live loop gives about 0.25 uA into the DAC's diode at every corner.
LIVE_UA = 0.1

# Open-loop sweep of the gate line: from fa = 0.3 V (the start-up lets go at 0.36 to 0.46 V)
# to 30 mV under the operating point's fa, fa - fb must stay clearly positive, or the
# amplifier's own offset could hold the loop there with both pnps off. Nearer the operating
# point it falls to zero.
SWEEP_TEMPS = (0, 27, 85)
START_UP_RELEASE_V = 0.3
OPERATING_GAP_V = 0.03


def broken_bias(netlist_text):
    """bgr_bias as bgr_bias_break, the drains on fg moved to fg_drive, both sides on ports."""
    found = re.search(r"^\.subckt\s+bgr_bias\s+(.*?)$(.*?)^\.ends\b.*?$", netlist_text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise measure.MeasureError("no .subckt bgr_bias in the netlist")
    body = found.group(2).splitlines()
    gates = []
    for index, line in enumerate(body):
        device = DRAIN_FG.match(line.strip())
        if device:
            gates.append(device.group(2).lower())
            body[index] = f"{device.group(1)} fg_drive {device.group(2)} {device.group(3)}"
    if gates.count("fa") != 1 or gates.count("fd") != 1:
        raise measure.MeasureError(
            f"drains on fg in bgr_bias have gates {gates}: no amplifier output pair to break")
    return "\n".join([f".subckt bgr_bias_break {found.group(1).strip()} fg_drive fg"] + body
                     + [".ends bgr_bias_break"])


def block_lines(title, setup, copy):
    """The broken bias block with the op-amp's bias loads and the DAC's reference diode,
    idac through an ammeter."""
    return [
        title,
        f".include {setup['header']}",
        f".include {setup['netlist']}",
        f".include {copy}",
        f"Vsup vdd 0 {setup['vdd']}",
        "Xbias vdd 0 kick 0 tail out dac 0 flat_ok corr_gate corr_casc fg_drive fg bgr_bias_break",
        "Xtail tail tail 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "Xout out out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Vdac dac dac_d 0",
        "Xdac dac_d dac_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 m=28 ad=0.58 as=0.58 pd=4.58"
        " ps=4.58",
    ]


def loop_lines(setup, copy):
    return block_lines("flat-current loop gain, double injection", setup, copy) + [
        "",
        "* loop break: series source for the voltage injection, shunt source for the current",
        "Vinj fg fg_drive dc 0 ac 1",
        "Iinj 0 fg dc 0 ac 0",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let idac_op_ua = i(vdac)*1e6",
        "let fa_op_v = v(xbias.fa)",
        "let fg_op_v = v(fg)",
        'echo "idac_op_ua = $&idac_op_ua"',
        'echo "fa_op_v = $&fa_op_v"',
        'echo "fg_op_v = $&fg_op_v"',
        "ac dec 40 1 1g",
        "wrdata loop_voltage.dat v(fg_drive) v(fg)",
        "alter vinj acmag=0",
        "alter iinj acmag=1",
        "ac dec 40 1 1g",
        "wrdata loop_current.dat i(vinj)",
        ".endc",
        ".end",
    ]


def open_lines(setup, copy):
    """Gate line driven from a source, the amplifier's output on a resistor to ground."""
    vdd = setup["vdd"]
    lines = block_lines("flat-current network against its gate line, amplifier out of the loop",
                        setup, copy) + [
        f"Vfg fg 0 {vdd}",
        "Rdrive fg_drive 0 1G",
        ".control",
        "set num_threads=1",
    ]
    for temp in SWEEP_TEMPS:
        lines += [
            f"option temp={temp}",
            f"dc vfg {vdd - 1.3:.3f} {vdd:.3f} 0.002",
            f"wrdata flat_open_{temp}.dat v(xbias.fa) v(xbias.fb)",
        ]
    lines += [".endc", ".end"]
    return lines


def unbalance_margin(fg, fa, fb):
    """Least fa - fb with fa between the start-up's release and 30 mV under the operating point.

    The operating point is the balance with the most current, where fa - fb turns from
    negative to positive as the gate line rises.
    """
    fg = measure.finite(fg, "gate line")
    fa = measure.finite(fa, "fa")
    fb = measure.finite(fb, "fb")
    if not fg.shape == fa.shape == fb.shape or fg.size < 3:
        raise measure.MeasureError("open-loop sweep needs matched points")
    order = np.argsort(fg)
    fg, difference, fa = fg[order], (fa - fb)[order], fa[order]
    turns = np.nonzero((difference[:-1] <= 0) & (difference[1:] > 0))[0]
    if turns.size == 0:
        raise measure.MeasureError("fa - fb never turns positive: no operating point in the sweep")
    below = np.arange(fg.size) > turns[0]
    region = below & (fa >= START_UP_RELEASE_V) & (fa <= fa[turns[0]] - OPERATING_GAP_V)
    if not region.any():
        raise measure.MeasureError("no point between the operating point and the start-up's release")
    return float(difference[region].min())


def main():
    setup = circuit.environment()
    folder = setup["folder"]
    try:
        text = pathlib.Path(setup["netlist"]).read_text()
    except OSError as error:
        raise measure.MeasureError(f"netlist: {error}") from error
    copy = folder / "bgr_bias_break.spice"
    copy.write_text("* bgr_bias with its flat loop broken at fg, written by bench/flat_loop.py\n"
                    + broken_bias(text) + "\n")
    log = circuit.run_ngspice(folder, "flat_loop", loop_lines(setup, copy))
    point = measure.read_figures(log, ["idac_op_ua", "fa_op_v", "fg_op_v"])
    if not point["idac_op_ua"] > LIVE_UA:
        raise measure.MeasureError(
            f"flat current {point['idac_op_ua']:.3g} uA at the operating point: dead loop")
    freq, gain, _ = circuit.loop_gain(folder)
    figures = measure.loop_figures(freq, gain)
    print(f"flat_pm_deg = {figures['pm_deg']:.4g}")
    print(f"flat_crossover_khz = {figures['crossover_hz'] / 1e3:.4g}")
    print(f"flat_loop_gain_dc_db = {figures['dc_gain_db']:.4g}")
    print(f"flat_idac_op_ua = {point['idac_op_ua']:.4g}")
    print(f"flat_fa_op_v = {point['fa_op_v']:.4g}")

    circuit.run_ngspice(folder, "flat_open", open_lines(setup, copy))
    margins = []
    for temp in SWEEP_TEMPS:
        sweep = measure.read_wrdata(folder / f"flat_open_{temp}.dat", ["fa", "fb"])
        margins.append(unbalance_margin(sweep["scale"], sweep["fa"], sweep["fb"]))
    print(f"flat_unbalance_min_mv = {min(margins) * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, subprocess.TimeoutExpired) as error:
        sys.exit(f"flat_loop: {error}")
