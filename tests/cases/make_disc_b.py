#!/usr/bin/env python3
import numpy as np
from pathlib import Path

STEP = 50e-9
STOP = 60e-6
VDD = 1.8
GAIN = 10e-3 / 1e-15  # V per C
LARGE = (2e-6, 22e-6, 42e-6)
SMALL = 47e-6
BASES = ((0.0, 0.998), (21e-6, 0.9965), (41e-6, 0.996), (42.3e-6, 0.9957))


def shape(x):
    """CR-RC response with its 1.0 peak 1 us after the charge."""
    x = np.clip(x / 1e-6, 0, None)
    return x * np.exp(1 - x)


def main():
    time = np.arange(0, STOP + STEP / 2, STEP)
    charges = [(t, 60e-15) for t in LARGE] + [(SMALL, 3e-15)]
    out = np.full_like(time, 1.0)
    iin = np.zeros_like(time)
    hit = np.zeros_like(time)
    peak = np.zeros_like(time)
    for start, charge in charges:
        out -= GAIN * charge * shape(time - start)
        iin[(time > start) & (time < start + 30e-9 + STEP / 2)] = charge / 30e-9
        width = 3e-6 if charge > 30e-15 else 0.6e-6
        hit[(time > start + 0.3e-6) & (time < start + 0.3e-6 + width)] = VDD
        peak[(time > start + 0.9e-6) & (time < start + 1.1e-6)] = VDD
    base = np.zeros_like(time)
    for start, level in BASES:
        base[time >= start] = level
    with open(Path(__file__).with_name("disc_b.txt"), "w") as handle:
        handle.write("time out base hit peak iin\n")
        for row in zip(time, out, base, hit, peak, iin):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


if __name__ == "__main__":
    main()
