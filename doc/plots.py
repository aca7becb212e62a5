"""Datasheet plots from the runs of `signoff run signoff/bandgap.toml` in build/signoff/bandgap."""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import circuit, measure  # noqa: E402

RUNS = ROOT / "build/signoff/bandgap/spec"
CORNERS = ["tt", "ss_cold", "ff_hot"]


def vref_against_temperature(axes):
    for corner in CORNERS:
        text = (RUNS / f"calib/{corner}_temp_27/calib_held.log").read_text()
        sweep = circuit.sweep_points(text)
        tc = measure.box_tc_ppm(sweep["temp"], sweep["vref"])
        axes.plot(sweep["temp"], [v * 1e3 for v in sweep["vref"]], marker="o", markersize=3,
                  label=f"{corner}, {tc:.0f} ppm/C")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("VREF, calibrated at 27 C, code held")
    axes.grid(True, alpha=0.3)
    axes.legend()


def power_up(axes):
    data = measure.read_wrdata(RUNS / "startup/tt/startup.dat", circuit.WAVES)
    time = data["scale"] * 1e6
    axes.plot(time, data["vref"], label="VREF")
    axes.plot(time, data["por_n"], label="por_n", alpha=0.7)
    axes.plot(time, data["cal"], label="cal", alpha=0.7)
    axes.set_xlabel("time (us), supply ramp 0 to 10 us")
    axes.set_ylabel("V")
    axes.set_title("power-up at tt, 1.8 V, 27 C")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right")


def offsets(axes):
    before, after = [], []
    for corner in CORNERS:
        for folder in sorted(RUNS.glob(f"calib/{corner}_sample_*")):
            text = (folder / "command.log").read_text()
            values = measure.read_figures(text, ["vos_untrimmed_mv", "vos_residual_signed_mv"])
            mid = re.search(r"mid_va = (\S+)\s+mid_vb = (\S+)",
                            (folder / "calib_held.log").read_text(), re.MULTILINE)
            signed = (float(mid.group(1)) - float(mid.group(2))) * 1e3 if mid else None
            before.append(signed if signed is not None else values["vos_untrimmed_mv"])
            after.append(values["vos_residual_signed_mv"])
    axes.scatter(before, after, s=14)
    axes.axhline(0.5, color="red", linewidth=0.8)
    axes.axhline(-0.5, color="red", linewidth=0.8)
    axes.set_xlabel("VA - VB at mid code (mV)")
    axes.set_ylabel("VA - VB after calibration (mV)")
    axes.set_title(f"offset, {len(after)} mismatch seeds at tt, ss_cold, ff_hot")
    axes.grid(True, alpha=0.3)


TC_SEEDS = 20
MID_CODE = 31.5


def tc_seeds(runs):
    """Distance of the found code from mid range and tc_ppm of each tt mismatch seed."""
    folders = sorted(runs.glob("calib/tt_sample_*"))
    if len(folders) != TC_SEEDS:
        raise measure.MeasureError(f"{len(folders)} calib seeds at tt in {runs}, not {TC_SEEDS}")
    distance, tc = [], []
    for folder in folders:
        try:
            text = (folder / "command.log").read_text()
        except OSError as error:
            raise measure.MeasureError(f"{folder.name}: {error}") from error
        values = measure.read_figures(text, ["code", "tc_ppm"])
        distance.append(abs(values["code"] - MID_CODE))
        tc.append(values["tc_ppm"])
    return np.array(distance), np.array(tc)


def tc_against_code(axes):
    distance, tc = tc_seeds(RUNS)
    slope, offset = np.polyfit(distance, tc, 1)
    axes.scatter(distance, tc, s=14, label="seed")
    line = np.array([0, distance.max()])
    axes.plot(line, offset + slope * line, color="gray", linewidth=0.8,
              label=f"fit, {slope:.1f} ppm/C a code")
    axes.axhline(100, color="red", linewidth=0.8, label="tc_worst_seed limit")
    axes.set_xlabel("|code - 31.5|")
    axes.set_ylabel("box TC, 0 to 85 C (ppm/C)")
    axes.set_title(f"TC against trim code, {len(tc)} mismatch seeds at tt")
    axes.grid(True, alpha=0.3)
    axes.legend()


LVOUT_WAVES = ["vref", "vref_lv", "lv_en", "done", "isup", "phi"]


def sampled_output(axes):
    """vref_lv of the whole circuit at tt through two connections of the 2 pF sampling
    capacitor, against its level just before the first."""
    data = measure.read_wrdata(RUNS / "lvout_top/tt/lvout_top.dat", LVOUT_WAVES)
    time, level, phase = data["scale"], data["vref_lv"], data["phi"]
    edges = measure.rising_edges(time, phase, 0.5, 1.3)
    if len(edges) < 4:
        raise measure.MeasureError(f"{len(edges)} sampling connections in lvout_top, not 4 or more")
    start, stop = edges[2] - 2e-6, edges[3] + 9e-6
    inside = (time >= start) & (time <= stop)
    before = float(np.interp(edges[2] - 0.1e-6, time, level))
    axes.plot((time[inside] - edges[2]) * 1e6, (level[inside] - before) * 1e3)
    for edge in edges[2:4]:
        axes.axvspan((edge - edges[2]) * 1e6, (edge - edges[2]) * 1e6 + 1, color="gray", alpha=0.2)
    axes.axhline(-before * 1e3 * 1e-3, color="red", linewidth=0.8, label="+-0.1 %")
    axes.axhline(before * 1e3 * 1e-3, color="red", linewidth=0.8)
    axes.set_xlabel("time from a connection (us), shaded while connected")
    axes.set_ylabel("vref_lv change (mV)")
    axes.set_title("vref_lv with 2 pF sampled every 10 us and 2 uA, tt")
    axes.grid(True, alpha=0.3)
    axes.legend()


def main():
    for name, draw, size in (("vref_temperature", vref_against_temperature, (6, 4)),
                             ("powerup", power_up, (7, 4)),
                             ("offset_seeds", offsets, (6, 4)),
                             ("tc_code", tc_against_code, (6, 4)),
                             ("lvout_kick", sampled_output, (6, 4))):
        figure, axes = plt.subplots(figsize=size)
        draw(axes)
        figure.tight_layout()
        figure.savefig(ROOT / "doc" / f"{name}.png", dpi=90)
        plt.close(figure)


if __name__ == "__main__":
    main()
