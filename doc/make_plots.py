#!/usr/bin/env python3
"""Draws the datasheet's plots in doc/ from pulse, linearity and noise runs of signoff sim."""
import re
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
CDET_SWEEP = ["0", "10p", "25p", "50p", "75p", "100p"]


def simulate(bench, corner, at=None):
    # signoff sim exits non-zero when a row is missed, so the run is judged by its figure lines.
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "2"]
    if at:
        command += ["--at", at]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = [line for line in done.stdout.splitlines() if line.startswith(f"{bench} {corner}") and "=" in line]
    if not lines:
        sys.exit(f"signoff sim {bench} --corner {corner} gave no figures:\n{done.stdout}{done.stderr}")
    return ROOT / "build" / "signoff" / f"channel.sim.{bench}" / "spec" / bench, lines


def run_folder(bench, corner):
    folder, _ = simulate(bench, corner)
    return folder / corner


def pulse_plot():
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = measure.load(run_folder("pulse", corner), "pulse.txt", "out", "iin")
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
    data = measure.load(run_folder("linearity", "tt"), "linearity.txt", "out", "iin")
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
        data = measure.load(run_folder("noise", corner), "noise.txt", "onoise_spectrum")
        axes.loglog(data["frequency"], data["onoise_spectrum"] * 1e6, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (uV/rtHz)")
    axes.set_title("Output noise density, 50 pF and 10 pA")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "noise.png", dpi=100)


def picofarads(text):
    match = re.fullmatch(r"([0-9.]+)(p?)", text)
    if not match:
        sys.exit(f"unreadable capacitance {text}")
    return float(match[1]) * (1.0 if match[2] else 1e12)


def figure_values(lines, name):
    """{detector capacitance in pF: figure} from the sweep's figure lines."""
    values = {}
    for line in lines:
        match = re.match(r"^\S+ \S+ cdet=(\S+): (.*)$", line)
        figures = dict(item.split("=") for item in match[2].split(", ")) if match else {}
        if name not in figures:
            sys.exit(f"no {name} in: {line}")
        values[picofarads(match[1])] = float(figures[name])
    return values


def enc_detector_plot():
    _, lines = simulate("noise", "tt", "cdet=" + ",".join(CDET_SWEEP))
    enc = figure_values(lines, "enc_e")
    cdet = np.array(sorted(enc))
    values = np.array([enc[c] for c in cdet])
    slope, offset = np.polyfit(cdet, values, 1)

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(cdet, values, "o-", label="noise bench")
    axes.plot(cdet, slope * cdet + offset, "--", label=f"{offset:.0f} e + {slope:.1f} e/pF")
    axes.set_xlabel("detector capacitance (pF)")
    axes.set_ylabel("ENC (e rms)")
    axes.set_title("ENC against detector capacitance, tt, 10 pA")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "enc_detector.png", dpi=100)
    print("enc_detector: " + ", ".join(f"{c:g} pF {v:.0f} e" for c, v in zip(cdet, values)) + f", slope {slope:.2f} e/pF")


if __name__ == "__main__":
    enc_detector_plot()
    pulse_plot()
    linearity_plot()
    noise_plot()
