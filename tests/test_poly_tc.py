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


# PROJECT COPY

def project(tmp_path, cells):
    root = tmp_path / "project"
    for folder in ("benches", "signoff", "spice"):
        (root / folder).mkdir(parents=True)
    (root / "benches" / "pulse.sp").write_text("pulse bench\n.end\n")
    (root / "signoff" / "channel.toml").write_text('include = "signoff/channel.limits.toml"\n')
    (root / "signoff" / "pending").write_text("row reason\n")
    for name, text in cells.items():
        (root / "spice" / name).write_text(text)
    (root / "build" / "gds").mkdir(parents=True)
    (root / "build" / "gds" / "csa_core.gds").write_bytes(b"layout")
    (root / "build" / "extracted").mkdir(parents=True)
    (root / "build" / "extracted" / "csa_core_merged.spice").write_text(
        ".subckt csa_core a b\nX1 a b b sky130_fd_pr__res_xhigh_po_0p69 l=100\n.ends csa_core\n")
    return root


def test_copy_scales_every_cell(tmp_path, monkeypatch):
    root = project(tmp_path, {"a.spice": case("poly_cells.spice"), "b.spice": case("poly_cells.spice")})
    monkeypatch.setattr(poly_tc, "ROOT", root)
    target = tmp_path / "copy"
    assert poly_tc.copy_project(target, 0.8925) == 7
    assert " l=89.25 " in (target / "spice" / "b.spice").read_text()
    assert " l=89.25" in (target / "build" / "extracted" / "csa_core_merged.spice").read_text()
    assert (target / "build" / "gds" / "csa_core.gds").read_bytes() == b"layout"
    assert (target / "benches" / "pulse.sp").read_text() == "pulse bench\n.end\n"
    assert (target / "signoff" / "channel.toml").is_file()
    assert not (target / "signoff" / "pending").exists()


def test_copy_without_extracted_core_fails(tmp_path, monkeypatch):
    root = project(tmp_path, {"a.spice": case("poly_cells.spice")})
    (root / "build" / "extracted" / "csa_core_merged.spice").unlink()
    monkeypatch.setattr(poly_tc, "ROOT", root)
    with pytest.raises(poly_tc.PolyError):
        poly_tc.copy_project(tmp_path / "copy", 1.0675)


def test_copy_without_poly_fails(tmp_path, monkeypatch):
    cells = {"a.spice": ".subckt a x y\nXc1 x y sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n.ends a\n"}
    monkeypatch.setattr(poly_tc, "ROOT", project(tmp_path, cells))
    with pytest.raises(poly_tc.PolyError, match="no res_xhigh_po"):
        poly_tc.copy_project(tmp_path / "copy", 1.0675)


def test_copy_names_the_cell_with_a_bad_length(tmp_path, monkeypatch):
    monkeypatch.setattr(poly_tc, "ROOT", project(tmp_path, {"bad.spice": case("poly_bad_length.spice")}))
    with pytest.raises(poly_tc.PolyError, match="bad.spice"):
        poly_tc.copy_project(tmp_path / "copy", 1.0675)


# FIGURES

class FinishedRun:
    def __init__(self, output):
        self.output = output

    def communicate(self):
        return self.output, None


SLOW = "pulse slow: gain_mv_fc=8.6, peaking_us=1.38, tail_pct=0.07\n"
FAST = "pulse fast: gain_mv_fc=10.7, peaking_us=0.68, tail_pct=0.12\n"


@pytest.mark.parametrize("outputs, failed", [
    ({"slow": SLOW, "fast": FAST}, None),
    ({"slow": SLOW, "fast": "error: ngspice failed\n"}, "fast"),
    ({"slow": FAST, "fast": FAST}, "slow"),  # another corner's figures do not count
])
def test_each_corner_must_print_its_figures(tmp_path, monkeypatch, capsys, outputs, failed):
    monkeypatch.setattr(poly_tc, "ROOT", project(tmp_path, {"a.spice": case("poly_cells.spice")}))
    monkeypatch.setattr(poly_tc, "WORK", tmp_path / "work")
    monkeypatch.setattr(poly_tc, "run", lambda folder, corner: FinishedRun(outputs[corner]))
    assert poly_tc.main() == (1 if failed else 0)
    printed = capsys.readouterr()
    if failed:
        assert f"{failed}: no pulse figures" in printed.err
    else:
        assert "slow, poly lengths times 1.0675: gain_mv_fc=8.6" in printed.out
        assert "fast, poly lengths times 0.8925: gain_mv_fc=10.7" in printed.out
