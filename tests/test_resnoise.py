import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "resnoise.sp"
SCRIPT = ROOT / "benches" / "measure.py"

MODEL_FILES = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]


def model_header():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1"
             " process_mc_factor=1 mismatch_factor=1"]
    for name in MODEL_FILES:
        path = combined / name
        if not path.is_file():
            pytest.fail(f"missing model file {path}")
        lines.append(f".include {path}")
    lines.append(".temp 27")
    return "\n".join(lines) + "\n"


def noise_ratio(folder, init_lines):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir()
    (folder / "header.spice").write_text(model_header())
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *init_lines]) + "\n")

    # The models go right after the title line, as signoff places them.
    title, *body = DECK.read_text().splitlines()
    (folder / "run.sp").write_text("\n".join([title, ".include header.spice", *body]) + "\n")

    # HOME points at the folder so that no user's own .spiceinit is read.
    env = dict(os.environ, HOME=str(folder))
    simulation = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, env=env,
                                capture_output=True, text=True)
    assert simulation.returncode == 0, simulation.stdout[-2000:] + simulation.stderr[-2000:]

    env.update(SIGNOFF_DIR=str(folder), SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, str(SCRIPT), "resnoise"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "noise_ratio"
    return float(value)


def test_strip_noise_matches_4ktr_with_noisy_r(tmp_path):
    assert noise_ratio(tmp_path / "noisy", ["set enable_noisy_r"]) == pytest.approx(1, abs=0.05)


def test_strip_is_silent_without_noisy_r(tmp_path):
    assert noise_ratio(tmp_path / "silent", []) < 0.2
