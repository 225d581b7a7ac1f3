#!/usr/bin/env python3
"""Loop gains of the channel's five feedback loops, each broken in place."""
import os
import subprocess
import sys

import kit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARENTS = ["csa.spice", "pz_stage.spice", "shaper.spice", "slice.spice", "channel.spice"]

SPICE = os.path.join(ROOT, "spice")
NODESET = os.path.join(ROOT, "benches", "nodeset.inc")


class Loop:
    """A loop broken at its amplifier's inverting input.

    The amplifier side of the break is the forward node, the original net is the
    return node. A series voltage source and a shunt current source on the return
    node give the voltage and current ratios of the double injection.
    """

    def __init__(self, name, vector, subckt, scope, net, back, instance=None, pin=None):
        self.name = name
        self.vector = vector
        self.subckt = subckt
        self.scope = scope  # instance path of the subcircuit in the deck
        self.net = net
        self.back = back  # the return node as seen from the top level
        self.instance = instance
        self.pin = pin

    @property
    def forward_net(self):
        return f"{self.net}_{self.name}_forward"

    @property
    def forward(self):
        return f"{self.scope}.{self.forward_net}"

    @property
    def vsource(self):
        return f"v.{self.scope}.vbreak_{self.name}"

    @property
    def isource(self):
        return f"i.{self.scope}.ibreak_{self.name}"

    def sources(self):
        return [f"vbreak_{self.name} {self.forward_net} {self.net} dc 0 ac 0",
                f"ibreak_{self.name} 0 {self.net} dc 0 ac 0"]


# The buffer closes its loop inside its own cell, so every gate on its out net moves.
LOOPS = [
    Loop("csa", "tcsa", "csa", "xch.xslice.xcsa", "in", "in", "xcore", 0),
    Loop("driver", "tdrv", "copy_driver", "xch.xslice.xcsa.xdrv", "out", "xch.xslice.xcsa.outc", "xd2", 1),
    Loop("pz", "tpz", "pz_stage", "xch.xslice.xpz", "pz", "xch.xslice.pz", "xamp", 1),
    Loop("int1", "tint1", "shaper", "xch.xslice.xshaper", "n3", "xch.xslice.xshaper.n3", "xamp1", 1),
    Loop("int2", "tint2", "shaper", "xch.xslice.xshaper", "n4", "xch.xslice.xshaper.n4", "xamp2", 1),
    Loop("buffer", "tbuf", "buffer", "xch.xslice.xbuffer", "out", "out"),
]


class BreakError(Exception):
    pass


def subckt_span(lines, name):
    start = None
    for number, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and fields[1].lower() == name:
            start = number
        elif start is not None and fields[0].lower() == ".ends":
            return start, number
    raise BreakError(f"no subcircuit {name}")


def defines(text, name):
    try:
        subckt_span(kit.logical_lines(text), name)
    except BreakError:
        return False
    return True


def insert_break(text, loop):
    lines = kit.logical_lines(text)
    start, end = subckt_span(lines, loop.subckt)
    moved = 0
    for number in range(start + 1, end):
        fields = lines[number].split(";")[0].split("$")[0].split()
        if not fields:
            continue
        if loop.instance is not None:
            hit = fields[0].lower() == loop.instance
            pin = 1 + loop.pin
        else:
            hit = fields[0][0].lower() == "x" and len(fields) > 5 and "fet" in fields[5].lower()
            pin = 2
        if hit and fields[pin].lower() == loop.net:
            fields[pin] = loop.forward_net
            lines[number] = " ".join(fields)
            moved += 1
    if not moved:
        raise BreakError(f"loop {loop.name}: nothing on {loop.net} in {loop.subckt}")
    lines[end:end] = loop.sources()
    return "\n".join(lines) + "\n"


def control(loops):
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "op"]
    for number, loop in enumerate(loops):
        voltage_plot, current_plot = f"ac{2 * number + 1}", f"ac{2 * number + 2}"
        lines += [
            f"alter @{loop.vsource}[acmag] = 1",
            "ac dec 40 100 1g",
            f"alter @{loop.vsource}[acmag] = 0",
            f"alter @{loop.isource}[acmag] = 1",
            "ac dec 40 100 1g",
            f"alter @{loop.isource}[acmag] = 0",
            f"let tv = -{voltage_plot}.v({loop.back})/{voltage_plot}.v({loop.forward})",
            f"let ti = (1 + {loop.vsource}#branch)/(-{loop.vsource}#branch)",
            f"let {loop.vector} = (tv*ti - 1)/(tv + ti + 2)",
        ]
    # Each loop gain lives in the plot of its own current run, so the last plot gathers them.
    last = f"ac{2 * len(loops)}"
    for number, loop in enumerate(loops[:-1]):
        lines.append(f"let {loop.vector} = ac{2 * number + 2}.{loop.vector}")
    lines += [f"setplot {last}", "wrdata stability.txt " + " ".join(loop.vector for loop in loops), ".endc"]
    return lines


def deck(header, cells, parents, cdet):
    detector = f"Cdet in vss {cdet}" if cdet not in ("0", "") else "* bare input"
    # The guesses carry a default of the guess parameter, which the corner's own
    # value in the header must follow to override it.
    return "\n".join([
        "stability bench: loop gains broken in place",
        f".include {NODESET}",
        f".include {header}",
        cells,
        parents,
        "Vdd vdd 0 {vdd}",
        "Vddp vddp 0 {vddp}",
        "Vss vss 0 0",
        detector,
        "Idark in vss 10p",
        "Rcal cal vss 50",
        "Rtest test vss 1k",
        "Xch in cal test out vdd vddp vss channel",
        "Cload out vss 10p",
        *control(LOOPS),
        ".end",
        "",
    ])


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        directory = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        sys.exit(f"stability: {missing.args[0]} is not set")

    cdet = os.environ.get("SIGNOFF_CDET", "50p")

    try:
        with open(netlist) as handle:
            cells = handle.read()
        parents = ""
        for path in PARENTS:
            with open(os.path.join(SPICE, path)) as handle:
                parents += handle.read()
        # Leaf blocks come in signoff's cell netlist, the levels above from spice/.
        for loop in LOOPS:
            if defines(cells, loop.subckt):
                cells = insert_break(cells, loop)
            else:
                parents = insert_break(parents, loop)
    except (OSError, BreakError) as error:
        sys.exit(f"stability: {error}")

    # The configuration's start-up lines come from the caller's .spiceinit, so this deck
    # runs with the same options as every other bench.
    init_folder = os.environ.get("SPICE_USERINIT_DIR", directory)
    if not os.path.isfile(os.path.join(init_folder, ".spiceinit")):
        sys.exit(f"stability: no .spiceinit in {init_folder}")
    with open(os.path.join(directory, "stability.sp"), "w") as handle:
        handle.write(deck(header, cells, parents, cdet))

    run = subprocess.run(["ngspice", "-b", "stability.sp"], cwd=directory,
                         capture_output=True, text=True)
    with open(os.path.join(directory, "stability.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    failed = [line for line in (run.stdout + run.stderr).splitlines() if "error" in line.lower()]
    if run.returncode != 0 or failed:
        sys.exit(f"stability: ngspice failed: {failed[0] if failed else run.returncode}")

    measure = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), "stability"],
                             env=dict(os.environ, SIGNOFF_DIR=directory))
    sys.exit(measure.returncode)


if __name__ == "__main__":
    main()
