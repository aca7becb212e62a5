"""Whole-circuit runs shared by the command benches: power-up with the SAR, then the code held."""

import os
import pathlib
import re
import subprocess

from bench import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent

MID_CODE = 32
TEMPS = list(range(0, 86, 5))

# At mid code the untrimmed offset moves VREF by up to the trim range at the input (about
# 15 mV) times the loop's offset gain (about 12.5), so the mid-code point is judged against
# the vref window widened by 0.19 V either way. A dead loop (0 V) or a stall near 0.3 V
# still fails.
UNTRIMMED_WINDOW = (measure.VREF_WINDOW[0] - 0.19, measure.VREF_WINDOW[1] + 0.19)

# Tight tolerances, because the default reltol is larger than a sub-millivolt offset at 0.7 V.
# gmin and abstol stay at their defaults: lower ones sent most operating points through
# ngspice's transient fallback, which accepted false solutions.
TIGHT = ".options reltol=1e-6 vntol=1e-9"

# vref_lv against VREF, the low-voltage output's divider tap
LV_RATIO = 2 / 3

# power-up record
WAVES = ["vref", "por_n", "done", "cal", "isup", "trim5", "trim4", "trim3", "trim2",
         "trim1", "trim0"]

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


# environment and ngspice

def environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": pathlib.Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as error:
        raise measure.MeasureError(f"{error.args[0]} is not set: run through signoff") from error


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise measure.MeasureError(
            f"PDK_ROOT is not set: bgr_top's logic buffers come from $PDK_ROOT/{KIT_CELLS}")
    return pathlib.Path(root) / KIT_CELLS


def kit_cells(setup):
    """Run-time copy of the kit cells that bgr_top uses and the netlist lacks.

    signoff's netlist for a command bench holds the listed cells and their kit cells only,
    and bgr_top's logic buffers are not among them.
    """
    defined = set(re.findall(r"^\.subckt\s+(\S+)", pathlib.Path(setup["netlist"]).read_text(),
                             re.MULTILINE | re.IGNORECASE))
    wanted = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", (ROOT / "ip/bgr_top.spice").read_text()))
    path = kit_library()
    try:
        library = path.read_text()
    except OSError as error:
        raise measure.MeasureError(f"kit cells: {error}") from error
    blocks = []
    for name in sorted(wanted - defined):
        found = re.search(rf"^\.subckt {name}\s.*?^\.ends", library, re.MULTILINE | re.DOTALL)
        if not found:
            raise measure.MeasureError(f"kit cell {name} not in {path}")
        blocks.append(found.group(0))
    copy = setup["folder"] / "kit_cells.spice"
    copy.write_text("* copied at run time from the kit\n" + "\n".join(blocks) + "\n")
    return copy


def common_lines(setup):
    return [
        f".include {setup['header']}",
        f".include {setup['netlist']}",
        f".include {kit_cells(setup)}",
        f".include {ROOT}/ip/bgr_top.spice",
    ]


def run_ngspice(folder, name, lines):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=1800)
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise measure.MeasureError(f"ngspice failed on {deck.name}, see {log.name}")
    for line in (result.stdout + result.stderr).splitlines():
        if "error" in line.lower() and "no error" not in line.lower():
            raise measure.MeasureError(f"{deck.name}: {line.strip()}")
    return result.stdout


# power-up and calibration

def code_at_end(data, vdd):
    code = 0
    for bit in range(5, -1, -1):
        level = data[f"trim{bit}"][-1]
        if vdd * 0.2 < level < vdd * 0.8:
            raise measure.MeasureError(f"trim{bit} at {level:.2f} V is no logic level")
        code = code * 2 + (level > vdd / 2)
    return code


def circuit_lines(setup, code=None):
    """The power-up netlist, shared by the calibration run and the held-code runs.

    Mismatch comes from the order in which ngspice draws its random numbers, so both runs
    must have exactly the same devices in the same order. With a code given, the logic pins
    are taken from DC sources instead of the logic, by parameters alone.
    """
    vdd = setup["vdd"]
    held = code is not None
    lines = common_lines(setup)
    lines += [
        f".include {ROOT}/bench/powerup.spice",
        f'.model calibration d_cosim simulation="{ROOT}/build/bgr_cal_cosim.so"',
        f".param r_logic={'1T' if held else '1k'} r_held={'1k' if held else '1T'}",
        "Vhcal hcal 0 0",
        "Rhcal hcal cal {r_held}",
    ]
    for bit in range(5, -1, -1):
        level = vdd if held and code >> bit & 1 else 0
        lines += [f"Vh{bit} h{bit} 0 {level}", f"Rh{bit} h{bit} trim{bit} {{r_held}}"]
    return lines


def calibrate(setup):
    """Power-up transient with the logic; the code and VREF when done has settled."""
    folder = setup["folder"]
    lines = [f"calibration power-up at {os.environ.get('SIGNOFF_CORNER', '?')}"]
    lines += circuit_lines(setup)
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(f"v({wave})" for wave in ["vref", "por_n", "done", "cal"])
        + " i(vsup) " + " ".join(f"v(trim{bit})" for bit in range(5, -1, -1))
        + " v(xdut.va) v(xdut.vb)",
        "tran 20n 150u 0 200n",
        "wrdata calib_powerup.dat v(vref) v(por_n) v(done) v(cal) i(vsup) "
        + " ".join(f"v(trim{bit})" for bit in range(5, -1, -1)),
        "let vref_end = v(vref)[length(v(vref))-1]",
        "let va_end = v(xdut.va)[length(v(xdut.va))-1]",
        "let vb_end = v(xdut.vb)[length(v(xdut.vb))-1]",
        'echo "vref_end = $&vref_end"',
        'echo "va_end = $&va_end"',
        'echo "vb_end = $&vb_end"',
        ".endc",
        ".end",
    ]
    text = run_ngspice(folder, "calib_powerup", lines)
    data = measure.read_wrdata(folder / "calib_powerup.dat", WAVES)
    done = measure.rising_edges(data["scale"], data["done"], 0.3 * setup["vdd"],
                                0.7 * setup["vdd"])
    if len(done) != 1:
        raise measure.MeasureError(f"calibration did not finish once (done rose {len(done)} times)")
    state = measure.read_figures(text, ["vref_end", "va_end", "vb_end"])
    measure.check_vref(state["vref_end"])
    return code_at_end(data, setup["vdd"]), state


# code held

def held_lines(setup, code, state):
    """Netlist for operating points with the code held, started from the calibrated state."""
    vdd = setup["vdd"]
    return circuit_lines(setup, code) + [
        TIGHT,
        f".nodeset v(vref)={state['vref_end']:.6f} v(xdut.va)={state['va_end']:.6f} "
        f"v(xdut.vb)={state['vb_end']:.6f} v(por_n)={vdd}",
    ]


def alter_code_lines(code, vdd):
    return [f"alter vh{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(5, -1, -1)]


def echo_point(prefix):
    lines = []
    for node, vector in (("va", "v(xdut.va)"), ("vb", "v(xdut.vb)"), ("vref", "v(vref)")):
        lines += [f"let {prefix}_{node} = {vector}",
                  f'echo "{prefix}_{node} = $&{prefix}_{node}"']
    return lines


# The op-amp drives the core, the correction's Rp and sinks and bgr_lvout's divider in the
# closed loop, and during cal its replica sink of four ibias_out units instead. The replica is
# taken from bgr_bias's ibias_out copy, because the drawn op-amp's devices are renamed.
LOAD_NAMES = ["load_closed", "load_replica"]


def load_lines():
    return [
        "let load_closed = @r.xdut.xcore.xr2a0.rhead[i] + @r.xdut.xcore.xr2b0.rhead[i]"
        " + @r.xdut.xlv.xrd0.rhead[i]",
        "let load_replica = 4 * @m.xdut.xbias.xmo.msky130_fd_pr__pfet_01v8[id]",
        'echo "load_closed = $&load_closed"',
        'echo "load_replica = $&load_replica"',
    ]


def load_figures(text):
    """The op-amp's output current in the closed loop, its replica's during cal, in uA."""
    values = measure.read_figures(text, LOAD_NAMES)
    closed, replica = measure.finite([values["load_closed"], values["load_replica"]], "load") * 1e6
    return {"load_closed_ua": float(closed), "load_replica_ua": float(replica),
            "load_difference_ua": float(closed - replica)}


def held_analyses(setup, code, state):
    """Offsets at the found code and at mid code, then VREF from 0 to 85 C, code held."""
    vdd = setup["vdd"]
    lines = [f"offset and TC with code {code} held"]
    lines += held_lines(setup, code, state)
    lines += [".control", "set num_threads=1", "op"] + echo_point("trimmed") + load_lines()
    lines += alter_code_lines(MID_CODE, vdd) + ["op"] + echo_point("mid")

    # one operating point a temperature: a .dc temp sweep left VREF jumping by
    # millivolts at the resistors' 30 C reference
    lines += alter_code_lines(code, vdd)
    lines += [
        f"foreach temperature {' '.join(str(t) for t in TEMPS)}",
        "  option temp=$temperature",
        "  op",
        "  let sweep_vref = v(vref)",
        "  let sweep_vos = v(xdut.va) - v(xdut.vb)",
        '  echo "sweep_point $temperature $&sweep_vref $&sweep_vos"',
        "end",
        ".endc",
        ".end",
    ]
    text = run_ngspice(setup["folder"], "calib_held", lines)
    return read_held(text) + (load_figures(text),)


def read_held(text):
    """Operating points at the found code and at mid code, and the TC sweep, from the log."""
    names = [f"{prefix}_{node}" for prefix in ("trimmed", "mid") for node in ("va", "vb", "vref")]
    return measure.read_figures(text, names), sweep_points(text)


def sweep_points(text):
    """Temperature, VREF and VA - VB of each `sweep_point T VREF VOS` line."""
    points = measure.read_points(text, "sweep_point", 3)
    temps = [point[0] for point in points]
    if temps != [float(t) for t in TEMPS]:
        raise measure.MeasureError(f"TC sweep temperatures {temps} are not {TEMPS}")
    return {"temp": temps, "vref": [point[1] for point in points],
            "vos": [point[2] for point in points]}


# loop gain by double injection

def loop_gain(folder, name="loop", nodes=("amp_out", "vref")):
    """Return ratio T from the two injections at the same break: NAME_voltage.dat holds the
    driving and the driven side of the voltage source, NAME_current.dat its current."""
    driver, load = nodes
    voltage = measure.read_wrdata(folder / f"{name}_voltage.dat", [driver, load])
    current = measure.read_wrdata(folder / f"{name}_current.dat", ["ivinj"])
    freq = voltage["scale"].real
    if freq.shape != current["scale"].shape or not (freq == current["scale"].real).all():
        raise measure.MeasureError(f"{name}: the two injections have different frequency points")
    # Vinj runs from the load side to the driver, so i(vinj) flows from the load into the
    # driver and the driver's output current towards the load is -i(vinj).
    tv = -voltage[driver] / voltage[load]
    ti = current["ivinj"] / (1 - current["ivinj"])
    return freq, measure.double_injection(tv, ti), tv
