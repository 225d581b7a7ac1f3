#!/usr/bin/env python3
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import enc  # noqa: E402

CONFIG = "signoff/channel.toml"
RUN = ROOT / "build" / "signoff" / "channel.sim.model" / "spec" / "model" / "tt"
AREA_LIMIT = 6000  # um^2
CURRENT_TARGET = 250e-6
STYLES = {"total": "-", "white": "--", "flicker": ":", "parallel": "-."}


def fitted_parameters():
    # signoff sim exits non-zero when a row is missed, so the run is judged by its figure line.
    done = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", "tt"], cwd=ROOT,
                          capture_output=True, text=True)
    if not any(line.startswith("model tt: ") and "=" in line for line in done.stdout.splitlines()):
        sys.exit(f"signoff sim model --corner tt gave no figures:\n{done.stdout}{done.stderr}")
    try:
        return enc.load_parameters(RUN / "model_parameters.json")
    except enc.ModelError as error:
        sys.exit(f"trade: {error}")


def draw(axes, x, terms, chosen_x, chosen_enc, scale):
    for name, style in STYLES.items():
        axes.plot(x * scale, terms[name], style, color="C0" if name == "total" else "C1",
                  label=name if name == "total" else f"{name} term")
    axes.plot(chosen_x * scale, chosen_enc, "o", color="C3", label="design")
    axes.set_ylabel("ENC (e rms)")
    axes.set_ylim(bottom=0)
    axes.grid(True, which="both", alpha=0.3)


def main():
    parameters = fitted_parameters()
    area = enc.design_area(parameters)
    current = enc.design_current(parameters)
    chosen = float(enc.enc_trade(parameters, area, current))

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)

    areas = np.linspace(500, 12000, 200)
    draw(left, areas, enc.trade_terms(parameters, areas, current), area, chosen, 1)
    left.axvline(AREA_LIMIT, color="grey", linewidth=1)

    # A smaller array at the same current runs denser, further from weak inversion than the
    # design point already is, so the curve on that side is a lower bound.
    left.axvspan(areas[0], area, color="grey", alpha=0.12, linewidth=0)
    left.text(areas[0] + 200, 60, "denser than the design,\nweak inversion optimistic", fontsize=8)
    left.set_xlabel("input gate area (um$^2$)")
    left.set_title(f"at {current * 1e6:.0f} uA in the input branch", fontsize=10)
    left.legend(fontsize=8, loc="lower right")

    currents = np.geomspace(25e-6, 2.5e-3, 200)
    draw(right, currents, enc.trade_terms(parameters, area, currents), current, chosen, 1e6)
    right.axvline(CURRENT_TARGET * 1e6, color="grey", linewidth=1)
    right.axvspan(current * 1e6, currents[-1] * 1e6, color="grey", alpha=0.12, linewidth=0)
    right.text(current * 1.1e6, 60, "denser than the design,\nweak inversion optimistic", fontsize=8)
    right.set_xscale("log")
    right.set_xlabel("input branch current (uA)")
    right.set_title(f"at {area:.0f} um$^2$ of gate", fontsize=10)

    figure.suptitle(f"Model ENC at tt, weak inversion with n = {parameters.slope_factor:.2f} "
                    f"from the simulated gm/Id", fontsize=11)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "enc_trade.png", dpi=100)


if __name__ == "__main__":
    main()
