import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import events  # noqa: E402
from measure import MeasureError  # noqa: E402

TRUTH = CASES / "array_truth.csv"
TRIMS = CASES / "array_trims.csv"


@pytest.fixture
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


def array_case(tmp_path, name, trims="good"):
    shutil.copy(CASES / f"array_{name}.txt", tmp_path / "array.txt")
    shutil.copy(CASES / f"array_trims_{trims}.txt", tmp_path / "array_trims.txt")
    return events.measure_array(str(tmp_path), str(TRUTH), str(TRIMS))


# LOGIC EDGES

def test_logic_edges_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert events.logic_edges(time, values, 0.9) == pytest.approx([0.5])
    assert events.logic_edges(time, values, 0.9, rising=False) == pytest.approx([2.5])


def test_supply_level_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasureError):
        events.supply_level()


# ARRAY

def test_array_all_correct(tmp_path, supply):
    figures = array_case(tmp_path, "good")
    assert figures["misclassified"] == 0
    assert figures["events"] == 9
    assert figures["outputs"] == 9
    assert figures["accepted"] == 6


def test_array_swapped_flag_counts(tmp_path, supply):
    figures = array_case(tmp_path, "swapped")
    assert figures["misclassified"] == 1
    assert figures["misclassified_ch0"] == 1


def test_array_missing_output_counts(tmp_path, supply):
    figures = array_case(tmp_path, "missing")
    assert figures["misclassified"] == 1
    assert figures["misclassified_ch1"] == 1


def test_array_extra_output_counts(tmp_path, supply):
    assert array_case(tmp_path, "extra")["misclassified"] == 1


def test_array_late_output_is_missing_and_extra(tmp_path, supply):
    assert array_case(tmp_path, "late")["misclassified"] == 2


def test_array_garbled_file_fails(tmp_path, supply):
    with pytest.raises(MeasureError):
        array_case(tmp_path, "garbled")


def test_array_missing_file_fails(tmp_path, supply):
    shutil.copy(CASES / "array_trims_good.txt", tmp_path / "array_trims.txt")
    with pytest.raises(MeasureError):
        events.measure_array(str(tmp_path), str(TRUTH), str(TRIMS))


def test_array_charges_must_match_the_scenario(tmp_path, supply):
    truth = TRUTH.read_text().replace("0,2,10,accept", "0,3,10,accept")
    (tmp_path / "truth.csv").write_text(truth)
    shutil.copy(CASES / "array_good.txt", tmp_path / "array.txt")
    shutil.copy(CASES / "array_trims_good.txt", tmp_path / "array_trims.txt")
    with pytest.raises(MeasureError):
        events.measure_array(str(tmp_path), str(tmp_path / "truth.csv"), str(TRIMS))


def shifted_record(tmp_path, start):
    """array_good.txt moved later by start, with a flag on channel 0 before it."""
    lines = (CASES / "array_good.txt").read_text().splitlines()
    names = lines[0].split()
    rows = [[float(field) for field in line.split()] for line in lines[1:]]
    accept0 = names.index("accept0")
    early = []
    for time, level in ((0.0, 0.0), (1.0e-6, 0.0), (1.001e-6, 1.8), (1.1e-6, 1.8), (1.101e-6, 0.0)):
        row = [0.0] * len(names)
        row[0], row[accept0] = time, level
        early.append(row)
    moved = [[row[0] + start] + row[1:] for row in rows]
    with open(tmp_path / "array.txt", "w") as handle:
        handle.write(lines[0] + "\n")
        for row in early + moved:
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")
    shutil.copy(CASES / "array_trims_good.txt", tmp_path / "array_trims.txt")


def test_array_scenario_after_start(tmp_path, supply):
    shifted_record(tmp_path, 5e-6)
    figures = events.measure_array(str(tmp_path), str(TRUTH), str(TRIMS), start=5e-6)
    assert figures["misclassified"] == 0
    assert figures["outputs"] == 9


def test_array_start_left_out_fails(tmp_path, supply):
    shifted_record(tmp_path, 5e-6)
    with pytest.raises(MeasureError):
        events.measure_array(str(tmp_path), str(TRUTH), str(TRIMS))


# TRIM LOAD

def test_trim_load_known_answer(tmp_path, supply):
    assert array_case(tmp_path, "good")["trim_load_errors"] == 0
    assert array_case(tmp_path, "good", trims="wrong")["trim_load_errors"] == 3


def test_trim_load_garbled_file_fails(tmp_path, supply):
    with pytest.raises(MeasureError):
        array_case(tmp_path, "good", trims="garbled")


def test_trim_load_missing_file_fails(tmp_path, supply):
    shutil.copy(CASES / "array_good.txt", tmp_path / "array.txt")
    with pytest.raises(MeasureError):
        events.measure_array(str(tmp_path), str(TRUTH), str(TRIMS))


def test_trim_load_missing_pin_fails(tmp_path, supply):
    lines = (CASES / "array_trims_good.txt").read_text().splitlines()
    names, values = lines[0].split(), lines[1].split()
    index = names.index("trim5_2")
    del names[index], values[index]
    (tmp_path / "array_trims.txt").write_text(" ".join(names) + "\n" + " ".join(values) + "\n")
    shutil.copy(CASES / "array_good.txt", tmp_path / "array.txt")
    with pytest.raises(MeasureError):
        events.measure_array(str(tmp_path), str(TRUTH), str(TRIMS))


def test_trim_table_reads_codes_by_channel(tmp_path):
    (tmp_path / "trims.csv").write_text("channel,code\n" + "".join(f"{7 - c},{c}\n" for c in range(8)))
    assert events.read_trims(str(tmp_path / "trims.csv")) == [7, 6, 5, 4, 3, 2, 1, 0]


@pytest.mark.parametrize("rows", [
    "".join(f"{c},16\n" for c in range(7)),
    "".join(f"{c},16\n" for c in range(8)) + "3,16\n",
    "".join(f"{c},{32 if c == 4 else 16}\n" for c in range(8)),
    "".join(f"{c},sixteen\n" for c in range(8)),
])
def test_trim_table_rejects_bad_rows(tmp_path, rows):
    (tmp_path / "trims.csv").write_text("channel,code\n" + rows)
    with pytest.raises(MeasureError):
        events.read_trims(str(tmp_path / "trims.csv"))


def test_trim_table_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        events.read_trims(str(tmp_path / "trims.csv"))


def test_flag_held_two_cycles_counts_twice():
    time = np.array([0.0, 1.0e-6, 1.001e-6, 1.201e-6, 1.202e-6, 2.0e-6, 2.001e-6, 2.101e-6, 2.102e-6])
    values = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0, 1.8, 1.8, 0.0])
    starts = events.flag_pulses(time, values, 0.9)
    assert starts == pytest.approx([1.0005e-6, 1.1005e-6, 2.0005e-6])


def test_charges_in_one_event_take_one_or_two_outputs():
    expected = [events.Event("pileup", 2e-6, 4e-6, 2), events.Event("accept", 20e-6, 20e-6)]
    one = [events.Output("pileup", 4.6e-6), events.Output("accept", 27.6e-6)]
    two = [events.Output("pileup", 4.6e-6), events.Output("pileup", 4.7e-6),
           events.Output("accept", 27.6e-6)]
    three = [events.Output("pileup", 4.6e-6), events.Output("pileup", 4.7e-6),
             events.Output("pileup", 4.8e-6), events.Output("accept", 27.6e-6)]
    assert events.misclassified(expected, one) == 0
    assert events.misclassified(expected, two) == 0
    assert events.misclassified(expected, three) == 1


def test_single_event_takes_one_output_only():
    expected = [events.Event("pileup", 2e-6, 2e-6), events.Event("pileup", 5e-6, 5e-6)]
    both_late = [events.Output("pileup", 5.6e-6), events.Output("pileup", 5.7e-6)]
    assert events.misclassified(expected, both_late) == 0
    assert events.misclassified(expected[:1], both_late) == 1


def test_expected_events_join_same_rows():
    rows = [(2e-6, 20e-15, "pileup"), (4e-6, 20e-15, "same"), (20e-6, 10e-15, "accept")]
    assert events.expected_events(rows) == [events.Event("pileup", 2e-6, 4e-6, 2),
                                            events.Event("accept", 20e-6, 20e-6, 1)]


def test_truth_table_rejects_an_unknown_event(tmp_path):
    (tmp_path / "truth.csv").write_text("channel,time_us,charge_fc,event\n0,2,10,maybe\n")
    with pytest.raises(MeasureError):
        events.read_truth(str(tmp_path / "truth.csv"))


def test_misclassified_pairs_in_order():
    expected = [events.Event("pileup", 2e-6, 2e-6), events.Event("pileup", 5e-6, 5e-6),
                events.Event("accept", 20e-6, 20e-6)]
    right = [events.Output("pileup", 5.5e-6), events.Output("pileup", 5.6e-6),
             events.Output("accept", 28e-6)]
    assert events.misclassified(expected, right) == 0
    reversed_flags = [events.Output("accept", 5.5e-6), events.Output("pileup", 5.6e-6),
                      events.Output("pileup", 28e-6)]
    assert events.misclassified(expected, reversed_flags) == 2


# DISCRIMINATOR

def test_disc_figures(tmp_path, supply):
    shutil.copy(CASES / "disc_a.txt", tmp_path)
    shutil.copy(CASES / "disc_b.txt", tmp_path)
    figures = events.measure_disc(str(tmp_path))
    assert figures["gain_mv_fc"] == pytest.approx(10.0, rel=1e-3)
    assert figures["threshold_fc"] == pytest.approx(3.573, rel=2e-3)
    assert figures["walk_ns"] == pytest.approx(400.0, abs=1.0)
    assert figures["pair_resolution_us"] == pytest.approx(1.0, rel=1e-3)
    assert figures["single_edge_errors"] == 0
    assert figures["follower_offset_mv"] == pytest.approx(-4.0, abs=1e-3)
    assert figures["follower_idle_mv"] == pytest.approx(-2.0, abs=1e-3)
    assert figures["follower_last_step_mv"] == pytest.approx(-0.5, abs=1e-3)
    assert figures["rate_edge_errors"] == 0
    assert figures["hold_shift_mv"] == pytest.approx(-0.3, abs=1e-3)
    assert figures["small_after_large_errors"] == 0


def rewrite_disc_b(tmp_path, change):
    """disc_b.txt with change(time, columns) applied to its columns."""
    text = (CASES / "disc_b.txt").read_text().splitlines()
    names = text[0].split()
    rows = np.array([[float(x) for x in line.split()] for line in text[1:]])
    change(rows[:, 0], {name: rows[:, index] for index, name in enumerate(names)})
    with open(tmp_path / "disc_b.txt", "w") as handle:
        handle.write(text[0] + "\n")
        for row in rows:
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")
    shutil.copy(CASES / "disc_a.txt", tmp_path)


def test_small_charge_without_hit_counts(tmp_path, supply):
    def drop_hit(time, columns):
        columns["hit"][time > 45e-6] = 0.0
    rewrite_disc_b(tmp_path, drop_hit)
    assert events.measure_disc(str(tmp_path))["small_after_large_errors"] == 1


def test_small_charge_with_two_peaks_counts(tmp_path, supply):
    def second_peak(time, columns):
        columns["peak"][(time > 47.4e-6) & (time < 47.5e-6)] = 1.8
    rewrite_disc_b(tmp_path, second_peak)
    assert events.measure_disc(str(tmp_path))["small_after_large_errors"] == 1


def test_hold_shift_either_sign(tmp_path, supply):
    def raise_base(time, columns):
        columns["base"][time > 42.3e-6] = 0.9968
    rewrite_disc_b(tmp_path, raise_base)
    assert events.measure_disc(str(tmp_path))["hold_shift_mv"] == pytest.approx(0.8, abs=1e-3)


def test_train_without_small_charge_fails(tmp_path, supply):
    def remove_small(time, columns):
        columns["iin"][time > 45e-6] = 0.0
    rewrite_disc_b(tmp_path, remove_small)
    with pytest.raises(MeasureError):
        events.measure_disc(str(tmp_path))


def test_disc_missing_peak_counts(tmp_path, supply):
    text = (CASES / "disc_a.txt").read_text().splitlines()
    names = text[0].split()
    rows = np.array([[float(x) for x in line.split()] for line in text[1:]])
    peak = names.index("peak")

    # Hold peak high through the 60 fC charge, so its turn gives no edge.
    time = rows[:, 0]
    rows[(time > 12.0e-6) & (time < 22.0e-6), peak] = 1.8
    with open(tmp_path / "disc_a.txt", "w") as handle:
        handle.write(text[0] + "\n")
        for row in rows:
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")
    shutil.copy(CASES / "disc_b.txt", tmp_path)
    assert events.measure_disc(str(tmp_path))["single_edge_errors"] == 1


def test_pair_resolution_either_order():
    spacings = [0.5e-6, 2.0e-6, 1.0e-6, 1.5e-6]
    resolved = [False, True, True, True]
    assert events.pair_resolution(spacings, resolved) == pytest.approx(1.0e-6)
    assert events.pair_resolution(spacings[::-1], resolved[::-1]) == pytest.approx(1.0e-6)


def test_pair_resolution_needs_every_wider_pair():
    assert events.pair_resolution([0.5e-6, 1.0e-6, 1.5e-6], [True, False, True]) == pytest.approx(1.5e-6)


def test_pair_resolution_fails_when_nothing_resolves():
    with pytest.raises(MeasureError):
        events.pair_resolution([0.5e-6, 1.0e-6], [False, False])


def test_disc_missing_file_fails(tmp_path, supply):
    shutil.copy(CASES / "disc_a.txt", tmp_path)
    with pytest.raises(MeasureError):
        events.measure_disc(str(tmp_path))


def test_disc_garbled_file_fails(tmp_path, supply):
    lines = (CASES / "disc_a.txt").read_text().splitlines()
    lines[5] = "0.1 0.2 garbled"
    (tmp_path / "disc_a.txt").write_text("\n".join(lines) + "\n")
    shutil.copy(CASES / "disc_b.txt", tmp_path)
    with pytest.raises(MeasureError):
        events.measure_disc(str(tmp_path))
