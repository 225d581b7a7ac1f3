import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import poly_tc  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# POLY LENGTHS

def test_poly_lengths_scale_and_nothing_else():
    text, count = poly_tc.scale_poly(case("poly_cells.spice"), 1.0675)
    lines = text.splitlines()
    assert count == 3
    assert lines[1] == "Xr1 a n1 vss sky130_fd_pr__res_xhigh_po_0p69 l=106.75  ; 316 kohm"
    assert lines[2] == "xr2 n1 n2 vss sky130_fd_pr__res_xhigh_po_1p41 l=10.835125 $ bias resistor"
    assert lines[3] == "Xr3 n2 n3 vss sky130_fd_pr__res_xhigh_po_0p69 l=21.35"
    assert lines[4].endswith("w=4 l=4 ad=1.2 as=1.2 pd=8.6 ps=8.6")
    assert lines[5].endswith("w=10 l=10")
    assert lines[6].endswith("l=50")


def test_poly_lengths_shrink_at_fast():
    text, _ = poly_tc.scale_poly(case("poly_cells.spice"), 0.8925)
    assert " l=89.25 " in text
    assert " l=17.85\n" in text


@pytest.mark.parametrize("name", ["poly_no_length.spice", "poly_bad_length.spice"])
def test_poly_length_must_be_a_number(name):
    with pytest.raises(poly_tc.PolyError):
        poly_tc.scale_poly(case(name), 1.0675)


@pytest.mark.parametrize("temperature, factor", [(0, 1.0675), (27, 1.0), (70, 0.8925)])
def test_factor_follows_temperature(temperature, factor):
    assert poly_tc.length_factor(temperature) == pytest.approx(factor, abs=1e-12)


def test_files_scale_together():
    text, count = poly_tc.scale_files([("a.spice", case("poly_cells.spice")),
                                       ("b.spice", case("poly_no_poly.spice"))], 0.8925)
    assert count == 3
    assert " l=89.25 " in text
    assert "Xc1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10" in text


def test_netlist_without_poly_fails():
    with pytest.raises(poly_tc.PolyError, match="no res_xhigh_po"):
        poly_tc.scale_files([("cells.spice", case("poly_no_poly.spice"))], 1.0675)


def test_bad_length_names_its_file():
    with pytest.raises(poly_tc.PolyError, match="bad.spice"):
        poly_tc.scale_files([("good.spice", case("poly_cells.spice")),
                             ("bad.spice", case("poly_bad_length.spice"))], 1.0675)


# DECKS

def test_deck_takes_the_scaled_cells_and_the_guesses_first():
    lines = poly_tc.compose(case("poly_deck.sp"), "/run/header.spice", "/run/cells.spice",
                            "/run/parents.spice").splitlines()
    assert lines[:5] == ["pulse case: a bench deck with the includes of the channel",
                         f".include {poly_tc.NODESET}", ".include /run/header.spice",
                         ".include /run/cells.spice", ".include /run/parents.spice"]
    assert len([line for line in lines if line.startswith(".include")]) == 4
    assert "Xch in cal test out vdd vddp vss channel" in lines
    assert lines[-1] == ".end"


def test_deck_with_another_include_fails():
    with pytest.raises(poly_tc.PolyError, match="spice/opamp.spice"):
        poly_tc.compose(case("poly_deck_other_include.sp"), "h", "c", "p")


# RUN CHECKS

def test_operating_point_is_read():
    (nodes,) = poly_tc.initial_solutions(case("poly_run.log"))
    assert nodes["in"] == 0.854151
    assert nodes["vdd"] == 1.7
    assert not any(name.endswith("#branch") for name in nodes)
    poly_tc.check_run(case("poly_run.log"), 0, 1.7)


@pytest.mark.parametrize("name, temperature, message", [
    ("poly_run_false.log", 0, "false operating point: in at 312.4 V"),
    ("poly_run_no_table.log", 0, "no node table"),
    ("poly_run_fallback.log", 0, "transient fallback"),
    ("poly_run.log", 70, "not 70 C"),
    ("poly_cells.spice", 0, "no analysis"),
])
def test_bad_run_fails(name, temperature, message):
    with pytest.raises(poly_tc.PolyError, match=message):
        poly_tc.check_run(case(name), temperature, 1.7)


def test_supply_bounds_the_operating_point():
    with pytest.raises(poly_tc.PolyError, match="vdd at 1.7 V"):
        poly_tc.check_run(case("poly_run.log"), 0, 1.5)


def test_missing_corner_setting_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.setenv(name, "0")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert poly_tc.main() == 1
    assert "SIGNOFF_NETLIST is not set" in capsys.readouterr().err
