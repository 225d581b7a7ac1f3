#!/usr/bin/env python3
"""Writes the channel's operating point at the corners and crossings as .nodeset guesses for the benches."""
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import kit

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "nodeset"
LOCKED = ROOT / "signoff" / "channel.limits.toml"
CROSSINGS = ROOT / "benches" / "crossings.toml"

LEAVES = ["bias", "bias_tap", "csa_core", "copy_driver", "opamp", "buffer", "test_inject", "disc"]
PARENTS = ["csa", "pz_stage", "shaper", "slice", "channel"]

# The locked corners set no guess parameter, so their supplies pick them.
SUPPLIES = {"slow": 1.7, "tt": 1.8, "fast": 1.9}

# Output files and the channel instances of their benches, with the bench nets on in and out
OUTPUTS = {
    "nodeset.inc": {"xch": ("in", "out")},
    "nodeset_testmode.inc": {"xdet": ("in_det", "out_det"), "xbare": ("in_bare", "out_bare")},
}

# Array benches and their channel counts, with the prefix of the array's nets in each
ARRAY_OUTPUTS = {
    "nodeset_disc.inc": ("", 2),
    "nodeset_array.inc": ("xarray.", 8),
}
ARRAY_CELLS = ("xslice", "xdisc", "xtap")
ARRAY_NETS = ("in", "out", "hit", "peak", "ib_csa", "ib_pz", "ib_int1_", "ib_int2_", "ib_buf", "ib_disc")

SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset enable_noisy_r\n"


class CornerError(Exception):
    pass


# CORNERS

def read_corners(path):
    try:
        with open(path, "rb") as handle:
            corners = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"{path}: {error}") from None
    if not corners:
        raise CornerError(f"{path}: no [[corner]] entries")
    return {corner["name"]: corner for corner in corners}


def corner_header(corner):
    """Model files, temperature and parameters of a [[corner]] entry, as signoff gives them."""
    res, cap = corner.get("res"), corner.get("cap")
    if res != cap:
        raise CornerError(f"corner {corner['name']}: res {res} and cap {cap} must move together")
    passives = res or "typical"
    lines = [kit.header(corner["process"], res or "nom", cap or "nom", passives, corner["temp"], corner["vdd"])]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines)


def guesses(locked, crossings):
    """Guess number of every crossing, checked against the locked corners."""
    for name, corner in locked.items():
        if "guess" in corner.get("params", {}):
            raise CornerError(f"locked corner {name} sets guess")
        if SUPPLIES.get(name) != corner["vdd"]:
            raise CornerError(f"locked corner {name} at {corner['vdd']} V is not among {SUPPLIES}")
    numbers = {}
    for name, corner in crossings.items():
        number = corner.get("params", {}).get("guess")
        if not isinstance(number, int) or number < 1:
            raise CornerError(f"crossing {name} needs a guess parameter of 1 or more")
        if number in numbers.values():
            raise CornerError(f"crossing {name} shares guess {number}")
        numbers[name] = number
    return numbers


def pick(points, numbers, name):
    """Expression that selects the value of node name by guess, and by supply at a locked corner."""
    text = f"vdd<1.75 ? {points['slow'][name]:.6g} : vdd>1.85 ? {points['fast'][name]:.6g} : {points['tt'][name]:.6g}"
    for crossing, number in sorted(numbers.items(), key=lambda item: -item[1]):
        text = f"guess=={number} ? {points[crossing][name]:.6g} : " + text
    return "{" + text + "}"


# OPERATING POINT

def run_op(folder, deck, corner, probe):
    """Runs an operating-point deck in folder and returns its node voltages, which must hold probe."""
    (folder / "op.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True)
    nodes_file = folder / "nodes.txt"
    if done.returncode != 0 or not nodes_file.is_file():
        sys.exit(f"ngspice failed at {corner}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")

    nodes = {}
    for line in nodes_file.read_text().splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            nodes[match[1]] = float(match[2])
    if probe not in nodes:
        sys.exit(f"no {probe} in the {corner} operating point")
    return nodes

def operating_point(corner, folder=None, header=None, spice=ROOT / "spice"):
    """Node voltages of the channel bench at a corner, by name."""
    folder = WORK / corner if folder is None else folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    cells = "\n".join(f".include {spice / name}.spice" for name in LEAVES + PARENTS)
    deck = f"""* channel operating point at {corner}
{header}
{cells}
Vdd vdd 0 {{vdd}}
Vddp vddp 0 {{vddp}}
Vss vss 0 0
Cdet in vss 50p
Idark in vss 10p
Rcal cal vss 50
Rtest test vss 1k
Xch in cal test out vdd vddp vss channel
Cload out vss 10p
.control
op
print all > nodes.txt
.endc
.end
"""
    return run_op(folder, deck, corner, "xch.xslice.vref")


def array_point(corner, folder=None, header=None, spice=ROOT / "spice"):
    """Node voltages of one array channel with its discriminator and the shared bias, by name."""
    folder = WORK / f"{corner}_array" if folder is None else folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    cells = "\n".join(f".include {spice / name}.spice" for name in LEAVES + PARENTS)
    deck = f"""* array channel operating point at {corner}
{header}
{cells}
Vdd vdd 0 {{vdd}}
Vddp vddp 0 {{vddp}}
Vss vss 0 0
Vvth vth 0 1.2
Cdet in0 vss 50p
Idark in0 vss 10p
Rcal cal vss 50
Rtest test vss 1k
Xbias vbp vdd vss bias
Xtap0 ib_csa0 ib_pz0 ib_int1_0 ib_int2_0 ib_buf0 vbp vdd bias_tap
Xtapd0 ib_disc0 vdd vdd vdd vdd vbp vdd bias_tap
Xslice0 in0 cal test out0 ib_csa0 ib_pz0 ib_int1_0 ib_int2_0 ib_buf0 vdd vddp vss slice
Cload out0 vss 10p
Xdisc0 out0 hit0 peak0 vth vss vss vss vss vss ib_disc0 vdd vss disc
.control
op
print all > nodes.txt
.endc
.end
"""
    return run_op(folder, deck, corner, "xdisc0.base")


# GUESS FILES

def node_name(name, instance, net_in, net_out):
    if name == "in":
        return net_in
    if name == "out":
        return net_out
    return instance + name[3:]


DRAWN = "xch.xslice.xcsa.xcore."  # extracted in the benches, so only its own nets keep their names


def channel_nodes(point):
    inside_drawn = [name for name in point if name.startswith(DRAWN) and "." in name[len(DRAWN):]]
    return sorted(name for name in point if (name.startswith("xch.") or name in ("in", "out")) and name not in inside_drawn)


def write_guesses(folder, values, note):
    """Every file of OUTPUTS in folder, from (node, value text) pairs of the channel."""
    for filename, instances in OUTPUTS.items():
        lines = list(note)
        for instance, (net_in, net_out) in instances.items():
            lines.append(f"\n* {instance.upper()}")
            for name, value in values:
                lines.append(f".nodeset v({node_name(name, instance, net_in, net_out)})={value}")
        (folder / filename).write_text("\n".join(lines) + "\n")


ARRAY_DRAWN = "xslice0.xcsa.xcore."


def array_nodes(point):
    """Channel 0's nodes of the array point, the bias included, without the drawn core's inner nets."""
    kept = []
    for name in point:
        if name.startswith(ARRAY_DRAWN) and "." in name[len(ARRAY_DRAWN):]:
            continue
        if any(name.startswith(f"{cell}0.") for cell in ARRAY_CELLS) or name.startswith("xbias.") \
                or name == "vbp" or any(name == f"{net}0" for net in ARRAY_NETS):
            kept.append(name)
    return sorted(kept)


def array_node_name(name, prefix, channel):
    """Channel 0's node renamed for channel, under the array's prefix."""
    for cell in ARRAY_CELLS:
        if name.startswith(f"{cell}0."):
            return f"{prefix}{cell}{channel}.{name[len(cell) + 2:]}"
    for net in ARRAY_NETS:
        if name == f"{net}0":
            if net in ("in", "out"):
                return f"{net}{channel}"
            return f"{prefix}{net}{channel}"
    return prefix + name


def write_array_guesses(folder, values, note):
    """Every file of ARRAY_OUTPUTS in folder, from (node, value text) pairs of channel 0."""
    for filename, (prefix, channels) in ARRAY_OUTPUTS.items():
        lines = list(note)
        shared = [(name, value) for name, value in values
                  if name.startswith("xbias.") or name == "vbp"]
        own = [(name, value) for name, value in values if (name, value) not in shared]
        lines.append("\n* SHARED BIAS")
        lines += [f".nodeset v({prefix}{name})={value}" for name, value in shared]
        for channel in range(channels):
            lines.append(f"\n* CHANNEL {channel}")
            lines += [f".nodeset v({array_node_name(name, prefix, channel)})={value}" for name, value in own]
        (folder / filename).write_text("\n".join(lines) + "\n")


def main():
    try:
        locked = read_corners(LOCKED)
        crossings = read_corners(CROSSINGS)
        numbers = guesses(locked, crossings)
        headers = {name: corner_header(corner) for name, corner in {**locked, **crossings}.items()}
    except CornerError as error:
        sys.exit(f"make_nodeset: {error}")

    points = {name: operating_point(name, header=header) for name, header in headers.items()}
    names = [name for name in channel_nodes(points["tt"]) if all(name in point for point in points.values())]

    # A corner's params come after the deck in signoff's runs, so they override this default.
    note = [
        "* Generated by benches/make_nodeset.py from the channel's operating point at the corners and",
        "* crossings; run `make nodeset` after a circuit change. A crossing picks its own point by its",
        "* guess parameter, a locked corner by its supply. These are only starting guesses: without them",
        "* the operating-point search of some mismatch samples drives res_xhigh_po bodies to hundreds of",
        "* volts, where the kit's model raises sqrt errors.",
        ".param guess=0",
    ]
    write_guesses(ROOT / "benches", [(name, pick(points, numbers, name)) for name in names], note)
    for filename, instances in OUTPUTS.items():
        print(f"wrote benches/{filename}: {len(names)} nodes for {len(instances)} instances "
              f"at {len(points)} corners")

    # The hit and peak outputs are logic levels and need no guess.
    points = {name: array_point(name, header=header) for name, header in headers.items()}
    names = [name for name in array_nodes(points["tt"])
             if all(name in point for point in points.values()) and name not in ("hit0", "peak0")]
    write_array_guesses(ROOT / "benches", [(name, pick(points, numbers, name)) for name in names], note)
    for filename, (_, channels) in ARRAY_OUTPUTS.items():
        print(f"wrote benches/{filename}: {len(names)} nodes of one channel for {channels} channels "
              f"at {len(points)} corners")


if __name__ == "__main__":
    main()
