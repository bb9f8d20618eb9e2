"""Measure tests"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "measure.py"
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

BOLTZMANN = 1.380649e-23

# Note that pytest.approx allows 1e-12 absolute by default, so small quantities pass abs=0.


def run(*arguments, folder=None):
    """Run the command line and return (status, {name: value}, stderr)."""
    environment = {"PATH": "/usr/bin:/bin"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True, env=environment, cwd=ROOT)
    values = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals and name.isidentifier(), f"stdout line {line!r} is not 'name = number'"
        values[name] = float(value)
    return done.returncode, values, done.stderr


def fails(*arguments, words, folder=None):
    status, values, stderr = run(*arguments, folder=folder)
    assert status != 0 and not values
    last = stderr.strip().splitlines()[-1]
    assert last.startswith("measure: ")
    for word in words:
        assert word in last, f"{word!r} not in {last!r}"


# Reader

def test_reader_transient():
    record = measure.read(CASES / "rc_tran.txt")
    assert record.names == ["time", "v(in)", "v(out)"]
    assert not np.iscomplexobj(record.column("v(out)"))
    assert record.scale[0] == 0 and record.scale[-1] == pytest.approx(5e-6, rel=1e-9, abs=0)


def test_reader_ac_complex():
    record = measure.read(CASES / "rc_ac.txt")
    assert record.names == ["frequency", "v(outa)", "v(ina)"]
    expected = 1 / (1 + 1j * record.scale * 2 * math.pi * 1e-6)
    assert np.allclose(record.column("v(outa)"), expected, rtol=1e-6, atol=0)
    assert np.allclose(record.column("v(ina)"), 1)


def test_reader_noise():
    record = measure.read(CASES / "rc_noise.txt")
    assert record.names == ["frequency", "onoise_rn1", "onoise_rn2", "onoise_spectrum"]
    assert record.column("onoise_spectrum")[0] == pytest.approx(4 * BOLTZMANN * 300.15 * 1e3, rel=1e-3, abs=0)


@pytest.mark.parametrize("name, words", [
    ("absent.txt", ["file not found"]),
    ("empty.txt", ["empty file"]),
    ("header_only.txt", ["no data rows"]),
    ("ragged.txt", ["line 4", "1 fields", "header has 2"]),
    ("bad_field.txt", ["line 3 field 2", "not a number"]),
    ("nan_field.txt", ["line 3 field 2"]),
    ("ac_without_names.txt", ["wr_vecnames"]),
    ("ac_without_singlescale.txt", ["frequency", "wr_singlescale"]),
])
def test_reader_rejects(name, words):
    with pytest.raises(MeasureError) as caught:
        measure.read(CASES / name)
    for word in words:
        assert word in str(caught.value)
    fails("settling", CASES / name, "--t1", 0, "--t2", 0, "--settled-file", CASES / "rc_tran_settled.txt", "--fullscale", 1, words=[name, *words])


def test_missing_column():
    record = measure.read(CASES / "rc_tran.txt")
    with pytest.raises(MeasureError, match="no column v.out2"):
        record.column("v(out2)")
    fails("linearity", CASES / "rc_tran.txt", words=["rc_tran.txt", "no column iph"])


def test_signoff_dir(tmp_path):
    (tmp_path / "data.txt").write_text((CASES / "linearity_bow.txt").read_text())
    status, values, _ = run("linearity", "data.txt", folder=tmp_path)
    assert status == 0 and values["inl_pct"] == pytest.approx(0.5)
    fails("linearity", "linearity_bow.txt", folder=tmp_path, words=[str(tmp_path / "linearity_bow.txt"), "file not found"])


def test_spice_numbers():
    assert measure.number("2.5u") == pytest.approx(2.5e-6, rel=1e-9, abs=0)
    assert measure.number("1meg") == pytest.approx(1e6)
    assert measure.number("3m") == pytest.approx(3e-3, rel=1e-9, abs=0)
    assert measure.number("-1e-3") == pytest.approx(-1e-3, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        measure.number("1x")


# Linearity

def test_linearity_bow():
    status, values, _ = run("linearity", CASES / "linearity_bow.txt")
    assert status == 0
    assert values["inl_pct"] == pytest.approx(0.5, rel=1e-4)
    assert values["gain_ua_per_100pa"] == pytest.approx(1.0, rel=1e-6)
    assert values["worst_point_pa"] == pytest.approx(50)


def test_linearity_inverting():
    status, values, _ = run("linearity", CASES / "linearity_inverting.txt")
    assert status == 0
    assert values["inl_pct"] == pytest.approx(0.5, rel=1e-4)
    assert values["gain_ua_per_100pa"] == pytest.approx(-1.0, rel=1e-6)


@pytest.mark.parametrize("name, worst", [("linearity_worst_left.txt", 25), ("linearity_worst_right.txt", 75)])
def test_linearity_worst_side(name, worst):
    status, values, _ = run("linearity", CASES / name)
    assert status == 0
    assert values["inl_pct"] == pytest.approx(0.4, rel=1e-4)
    assert values["worst_point_pa"] == pytest.approx(worst)


def test_linearity_unequal_steps():
    # Check the line uses the iph values, not the point index
    iph = np.array([0, 10, 20, 60, 100]) * 1e-12
    results = measure.linearity(iph, 1e4 * iph + np.array([0, 0, 0, 2e-9, 0]))
    assert results["inl_pct"] == pytest.approx(0.2)
    assert results["worst_point_pa"] == pytest.approx(60)


@pytest.mark.parametrize("name, words", [
    ("linearity_two_points.txt", ["2 points"]),
    ("linearity_not_increasing.txt", ["not strictly increasing"]),
    ("linearity_flat.txt", ["full scale is zero"]),
])
def test_linearity_rejects(name, words):
    fails("linearity", CASES / name, words=[name, *words])


# Noise

def white_and_flicker(low, high, points_per_decade=400):
    """Frequency, white PSD, 1/f PSD and total on a log grid; corner at 1 kHz."""
    count = int(round(math.log10(high / low) * points_per_decade)) + 1
    frequency = np.logspace(math.log10(low), math.log10(high), count)
    white = np.full_like(frequency, 4e-16)
    flicker = 4e-16 * 1e3 / frequency
    return frequency, white, flicker, white + flicker


def test_noise_white_and_flicker():
    frequency, white, flicker, total = white_and_flicker(1, 1e6)
    results = measure.noise(frequency, {"thermal": white, "flicker": flicker, "total": total}, "total")
    white_power = 4e-16 * (1e6 - 1)
    flicker_power = 4e-16 * 1e3 * math.log(1e6)
    assert results["thermal_rms"] == pytest.approx(math.sqrt(white_power), rel=1e-6)
    assert results["flicker_rms"] == pytest.approx(math.sqrt(flicker_power), rel=1e-4)
    assert results["total_rms"] == pytest.approx(math.sqrt(white_power + flicker_power), rel=1e-4)
    assert results["flicker_share_pct"] == pytest.approx(100 * flicker_power / (white_power + flicker_power), rel=1e-4)


def test_noise_band_between_points():
    frequency, white, flicker, total = white_and_flicker(1, 1e6, points_per_decade=1000)
    low, high = 123.4, 56789.0
    power = measure.integrate(frequency, total, low, high)
    expected = 4e-16 * (high - low) + 4e-16 * 1e3 * math.log(high / low)
    assert power == pytest.approx(expected, rel=1e-5, abs=0)
    assert measure.integrate(frequency, white, low, high) == pytest.approx(4e-16 * (high - low), rel=1e-9, abs=0)


def test_noise_ngspice_file():
    # Two 2 kOhm resistors across 1 nF give 4kT(1 kOhm) shaped by a 159 kHz pole
    corner = 1 / (2 * math.pi * 1e-6)
    expected = 4 * BOLTZMANN * 300.15 * 1e3 * corner * (math.atan(1e7 / corner) - math.atan(1e3 / corner))
    status, values, _ = run("noise", CASES / "rc_noise.txt")
    assert status == 0
    assert values["total_rms"] == pytest.approx(math.sqrt(expected), rel=0.01)
    assert values["onoise_rn1_share_pct"] == pytest.approx(50, rel=1e-4)
    assert values["onoise_rn2_rms"] == pytest.approx(math.sqrt(expected / 2), rel=0.01)

    status, band, _ = run("noise", CASES / "rc_noise.txt", "--band-high", "10k", "--capacitance", "10f")
    narrow = 4 * BOLTZMANN * 300.15 * 1e3 * corner * (math.atan(1e4 / corner) - math.atan(1e3 / corner))
    assert status == 0
    assert band["total_rms"] == pytest.approx(math.sqrt(narrow), rel=1e-3)
    assert band["total_electrons"] == pytest.approx(10e-15 * math.sqrt(narrow) / 1.602176634e-19, rel=1e-3)


def test_electrons():
    assert measure.electrons(10e-15, 16.02176634e-3) == pytest.approx(1000)


@pytest.mark.parametrize("name, words", [
    ("noise_negative.txt", ["onoise_r1", "negative"]),
    ("noise_frequency_repeated.txt", ["frequency is not strictly increasing"]),
])
def test_noise_rejects(name, words):
    fails("noise", CASES / name, words=[name, *words])


def test_noise_band_outside():
    fails("noise", CASES / "rc_noise.txt", "--band-low", 100, words=["rc_noise.txt", "not inside the record"])
    fails("noise", CASES / "rc_noise.txt", "--band-low", "1meg", "--band-high", "1k", words=["not inside the record"])


# Settling

def settle(t1, t2):
    return run("settling", CASES / "rc_tran.txt", "--column", "v(out)", "--t1", t1, "--t2", t2,
               "--settled-file", CASES / "rc_tran_settled.txt", "--fullscale", "0.5")


def test_settling_worse_first():
    # Step at 1 us into tau = 1 us, so one tau leaves exp(-1) and two leave exp(-2)
    status, values, _ = settle("2u", "3u")
    assert status == 0
    assert values["error1_pct"] == pytest.approx(200 * math.exp(-1), rel=1e-3)
    assert values["error2_pct"] == pytest.approx(200 * math.exp(-2), rel=1e-3)
    assert values["error_pct"] == values["error1_pct"]


def test_settling_worse_second():
    status, values, _ = settle("3u", "2u")
    assert status == 0
    assert values["error1_pct"] == pytest.approx(200 * math.exp(-2), rel=1e-3)
    assert values["error_pct"] == values["error2_pct"] == pytest.approx(200 * math.exp(-1), rel=1e-3)


def test_settling_overshoot():
    # Check that an error above the settled value counts as much as one below
    time = np.linspace(0, 10e-6, 1001)
    values = 1 - np.exp(-time / 1e-6) * np.cos(2 * math.pi * time / 4e-6)
    results = measure.settling(time, values, 2e-6, 4e-6, 1.0, 2.0)
    assert results["error1_pct"] == pytest.approx(50 * math.exp(-2), rel=1e-4)
    assert results["error2_pct"] == pytest.approx(50 * math.exp(-4), rel=1e-4)
    assert results["error_pct"] == results["error1_pct"]


def test_settling_interpolates():
    results = measure.settling([0, 1, 2], [0, 1, 3], 1.5, 0.25, 4.0, 4.0)
    assert results["error1_pct"] == pytest.approx(50)
    assert results["error2_pct"] == pytest.approx(93.75)


def test_settling_rejects():
    fails("settling", CASES / "rc_tran.txt", "--column", "v(out)", "--t1", "2u", "--t2", "6u",
          "--settled-file", CASES / "rc_tran_settled.txt", "--fullscale", 1, words=["rc_tran.txt", "outside the record"])
    fails("settling", CASES / "rc_tran.txt", "--t1", "2u", "--t2", "3u",
          "--settled-file", CASES / "rc_tran_settled.txt", "--fullscale", 1, words=["rc_tran.txt", "--column"])
    fails("settling", CASES / "rc_tran.txt", "--column", "v(in)", "--t1", "2u", "--t2", "3u",
          "--settled-file", CASES / "rc_tran_settled.txt", "--fullscale", 1, words=["rc_tran_settled.txt", "no column v(in)"])
    fails("settling", CASES / "rc_tran.txt", "--column", "v(out)", "--t1", "2u", "--t2", "3u",
          "--settled-file", CASES / "rc_tran_settled.txt", "--fullscale", 0, words=["full scale"])
    fails("settling", CASES / "rc_tran.txt", "--t1", "2u", words=["required"])


# Phase margin

def poles(frequency, gain, *corners):
    loop_gain = np.full(len(frequency), gain, dtype=complex)
    for corner in corners:
        loop_gain /= 1 + 1j * frequency / corner
    return loop_gain


def test_phase_margin_one_pole():
    # A0 = 1000 and a 1 kHz pole cross at 1 kHz * sqrt(A0^2 - 1)
    status, values, _ = run("phase_margin", CASES / "loop_one_pole.txt")
    assert status == 0
    assert values["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(math.sqrt(1000**2 - 1))), abs=0.01)
    assert values["ugf_hz"] == pytest.approx(1e3 * math.sqrt(1000**2 - 1), rel=1e-3)


def test_phase_margin_two_poles():
    # Solve (1 + x/p1^2)(1 + x/p2^2) = A0^2 for x = f^2
    first, second, gain = 1e3, 1e6, 1000
    a, b, c = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - gain**2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    status, values, _ = run("phase_margin", CASES / "loop_two_pole.txt")
    assert status == 0
    assert values["pm_deg"] == pytest.approx(margin, abs=0.05)
    assert values["ugf_hz"] == pytest.approx(crossing, rel=1e-3)


def test_phase_margin_negative():
    # Three equal poles past -180 deg before unity gain, so the phase must be unwrapped
    frequency = np.logspace(0, 8, 1601)
    loop_gain = poles(frequency, 64, 1e3, 1e3, 1e3)
    crossing = 1e3 * math.sqrt(64 ** (2 / 3) - 1)
    results = measure.phase_margin(frequency, loop_gain)
    assert results["ugf_hz"] == pytest.approx(crossing, rel=1e-4)
    assert results["pm_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(crossing / 1e3)), abs=0.01)
    assert results["pm_deg"] < 0


def test_phase_margin_lowest_crossing():
    # A resonant peak lifts |T| above 1 again after the first crossing
    frequency = np.logspace(0, 8, 1601)
    def gain(f):
        return poles(np.atleast_1d(f), 100, 1e3) / (1 - (f / 1e6) ** 2 + 1j * f / 1e6 / 20)

    loop_gain = gain(frequency)
    assert np.sum(np.diff(np.sign(np.abs(loop_gain) - 1)) < 0) == 2
    crossing = brentq(lambda f: abs(gain(f)[0]) - 1, 5e4, 2e5)
    results = measure.phase_margin(frequency, loop_gain)
    assert results["ugf_hz"] == pytest.approx(crossing, rel=1e-4)
    assert results["pm_deg"] == pytest.approx(180 + math.degrees(np.angle(gain(crossing)[0])), abs=0.01)


def test_phase_margin_rejects():
    fails("phase_margin", CASES / "loop_inverted.txt", words=["loop_inverted.txt", "inversion removed"])
    fails("phase_margin", CASES / "rc_ac.txt", "--column", "v(outa)", words=["rc_ac.txt", "never falls through 1"])
    fails("phase_margin", CASES / "rc_ac.txt", words=["rc_ac.txt", "--column"])
    fails("phase_margin", CASES / "rc_tran_settled.txt", words=["rc_tran_settled.txt", "real"])


# Sigma

def test_sigma():
    mean, deviation = measure.sigma([2, 4, 4, 4, 5, 5, 7, 9])
    assert mean == pytest.approx(5)
    assert deviation == pytest.approx(math.sqrt(32 / 7))


def test_sigma_command():
    status, values, _ = run("sigma", "-1e-3", "1e-3", "3m")
    assert status == 0
    assert values["mean"] == pytest.approx(1e-3, rel=1e-9, abs=0)
    assert values["sigma"] == pytest.approx(2e-3, rel=1e-9, abs=0)


@pytest.mark.parametrize("values, words", [(["1.5"], ["sigma", "at least 2"]), ([], ["at least 2"]), (["1", "two"], ["'two' is not a number"])])
def test_sigma_rejects(values, words):
    fails("sigma", *values, words=words)


# Operating point method

@pytest.mark.parametrize("name, method", [
    ("op_log_direct.txt", 0),
    ("op_log_gmin.txt", 1),
    ("op_log_source.txt", 2),
    ("op_log_transient.txt", 3),
])
def test_op_method(name, method):
    status, values, _ = run("op_method", CASES / name)
    assert status == 0
    assert values == {"op_method": method}


def test_op_method_in_signoff_dir(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "op_log_transient.txt").read_text())
    status, values, _ = run("op_method", "run.log", folder=tmp_path)
    assert status == 0 and values == {"op_method": 3}


@pytest.mark.parametrize("name, words", [
    ("op_log_unfinished.txt", ["never finished"]),
    ("op_log_stalled.txt", ["neither completed"]),
    ("op_log_no_analysis.txt", ["0 analyses"]),
    ("op_log_error.txt", ["no such vector"]),
    ("missing_op_log.txt", ["No such file"]),
])
def test_op_method_refuses(name, words):
    fails("op_method", CASES / name, words=[name, *words])


def test_op_method_two_analyses():
    lines = (CASES / "op_log_gmin.txt").read_text().splitlines()
    with pytest.raises(MeasureError, match="2 analyses"):
        measure.op_method(lines + lines)
