"""Calibration bench: power-up with the SAR at the corner, then offset and TC with the code held."""

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import circuit, measure  # noqa: E402


def sweep_offset_mv(sweep, temp):
    """Signed VA - VB of the held-code sweep at one of its temperatures, in mV."""
    matches = [index for index, value in enumerate(sweep["temp"]) if value == temp]
    if len(matches) != 1:
        raise measure.MeasureError(f"TC sweep has {len(matches)} points at {temp:g} C")
    value = measure.finite([sweep["vos"][matches[0]]], f"VA - VB at {temp:g} C")[0]
    return float(value) * 1e3


def held_figures(values, sweep):
    """Offsets, TC and VREF of a calibrated part. Only the mid-code point may lie outside
    the vref window, by what the trim range can correct."""
    residual = measure.offset_mv(values["trimmed_va"], values["trimmed_vb"], values["trimmed_vref"])
    untrimmed = measure.offset_mv(values["mid_va"], values["mid_vb"], values["mid_vref"],
                                  circuit.UNTRIMMED_WINDOW)
    return {
        "vos_residual_mv": residual,
        "vos_residual_signed_mv": (values["trimmed_va"] - values["trimmed_vb"]) * 1e3,
        "vos_untrimmed_mv": untrimmed,
        "tc_ppm": measure.box_tc_ppm(sweep["temp"], sweep["vref"]),
        "vos_trimmed_0c_mv": sweep_offset_mv(sweep, 0.0),
        "vos_trimmed_85c_mv": sweep_offset_mv(sweep, 85.0),
        "vref_v": values["trimmed_vref"],
        "vref_span_mv": (max(sweep["vref"]) - min(sweep["vref"])) * 1e3,
    }


# Start of the dead-start runs. With the start-up's injection on it is no DC solution of the
# held loop: every run from it so far has landed on the live state.
DEAD_STATE = {"vref_end": 0.0, "va_end": 0.0, "vb_end": 0.0}

# injection pfet of bgr_startup, and its gate tied off for the run without injection
INJECTION = "XMI vref engage_n vdd vdd"
INJECTION_OFF = "XMI vref vdd vdd vdd"


def refused(values, sweep):
    """1 when the held-code figures are refused as a dead or stalled loop, 0 when taken."""
    try:
        held_figures(values, sweep)
    except measure.MeasureError as error:
        if "dead or stalled" not in str(error):
            raise
        return 1
    return 0


def dead_start(setup):
    """The held-code analyses of a calibrated part, started from the dead state."""
    code, _ = circuit.calibrate(setup)
    values, sweep, _ = circuit.held_analyses(setup, code, DEAD_STATE)
    print(f"code = {code}")
    print(f"dead_start_trimmed_vref_v = {values['trimmed_vref']:.6g}")
    print(f"dead_start_mid_vref_v = {values['mid_vref']:.6g}")
    print(f"dead_start_refused = {refused(values, sweep)}")


def dead_transient(setup):
    """Code held, every node at zero and the supply up within 1 ns: where VREF ends."""
    code, _ = circuit.calibrate(setup)
    lines = [f"transient from zero with code {code} held"]
    lines += circuit.circuit_lines(setup, code)
    lines += [
        ".param ramp=1n",
        ".control",
        "set num_threads=1",
        "save v(vref) v(xdut.va) v(xdut.vb)",
        "tran 20n 100u 0 200n uic",
        "let vref_end = v(vref)[length(v(vref))-1]",
        'echo "vref_end = $&vref_end"',
        ".endc",
        ".end",
    ]
    text = circuit.run_ngspice(setup["folder"], "dead_transient", lines)
    vref = measure.read_figures(text, ["vref_end"])["vref_end"]
    print(f"code = {code}")
    print(f"dead_transient_vref_v = {vref:.6g}")


def without_injection(setup):
    """The run's netlist with bgr_startup's injection held off, as a copy in the run folder."""
    text = pathlib.Path(setup["netlist"]).read_text()
    if text.count(INJECTION) != 1:
        raise measure.MeasureError(f"'{INJECTION}' found {text.count(INJECTION)} times in the netlist")
    copy = setup["folder"] / "netlist_no_injection.spice"
    copy.write_text(text.replace(INJECTION, INJECTION_OFF))
    return dict(setup, netlist=str(copy))


def dead_no_injection(setup):
    """The held-code analyses started from the dead state, injection held off."""
    code, _ = circuit.calibrate(setup)
    values, sweep = circuit.held_analyses(without_injection(setup), code, DEAD_STATE)
    print(f"code = {code}")
    print(f"dead_no_injection_trimmed_vref_v = {values['trimmed_vref']:.6g}")
    print(f"dead_no_injection_refused = {refused(values, sweep)}")


RUNS = {"dead_start": dead_start, "dead_transient": dead_transient,
        "dead_no_injection": dead_no_injection}


def main(arguments):
    setup = circuit.environment()
    if len(arguments) == 1 and arguments[0] in RUNS:
        RUNS[arguments[0]](setup)
        return
    if arguments:
        raise measure.MeasureError(f"unknown arguments {arguments}")
    code, state = circuit.calibrate(setup)
    values, sweep, load = circuit.held_analyses(setup, code, state)
    print(f"code = {code}")
    for name, value in {**held_figures(values, sweep), **load}.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (measure.MeasureError, subprocess.TimeoutExpired) as error:
        sys.exit(f"calib: {error}")
