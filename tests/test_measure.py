import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure.py"
CASES = Path(__file__).resolve().parent / "cases"

specification = importlib.util.spec_from_file_location("measure", SCRIPT)
measure = importlib.util.module_from_spec(specification)
specification.loader.exec_module(measure)

TAU = 0.5e-6
GAIN = 10e-3 / 1e-15  # 10 mV/fC in V/C
EDGE = 10e-9
WIDTH = 40e-9


# SYNTHETIC RECORDS

def write_wrdata(path, columns):
    """Write columns in the layout of ngspice's wrdata with wr_vecnames."""
    names, arrays = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            arrays += [values.real, values.imag]
        else:
            names.append(name)
            arrays.append(values)
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in zip(*arrays):
        lines.append(" " + "".join(f"{value: .8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def corners(start, width=WIDTH, edge=EDGE):
    return [start, start + edge, start + edge + width, start + 2 * edge + width]


def time_grid(stop, step=5e-9, seed=1, starts=(), width=WIDTH, edge=EDGE):
    """Non-uniform grid with a fixed seed, with breakpoints at the pulse corners as in ngspice."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    breakpoints = [point for start in starts for point in corners(start, width, edge)]
    return np.unique(np.concatenate((time[time <= stop], breakpoints)))


def charge_pulse(time, start, charge, width=WIDTH, edge=EDGE):
    """Trapezoidal current of the given charge, rising at start."""
    peak = charge / (width + edge)
    shape = np.interp(time, corners(start, width, edge), [0, 1, 1, 0], left=0, right=0)
    return peak * shape


def cr_rc2(time, t0, amplitude, tau=TAU):
    """CR-RC^2 response normalised to its peak, which is at 2 tau after t0."""
    x = np.clip((time - t0) / tau, 0, None)
    return amplitude * (x / 2) ** 2 * np.exp(2 - x)


def arrival(start, edge=EDGE):
    return start + edge / 2


def record(tmp_path, filename, columns):
    write_wrdata(tmp_path / filename, columns)
    return str(tmp_path)


def run_script(directory, *arguments, environment=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if directory is not None:
        env["SIGNOFF_DIR"] = str(directory)
    env.update(environment or {})
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], env=env,
                          capture_output=True, text=True)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# WRDATA FORMAT

def test_reads_transient_format():
    data = measure.read_wrdata(CASES / "tran_format.txt")
    assert list(data) == ["time", "v(out)", "i(v1)", "v(x)"]
    assert data["time"][1] == pytest.approx(1.00011480e-06)
    assert data["i(v1)"][4] == pytest.approx(-1.37331136e-04)
    assert not np.iscomplexobj(data["v(out)"])


def test_reads_complex_ac_format():
    data = measure.read_wrdata(CASES / "ac_format.txt")
    assert list(data) == ["frequency", "v(out)", "v(in)"]
    pole = 1 / (2 * math.pi * 1e3 * 1e-9)
    expected = 1 / (1 + 1j * data["frequency"] / pole)
    assert np.allclose(data["v(out)"], expected, rtol=1e-6)
    assert np.allclose(data["v(in)"], 1)


def test_reads_noise_and_long_names():
    noise = measure.read_wrdata(CASES / "noise_format.txt")
    assert list(noise) == ["frequency", "onoise_spectrum"]
    assert noise["onoise_spectrum"][0] == pytest.approx(4.07129117e-09)
    long = measure.read_wrdata(CASES / "long_name_format.txt")
    assert list(long) == ["time", "v(averyveryverylongnodename)", "v(in)", "i(v1)"]


@pytest.mark.parametrize("text, message", [
    (" time            out\n 0.0 1.0\n 1.0e-9 abc\n", "unparsable"),
    (" time            out\n 0.0 1.0\n 1.0e-9\n", "fields"),
    (" time            out\n 0.0 nan\n", "NaN"),
    (" time            out\n", "no data"),
    ("", "header"),
    (" time            out\n 1.0 1.0\n 0.0 1.0\n", "monotonic"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "pulse.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_wrdata(path)
    result = run_script(tmp_path, "pulse")
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


# PULSE

def pulse_record(tmp_path, polarity=-1, second_tail=0.05):
    first, second = 1e-6, 10e-6
    time = time_grid(18e-6, starts=(first, second))
    current = charge_pulse(time, first, 10e-15) + charge_pulse(time, second, 60e-15)
    # The second pulse carries a slow tail of known size.
    tail = second_tail * GAIN * 60e-15 * np.exp(-(time - arrival(second)) / 20e-6) \
        * (1 - np.exp(-np.clip(time - arrival(second), 0, None) / 0.3e-6))
    out = 0.9 + polarity * (cr_rc2(time, arrival(first), GAIN * 10e-15)
                            + cr_rc2(time, arrival(second), GAIN * 60e-15) + tail)
    directory = record(tmp_path, "pulse.txt", {"time": time, "out": out, "iin": current})
    return directory, time, out, 0.9


def test_pulse_gain_peaking_and_tail(tmp_path):
    directory, time, out, baseline = pulse_record(tmp_path)
    figures = measure.measure_pulse(directory)
    assert figures["gain_mv_fc"] == pytest.approx(10.0, rel=2e-3)
    assert figures["peaking_us"] == pytest.approx(2 * TAU * 1e6, rel=5e-3)

    # Tail taken from the same record at 7 us after the second arrival.
    second = 10e-6 + EDGE / 2
    fine = np.linspace(second, second + 7e-6, 200001)
    shape = np.interp(fine, time, out) - baseline
    expected = abs(np.interp(second + 7e-6, time, out) - baseline) / np.max(-shape) * 100
    assert expected > 1
    assert figures["tail_pct"] == pytest.approx(expected, rel=1e-2)


def test_pulse_through_script(tmp_path):
    directory, *_ = pulse_record(tmp_path)
    figures = figures_of(run_script(directory, "pulse"))
    assert set(figures) == {"gain_mv_fc", "peaking_us", "tail_pct"}
    assert figures["gain_mv_fc"] == pytest.approx(10.0, rel=2e-3)


def test_baseline_is_averaged_before_the_pulse(tmp_path):
    start = 2e-6
    time = time_grid(6e-6, starts=(start,))
    current = charge_pulse(time, start, 10e-15)
    ripple = 4e-3 * np.cos(2 * math.pi * 10e6 * (time - start)) * (time < arrival(start))
    out = 0.9 + ripple - cr_rc2(time, arrival(start), 0.1)
    directory = record(tmp_path, "noise_gain.txt", {"time": time, "out": out, "iin": current})
    data = measure.load(directory, "noise_gain.txt", "out", "iin")
    pulses = measure.find_pulses(data["time"], data["iin"])
    (result,) = measure.pulse_responses(data["time"], data["out"], pulses, measure.NEGATIVE)
    assert result.baseline == pytest.approx(0.9, abs=1e-4)
    assert result.amplitude == pytest.approx(0.1, rel=2e-3)


def test_wrong_polarity_pulse_fails(tmp_path):
    directory, *_ = pulse_record(tmp_path, polarity=1, second_tail=0)
    with pytest.raises(measure.MeasureError, match="negative-going"):
        measure.measure_pulse(directory)
    assert run_script(directory, "pulse").returncode != 0


def test_small_pulse_charge_and_arrival_beside_large_one():
    time = time_grid(6e-6, step=1e-9, starts=(1e-6, 3e-6), edge=20e-9)
    current = charge_pulse(time, 1e-6, 1e-15, edge=20e-9) \
        + charge_pulse(time, 3e-6, 60e-15, edge=20e-9)
    pulses = measure.find_pulses(time, current)
    assert len(pulses) == 2
    assert pulses[0].charge == pytest.approx(1e-15, rel=5e-3)
    assert pulses[1].charge == pytest.approx(60e-15, rel=5e-3)
    assert pulses[0].t0 == pytest.approx(1e-6 + 10e-9, abs=1e-9)
    assert pulses[1].t0 == pytest.approx(3e-6 + 10e-9, abs=1e-9)


def test_peak_refined_between_coarse_samples():
    time = np.arange(0, 4e-6, 40e-9) + 13e-9
    out = -cr_rc2(time, 1e-6, 0.1)
    result = measure.response(time, out, 1e-6, 1e-6, time[-1], measure.NEGATIVE, window=0)
    assert result.peak_time - 1e-6 == pytest.approx(2 * TAU, rel=5e-3)
    assert result.amplitude == pytest.approx(0.1, rel=1e-3)


# LINEARITY

def test_inl_of_known_points():
    assert measure.integral_nonlinearity([0, 1, 2], [0, 1, 0]) == pytest.approx(200 / 3)
    assert measure.integral_nonlinearity([1, 2, 3], [2, 4, 6]) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("order", [[1, 2, 5, 10, 20, 40, 60], [60, 40, 20, 10, 5, 2, 1],
                                   [10, 60, 1, 40, 2, 20, 5]])
def test_linearity_of_bent_transfer(tmp_path, order):
    bend = 2e-3  # per fC, a compressing transfer
    starts = [1e-6 + 8e-6 * k for k in range(len(order))]
    time = time_grid(8e-6 * len(order) + 2e-6, step=10e-9, starts=starts)
    current = np.zeros_like(time)
    out = np.full_like(time, 0.9)
    amplitudes = {}
    for start, charge_fc in zip(starts, order):
        current += charge_pulse(time, start, charge_fc * 1e-15)
        amplitudes[charge_fc] = 10e-3 * charge_fc * (1 - bend * charge_fc)
        out -= cr_rc2(time, arrival(start), amplitudes[charge_fc])
    directory = record(tmp_path, "linearity.txt", {"time": time, "out": out, "iin": current})

    charges = np.array(sorted(amplitudes), float)
    values = np.array([amplitudes[q] for q in sorted(amplitudes)])
    line = np.polyval(np.polyfit(charges, values, 1), charges)
    expected = np.max(np.abs(values - line)) / values.max() * 100
    assert expected > 1

    figures = measure.measure_linearity(directory)
    assert figures["inl_pct"] == pytest.approx(expected, rel=2e-2)
    assert figures["amp_mv_1fc"] == pytest.approx(amplitudes[1] * 1e3, rel=1e-2)
    assert figures["amp_mv_60fc"] == pytest.approx(amplitudes[60] * 1e3, rel=1e-2)


# FUNCTION

def test_function_peak_and_lock(tmp_path):
    time = time_grid(40e-6, step=10e-9, starts=(30e-6,))
    vdd = np.interp(time, [1e-6, 11e-6], [0, 1.8])
    ready = 1e-6 + 0.95 * 10e-6
    out = 0.9 + 0.1 * np.exp(-np.clip(time - ready, 0, None) / 1e-6)
    out = np.where(time < ready, 0.5 * vdd, out)
    current = charge_pulse(time, 30e-6, 20e-15)
    out -= cr_rc2(time, arrival(30e-6), 0.2)
    directory = record(tmp_path, "function.txt",
                       {"time": time, "out": out, "iin": current, "vdd": vdd})
    figures = measure.measure_function(directory)
    assert figures["peak_mv"] == pytest.approx(200, rel=2e-3)
    assert figures["lock_us"] == pytest.approx(math.log(0.1 / 2e-3), rel=1e-2)


def test_function_already_locked(tmp_path):
    time = time_grid(20e-6, step=10e-9, starts=(10e-6,))
    vdd = np.interp(time, [0, 1e-6], [0, 1.8])
    out = 0.9 - cr_rc2(time, arrival(10e-6), 0.2)
    current = charge_pulse(time, 10e-6, 20e-15)
    directory = record(tmp_path, "function.txt",
                       {"time": time, "out": out, "iin": current, "vdd": vdd})
    assert measure.measure_function(directory)["lock_us"] == 0


# POWER

def test_power_is_time_weighted_over_second_half(tmp_path):
    # Sparse samples where the power is low, dense where it is high.
    time = np.concatenate((np.linspace(0, 5e-6, 11), np.linspace(5e-6, 9e-6, 5)[1:],
                           np.linspace(9e-6, 10e-6, 2001)[1:]))
    power = 1e-3 + 1e-3 * (time - 5e-6) / 5e-6
    power[time < 5e-6] = 9e-3
    directory = record(tmp_path, "power.txt", {"time": time, "ptotal": power})
    figures = measure.measure_power(directory)
    assert figures["power_mw"] == pytest.approx(1.5, rel=2e-3)


def test_negative_power_fails(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    directory = record(tmp_path, "power.txt", {"time": time, "ptotal": -np.ones_like(time)})
    assert run_script(directory, "power").returncode != 0


# STARTUP

def test_startup_settling(tmp_path):
    time = time_grid(60e-6, step=20e-9)
    vdd = np.interp(time, [0, 1e-6], [0, 1.8])
    ready = 0.95e-6
    current = 10e-6 * (1 - np.exp(-np.clip(time - 3e-6, 0, None) / 4e-6))
    directory = record(tmp_path, "startup.txt", {"time": time, "vdd": vdd, "ib": current})
    figures = measure.measure_startup(directory)
    assert figures["ib_ua"] == pytest.approx(10, rel=1e-4)
    settled = 3e-6 + 4e-6 * math.log(100)
    assert figures["settle_us"] == pytest.approx((settled - ready) * 1e6, rel=1e-2)


def test_startup_overshoot_settles_late(tmp_path):
    time = time_grid(60e-6, step=20e-9)
    vdd = np.interp(time, [0, 1e-6], [0, 1.8])
    current = np.where(time < 20e-6, 12e-6, 10e-6)
    directory = record(tmp_path, "startup.txt", {"time": time, "vdd": vdd, "ib": current})
    assert measure.measure_startup(directory)["settle_us"] == pytest.approx(20 - 0.95, abs=0.05)


# RATE

@pytest.mark.parametrize("amplitudes, expected", [
    ([1.0, 0.97, 1.02, 0.95, 0.99], 5.0),
    ([1.0, 0.99, 0.95, 1.02, 0.97], 5.0),
    ([1.0, 1.04, 0.98, 0.99, 1.0], 4.0),
    ([0.8, 0.8, 0.8, 0.8, 0.84], 5.0),
])
def test_droop_picks_worst_in_any_order(amplitudes, expected):
    assert measure.droop(amplitudes) == pytest.approx(expected)


def test_rate_record(tmp_path):
    levels = [0.6, 0.594, 0.6, 0.606, 0.57]
    starts = [2e-6 + 10e-6 * k for k in range(len(levels))]
    time = time_grid(55e-6, step=10e-9, starts=starts)
    current = np.zeros_like(time)
    out = np.full_like(time, 0.9)
    for start, level in zip(starts, levels):
        current += charge_pulse(time, start, 60e-15)
        out -= cr_rc2(time, arrival(start), level)
    vdd = np.full_like(time, 1.8)
    v1 = 1.2 + 0.35 * np.exp(-((time - 20e-6) / 1e-6) ** 2)
    directory = record(tmp_path, "rate.txt",
                       {"time": time, "out": out, "v1": v1, "vdd": vdd, "iin": current})
    figures = measure.measure_rate(directory)
    assert figures["droop_pct"] == pytest.approx(5.0, rel=1e-2)
    assert figures["headroom_mv"] == pytest.approx(250, abs=1)


# STEADY RATE

def steady_record(tmp_path, amplitudes, period=20e-6, tail=2e-6, v1=None, vdd=None, polarity=-1):
    starts = [2e-6 + period * k for k in range(len(amplitudes))]
    time = time_grid(starts[-1] + period + tail, step=10e-9, starts=starts)
    current = np.zeros_like(time)
    out = np.full_like(time, 0.9)
    for start, amplitude in zip(starts, amplitudes):
        current += charge_pulse(time, start, 60e-15)
        out += polarity * cr_rc2(time, arrival(start), amplitude)
    columns = {"time": time, "out": out,
               "v1": np.full_like(time, 1.1) if v1 is None else v1(time),
               "vdd": np.full_like(time, 1.8) if vdd is None else vdd(time),
               "iin": current}
    return record(tmp_path, "steady.txt", columns)


def pulse_area(amplitude, tau=TAU):
    return amplitude * tau * math.e ** 2 / 2


@pytest.mark.parametrize("first, last", [(0.6, 0.588), (0.588, 0.6)])
def test_steady_droop_and_shift(tmp_path, first, last):
    amplitudes = [first] + [0.6, 0.63, 0.6, 0.59, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6] + [last]
    directory = steady_record(tmp_path, amplitudes)
    figures = figures_of(run_script(directory, "steady"))
    assert set(figures) == {"droop_pct", "shift_mv", "headroom_mv"}
    assert figures["droop_pct"] == pytest.approx(abs(last - first) / first * 100, rel=1e-2)
    shift = -(pulse_area(amplitudes[-2]) + pulse_area(last)) / 40e-6
    assert figures["shift_mv"] == pytest.approx(shift * 1e3, rel=2e-3)


def test_steady_headroom_at_the_closest_approach(tmp_path):
    # The supply dips where v1 is low, so the least difference is at the v1 peak.
    v1 = lambda time: 1.3 + 0.15 * np.exp(-((time - 150e-6) / 5e-6) ** 2)
    vdd = lambda time: 1.8 - 0.1 * np.exp(-((time - 60e-6) / 5e-6) ** 2)
    directory = steady_record(tmp_path, [0.6] * 12, v1=v1, vdd=vdd)
    assert measure.measure_steady(directory)["headroom_mv"] == pytest.approx(350, abs=0.5)


def test_steady_needs_twelve_charges(tmp_path):
    directory = steady_record(tmp_path, [0.6] * 11)
    result = run_script(directory, "steady")
    assert result.returncode != 0
    assert "need at least 12" in result.stderr


def test_steady_uneven_spacing_fails(tmp_path):
    starts = [2e-6 + 20e-6 * k for k in range(12)]
    starts[5] += 3e-6
    time = time_grid(starts[-1] + 22e-6, step=10e-9, starts=starts)
    current = sum(charge_pulse(time, start, 60e-15) for start in starts)
    out = 0.9 - sum(cr_rc2(time, arrival(start), 0.6) for start in starts)
    directory = record(tmp_path, "steady.txt", {"time": time, "out": out, "v1": out, "vdd": out,
                                                "iin": current})
    with pytest.raises(measure.MeasureError, match="evenly spaced"):
        measure.measure_steady(directory)


def test_steady_record_shorter_than_last_period_fails(tmp_path):
    directory = steady_record(tmp_path, [0.6] * 12, tail=-5e-6)
    with pytest.raises(measure.MeasureError, match="last period"):
        measure.measure_steady(directory)


def test_steady_positive_output_fails(tmp_path):
    directory = steady_record(tmp_path, [0.6] * 12, polarity=1)
    assert run_script(directory, "steady").returncode != 0


# BARE STEP

def second_order_step(time, t0, step, zeta, frequency=3e6, decay=50e-6):
    """Unit-gain step response of a second-order loop, discharged slowly after t0."""
    x = np.clip(time - t0, 0, None)
    omega = 2 * math.pi * frequency
    if zeta < 1:
        damped = omega * math.sqrt(1 - zeta ** 2)
        shape = 1 - np.exp(-zeta * omega * x) * (np.cos(damped * x)
                                                 + zeta * omega / damped * np.sin(damped * x))
    else:
        fast = omega * (zeta + math.sqrt(zeta ** 2 - 1))
        slow = omega * (zeta - math.sqrt(zeta ** 2 - 1))
        shape = 1 - (fast * np.exp(-slow * x) - slow * np.exp(-fast * x)) / (fast - slow)
    return step * shape * np.exp(-x / decay)


def peak_overshoot(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def barestep_columns(charges_fc, zetas, gains, starts=(2e-6, 10e-6), stop=18e-6, csa_gain=1.0):
    time = time_grid(stop, step=2e-9, starts=starts)
    current = np.zeros_like(time)
    out = np.full_like(time, 1.04)
    v1 = np.full_like(time, 1.05)
    for start, charge_fc, zeta, gain in zip(starts, charges_fc, zetas, gains):
        current += charge_pulse(time, start, charge_fc * 1e-15)
        out -= cr_rc2(time, arrival(start), gain * 1e-3 * charge_fc)
        v1 += second_order_step(time, arrival(start), csa_gain * 1e-3 * charge_fc, zeta)
    return {"time": time, "out": out, "v1": v1, "iin": current}


@pytest.mark.parametrize("zetas, gains", [
    ((0.46, 0.3), (10.3, 9.7)),
    ((0.59, 0.3), (9.7, 10.3)),
    ((0.3, 0.59), (10.0, 10.0)),
])
def test_barestep_overshoot_and_gains(tmp_path, zetas, gains):
    directory = record(tmp_path, "barestep.txt", barestep_columns((1, 60), zetas, gains))
    figures = figures_of(run_script(directory, "barestep"))
    assert figures["overshoot_pct"] == pytest.approx(peak_overshoot(zetas[0]), rel=1e-2)
    assert figures["gain_1fc_mv_fc"] == pytest.approx(gains[0], rel=2e-3)
    assert figures["gain_60fc_mv_fc"] == pytest.approx(gains[1], rel=2e-3)


def test_barestep_small_charge_after_large_fails(tmp_path):
    # After 60 fC, v1 is still discharging, which would bend the settled level.
    directory = record(tmp_path, "barestep.txt",
                       barestep_columns((60, 1), (0.46, 0.46), (10, 10)))
    with pytest.raises(measure.MeasureError, match="smaller charge first"):
        measure.measure_barestep(directory)


def test_forty_five_degree_loop_gives_23_percent():
    zeta = 0.42
    margin = math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4)
                                                         - 2 * zeta ** 2)))
    assert margin == pytest.approx(45, abs=0.1)
    assert peak_overshoot(zeta) == pytest.approx(23.3, abs=0.1)


def test_barestep_overdamped_has_no_overshoot(tmp_path):
    directory = record(tmp_path, "barestep.txt",
                       barestep_columns((1, 60), (1.5, 1.5), (10, 10)))
    assert measure.measure_barestep(directory)["overshoot_pct"] == pytest.approx(0, abs=0.05)


def test_barestep_falling_v1_fails(tmp_path):
    directory = record(tmp_path, "barestep.txt",
                       barestep_columns((1, 60), (0.46, 0.46), (10, 10), csa_gain=-1.0))
    with pytest.raises(measure.MeasureError, match="does not step up"):
        measure.measure_barestep(directory)


def test_barestep_still_ringing_fails(tmp_path):
    directory = record(tmp_path, "barestep.txt",
                       barestep_columns((1, 60), (0.02, 0.46), (10, 10)))
    result = run_script(directory, "barestep")
    assert result.returncode != 0
    assert "not settled" in result.stderr


def test_barestep_short_record_fails(tmp_path):
    directory = record(tmp_path, "barestep.txt",
                       barestep_columns((1, 60), (0.46, 0.46), (10, 10), starts=(2e-6, 5e-6)))
    with pytest.raises(measure.MeasureError, match="needs 4 us"):
        measure.measure_barestep(directory)


@pytest.mark.parametrize("bench", ["barestep", "steady"])
def test_new_benches_reject_garbled_and_missing_files(tmp_path, bench):
    result = run_script(tmp_path, bench)
    assert result.returncode != 0
    assert "missing file" in result.stderr
    (tmp_path / f"{bench}.txt").write_text(" time            out\n 0.0 1.0\n 1.0e-9 abc\n")
    result = run_script(tmp_path, bench)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "unparsable" in result.stderr


# NOISE

def test_noise_enc(tmp_path):
    frequency = np.logspace(1, 8, 141)
    density = np.full_like(frequency, 50e-9)
    write_wrdata(tmp_path / "noise.txt", {"frequency": frequency, "onoise_spectrum": density})
    time = time_grid(8e-6, starts=(2e-6,))
    current = charge_pulse(time, 2e-6, 10e-15)
    out = 0.9 - cr_rc2(time, arrival(2e-6), 0.1)
    write_wrdata(tmp_path / "noise_gain.txt", {"time": time, "out": out, "iin": current})

    vnoise = 50e-9 * math.sqrt(1e8 - 10)
    figures = figures_of(run_script(tmp_path, "noise"))
    assert figures["vnoise_uv"] == pytest.approx(vnoise * 1e6, rel=1e-4)
    assert figures["gain_mv_fc"] == pytest.approx(10, rel=2e-3)
    assert figures["enc_e"] == pytest.approx(vnoise / (10e-3 / 1e-15 * 1.602176634e-19), rel=3e-3)


def test_noise_without_gain_record_fails(tmp_path):
    frequency = np.logspace(1, 8, 15)
    write_wrdata(tmp_path / "noise.txt", {"frequency": frequency,
                                          "onoise_spectrum": np.full_like(frequency, 5e-8)})
    result = run_script(tmp_path, "noise")
    assert result.returncode != 0
    assert "noise_gain.txt" in result.stderr


# TESTMODE

def columns_for_testmode(errors, swing=0.02, gains=None):
    """Both channels, each with its test-mode error and its detector-path gain in units of GAIN."""
    time = time_grid(30e-6, step=10e-9, starts=(3e-6,))
    columns = {"time": time}
    for channel, error in errors.items():
        gain = GAIN * (gains or {}).get(channel, 1.0)
        current = charge_pulse(time, 3e-6, 10e-15)
        cal = np.interp(time, [8e-6, 10e-6, 18e-6, 18e-6 + 10e-9], [0, 0.9, 0.9, 0.9 - swing])
        test_charge = 0.5e-12 * swing
        out = 0.9 - cr_rc2(time, arrival(3e-6), gain * 10e-15) \
            - cr_rc2(time, 18e-6 + 5e-9, gain * test_charge * (1 + error))
        columns[f"out_{channel}"] = out
        columns[f"iin_{channel}"] = current
        columns[f"cal_{channel}"] = cal
    return columns


@pytest.mark.parametrize("det, bare", [(0.02, -0.01), (-0.01, 0.02), (-0.04, 0.005)])
def test_testmode_takes_larger_error(tmp_path, det, bare):
    directory = record(tmp_path, "testmode.txt", columns_for_testmode({"det": det, "bare": bare}))
    figures = figures_of(run_script(directory, "testmode", "--cinj", "5.0e-13"))
    assert figures["err_det_pct"] == pytest.approx(abs(det) * 100, abs=0.05)
    assert figures["err_bare_pct"] == pytest.approx(abs(bare) * 100, abs=0.05)
    assert figures["gain_error_pct"] == pytest.approx(max(abs(det), abs(bare)) * 100, abs=0.05)


def test_testmode_uses_drawn_capacitance(tmp_path):
    directory = record(tmp_path, "testmode.txt", columns_for_testmode({"det": 0.0, "bare": 0.0}))
    figures = figures_of(run_script(directory, "testmode", "--cinj", "2.5e-13"))
    assert figures["gain_error_pct"] == pytest.approx(100, abs=0.5)


@pytest.mark.parametrize("bare_gain, bare_error, expected", [
    (1.07, 0.02, 9.14),  # bare test mode reads high, as a slow CSA makes it
    (0.93, -0.02, -8.86),
    (1.0, 0.0, 0.0),
])
def test_bare_test_mode_against_detector_path(tmp_path, bare_gain, bare_error, expected):
    columns = columns_for_testmode({"det": 0.01, "bare": bare_error}, gains={"det": 1.0, "bare": bare_gain})
    figures = figures_of(run_script(record(tmp_path, "testmode.txt", columns), "testmode", "--cinj", "5.0e-13"))
    assert figures["bare_vs_det_pct"] == pytest.approx(expected, abs=0.1)
    # Each channel's own error is unchanged by the other channel's gain.
    assert figures["err_bare_pct"] == pytest.approx(abs(bare_error) * 100, abs=0.05)
    assert figures["gain_error_pct"] == pytest.approx(max(1.0, abs(bare_error) * 100), abs=0.05)


def test_bare_test_mode_takes_the_detector_channel_gain(tmp_path):
    # Detector channel twice the bare channel's detector-path gain, test modes exact.
    columns = columns_for_testmode({"det": 0.0, "bare": 0.0}, gains={"det": 2.0, "bare": 1.0})
    figures = figures_of(run_script(record(tmp_path, "testmode.txt", columns), "testmode", "--cinj", "5.0e-13"))
    assert figures["bare_vs_det_pct"] == pytest.approx(-50, abs=0.1)
    assert figures["gain_error_pct"] == pytest.approx(0, abs=0.05)


def test_testmode_missing_or_garbled_file_fails(tmp_path):
    result = run_script(tmp_path, "testmode", "--cinj", "5.0e-13")
    assert result.returncode != 0
    assert "missing file" in result.stderr
    (tmp_path / "testmode.txt").write_text(" time            out_det\n 0.0 1.0\n 1.0e-9 x1\n")
    result = run_script(tmp_path, "testmode", "--cinj", "5.0e-13")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "unparsable" in result.stderr


def test_testmode_without_capacitance_fails(tmp_path):
    directory = record(tmp_path, "testmode.txt", columns_for_testmode({"det": 0.0, "bare": 0.0}))
    assert run_script(directory, "testmode").returncode != 0


# CHARGE LOSS

CDET = 50e-12
CF1 = 1e-12


def chargeloss_columns(input_drop, rise=0.3e-6, settle=0.2e-6, charge=10e-15, polarity=1):
    """v1 peaks rise after the arrival, and the input falls back with its own time constant.

    input_drop is the input's step at the arrival, so at the v1 peak the input
    still lies input_drop * exp(-rise / settle) below its baseline.
    """
    start = 2e-6
    time = time_grid(5e-6, step=2e-9, starts=(start,))
    x = np.clip((time - arrival(start)) / rise, 0, None)
    v1 = 1.04 + polarity * charge / CF1 * x * np.exp(1 - x)
    later = np.clip(time - arrival(start), 0, None)
    vin = 1.045 - input_drop * np.exp(-later / settle) * (time >= arrival(start))
    return {"time": time, "vin": vin, "v1": v1, "iin": charge_pulse(time, start, charge)}


def chargeloss_figures(directory, *arguments):
    arguments = arguments or ("--cdet", str(CDET), "--cf", str(CF1))
    return figures_of(run_script(directory, "chargeloss", *arguments))


@pytest.mark.parametrize("charge", [10e-15, 60e-15])
def test_charge_left_on_the_detector_at_the_v1_peak(tmp_path, charge):
    # 2 % of the Cf1 charge on 50 pF at the peak, 0.3 us after the arrival.
    left = 0.02 * charge / CDET
    drop = left * math.exp(0.3e-6 / 0.2e-6)
    directory = record(tmp_path, "chargeloss.txt", chargeloss_columns(drop, charge=charge))
    figures = chargeloss_figures(directory)
    assert figures["loss_pct"] == pytest.approx(2.0, rel=2e-2)
    assert figures["v1_step_mv"] == pytest.approx(charge / CF1 * 1e3, rel=1e-3)
    assert figures["vin_step_uv"] == pytest.approx(-left * 1e6, rel=2e-2)


def test_charge_loss_is_read_at_the_peak_and_not_later(tmp_path):
    # A slower input return leaves more charge at the same v1 peak.
    figures = {}
    for settle in (0.1e-6, 0.6e-6):
        folder = tmp_path / f"settle_{settle:g}"
        folder.mkdir()
        figures[settle] = chargeloss_figures(record(folder, "chargeloss.txt", chargeloss_columns(4e-6, settle=settle)))
    fast, slow = figures[0.1e-6], figures[0.6e-6]
    assert fast["loss_pct"] == pytest.approx(100 * CDET * 4e-6 * math.exp(-3) / 10e-15, rel=2e-2)
    assert slow["loss_pct"] == pytest.approx(100 * CDET * 4e-6 * math.exp(-0.5) / 10e-15, rel=2e-2)


def test_input_above_its_baseline_gives_a_negative_loss(tmp_path):
    directory = record(tmp_path, "chargeloss.txt", chargeloss_columns(-1e-6, settle=1e-3))
    assert chargeloss_figures(directory)["loss_pct"] == pytest.approx(-0.5, rel=2e-2)


def test_charge_loss_scales_with_the_given_capacitances(tmp_path):
    directory = record(tmp_path, "chargeloss.txt", chargeloss_columns(2e-6, settle=1e-3))
    base = chargeloss_figures(directory)["loss_pct"]
    assert base == pytest.approx(1.0, rel=2e-2)
    doubled = chargeloss_figures(directory, "--cdet", str(2 * CDET), "--cf", str(CF1))["loss_pct"]
    assert doubled == pytest.approx(2 * base, rel=1e-6)
    halved = chargeloss_figures(directory, "--cdet", str(CDET), "--cf", str(2 * CF1))["loss_pct"]
    assert halved == pytest.approx(base / 2, rel=1e-6)


def test_falling_v1_fails(tmp_path):
    directory = record(tmp_path, "chargeloss.txt", chargeloss_columns(2e-6, polarity=-1))
    result = run_script(directory, "chargeloss", "--cdet", str(CDET), "--cf", str(CF1))
    assert result.returncode != 0
    assert "positive-going" in result.stderr


@pytest.mark.parametrize("arguments", [(), ("--cdet", "50e-12"), ("--cf", "1e-12"),
                                       ("--cdet", "0", "--cf", "1e-12")])
def test_charge_loss_needs_both_capacitances(tmp_path, arguments):
    directory = record(tmp_path, "chargeloss.txt", chargeloss_columns(2e-6))
    result = run_script(directory, "chargeloss", *arguments)
    assert result.returncode != 0
    assert result.stdout == ""


def test_charge_loss_missing_or_garbled_file_fails(tmp_path):
    arguments = ("--cdet", str(CDET), "--cf", str(CF1))
    result = run_script(tmp_path, "chargeloss", *arguments)
    assert result.returncode != 0
    assert "missing file" in result.stderr
    (tmp_path / "chargeloss.txt").write_text(" time vin v1 iin\n 0.0 1.0 1.0 0.0\n 1.0e-9 1.0 ?? 0.0\n")
    result = run_script(tmp_path, "chargeloss", *arguments)
    assert result.returncode != 0
    assert "unparsable" in result.stderr
    columns = chargeloss_columns(2e-6)
    del columns["vin"]
    record(tmp_path, "chargeloss.txt", columns)
    result = run_script(tmp_path, "chargeloss", *arguments)
    assert result.returncode != 0
    assert "missing vector vin" in result.stderr


# STABILITY

def loop_file(tmp_path, loops):
    frequency = np.logspace(0, 10, 501)
    columns = {"frequency": frequency}
    for name, poles in loops.items():
        gain, *corners = poles
        value = np.full(frequency.shape, gain, complex)
        for corner in corners:
            value /= 1 + 1j * frequency / corner
        columns[name] = value
    return record(tmp_path, "stability.txt", columns), frequency


def expected_margin(gain, corners):
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / math.prod(math.hypot(1, middle / c) for c in corners)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    return 180 - sum(math.degrees(math.atan(low / c)) for c in corners)


def test_single_and_two_pole_margins(tmp_path):
    directory, _ = loop_file(tmp_path, {"tcsa": (1e4, 1e3), "tpz": (1e4, 1e3, 2e7),
                                        "tbuf": (1e5, 1e2, 1e7), "tdrv": (1e3, 1e4, 1e8)})
    figures = figures_of(run_script(directory, "stability"))
    assert set(figures) == {"pm_csa_deg", "pm_pz_deg", "pm_buffer_deg", "pm_driver_deg"}
    assert figures["pm_driver_deg"] == pytest.approx(expected_margin(1e3, [1e4, 1e8]), abs=0.3)
    assert figures["pm_csa_deg"] == pytest.approx(expected_margin(1e4, [1e3]), abs=0.2)
    assert figures["pm_pz_deg"] == pytest.approx(expected_margin(1e4, [1e3, 2e7]), abs=0.3)
    assert figures["pm_buffer_deg"] == pytest.approx(expected_margin(1e5, [1e2, 1e7]), abs=0.3)
    assert figures["pm_csa_deg"] == pytest.approx(90, abs=0.1)
    # Second pole at the unity-gain frequency crosses at 0.786 of it.
    assert figures["pm_buffer_deg"] == pytest.approx(90 - math.degrees(math.atan(0.786)), abs=0.3)


def test_negative_margin_past_180_degrees(tmp_path):
    directory, _ = loop_file(tmp_path, {"tint1": (1e4, 1e3, 1e4, 1e5)})
    figures = measure.measure_stability(directory)
    assert figures["pm_int1_deg"] == pytest.approx(expected_margin(1e4, [1e3, 1e4, 1e5]), abs=0.5)
    assert figures["pm_int1_deg"] < 0


def test_positive_feedback_sign_fails(tmp_path):
    frequency = np.logspace(0, 10, 201)
    loop = -1e4 / (1 + 1j * frequency / 1e3)
    directory = record(tmp_path, "stability.txt", {"frequency": frequency, "tint2": loop})
    with pytest.raises(measure.MeasureError, match="tint2"):
        measure.measure_stability(directory)


def test_loop_without_crossing_fails(tmp_path):
    directory, _ = loop_file(tmp_path, {"tcsa": (1e4, 1e3), "tpz": (1e12, 1e3)})
    result = run_script(directory, "stability")
    assert result.returncode != 0
    assert "tpz" in result.stderr


def test_stability_with_no_known_loop_fails(tmp_path):
    directory, _ = loop_file(tmp_path, {"tother": (1e4, 1e3)})
    assert run_script(directory, "stability").returncode != 0


# SUPPLY

def test_supply_sensitivity(tmp_path):
    time = time_grid(40e-6, step=10e-9, starts=(2e-6,))
    current = charge_pulse(time, 2e-6, 10e-15)
    vddp = np.interp(time, [0, 15e-6, 15e-6 + 10e-9], [1.8, 1.8, 1.81])
    vdd = np.interp(time, [0, 28e-6, 28e-6 + 10e-9], [1.8, 1.8, 1.795])
    out = 0.9 - cr_rc2(time, arrival(2e-6), 0.1) \
        - cr_rc2(time, 15e-6, 0.05) + cr_rc2(time, 28e-6, 0.002)
    directory = record(tmp_path, "supply.txt",
                       {"time": time, "out": out, "iin": current, "vddp": vddp, "vdd": vdd})
    figures = measure.measure_supply(directory)
    assert figures["fc_per_mv_vddp"] == pytest.approx(50 / 10 / 10, rel=1e-2)
    assert figures["fc_per_mv_vdd"] == pytest.approx(2 / 10 / 5, rel=1e-2)


# RESNOISE

def resnoise_record(tmp_path, temperature_c, resistance=737e3):
    frequency = np.logspace(2, 6, 41)
    thermal = math.sqrt(4 * 1.380649e-23 * (temperature_c + 273.15) * resistance)
    density = np.full_like(frequency, thermal)
    density[frequency > 2e5] *= 0.1
    return record(tmp_path, "resnoise.txt", {"frequency": frequency, "onoise_spectrum": density,
                                             "r": np.full_like(frequency, resistance)})


def test_resnoise_ratio_uses_corner_temperature(tmp_path):
    directory = resnoise_record(tmp_path, 27)
    figures = figures_of(run_script(directory, "resnoise", environment={"SIGNOFF_TEMP": "27"}))
    assert figures["noise_ratio"] == pytest.approx(1, rel=1e-5)
    figures = figures_of(run_script(directory, "resnoise", environment={"SIGNOFF_TEMP": "70"}))
    assert figures["noise_ratio"] == pytest.approx(math.sqrt(300.15 / 343.15), rel=1e-5)


def test_resnoise_without_temperature_fails(tmp_path):
    directory = resnoise_record(tmp_path, 27)
    env = dict(os.environ, SIGNOFF_DIR=directory)
    env.pop("SIGNOFF_TEMP", None)
    result = subprocess.run([sys.executable, str(SCRIPT), "resnoise"], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_TEMP" in result.stderr


# MISSING INPUTS

def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path, "pulse")
    assert result.returncode != 0
    assert "missing file" in result.stderr
    assert result.stdout == ""


def test_missing_vector_fails(tmp_path):
    time = time_grid(8e-6)
    directory = record(tmp_path, "pulse.txt", {"time": time, "out": np.zeros_like(time)})
    result = run_script(directory, "pulse")
    assert result.returncode != 0
    assert "missing vector iin" in result.stderr


def test_unset_directory_fails():
    assert run_script(None, "pulse").returncode != 0


def test_flat_current_has_no_pulse(tmp_path):
    time = time_grid(8e-6)
    directory = record(tmp_path, "pulse.txt", {"time": time, "out": np.zeros_like(time),
                                               "iin": np.zeros_like(time)})
    result = run_script(directory, "pulse")
    assert result.returncode != 0
    assert "no charge pulse" in result.stderr
