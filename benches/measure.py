import argparse
import math
import os
import re
import subprocess
import sys
from collections import namedtuple

import numpy as np

ELECTRON = 1.602176634e-19
BOLTZMANN = 1.380649e-23

NEGATIVE = -1
POSITIVE = 1

BASELINE_WINDOW = 0.5e-6
DETECT_FRACTION = 2e-3  # of the largest pulse, so 1 fC is found beside 60 fC
EDGE_FRACTION = 1e-2  # of the pulse's own peak, where its integral stops
STEP_SLOPE_FRACTION = 2e-2  # of the steepest slope, where a supply or cal step ends
SETTLED_START = 1e-6  # after a charge arrives, where the CSA output is taken as settled
SETTLED_STOP = 4e-6
SETTLED_MISFIT = 2e-2  # of the step, largest misfit of the settled line
STEADY_CHARGES = 12

Pulse = namedtuple("Pulse", "start end t0 charge")
Response = namedtuple("Response", "baseline amplitude peak_time")
Step = namedtuple("Step", "start end t50 before after")


class MeasureError(Exception):
    pass


# RUNS AND FIGURES

def simulate(directory, name, text):
    """Runs NAME.sp, written from text, with ngspice in the folder, keeps its output in NAME.log
    and returns it."""
    (directory / f"{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=directory, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (directory / f"{name}.log").write_text(log)
    # ngspice exits 0 after a failed control line, and a missing vector is only a warning.
    failed = [line for line in log.splitlines()
              if re.search(r"(?i)error|fatal|aborted", line) or line.lower().startswith("warning from checkvalid")]
    if run.returncode != 0 or failed:
        raise MeasureError(f"{name}: ngspice failed: {failed[0].strip() if failed else run.returncode}")
    return log


def finite(figures):
    """The figures, once each is a finite number."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return figures


def emit(figures):
    """Prints each figure as 'name = value', the form that signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# READING WRDATA FILES

def read_wrdata(path):
    """Vectors by name from wrdata output with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing file {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].split():
        raise MeasureError(f"{path}: no header line")

    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields under {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsable line {line.strip()!r}") from None
    if not rows:
        raise MeasureError(f"{path}: no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: NaN or infinite values")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: scale {names[0]} is not monotonic (more than one sweep)")

    # Drop repeated scale points, which would divide by zero in a slope.
    table = table[np.concatenate(([True], np.diff(table[:, 0]) > 0))]

    # wrdata writes a complex vector as two columns under one name, real first.
    vectors = {}
    column = 0
    while column < len(names):
        name = names[column]
        if name in vectors:
            raise MeasureError(f"{path}: vector {name} written twice")
        if column > 0 and column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1
    return vectors


def load(directory, filename, *required):
    path = os.path.join(directory, filename)
    vectors = read_wrdata(path)
    for name in required:
        if name not in vectors:
            raise MeasureError(f"{path}: missing vector {name}")
    return vectors


# BASIC OPERATIONS

def integrate(x, y):
    return float(np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2))


def mean_between(time, values, start, stop):
    if stop <= start:
        raise MeasureError(f"empty averaging window {start:g} s to {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"averaging window {start:g} s to {stop:g} s lies outside the record")
    inside = (time > start) & (time < stop)
    x = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, values)], values[inside],
                        [np.interp(stop, time, values)]))
    return integrate(x, y) / (stop - start)


def crossing(t1, y1, t2, y2, level):
    if y2 == y1:
        return t1
    return t1 + (level - y1) * (t2 - t1) / (y2 - y1)


def first_reaching(time, values, fraction):
    """First time at which values reach fraction of their final value."""
    level = fraction * values[-1]
    index = np.flatnonzero(values >= level)
    if values[-1] <= 0 or index.size == 0:
        raise MeasureError("supply never reaches its final value")
    i = index[0]
    if i == 0:
        return float(time[0])
    return crossing(time[i - 1], values[i - 1], time[i], values[i], level)


def last_outside(time, values, centre, band, stop=None):
    """Last time before stop at which |values - centre| leaves the band, or None."""
    deviation = np.abs(values - centre)
    limit = len(time) if stop is None else int(np.searchsorted(time, stop))
    outside = np.flatnonzero(deviation[:limit] > band)
    if outside.size == 0:
        return None
    i = outside[-1]
    if i + 1 >= len(time):
        return float(time[i])
    return crossing(time[i], deviation[i], time[i + 1], deviation[i + 1], band)


# CHARGE PULSES

def find_pulses(time, current):
    """Charge pulses on iin: contiguous runs above a fraction of the largest peak."""
    largest = current.max()
    if largest <= 0:
        raise MeasureError("no charge pulse in iin")
    above = current > DETECT_FRACTION * largest
    edges = np.diff(above.astype(int))
    starts = list(np.flatnonzero(edges == 1) + 1)
    ends = list(np.flatnonzero(edges == -1))
    if above[0]:
        raise MeasureError("a charge pulse is already on at the start of the record")
    if above[-1]:
        raise MeasureError("a charge pulse is still on at the end of the record")

    pulses = []
    for index, (first, last) in enumerate(zip(starts, ends)):
        peak = current[first:last + 1].max()

        # Widen the run to the pulse's own foot, so that a small pulse keeps
        # the charge on its edges below the detection level.
        floor = ends[index - 1] + 1 if index > 0 else 0
        ceiling = starts[index + 1] - 1 if index + 1 < len(starts) else len(time) - 1
        while first - 1 > floor and current[first - 1] > EDGE_FRACTION * peak:
            first -= 1
        while last + 1 < ceiling and current[last + 1] > EDGE_FRACTION * peak:
            last += 1
        first -= 1
        last += 1

        charge = integrate(time[first:last + 1], current[first:last + 1])
        rise = first + int(np.argmax(current[first:last + 1] >= peak / 2))
        t0 = crossing(time[rise - 1], current[rise - 1], time[rise], current[rise], peak / 2)
        pulses.append(Pulse(float(time[first]), float(time[last]), t0, charge))
    return pulses


def expect_count(pulses, count, what="charge pulses"):
    if len(pulses) != count:
        raise MeasureError(f"found {len(pulses)} {what}, expected {count}")


def vertex(t, y, i):
    """Extremum of the parabola through samples i-1, i, i+1."""
    if i == 0 or i == len(t) - 1:
        return float(t[i]), float(y[i])
    x = t[i - 1:i + 2] - t[i]
    a, b, c = np.polyfit(x, y[i - 1:i + 2], 2)
    if a == 0:
        return float(t[i]), float(y[i])
    shift = float(np.clip(-b / (2 * a), x[0], x[2]))
    return float(t[i] + shift), float(a * shift ** 2 + b * shift + c)


def response(time, out, start, t0, stop, polarity, window=BASELINE_WINDOW):
    """Baseline before start and extremum of out - baseline in [t0, stop].

    A window of zero takes the level at start itself as the baseline.
    """
    if window > 0:
        baseline = mean_between(time, out, start - window, start)
    else:
        baseline = float(np.interp(start, time, out))
    inside = np.flatnonzero((time >= t0) & (time <= stop))
    if inside.size == 0:
        raise MeasureError(f"no samples after t0 = {t0:g} s")
    signal = polarity * (out - baseline)
    i = inside[int(np.argmax(signal[inside]))]
    peak_time, amplitude = vertex(time, signal, i)

    # A pulse of the wrong sign still leaves a little signal of the expected
    # sign, so compare it with the excursion the other way.
    opposite = -np.min(signal[inside])
    if amplitude <= 0 or opposite > amplitude:
        sign = "negative" if polarity < 0 else "positive"
        raise MeasureError(f"no {sign}-going response after t0 = {t0:g} s")
    return Response(baseline, amplitude, peak_time)


def pulse_responses(time, out, pulses, polarity, window=BASELINE_WINDOW, stop=None):
    stops = [following.start for following in pulses[1:]]
    stops.append(time[-1] if stop is None else stop)
    return [response(time, out, pulse.start, pulse.t0, end, polarity, window)
            for pulse, end in zip(pulses, stops)]


# VOLTAGE STEPS

def find_step(time, voltage, after=None, falling=None):
    """Steepest step after a given time, falling, rising (falling=False) or either (None).

    The step spans the samples around the steepest slope whose slope keeps
    its sign and stays above a small fraction of it.
    """
    slope = np.diff(voltage) / np.diff(time)
    middle = (time[1:] + time[:-1]) / 2
    allowed = np.ones(slope.size, bool) if after is None else middle > after
    if falling is True:
        score = np.where(allowed, -slope, 0)
    elif falling is False:
        score = np.where(allowed, slope, 0)
    else:
        score = np.where(allowed, np.abs(slope), 0)
    i = int(np.argmax(score))
    if score[i] <= 0:
        raise MeasureError("no voltage step found")

    steepest = slope[i]
    first = i
    while first > 0 and allowed[first - 1] and slope[first - 1] * steepest > 0 \
            and abs(slope[first - 1]) > STEP_SLOPE_FRACTION * abs(steepest):
        first -= 1
    last = i
    while last + 1 < slope.size and slope[last + 1] * steepest > 0 \
            and abs(slope[last + 1]) > STEP_SLOPE_FRACTION * abs(steepest):
        last += 1

    before = float(voltage[first])
    after_level = float(voltage[last + 1])
    half = (before + after_level) / 2
    direction = np.sign(after_level - before)
    k = first + int(np.argmax((voltage[first:last + 2] - half) * direction >= 0))
    t50 = crossing(time[k - 1], voltage[k - 1], time[k], voltage[k], half)
    return Step(float(time[first]), float(time[last + 1]), t50, before, after_level)


# FIGURES BY BENCH

def measure_pulse(directory):
    data = load(directory, "pulse.txt", "out", "iin")
    time, out = data["time"], data["out"]
    pulses = find_pulses(time, data["iin"])
    expect_count(pulses, 2)
    first, second = pulse_responses(time, out, pulses, NEGATIVE)

    tail_time = pulses[1].t0 + 7e-6
    if tail_time > time[-1]:
        raise MeasureError("record ends before 7 us after the second pulse")
    tail = abs(np.interp(tail_time, time, out) - second.baseline)
    return {
        "gain_mv_fc": first.amplitude * 1e3 / (pulses[0].charge * 1e15),
        "peaking_us": (first.peak_time - pulses[0].t0) * 1e6,
        "tail_pct": tail / second.amplitude * 100,
    }


def integral_nonlinearity(charges, amplitudes):
    """Largest deviation from the least-squares line, in % of the largest amplitude."""
    charges = np.asarray(charges, float)
    amplitudes = np.asarray(amplitudes, float)
    slope, offset = np.polyfit(charges, amplitudes, 1)
    deviation = amplitudes - (slope * charges + offset)
    return float(np.max(np.abs(deviation)) / np.max(amplitudes) * 100)


def measure_linearity(directory):
    data = load(directory, "linearity.txt", "out", "iin")
    time = data["time"]
    pulses = find_pulses(time, data["iin"])
    if len(pulses) < 3:
        raise MeasureError(f"found {len(pulses)} charge pulses, need at least 3 for a line fit")
    responses = pulse_responses(time, data["out"], pulses, NEGATIVE)
    charges = [pulse.charge for pulse in pulses]
    amplitudes = [item.amplitude for item in responses]

    figures = {"inl_pct": integral_nonlinearity(charges, amplitudes)}
    for charge, amplitude in sorted(zip(charges, amplitudes)):
        label = f"{round(charge * 1e15, 1):g}".replace(".", "p")
        name = f"amp_mv_{label}fc"
        suffix = 2
        while name in figures:
            name = f"amp_mv_{label}fc_{suffix}"
            suffix += 1
        figures[name] = amplitude * 1e3
    return figures


def measure_function(directory):
    data = load(directory, "function.txt", "out", "iin", "vdd")
    time, out = data["time"], data["out"]
    pulses = find_pulses(time, data["iin"])
    expect_count(pulses, 1)
    (pulse_response,) = pulse_responses(time, out, pulses, NEGATIVE)

    ready = first_reaching(time, data["vdd"], 0.95)
    moving = last_outside(time, out, pulse_response.baseline, 2e-3, stop=pulses[0].start)
    lock = 0.0 if moving is None else max(0.0, moving - ready)
    return {"peak_mv": pulse_response.amplitude * 1e3, "lock_us": lock * 1e6}


def measure_power(directory):
    data = load(directory, "power.txt", "ptotal")
    time = data["time"]
    power = mean_between(time, data["ptotal"], (time[0] + time[-1]) / 2, time[-1])
    if power <= 0:
        raise MeasureError(f"mean supply power {power:g} W is not positive")
    return {"power_mw": power * 1e3}


def measure_startup(directory):
    data = load(directory, "startup.txt", "vdd", "ib")
    time, current = data["time"], data["ib"]
    ready = first_reaching(time, data["vdd"], 0.95)
    final = current[-1]
    moving = last_outside(time, current, final, 0.01 * abs(final))
    settle = 0.0 if moving is None else max(0.0, moving - ready)
    return {"settle_us": settle * 1e6, "ib_ua": final * 1e6}


def droop(amplitudes):
    """Largest change from the first amplitude, in % of the first."""
    amplitudes = np.asarray(amplitudes, float)
    return float(np.max(np.abs(amplitudes - amplitudes[0])) / amplitudes[0] * 100)


def measure_rate(directory):
    data = load(directory, "rate.txt", "out", "v1", "vdd", "iin")
    time = data["time"]
    pulses = find_pulses(time, data["iin"])
    expect_count(pulses, 5)
    responses = pulse_responses(time, data["out"], pulses, NEGATIVE, window=0)
    return {
        "droop_pct": droop([item.amplitude for item in responses]),
        "headroom_mv": float(np.min(data["vdd"] - data["v1"])) * 1e3,
    }


def measure_steady(directory):
    data = load(directory, "steady.txt", "out", "v1", "vdd", "iin")
    time, out = data["time"], data["out"]
    pulses = find_pulses(time, data["iin"])
    if len(pulses) < STEADY_CHARGES:
        raise MeasureError(f"found {len(pulses)} charge pulses, need at least {STEADY_CHARGES}")
    starts = np.array([pulse.start for pulse in pulses])
    period = float(np.mean(np.diff(starts)))
    if np.max(np.abs(np.diff(starts) - period)) > 1e-2 * period:
        raise MeasureError("charge pulses are not evenly spaced")
    stop = starts[-1] + period
    if stop > time[-1]:
        raise MeasureError("record ends before the last period does")

    responses = pulse_responses(time, out, pulses, NEGATIVE)
    first, last = responses[0], responses[-1]
    shift = mean_between(time, out, starts[-2], stop) - first.baseline
    return {
        "droop_pct": abs(last.amplitude - first.amplitude) / first.amplitude * 100,
        "shift_mv": shift * 1e3,
        "headroom_mv": float(np.min(data["vdd"] - data["v1"])) * 1e3,
    }


def overshoot(time, v1, pulse, stop):
    """Largest excursion of v1 beyond its settled step level, in % of the step."""
    settled_start, settled_stop = pulse.t0 + SETTLED_START, pulse.t0 + SETTLED_STOP
    if settled_stop > stop:
        raise MeasureError(f"v1 needs {SETTLED_STOP * 1e6:g} us after the step at {pulse.t0:g} s")
    baseline = mean_between(time, v1, pulse.start - BASELINE_WINDOW, pulse.start)

    # Mf1 discharges v1 slowly, so the settled level is a line fitted well
    # after the step and carried back to the arrival.
    window = (time >= settled_start) & (time <= settled_stop)
    if np.count_nonzero(window) < 3:
        raise MeasureError("too few samples where v1 has settled")
    slope, offset = np.polyfit(time[window] - pulse.t0, v1[window], 1)
    level = slope * (time - pulse.t0) + offset
    step = offset - baseline
    if step <= 0:
        raise MeasureError(f"v1 does not step up after t0 = {pulse.t0:g} s")
    misfit = np.max(np.abs(v1[window] - level[window]))
    if misfit > SETTLED_MISFIT * step:
        raise MeasureError(f"v1 has not settled {SETTLED_START * 1e6:g} us after the step "
                           f"(misfit {misfit / step * 100:.1f} % of the step)")

    inside = np.flatnonzero((time >= pulse.t0) & (time <= settled_start))
    excess = v1 - level
    i = inside[int(np.argmax(excess[inside]))]
    _, largest = vertex(time, excess, i)
    return max(0.0, largest) / step * 100


def measure_barestep(directory):
    data = load(directory, "barestep.txt", "out", "v1", "iin")
    time = data["time"]
    pulses = find_pulses(time, data["iin"])
    expect_count(pulses, 2)
    responses = pulse_responses(time, data["out"], pulses, NEGATIVE)
    small_gain, large_gain = [item.amplitude * 1e3 / (pulse.charge * 1e15)
                              for pulse, item in zip(pulses, responses)]

    # The small step must meet a quiet v1, since the large one leaves a slow discharge.
    if pulses[0].charge >= pulses[1].charge:
        raise MeasureError("the bare step needs the smaller charge first")
    return {
        "overshoot_pct": overshoot(time, data["v1"], pulses[0], pulses[1].start),
        "gain_1fc_mv_fc": small_gain,
        "gain_60fc_mv_fc": large_gain,
    }


def rms_noise(frequency, density):
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("noise spectrum needs at least two rising frequencies")
    return integrate(frequency, density ** 2) ** 0.5


def measure_noise(directory):
    spectrum = load(directory, "noise.txt", "onoise_spectrum")
    vnoise = rms_noise(spectrum["frequency"], spectrum["onoise_spectrum"])

    data = load(directory, "noise_gain.txt", "out", "iin")
    pulses = find_pulses(data["time"], data["iin"])
    expect_count(pulses, 1)
    (pulse_response,) = pulse_responses(data["time"], data["out"], pulses, NEGATIVE)
    gain = pulse_response.amplitude / pulses[0].charge
    return {
        "enc_e": vnoise / (gain * ELECTRON),
        "vnoise_uv": vnoise * 1e6,
        "gain_mv_fc": gain * 1e-12,
    }


def testmode_gains(time, out, current, cal, cinj):
    """Test-mode gain and detector-path gain of one channel, in V/C."""
    pulses = find_pulses(time, current)
    expect_count(pulses, 1)
    step = find_step(time, cal, after=pulses[0].end, falling=True)
    (detector,) = pulse_responses(time, out, pulses, NEGATIVE, stop=step.start)
    test = response(time, out, step.start, step.t50, time[-1], NEGATIVE)
    test_charge = cinj * (step.before - step.after)
    return test.amplitude / test_charge, detector.amplitude / pulses[0].charge


def measure_testmode(directory, cinj):
    if cinj is None or cinj <= 0:
        raise MeasureError("testmode needs a positive --cinj (drawn injection capacitance in F)")
    data = load(directory, "testmode.txt", "out_det", "iin_det", "out_bare", "iin_bare",
                "cal_det", "cal_bare")
    time = data["time"]
    gains = {}
    for channel in ("det", "bare"):
        try:
            gains[channel] = testmode_gains(time, data[f"out_{channel}"], data[f"iin_{channel}"],
                                            data[f"cal_{channel}"], cinj)
        except MeasureError as problem:
            raise MeasureError(f"channel {channel}: {problem}") from None
    errors = {channel: 100 * abs(test / detector - 1) for channel, (test, detector) in gains.items()}

    # A wafer tester has no detector on the pin, so its test-mode reading is set
    # against the detector-path gain that the 50 pF channel gives.
    bare_test, _ = gains["bare"]
    _, det_detector = gains["det"]
    return {
        "gain_error_pct": max(errors.values()),
        "err_det_pct": errors["det"],
        "err_bare_pct": errors["bare"],
        "bare_vs_det_pct": 100 * (bare_test / det_detector - 1),
    }


def measure_chargeloss(directory, cdet, cf):
    for name, value in (("--cdet", cdet), ("--cf", cf)):
        if value is None or value <= 0:
            raise MeasureError(f"chargeloss needs a positive {name} (drawn capacitance in F)")
    data = load(directory, "chargeloss.txt", "vin", "v1", "iin")
    time, vin = data["time"], data["vin"]
    pulses = find_pulses(time, data["iin"])
    expect_count(pulses, 1)
    (output,) = pulse_responses(time, data["v1"], pulses, POSITIVE)

    # Mf1 discharges Cf1 all the time, so the two charges are compared at the v1 peak.
    start = pulses[0].start
    input_step = np.interp(output.peak_time, time, vin) - mean_between(time, vin, start - BASELINE_WINDOW, start)
    return {
        "loss_pct": -100 * cdet * input_step / (cf * output.amplitude),
        "v1_step_mv": output.amplitude * 1e3,
        "vin_step_uv": input_step * 1e6,
    }


def phase_margin(frequency, loop_gain):
    """180 degrees plus the phase of T where |T| first falls through 1."""
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below 1 at the lowest frequency")
    if abs(phase[0]) >= 90:
        raise MeasureError(f"loop gain at the lowest frequency has phase {phase[0]:.0f} deg, "
                           "not a negative-feedback return ratio")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise MeasureError("loop gain has no unity-gain crossing")
    i = below[0]
    low, high = np.log(frequency[i - 1]), np.log(frequency[i])
    position = crossing(low, np.log(magnitude[i - 1]), high, np.log(magnitude[i]), 0.0)
    weight = (position - low) / (high - low)
    return float(180 + phase[i - 1] + weight * (phase[i] - phase[i - 1]))


LOOPS = {"tcsa": "pm_csa_deg", "tdrv": "pm_driver_deg", "tpz": "pm_pz_deg", "tint1": "pm_int1_deg",
         "tint2": "pm_int2_deg", "tbuf": "pm_buffer_deg"}


def measure_stability(directory):
    data = load(directory, "stability.txt", "frequency")
    present = [name for name in LOOPS if name in data]
    if not present:
        raise MeasureError("stability.txt holds none of " + " ".join(LOOPS))
    figures = {}
    for name in present:
        if not np.iscomplexobj(data[name]):
            raise MeasureError(f"loop gain {name} is not complex")
        try:
            figures[LOOPS[name]] = phase_margin(data["frequency"], data[name])
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
    return figures


def measure_supply(directory):
    data = load(directory, "supply.txt", "out", "iin", "vddp", "vdd")
    time, out = data["time"], data["out"]
    pulses = find_pulses(time, data["iin"])
    expect_count(pulses, 1)
    steps = {name: find_step(time, data[name], after=pulses[0].end) for name in ("vddp", "vdd")}
    (pulse_response,) = pulse_responses(time, out, pulses, NEGATIVE,
                                        stop=min(step.start for step in steps.values()))
    gain_mv_fc = pulse_response.amplitude * 1e3 / (pulses[0].charge * 1e15)

    figures = {}
    for name, step in steps.items():
        later = [other.start for other in steps.values() if other.start > step.start]
        stop = min(later) if later else time[-1]
        baseline = mean_between(time, out, step.start - BASELINE_WINDOW, step.start)
        inside = (time >= step.t50) & (time <= stop)
        if not np.any(inside):
            raise MeasureError(f"no samples after the {name} step")
        amplitude = np.max(np.abs(out[inside] - baseline))
        size = abs(step.after - step.before)
        figures[f"fc_per_mv_{name}"] = amplitude * 1e3 / gain_mv_fc / (size * 1e3)
    return figures


def measure_resnoise(directory):
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None or not temperature.strip():
        raise MeasureError("SIGNOFF_TEMP is not set")
    try:
        kelvin = float(temperature) + 273.15
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP={temperature!r} is not a number") from None

    data = load(directory, "resnoise.txt", "onoise_spectrum", "r")
    frequency, density = data["frequency"], data["onoise_spectrum"]
    band = (frequency >= 1e3) & (frequency <= 1e5)
    if not np.any(band):
        raise MeasureError("no noise points between 1 kHz and 100 kHz")
    resistance = float(data["r"][0])
    if resistance <= 0:
        raise MeasureError(f"resistance {resistance:g} ohm is not positive")
    thermal = (4 * BOLTZMANN * kelvin * resistance) ** 0.5
    return {"noise_ratio": float(np.mean(density[band])) / thermal}


BENCHES = {
    "pulse": measure_pulse,
    "linearity": measure_linearity,
    "function": measure_function,
    "power": measure_power,
    "startup": measure_startup,
    "rate": measure_rate,
    "steady": measure_steady,
    "barestep": measure_barestep,
    "noise": measure_noise,
    "stability": measure_stability,
    "supply": measure_supply,
    "resnoise": measure_resnoise,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures from a bench's wrdata files.")
    parser.add_argument("bench", choices=sorted(list(BENCHES) + ["testmode", "chargeloss"]))
    parser.add_argument("--cinj", type=float, help="drawn injection capacitance in F (testmode)")
    parser.add_argument("--cdet", type=float, help="detector capacitance in F (chargeloss)")
    parser.add_argument("--cf", type=float, help="drawn Cf1 in F (chargeloss)")
    arguments = parser.parse_args(argv)

    try:
        directory = os.environ.get("SIGNOFF_DIR")
        if not directory:
            raise MeasureError("SIGNOFF_DIR is not set")
        if arguments.bench == "testmode":
            figures = measure_testmode(directory, arguments.cinj)
        elif arguments.bench == "chargeloss":
            figures = measure_chargeloss(directory, arguments.cdet, arguments.cf)
        else:
            figures = BENCHES[arguments.bench](directory)
        finite(figures)
    except MeasureError as error:
        print(f"measure.py {arguments.bench}: {error}", file=sys.stderr)
        return 1

    emit(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
