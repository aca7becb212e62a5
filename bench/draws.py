"""1000 calibrated parts from the model, with the parameters of one model bench run."""

import json
import pathlib
import subprocess
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent

# Run as a script, this file's folder heads the path and its name would hide the model package.
sys.path[:] = [str(ROOT)] + [entry for entry in sys.path if pathlib.Path(entry or ".").resolve() != HERE]

from bench import measure  # noqa: E402
from model import bgr_model as model  # noqa: E402

CORNER = "tt"
PARAMETERS = f"model/spec/model/{CORNER}/model_parameters.json"


def model_run(folder):
    """The model bench at the typical corner, through signoff, into folder/model."""
    command = ["signoff", "sim", "signoff/bandgap.toml", "model", "--corner", CORNER,
               "--out", str(folder / "model")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / PARAMETERS).exists():
        raise measure.MeasureError(f"model bench run failed, see {folder / 'model.log'}")
    return folder / PARAMETERS


def load(path):
    """Model, sigmas and block-run figures written by the model bench."""
    try:
        data = json.loads(pathlib.Path(path).read_text())
        setting = {
            "pnp": model.Pnp(**data["pnp"]),
            "unit": model.Resistor(**data["resistor"]),
            "sigmas": model.Sigmas(**data["sigmas"]),
            "correction": model.Correction(**data["correction"]),
        }
        for name in ("corner_temp", "lsb", "vos_mid", "draws", "seed", "code"):
            setting[name] = data[name]
        for name in ("beta_temp", "beta", "temps", "vos_mid_swept", "lsb_swept", "transistor_vref"):
            setting[name] = measure.finite(data[name], name)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise measure.MeasureError(f"{path}: {error}") from error
    count = len(setting["temps"])
    if any(len(setting[name]) != count for name in ("vos_mid_swept", "lsb_swept", "transistor_vref")):
        raise measure.MeasureError(f"{path}: swept figures differ in length")
    return setting


def draw(setting):
    """Each part calibrated at the corner temperature, then held over the sweep."""
    temps = setting["temps"]
    beta_at = np.interp(setting["corner_temp"], setting["beta_temp"], setting["beta"])
    beta = np.interp(temps, setting["beta_temp"], setting["beta"])
    try:
        parts = model.calibrated_parts(setting["pnp"], setting["unit"], setting["corner_temp"],
                                       setting["sigmas"], setting["vos_mid"], setting["lsb"],
                                       beta_at, int(setting["draws"]), int(setting["seed"]),
                                       setting["correction"])
        curves = model.held_curves(setting["pnp"], setting["unit"], temps, parts,
                                   setting["vos_mid_swept"], setting["lsb_swept"], beta,
                                   setting["correction"])
    except model.ModelError as error:
        raise measure.MeasureError(f"model: {error}") from error
    return parts, curves


def figures(setting, parts, curves):
    vref = parts["vref"]
    tc = np.array([measure.box_tc_ppm(setting["temps"], curve) for curve in curves["vref"].T])
    hot, cold = (curves["residual"][np.argmax(setting["temps"])],
                 curves["residual"][np.argmin(setting["temps"])])
    return {
        "draws": vref.size,
        "vref_mean_v": float(np.mean(vref)),
        "vref_3sigma_pct": model.spread_3sigma_pct(vref),
        "code_low": int(np.min(parts["code"])),
        "code_high": int(np.max(parts["code"])),
        "residual_sigma_mv": float(np.std(parts["residual"]) * 1e3),
        "tc_median_ppm": float(np.median(tc)),
        "tc_worst_ppm": float(np.max(tc)),
        "tc_over_100_ppm": int(np.sum(tc > 100)),
        "offset_over_half_mv_at_an_end": int(np.sum((np.abs(hot) > 0.5e-3) | (np.abs(cold) > 0.5e-3))),
    }, tc


def plots(setting, parts, curves, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.hist(parts["vref"] * 1e3, bins=50, color="tab:blue")
    axes.set_xlabel(f"calibrated VREF at {setting['corner_temp']:g} C (mV)")
    axes.set_ylabel("parts")
    figure.tight_layout()
    figure.savefig(folder / "histogram.png", dpi=90)
    plt.close(figure)

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    axes.plot(setting["temps"], curves["vref"] * 1e3, color="tab:blue", alpha=0.05, linewidth=0.6)
    axes.plot(setting["temps"], setting["transistor_vref"] * 1e3, color="k", linewidth=1.5,
              label="transistors, nominal")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV), code held")
    axes.legend(fontsize=8)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "fan.png", dpi=90)
    plt.close(figure)


def main(arguments):
    if not arguments or len(arguments) > 2:
        raise measure.MeasureError("usage: draws.py FOLDER [model_parameters.json]")
    folder = pathlib.Path(arguments[0])
    folder.mkdir(parents=True, exist_ok=True)
    path = pathlib.Path(arguments[1]) if len(arguments) == 2 else model_run(folder)
    setting = load(path)
    parts, curves = draw(setting)
    values, tc = figures(setting, parts, curves)
    np.savetxt(folder / "draws.csv",
               np.column_stack([parts["code"], parts["vref"], parts["residual"], tc]),
               delimiter=",", header="code,vref_v,residual_v,tc_ppm", comments="",
               fmt=["%d", "%.7f", "%.4e", "%.3f"])
    plots(setting, parts, curves, folder)
    lines = [f"Generated by bench/draws.py from {path}.", ""]
    lines += [f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}"
              for name, value in values.items()]
    (folder / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (measure.MeasureError, subprocess.TimeoutExpired) as error:
        sys.exit(f"draws: {error}")
