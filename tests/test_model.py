import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))
from model import enc  # noqa: E402

# The bench's file name is the model package's, so it is loaded by path.
specification = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)

TAU = 0.3e-6
CT = 70e-12
BAND = np.logspace(1, 8, 281)  # the .noise sweep of the bench, 40 points a decade


def close(value, expected, tolerance):
    assert value == pytest.approx(expected, rel=tolerance), f"{value:g} against {expected:g}"


def parameters(**changes):
    record = dict(corner="tt", temperature=300.15, ct=CT, white=3e-18, flicker=4e-13, parallel=1e-26,
                  parallel_flicker=2e-22, gain=9.6e12, gain_square=0.0, gain_cube=0.0,
                  integrals=enc.crrc2_integrals(TAU, BAND[0]), slope_factor=2.15, gm_id=18.0,
                  units=40, unit_area=147.0, unit_current=6.4e-6, unit_cgg=0.44e-12,
                  gamma=0.5, input_white=1.8e-18, input_flicker=2.4e-14)
    record.update(changes)
    return enc.Parameters(**record)


# WEIGHTING INTEGRALS

@pytest.mark.parametrize("tau", [0.1e-6, 0.3e-6, 1e-6])
def test_integrals_match_closed_forms_of_crrc2(tau):
    numeric = enc.weighting_integrals(BAND, enc.crrc2_weight(BAND, tau))
    exact = enc.crrc2_integrals(tau, BAND[0])
    for name in ("parallel", "white", "flicker", "parallel_flicker"):
        close(getattr(numeric, name), getattr(exact, name), 0.01)


def test_crrc2_weight_peaks_at_one_in_time():
    # The inverse transform of the weighting is (t / 2 tau)^2 exp(2 - t / tau), whose peak is 1.
    frequency = np.linspace(0, 200 / TAU, 400001)
    weight = enc.crrc2_weight(frequency, TAU) * np.exp(-3j * np.arctan(2 * np.pi * frequency * TAU))
    time = 2 * TAU
    response = 2 * np.trapezoid((weight * np.exp(2j * np.pi * frequency * time)).real, frequency)
    close(response, 1.0, 0.01)


def test_white_integral_falls_with_shaping_time():
    short = enc.crrc2_integrals(0.2e-6, 10.0)
    long = enc.crrc2_integrals(0.4e-6, 10.0)
    close(short.white / long.white, 2.0, 1e-9)
    close(long.parallel / short.parallel, 2.0, 1e-9)


# FITS

def test_series_fit_recovers_white_and_flicker():
    frequency, density = enc.read_spectrum(CASES / "model_series.txt", "inoise_spectrum")
    white, flicker = enc.fit_series(frequency, density ** 2, enc.crrc2_weight(frequency, TAU), CT)
    close(white, 4e-18, 0.01)
    close(flicker, 3e-13, 0.01)


def test_current_fit_recovers_four_parts():
    frequency, density = enc.read_spectrum(CASES / "model_current.txt", "inoise_spectrum")
    parts = enc.fit_current(frequency, density ** 2, enc.crrc2_weight(frequency, TAU), CT)
    for value, expected in zip(parts, (1e-26, 2e-22, 3e-18, 4e-13)):
        close(value, expected, 0.02)


def test_parallel_fit_skips_band_of_series_noise():
    frequency, density = enc.read_spectrum(CASES / "model_current.txt", "inoise_spectrum")
    series = (2 * np.pi * frequency * CT) ** 2 * (3e-18 + 4e-13 / frequency)
    parallel, parallel_flicker = enc.fit_parallel(frequency, density ** 2, series,
                                                  enc.crrc2_weight(frequency, TAU))
    close(parallel, 1e-26, 0.02)
    close(parallel_flicker, 2e-22, 0.02)


def test_parallel_fit_fails_where_series_noise_covers_everything():
    frequency = BAND
    series = np.ones_like(frequency)
    with pytest.raises(enc.ModelError):
        enc.fit_parallel(frequency, 1.05 * series, series, enc.crrc2_weight(frequency, TAU))


# ENC TERMS

def test_white_term_follows_textbook_formula():
    terms = enc.enc_terms(parameters(flicker=0.0, parallel=0.0, parallel_flicker=0.0))
    expected = CT * np.sqrt(3e-18 * np.e ** 4 / (128 * TAU)) / enc.ELECTRON
    close(terms["white"], expected, 1e-9)
    close(terms["total"], expected, 1e-9)
    assert terms["flicker"] == 0 and terms["parallel"] == 0


@pytest.mark.parametrize("model, transistor", [(1300.0, 1200.0), (1100.0, 1200.0)])
def test_error_is_positive_on_both_sides(model, transistor):
    close(enc.enc_error_pct(model, transistor), 100 / 12, 1e-9)


def test_error_needs_a_transistor_figure():
    with pytest.raises(enc.ModelError):
        enc.enc_error_pct(1200.0, 0.0)


# GAIN AND LINEARITY

def test_gain_fit_recovers_curve():
    charges = np.array([5e-15, 20e-15, 40e-15, 60e-15])
    amplitudes = 9.6e12 * charges - 2e26 * charges ** 2 + 1e40 * charges ** 3
    gain, square, cube = enc.fit_gain(charges, amplitudes)
    close(gain, 9.6e12, 1e-6)
    close(square, -2e26, 1e-6)
    close(cube, 1e40, 1e-6)


def test_gain_fit_needs_four_charges():
    with pytest.raises(enc.ModelError):
        enc.fit_gain([10e-15, 30e-15, 60e-15], [0.1, 0.3, 0.6])


@pytest.mark.parametrize("square", [-2e26, 2e26])
def test_inl_takes_the_larger_deviation_of_either_sign(square):
    # For a parabola the ends lie twice as far from the least-squares line as the middle,
    # on the other side, so compression and expansion both give the end deviation.
    model = parameters(gain=9.6e12, gain_square=square)
    span = 59e-15
    largest = np.max(np.abs(enc.amplitude(model, np.linspace(1e-15, 60e-15, 60))))
    expected = abs(square) * span ** 2 / 6 / largest * 100
    close(enc.inl_pct(model), expected, 0.03)


def test_straight_gain_has_no_inl():
    assert enc.inl_pct(parameters()) < 1e-9


# TRADE

def test_trade_returns_model_enc_at_design_point():
    model = parameters(input_white=float(enc.input_white(parameters(), 40 * 6.4e-6)))
    at_design = enc.enc_trade(model, enc.design_area(model), enc.design_current(model))
    close(float(at_design), enc.enc_terms(model)["total"], 1e-9)


def test_trade_white_part_falls_with_current():
    model = parameters(flicker=0.0, input_flicker=0.0, parallel=0.0, parallel_flicker=0.0)
    model.input_white = model.white = float(enc.input_white(model, enc.design_current(model)))
    low, high = enc.enc_trade(model, enc.design_area(model), np.array([1, 4]) * enc.design_current(model))
    close(low / high, 2.0, 1e-9)


# FILES

@pytest.mark.parametrize("name", ["model_garbled.txt", "model_short_row.txt", "no_such_spectrum.txt"])
def test_bad_spectrum_fails(name):
    with pytest.raises(enc.ModelError):
        enc.read_spectrum(CASES / name, "inoise_spectrum")


def test_spectrum_without_the_named_vector_fails():
    with pytest.raises(enc.ModelError):
        enc.read_spectrum(CASES / "model_series.txt", "onoise_spectrum")


def test_parameters_survive_a_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    enc.save_parameters(path, parameters())
    assert enc.load_parameters(path) == parameters()


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps({"corner": "tt"}))
    with pytest.raises(enc.ModelError):
        enc.load_parameters(path)
    with pytest.raises(enc.ModelError):
        enc.load_parameters(tmp_path / "missing.json")


# BENCH

def test_input_capacitance_from_current():
    close(bench.input_capacitance(CASES / "model_capacitance.txt"), 76.9e-12, 1e-6)


def test_input_capacitance_needs_its_file(tmp_path):
    with pytest.raises(enc.ModelError):
        bench.input_capacitance(tmp_path / "capacitance.txt")


def test_flatten_opens_the_inner_cell():
    cells = bench.subcircuits((CASES / "model_flatten.spice").read_text())
    assert bench.flatten(cells, "top") == [
        "Xbias ib vdd vss bias",
        "Xamp in mid ib vdd vss amp",
        "Xfollow mid out ib vdd vss amp",
        "Cw_mid mid vss 50f",
        "Xr out in vss sky130_fd_pr__res_xhigh_po_0p69 l=10",
    ]


def test_flatten_refuses_a_net_clash():
    cells = bench.subcircuits((CASES / "model_flatten.spice").read_text())
    with pytest.raises(bench.BenchError):
        bench.flatten(cells, "clashing")


def test_operating_point_needs_every_value():
    log = "model_op vin 1.04\nmodel_op vx nan\n"
    assert bench.operating_point(log, "vin")["vin"] == 1.04
    with pytest.raises(bench.BenchError):
        bench.operating_point(log, "vin", "vx")
    with pytest.raises(bench.BenchError):
        bench.operating_point(log, "ivddp")


def test_init_without_noisy_resistors_fails(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(bench.BenchError):
        bench.check_init(tmp_path)


def test_failed_simulation_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(bench.BenchError):
        bench.simulate(tmp_path, "broken.sp", "broken deck\nR1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n")


def test_bench_without_its_environment_exits_non_zero(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=ROOT,
                          env={"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr
