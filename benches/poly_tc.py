#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

import kit
import measure

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
BENCHES = ROOT / "benches"
NODESET = BENCHES / "nodeset.inc"

PARENTS = ["csa", "pz_stage", "shaper", "slice", "channel"]
DECKS = ["pulse", "noise"]
INCLUDES = {f"spice/{name}.spice" for name in PARENTS} | {"benches/nodeset.inc"}

# ngspice gives res_xhigh_po no temperature coefficient, so every poly length is
# scaled by -0.25 %/K from 27 C instead.
COEFFICIENT = -0.0025
REFERENCE_TEMP = 27
RAIL_MARGIN = 0.1  # V beyond the supplies, where an operating point is taken as false


class PolyError(Exception):
    pass


# POLY LENGTHS

def length_factor(temperature):
    return 1 + COEFFICIENT * (temperature - REFERENCE_TEMP)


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
            raise PolyError(f"{fields[0]}: {len(lengths)} l= values on a res_xhigh_po instance")
        index = lengths[0]
        try:
            length = float(fields[index][2:])
        except ValueError:
            raise PolyError(f"{fields[0]}: length {fields[index][2:]!r} is not a number") from None
        fields[index] = f"l={length * factor:.8g}"
        lines[number] = " ".join(fields) + comment
        count += 1
    return "\n".join(lines) + "\n", count


def scale_files(sources, factor):
    """Scaled text of every (name, text) pair, and the count. Fails where no poly is found."""
    parts, total = [], 0
    for name, text in sources:
        try:
            scaled, count = scale_poly(text, factor)
        except PolyError as error:
            raise PolyError(f"{name}: {error}") from None
        parts.append(scaled)
        total += count
    if total == 0:
        raise PolyError(f"no res_xhigh_po instance to scale in {', '.join(name for name, _ in sources)}")
    return "".join(parts), total


# DECKS

def compose(deck, header, cells, parents):
    """A bench deck on the scaled cells, its own includes of the parents and guesses replaced."""
    title, *body = deck.splitlines()
    # The guesses carry a default of the guess parameter, which the corner's own
    # value in the header must follow to override it.
    lines = [title, f".include {NODESET}", f".include {header}", f".include {cells}", f".include {parents}"]
    for line in body:
        fields = line.split()
        if fields and fields[0].lower() in (".include", ".inc", ".lib"):
            if len(fields) != 2 or fields[1] not in INCLUDES:
                raise PolyError(f"unexpected line {line.strip()!r} in the deck")
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


# RUNS

def check_init(directory):
    problem = kit.init_problem(directory)
    if problem:
        raise PolyError(problem)


def initial_solutions(log):
    """Node voltages of every initial transient solution in a log, by name."""
    lines = log.splitlines()
    starts = [number for number, line in enumerate(lines) if line.strip() == "Initial Transient Solution"]
    if not starts:
        raise PolyError("no initial transient solution in the log")
    solutions = []
    for start in starts:
        rules = [number for number in range(start + 2, min(start + 8, len(lines)))
                 if lines[number].split() == ["----", "-------"]]
        if not rules:
            raise PolyError(f"log line {start + 1}: no node table under the initial transient solution")
        nodes = {}
        for line in lines[rules[0] + 1:]:
            fields = line.split()
            if not fields:
                break
            try:
                name, value = fields[0], float(fields[1])
            except (IndexError, ValueError):
                raise PolyError(f"unparsable line {line.strip()!r} in the initial transient solution") from None
            if len(fields) != 2:
                raise PolyError(f"unparsable line {line.strip()!r} in the initial transient solution")
            if not name.endswith("#branch"):
                nodes[name] = value
        if not nodes:
            raise PolyError("an initial transient solution with no nodes")
        solutions.append(nodes)
    return solutions


def check_run(log, temperature, supply):
    """The run's temperature, and every node of its operating point within the supplies."""
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if not temperatures:
        raise PolyError("the deck ran no analysis")
    if any(abs(value - temperature) > 0.01 for value in temperatures):
        raise PolyError(f"the deck ran at {sorted(temperatures)} C, not {temperature:g} C")
    if re.search(r"(?i)transient op", log):
        raise PolyError("the operating point converged only through ngspice's transient fallback")
    for nodes in initial_solutions(log):
        outside = [f"{name} at {value:g} V" for name, value in nodes.items()
                   if not -RAIL_MARGIN <= value <= supply + RAIL_MARGIN]
        if outside:
            raise PolyError(f"false operating point: {', '.join(outside[:3])}")


def environment():
    try:
        return {
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "directory": Path(os.environ["SIGNOFF_DIR"]),
            "temperature": float(os.environ["SIGNOFF_TEMP"]),
            "supply": max(float(os.environ["SIGNOFF_VDD"]), float(os.environ.get("SIGNOFF_VDDP", 0))),
        }
    except KeyError as missing:
        raise PolyError(f"{missing.args[0]} is not set") from None
    except ValueError as error:
        raise PolyError(f"a corner setting is not a number: {error}") from None


def main():
    try:
        settings = environment()
        directory = settings["directory"]
        check_init(directory)
        factor = length_factor(settings["temperature"])

        # The drawn core's extraction is among the leaf cells, so its resistors scale too.
        netlist = settings["netlist"]
        cells, cell_count = scale_files([(netlist.name, netlist.read_text())], factor)
        parents, parent_count = scale_files(
            [(f"{name}.spice", (SPICE / f"{name}.spice").read_text()) for name in PARENTS], factor)
        cells_path, parents_path = directory / "poly_cells.spice", directory / "poly_parents.spice"
        cells_path.write_text(cells)
        parents_path.write_text(parents)

        # One deck after the other, to hold the bench to one thread.
        for name in DECKS:
            deck = compose((BENCHES / f"{name}.sp").read_text(), settings["header"], cells_path, parents_path)
            log = measure.simulate(directory, name, deck)
            try:
                check_run(log, settings["temperature"], settings["supply"])
            except PolyError as error:
                raise PolyError(f"{name}: {error}") from None

        pulse = measure.measure_pulse(str(directory))
        noise = measure.measure_noise(str(directory))
        figures = {
            "length_factor": factor,
            "scaled_resistors": cell_count + parent_count,
            "peaking_us": pulse["peaking_us"],
            "gain_mv_fc": pulse["gain_mv_fc"],
            "tail_pct": pulse["tail_pct"],
            "enc_e": noise["enc_e"],
            "vnoise_uv": noise["vnoise_uv"],
            "noise_gain_mv_fc": noise["gain_mv_fc"],
        }
        measure.finite(figures)
    except (OSError, PolyError, measure.MeasureError) as error:
        print(f"poly_tc: {error}", file=sys.stderr)
        return 1

    measure.emit(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
