#!/usr/bin/env python3
"""Merges the parallel fingers of Magic's extracted core into one device each."""
import argparse
import re
import sys

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)
TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
AREAS = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"not a number: {text!r}")
    value = float(match[1])
    return value * SCALE[match[2].lower()] if match[2] else value


def parse_device(line):
    """Terminals, model and parameters of one transistor line, or None for any other line."""
    fields = line.split()
    if not fields or fields[0][0] not in "xX" or len(fields) < 6 or not TRANSISTOR.match(fields[5]):
        return None
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise MergeError(f"{fields[0]}: unexpected field {field!r}")
        key, value = field.split("=", 1)
        parameters[key.lower()] = number(value)
    for key in ("w", "l"):
        if key not in parameters:
            raise MergeError(f"{fields[0]}: no {key}=")
    return fields[0], fields[1:5], fields[5], parameters


def merge(text):
    """Netlist text with every group of parallel fingers as one device, and the device counts."""
    lines = text.splitlines()
    groups = {}
    order = []
    for index, line in enumerate(lines):
        device = parse_device(line)
        if device is None:
            order.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = device
        nets = (drain, source) if drain <= source else (source, drain)
        key = (model, gate, bulk, nets, parameters["w"] / parameters.get("nf", 1), parameters["l"])
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate, "bulk": bulk,
                           "model": model, "l": parameters["l"], "w": 0.0, "nf": 0,
                           **{area: 0.0 for area in AREAS}}
            order.append(key)
        group = groups[key]
        group["w"] += parameters["w"]
        group["nf"] += int(parameters.get("nf", 1))

        # A finger drawn the other way round brings its drain area to the group's source.
        swapped = drain != group["drain"]
        for area in AREAS:
            side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[area] if swapped else area
            group[side] += parameters.get(area, 0.0)

    out = []
    for item in order:
        if isinstance(item, str):
            out.append(item)
            continue
        group = groups[item]
        out.append(f"{group['name']} {group['drain']} {group['gate']} {group['source']} {group['bulk']} "
                   f"{group['model']} w={group['w']:.6g} l={group['l']:.6g} nf={group['nf']} "
                   + " ".join(f"{area}={group[area]:.6g}" for area in AREAS))
    fingers = sum(group["nf"] for group in groups.values())
    return "\n".join(out) + "\n", fingers, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("target")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.source) as handle:
            text = handle.read()
        if ".subckt" not in text.lower():
            raise MergeError(f"{arguments.source}: no .subckt")
        merged, fingers, devices = merge(text)
        if devices == 0:
            raise MergeError(f"{arguments.source}: no transistor")
    except (OSError, MergeError) as error:
        print(f"merge_fingers.py: {error}", file=sys.stderr)
        return 1
    with open(arguments.target, "w") as handle:
        handle.write(merged)
    print(f"{arguments.target}: {fingers} fingers as {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
