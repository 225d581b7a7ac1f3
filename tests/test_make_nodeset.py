import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import make_nodeset  # noqa: E402


POINT = {"in": 1.0452, "out": 1.04159, "xch.vref": 1.0418, "xch.xcsa.vgf": 0.451, "vdd": 1.8, "xbias.start": 0.1}


def test_channel_nodes_keep_the_channel_and_its_ports():
    assert make_nodeset.channel_nodes(POINT) == ["in", "out", "xch.vref", "xch.xcsa.vgf"]


def test_nodes_inside_the_drawn_core_are_left_out():
    point = dict(POINT, **{"xch.xcsa.xcore.sf": 0.2, "xch.xcsa.xcore.xrsf.x0.t1": 0.19, "xch.xcsa.xrfn.x0.t1": 0.6})
    assert make_nodeset.channel_nodes(point) == ["in", "out", "xch.vref", "xch.xcsa.vgf", "xch.xcsa.xcore.sf", "xch.xcsa.xrfn.x0.t1"]


def test_ports_map_to_the_bench_nets():
    assert make_nodeset.node_name("in", "xdet", "in_det", "out_det") == "in_det"
    assert make_nodeset.node_name("out", "xdet", "in_det", "out_det") == "out_det"
    assert make_nodeset.node_name("xch.xcsa.vgf", "xbare", "in_bare", "out_bare") == "xbare.xcsa.vgf"


def test_single_point_files(tmp_path):
    make_nodeset.write_single(tmp_path, POINT)
    channel = (tmp_path / "nodeset.inc").read_text().splitlines()
    assert ".nodeset v(in)=1.0452" in channel
    assert ".nodeset v(xch.xcsa.vgf)=0.451" in channel
    assert not any("vdd" in line for line in channel if line.startswith(".nodeset"))
    testmode = (tmp_path / "nodeset_testmode.inc").read_text()
    assert ".nodeset v(in_det)=1.0452" in testmode
    assert ".nodeset v(xbare.vref)=1.0418" in testmode
    assert "v(xch." not in testmode


def test_failed_operating_point_exits(tmp_path):
    header = ".include /nonexistent/models.spice\n.param vdd=1.8 vddp=1.8"
    with pytest.raises(SystemExit):
        make_nodeset.operating_point("nokit", tmp_path / "op", header)
