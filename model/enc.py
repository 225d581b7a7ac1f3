import json
import os
from dataclasses import asdict, dataclass

import numpy as np
from scipy import optimize

ELECTRON = 1.602176634e-19
BOLTZMANN = 1.380649e-23


class ModelError(Exception):
    pass


@dataclass
class Integrals:
    parallel: float  # int |W|^2 df, s
    white: float  # int (2 pi f)^2 |W|^2 df, 1/s
    flicker: float  # int (2 pi f)^2 |W|^2 / f df, no unit
    parallel_flicker: float  # int |W|^2 / f df, s^2


@dataclass
class Parameters:
    corner: str
    temperature: float  # K
    ct: float  # total input capacitance, F
    white: float  # series white density at the CSA input, V^2/Hz
    flicker: float  # series flicker coefficient, V^2 (density = flicker / f)
    parallel: float  # parallel white density at the CSA input, A^2/Hz
    parallel_flicker: float  # parallel flicker coefficient, A^2 (density = parallel_flicker / f)
    gain: float  # small-signal peak gain, V/C
    gain_square: float  # V/C^2
    gain_cube: float  # V/C^3
    integrals: Integrals
    slope_factor: float
    gm_id: float  # of one input unit, 1/V
    units: int
    unit_area: float  # um^2
    unit_current: float  # A
    unit_cgg: float  # F
    gamma: float  # channel noise coefficient of an input unit, 4 k T gamma / gm
    input_white: float  # input array alone, V^2/Hz
    input_flicker: float  # input array alone, V^2


def save_parameters(path, parameters):
    with open(path, "w") as handle:
        json.dump(asdict(parameters), handle, indent=1)


def load_parameters(path):
    if not os.path.isfile(path):
        raise ModelError(f"missing parameter file {path}")
    try:
        with open(path) as handle:
            record = json.load(handle)
        record["integrals"] = Integrals(**record["integrals"])
        return Parameters(**record)
    except (ValueError, TypeError, KeyError) as error:
        raise ModelError(f"{path}: not a parameter record ({error})") from None


# WRDATA FILES

def read_vectors(path, *required):
    """Vectors by name from ngspice wrdata output written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise ModelError(f"missing file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise ModelError(f"{path}: needs a header line and at least two rows")

    names = lines[0]
    try:
        table = np.array([[float(field) for field in row] for row in lines[1:] if len(row) == len(names)])
    except ValueError:
        raise ModelError(f"{path}: unparsable row") from None
    if table.shape[0] != len(lines) - 1:
        raise ModelError(f"{path}: a row does not have {len(names)} fields")
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: NaN or infinite values")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ModelError(f"{path}: scale {names[0]} does not rise")

    # A complex vector comes as two columns under one name, real part first.
    vectors = {}
    column = 0
    while column < len(names):
        name = names[column]
        if column > 0 and column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1
    for name in required:
        if name not in vectors:
            raise ModelError(f"{path}: missing vector {name}")
    return vectors


def read_spectrum(path, name):
    """Frequency and a positive density from a .noise or .ac wrdata file."""
    vectors = read_vectors(path, "frequency", name)
    frequency, values = vectors["frequency"], np.abs(vectors[name])
    if frequency[0] <= 0:
        raise ModelError(f"{path}: frequency must be positive")
    if np.any(values <= 0):
        raise ModelError(f"{path}: {name} is not positive everywhere")
    return frequency, values


# WEIGHTING INTEGRALS

def log_trapezoid(frequency, integrand):
    """int integrand df, taken in ln f, where a sweep of constant points per decade is even."""
    return float(np.trapezoid(integrand * frequency, np.log(frequency)))


def weighting_integrals(frequency, weight):
    """Integrals of the charge weighting W(f), the output for a unit charge over the peak gain."""
    omega = 2 * np.pi * frequency
    power = np.abs(weight) ** 2
    return Integrals(parallel=log_trapezoid(frequency, power),
                     white=log_trapezoid(frequency, omega ** 2 * power),
                     flicker=log_trapezoid(frequency, omega ** 2 * power / frequency),
                     parallel_flicker=log_trapezoid(frequency, power / frequency))


def crrc2_weight(frequency, tau):
    """Weighting of an ideal CR-RC^2 shaper with equal time constants, peak of 1 at 2 tau."""
    x = 2 * np.pi * frequency * tau
    return np.e ** 2 * tau / 2 / (1 + x ** 2) ** 1.5


def crrc2_integrals(tau, low):
    """Closed forms of the integrals for crrc2_weight, from frequency low upward.

    The ideal shaper passes DC, so a parallel 1/f density diverges without the lower limit.
    The other three are taken over all frequencies and differ from the band by far less than 1 %.
    """
    e4 = np.e ** 4
    u = (2 * np.pi * low * tau) ** 2
    parallel_flicker = e4 * tau ** 2 / 8 * (np.log((1 + u) / u) - 1 / (1 + u) - 1 / (2 * (1 + u) ** 2))
    return Integrals(parallel=3 * e4 * tau / 128, white=e4 / (128 * tau), flicker=e4 / 16,
                     parallel_flicker=parallel_flicker)


# FITS

def fit_terms(frequency, density, basis, kernel):
    """Non-negative coefficients c of density ~ sum c_k basis_k.

    Each point's relative misfit is weighted by its share of the ENC integral,
    density times kernel, so the fit follows the band that the shaper passes.
    """
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if frequency.size < len(basis) + 1 or density.shape != frequency.shape:
        raise ModelError("too few spectrum points for the fit")
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise ModelError("spectrum density must be positive and finite")

    share = density * kernel * frequency * np.gradient(np.log(frequency))
    share = share / share.sum()
    root = np.sqrt(share)
    rows = np.column_stack([function(frequency) for function in basis]) * (root / density)[:, None]

    # Columns are scaled to unit length first, since their sizes differ by decades.
    scale = np.linalg.norm(rows, axis=0)
    if np.any(scale == 0):
        raise ModelError("a fit term vanishes over the spectrum")
    solution, _ = optimize.nnls(rows / scale, root)
    return solution / scale


def fit_series(frequency, density, weight, ct):
    """White and flicker parts of a series voltage density S(f) = white + flicker / f, V^2/Hz."""
    kernel = (2 * np.pi * frequency * ct) ** 2 * np.abs(weight) ** 2
    white, flicker = fit_terms(frequency, density, [np.ones_like, np.reciprocal], kernel)
    return white, flicker


def fit_current(frequency, density, weight, ct):
    """Parallel white and flicker, and series white and flicker parts of an input current density.

    density ~ parallel + parallel_flicker / f + (2 pi f Ct)^2 (white + flicker / f), in A^2/Hz.
    """
    basis = [np.ones_like, np.reciprocal,
             lambda f: (2 * np.pi * f * ct) ** 2, lambda f: (2 * np.pi * ct) ** 2 * f]
    return tuple(fit_terms(frequency, density, basis, np.abs(weight) ** 2))


def fit_parallel(frequency, total, series, weight, share=0.3):
    """Parallel white and flicker parts of a total input current density less its series part.

    Only the band where the series part stays below a share of the total is used, since the
    difference of two near-equal densities is no measurement.
    """
    quiet = series < share * total
    if np.count_nonzero(quiet) < 3:
        raise ModelError("no band where the parallel noise shows in the CSA's input noise")
    return tuple(fit_terms(frequency[quiet], total[quiet] - series[quiet], [np.ones_like, np.reciprocal],
                           np.abs(weight[quiet]) ** 2))


# ENC

def enc_terms(parameters):
    """ENC in electrons of the white-series, flicker and parallel terms, and their root sum.

    The weighting integrals already carry the gain, as W is the transfer over the peak gain.
    """
    integrals = parameters.integrals
    ct = parameters.ct
    squares = {
        "white": ct ** 2 * parameters.white * integrals.white,
        "flicker": ct ** 2 * parameters.flicker * integrals.flicker
        + parameters.parallel_flicker * integrals.parallel_flicker,
        "parallel": parameters.parallel * integrals.parallel,
    }
    terms = {name: np.sqrt(value) / ELECTRON for name, value in squares.items()}
    terms["total"] = np.sqrt(sum(squares.values())) / ELECTRON
    return terms


def enc_error_pct(model, transistor):
    if transistor <= 0:
        raise ModelError(f"transistor ENC {transistor:g} e is not positive")
    return abs(model - transistor) / transistor * 100


# GAIN AND LINEARITY

def fit_gain(charges, amplitudes):
    """Peak amplitude a(Q) = g1 Q + g2 Q^2 + g3 Q^3, through the origin, from at least four charges."""
    charges = np.asarray(charges, float)
    amplitudes = np.asarray(amplitudes, float)
    if charges.size < 4 or charges.shape != amplitudes.shape:
        raise ModelError("the gain curve needs at least four charges")
    if np.any(charges <= 0) or np.any(amplitudes <= 0):
        raise ModelError("charges and amplitudes must be positive")
    # The fit runs in fC, since powers of charges in coulombs span more than the solver resolves.
    unit = 1e-15
    scaled = charges / unit
    matrix = np.column_stack([scaled, scaled ** 2, scaled ** 3])
    coefficients, *_ = np.linalg.lstsq(matrix, amplitudes, rcond=None)
    return tuple(float(value) / unit ** power for power, value in enumerate(coefficients, start=1))


def amplitude(parameters, charge):
    return parameters.gain * charge + parameters.gain_square * charge ** 2 + parameters.gain_cube * charge ** 3


def inl_pct(parameters, low=1e-15, high=60e-15, points=60):
    """Largest distance of the gain curve from its least-squares line, share of the largest amplitude."""
    charges = np.linspace(low, high, points)
    amplitudes = amplitude(parameters, charges)
    slope, offset = np.polyfit(charges, amplitudes, 1)
    deviation = amplitudes - (slope * charges + offset)
    return float(np.max(np.abs(deviation)) / np.max(np.abs(amplitudes)) * 100)


# WEAK-INVERSION TRADE
# Low-Power Amplifier for Readout Interface of Semiconductor Scintillator, Section II.B: at a
# fixed shaping time the input device's white noise goes as n kT / (gm) with gm = I / (n UT), its
# flicker as 1 / Cg, and the rest of the series and parallel noise does not follow the device.

def thermal_voltage(parameters):
    return BOLTZMANN * parameters.temperature / ELECTRON


def slope_factor(gm_id, temperature):
    return ELECTRON / (BOLTZMANN * temperature * gm_id)


def input_white(parameters, current):
    """Series white density of the input array, 4 k T gamma / gm with gm = I / (n UT) in weak inversion."""
    gm = current / (parameters.slope_factor * thermal_voltage(parameters))
    return 4 * BOLTZMANN * parameters.temperature * parameters.gamma / gm


def design_area(parameters):
    return parameters.units * parameters.unit_area


def design_current(parameters):
    return parameters.units * parameters.unit_current


def trade_terms(parameters, area, current):
    """Model ENC terms in electrons with the input array scaled to a gate area (um^2) and a branch current (A)."""
    area = np.asarray(area, float)
    current = np.asarray(current, float)
    ratio = area / design_area(parameters)
    gate = parameters.units * parameters.unit_cgg
    ct = parameters.ct + gate * (ratio - 1)

    rest_white = max(parameters.white - parameters.input_white, 0.0)
    rest_flicker = max(parameters.flicker - parameters.input_flicker, 0.0)
    white = input_white(parameters, current) + rest_white
    flicker = parameters.input_flicker / ratio + rest_flicker

    integrals = parameters.integrals
    squares = {
        "white": ct ** 2 * white * integrals.white,
        "flicker": ct ** 2 * flicker * integrals.flicker
        + parameters.parallel_flicker * integrals.parallel_flicker,
        "parallel": parameters.parallel * integrals.parallel,
    }
    shape = np.broadcast(ratio, current).shape
    squares = {name: np.broadcast_to(value, shape) for name, value in squares.items()}
    terms = {name: np.sqrt(value) / ELECTRON for name, value in squares.items()}
    terms["total"] = np.sqrt(sum(squares.values())) / ELECTRON
    return terms


def enc_trade(parameters, area, current):
    return trade_terms(parameters, area, current)["total"]
