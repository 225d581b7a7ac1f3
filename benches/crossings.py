#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from collections import namedtuple
from pathlib import Path

import kit
import make_nodeset

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "crossings"
CONFIG = ROOT / "signoff" / "channel.toml"
LIMITS = ROOT / "signoff" / "channel.limits.toml"
PARALLEL = 4  # ngspice processes at once

Crossing = namedtuple("Crossing", "fet res cap rescap temp vdd poly_scale")

# ngspice gives res_xhigh_po no temperature coefficient, so the two poly runs
# scale every poly length by -0.25 %/K from 27 C instead.
CROSSINGS = {
    "cold_high_supply": Crossing("ss", "nom", "nom", "typical", 0, 1.9, 1.0),
    "hot_low_supply": Crossing("ff", "nom", "nom", "typical", 70, 1.7, 1.0),
    "ss_fast_passives": Crossing("ss", "low", "low", "low", 0, 1.7, 1.0),
    "ff_slow_passives": Crossing("ff", "high", "high", "high", 70, 1.9, 1.0),
    "slow_poly_tc": Crossing("ss", "high", "high", "high", 0, 1.7, 1.0675),
    "fast_poly_tc": Crossing("ff", "low", "low", "low", 70, 1.9, 0.8925),
}

# bench and its parameters
RUNS = [
    ("pulse", {}),
    ("startup", {"tramp": "1u"}),
    ("startup", {"tramp": "1m"}),
    ("margins", {}),
    ("stability", {"cdet": "0"}),
    ("stability", {"cdet": "50p"}),
]

# start-up lines of signoff's own runs
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa", f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

Result = namedtuple("Result", "crossing label figures verdict failure")


class RunError(Exception):
    pass


# NETLIST COPIES

def scale_poly(text, factor):
    """Netlist text with the l= of every res_xhigh_po instance times factor, and the count."""
    lines = kit.logical_lines(text)
    count = 0
    for number, line in enumerate(lines):
        split = re.search(r"\s[$;]", line)
        code = (line[:split.start()] if split else line).rstrip()
        comment = line[len(code):]
        fields = code.split()
        if not fields or fields[0][0] not in "xX":
            continue
        if not any("res_xhigh_po" in field.lower() for field in fields if "=" not in field):
            continue
        lengths = [index for index, field in enumerate(fields) if field.lower().startswith("l=")]
        if len(lengths) != 1:
            raise RunError(f"{fields[0]}: {len(lengths)} l= values on a res_xhigh_po instance")
        index = lengths[0]
        try:
            length = float(fields[index][2:])
        except ValueError:
            raise RunError(f"{fields[0]}: length {fields[index][2:]!r} is not a number") from None
        fields[index] = f"l={length * factor:.8g}"
        lines[number] = " ".join(fields) + comment
        count += 1
    return "\n".join(lines) + "\n", count


def copy_cells(folder, factor):
    target = folder / "spice"
    target.mkdir(parents=True)
    total = 0
    for source in sorted((ROOT / "spice").glob("*.spice")):
        text = source.read_text()
        if factor != 1.0:
            try:
                text, count = scale_poly(text, factor)
            except RunError as error:
                raise RunError(f"{source.name}: {error}") from None
            total += count
        (target / source.name).write_text(text)
    if factor != 1.0 and total == 0:
        raise RunError("no res_xhigh_po instance to scale")
    return target


def resolve(path, cells):
    parts = Path(path).parts
    if Path(path).is_absolute():
        return Path(path)
    if parts and parts[0] == "spice":
        return cells.joinpath(*parts[1:])
    if len(parts) == 2 and parts[0] == "benches" and parts[1] in make_nodeset.OUTPUTS:
        return cells.parent / parts[1]
    return ROOT / path


# OPERATING-POINT GUESSES

def write_guesses(crossing, cells):
    """The benches' .nodeset files for this crossing, from its own operating point.

    The committed guesses are picked by supply alone, so at a crossing they can
    belong to another device corner, and the search then raises sqrt errors.
    """
    folder = WORK / crossing
    try:
        point = make_nodeset.operating_point(crossing, folder / "nodeset", corner_header(crossing, {}), cells)
    except SystemExit as error:
        raise RunError(f"{crossing}: no operating point for the guesses: {error}") from None
    make_nodeset.write_single(folder, point)


# RUN COMPOSITION

def describe(name):
    crossing = CROSSINGS[name]
    passives = "typical passives" if crossing.rescap == "typical" else f"res and cap {crossing.rescap}"
    text = f"{crossing.fet}, {crossing.temp} C, {crossing.vdd} V, {passives}"
    if crossing.poly_scale != 1.0:
        text += f", poly lengths times {crossing.poly_scale}"
    return text


def parameter_lines(params):
    return [f".param {name}={value}" for name, value in params.items()]


def corner_header(name, params):
    crossing = CROSSINGS[name]
    lines = [kit.header(*crossing[:6]), ".option seed=1"] + parameter_lines(params)
    return "\n".join(lines)


def compose(deck, title, header, cells, params):
    """Run deck from a bench deck: own title, header, leaf cells, body, then the run parameters."""
    body = deck.splitlines()[1:]
    while body and not body[-1].strip():
        body.pop()
    if body and body[-1].strip().lower() == ".end":
        body.pop()

    for number, line in enumerate(body):
        match = re.match(r"^(\s*\.include\s+)(\S+)\s*$", line, re.IGNORECASE)
        if match:
            body[number] = match[1] + str(resolve(match[2].strip("'\""), cells))

    # The run parameters come after the body, so they override the deck's own defaults.
    lines = [f"* {title}", header, ".include cells.spice", *body, *parameter_lines(params), ".end"]
    return "\n".join(lines) + "\n"


def printed_names(deck):
    names = []
    inside = False
    for line in deck.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".control":
            inside = True
        elif keyword == ".endc":
            inside = False
        elif inside and keyword == "print" and ">" not in line:
            names += fields[1:]
    return names


# LOGS AND FIGURES

def error_lines(text):
    return [line.strip() for line in text.splitlines() if line.strip().lower().startswith("error")]


def read_figures(text, names=None):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            if names is None or match[1] in names:
                raise RunError(f"figure {match[1]} reads {match[2]!r}") from None
    if names is not None:
        figures = {name: figures[name] for name in names if name in figures}
    return figures


def check_figures(figures, required):
    missing = [name for name in required if name not in figures]
    if missing:
        raise RunError("no figure " + ", ".join(missing))
    for name, value in figures.items():
        if not math.isfinite(value):
            raise RunError(f"figure {name} is {value}")


# LOCKED LIMITS

def load_limits(path=LIMITS):
    with open(path, "rb") as handle:
        specification = tomllib.load(handle)
    rows = []
    for row in specification.get("spec", []):
        if row.get("samples") or row.get("stretch") or "corners" in row:
            continue
        if "min" not in row and "max" not in row:
            raise RunError(f"row {row.get('name')} has no limit")
        rows.append(row)
    return rows


def applicable(rows, bench, params):
    chosen = []
    for row in rows:
        if row["figure"].split(".")[0] != bench:
            continue
        at = row.get("at", {})
        if any(params.get(key) not in values for key, values in at.items()):
            continue
        chosen.append(row)
    return chosen


def judge(rows, figures):
    """'met', 'no row' or the misses, each with its bound."""
    if not rows:
        return "no row"
    misses = []
    for row in rows:
        name = row["figure"].split(".", 1)[1]
        if name not in figures:
            raise RunError(f"no figure {name} for row {row['name']}")
        value = figures[name]
        unit = f" {row['unit']}" if "unit" in row else ""
        if "min" in row and value < row["min"]:
            misses.append(f"{name} {value:.4g}{unit} below {row['min']:g}{unit}")
        if "max" in row and value > row["max"]:
            misses.append(f"{name} {value:.4g}{unit} above {row['max']:g}{unit}")
    return "missed: " + ", ".join(misses) if misses else "met"


# RUNS

def label(bench, params):
    return " ".join([bench] + [f"{name}={value}" for name, value in params.items()])


def folder_name(bench, params):
    return "_".join([bench] + [f"{name}_{value}" for name, value in params.items()])


def last_line(done):
    lines = (done.stderr.strip() or done.stdout.strip() or "no output").splitlines()
    return lines[-1]


def run_logged(command, folder, log, env=None, cwd=ROOT):
    done = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True)
    (folder / log).write_text(done.stdout + done.stderr)
    return done


def run_one(crossing, bench, params, setup, rows):
    folder = WORK / crossing / folder_name(bench, params)
    cells = WORK / crossing / "spice"
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT + setup["init"]) + "\n")
    (folder / "cells.spice").write_text(
        "\n".join((cells / f"{cell}.spice").read_text() for cell in setup["cells"].get(bench, setup["library"])))

    entry = setup["benches"][bench]
    header = corner_header(crossing, params)
    environment = {**setup["environment"], "SIGNOFF_DIR": str(folder),
                   "SIGNOFF_TEMP": str(CROSSINGS[crossing].temp), "CHANNEL_SPICE_DIR": str(cells),
                   "CHANNEL_NODESET": str(cells.parent / "nodeset.inc")}
    required = [row["figure"].split(".", 1)[1] for row in rows]

    # SIMULATION
    if "deck" in entry:
        deck = (ROOT / entry["deck"]).read_text()
        title = f"{bench} at {crossing}: {describe(crossing)}"
        (folder / "run.sp").write_text(compose(deck, title, header, cells, params))
        done = run_logged(["ngspice", "-b", "run.sp"], folder, "run.log", cwd=folder)
        failure = f"ngspice exited with {done.returncode}"
    else:
        (folder / "header.spice").write_text(f"* {crossing} {label(bench, params)}\n{header}\n")
        environment |= {"SIGNOFF_HEADER": str(folder / "header.spice"),
                        "SIGNOFF_NETLIST": str(folder / "cells.spice")}
        environment |= {f"SIGNOFF_{name.upper()}": value for name, value in params.items()}
        done = run_logged(shlex.split(entry["command"]), folder, "command.log", env=environment)
        failure = f"{entry['command']} failed: {last_line(done)}"

    for log in sorted(folder.glob("*.log")):
        errors = error_lines(log.read_text())
        if errors:
            raise RunError(f"{log.name}: {errors[0]}")
    if done.returncode != 0:
        raise RunError(failure)

    # FIGURES
    if "command" in entry:
        figures = read_figures(done.stdout)
    elif "post" in entry:
        done = run_logged(shlex.split(entry["post"]), folder, "post.log", env=environment)
        if done.returncode != 0:
            raise RunError(f"post-processing failed: {last_line(done)}")
        figures = read_figures(done.stdout)
    else:
        printed = printed_names(deck)
        if not printed:
            raise RunError(f"{entry['deck']} prints no figures and has no post-processing")
        figures = read_figures(done.stdout, printed)
        required = printed + required
    check_figures(figures, required)
    return figures


def run_case(crossing, bench, params, setup, all_rows):
    rows = applicable(all_rows, bench, params)
    try:
        figures = run_one(crossing, bench, params, setup, rows)
        verdict = judge(rows, figures)
    except (RunError, OSError) as error:
        return Result(crossing, label(bench, params), {}, None, str(error))
    return Result(crossing, label(bench, params), figures, verdict, None)


def read_setup():
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    benches = {entry["name"]: entry for entry in config.get("bench", [])}
    missing = sorted({bench for bench, _ in RUNS} - set(benches))
    if missing:
        raise RunError(f"{CONFIG.name} has no bench " + ", ".join(missing))
    return {
        "benches": benches,
        "library": config["library"]["cells"],
        "cells": {name: entry["cell"] for name, entry in benches.items() if "cell" in entry},
        "init": config.get("spice", {}).get("init", []),
        "environment": {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")},
    }


# TABLE

def table(results):
    lines = ["| crossing | bench | figures | limits |", "|---|---|---|---|"]
    for result in results:
        if result.failure:
            figures, verdict = "", f"failed: {result.failure}"
        else:
            figures = ", ".join(f"{name} = {value:.4g}" for name, value in result.figures.items())
            verdict = result.verdict
        lines.append(f"| {result.crossing} | {result.label} | {figures} | {verdict} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Shortest benches at the crossings of the corner ranges.")
    parser.add_argument("crossing", nargs="*", help="crossings to run, all by default: " + " ".join(CROSSINGS))
    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.crossing if name not in CROSSINGS]
    if unknown:
        parser.error("unknown crossing " + " ".join(unknown))
    chosen = arguments.crossing or list(CROSSINGS)

    try:
        (WORK / "table.md").unlink(missing_ok=True)
        setup = read_setup()
        rows = load_limits()
        for crossing in chosen:
            shutil.rmtree(WORK / crossing, ignore_errors=True)
            cells = copy_cells(WORK / crossing, CROSSINGS[crossing].poly_scale)
            write_guesses(crossing, cells)
    except (RunError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    cases = [(crossing, bench, params) for crossing in chosen for bench, params in RUNS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = [pool.submit(run_case, *case, setup, rows) for case in cases]
        for future in concurrent.futures.as_completed(futures):
            result = future.result()
            print(f"{result.crossing} {result.label}: {result.verdict or 'failed: ' + result.failure}",
                  file=sys.stderr)
        results = [future.result() for future in futures]

    text = table(results)
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "table.md").write_text(text)
    print(text, end="")
    failed = [result for result in results if result.failure]
    if failed:
        print(f"crossings: {len(failed)} of {len(results)} runs gave no figures", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
