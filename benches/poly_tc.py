#!/usr/bin/env python3
import re
import shutil
import subprocess
import sys
from pathlib import Path

import kit

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "poly_tc"

# ngspice gives res_xhigh_po no temperature coefficient, so every poly length is
# scaled by -0.25 %/K from 27 C instead, at 0 C for slow and 70 C for fast.
SCALES = {"slow": 1.0675, "fast": 0.8925}

FIGURES = re.compile(r"^pulse (\S+): (.*)$")


class PolyError(Exception):
    pass


# NETLIST COPY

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


def copy_project(folder, factor):
    """Benches, configurations and scaled cells of the project in folder."""
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(ROOT / "benches", folder / "benches", ignore=shutil.ignore_patterns("__pycache__"))
    (folder / "signoff").mkdir(parents=True)
    for source in (ROOT / "signoff").glob("*.toml"):
        shutil.copy(source, folder / "signoff")
    (folder / "spice").mkdir()
    total = 0
    for source in sorted((ROOT / "spice").glob("*.spice")):
        try:
            text, count = scale_poly(source.read_text(), factor)
        except PolyError as error:
            raise PolyError(f"{source.name}: {error}") from None
        (folder / "spice" / source.name).write_text(text)
        total += count
    if total == 0:
        raise PolyError("no res_xhigh_po instance to scale")

    # The benches simulate the drawn core from its merged extraction, whose resistors scale too.
    extracted = ROOT / "build" / "extracted" / "csa_core_merged.spice"
    layout = ROOT / "build" / "gds" / "csa_core.gds"
    for built in (extracted, layout):
        if not built.is_file():
            raise PolyError(f"{built.relative_to(ROOT)} is missing (make extracted)")
    (folder / "build" / "gds").mkdir(parents=True)
    (folder / "build" / "extracted").mkdir(parents=True)
    shutil.copy(layout, folder / "build" / "gds")
    text, count = scale_poly(extracted.read_text(), factor)
    if count == 0:
        raise PolyError("no res_xhigh_po instance in the extracted core")
    (folder / "build" / "extracted" / extracted.name).write_text(text)
    return total + count


# RUNS

def run(folder, corner):
    """Guesses of the scaled copy, then the pulse bench at its corner."""
    guesses = subprocess.run([sys.executable, "benches/make_nodeset.py"], cwd=folder,
                             capture_output=True, text=True)
    if guesses.returncode != 0:
        raise PolyError(f"{corner}: operating-point guesses failed: {guesses.stderr.strip()[-500:]}")
    return subprocess.Popen(["signoff", "sim", "signoff/channel.toml", "pulse", "--corner", corner,
                             "--samples", "0", "-j", "1"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)


def main():
    try:
        runs = {}
        for corner, factor in SCALES.items():
            count = copy_project(WORK / corner, factor)
            print(f"{corner}: {count} res_xhigh_po lengths times {factor}")
            runs[corner] = run(WORK / corner, corner)
    except (PolyError, OSError) as error:
        print(f"poly_tc: {error}", file=sys.stderr)
        return 1

    failed = []
    for corner, process in runs.items():
        output, _ = process.communicate()
        (WORK / corner / "pulse.log").write_text(output)
        figures = [match[2] for match in map(FIGURES.match, output.splitlines()) if match and match[1] == corner]
        if not figures:
            failed.append(corner)
            print(f"{corner}: no pulse figures, see {WORK / corner / 'pulse.log'}", file=sys.stderr)
            continue
        print(f"{corner}, poly lengths times {SCALES[corner]}: {figures[0]}")
        for line in output.splitlines():
            if line.startswith("row "):
                print(f"  {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
