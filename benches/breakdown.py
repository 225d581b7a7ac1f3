import os
import re
import sys
from pathlib import Path

# A source's integrated noise is rms volts, so shares add as squares. Terms that
# add to less or more than this share of the total mean that a source was lost
# or counted twice.
SUM_LOW, SUM_HIGH = 95.0, 105.0

MOS_TERM = re.compile(r"^m\.(?P<device>.+)\.msky130_fd_pr__\w+?_01v8(?:\.(?P<part>\w+))?$")
RES_PART = re.compile(r"^(?P<source>.+?)_(?P<part>1overf|thermal)$")
KIT_BODY = re.compile(r"\.x\d+\.r\w+$")  # end and body pieces inside a kit resistor

CORE = "xslice.xcsa.xcore."

# GROUPS
# First match wins. Paths are below the channel instance.
GROUPS = [
    (r"xslice\.xcsa\.x(load|lcas)$", "csa_load"),
    (r"xslice\.xcsa\.x(loadr|lcasr)$", "vref_replica"),
    (r"xslice\.xcsa\.x(rf|cf)[npqc]$", "bias_filters"),
    (r"xslice\.xcsa\.x(nref|np\d|pfd|pfm|nfd|rnfd|pb\d|pc0|cb\d)$", "csa_mirrors"),
    (r"xslice\.xcsa\.xm[fn]\w*$", "feedback"),
    (r"xslice\.xcsa\.xdrv\.", "copy_driver"),
    (r"xslice\.xcsa\.", "csa_rest"),
    (r"xslice\.xpz\.xamp\.xin[12]$", "pz_pair"),
    (r"xslice\.xpz\.xamp\.xld[12]$", "pz_load"),
    (r"xslice\.xpz\.xamp\.", "pz_opamp_rest"),
    (r"xslice\.xpz\.xr2$", "r2"),
    (r"xslice\.xshaper\.xamp1\.xin[12]$", "int1_pair"),
    (r"xslice\.xshaper\.xamp1\.xld[12]$", "int1_load"),
    (r"xslice\.xshaper\.xamp1\.", "int1_opamp_rest"),
    (r"xslice\.xshaper\.xamp2\.xin[12]$", "int2_pair"),
    (r"xslice\.xshaper\.xamp2\.xld[12]$", "int2_load"),
    (r"xslice\.xshaper\.xamp2\.", "int2_opamp_rest"),
    (r"xslice\.xshaper\.xrin3$", "rin3"),
    (r"xslice\.xshaper\.xr3$", "r3"),
    (r"xslice\.xshaper\.xrin4$", "rin4"),
    (r"xslice\.xshaper\.xr4$", "r4"),
    (r"xslice\.xbuffer\.", "buffer"),
    (r"xslice\.xinject\.", "test_inject"),
    (r"x(bias|tap)\.", "bias_cell"),
    (r"rshot", "dark_current"),
]


class BreakdownError(Exception):
    pass


# RAW FILE

def read_raw(path):
    """Variable names and values of a one-point ASCII raw file."""
    if not os.path.isfile(path):
        raise BreakdownError(f"missing file {path}")
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise BreakdownError(f"{path}: not an ASCII raw file") from None
    if points != 1:
        raise BreakdownError(f"{path}: {points} points, a summary has one")

    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2:
            raise BreakdownError(f"{path}: unparsable variable line {line.strip()!r}")
        names.append(fields[1])

    fields = " ".join(lines[values_at:]).split()
    if not fields:
        raise BreakdownError(f"{path}: no values")
    try:
        values = [float(field) for field in fields[1:]]  # the first field is the point's index
    except ValueError:
        raise BreakdownError(f"{path}: unparsable value among {fields[:4]}") from None
    if len(values) != len(names) or len(names) != count:
        raise BreakdownError(f"{path}: {len(values)} values for {len(names)} of {count} variables")
    return dict(zip(names, values))


# SOURCES

def sources(variables):
    """Total and each source's integrated noise with its flicker part, each source counted once."""
    total = None
    totals, parts = {}, {}
    for name, value in variables.items():
        match = re.fullmatch(r"v\((onoise_total.*)\)", name)
        if not match:
            continue
        if not value >= 0:
            raise BreakdownError(f"{name} is {value}")
        key = match[1]
        if key == "onoise_total":
            total = value
            continue

        if key.startswith("onoise_total."):
            term = MOS_TERM.match(key[len("onoise_total."):])
            if not term:
                raise BreakdownError(f"unknown noise term {name}")
            source, part = term["device"], term["part"]
        elif key.startswith("onoise_total_"):
            element = key[len("onoise_total_"):]
            piece = RES_PART.match(element)
            source, part = (piece["source"], piece["part"]) if piece else (element, None)
        else:
            raise BreakdownError(f"unknown noise term {name}")

        if part is None:
            totals[source] = value
        else:
            parts.setdefault(source, {})[part] = value

    if total is None:
        raise BreakdownError("no onoise_total in the summary")
    if total <= 0:
        raise BreakdownError("onoise_total is zero")

    # A listed total stands for its parts. Only a source without one is summed from them.
    result = {}
    for source in set(totals) | set(parts):
        pieces = parts.get(source, {})
        power = totals[source] ** 2 if source in totals else sum(v ** 2 for v in pieces.values())
        result[source] = (power, pieces.get("1overf", 0.0) ** 2)
    return total, result


def device_of(source):
    """Instance path below the channel, with a kit resistor's inner pieces folded into it."""
    path = source[2:] if source.startswith("r.") else source
    path = KIT_BODY.sub("", path)
    return path[len("xch."):] if path.startswith("xch.") else path


# CORE DEVICES

def core_roles(netlist):
    """Role of each device of the csa_core subcircuit, from the nets that it joins."""
    roles = {}
    inside = False
    for line in netlist.splitlines():
        fields = line.split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt":
            inside = len(fields) > 1 and fields[1] == "csa_core"
            continue
        if word == ".ends":
            inside = False
            continue
        if not inside or word[0] != "x":
            continue
        model = next((field for field in fields[1:] if field.startswith("sky130_fd_pr__")), "")
        nets = fields[1:fields.index(model)] if model else []
        roles[word] = core_role(model, nets)
    if not roles:
        raise BreakdownError("no csa_core subcircuit in the cell netlist")
    return roles


def core_role(model, nets):
    if "res_" in model:
        return "degeneration" if "sf" in nets[:2] else "vref_replica" if "sfr" in nets[:2] else "core_rest"
    if len(nets) != 4:
        return "core_rest"
    drain, gate, source, _ = nets
    channel = {drain, source}
    if set(nets) == {"vddp"}:
        return "core_dummies"
    if "pfet" in model:
        return "input_array" if gate == "in" else "vref_replica" if gate == "vref" else "core_rest"
    if gate == "vbn":
        return "folding_source" if "x" in channel else "vref_replica"
    if gate == "vbc":
        return "cascode" if "outn" in channel else "vref_replica"
    return "core_rest"


def group_of(device, roles):
    if device.startswith(CORE):
        instance = device[len(CORE):].split(".")[0]
        if instance not in roles:
            raise BreakdownError(f"{device}: no such device in csa_core")
        return roles[instance]
    for pattern, group in GROUPS:
        if re.match(pattern, device):
            return group
    return "rest"


# SHARES

def shares(total, terms, roles):
    """Share of the output noise power in % for every group, with its flicker part."""
    groups = {}
    for source, (power, flicker) in terms.items():
        group = group_of(device_of(source), roles)
        summed = groups.setdefault(group, [0.0, 0.0])
        summed[0] += power
        summed[1] += flicker
    scale = 100.0 / total ** 2
    table = {group: (power * scale, flicker * scale) for group, (power, flicker) in groups.items()}
    counted = sum(share for share, _ in table.values())
    if not SUM_LOW <= counted <= SUM_HIGH:
        raise BreakdownError(f"the terms add to {counted:.1f} % of the total's power")
    return table, counted


def main():
    try:
        directory = os.environ.get("SIGNOFF_DIR")
        if not directory:
            raise BreakdownError("SIGNOFF_DIR is not set")
        netlist = Path(directory) / "cells.spice"
        if not netlist.is_file():
            raise BreakdownError(f"missing file {netlist}")
        roles = core_roles(netlist.read_text())
        total, terms = sources(read_raw(Path(directory) / "noise_terms.raw"))
        table, counted = shares(total, terms, roles)
    except BreakdownError as error:
        print(f"breakdown.py: {error}", file=sys.stderr)
        return 1

    print(f"total_uv = {total * 1e6:.6g}")
    print(f"shares_sum_pct = {counted:.4g}")
    for group, (share, flicker) in sorted(table.items(), key=lambda item: -item[1][0]):
        print(f"{group}_pct = {share:.4g}")
        if flicker > 0:
            print(f"{group}_flicker_pct = {flicker:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
