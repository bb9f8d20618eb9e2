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
    """Two rows over a frame: row 0 lit with 100 pA, row 1 dark, each released deselected and stepping on select."""
    time = np.arange(0, 55.4e-6, 10e-9)
    light = ramp(c0, c1, 0.85, 100e-12 + leak, 1.10 + feedthrough, np.clip(time - 3.754e-6, 0, None))
    dark = ramp(c0, c1, 0.85, leak, 1.10 + feedthrough, np.clip(time - 5.754e-6, 0, None))
    light = np.where(time < 3.754e-6, 1.10, light)
    dark = np.where(time < 5.754e-6, 1.10, dark)
    # row 0 is read from 52.55 us and row 1 from 54.55 us, each held in reset from clock 9 of its slot
    light = np.where(time > 53.45e-6, 1.10, light - select * (time > 52.55e-6))
    dark = dark - select * (time > 54.55e-6)
    return time, light, dark, np.full_like(time, 1.10)


EVENTS = {"light": (4.0e-6, 52.5e-6), "dark": (6.0e-6, 52.5e-6), "release": 5.754e-6, "shape": (6e-6, 50e-6)}


def test_sense_node_recovers_the_pixel():
    time, light, dark, reset = frame(11e-15, -0.2e-15, 20e-15, -0.031, -0.030)
    pixel = model_fit.sense_node(time, light, dark, reset, 100e-12, 25.0, EVENTS)
    assert pixel["c0"] + pixel["c1"] * (0.85 - pixel["vq"]) == pytest.approx(11e-15, rel=3e-3)
    assert pixel["dv_reset"] == pytest.approx(-0.030, abs=0.5e-3)
    # 20 fA in all, less the photodiode's 1 fA at 25 C
    assert pixel["i_leak"] == pytest.approx(19e-15, abs=1.5e-15)


def test_sense_node_refuses_a_rising_node():
    time, light, dark, reset = frame(11e-15, 0.0, 0.0, -0.031, -0.030)
    with pytest.raises(MeasureError):
        model_fit.sense_node(time, light[::-1], dark, reset, 100e-12, 25.0, EVENTS)


def test_at_refuses_a_time_outside_the_record():
    with pytest.raises(MeasureError):
        model_fit.at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0)


# Select step

LEVELS = np.linspace(1.065, 0.05, 8)


def known_step(levels):
    """-31.6 mV at the released level, growing by 35 mV a volt and curving as the node falls."""
    return -0.0316 - 0.035 * (1.065 - levels) - 0.01 * (1.065 - levels) ** 2


def test_select_step_recovers_a_known_step():
    fit = model_fit.select_step(LEVELS, LEVELS + known_step(LEVELS))
    assert fit["select_window"] == pytest.approx([0.05, 1.065])
    for level in (1.065, 0.6, 0.05):
        value = np.polynomial.polynomial.polyval(level - fit["select_v0"], fit["select_step"])
        assert value == pytest.approx(known_step(level), abs=1e-6)
    assert fit["residual_v"] < 1e-9


@pytest.mark.parametrize("levels, selected", [
    (LEVELS, LEVELS - known_step(LEVELS)),
    (LEVELS[::-1], (LEVELS + known_step(LEVELS))[::-1]),
    (LEVELS[:5], LEVELS[:5] + known_step(LEVELS[:5])),
    (np.where(LEVELS > 0.5, LEVELS, np.nan), LEVELS + known_step(LEVELS)),
])
def test_select_step_refuses_a_rising_node_rising_levels_too_few_and_nan(levels, selected):
    with pytest.raises(MeasureError):
        model_fit.select_step(levels, selected)


# Floor and reset switch

FLOOR_LIGHTS = np.array([100e-12, 150e-12, 220e-12, 330e-12, 470e-12, 680e-12, 1e-9, 2.2e-9, 4.7e-9, 10e-9,
                         22e-9, 47e-9, 100e-9, 220e-9, 470e-9, 1e-6])
LAW = {"clamp_is": 1.5e-14, "clamp_slope": 0.027, "clamp_rs": 46e3}


def test_floor_law_recovers_a_diode_with_series_resistance():
    fit = model_fit.floor_law(FLOOR_LIGHTS, model_fit.floor_voltage(LAW, FLOOR_LIGHTS))
    assert fit["clamp_slope"] == pytest.approx(0.027, rel=1e-4)
    assert fit["clamp_rs"] == pytest.approx(46e3, rel=1e-3)
    assert fit["clamp_is"] == pytest.approx(1.5e-14, rel=2e-3)
    assert fit["residual_v"] < 1e-5
    # 1 uA sits 0.027 ln(1 uA / 15 fA) + 46 mV, 0.532 V, below 0 V
    assert float(model_fit.floor_voltage(fit, 1e-6)) == pytest.approx(-0.5324, abs=1e-3)


def test_floor_law_of_a_hot_diode_near_the_dimmest_light():
    law = {"clamp_is": 30e-12, "clamp_slope": 0.031, "clamp_rs": 40e3}
    fit = model_fit.floor_law(FLOOR_LIGHTS, model_fit.floor_voltage(law, FLOOR_LIGHTS))
    assert fit["clamp_is"] == pytest.approx(30e-12, rel=1e-3)
    assert fit["clamp_slope"] == pytest.approx(0.031, rel=1e-4)
    assert fit["clamp_rs"] == pytest.approx(40e3, rel=1e-3)


def test_floor_law_keeps_the_resistance_from_going_negative():
    law = dict(LAW, clamp_rs=0.0)
    voltages = model_fit.floor_voltage(law, FLOOR_LIGHTS) + 2e3 * FLOOR_LIGHTS
    fit = model_fit.floor_law(FLOOR_LIGHTS, voltages)
    assert fit["clamp_rs"] == pytest.approx(0.0, abs=1.0)
    assert fit["clamp_slope"] == pytest.approx(0.027, rel=1e-2)


@pytest.mark.parametrize("lights, voltages", [
    (FLOOR_LIGHTS, -model_fit.floor_voltage(LAW, FLOOR_LIGHTS)),
    (FLOOR_LIGHTS[::-1], model_fit.floor_voltage(LAW, FLOOR_LIGHTS)[::-1]),
    (FLOOR_LIGHTS[:3], model_fit.floor_voltage(LAW, FLOOR_LIGHTS[:3])),
    (FLOOR_LIGHTS, np.where(FLOOR_LIGHTS > 1e-7, np.nan, model_fit.floor_voltage(LAW, FLOOR_LIGHTS))),
])
def test_floor_law_refuses_a_positive_floor_falling_light_too_few_and_nan(lights, voltages):
    with pytest.raises(MeasureError):
        model_fit.floor_law(lights, voltages)


@pytest.mark.parametrize("light", [100e-12, 1e-9, 1e-6])
def test_clamp_current_inverts_the_floor(light):
    v = float(model_fit.floor_voltage(LAW, light))
    assert model_fit.clamp_current(LAW, v) == pytest.approx(light, rel=1e-9)


def test_clamp_current_is_zero_above_ground_and_refuses_nan():
    assert model_fit.clamp_current(LAW, 0.3) == 0.0
    with pytest.raises(MeasureError):
        model_fit.clamp_current(LAW, float("nan"))


def test_reset_resistance_of_a_known_drop():
    lights = np.array([0.0, 250e-9, 500e-9, 750e-9, 1e-6])
    assert model_fit.reset_resistance(lights, 1.1 - 8.3e3 * lights) == pytest.approx(8.3e3, rel=1e-9)


@pytest.mark.parametrize("lights, voltages", [
    (np.array([0.0, 0.5e-6, 1e-6]), np.array([1.1, 1.105, 1.11])),
    (np.array([0.1e-6, 0.5e-6, 1e-6]), np.array([1.1, 1.095, 1.09])),
    (np.array([0.0, 1e-6]), np.array([1.1, 1.09])),
    (np.array([0.0, 0.5e-6, 1e-6]), np.array([1.1, np.nan, 1.09])),
])
def test_reset_resistance_refuses_a_rising_node_no_dark_point_too_few_and_nan(lights, voltages):
    with pytest.raises(MeasureError):
        model_fit.reset_resistance(lights, voltages)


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


def test_sample_lag_of_a_known_ramp():
    # the memory current falls 6.16 uA a microsecond and holds 0.1777 uA above the still run: 28.85 ns
    lag = model_fit.sample_lag(16.8498e-6, 16.2338e-6, 100e-9, 15.8645e-6, 15.6868e-6)
    assert lag == pytest.approx(28.847e-9, rel=1e-4)


@pytest.mark.parametrize("early, late, held_ramp, held_still", [
    (16.8498e-6, 16.2338e-6, 15.6868e-6, 15.8645e-6),
    (16.2338e-6, 16.8498e-6, 15.8645e-6, 15.6868e-6),
    (16.8498e-6, 16.2338e-6, float("nan"), 15.6868e-6),
])
def test_sample_lag_refuses_swapped_runs_a_rising_current_and_nan(early, late, held_ramp, held_still):
    with pytest.raises(MeasureError):
        model_fit.sample_lag(early, late, 100e-9, held_ramp, held_still)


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


def test_share_of_swing_is_unsigned_and_scaled():
    assert model_fit.share_of_swing(22.6651e-6, 22.6926e-6, 10.821e-6) == pytest.approx(0.25414, rel=1e-4)
    assert model_fit.share_of_swing(22.6926e-6, 22.6651e-6, 10.821e-6) == pytest.approx(0.25414, rel=1e-4)
    with pytest.raises(MeasureError):
        model_fit.share_of_swing(1e-6, 1e-6, 0.0)
    with pytest.raises(MeasureError):
        model_fit.share_of_swing(float("nan"), 1e-6, 10e-6)


BRIGHT_LIGHTS = np.array([100e-12, 200e-12, 500e-12, 1e-9, 10e-9, 1e-6])


@pytest.mark.parametrize("first, second", [((2, -3e-6), (4, -1e-6)), ((4, -3e-6), (2, -1e-6))])
def test_bright_margin_picks_the_lowest_read_in_either_order(first, second):
    reads = np.array([14.6e-6, 20e-6, 22.3e-6, 22.4e-6, 22.5e-6, 22.7e-6])
    reads[first[0]] += first[1] - 8e-6
    reads[second[0]] += second[1] - 8e-6
    margin, light = model_fit.bright_margin(BRIGHT_LIGHTS, reads, 100e-12)
    worst = first if first[1] < second[1] else second
    assert margin == pytest.approx(reads[worst[0]] - 14.6e-6, abs=1e-15)
    assert margin < 0
    assert light == pytest.approx(BRIGHT_LIGHTS[worst[0]])


@pytest.mark.parametrize("lights, reads", [
    (BRIGHT_LIGHTS[1:], np.full(5, 20e-6)),
    (BRIGHT_LIGHTS[:1], np.array([14.6e-6])),
    (BRIGHT_LIGHTS, np.array([14.6e-6, 20e-6, np.nan, 22.4e-6, 22.5e-6, 22.7e-6])),
])
def test_bright_margin_refuses_a_missing_reference_no_brighter_light_and_nan(lights, reads):
    with pytest.raises(MeasureError):
        model_fit.bright_margin(lights, reads, 100e-12)


def test_light_at_interpolates_between_the_reads_around_the_target():
    lights = np.array([2.9e-9, 3.0e-9, 3.1e-9, 3.2e-9])
    reads = 3.8e-6 + 10.8e-6 * lights / 3.155e-9
    assert model_fit.light_at(lights, reads, 14.6e-6) == pytest.approx(3.155e-9, rel=1e-9)


@pytest.mark.parametrize("reads, target", [
    (np.array([10e-6, 11e-6, 12e-6]), 13e-6),
    (np.array([12e-6, 11e-6, 10e-6]), 11e-6),
    (np.array([10e-6, np.nan, 12e-6]), 11e-6),
])
def test_light_at_refuses_a_target_outside_falling_reads_and_nan(reads, target):
    with pytest.raises(MeasureError):
        model_fit.light_at(np.array([1e-9, 2e-9, 3e-9]), reads, target)


def test_exposure_range_of_known_settings():
    # 10 nA of noise on a 10 uA swing at 100 pA is 0.1 pA; 3.1 nA over it is 31000, 89.83 dB
    assert model_fit.exposure_range_db(3.1e-9, 100e-12, 10e-6, 10e-9) == pytest.approx(89.827, abs=1e-3)
    assert model_fit.exposure_range_db(100e-12, 3.1e-9, 10e-6, 10e-9) == pytest.approx(30.17, abs=1e-2)
    with pytest.raises(MeasureError):
        model_fit.exposure_range_db(3.1e-9, 100e-12, 10e-6, 0.0)


def test_reset_ktc_of_one_and_two_resets():
    assert model_fit.reset_ktc_e(11e-15, 27.0, 1) == pytest.approx(42.14, abs=0.02)
    assert model_fit.reset_ktc_e(11e-15, 27.0, 2) == pytest.approx(42.14 * math.sqrt(2), abs=0.03)
    assert model_fit.reset_ktc_e(11e-15, 27.0, 0) == 0.0
    for capacitance, resets in ((0.0, 1), (11e-15, 1.5), (11e-15, -1)):
        with pytest.raises(MeasureError):
            model_fit.reset_ktc_e(capacitance, 27.0, resets)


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


COLUMN_READS = ("dark_ua", "read50_ua", "read100_ua", "read_ok")


def test_printed_figures_of_the_column_bench():
    figures = model_fit.printed_figures((CASES / "column_log.txt").read_text(), COLUMN_READS)
    assert figures == {"dark_ua": 4.36696, "read50_ua": 9.83367, "read100_ua": 14.857, "read_ok": 1.0}


@pytest.mark.parametrize("name", ["column_log_garbled.txt", "column_log_missing.txt", "column_log_twice.txt",
                                  "empty.txt"])
def test_printed_figures_refuse(name):
    with pytest.raises(MeasureError):
        model_fit.printed_figures((CASES / name).read_text(), COLUMN_READS)


def test_parameter_lines_by_index():
    lines = model_fit.parameter_lines({"c0": 11e-15, "out_v": [0.9, 0.05], "pair": np.array([[1.0, 2.0], [3.0, 4.0]])})
    assert lines[0] == "c0 0 0 1.1000000000e-14"
    assert lines[2] == "out_v 1 0 5.0000000000e-02"
    assert lines[5] == "pair 1 0 3.0000000000e+00"
    assert math.isclose(float(lines[6].split()[3]), 4.0)


def test_reset_counts_parse():
    assert model_fit.reset_counts((CASES / "model_reads.txt").read_text()) == [1, 1, 1]


@pytest.mark.parametrize("text", ["resets 0 1 one\n", "resets 0 1\n", "read 0 0 0.0 2e-6\ndone 1 reads\n", ""])
def test_reset_counts_refuse_garbled_and_missing(text):
    with pytest.raises(MeasureError):
        model_fit.reset_counts(text)
