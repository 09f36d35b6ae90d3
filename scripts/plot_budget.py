#!/usr/bin/env python3
"""Bathtubs and statistical eyes of the budget at each corner, from block-run parameter folders."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from budget import statistical_eye as eye  # noqa: E402
from golane import model_params  # noqa: E402

COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}
FLOOR = -24
EYE_VOLTAGE_STEP_MV = 1.0

# few shades, so the PNG stays small
SHADES = plt.get_cmap("magma", 16)


def plot_bathtubs(corners, run, output):
    figure, axes = plt.subplots(figsize=(7, 4.2))
    for name, lane, result in corners:
        ui = lane.ui_ps
        centre = 0.5 * (result.left_ps + result.right_ps)
        colour = COLOURS.get(name)
        phase = (result.phases_ps - centre) / ui
        label = f"{name}: opening {result.opening_ui:.2f} UI, margin {result.margin_ui:.2f} UI"
        axes.plot(phase, np.maximum(result.log_ber, FLOOR), color=colour, label=label)
        lock = result.sampling_offset_ps / ui
        axes.axvline(lock, color=colour, linestyle="--", linewidth=0.8)
    axes.axhline(np.log10(eye.TARGET_BER), color="black", linewidth=0.8)
    axes.text(-0.95, np.log10(eye.TARGET_BER) + 0.4, "1e-12", fontsize=8)
    axes.set_xlim(-1, 1)
    axes.set_ylim(FLOOR, 0)
    axes.set_xlabel("sampling phase from the bathtub's centre (UI), lock points dashed")
    axes.set_ylabel("log10 BER")
    axes.set_title(f"Bathtubs from the model's pulse responses\n{run}", fontsize=9)
    axes.legend(fontsize=8, loc="lower left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


def plot_eyes(corners, run, output):
    figure, panels = plt.subplots(1, len(corners), figsize=(3.3 * len(corners) + 0.8, 3.6),
                                  sharey=True, squeeze=False, layout="constrained")
    bottom = min(lane.model["baseline_mv"] for _, lane, _ in corners) - 40
    top = max(lane.model["baseline_mv"] + 1.3 * lane.pulse_mv.max() for _, lane, _ in corners)
    volts = np.arange(bottom, top, EYE_VOLTAGE_STEP_MV)
    for axes, (name, lane, result) in zip(panels[0], corners):
        ui = lane.ui_ps
        centre = 0.5 * (result.left_ps + result.right_ps)
        taus = centre + np.arange(-ui, ui + 0.5 * eye.PHASE_STEP_PS, eye.PHASE_STEP_PS)
        density, log_ber = eye.eye_map(lane, taus, volts)
        phase = (taus - centre) / ui
        mesh = axes.pcolormesh(phase, volts, np.maximum(density, -8), cmap=SHADES, vmin=-8,
                               vmax=-1, shading="auto", rasterized=True)
        axes.contour(phase, volts, log_ber, levels=[np.log10(eye.TARGET_BER)], colors="cyan",
                     linewidths=1.0, linestyles="solid")
        axes.axhline(lane.model["vref_mv"], color="white", linewidth=0.6, linestyle=":")
        axes.axvline(result.sampling_offset_ps / ui, color="white", linewidth=0.6,
                     linestyle="--")
        axes.set_title(f"{name}", fontsize=9)
        axes.set_xlabel("phase from centre (UI)")
    panels[0][0].set_ylabel("pad voltage (mV)")
    figure.colorbar(mesh, ax=panels[0], label="log10 density (1/mV)", shrink=0.9)
    figure.suptitle(f"Statistical eyes from the model's pulse responses, 1e-12 contour in cyan, "
                    f"vref dotted, lock point dashed\n{run}", fontsize=9)
    figure.savefig(output, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="+",
                        help="parameter folders, each named after its corner or in a folder so "
                             "named")
    parser.add_argument("--run", required=True, help="line naming the run that wrote the folders")
    parser.add_argument("--bathtub", default=str(ROOT / "doc/img/bathtub.png"))
    parser.add_argument("--eye", default=str(ROOT / "doc/img/statistical_eye.png"))
    options = parser.parse_args(argv)

    corners = []
    for folder in options.folders:
        folder = Path(folder)
        name = folder.parent.name if folder.name == "params" else folder.name
        try:
            model, _, _ = model_params.read(folder)
            lane = eye.load(folder, lock_sigma_ps=eye.recorded_lock_sigma_ps(model, name))
            corners.append((name, lane, eye.budget(lane)))
        except (eye.BudgetError, model_params.ParamsError) as error:
            sys.exit(f"plot_budget: {folder}: {error}")
    plot_bathtubs(corners, options.run, options.bathtub)
    plot_eyes(corners, options.run, options.eye)
    return 0


if __name__ == "__main__":
    sys.exit(main())
