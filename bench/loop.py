"""Loop-gain bench: calibrate at the corner, then Middlebrook's double injection at the held code."""

import math
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import circuit, measure  # noqa: E402

# 2 pF of kit MIM on VREF, as the specification loads it
LOAD_MIM = "w=31.6 l=31.6"


def added_capacitance():
    """Extra VREF load in farads from the bench parameter cextra (0 unless given)."""
    text = os.environ.get("SIGNOFF_CEXTRA", "0")
    try:
        value = float(text)
    except ValueError as error:
        raise measure.MeasureError(f"cextra '{text}' is no number in farads") from error
    if not 0 <= value < 1e-9:
        raise measure.MeasureError(f"cextra {value:g} F is outside 0 to 1 nF")
    return value


def loop_lines(setup, code, state, cextra):
    """The IP's blocks placed one by one, as in bgr_top, so that a zero-volt source can break
    the loop between the op-amp's vref port and the VREF net."""
    vdd = setup["vdd"]
    lines = [f"loop gain at code {code}, double injection"]
    lines += circuit.common_lines(setup)
    lines += [
        f"Vsup vdd 0 {vdd}",
        "",
        "* logic pins through the kit buffers, code held",
        "Vlow low 0 0",
        f"Vhigh high 0 {vdd}",
        "Xbcal low 0 0 vdd vdd cal_a sky130_fd_sc_hd__buf_1",
    ]
    for bit in range(5, -1, -1):
        level = "high" if code >> bit & 1 else "low"
        lines.append(f"Xbt{bit} {level} 0 0 vdd vdd trim{bit}_a sky130_fd_sc_hd__buf_1")
    lines += [
        "",
        "Xcore vref va vb 0 corr_gate corr_casc bgr_core",
        "Xamp vdd 0 va vb amp_out ibias_tail ibias_out idac cal_a trim5_a trim4_a trim3_a"
        " trim2_a trim1_a trim0_a cmp bgr_opamp",
        "Xbias vdd 0 kick cal_a ibias_tail ibias_out idac vref flat_ok corr_gate corr_casc bgr_bias",
        "Xstart vdd 0 vref kick por_n flat_ok bgr_startup",
        "Xlv vdd 0 vref kick low vref_lv bgr_lvout",
        f"Xload vref 0 sky130_fd_pr__cap_mim_m3_1 {LOAD_MIM}",
        f"Cextra vref 0 {cextra:g}",
        "",
        "* loop break: series source for the voltage injection, shunt source for the current",
        "Vinj vref amp_out dc 0 ac 1",
        "Iinj 0 vref dc 0 ac 0",
        "",
        f".nodeset v(vref)={state['vref_end']:.6f} v(amp_out)={state['vref_end']:.6f} "
        f"v(va)={state['va_end']:.6f} v(vb)={state['vb_end']:.6f} v(por_n)={vdd}",
        ".control",
        "set num_threads=1",
        "op",
    ]
    for name, vector in (("vref_op", "v(vref)"), ("va_op", "v(va)"), ("vb_op", "v(vb)")):
        lines += [f"let {name} = {vector}", f'echo "{name} = $&{name}"']
    lines += [
        "ac dec 40 1 1g",
        "wrdata loop_voltage.dat v(amp_out) v(vref)",
        "alter vinj acmag=0",
        "alter iinj acmag=1",
        "ac dec 40 1 1g",
        "wrdata loop_current.dat i(vinj)",
        ".endc",
        ".end",
    ]
    return lines


def main():
    setup = circuit.environment()
    folder = setup["folder"]
    cextra = added_capacitance()
    code, state = circuit.calibrate(setup)
    text = circuit.run_ngspice(folder, "loop", loop_lines(setup, code, state, cextra))
    point = measure.read_figures(text, ["vref_op", "va_op", "vb_op"])
    measure.check_vref(point["vref_op"])
    freq, loop, voltage_only = circuit.loop_gain(folder)
    figures = measure.loop_figures(freq, loop)
    figures.update(measure.gain_margin(freq, loop))
    print(f"code = {code}")
    print(f"cextra_pf = {cextra * 1e12:.4g}")
    print(f"pm_deg = {figures['pm_deg']:.4g}")
    print(f"crossover_khz = {figures['crossover_hz'] / 1e3:.4g}")
    print(f"loop_gain_dc_db = {figures['dc_gain_db']:.4g}")
    print(f"gain_margin_db = {figures['gain_margin_db']:.4g}")
    print(f"phase_crossover_mhz = {figures['phase_crossover_hz'] / 1e6:.4g}")
    print(f"loop_gain_1k_db = {measure.gain_db_at(freq, loop, 1e3):.4g}")
    print(f"voltage_only_dc_db = {20 * math.log10(abs(voltage_only[0])):.4g}")
    print(f"vref_v = {point['vref_op']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"loop: {error}")
