"""Column model fit tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import model_fit  # noqa: E402
from measure import MeasureError  # noqa: E402


# Sense node

def ramp(c0, c1, vq, current, v_start, time):
    """Sense node discharged by a constant current on C(v) = c0 + c1 (v - vq), solved in closed form."""
    charge = c0 * (v_start - vq) + 0.5 * c1 * (v_start - vq) ** 2 - current * time
    if c1 == 0:
        return vq + charge / c0
    return vq + (-c0 + np.sqrt(c0 * c0 + 2 * c1 * charge)) / c1


@pytest.mark.parametrize("c1", [0.0, -0.4e-15, 0.4e-15])
def test_capacitance_of_a_known_ramp(c1):
    time = np.linspace(0, 50e-6, 5001)
    vsense = ramp(11e-15, c1, 0.85, 100e-12, 1.07, time)
    fit = model_fit.capacitance(time, vsense, 100e-12, 1e-6, 49e-6)
    assert fit["c0"] + fit["c1"] * (0.85 - fit["vq"]) == pytest.approx(11e-15, rel=2e-3)
    assert fit["c1"] == pytest.approx(c1, abs=0.02e-15)


def frame(c0, c1, leak, select, feedthrough):
    """Two rows over a frame: row 0 lit with 100 pA, row 1 dark, each stepping on select."""
    time = np.arange(0, 53.4e-6, 10e-9)
    light = ramp(c0, c1, 0.85, 100e-12 + leak, 1.10 + feedthrough, np.clip(time - 1.565e-6, 0, None))
    dark = ramp(c0, c1, 0.85, leak, 1.10 + feedthrough, np.clip(time - 3.565e-6, 0, None))
    light = np.where(time < 1.565e-6, 1.10, light)
    dark = np.where((time < 3.565e-6) & (time > 3.45e-6), 1.10, dark)
    # the dark row leaves the column at 4.55 us and is selected again at 52.55 us
    dark = dark - select * ((time > 4.55e-6) & (time < 52.55e-6))
    light = light - select * ((time > 2.55e-6) & (time < 50.55e-6))
    return time, light, dark, np.full_like(time, 1.10)


EVENTS = {"light": (1.6e-6, 51.3e-6), "dark": (3.8e-6, 53.3e-6), "select": 52.55e-6, "release": 3.565e-6,
          "shape": (6e-6, 50e-6)}


def test_sense_node_recovers_the_pixel():
    time, light, dark, reset = frame(11e-15, -0.2e-15, 20e-15, 0.018, -0.030)
    pixel = model_fit.sense_node(time, light, dark, reset, 100e-12, 25.0, EVENTS)
    assert pixel["c0"] + pixel["c1"] * (0.85 - pixel["vq"]) == pytest.approx(11e-15, rel=3e-3)
    assert pixel["dv_select"] == pytest.approx(0.018, abs=0.5e-3)
    assert pixel["dv_reset"] == pytest.approx(-0.030, abs=0.5e-3)
    # 20 fA in all, less the photodiode's 1 fA at 25 C
    assert pixel["i_leak"] == pytest.approx(19e-15, abs=1.5e-15)


def test_sense_node_refuses_a_rising_node():
    time, light, dark, reset = frame(11e-15, 0.0, 0.0, 0.018, -0.030)
    with pytest.raises(MeasureError):
        model_fit.sense_node(time, light[::-1], dark, reset, 100e-12, 25.0, EVENTS)


def test_step_takes_out_the_drift_and_keeps_its_sign():
    time = np.arange(0, 2e-6, 1e-9)
    values = 1.0 - 1e3 * time + 0.02 * (time > 1e-6)
    assert model_fit.step(time, values, 1e-6) == pytest.approx(0.02, abs=1e-6)
    assert model_fit.step(time, -values, 1e-6) == pytest.approx(-0.02, abs=1e-6)


def test_at_refuses_a_time_outside_the_record():
    with pytest.raises(MeasureError):
        model_fit.at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0)


# Surfaces

def test_surface_recovers_known_coefficients():
    x, y = np.meshgrid(np.linspace(0.5, 1.2, 31), np.linspace(0.6, 1.2, 13))
    truth = np.array([[20e-6, -0.3e-6], [22e-6, 0.1e-6], [-4e-6, 0.0]])
    z = model_fit.surface(truth, x, y, 0.85, 0.9)
    coefficients, residual = model_fit.fit_surface(x.ravel(), y.ravel(), z.ravel(), 2, 1, 0.85, 0.9)
    assert coefficients == pytest.approx(truth, abs=1e-12)
    assert residual < 1e-12


def test_surface_refuses_an_unswept_variable():
    x = np.linspace(0, 1, 50)
    with pytest.raises(MeasureError):
        model_fit.fit_surface(x, np.ones_like(x), x, 2, 1)


def test_surface_refuses_nan():
    x = np.linspace(0, 1, 50)
    y = np.tile([0.0, 1.0], 25)
    z = x.copy()
    z[3] = np.nan
    with pytest.raises(MeasureError):
        model_fit.fit_surface(x, y, z, 1, 1)


# Sample-and-hold and output mirror

def test_held_error_sign_and_gain():
    sampled = np.array([15e-6, 19e-6, 23e-6, 27e-6])
    predicted = sampled + 0.1e-6
    held = predicted - 30e-9 + 0.002 * sampled
    fit = model_fit.held_error(sampled, held, predicted)
    assert fit["held_offset"] == pytest.approx(-30e-9, abs=1e-12)
    assert fit["held_gain"] == pytest.approx(0.002, abs=1e-9)


def test_output_mirror_ratio_and_pedestal():
    i_in = np.linspace(-1.8e-6, 16e-6, 90)
    pedestal = np.full_like(i_in, 2e-6)
    diode = i_in + pedestal
    v_col = 0.6 + 2e4 * diode
    i_out = 0.98 * diode + 10e-9
    fit = model_fit.output_mirror(i_in, pedestal, v_col, i_out)
    assert fit["mirror_ratio"] == pytest.approx(0.98, abs=1e-9)
    assert fit["pedestal"] == pytest.approx(2e-6)
    x = (5e-6 + 2e-6 - fit["out_i0"]) / fit["out_i_scale"]
    assert np.polynomial.polynomial.polyval(x, fit["out_i"]) == pytest.approx(0.98 * 7e-6 + 10e-9, abs=1e-12)


def test_output_mirror_refuses_an_unswept_input():
    flat = np.full(10, 1e-6)
    with pytest.raises(MeasureError):
        model_fit.output_mirror(flat, flat, flat, flat)


# Figures

def test_error_pct_sign_and_scale():
    assert model_fit.error_pct(6.86e-6, 7.0e-6) == pytest.approx(-2.0)
    assert model_fit.error_pct(7.14e-6, 7.0e-6) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        model_fit.error_pct(1.0, 0.0)


def sweep_and_points(bump_at):
    sweep_iph = np.linspace(0, 100e-12, 256)
    sweep = 2e-6 + 0.1 * sweep_iph / 1e-12 * 1e-6
    points_iph = np.linspace(0, 100e-12, 9)
    points = 2e-6 + 0.1 * points_iph / 1e-12 * 1e-6
    points[bump_at[0]] += bump_at[1]
    return sweep_iph, sweep, points_iph, points


@pytest.mark.parametrize("first, second", [((2, 0.05e-6), (6, 0.10e-6)), ((6, 0.10e-6), (2, 0.05e-6))])
def test_sweep_error_picks_the_worst_point_in_either_order(first, second):
    sweep_iph, sweep, points_iph, points = sweep_and_points(first)
    points[second[0]] += second[1]
    worst, where = model_fit.sweep_error_pct(sweep_iph, sweep, points_iph, points)
    assert worst == pytest.approx(1.0, rel=1e-6)
    assert where == pytest.approx(75e-12)


def test_sweep_error_refuses_a_point_outside_the_sweep():
    sweep_iph, sweep, points_iph, points = sweep_and_points((0, 0.0))
    with pytest.raises(MeasureError):
        model_fit.sweep_error_pct(sweep_iph[:-10], sweep[:-10], points_iph, points)


def test_dynamic_range_of_known_noise():
    reads = 2e-6 + 10e-9 * np.random.default_rng(7).standard_normal(4096)
    dynamic_range, sigma = model_fit.dynamic_range_db(10e-6, reads)
    assert sigma == pytest.approx(10e-9, rel=0.05)
    assert dynamic_range == pytest.approx(60.0, abs=0.5)
    with pytest.raises(MeasureError):
        model_fit.dynamic_range_db(10e-6, reads[:4])


# Model bench output

def test_model_reads_parse():
    text = (CASES / "model_reads.txt").read_text()
    reads = model_fit.model_reads(text)
    assert len(reads) == 3
    assert reads[1] == (0, 1, 50e-12, pytest.approx(7.0164e-6))


@pytest.mark.parametrize("name", ["model_reads_unfinished.txt", "model_reads_garbled.txt", "empty.txt"])
def test_model_reads_refuse(name):
    with pytest.raises(MeasureError):
        model_fit.model_reads((CASES / name).read_text())


def test_parameter_lines_by_index():
    lines = model_fit.parameter_lines({"c0": 11e-15, "out_v": [0.9, 0.05], "pair": np.array([[1.0, 2.0], [3.0, 4.0]])})
    assert lines[0] == "c0 0 0 1.1000000000e-14"
    assert lines[2] == "out_v 1 0 5.0000000000e-02"
    assert lines[5] == "pair 1 0 3.0000000000e+00"
    assert math.isclose(float(lines[6].split()[3]), 4.0)
