import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import kit  # noqa: E402
import make_nodeset  # noqa: E402


POINT = {"in": 1.0452, "out": 1.04159, "xch.xslice.vref": 1.0418, "xch.xslice.xcsa.vgf": 0.451, "vdd": 1.8, "xbias.start": 0.1}


def test_channel_nodes_keep_the_channel_and_its_ports():
    assert make_nodeset.channel_nodes(POINT) == ["in", "out", "xch.xslice.vref", "xch.xslice.xcsa.vgf"]


def test_nodes_inside_the_drawn_core_are_left_out():
    point = dict(POINT, **{"xch.xslice.xcsa.xcore.sf": 0.2, "xch.xslice.xcsa.xcore.xrsf.x0.t1": 0.19, "xch.xslice.xcsa.xrfn.x0.t1": 0.6})
    assert make_nodeset.channel_nodes(point) == ["in", "out", "xch.xslice.vref", "xch.xslice.xcsa.vgf", "xch.xslice.xcsa.xcore.sf", "xch.xslice.xcsa.xrfn.x0.t1"]


def test_ports_map_to_the_bench_nets():
    assert make_nodeset.node_name("in", "xdet", "in_det", "out_det") == "in_det"
    assert make_nodeset.node_name("out", "xdet", "in_det", "out_det") == "out_det"
    assert make_nodeset.node_name("xch.xslice.xcsa.vgf", "xbare", "in_bare", "out_bare") == "xbare.xslice.xcsa.vgf"


def test_guess_files(tmp_path):
    make_nodeset.write_guesses(tmp_path, [("in", "{1.0452}"), ("xch.xslice.xcsa.vgf", "0.451")], ["* note", ".param guess=0"])
    channel = (tmp_path / "nodeset.inc").read_text().splitlines()
    assert channel[:2] == ["* note", ".param guess=0"]
    assert ".nodeset v(in)={1.0452}" in channel
    assert ".nodeset v(xch.xslice.xcsa.vgf)=0.451" in channel
    testmode = (tmp_path / "nodeset_testmode.inc").read_text()
    assert ".nodeset v(in_det)={1.0452}" in testmode
    assert ".nodeset v(xbare.xslice.xcsa.vgf)=0.451" in testmode
    assert "v(xch." not in testmode


def test_failed_operating_point_exits(tmp_path):
    header = ".include /nonexistent/models.spice\n.param vdd=1.8 vddp=1.8"
    with pytest.raises(SystemExit):
        make_nodeset.operating_point("nokit", tmp_path / "op", header)


# CORNERS

def test_locked_corner_header(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    corner = {"name": "slow", "process": "ss", "vdd": 1.7, "temp": 0, "res": "high", "cap": "high",
              "params": {"vddp": 1.7}}
    expected = kit.header("ss", "high", "high", "high", 0, 1.7) + "\n.param vddp=1.7"
    assert make_nodeset.corner_header(corner) == expected
    assert kit.header("ss", "high", "high", "high", 0, 1.7) + "\n" == (CASES / "header_slow.spice").read_text()


def test_crossing_header_from_the_configuration(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    crossings = make_nodeset.read_corners(make_nodeset.CROSSINGS)
    header = make_nodeset.corner_header(crossings["cold_high_supply"])
    assert header + "\n" == (CASES / "header_cold_high_supply.spice").read_text()


def test_every_corner_header_names_kit_files():
    corners = {**make_nodeset.read_corners(make_nodeset.LOCKED), **make_nodeset.read_corners(make_nodeset.CROSSINGS)}
    assert len(corners) == 7
    for name, corner in corners.items():
        header = make_nodeset.corner_header(corner)
        paths = [Path(line.split()[1]) for line in header.splitlines() if line.startswith(".include")]
        assert len(paths) == 13
        missing = [path for path in paths if not path.is_file()]
        assert not missing, f"{name}: {missing}"


def test_passives_must_move_together():
    with pytest.raises(make_nodeset.CornerError, match="together"):
        make_nodeset.corner_header({"name": "odd", "process": "ss", "vdd": 1.7, "temp": 0, "res": "high"})


def test_unreadable_configuration_fails(tmp_path):
    (tmp_path / "bad.toml").write_text("[[corner]\nname = \n")
    with pytest.raises(make_nodeset.CornerError, match="bad.toml"):
        make_nodeset.read_corners(tmp_path / "bad.toml")
    (tmp_path / "empty.toml").write_text('include = "signoff/channel.toml"\n')
    with pytest.raises(make_nodeset.CornerError, match="no \\[\\[corner\\]\\]"):
        make_nodeset.read_corners(tmp_path / "empty.toml")
    with pytest.raises(make_nodeset.CornerError, match="missing.toml"):
        make_nodeset.read_corners(tmp_path / "missing.toml")


# GUESS PARAMETER

LOCKED = {"tt": {"vdd": 1.8}, "slow": {"vdd": 1.7}, "fast": {"vdd": 1.9}}


def test_crossing_guesses_are_read():
    locked = make_nodeset.read_corners(make_nodeset.LOCKED)
    crossings = make_nodeset.read_corners(make_nodeset.CROSSINGS)
    assert make_nodeset.guesses(locked, crossings) == {
        "cold_high_supply": 1, "hot_low_supply": 2, "ss_low_passives": 3, "ff_high_passives": 4}


@pytest.mark.parametrize("locked, crossings, message", [
    (LOCKED, {"a": {"params": {"vddp": 1.9}}}, "needs a guess"),
    (LOCKED, {"a": {"params": {"guess": 0}}}, "needs a guess"),
    (LOCKED, {"a": {"params": {"guess": 1}}, "b": {"params": {"guess": 1}}}, "shares guess 1"),
    ({**LOCKED, "tt": {"vdd": 1.8, "params": {"guess": 5}}}, {}, "locked corner tt sets guess"),
    ({**LOCKED, "slow": {"vdd": 1.6}}, {}, "slow at 1.6 V"),
])
def test_bad_guesses_fail(locked, crossings, message):
    with pytest.raises(make_nodeset.CornerError, match=message):
        make_nodeset.guesses(locked, crossings)


POINTS = {"tt": {"n": 1.0}, "slow": {"n": 0.8}, "fast": {"n": 1.2}, "cold": {"n": 0.91}, "hot": {"n": 1.09}}
NUMBERS = {"cold": 1, "hot": 2}


def evaluate(expression, guess, vdd, folder):
    """The value that ngspice gives the expression with guess and vdd as a corner sets them."""
    deck = "\n".join(["guess expression", ".param guess=0", f"V1 a 0 {expression}", "R1 a 0 1k",
                      ".control", "op", "print v(a)", ".endc", f".param vdd={vdd}"]
                     + ([f".param guess={guess}"] if guess is not None else []) + [".end", ""])
    (folder / "guess.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "guess.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    values = [line.split("=")[1] for line in done.stdout.splitlines() if line.strip().startswith("v(a)")]
    assert len(values) == 1, done.stdout
    return float(values[0])


@pytest.mark.parametrize("guess, vdd, expected", [
    (None, 1.8, 1.0), (None, 1.7, 0.8), (None, 1.9, 1.2),
    (1, 1.9, 0.91), (2, 1.7, 1.09),
])
def test_guess_picks_the_crossing_and_supply_picks_a_locked_corner(tmp_path, guess, vdd, expected):
    expression = make_nodeset.pick(POINTS, NUMBERS, "n")
    assert evaluate(expression, guess, vdd, tmp_path) == pytest.approx(expected)


# ARRAY GUESSES

ARRAY_POINT = {"in0": 1.045, "out0": 1.042, "hit0": 0.0, "vbp": 0.7, "vth": 1.2, "ib_int1_0": 0.69,
               "xbias.vg3": 0.82, "xdisc0.base": 1.04, "xslice0.vref": 1.042,
               "xslice0.xcsa.xcore.sf": 0.2, "xslice0.xcsa.xcore.xrsf.x0.t1": 0.19}


def test_array_nodes_keep_one_channel_and_the_bias():
    assert make_nodeset.array_nodes(ARRAY_POINT) == [
        "hit0", "ib_int1_0", "in0", "out0", "vbp", "xbias.vg3", "xdisc0.base", "xslice0.vref", "xslice0.xcsa.xcore.sf"]


def test_array_names_follow_the_channel_and_prefix():
    assert make_nodeset.array_node_name("xdisc0.base", "xarray.", 5) == "xarray.xdisc5.base"
    assert make_nodeset.array_node_name("xslice0.xcsa.vgf", "", 1) == "xslice1.xcsa.vgf"
    assert make_nodeset.array_node_name("in0", "xarray.", 7) == "in7"
    assert make_nodeset.array_node_name("ib_int1_0", "xarray.", 3) == "xarray.ib_int1_3"
    assert make_nodeset.array_node_name("xbias.vg3", "xarray.", 3) == "xarray.xbias.vg3"


def test_array_guess_files(tmp_path):
    make_nodeset.write_array_guesses(tmp_path, [("vbp", "0.7"), ("xdisc0.base", "{1.04}"), ("out0", "1.042")],
                                     ["* note"])
    array = (tmp_path / "nodeset_array.inc").read_text()
    assert array.count(".nodeset v(xarray.vbp)=0.7") == 1
    assert ".nodeset v(xarray.xdisc7.base)={1.04}" in array
    assert ".nodeset v(out7)=1.042" in array
    disc = (tmp_path / "nodeset_disc.inc").read_text()
    assert ".nodeset v(xdisc1.base)={1.04}" in disc
    assert "xdisc2" not in disc and "xarray" not in disc
