import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers.spice"


def devices(text):
    return {fields[0]: fields for fields in (line.split() for line in text.splitlines()) if fields and fields[0][0] == "X"}


def parameters(fields):
    return dict(field.split("=") for field in fields[6:])


def test_swapped_fingers_merge_with_their_areas_on_the_right_nets():
    merged, fingers, count = merge_fingers.merge(CASE.read_text())
    found = devices(merged)
    assert (fingers, count) == (4, 3)
    pair = parameters(found["X0"])
    assert found["X0"][1:5] == ["out", "in", "vdd", "vdd"]
    assert (pair["w"], pair["nf"], pair["l"]) == ("30", "2", "0.35")

    # X1's source (out) area joins X0's drain side.
    assert (float(pair["ad"]), float(pair["as"])) == (7.0, 3.0)
    assert (float(pair["pd"]), float(pair["ps"])) == (35.4, 15.0)


def test_other_lengths_and_lines_stay_apart():
    merged, _, _ = merge_fingers.merge(CASE.read_text())
    found = devices(merged)
    assert "X1" not in found and "X2" in found and parameters(found["X2"])["l"] == "1"
    assert float(parameters(found["X3"])["ad"]) == 500.0
    assert "X4 in vss vss sky130_fd_pr__res_xhigh_po_0p69 l=6.6" in merged
    assert "Cw0 in out 1.5e-15" in merged and merged.index(".subckt") < merged.index("X0")


def test_garbled_number_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(CASE.read_text().replace("w=15 l=0.35", "w=1x5 l=0.35", 1))


def test_missing_width_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(CASE.read_text().replace(" w=15 l=1", " l=1"))


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(tmp_path / "none.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0 and not (tmp_path / "out.spice").exists()


def test_netlist_without_transistors_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt empty a b\nR1 a b 1k\n.ends empty\n")
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(source),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0
