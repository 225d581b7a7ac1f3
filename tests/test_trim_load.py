import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import events  # noqa: E402
import make_trim_load  # noqa: E402

CODES = [16, 15, 17, 16, 14, 18, 16, 17]


def level_at(points, time):
    """Value of a PWL waveform given as (ns, level) corners."""
    for (t1, v1), (t2, v2) in zip(points, points[1:]):
        if t1 <= time <= t2:
            return v1 if t2 == t1 else v1 + (v2 - v1) * (time - t1) / (t2 - t1)
    return points[-1][1]


def register(enable, data, cycles):
    """Trim words (two's complement, the code less 16) after the configuration chain has sampled both waveforms on every rising clock edge."""
    chain, active, enable_last = 0, None, 0
    for cycle in range(cycles):
        edge = 25 + cycle * make_trim_load.CLOCK_NS
        enabled = level_at(enable, edge) > 0.5
        if enabled:
            chain = (chain << 1 | int(level_at(data, edge) > 0.5)) & (2 ** 48 - 1)
        elif enable_last:
            active = chain
        enable_last = enabled
    return [(active >> 5 * channel) & 31 for channel in range(8)], active >> 40


def test_serial_order_mode_first_then_channel_7_msb_first():
    bits = make_trim_load.serial_bits([17, 16, 16, 16, 16, 16, 16, 0])
    assert len(bits) == 48
    assert bits[:8] == [0] * 8
    assert bits[8:13] == [1, 0, 0, 0, 0]
    assert bits[43:] == [0, 0, 0, 0, 1]
    assert sum(bits) == 2


def test_edges_only_where_the_level_changes():
    points = make_trim_load.pwl_points([0, 1, 1, 0], 575)
    assert points == [(0, 0), (675, 0), (677, 1), (875, 1), (877, 0)]


def test_register_takes_the_codes_sent():
    bits = make_trim_load.serial_bits(CODES)
    enable = make_trim_load.pwl_points([1] * len(bits), make_trim_load.FIRST_CHANGE_NS)
    data = make_trim_load.pwl_points(bits, make_trim_load.FIRST_CHANGE_NS)
    trims, mode = register(enable, data, 60)
    assert trims == [code ^ 16 for code in CODES]
    assert mode == 0


def test_changes_lie_half_a_period_from_the_rising_edges():
    bits = make_trim_load.serial_bits(CODES)
    for time, _ in make_trim_load.pwl_points(bits, make_trim_load.FIRST_CHANGE_NS)[1::2]:
        assert (time - 25) % make_trim_load.CLOCK_NS == make_trim_load.CLOCK_NS // 2


def test_committed_load_matches_the_table():
    codes = events.read_trims(str(make_trim_load.TABLE))
    assert make_trim_load.OUTPUT.read_text() == make_trim_load.load_text(codes)
