#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import kit  # noqa: E402
import measure  # noqa: E402
from model import enc  # noqa: E402

SPICE = ROOT / "spice"
PARENTS = ["csa.spice", "pz_stage.spice", "shaper.spice"]
NOISE_DECK = ROOT / "benches" / "noise.sp"
NODESET = ROOT / "benches" / "nodeset.inc"

IDARK = 10e-12
SWEEP = "dec 40 10 100meg"
CHARGES = [5e-15, 20e-15, 40e-15, 60e-15]
SPACING = 10e-6
HOLD = "1"  # F, an AC short that leaves the operating point alone
RELEASE = "1e-18"
OP_PREFIX = "model_op"


class BenchError(Exception):
    pass


# NETLIST

def element_nodes(fields):
    """Indices of the node fields of an element line."""
    if fields[0][0].lower() == "x":
        plain = [index for index, field in enumerate(fields) if "=" not in field]
        return plain[1:-1]
    return [1, 2]


def subcircuits(text):
    cells = {}
    name = None
    for line in kit.logical_lines(text):
        fields = line.split(";")[0].split("$")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            name = fields[1].lower()
            ports = [field.lower() for field in fields[2:] if "=" not in field]
            body = []
        elif keyword == ".ends":
            cells[name] = (ports, body)
            name = None
        elif name is not None:
            body.append(fields)
    return cells


def flatten(cells, top):
    """Element lines of top, with every instance of another cell of the file opened in place.

    Nets inside an opened cell keep their own names, so the decks reach v1 and
    pz as top-level nets.
    """
    ports, body = cells[top]
    own_nets = set(ports)
    for fields in body:
        own_nets.update(fields[index].lower() for index in element_nodes(fields))

    lines = []
    for fields in body:
        plain = [field for field in fields if "=" not in field]
        cell = plain[-1].lower()
        if fields[0][0].lower() != "x" or cell not in cells:
            lines.append(" ".join(fields))
            continue
        child_ports, _ = cells[cell]
        nets = [fields[index] for index in element_nodes(fields)]
        mapping = dict(zip(child_ports, nets))
        for child in flatten(cells, cell):
            child_fields = child.split()
            for index in element_nodes(child_fields):
                net = child_fields[index].lower()
                if net in mapping:
                    child_fields[index] = mapping[net]
                elif net in own_nets:
                    raise BenchError(f"net {net} of {cell} clashes with a net of {top}")
            lines.append(" ".join(child_fields))
    return lines


def channel_blocks():
    """The channel's instances and wire loads at the top level, and the instances opened for it."""
    cells = subcircuits((SPICE / "channel.spice").read_text() + (SPICE / "slice.spice").read_text())
    if "channel" not in cells:
        raise BenchError("spice/channel.spice has no channel subcircuit")
    _, body = cells["channel"]
    opened = [fields[0].lower() for fields in body
              if fields[0][0].lower() == "x" and [field for field in fields if "=" not in field][-1].lower() in cells]
    return flatten(cells, "channel"), opened


def nodesets(opened):
    """The benches' operating-point guesses, renamed for the opened channel."""
    prefixes = [f"xch.{instance}." for instance in opened] + ["xch."]
    lines = []
    for line in NODESET.read_text().splitlines():
        for prefix in prefixes:
            line = line.replace(f"v({prefix}", "v(")
        lines.append(line)
    return "\n".join(lines)


def input_units():
    """Count, size and replica count of the input array in spice/csa_core.spice."""
    cells = subcircuits((SPICE / "csa_core.spice").read_text())
    if "csa_core" not in cells:
        raise BenchError("spice/csa_core.spice has no csa_core subcircuit")
    ports, body = cells["csa_core"]
    units = [fields for fields in body if fields[0][0].lower() == "x" and fields[2].lower() == "in"]
    replicas = [fields for fields in body if fields[0][0].lower() == "x" and fields[2].lower() == "vref"]
    if not units or not replicas:
        raise BenchError("no input unit or no vref replica in csa_core")
    return units[0], len(units), len(replicas)


def unit_area(fields):
    values = dict(field.lower().split("=", 1) for field in fields if "=" in field)
    return float(values["w"]) * float(values["l"])


# DECKS

def charge_source():
    points = ["0 0"]
    for number, charge in enumerate(CHARGES):
        start = 2e-6 + number * SPACING
        level = charge / 30e-9
        points += [f"{start:.4g} 0", f"{start + 10e-9:.6g} {level:.6g}",
                   f"{start + 30e-9:.6g} {level:.6g}", f"{start + 40e-9:.6g} 0"]
    return "Iq nq vss dc 0 ac 0 pwl(" + " ".join(points) + ")"


def blocks_deck(header, cells, parents, blocks, guesses):
    stop = 2e-6 + len(CHARGES) * SPACING
    return "\n".join([
        "model bench: noise, input capacitance, transfer and gain of the channel blocks",
        f".include {header}",
        cells,
        parents,
        guesses,
        "",
        "* CHANNEL BLOCKS",
        *blocks,
        "",
        "Vdd vdd 0 {vdd}",
        "Vddp vddp 0 {vddp}",
        "Vss vss 0 0",
        "Cdet in vss 50p",
        f"Idark in vss {IDARK}",
        "Vq in nq 0",
        charge_source(),
        "Rcal cal vss 50",
        "Rtest test vss 1k",
        "Cload out vss 10p",
        "",
        "* AC HOLDS",
        "* A held input breaks the CSA loop in AC only, so .noise refers its whole output noise",
        "* to a series source. A held v1 isolates the later stages from the CSA.",
        f"Chin in nhin {RELEASE}",
        "Vhin nhin vss dc 0 ac 0",
        f"Chv1 v1 nhv1 {RELEASE}",
        "Vhv1 nhv1 vss dc 0 ac 0",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "if $?enable_noisy_r",
        "  echo model_init noisy_resistors",
        "end",
        "op",
        "let vin = v(in)",
        "let vx = v(xcsa.xcore.x)",
        "let ivddp = abs(i(vddp))",
        *[f"echo {OP_PREFIX} {name} $&{name}" for name in ("vin", "vx", "ivddp")],
        "",
        "* CSA series noise",
        f"alter @chin[capacitance] = {HOLD}",
        "alter @vhin[acmag] = 1",
        f"noise v(v1) vhin {SWEEP}",
        "setplot noise1",
        "wrdata series.txt inoise_spectrum",
        "",
        "* input capacitance",
        f"alter @chv1[capacitance] = {HOLD}",
        "ac dec 10 1k 1meg",
        "let ihin = i(vhin)",
        "wrdata capacitance.txt ihin",
        "alter @vhin[acmag] = 0",
        f"alter @chin[capacitance] = {RELEASE}",
        f"alter @chv1[capacitance] = {RELEASE}",
        "",
        "* CSA closed loop on 50 pF",
        "alter @iq[acmag] = 1",
        f"ac {SWEEP}",
        "let csa = v(v1)",
        "wrdata csa_ac.txt csa",
        f"noise v(v1) iq {SWEEP}",
        "setplot noise3",
        "wrdata csa_noise.txt inoise_spectrum",
        "alter @iq[acmag] = 0",
        "",
        "* later stages",
        f"alter @chv1[capacitance] = {HOLD}",
        "alter @vhv1[acmag] = 1",
        f"ac {SWEEP}",
        "let later = v(out)",
        "wrdata later_ac.txt later",
        f"noise v(out) vhv1 {SWEEP}",
        "setplot noise5",
        "wrdata later_noise.txt onoise_spectrum",
        "alter @vhv1[acmag] = 0",
        f"alter @chv1[capacitance] = {RELEASE}",
        "",
        "* gain curve",
        "save v(out) i(vq)",
        f"tran 5n {stop:.4g}",
        "let out = v(out)",
        "let iin = i(vq)",
        "wrdata gain.txt out iin",
        ".endc",
        ".end",
        "",
    ])


def unit_deck(header, unit, current, vgate, vdrain):
    """One input unit at its share of the array current, its drain at the folding-node level."""
    sizes = " ".join(field for field in unit if "=" in field)
    device = "@m.xunit.msky130_fd_pr__pfet_01v8"
    return "\n".join([
        "model bench: one input unit",
        f".include {header}",
        "Vs s 0 {vddp}",
        f"Vdref ndref 0 {vdrain:.6g}",
        "* The loop sets the gate for the forced current and is opened in AC by its 1 F filter.",
        "Eloop nloop 0 d ndref 1000",
        "Rloop nloop g 1g",
        "Cloop g 0 1",
        "Vgac g gx dc 0 ac 1",
        f"Id d 0 {current:.6g}",
        f"Xunit d gx s s sky130_fd_pr__pfet_01v8 {sizes}",
        f".nodeset v(g)={vgate:.6g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        f"let gm = {device}[gm]",
        f"let id = abs({device}[id])",
        f"let cgg = {device}[cgg]",
        "let vd = v(d)",
        *[f"echo {OP_PREFIX} {name} $&{name}" for name in ("gm", "id", "cgg", "vd")],
        f"noise v(d) vgac {SWEEP}",
        "setplot noise1",
        "wrdata unit.txt inoise_spectrum",
        ".endc",
        ".end",
        "",
    ])


def transistor_deck(header, cells):
    """benches/noise.sp with the corner's models and cells, its includes made absolute."""
    title, *body = NOISE_DECK.read_text().splitlines()
    lines = [title, f".include {header}", cells]
    for line in body:
        fields = line.split()
        if fields and fields[0].lower() == ".include" and not os.path.isabs(fields[1]):
            line = f".include {ROOT / fields[1]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


# RUNS

def simulate(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    run = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / (Path(name).stem + ".log")).write_text(log)
    # ngspice exits 0 after a failed control line, and a missing vector is only a warning.
    failed = [line for line in log.splitlines()
              if "error" in line.lower() or line.lower().startswith("warning from checkvalid")]
    if run.returncode != 0 or failed:
        raise BenchError(f"{folder / name}: ngspice failed: {failed[0] if failed else run.returncode}")
    return log


def operating_point(log, *names):
    values = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == OP_PREFIX:
            values[fields[1]] = float(fields[2])
    for name in names:
        if name not in values or not np.isfinite(values[name]):
            raise BenchError(f"operating point lacks {name}")
    return values


def check_init(folder):
    problem = kit.init_problem(folder)
    if problem:
        raise BenchError(problem)


def same_grid(*frequencies):
    for other in frequencies[1:]:
        if other.shape != frequencies[0].shape or not np.allclose(other, frequencies[0], rtol=1e-9):
            raise BenchError("spectra are not on one frequency grid")
    return frequencies[0]


def input_capacitance(path):
    """Total input capacitance from the current of a 1 V AC source on the input, v1 held."""
    vectors = enc.read_vectors(path, "frequency", "ihin")
    frequency, current = vectors["frequency"], vectors["ihin"]
    band = (frequency >= 1e4) & (frequency <= 1e5)
    if not np.iscomplexobj(current) or not np.any(band):
        raise BenchError(f"{path} has no complex current between 10 kHz and 100 kHz")
    return float(np.median(np.abs(current.imag[band]) / (2 * np.pi * frequency[band])))


def gain_curve(directory):
    data = measure.load(directory, "gain.txt", "out", "iin")
    pulses = measure.find_pulses(data["time"], data["iin"])
    measure.expect_count(pulses, len(CHARGES))
    responses = measure.pulse_responses(data["time"], data["out"], pulses, measure.NEGATIVE)
    return enc.fit_gain([pulse.charge for pulse in pulses], [item.amplitude for item in responses])


def fit_parameters(directory, unit_folder, unit, units, unit_op, temperature, corner):
    frequency, series = enc.read_spectrum(directory / "series.txt", "inoise_spectrum")
    _, csa_total = enc.read_spectrum(directory / "csa_noise.txt", "inoise_spectrum")
    _, csa_transfer = enc.read_spectrum(directory / "csa_ac.txt", "csa")
    _, later_transfer = enc.read_spectrum(directory / "later_ac.txt", "later")
    _, later_noise = enc.read_spectrum(directory / "later_noise.txt", "onoise_spectrum")
    unit_frequency, unit_noise = enc.read_spectrum(unit_folder / "unit.txt", "inoise_spectrum")
    same_grid(frequency, *[enc.read_vectors(directory / name, "frequency")["frequency"]
                           for name in ("csa_noise.txt", "csa_ac.txt", "later_ac.txt", "later_noise.txt")],
              unit_frequency)

    ct = input_capacitance(directory / "capacitance.txt")
    gain, gain_square, gain_cube = gain_curve(directory)
    transfer = csa_transfer * later_transfer
    weight = transfer / gain

    # CSA series noise, the later stages referred to the CSA input as a current, and the parallel rest
    csa_white, csa_flicker = enc.fit_series(frequency, series ** 2, weight, ct)
    later_parallel, later_parallel_flicker, later_white, later_flicker = enc.fit_current(
        frequency, later_noise ** 2 / np.abs(transfer) ** 2, weight, ct)
    csa_parallel, csa_parallel_flicker = enc.fit_parallel(
        frequency, csa_total ** 2, (2 * np.pi * frequency * ct * series) ** 2, weight)

    # Input array, its gm in weak inversion with the simulated slope factor
    gm_id = unit_op["gm"] / unit_op["id"]
    unit_white, unit_flicker = enc.fit_series(frequency, unit_noise ** 2, weight, ct)
    gamma = unit_white * unit_op["gm"] / (4 * enc.BOLTZMANN * temperature)

    parameters = enc.Parameters(
        corner=corner, temperature=temperature, ct=ct,
        white=csa_white + later_white, flicker=csa_flicker + later_flicker,
        parallel=2 * enc.ELECTRON * IDARK + csa_parallel + later_parallel,
        parallel_flicker=csa_parallel_flicker + later_parallel_flicker,
        gain=gain, gain_square=gain_square, gain_cube=gain_cube,
        integrals=enc.weighting_integrals(frequency, weight),
        slope_factor=enc.slope_factor(gm_id, temperature), gm_id=gm_id,
        units=units, unit_area=unit_area(unit), unit_current=unit_op["id"], unit_cgg=unit_op["cgg"],
        gamma=gamma, input_white=0.0, input_flicker=unit_flicker / units)
    parameters.input_white = float(enc.input_white(parameters, enc.design_current(parameters)))
    parts = {"csa_white": csa_white, "csa_flicker": csa_flicker, "csa_parallel": csa_parallel,
             "csa_parallel_flicker": csa_parallel_flicker, "later_white": later_white,
             "later_flicker": later_flicker, "later_parallel": later_parallel,
             "later_parallel_flicker": later_parallel_flicker, "unit_white": unit_white,
             "unit_flicker": unit_flicker}
    return parameters, parts


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        directory = Path(os.environ["SIGNOFF_DIR"])
        temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        sys.exit(f"model: {missing.args[0]} is not set")
    except ValueError:
        sys.exit("model: SIGNOFF_TEMP is not a number")

    try:
        check_init(directory)
        cells = Path(netlist).read_text()
        parents = "".join((SPICE / name).read_text() for name in PARENTS)
        blocks, opened = channel_blocks()
        unit, units, replicas = input_units()

        log = simulate(directory, "blocks.sp",
                       blocks_deck(header, cells, parents, blocks, nodesets(opened)))
        if "model_init noisy_resistors" not in log:
            raise BenchError("the blocks deck ran without enable_noisy_r")
        block_op = operating_point(log, "vin", "vx", "ivddp")

        # Every unit of the array and its vref replica carries the same current from vddp.
        unit_current = block_op["ivddp"] / (units + replicas)
        unit_folder = directory / "unit"
        log = simulate(unit_folder, "unit.sp",
                       unit_deck(header, unit, unit_current, block_op["vin"], block_op["vx"]))
        unit_op = operating_point(log, "gm", "id", "cgg", "vd")
        if abs(unit_op["id"] / unit_current - 1) > 1e-3:
            raise BenchError(f"unit deck carries {unit_op['id']:g} A, not {unit_current:g} A")

        transistor_folder = directory / "transistor"
        simulate(transistor_folder, "noise.sp", transistor_deck(header, cells))
        transistor = measure.measure_noise(str(transistor_folder))["enc_e"]

        parameters, parts = fit_parameters(directory, unit_folder, unit, units, unit_op, temperature, corner)
        enc.save_parameters(directory / "model_parameters.json", parameters)
        terms = enc.enc_terms(parameters)
        figures = {
            "enc_error_pct": enc.enc_error_pct(terms["total"], transistor),
            "enc_model_e": terms["total"],
            "enc_transistor_e": transistor,
            "enc_white_e": terms["white"],
            "enc_flicker_e": terms["flicker"],
            "enc_parallel_e": terms["parallel"],
            "gain_mv_fc": parameters.gain * 1e-12,
            "inl_pct": enc.inl_pct(parameters),
            "slope_factor": parameters.slope_factor,
            "gm_id_per_v": parameters.gm_id,
            "ct_pf": parameters.ct * 1e12,
        }
        for name, value in figures.items():
            if not np.isfinite(value):
                raise BenchError(f"{name} is not finite")
    except (OSError, BenchError, enc.ModelError, measure.MeasureError) as error:
        sys.exit(f"model: {error}")

    with open(directory / "model_parts.txt", "w") as handle:
        for name, value in parts.items():
            handle.write(f"{name} = {value:.6g}\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
