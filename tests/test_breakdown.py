import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "breakdown.py"
CASES = Path(__file__).resolve().parent / "cases"

specification = importlib.util.spec_from_file_location("breakdown", SCRIPT)
breakdown = importlib.util.module_from_spec(specification)
specification.loader.exec_module(breakdown)

# Squares of the case's terms, in units of 1e-8 V^2, add to 26.
KNOWN = {
    "input_array": 16 / 26 * 100,
    "folding_source": 4 / 26 * 100,
    "degeneration": 1 / 26 * 100,
    "pz_pair": 4 / 26 * 100,
    "r2": 1 / 26 * 100,
}


def table_of(raw):
    roles = breakdown.core_roles((CASES / "breakdown_cells.spice").read_text())
    total, terms = breakdown.sources(breakdown.read_raw(CASES / raw))
    return breakdown.shares(total, terms, roles)


# KNOWN ANSWERS

def test_known_terms():
    table, counted = table_of("breakdown_known.txt")
    assert counted == pytest.approx(100, rel=1e-6)
    assert set(table) == set(KNOWN)
    for group, share in KNOWN.items():
        assert table[group][0] == pytest.approx(share, rel=1e-6)


def test_resistor_body_and_thermal_part_counted_once():
    table, _ = table_of("breakdown_known.txt")
    assert table["degeneration"][0] == pytest.approx(100 / 26, rel=1e-6)
    assert table["r2"][0] == pytest.approx(100 / 26, rel=1e-6)


def test_total_and_parts_counted_once():
    table, _ = table_of("breakdown_known.txt")
    assert table["input_array"][0] == pytest.approx(1600 / 26, rel=1e-6)
    assert table["input_array"][1] == pytest.approx(100 / 26, rel=1e-6)
    assert table["folding_source"][1] == pytest.approx(144 / 26, rel=1e-6)


def test_parts_summed_where_no_total_is_listed():
    variables = {
        "v(onoise_total)": 5e-4,
        "v(onoise_total.m.xch.xslice.xpz.xamp.xin2.msky130_fd_pr__nfet_01v8.1overf)": 3e-4,
        "v(onoise_total.m.xch.xslice.xpz.xamp.xin2.msky130_fd_pr__nfet_01v8.id)": 4e-4,
    }
    total, terms = breakdown.sources(variables)
    table, _ = breakdown.shares(total, terms, {"x0": "input_array"})
    assert table["pz_pair"][0] == pytest.approx(100)
    assert table["pz_pair"][1] == pytest.approx(36)


# CORE ROLES

def test_core_roles_of_the_schematic():
    roles = breakdown.core_roles((ROOT / "spice" / "csa_core.spice").read_text())
    assert roles["xin00"] == roles["xin39"] == "input_array"
    assert roles["xrep"] == roles["xfoldr"] == roles["xrsfr"] == roles["xcasr"] == "vref_replica"
    assert roles["xfold"] == "folding_source"
    assert roles["xrsf"] == "degeneration"
    assert roles["xcas"] == "cascode"
    assert roles["xdum00"] == "core_dummies"


def test_core_roles_of_the_extraction():
    roles = breakdown.core_roles((CASES / "breakdown_cells.spice").read_text())
    assert roles == {"x0": "input_array", "x2": "core_dummies", "x17": "folding_source",
                     "x33": "vref_replica", "x38": "vref_replica", "x136": "cascode",
                     "x159": "degeneration", "x174": "vref_replica", "x831": "vref_replica"}


def test_unknown_core_device_fails():
    roles = breakdown.core_roles((CASES / "breakdown_cells.spice").read_text())
    with pytest.raises(breakdown.BreakdownError, match="no such device"):
        breakdown.group_of("xslice.xcsa.xcore.x999", roles)


# BAD INPUTS

def test_sum_far_from_the_total_fails():
    with pytest.raises(breakdown.BreakdownError, match="add to 162"):
        table_of("breakdown_far.txt")


@pytest.mark.parametrize("raw", ["breakdown_garbled.txt", "breakdown_short.txt"])
def test_garbled_summary_fails(raw):
    with pytest.raises(breakdown.BreakdownError):
        breakdown.read_raw(CASES / raw)


def test_missing_summary_fails(tmp_path):
    with pytest.raises(breakdown.BreakdownError, match="missing file"):
        breakdown.read_raw(tmp_path / "noise_terms.raw")


def test_summary_without_total_fails():
    with pytest.raises(breakdown.BreakdownError, match="no onoise_total"):
        breakdown.sources({"v(onoise_total_rcal)": 1e-6})


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


def test_script_prints_shares(tmp_path):
    shutil.copy(CASES / "breakdown_cells.spice", tmp_path / "cells.spice")
    shutil.copy(CASES / "breakdown_known.txt", tmp_path / "noise_terms.raw")
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["input_array_pct"]) == pytest.approx(61.54, abs=0.01)
    assert float(figures["total_uv"]) == pytest.approx(509.9, abs=0.1)


def test_script_fails_without_cell_netlist(tmp_path):
    shutil.copy(CASES / "breakdown_known.txt", tmp_path / "noise_terms.raw")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "cells.spice" in result.stderr
