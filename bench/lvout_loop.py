"""Buffer loop of bgr_lvout: double injection between the output and the OTA's inverting input."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import measure  # noqa: E402

# the device whose gate closes the loop, and the gate's position among its nodes
FEEDBACK_DEVICE = "XIM"
FEEDBACK_NET = "vref_lv"


def open_block(netlist):
    """bgr_lvout as bgr_lvout_open, whose inverting input is the extra port fb."""
    found = re.search(r"^\.subckt\s+bgr_lvout\s.*?^\.ends\b[^\n]*", netlist,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise measure.MeasureError("no subcircuit bgr_lvout in the netlist")
    lines = found.group(0).splitlines()
    header = lines[0].split()
    if header[-1] != FEEDBACK_NET:
        raise measure.MeasureError(f"bgr_lvout's last port is not {FEEDBACK_NET}")
    lines[0] = " ".join([".subckt", "bgr_lvout_open"] + header[2:] + ["fb"])
    moved = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].upper() == FEEDBACK_DEVICE:
            if fields[2] != FEEDBACK_NET:
                raise measure.MeasureError(f"{FEEDBACK_DEVICE}'s gate is {fields[2]}, "
                                           f"not {FEEDBACK_NET}")
            fields[2] = "fb"
            lines[index] = " ".join(fields)
            moved += 1
    if moved != 1:
        raise measure.MeasureError(f"{moved} devices named {FEEDBACK_DEVICE} in bgr_lvout")
    return "\n".join(lines) + "\n"


def deck_lines(setup, block):
    vdd = setup["vdd"]
    return [
        "bgr_lvout buffer loop, double injection",
        f".include {setup['header']}",
        f".include {setup['netlist']}",
        f".include {block}",
        f"Vsup vdd 0 {vdd}",
        "Vref vrefsrc 0 1.235",
        "Rref vrefsrc vref 100",
        "Xvload vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6",
        "",
        "* kick from a pfet diode of two bias units at 0.5 uA",
        "XKD kick kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 mult=2 m=2 ad=0.29 as=0.29"
        " pd=2.58 ps=2.58",
        "Ikick kick 0 0.5u",
        f"Ven lv_en 0 {vdd}",
        "Xdut vdd 0 vref kick lv_en vref_lv fb bgr_lvout_open",
        "",
        "* 2 uA load at 0.82 V, and 2 pF of sampling capacitor held on the output",
        "Rload vref_lv 0 410k",
        "Xsamp vref_lv 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6",
        "",
        "* loop break: series source for the voltage injection, shunt source for the current",
        "Vinj fb vref_lv dc 0 ac 1",
        "Iinj 0 fb dc 0 ac 0",
        "",
        ".control",
        "set num_threads=1",
    ] + injection_lines("loaded") + [
        "alter rload 1e12",
        "alter vinj acmag=1",
        "alter iinj acmag=0",
    ] + injection_lines("unloaded") + [".endc", ".end"]


def injection_lines(case):
    return [
        "op",
        f"let {case}_v = v(vref_lv)",
        f'echo "{case}_vref_lv = $&{case}_v"',
        "ac dec 40 1 1g",
        f"wrdata {case}_voltage.dat v(vref_lv) v(fb)",
        "alter vinj acmag=0",
        "alter iinj acmag=1",
        "ac dec 40 1 1g",
        f"wrdata {case}_current.dat i(vinj)",
    ]


def loop_gain(folder, case):
    """Return ratio T of one case from its two injections at the same break."""
    voltage = measure.read_wrdata(folder / f"{case}_voltage.dat", ["vref_lv", "fb"])
    current = measure.read_wrdata(folder / f"{case}_current.dat", ["ivinj"])
    freq = voltage["scale"].real
    if freq.shape != current["scale"].shape or not (freq == current["scale"].real).all():
        raise measure.MeasureError(f"{case}: the two injections have different frequency points")
    # Vinj runs from fb to vref_lv, so i(vinj) flows from the input side into the output and
    # the output's current towards the input is -i(vinj).
    tv = -voltage["vref_lv"] / voltage["fb"]
    ti = current["ivinj"] / (1 - current["ivinj"])
    return freq, measure.double_injection(tv, ti)


def loop_report(folder):
    figures = {}
    for case in ("loaded", "unloaded"):
        freq, loop = loop_gain(folder, case)
        found = measure.loop_figures(freq, loop)
        figures[f"pm_{case}_deg"] = found["pm_deg"]
        figures[f"crossover_{case}_khz"] = found["crossover_hz"] / 1e3
        figures[f"dc_gain_{case}_db"] = found["dc_gain_db"]
    figures["pm_deg"] = min(figures["pm_loaded_deg"], figures["pm_unloaded_deg"])
    figures["dc_gain_db"] = min(figures["dc_gain_loaded_db"], figures["dc_gain_unloaded_db"])
    return figures


def main():
    try:
        setup = {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": pathlib.Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as error:
        raise measure.MeasureError(f"{error.args[0]} is not set: run through signoff") from error
    folder = setup["folder"]
    netlist = pathlib.Path(setup["netlist"]).read_text()
    block = folder / "bgr_lvout_open.spice"
    block.write_text("* generated by bench/lvout_loop.py from the bench's netlist\n"
                     + open_block(netlist))
    deck = folder / "lvout_loop.sp"
    deck.write_text("\n".join(deck_lines(setup, block)) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    (folder / "lvout_loop.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise measure.MeasureError("ngspice failed on lvout_loop.sp, see lvout_loop.log")
    levels = measure.read_figures(result.stdout, ["loaded_vref_lv", "unloaded_vref_lv"])
    for name, value in levels.items():
        if not 0.5 < value < 1.2:
            raise measure.MeasureError(f"{name} at {value:.4g} V is no buffered level")
    for name, value in loop_report(folder).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"lvout_loop: {error}")
