import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402
import kit  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# POLY LENGTHS

def test_poly_lengths_scale_and_nothing_else():
    text, count = crossings.scale_poly(case("poly_cells.spice"), 1.0675)
    lines = text.splitlines()
    assert count == 3
    assert lines[1] == "Xr1 a n1 vss sky130_fd_pr__res_xhigh_po_0p69 l=106.75  ; 316 kohm"
    assert lines[2] == "xr2 n1 n2 vss sky130_fd_pr__res_xhigh_po_1p41 l=10.835125 $ bias resistor"
    assert lines[3] == "Xr3 n2 n3 vss sky130_fd_pr__res_xhigh_po_0p69 l=21.35"
    assert lines[4].endswith("w=4 l=4 ad=1.2 as=1.2 pd=8.6 ps=8.6")
    assert lines[5].endswith("w=10 l=10")
    assert lines[6].endswith("l=50")


def test_poly_lengths_shrink_at_fast():
    text, _ = crossings.scale_poly(case("poly_cells.spice"), 0.8925)
    assert " l=89.25 " in text
    assert " l=17.85\n" in text


@pytest.mark.parametrize("name", ["poly_no_length.spice", "poly_bad_length.spice"])
def test_poly_length_must_be_a_number(name):
    with pytest.raises(crossings.RunError):
        crossings.scale_poly(case(name), 1.0675)


# HEADERS AND DECKS

def test_crossing_header(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    assert crossings.corner_header("cold_high_supply", {}) + "\n" == case("header_cold_high_supply.spice")


def test_nodeset_corner_header(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    assert kit.header("ss", "high", "high", "high", 0, 1.7) + "\n" == case("header_slow.spice")


def test_every_crossing_header_names_kit_files():
    for name in crossings.CROSSINGS:
        header = crossings.corner_header(name, {})
        paths = [Path(line.split()[1]) for line in header.splitlines() if line.startswith(".include")]
        assert len(paths) == 13
        missing = [path for path in paths if not path.is_file()]
        assert not missing, f"{name}: {missing}"


def test_compose_run_deck():
    copy = Path("/copy/spice")
    text = crossings.compose(case("crossing_deck.sp"), "ramp at cold", "HEADER", copy, {"tramp": "1m"})
    lines = text.splitlines()
    assert lines[:3] == ["* ramp at cold", "HEADER", ".include cells.spice"]
    assert "ramp case deck" not in text
    assert f".include {copy / 'bias.spice'}" in lines
    # The crossing's own operating-point guesses replace the committed ones.
    assert f".include {copy.parent / 'nodeset.inc'}" in lines
    assert lines.index(".param tramp=1m") > lines.index(".param tramp=1u")
    assert lines[-1] == ".end"
    assert lines.count(".end") == 1


# LOGS AND FIGURES

def test_printed_figures():
    names = crossings.printed_names(case("crossing_deck.sp"))
    assert names == ["first_mv", "second_mv", "worst_mv"]
    figures = crossings.read_figures(case("crossing_run.log"), names)
    assert figures == {"first_mv": 192.44324516, "second_mv": -24.0, "worst_mv": -24.0}
    crossings.check_figures(figures, names)


def test_missing_figure_fails():
    names = crossings.printed_names(case("crossing_deck.sp"))
    figures = crossings.read_figures(case("crossing_short.log"), names)
    with pytest.raises(crossings.RunError, match="second_mv"):
        crossings.check_figures(figures, names)


def test_garbled_figure_fails():
    with pytest.raises(crossings.RunError, match="worst_mv"):
        crossings.read_figures(case("crossing_garbled.log"), ["first_mv", "worst_mv"])


def test_error_lines():
    assert crossings.error_lines(case("crossing_error.log")) == ["Error: -1.90293e+06 out of range for sqrt"]
    assert crossings.error_lines(case("crossing_run.log")) == []


# LOCKED LIMITS

def rows_for(bench, params):
    rows = crossings.applicable(crossings.load_limits(), bench, params)
    return {row["figure"]: (row.get("min"), row.get("max")) for row in rows}


def test_limits_of_each_bench():
    assert rows_for("pulse", {}) == {"pulse.gain_mv_fc": (8, 12), "pulse.peaking_us": (0.75, 1.25),
                                     "pulse.tail_pct": (None, 1)}
    assert rows_for("startup", {"tramp": "1m"}) == {"startup.settle_us": (None, 20), "startup.ib_ua": (5, 20)}
    assert rows_for("startup", {}) == {}
    assert set(rows_for("stability", {"cdet": "0"}).values()) == {(45, None)}
    assert len(rows_for("stability", {"cdet": "50p"})) == 5
    assert rows_for("margins", {}) == {}


@pytest.mark.parametrize("gain, peaking, verdict", [
    (10.0, 1.0, "met"),
    (5.0, 1.0, "missed: gain_mv_fc 5 mV/fC below 8 mV/fC"),
    (20.0, 1.0, "missed: gain_mv_fc 20 mV/fC above 12 mV/fC"),
    (10.0, 2.0, "missed: peaking_us 2 us above 1.25 us"),
    (10.0, 0.5, "missed: peaking_us 0.5 us below 0.75 us"),
    (20.0, 0.5, "missed: peaking_us 0.5 us below 0.75 us, gain_mv_fc 20 mV/fC above 12 mV/fC"),
])
def test_judge(gain, peaking, verdict):
    rows = crossings.applicable(crossings.load_limits(), "pulse", {})
    figures = {"gain_mv_fc": gain, "peaking_us": peaking, "tail_pct": 0.1}
    assert crossings.judge(rows, figures) == verdict


def test_judge_without_figure_fails():
    rows = crossings.applicable(crossings.load_limits(), "pulse", {})
    with pytest.raises(crossings.RunError, match="tail_pct"):
        crossings.judge(rows, {"gain_mv_fc": 10.0, "peaking_us": 1.0})


# EXIT STATUS

@pytest.mark.parametrize("failure, status", [(None, 0), ("ngspice exited with 1", 1)])
def test_exit_status(tmp_path, monkeypatch, capsys, failure, status):
    def fake_run(crossing, bench, params, setup, rows):
        figures = {} if failure else {"value": 1.0}
        return crossings.Result(crossing, crossings.label(bench, params), figures,
                                None if failure else "no row", failure)

    monkeypatch.setattr(crossings, "WORK", tmp_path)
    monkeypatch.setattr(crossings, "run_case", fake_run)
    assert crossings.main(["hot_low_supply"]) == status
    table = (tmp_path / "table.md").read_text()
    assert table.count("| hot_low_supply |") == len(crossings.RUNS)
    assert ("failed: ngspice exited with 1" in table) == bool(failure)
