#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / name for name in ("pileup.sv", "config_register.sv", "array_logic.sv")]
TESTBENCHES = ROOT / "benches" / "logic"

# Each figure is the sum of its testbenches' counts.
BENCHES = {
    "failures": [TESTBENCHES / "pileup_tb.sv", TESTBENCHES / "array_logic_tb.sv"],
    "x_outputs": [TESTBENCHES / "array_logic_reset_tb.sv"],
}


class LogicError(Exception):
    pass


def read_count(text, name):
    """The one non-negative integer printed as 'name = N' in a simulation log."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise LogicError(f"{name}: {len(found)} lines in the simulation output, expected 1")
    if not re.fullmatch(r"\d+", found[0]):
        raise LogicError(f"{name}: '{found[0]}' is not a count")
    return int(found[0])


def simulate(bench, name, folder):
    image = folder / f"{bench.stem}.vvp"
    log = folder / f"{bench.stem}.log"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", bench.stem, "-o", str(image),
         *map(str, RTL), str(bench)],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise LogicError(f"iverilog failed on {bench.name}:\n{compile_run.stderr}")

    # vvp exits 0 after $finish, so the figure itself shows that the run completed
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"vvp failed on {bench.name} (exit {run.returncode}), see {log}")
    return read_count(run.stdout, name)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    status = 0
    for name, benches in BENCHES.items():
        try:
            counts = [simulate(bench, name, folder) for bench in benches]
        except (LogicError, OSError) as error:
            print(f"logic: {error}", file=sys.stderr)
            status = 1
            continue
        for bench, count in zip(benches, counts):
            print(f"{bench.name}: {name} = {count}", file=sys.stderr)
        print(f"{name} = {sum(counts)}")
    return status


if __name__ == "__main__":
    sys.exit(main())
