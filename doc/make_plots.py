#!/usr/bin/env python3
"""Draws the datasheet's plots in doc/ from pulse, linearity and noise runs of signoff sim."""
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CONFIG = "signoff/channel.toml"
CORNERS = ["slow", "tt", "fast"]
SIZE = (6, 3.6)


def simulate(bench, corner):
    # signoff sim exits non-zero when a row is missed, so the run is judged by its figure line.
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner], cwd=ROOT,
                          capture_output=True, text=True)
    lines = [line for line in done.stdout.splitlines() if line.startswith(f"{bench} {corner}: ")]
    if not lines or "=" not in lines[0]:
        sys.exit(f"signoff sim {bench} --corner {corner} gave no figures:\n{done.stdout}{done.stderr}")
    return ROOT / "build" / "signoff" / f"channel.sim.{bench}" / "spec" / bench / corner


def pulse_plot():
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = measure.load(simulate("pulse", corner), "pulse.txt", "out", "iin")
        time, out = data["time"], data["out"]
        first = measure.find_pulses(time, data["iin"])[0]
        baseline = measure.mean_between(time, out, first.start - measure.BASELINE_WINDOW, first.start)
        window = (time >= first.start - 0.5e-6) & (time <= first.start + 6e-6)
        axes.plot((time[window] - first.t0) * 1e6, (out[window] - baseline) * 1e3, label=corner)
    axes.set_xlabel("time after the charge (us)")
    axes.set_ylabel("output (mV)")
    axes.set_title("Output for 10 fC, 50 pF and 10 pA")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "pulse.png", dpi=100)


def linearity_plot():
    data = measure.load(simulate("linearity", "tt"), "linearity.txt", "out", "iin")
    pulses = measure.find_pulses(data["time"], data["iin"])
    responses = measure.pulse_responses(data["time"], data["out"], pulses, measure.NEGATIVE)
    charges = np.array([pulse.charge for pulse in pulses]) * 1e15
    amplitudes = np.array([response.amplitude for response in responses]) * 1e3
    slope, offset = np.polyfit(charges, amplitudes, 1)
    residual = 100 * (amplitudes - (slope * charges + offset)) / amplitudes.max()

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.8), sharex=True)
    top.plot(charges, amplitudes, "o-")
    top.set_ylabel("peak (mV)")
    top.set_title(f"Linearity at tt, {slope:.2f} mV/fC")
    top.grid(True, alpha=0.3)
    bottom.plot(charges, residual, "o-")
    bottom.set_xlabel("charge (fC)")
    bottom.set_ylabel("residual (% of full scale)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "linearity.png", dpi=100)


def noise_plot():
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = measure.load(simulate("noise", corner), "noise.txt", "onoise_spectrum")
        axes.loglog(data["frequency"], data["onoise_spectrum"] * 1e6, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (uV/rtHz)")
    axes.set_title("Output noise density, 50 pF and 10 pA")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "noise.png", dpi=100)


if __name__ == "__main__":
    pulse_plot()
    linearity_plot()
    noise_plot()
