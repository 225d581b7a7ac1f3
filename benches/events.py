import argparse
import csv
import os
import sys
from collections import namedtuple

import numpy as np

from measure import (BASELINE_WINDOW, NEGATIVE, MeasureError, emit, finite, find_pulses, load, mean_between,
                     response)

CHANNELS = 8
LOGIC_LEVEL = 0.5  # of the supply, where a logic waveform is read as switching
GROUP_GAP = 5e-6  # charges closer than this belong to one pair
PEAK_GRACE = 0.2e-6  # the logic still counts a peak sampled with the falling edge of hit
SETTLED_WINDOW = 0.5e-6
EVENT_DEADLINE = 10e-6  # after the last charge of an event, by which its flag must have come
CHARGE_TIME_TOLERANCE = 50e-9
CHARGE_TOLERANCE = 0.05
FLAGS = ("accept", "pileup")
CLOCK_PERIOD = 100e-9  # of the logic in the array bench
TRIM_BITS = 5
TRIM_MARGIN = 0.2  # of the supply, within which a trim pin must lie of its rail
TRIM_MIDDLE = 16

Event = namedtuple("Event", "flag first last charges", defaults=(1,))
Output = namedtuple("Output", "flag time")


def trim_word(code):
    """The trim pins' two's complement word of a code counted from 0, middle at TRIM_MIDDLE."""
    return code ^ TRIM_MIDDLE


# LOGIC WAVEFORMS

def logic_edges(time, values, level, rising=True):
    """Times at which values cross level, upward (rising) or downward."""
    above = values > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t1, t2 = time[index], time[index + 1]
    y1, y2 = values[index], values[index + 1]
    return t1 + (level - y1) * (t2 - t1) / (y2 - y1)


def supply_level():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None or not value.strip():
        raise MeasureError("SIGNOFF_VDD is not set")
    try:
        vdd = float(value)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD={value!r} is not a number") from None
    if vdd <= 0:
        raise MeasureError(f"SIGNOFF_VDD={vdd:g} is not positive")
    return LOGIC_LEVEL * vdd


def hit_windows(time, hit, level):
    """Intervals during which hit is high, closed at the end of the record."""
    rises = logic_edges(time, hit, level)
    falls = logic_edges(time, hit, level, rising=False)
    windows = []
    for rise in rises:
        later = falls[falls > rise]
        windows.append((float(rise), float(later[0]) if later.size else float(time[-1])))
    return windows


def peaks_inside(peak_rises, window):
    start, stop = window
    return int(np.count_nonzero((peak_rises > start) & (peak_rises <= stop + PEAK_GRACE)))


# DISCRIMINATOR

def group_pulses(pulses):
    groups = [[pulses[0]]]
    for pulse in pulses[1:]:
        if pulse.t0 - groups[-1][-1].t0 < GROUP_GAP:
            groups[-1].append(pulse)
        else:
            groups.append([pulse])
    return groups


def edges_between(edges, start, stop):
    return edges[(edges > start) & (edges < stop)]


def pair_resolution(spacings, resolved):
    """Smallest spacing from which every wider pair was resolved."""
    order = np.argsort(spacings)
    spacings = np.asarray(spacings, float)[order]
    resolved = np.asarray(resolved, bool)[order]
    if not resolved[-1]:
        raise MeasureError(f"no pair resolved, even {spacings[-1] * 1e6:g} us apart")
    first = len(spacings) - 1
    while first > 0 and resolved[first - 1]:
        first -= 1
    return float(spacings[first])


def measure_isolated_and_pairs(data, level):
    time, out = data["time"], data["out"]
    pulses = find_pulses(time, data["iin"])
    groups = group_pulses(pulses)
    isolated = [group[0] for group in groups if len(group) == 1]
    pairs = [group for group in groups if len(group) == 2]
    if any(len(group) > 2 for group in groups):
        raise MeasureError("more than two charges inside one group")
    if len(isolated) < 2:
        raise MeasureError(f"found {len(isolated)} isolated charges, need at least 2")
    if not pairs:
        raise MeasureError("no pair of charges")

    hit_rises = logic_edges(time, data["hit"], level)
    peak_rises = logic_edges(time, data["peak"], level)
    windows = hit_windows(time, data["hit"], level)
    stops = [group[0].start for group in groups[1:]] + [time[-1]]
    stop_of = {id(group[0]): stop for group, stop in zip(groups, stops)}

    # Isolated charges: exactly one hit and one peak inside it.
    errors = 0
    hit_time = {}
    for pulse in isolated:
        stop = stop_of[id(pulse)]
        rises = edges_between(hit_rises, pulse.start, stop)
        inside = [window for window in windows if pulse.start < window[0] < stop]
        if rises.size != 1 or len(inside) != 1 or peaks_inside(peak_rises, inside[0]) != 1:
            errors += 1
        if rises.size:
            hit_time[id(pulse)] = float(rises[0])

    smallest = min(isolated, key=lambda pulse: pulse.charge)
    largest = max(isolated, key=lambda pulse: pulse.charge)
    for pulse in (smallest, largest):
        if id(pulse) not in hit_time:
            raise MeasureError(f"no hit for the {pulse.charge * 1e15:.3g} fC charge")

    gain = response(time, out, largest.start, largest.t0, stop_of[id(largest)],
                    NEGATIVE).amplitude / largest.charge
    baseline = mean_between(time, out, smallest.start - BASELINE_WINDOW, smallest.start)
    excursion = baseline - float(np.interp(hit_time[id(smallest)], time, out))
    if excursion <= 0:
        raise MeasureError("the output is above its resting level at the hit edge")

    # Pairs: resolved by a second hit or a second peak inside one hit.
    spacings, resolved = [], []
    for group in pairs:
        stop = stop_of[id(group[0])]
        rises = edges_between(hit_rises, group[0].start, stop)
        inside = [window for window in windows if group[0].start < window[0] < stop]
        most_peaks = max((peaks_inside(peak_rises, window) for window in inside), default=0)
        spacings.append(group[1].t0 - group[0].t0)
        resolved.append(rises.size >= 2 or most_peaks >= 2)

    walk = (hit_time[id(smallest)] - smallest.t0) - (hit_time[id(largest)] - largest.t0)
    return {
        "threshold_fc": excursion / gain * 1e15,
        "walk_ns": walk * 1e9,
        "pair_resolution_us": pair_resolution(spacings, resolved) * 1e6,
        "single_edge_errors": errors,
        "gain_mv_fc": gain * 1e-12,
    }


LARGE_CHARGE = 30e-15  # the rate train's charges, against the small one that follows
SMALL_DELAY = 5e-6  # from the last large charge to the small one


def measure_follower(data, level):
    """The baseline follower over the 60 fC train, and the small charge after its last pulse."""
    time = data["time"]
    pulses = find_pulses(time, data["iin"])
    train = [pulse for pulse in pulses if pulse.charge > LARGE_CHARGE]
    if len(train) < 3:
        raise MeasureError(f"found {len(train)} charges in the rate train, need at least 3")
    small = [pulse for pulse in pulses if pulse.charge <= LARGE_CHARGE]
    if len(small) != 1 or abs(small[0].t0 - train[-1].t0 - SMALL_DELAY) > 0.1e-6:
        raise MeasureError("the train must end with one small charge 5 us after its last pulse")
    small = small[0]

    offsets = []
    for pulse in train:
        start = pulse.start - SETTLED_WINDOW
        offsets.append(mean_between(time, data["base"], start, pulse.start)
                       - mean_between(time, data["out"], start, pulse.start))

    hit_rises = logic_edges(time, data["hit"], level)
    peak_rises = logic_edges(time, data["peak"], level)
    windows = hit_windows(time, data["hit"], level)
    stops = [pulse.start for pulse in train[1:]] + [small.start]
    errors = sum(edges_between(hit_rises, pulse.start, stop).size != 1
                 for pulse, stop in zip(train, stops))

    # The small charge: one hit with one peak, on a baseline held through the large pulse
    inside = [window for window in windows if small.start < window[0] < time[-1]]
    small_errors = int(len(inside) != 1 or peaks_inside(peak_rises, inside[0]) != 1)
    last = train[-1]
    held = mean_between(time, data["base"], last.start - SETTLED_WINDOW, last.start)
    shift = float(np.interp(small.start, time, data["base"])) - held
    return {
        "follower_offset_mv": offsets[-1] * 1e3,
        "follower_idle_mv": offsets[0] * 1e3,
        "follower_last_step_mv": (offsets[-1] - offsets[-2]) * 1e3,
        "rate_edge_errors": errors,
        "hold_shift_mv": shift * 1e3,
        "small_after_large_errors": small_errors,
    }


def measure_disc(directory):
    level = supply_level()
    figures = measure_isolated_and_pairs(load(directory, "disc_a.txt", "out", "hit", "peak", "iin"),
                                         level)
    figures.update(measure_follower(load(directory, "disc_b.txt", "out", "base", "hit", "peak", "iin"),
                                    level))
    return figures


# ARRAY

def read_truth(path):
    """Scenario rows by channel: (time, charge, event), event accept, pileup or same."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing file {path}")
    rows = {channel: [] for channel in range(CHANNELS)}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["channel", "time_us", "charge_fc", "event"]:
            raise MeasureError(f"{path}: header must be channel,time_us,charge_fc,event")
        for number, row in enumerate(reader, start=2):
            try:
                channel = int(row["channel"])
                time = float(row["time_us"]) * 1e-6
                charge = float(row["charge_fc"]) * 1e-15
            except (TypeError, ValueError):
                raise MeasureError(f"{path}:{number}: unparsable row") from None
            event = row["event"]
            if channel not in rows or event not in FLAGS + ("same",) or charge <= 0:
                raise MeasureError(f"{path}:{number}: bad row")
            if event == "same" and not rows[channel]:
                raise MeasureError(f"{path}:{number}: 'same' needs an earlier charge")
            rows[channel].append((time, charge, event))
    for channel in rows:
        rows[channel].sort()
    return rows


def expected_events(rows):
    events = []
    for time, _, event in rows:
        if event == "same":
            flag, first, _, charges = events[-1]
            events[-1] = Event(flag, first, time, charges + 1)
        else:
            events.append(Event(event, time, time))
    return events


def check_charges(channel, time, current, rows):
    """The deck's charges must be the scenario's, or the truth table means nothing."""
    if not rows:
        if np.max(np.abs(current)) > 0:
            raise MeasureError(f"channel {channel}: charges where the scenario has none")
        return
    pulses = find_pulses(time, current)
    if len(pulses) != len(rows):
        raise MeasureError(f"channel {channel}: {len(pulses)} charges, scenario has {len(rows)}")
    for pulse, (start, charge, _) in zip(pulses, rows):
        if abs(pulse.start - start) > CHARGE_TIME_TOLERANCE + (pulse.t0 - pulse.start):
            raise MeasureError(f"channel {channel}: charge at {pulse.start * 1e6:.3f} us, "
                               f"scenario has {start * 1e6:.3f} us")
        if abs(pulse.charge - charge) > CHARGE_TOLERANCE * charge:
            raise MeasureError(f"channel {channel}: {pulse.charge * 1e15:.3g} fC at "
                               f"{start * 1e6:.3f} us, scenario has {charge * 1e15:.3g} fC")


def flag_pulses(time, values, level):
    """Start times of the one-cycle flags, with a flag held high for n cycles counted n times.

    The logic owes a flag to each event, so two events flagged together give two
    cycles back to back.
    """
    starts = []
    falls = logic_edges(time, values, level, rising=False)
    for rise in logic_edges(time, values, level):
        later = falls[falls > rise]
        width = (later[0] if later.size else time[-1]) - rise
        cycles = max(1, int(round(width / CLOCK_PERIOD)))
        starts += [float(rise) + cycle * CLOCK_PERIOD for cycle in range(cycles)]
    return starts


def observed_outputs(time, accept, pileup, level):
    outputs = [Output("accept", t) for t in flag_pulses(time, accept, level)]
    outputs += [Output("pileup", t) for t in flag_pulses(time, pileup, level)]
    return sorted(outputs, key=lambda output: output.time)


def misclassified(events, outputs):
    """Fewest missing, extra and wrongly flagged outputs that pair the two sequences in order.

    An output can only belong to an event whose first charge came before it and
    whose last charge came no more than EVENT_DEADLINE before it. An event of
    several charges (rows marked same) may take one output, or one for each charge
    where the discriminator resolved them as separate hits.
    """
    rows, columns = len(events) + 1, len(outputs) + 1
    cost = np.zeros((rows, columns), int)
    cost[:, 0] = np.arange(rows)
    cost[0, :] = np.arange(columns)
    for i, event in enumerate(events, start=1):
        for j in range(1, columns):
            best = min(cost[i - 1, j], cost[i, j - 1]) + 1
            wrong = 0
            for taken in range(1, min(event.charges, j) + 1):
                output = outputs[j - taken]
                if not event.first < output.time <= event.last + EVENT_DEADLINE:
                    break
                wrong += output.flag != event.flag
                best = min(best, cost[i - 1, j - taken] + wrong)
            cost[i, j] = best
    return int(cost[-1, -1])


def read_trims(path):
    """Trim code of each channel, by channel number, from a channel,code table."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing file {path}")
    codes = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["channel", "code"]:
            raise MeasureError(f"{path}: header must be channel,code")
        for number, row in enumerate(reader, start=2):
            try:
                channel, code = int(row["channel"]), int(row["code"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}:{number}: unparsable row") from None
            if not 0 <= channel < CHANNELS or not 0 <= code < 2 ** TRIM_BITS or channel in codes:
                raise MeasureError(f"{path}:{number}: bad row")
            codes[channel] = code
    if len(codes) != CHANNELS:
        raise MeasureError(f"{path}: {len(codes)} channels, need {CHANNELS}")
    return [codes[channel] for channel in range(CHANNELS)]


def trim_pin_errors(pins, codes, vdd):
    """Trim bits whose pin at the last time point is not within TRIM_MARGIN of the rail of its code.

    The pins carry the code less 16 in two's complement, the code's top bit inverted.
    """
    errors = 0
    for channel, code in enumerate(codes):
        for bit in range(TRIM_BITS):
            volts = float(pins[f"trim{channel}_{bit}"][-1])
            rail = vdd if trim_word(code) >> bit & 1 else 0.0
            errors += abs(volts - rail) > TRIM_MARGIN * vdd
    return errors


def after_start(data, start):
    """The record from start on, with its time counted from start."""
    keep = data["time"] >= start
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"the record ends before its scenario starts at {start * 1e6:g} us")
    trimmed = {name: values[keep] for name, values in data.items()}
    trimmed["time"] = trimmed["time"] - start
    return trimmed


def measure_array(directory, truth_path, trims_path, start=0.0):
    level = supply_level()
    vdd = level / LOGIC_LEVEL
    names = [f"{kind}{channel}" for kind in ("iin", "accept", "pileup") for channel in range(CHANNELS)]
    data = after_start(load(directory, "array.txt", *names), start)
    time = data["time"]
    truth = read_truth(truth_path)
    pins = load(directory, "array_trims.txt",
                *[f"trim{channel}_{bit}" for channel in range(CHANNELS) for bit in range(TRIM_BITS)])
    codes = read_trims(trims_path)

    total, events_count, outputs_count, accepted = 0, 0, 0, 0
    figures = {}
    for channel in range(CHANNELS):
        check_charges(channel, time, data[f"iin{channel}"], truth[channel])
        events = expected_events(truth[channel])
        outputs = observed_outputs(time, data[f"accept{channel}"], data[f"pileup{channel}"], level)
        wrong = misclassified(events, outputs)
        figures[f"misclassified_ch{channel}"] = wrong
        total += wrong
        events_count += len(events)
        outputs_count += len(outputs)
        accepted += sum(output.flag == "accept" for output in outputs)
    if events_count == 0:
        raise MeasureError("the scenario has no events")
    return {"misclassified": total, "events": events_count, "outputs": outputs_count,
            "accepted": accepted, "trim_load_errors": trim_pin_errors(pins, codes, vdd),
            **figures}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Discriminator and array figures from wrdata files.")
    parser.add_argument("bench", choices=["disc", "array"])
    parser.add_argument("--truth", help="scenario table of the array bench (CSV)")
    parser.add_argument("--trims", help="trim codes that the array bench loads (CSV)")
    parser.add_argument("--start", type=float, default=0.0,
                        help="time in us at which the array bench's scenario starts")
    arguments = parser.parse_args(argv)

    try:
        directory = os.environ.get("SIGNOFF_DIR")
        if not directory:
            raise MeasureError("SIGNOFF_DIR is not set")
        if arguments.bench == "disc":
            figures = measure_disc(directory)
        else:
            if not arguments.truth or not arguments.trims:
                raise MeasureError("array needs --truth and --trims")
            figures = measure_array(directory, arguments.truth, arguments.trims,
                                    arguments.start * 1e-6)
        finite(figures)
    except MeasureError as error:
        print(f"events.py {arguments.bench}: {error}", file=sys.stderr)
        return 1

    emit(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
