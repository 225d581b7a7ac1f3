import os
from pathlib import Path


def models_folder():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"


def header(fet, res, cap, rescap, temp, vdd):
    models = models_folder()
    continuous = models / "continuous"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in (f"parameters_fet_{fet}", f"parameters_res_{res}", f"parameters_cap_{cap}", "models_global",
                 "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {continuous / name}.spice")
    lines.append(f".include {models / 'corners' / fet}.spice")
    lines.append(f".include {models / 'corners' / fet / 'specialized_cells.spice'}")
    lines.append(f".include {models / 'rescap' / f'res_{rescap}__cap_{rescap}.spice'}")
    lines.append(f".include {models / 'rescap' / f'res_{rescap}__cap_{rescap}__lin.spice'}")
    lines += [f".temp {temp}", f".param vdd={vdd}", f".param vddp={vdd}"]
    return "\n".join(lines)


def logical_lines(text):
    """Netlist lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def init_problem(folder):
    """What is wrong with the start-up lines that signoff gives a command's own runs, or None."""
    init = Path(os.environ.get("SPICE_USERINIT_DIR", folder)) / ".spiceinit"
    if not init.is_file():
        return f"no .spiceinit at {init}"
    lines = [line.strip() for line in init.read_text().splitlines()]
    for needed in ("set num_threads=1", "set enable_noisy_r"):
        if needed not in lines:
            return f"{init} lacks '{needed}'"
    return None
