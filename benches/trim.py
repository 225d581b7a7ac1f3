#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

import events
import kit
import measure

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

TARGET_FC = 2.0
BITS = events.TRIM_BITS
MIDDLE = events.TRIM_MIDDLE
CODES = 2 ** BITS
VTH_DESIGN = 1.2
SOURCE_OHMS = 100  # buffer output, estimated
LOAD_FARADS = 10e-12

# Every trial puts one charge on the drive at CHARGE_START and looks for a hit before
# TRIAL_STOP. A charge near threshold trips the comparator around its peak.
CHARGE_START = 0.3e-6
TRIAL_STOP = 2.2e-6
SHAPE_SPAN = 12e-6  # of the 10 fC response kept as the unit shape
SHAPE_FINE = 2.5e-6  # after the charge, where the shape is kept at 40 ns
WIDE = (0.05, 6.0)  # fC, bracket of a threshold with no estimate
BISECTIONS = 10
PREDICTED_SPAN = 0.3  # fC either side of a code's threshold predicted from the middle code's step
NEIGHBOUR_SPAN = 0.5  # fC, bracket of a neighbouring code above or below a known one
OVERLAP = 0.05  # fC, how far a neighbour's bracket reaches past the known threshold
SWEEP_SPAN = 0.28  # fC above the last code's threshold, beyond which a step is not measured
SWEEP_OVERLAP = 0.04
SWEEP_BISECTIONS = 5
NEIGHBOUR_BISECTIONS = 7

# Hold bench
NOISE_VOLTS = 2.0e-3  # rms at the output, about the channel's own at fast
NOISE_STEP = 200e-9
NOISE_SEED = 7
CHATTER_CHARGES = [1.5 + 0.05 * k for k in range(21)]  # fC, through the threshold
SLOT = 10e-6
POWERUP_STOP = 200e-6
POWERUP_BAND = 2e-3  # V, where the held level counts as settled
LARGE_FC = 60.0  # one charge from rest, whose held level the hold bench reads
HOLD_SHIFT_DELAY = 5e-6  # after the charge, where the held level is read


class TrimError(Exception):
    pass


# ENVIRONMENT AND RUNS

def environment():
    try:
        return {
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "directory": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as missing:
        raise TrimError(f"{missing.args[0]} is not set") from None
    except ValueError as error:
        raise TrimError(f"a corner setting is not a number: {error}") from None


# CHANNEL PULSE

def channel_deck(settings):
    """The pulse bench's deck on the run's own cells, its includes made absolute."""
    title, *body = (BENCHES / "pulse.sp").read_text().splitlines()
    # The guesses carry a default of the guess parameter, which the header must follow.
    lines = [title, f".include {BENCHES / 'nodeset.inc'}", f".include {settings['header']}",
             f".include {settings['netlist']}"]
    for line in body:
        fields = line.split()
        if fields and fields[0].lower() in (".include", ".inc"):
            if len(fields) != 2:
                raise TrimError(f"unexpected line {line.strip()!r} in the pulse deck")
            if fields[1] == "benches/nodeset.inc":
                continue
            line = f".include {ROOT / fields[1]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def unit_shape(time, out, pulse, baseline):
    """The response to one charge, per fC, from the charge's start, on a coarse grid."""
    fine = np.arange(0.0, SHAPE_FINE, 40e-9)
    coarse = np.arange(SHAPE_FINE, SHAPE_SPAN, 200e-9)
    grid = np.concatenate([fine, coarse])
    if pulse.start + grid[-1] > time[-1]:
        raise TrimError("the pulse record ends before the unit shape does")
    shape = (np.interp(pulse.start + grid, time, out) - baseline) / (pulse.charge * 1e15)
    return grid, shape


def channel_pulse(settings):
    directory = settings["directory"]
    measure.simulate(directory, "pulse", channel_deck(settings))
    figures = measure.measure_pulse(str(directory))
    data = measure.load(str(directory), "pulse.txt", "out", "iin")
    time, out = data["time"], data["out"]
    first = measure.find_pulses(time, data["iin"])[0]
    baseline = measure.mean_between(time, out, first.start - measure.BASELINE_WINDOW, first.start)
    grid, shape = unit_shape(time, out, first, baseline)
    return figures["gain_mv_fc"], baseline, grid, shape


# DISCRIMINATOR DECK

GUESS_NAMES = {"xdisc0.": "xdisc.", "out0": "out", "ib_disc0": "ib_disc", "xbias.": "xbias.", "vbp": "vbp"}


def disc_guesses(text):
    """The disc bench's operating-point guesses for its first channel, renamed for this deck."""
    lines = []
    for line in text.splitlines():
        if line.startswith(".param"):
            lines.append(line)
            continue
        found = re.match(r"\.nodeset v\(([^)]+)\)=(.*)$", line)
        if not found:
            continue
        name, value = found.groups()
        # The trim pins' inverters and sources follow the code, and a guess of the middle
        # code's levels sent the operating point of other codes through sqrt errors.
        if re.fullmatch(r"xdisc0\.(ta|tb|dk)\d", name):
            continue
        for prefix, renamed in GUESS_NAMES.items():
            if name == prefix or (prefix.endswith(".") and name.startswith(prefix)):
                lines.append(f".nodeset v({renamed + name[len(prefix):]})={value}")
                break
    if not any(line.startswith(".nodeset v(xdisc.") for line in lines):
        raise TrimError("no discriminator nodes among the guesses")
    return "\n".join(lines) + "\n"


def shape_file(path, grid, shape):
    with open(path, "w") as handle:
        handle.write("0 0\n")
        for t, value in zip(grid, shape):
            handle.write(f"{CHARGE_START + t:.9g} {value:.6e}\n")


def disc_deck(settings, rest, vth, code=MIDDLE, noise=False, powerup=False):
    vdd = settings["vdd"]
    lines = [
        "discriminator alone on the channel's pulse shape",
        f".include {settings['directory'] / 'guesses.inc'}",
        f".include {settings['header']}",
        f".include {settings['netlist']}",
        "",
        "* SUPPLIES AND BIAS",
        f"Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Xbias vbp vdd vss bias",
        "Xtap ib_disc vdd vdd vdd vdd vbp vdd bias_tap",
        f"Vvth vthsrc 0 {vth}",
        "Rvth vthsrc vth 1k",
        "",
        "* CHANNEL OUTPUT",
        "* The channel's own response per fC, scaled by the charge on amp, through the buffer's",
        "* output impedance into the pad load.",
        "Vamp amp 0 0",
        "Ashape %v([shape]) unit_shape",
        ".model unit_shape filesource (file=\"shape.txt\" amploffset=[0] amplscale=[1] timeoffset=0",
        "+ timescale=1 timerelative=false amplstep=false)",
    ]
    if noise:
        lines += [f"Vnoise noise 0 dc 0 trrandom(2 {NOISE_STEP:g} 0 {NOISE_VOLTS:g} 0)",
                  f"Bdrive drive 0 V = {rest:.6f} + v(amp)*v(shape) + v(noise)"]
    else:
        lines.append(f"Bdrive drive 0 V = {rest:.6f} + v(amp)*v(shape)")
    lines += [
        f"Rdrive drive out {SOURCE_OHMS}",
        f"Cload out vss {LOAD_FARADS:g}",
        "",
        "* TRIM PINS",
        *[f"Vtrim{b} trimsrc{b} 0 {vdd if events.trim_word(code) >> b & 1 else 0}" for b in range(BITS)],
        *[f"Rtrim{b} trimsrc{b} trim{b} 1k" for b in range(BITS)],
        "",
        "Xdisc out hit peak vth trim4 trim3 trim2 trim1 trim0 ib_disc vdd vss disc",
        "Cw_hit hit vss 50f",
        "Cw_peak peak vss 50f",
    ]
    if powerup:
        lines.append(f".ic v(xdisc.base)={vdd}")
    return "\n".join(lines) + "\n"


# CONTROL SCRIPT
# ngspice keeps a vector made before the first analysis in its constant plot, where every
# later 'let' finds and updates it, so each loop variable is made at the top.

def control_start(vdd, names):
    lines = [".control", f"let vhalf = {vdd / 2:g}", f"let vhigh = {vdd:g}"]
    lines += [f"let {name} = 0" for name in names]
    return lines


def set_code(code):
    return [f"alter vtrim{b} {'vhigh' if events.trim_word(code) >> b & 1 else 0}" for b in range(BITS)]


def set_code_vector(name):
    """Trim pins from the code held in vector name, its top bit inverted into the word."""
    lines = []
    for b in range(BITS):
        lines.append(f"let bit = floor({name} / {2 ** b}) - 2 * floor({name} / {2 ** (b + 1)})")
        if 2 ** b == MIDDLE:
            lines.append("let bit = 1 - bit")
        lines.append("let level = bit * vhigh")
        lines.append(f"alter vtrim{b} level")
    return lines


def trial(amplitude):
    """One charge of amplitude (a vector name) with hit's largest value left in h."""
    return [f"alter vamp {amplitude}", f"tran 20n {TRIAL_STOP:g}", "let h = vecmax(v(hit))", "destroy all"]


def bisect(low, high, steps, label):
    """Threshold of the present code between low and high, echoed as label."""
    return [f"let lo = {low}", f"let hi = {high}", "let k = 0", f"while k < {steps}",
            "  let mid = (lo + hi) / 2", *["  " + line for line in trial("mid")],
            "  if h > vhalf", "    let hi = mid", "  else", "    let lo = mid", "  end",
            "  let k = k + 1", "end", f'echo "result {label} $&lo $&hi"']


SEARCH_VECTORS = ["lo", "hi", "k", "mid", "h", "bit", "level", "code", "test", "untrimmed", "trimmed", "low",
                  "high", "above", "below", "step", "probe"]


def search_script(vdd):
    lines = control_start(vdd, SEARCH_VECTORS)
    lines += set_code(MIDDLE)
    lines += bisect(*WIDE, BISECTIONS, "untrimmed")
    lines += ["let untrimmed = (lo + hi) / 2", f"let low = untrimmed - {OVERLAP}",
              f"let high = untrimmed + {NEIGHBOUR_SPAN}", *set_code(MIDDLE + 1)]
    lines += bisect("low", "high", NEIGHBOUR_BISECTIONS, "upper")

    # The code from the middle one's threshold and step, so the search never visits the
    # lowest codes, whose threshold can lie inside the hysteresis and leave hit stuck.
    lines += ["let step = (lo + hi) / 2 - untrimmed",
              f"let code = floor({MIDDLE} + ({TARGET_FC} - untrimmed) / step + 0.5)",
              "if code < 0", "  let code = 0", "end", f"if code > {CODES - 1}", f"  let code = {CODES - 1}", "end",
              'echo "result code $&code"', *set_code_vector("code"),
              f"let low = untrimmed + (code - {MIDDLE}) * step - {PREDICTED_SPAN}",
              f"let high = low + {2 * PREDICTED_SPAN}"]
    lines += bisect("low", "high", NEIGHBOUR_BISECTIONS, "trimmed")
    lines += ["let trimmed = (lo + hi) / 2"]

    # the neighbouring code on the target's side, where there is one
    lines += [f"let test = code + 1", f"if trimmed > {TARGET_FC}", "  let test = code - 1", "end",
              "if test < 0", "  let test = 1", "end", f"if test > {CODES - 1}", f"  let test = {CODES - 2}", "end",
              "if test > code", "  let low = trimmed - " + str(OVERLAP), f"  let high = trimmed + {NEIGHBOUR_SPAN}",
              "else", f"  let low = trimmed - {NEIGHBOUR_SPAN}", f"  let high = trimmed + {OVERLAP}", "end",
              *set_code_vector("test")]
    lines += bisect("low", "high", NEIGHBOUR_BISECTIONS, "neighbour")
    lines += ['echo "result neighbour_code $&test"']

    # the nearer of the two codes to the target
    lines += ["let step = abs((lo + hi) / 2 - trimmed)",
              f"if abs((lo + hi) / 2 - {TARGET_FC}) < abs(trimmed - {TARGET_FC})",
              "  let code = test", "  let trimmed = (lo + hi) / 2", "end",
              'echo "result chosen $&code"']

    # one step either side of the trimmed threshold
    lines += [*set_code_vector("code"),
              "let probe = trimmed + step", *trial("probe"), "let above = h",
              "let probe = trimmed - step", *trial("probe"), "let below = h",
              'echo "result above $&above"', 'echo "result below $&below"']
    lines += ["quit", ".endc", ".end"]
    return lines


def sweep_script(vdd):
    """Codes 16 to 31 at the design vth, and 0 to 16 at vth = vdd, where code 0 still trips."""
    lines = control_start(vdd, SEARCH_VECTORS)
    for label, vth, codes in (("high", VTH_DESIGN, range(MIDDLE, CODES)), ("low", "vhigh", range(MIDDLE + 1))):
        lines += [f"alter vvth {vth}", *set_code(codes[0])]
        lines += bisect(*WIDE, BISECTIONS, f"{label}{codes[0]}")
        for code in codes[1:]:
            lines += [f"let low = (lo + hi) / 2 - {SWEEP_OVERLAP}", f"let high = low + {SWEEP_SPAN + SWEEP_OVERLAP}",
                      *set_code(code)]
            lines += bisect("low", "high", SWEEP_BISECTIONS, f"{label}{code}")
    lines += ["quit", ".endc", ".end"]
    return lines


# LOGS

def read_results(log):
    """Every 'result NAME VALUE...' line of a log, by name, each a list of floats."""
    results = {}
    for number, line in enumerate(log.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] != "result":
            continue
        if len(fields) < 3:
            raise TrimError(f"log line {number}: unreadable '{line.strip()}'")
        try:
            values = [float(field) for field in fields[2:]]
        except ValueError:
            raise TrimError(f"log line {number}: unreadable '{line.strip()}'") from None
        if fields[1] in results:
            raise TrimError(f"log line {number}: {fields[1]} given twice")
        results[fields[1]] = values
    return results


def threshold(results, name, low, high):
    """Mid-point of a bisection, which must have moved both of its ends."""
    if name not in results or len(results[name]) != 2:
        raise TrimError(f"no bracket for {name}")
    lo, hi = results[name]
    if not lo < hi:
        raise TrimError(f"{name}: bracket {lo:g} to {hi:g} is empty")
    # The last bisection step is far wider than the printed precision.
    if math.isclose(lo, low, abs_tol=1e-4) or math.isclose(hi, high, abs_tol=1e-4):
        raise TrimError(f"{name}: no trip between {low:g} fC and {high:g} fC")
    return (lo + hi) / 2


def single(results, name):
    if name not in results or len(results[name]) != 1:
        raise TrimError(f"no value for {name}")
    return results[name][0]


def search_figures(results, vdd, target=TARGET_FC):
    untrimmed = threshold(results, "untrimmed", *WIDE)
    step = threshold(results, "upper", untrimmed - OVERLAP, untrimmed + NEIGHBOUR_SPAN) - untrimmed
    code = single(results, "code")
    if code != int(code) or not 0 <= code < CODES:
        raise TrimError(f"code {code:g} is not a trim code")
    predicted = untrimmed + (code - MIDDLE) * step
    estimate = threshold(results, "trimmed", predicted - PREDICTED_SPAN, predicted + PREDICTED_SPAN)
    neighbour_code = single(results, "neighbour_code")
    if abs(neighbour_code - code) != 1:
        raise TrimError(f"neighbouring code {neighbour_code:g} beside {code:g}")
    low, high = ((estimate - OVERLAP, estimate + NEIGHBOUR_SPAN) if neighbour_code > code
                 else (estimate - NEIGHBOUR_SPAN, estimate + OVERLAP))
    neighbour = threshold(results, "neighbour", low, high)
    chosen = single(results, "chosen")
    nearer = neighbour_code if abs(neighbour - target) < abs(estimate - target) else code
    if chosen != nearer:
        raise TrimError(f"chosen code {chosen:g}, but {nearer:g} lies nearer the target")
    trimmed = neighbour if chosen == neighbour_code else estimate
    above, below = single(results, "above"), single(results, "below")
    return {
        "untrimmed_fc": untrimmed,
        "trim_code": int(chosen),
        "trimmed_fc": trimmed,
        "trimmed_error_fc": trimmed - target,
        "step_fc": abs(neighbour - estimate),
        "step_check_errors": int(above < vdd / 2) + int(below > vdd / 2),
    }


def sweep_figures(results):
    halves = {}
    for label, codes in (("high", range(MIDDLE, CODES)), ("low", range(MIDDLE + 1))):
        thresholds = [threshold(results, f"{label}{codes[0]}", *WIDE)]
        for code in codes[1:]:
            low = thresholds[-1] - SWEEP_OVERLAP
            thresholds.append(threshold(results, f"{label}{code}", low, low + SWEEP_SPAN + SWEEP_OVERLAP))
        halves[label] = np.array(thresholds)
    steps = np.concatenate([np.diff(halves["low"]), np.diff(halves["high"])])
    return {
        "middle_fc": halves["high"][0],
        "code31_fc": halves["high"][-1],
        "code0_raised_fc": halves["low"][0],
        "range_down_fc": halves["low"][-1] - halves["low"][0],
        "range_up_fc": halves["high"][-1] - halves["high"][0],
        "step_max_fc": float(steps.max()),
        "step_min_fc": float(steps.min()),
        "monotonic_errors": int(np.count_nonzero(steps <= 0)),
    }


# HOLD BENCH

def chatter_drive(vdd):
    """Charges stepped through the threshold, one per slot, as the amp source's steps."""
    points = ["0 0"]
    for index, charge in enumerate(CHATTER_CHARGES):
        start = SLOT * (index + 1) - CHARGE_START
        points += [f"{start - 1e-9:.9g} 0", f"{start:.9g} {charge:g}", f"{start + SLOT - 2e-6:.9g} {charge:g}",
                   f"{start + SLOT - 2e-6 + 1e-9:.9g} 0"]
    return points


def repeated_shape(grid, shape):
    """The unit shape again at the start of every slot."""
    rows = [(0.0, 0.0)]
    for index in range(len(CHATTER_CHARGES)):
        start = SLOT * (index + 1)
        rows += [(start + t, value) for t, value in zip(grid, shape) if t < SLOT - 2.1e-6]
        rows.append((start + SLOT - 2e-6, 0.0))
    return rows


def count_edges(time, hit, level):
    above = hit > level
    return time[1:][~above[:-1] & above[1:]]


def chatter_figures(time, hit, hold, vdd):
    rises = count_edges(time, hit, vdd / 2)
    slots = [(SLOT * (index + 1), SLOT * (index + 2)) for index in range(len(CHATTER_CHARGES))]
    counts = [int(np.count_nonzero((rises >= start) & (rises < stop))) for start, stop in slots]
    if sum(counts) == 0:
        raise TrimError("no hit in the stepped charges")
    hold_rises = count_edges(time, hold, vdd / 2)
    hold_falls = count_edges(time, -hold, -vdd / 2)
    lengths = [float(hold_falls[hold_falls > rise][0] - rise) for rise in hold_rises if np.any(hold_falls > rise)]
    if not lengths:
        raise TrimError("no complete hold in the stepped charges")
    return {
        "chatter_slots": sum(count > 1 for count in counts),
        "hits_counted": sum(counts),
        "hold_us": float(np.mean(lengths)) * 1e6,
        "hold_spread_us": float(np.ptp(lengths)) * 1e6,
    }


def powerup_figures(time, base, rest, hold, vdd):
    outside = np.flatnonzero(np.abs(base - rest) > POWERUP_BAND)
    if outside.size and outside[-1] == len(time) - 1:
        raise TrimError(f"held level {base[-1] - rest:+.4f} V from the resting level at the end")
    return {
        "powerup_settle_us": float(time[outside[-1] + 1]) * 1e6 if outside.size else 0.0,
        "powerup_offset_mv": float(base[-1] - rest) * 1e3,
        "powerup_holds": int(count_edges(time, hold, vdd / 2).size),
    }


def hold_shift_figures(time, base, hit, vdd):
    """The held level HOLD_SHIFT_DELAY after the charge's start against its level just before,
    with the hit that the charge must give."""
    if not np.any(hit > vdd / 2):
        raise TrimError(f"no hit from {LARGE_FC:g} fC")
    if time[-1] < CHARGE_START + HOLD_SHIFT_DELAY:
        raise TrimError("the run ends before the held level is read")
    before = np.interp(CHARGE_START - 0.1e-6, time, base)
    after = np.interp(CHARGE_START + HOLD_SHIFT_DELAY, time, base)
    return {"hold_shift_mv": float(after - before) * 1e3}


# MODES

def run_search(settings, rest, grid, shape, offset_fc=0.0):
    directory = settings["directory"]
    # A known offset adds a fixed charge to every trial, so the threshold reads offset_fc lower.
    shape_file(directory / "shape.txt", grid, shape)
    deck = disc_deck(settings, rest, VTH_DESIGN)
    if offset_fc:
        deck = deck.replace("v(amp)*v(shape)", f"(v(amp)+{offset_fc:g})*v(shape)")
    log = measure.simulate(directory, "search", deck + "\n".join(search_script(settings["vdd"])) + "\n")
    return search_figures(read_results(log), settings["vdd"])


def run_sweep(settings, rest, grid, shape):
    directory = settings["directory"]
    shape_file(directory / "shape.txt", grid, shape)
    deck = disc_deck(settings, rest, VTH_DESIGN)
    log = measure.simulate(directory, "sweep", deck + "\n".join(sweep_script(settings["vdd"])) + "\n")
    return sweep_figures(read_results(log))


def run_hold(settings, rest, grid, shape):
    directory = settings["directory"]
    vdd = settings["vdd"]
    rows = repeated_shape(grid, shape)
    with open(directory / "shape.txt", "w") as handle:
        handle.writelines(f"{t:.9g} {value:.6e}\n" for t, value in rows)
    deck = disc_deck(settings, rest, VTH_DESIGN, noise=True)
    deck = deck.replace("Vamp amp 0 0", "Vamp amp 0 pwl(" + " ".join(chatter_drive(vdd)) + ")")
    stop = SLOT * (len(CHATTER_CHARGES) + 1)
    # The noise source gives a hit edge to every step, so the step is kept at its own.
    deck += "\n".join([
        ".control", f"tran {NOISE_STEP / 4:g} {stop:g}", "set wr_singlescale", "set wr_vecnames",
        "wrdata chatter.txt v(hit) v(xdisc.hold)", "quit", ".endc", ".end"]) + "\n"
    measure.simulate(directory, "chatter", deck)
    data = measure.load(str(directory), "chatter.txt", "v(hit)", "v(xdisc.hold)")
    figures = chatter_figures(data["time"], data["v(hit)"], data["v(xdisc.hold)"], vdd)

    deck = disc_deck(settings, rest, VTH_DESIGN, powerup=True)
    deck += "\n".join([
        ".control", f"tran 100n {POWERUP_STOP:g}", "set wr_singlescale", "set wr_vecnames",
        "wrdata powerup.txt v(xdisc.base) v(xdisc.hold)", "quit", ".endc", ".end"]) + "\n"
    shape_file(directory / "shape.txt", grid, shape)
    measure.simulate(directory, "powerup", deck)
    data = measure.load(str(directory), "powerup.txt", "v(xdisc.base)", "v(xdisc.hold)")
    figures.update(powerup_figures(data["time"], data["v(xdisc.base)"], rest, data["v(xdisc.hold)"], vdd))

    # One large charge from rest on the unit shape.
    shape_file(directory / "shape.txt", grid, shape)
    deck = disc_deck(settings, rest, VTH_DESIGN).replace("Vamp amp 0 0", f"Vamp amp 0 {LARGE_FC:g}")
    deck += "\n".join([
        ".control", f"tran 20n {CHARGE_START + HOLD_SHIFT_DELAY + 0.5e-6:g}", "set wr_singlescale",
        "set wr_vecnames", "wrdata single.txt v(xdisc.base) v(hit)", "quit", ".endc", ".end"]) + "\n"
    measure.simulate(directory, "single", deck)
    data = measure.load(str(directory), "single.txt", "v(xdisc.base)", "v(hit)")
    figures.update(hold_shift_figures(data["time"], data["v(xdisc.base)"], data["v(hit)"], vdd))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Discriminator threshold trim on the channel's pulse shape.")
    parser.add_argument("mode", choices=["search", "sweep", "hold"])
    parser.add_argument("--offset-fc", type=float, default=0.0,
                        help="charge added to every trial of the search, a known answer")
    arguments = parser.parse_args(argv)
    try:
        settings = environment()
        problem = kit.init_problem(settings["directory"])
        if problem:
            raise TrimError(problem)
        gain, rest, grid, shape = channel_pulse(settings)
        guesses = disc_guesses((BENCHES / "nodeset_disc.inc").read_text())
        (settings["directory"] / "guesses.inc").write_text(guesses)
        if arguments.mode == "search":
            figures = run_search(settings, rest, grid, shape, arguments.offset_fc)
        elif arguments.mode == "sweep":
            figures = run_sweep(settings, rest, grid, shape)
        else:
            figures = run_hold(settings, rest, grid, shape)
        figures = {"gain_mv_fc": gain, "rest_v": rest, **figures}
        measure.finite(figures)
    except (OSError, TrimError, measure.MeasureError) as error:
        print(f"trim {arguments.mode}: {error}", file=sys.stderr)
        return 1

    measure.emit(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
