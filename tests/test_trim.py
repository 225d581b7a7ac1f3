import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import kit  # noqa: E402
import trim  # noqa: E402

VDD = 1.8


def search_log(untrimmed=(2.05, 2.06), code=15, trimmed=(1.86, 1.87), neighbour=(2.04, 2.05),
               neighbour_code=16, chosen=16, above=1.8, below=0.0):
    lines = [f"result untrimmed {untrimmed[0]} {untrimmed[1]}", "result upper 2.23 2.24", f"result code {code}",
             f"result trimmed {trimmed[0]} {trimmed[1]}", f"result neighbour {neighbour[0]} {neighbour[1]}",
             f"result neighbour_code {neighbour_code}", f"result chosen {chosen}",
             f"result above {above}", f"result below {below}"]
    return "ngspice chatter\n" + "\n".join(lines) + "\nmore chatter\n"


# LOG READING

def test_search_known_answer():
    figures = trim.search_figures(trim.read_results(search_log()), VDD)
    assert figures["untrimmed_fc"] == pytest.approx(2.055)
    assert figures["trim_code"] == 16
    assert figures["trimmed_fc"] == pytest.approx(2.045)
    assert figures["trimmed_error_fc"] == pytest.approx(0.045)
    assert figures["step_fc"] == pytest.approx(0.18)
    assert figures["step_check_errors"] == 0


def test_search_keeps_the_nearer_code_either_way():
    below_target = search_log(neighbour=(2.14, 2.15), chosen=15)
    figures = trim.search_figures(trim.read_results(below_target), VDD)
    assert figures["trim_code"] == 15
    assert figures["trimmed_error_fc"] == pytest.approx(-0.135)
    with pytest.raises(trim.TrimError):
        trim.search_figures(trim.read_results(search_log(chosen=15)), VDD)


def test_search_step_check_counts_both_sides():
    figures = trim.search_figures(trim.read_results(search_log(above=0.0, below=1.8)), VDD)
    assert figures["step_check_errors"] == 2


def test_untouched_bracket_fails():
    with pytest.raises(trim.TrimError):
        trim.search_figures(trim.read_results(search_log(untrimmed=(5.99, 6.0))), VDD)
    with pytest.raises(trim.TrimError):
        trim.search_figures(trim.read_results(search_log(untrimmed=(0.05, 0.06))), VDD)


def test_missing_result_fails():
    text = search_log().replace("result chosen 16\n", "")
    with pytest.raises(trim.TrimError):
        trim.search_figures(trim.read_results(text), VDD)


def test_garbled_or_repeated_result_fails():
    with pytest.raises(trim.TrimError):
        trim.read_results("result code sixteen\n")
    with pytest.raises(trim.TrimError):
        trim.read_results("result code 16\nresult code 17\n")
    with pytest.raises(trim.TrimError):
        trim.read_results("result code\n")


def sweep_log(thresholds, raise_by=1.5):
    """The two halves of a sweep from one set of thresholds, the lower half raised by raise_by."""
    lines = []
    for code in range(trim.MIDDLE, trim.CODES):
        value = thresholds[code]
        lines.append(f"result high{code} {value - 0.002:.6f} {value + 0.002:.6f}")
    for code in range(trim.MIDDLE + 1):
        value = thresholds[code] + raise_by
        lines.append(f"result low{code} {value - 0.002:.6f} {value + 0.002:.6f}")
    return "\n".join(lines) + "\n"


def test_sweep_step_and_monotonicity():
    thresholds = 0.5 + 0.1 * np.arange(trim.CODES)
    figures = trim.sweep_figures(trim.read_results(sweep_log(thresholds)))
    assert figures["monotonic_errors"] == 0
    assert figures["step_max_fc"] == pytest.approx(0.1, abs=1e-6)
    assert figures["range_down_fc"] == pytest.approx(16 * 0.1)
    assert figures["range_up_fc"] == pytest.approx(15 * 0.1)
    assert figures["middle_fc"] == pytest.approx(2.1)


def test_sweep_counts_a_step_back_in_either_half():
    thresholds = 0.5 + 0.1 * np.arange(trim.CODES)
    early, late = thresholds.copy(), thresholds.copy()
    early[3] = early[2] - 0.03
    late[30] = late[29] - 0.03
    for values in (early, late):
        assert trim.sweep_figures(trim.read_results(sweep_log(values)))["monotonic_errors"] == 1


def test_sweep_missing_code_fails():
    text = sweep_log(0.5 + 0.1 * np.arange(trim.CODES)).replace("result low7 ", "result lower7 ")
    with pytest.raises(trim.TrimError):
        trim.sweep_figures(trim.read_results(text))


# HOLD FIGURES

def hold_record(hit_rises, hold_rises, width=0.5e-6):
    time = np.arange(0, trim.SLOT * (len(trim.CHATTER_CHARGES) + 1), 20e-9)
    hit = np.zeros_like(time)
    hold = np.zeros_like(time)
    for rise in hit_rises:
        hit[(time >= rise) & (time < rise + width)] = VDD
    for rise in hold_rises:
        hold[(time >= rise) & (time < rise + 7e-6)] = VDD
    return time, hit, hold


def test_chatter_counts_slots_with_two_edges():
    starts = [trim.SLOT * (index + 1) + 1e-6 for index in range(10, 21)]
    time, hit, hold = hold_record(starts + [starts[3] + 0.7e-6], starts, width=0.3e-6)
    figures = trim.chatter_figures(time, hit, hold, VDD)
    assert figures["chatter_slots"] == 1
    assert figures["hits_counted"] == 12
    assert figures["hold_us"] == pytest.approx(7.0, abs=0.05)


def test_chatter_without_hits_fails():
    time, hit, hold = hold_record([], [])
    with pytest.raises(trim.TrimError):
        trim.chatter_figures(time, hit, hold, VDD)


def test_powerup_settles_or_fails():
    time = np.arange(0, trim.POWERUP_STOP, 100e-9)
    base = 1.0 + 0.8 * np.clip(1 - time / 100e-6, 0, None)
    hold = np.zeros_like(time)
    figures = trim.powerup_figures(time, base, 1.0, hold, VDD)
    assert figures["powerup_settle_us"] == pytest.approx(100 * (1 - 0.002 / 0.8), abs=0.2)
    assert figures["powerup_offset_mv"] == pytest.approx(0.0)
    with pytest.raises(trim.TrimError):
        trim.powerup_figures(time, base + 0.01, 1.0, hold, VDD)


def test_hold_shift_reads_the_held_level_five_us_after_the_charge():
    time = np.arange(0, trim.CHARGE_START + trim.HOLD_SHIFT_DELAY + 0.5e-6, 20e-9)
    # The held level drops by 1 mV at the charge and then by 0.1 mV a us.
    after = time >= trim.CHARGE_START
    base = 1.0 - after * (1e-3 + 100.0 * (time - trim.CHARGE_START))
    hit = np.where(after & (time < trim.CHARGE_START + 2e-6), VDD, 0.0)
    figures = trim.hold_shift_figures(time, base, hit, VDD)
    assert figures["hold_shift_mv"] == pytest.approx(-1.5, abs=0.01)
    with pytest.raises(trim.TrimError):
        trim.hold_shift_figures(time, base, hit * 0, VDD)
    with pytest.raises(trim.TrimError):
        trim.hold_shift_figures(time[time < 2e-6], base[time < 2e-6], hit[time < 2e-6], VDD)


# KNOWN OFFSET ON THE DISCRIMINATOR
# A fixed charge added to every trial reads as a threshold that much lower, and the search
# moves the code up by as many steps.

def unit_shape():
    grid = np.concatenate([np.arange(0, trim.SHAPE_FINE, 40e-9), np.arange(trim.SHAPE_FINE, trim.SHAPE_SPAN, 200e-9)])
    x = grid / 0.6e-6
    return grid, -10e-3 * x * np.exp(1 - x)


def search_with_offset(folder, offset):
    folder.mkdir()
    (folder / ".spiceinit").write_text(
        "set ngbehavior=hsa\nset num_threads=1\nset enable_noisy_r\noption reltol=1e-4\n")
    header = folder / "header.spice"
    header.write_text(kit.header("tt", "nom", "nom", "typical", 27, VDD) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "spice" / f"{name}.spice").read_text()
                               for name in ("bias", "bias_tap", "disc")))
    (folder / "guesses.inc").write_text(trim.disc_guesses((ROOT / "benches" / "nodeset_disc.inc").read_text()))
    settings = {"header": header, "netlist": netlist, "directory": folder, "vdd": VDD}
    grid, shape = unit_shape()
    return trim.run_search(settings, 1.04, grid, shape, offset)


def test_known_offset_moves_the_code(tmp_path):
    offset = 0.6
    plain = search_with_offset(tmp_path / "plain", 0.0)
    shifted = search_with_offset(tmp_path / "shifted", offset)
    assert plain["untrimmed_fc"] - shifted["untrimmed_fc"] == pytest.approx(offset, abs=0.02)
    moved = shifted["trim_code"] - plain["trim_code"]
    assert moved == pytest.approx(offset / plain["step_fc"], abs=1.0)
    assert plain["step_check_errors"] == 0
    assert shifted["step_check_errors"] == 0
