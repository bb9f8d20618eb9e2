"""Datasheet plot tests"""

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402
import plot_datasheet  # noqa: E402
import read_noise  # noqa: E402
from plot_datasheet import PlotError  # noqa: E402

NINE = np.linspace(0, 100e-12, 9)
# Reads alternate 20 nA and 10 nA about their means
READ10_UA = [3.0 + (0.02 if index % 2 else -0.02) for index in range(30)]
DARK_UA = [2.1 + (0.01 if index % 2 else -0.01) for index in range(30)]
FREQUENCY = np.logspace(1, 9, 17)
BLOCK_LEVELS = {"pixel4": 4e-16, "column_amp": 1e-16, "sample_hold": 9e-16, "bias": 1e-18, "output_mirror": 2.5e-17}
DEVICES = {"pixel4": "xc.xpix0.xm1", "column_amp": "xc.xamp.xml1", "sample_hold": "xc.xhold.xmm",
           "bias": "xbias.xmjd", "output_mirror": "xc.xout.xmo"}
SHARES = {"pixel4": 12.5, "column_amp": 26.25, "sample_hold": 33.0, "bias": 16.0, "output_mirror": 2.75}


def write_table(path, names, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("# " + " ".join(names) + "\n" + "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))


def write_raw(path, devices, total):
    """An ASCII raw noise plot with flat device densities and one part of each."""
    names, levels = ["frequency", "inoise_spectrum"], [0.0, 1.0]
    for device, level in devices.items():
        names += [f"onoise_n.{device}.nsg13_hv_nmos", f"onoise_n.{device}.nsg13_hv_nmos_flicker"]
        levels += [level, 10 * level]
    names.append("onoise_spectrum")
    levels.append(total)
    lines = ["Title: case", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(FREQUENCY)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, frequency in enumerate(FREQUENCY):
        lines.append(f" {point}\t{frequency:.15e}")
        lines += [f"\t{level:.15e}" for level in levels[1:]]
    path.write_text("\n".join(lines) + "\n")


def write_wrdata(path, names, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(" " + " ".join(names) + "\n" + "".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))


def fake_run(folder):
    """A run folder with every input of the plots."""
    model = folder / "model" / "tt"
    line = 2e-6 + 1e5 * NINE
    write_table(model / "transfer.txt", plot_datasheet.TRANSFER_NAMES, zip(NINE, line + 1e-8 * np.sin(NINE / 1e-10 * math.pi), line))
    lights = np.linspace(0, 100e-12, 256)
    write_table(model / "sweep.txt", plot_datasheet.SWEEP_NAMES, zip(lights, 2e-6 + 1e5 * lights + 1e-8 * np.sin(lights / 1e-10 * math.pi)))

    bright_lights = np.array(plot_datasheet.BRIGHT_LIGHTS)
    write_wrdata(folder / "bright" / "tt" / "bright.txt", ["photocurrent", "iout"], zip(bright_lights, 15e-6 + 1e-6 * np.log10(bright_lights / 1e-10)))
    write_wrdata(folder / "linearity" / "tt" / "linearity.txt", ["iph", "iout"], zip(NINE, line))
    sweep = np.logspace(-11, -6, plot_datasheet.BRIGHT_LEVELS)
    write_table(model / "bright_sweep.txt", plot_datasheet.BRIGHT_NAMES, zip(sweep, np.minimum(2e-6 + 1e5 * sweep, 20e-6)))

    for index, (read10, dark) in enumerate(zip(READ10_UA, DARK_UA), start=1):
        sample = folder / "fpn" / f"tt_sample_{index}"
        sample.mkdir(parents=True)
        sample.joinpath("run.log").write_text(f"i0 = -{read10}e-06\nread10_ua = {read10:.6g}\ndark_ua = {dark:.6g}\nNote: done\n")

    noise = folder / "noise" / "tt_temp_85"
    noise.mkdir(parents=True)
    devices = {DEVICES[name]: level for name, level in BLOCK_LEVELS.items()}
    for phase in ("sample", "hold"):
        write_raw(noise / f"spectrum_{phase}.raw", devices, 1.1 * sum(devices.values()))
    shares = "".join(f"share_block_{name}_pct = {share}\n" for name, share in SHARES.items())
    noise.joinpath("post.log").write_text(f"measure: reading\nread_e = 29.4311\nshare_pixel_pct = 12.5\n{shares}")

    stability = folder / "stability" / "tt"
    stability.mkdir(parents=True)
    frequency = np.logspace(3, 9, 25)
    gain = 1000 / (1 + 1j * frequency / 1e4)
    rows = "".join(f"{f:.10e} {g.real:.10e} {g.imag:.10e}\n" for f, g in zip(frequency, gain))
    stability.joinpath("stability_loop.txt").write_text(" frequency loopgain loopgain\n" + rows)
    return folder


# Endpoint deviation

@pytest.mark.parametrize("first, second", [(2.0, -1.0), (-1.0, 2.0)])
def test_deviation_keeps_the_sign_of_each_bump(first, second):
    iout = 10.0 + np.arange(9.0)
    iout[2] += first
    iout[6] += second
    deviation = plot_datasheet.deviation_pct(np.arange(9.0), iout)
    # Full scale is 8
    expected = np.zeros(9)
    expected[2], expected[6] = 100 * first / 8, 100 * second / 8
    assert np.allclose(deviation, expected, rtol=0, atol=1e-12)
    assert measure.linearity(np.arange(9.0), iout)["inl_pct"] == pytest.approx(25.0, rel=1e-12, abs=0)


def test_deviation_against_another_endpoint_line():
    reference = (np.array([0.0, 50.0, 100.0]), np.array([1.0, 3.5, 5.0]))
    deviation = plot_datasheet.deviation_pct([25.0, 75.0], [2.5, 3.5], reference)
    assert deviation == pytest.approx([12.5, -12.5], rel=1e-12, abs=0)


def test_deviation_of_a_flat_line_fails():
    with pytest.raises(PlotError, match="zero"):
        plot_datasheet.deviation_pct([0.0, 1.0, 2.0], [1.0, 1.5, 1.0])


# Tables

def test_transfer_table_is_read(tmp_path):
    points = plot_datasheet.read_table(fake_run(tmp_path) / "model" / "tt" / "transfer.txt", plot_datasheet.TRANSFER_NAMES, 9)
    assert points["photocurrent_a"] == pytest.approx(NINE, rel=1e-9, abs=0)
    assert points["transistor_iout_a"][-1] == pytest.approx(12e-6, rel=1e-9, abs=0)


@pytest.mark.parametrize("edit, words", [
    (lambda lines: ["# photocurrent_a transistor_iout_a model_iout_a"] + lines[1:], "first line"),
    (lambda lines: lines[:5] + [lines[5].replace("e-06", "x-06", 1)] + lines[6:], "line 6"),
    (lambda lines: lines[:4] + [lines[4] + " 1.0"] + lines[5:], "line 5 has 4 fields"),
    (lambda lines: lines[:-1], "8 rows where 9"),
    (lambda lines: lines[:3] + [lines[4], lines[3]] + lines[5:], "not strictly increasing"),
])
def test_garbled_transfer_table_fails(tmp_path, edit, words):
    path = fake_run(tmp_path) / "model" / "tt" / "transfer.txt"
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(PlotError, match=words):
        plot_datasheet.read_table(path, plot_datasheet.TRANSFER_NAMES, 9)


def test_sweep_short_of_the_nine_points_fails(tmp_path):
    runs = fake_run(tmp_path)
    lights = np.linspace(0, 50e-12, 256)
    write_table(runs / "model" / "tt" / "sweep.txt", plot_datasheet.SWEEP_NAMES, zip(lights, 2e-6 + 1e5 * lights))
    with pytest.raises(PlotError, match="not over the nine points"):
        plot_datasheet.nonlinearity(runs, "test")


# Bright transfer

def test_bright_reads_are_read_in_order(tmp_path):
    lights, reads = plot_datasheet.bright_reads(fake_run(tmp_path) / "bright" / "tt" / "bright.txt")
    assert lights == pytest.approx(plot_datasheet.BRIGHT_LIGHTS, rel=1e-9, abs=0)
    assert reads[0] == pytest.approx(15e-6, rel=1e-9, abs=0)
    assert reads[-1] == pytest.approx(19e-6, rel=1e-9, abs=0)


@pytest.mark.parametrize("edit, words", [
    (lambda lines: lines[:3] + lines[4:], "not the bench's 9"),
    (lambda lines: lines[:2] + [lines[3], lines[2]] + lines[4:], "not the bench's 9"),
    (lambda lines: lines[:4] + [lines[4].replace("e-0", "x-0", 1)] + lines[5:], "not a number"),
    (lambda lines: [lines[0].replace("iout", "i_out")] + lines[1:], "no column iout"),
])
def test_garbled_bright_reads_fail(tmp_path, edit, words):
    path = fake_run(tmp_path) / "bright" / "tt" / "bright.txt"
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(PlotError, match=words):
        plot_datasheet.bright_reads(path)


# Fixed pattern

def test_fpn_sigma_is_the_sample_sigma(tmp_path):
    reads = plot_datasheet.fpn_reads(fake_run(tmp_path) / "fpn")
    assert reads["read10_ua"] == pytest.approx(READ10_UA, rel=1e-9, abs=0)
    deviations, sigma = plot_datasheet.spread_na(reads["read10_ua"])
    assert np.allclose(np.abs(deviations), 20.0, rtol=1e-6, atol=0)
    assert sigma == pytest.approx(20.0 * math.sqrt(30 / 29), rel=1e-6, abs=0)
    assert plot_datasheet.spread_na(reads["dark_ua"])[1] == pytest.approx(10.0 * math.sqrt(30 / 29), rel=1e-6, abs=0)


def test_fpn_with_a_sample_missing_fails(tmp_path):
    folder = fake_run(tmp_path) / "fpn"
    shutil.rmtree(folder / "tt_sample_17")
    with pytest.raises(PlotError, match="29 sample folders"):
        plot_datasheet.fpn_reads(folder)


def test_fpn_with_an_extra_sample_fails(tmp_path):
    folder = fake_run(tmp_path) / "fpn"
    shutil.copytree(folder / "tt_sample_1", folder / "tt_sample_31")
    with pytest.raises(PlotError, match="31 sample folders"):
        plot_datasheet.fpn_reads(folder)


@pytest.mark.parametrize("text, words", [
    ("read10_ua = 3.1\n", "0 lines 'dark_ua"),
    ("read10_ua = 3.1x\ndark_ua = 2.1\n", "not a number"),
    ("read10_ua = 3.1\nread10_ua = 3.2\ndark_ua = 2.1\n", "2 lines 'read10_ua"),
])
def test_fpn_with_a_garbled_log_fails(tmp_path, text, words):
    folder = fake_run(tmp_path) / "fpn"
    (folder / "tt_sample_9" / "run.log").write_text(text)
    with pytest.raises(PlotError, match=words):
        plot_datasheet.fpn_reads(folder)


# Noise

def test_noise_densities_are_the_roots_of_each_block(tmp_path):
    read_e, shares, densities = plot_datasheet.noise_densities(fake_run(tmp_path) / "noise" / "tt_temp_85")
    assert read_e == pytest.approx(29.4311)
    assert shares == SHARES
    frequency, curves = densities["sample"]
    assert frequency == pytest.approx(FREQUENCY, rel=1e-12, abs=0)
    for name, level in BLOCK_LEVELS.items():
        assert curves[name] == pytest.approx(math.sqrt(level), rel=1e-9, abs=0)
    assert curves["total"] == pytest.approx(math.sqrt(1.1 * sum(BLOCK_LEVELS.values())), rel=1e-9, abs=0)
    assert set(read_noise.BLOCKS) == set(shares)


def test_noise_without_a_block_share_fails(tmp_path):
    post = fake_run(tmp_path) / "noise" / "tt_temp_85" / "post.log"
    post.write_text(post.read_text().replace("share_block_bias_pct", "share_bias_pct"))
    with pytest.raises(PlotError, match="share_block_bias_pct"):
        plot_datasheet.noise_densities(post.parent)


def test_noise_without_a_block_in_the_spectrum_fails(tmp_path):
    folder = fake_run(tmp_path) / "noise" / "tt_temp_85"
    write_raw(folder / "spectrum_hold.raw", {DEVICES["pixel4"]: 1e-16}, 1e-16)
    with pytest.raises(PlotError, match="block_column_amp"):
        plot_datasheet.noise_densities(folder)


# Whole run

def test_run_writes_every_plot(tmp_path):
    runs, out = fake_run(tmp_path / "run"), tmp_path / "figures"
    assert plot_datasheet.main([str(runs), "--out", str(out), "--label", "test"]) == 0
    names = ["transfer.png", "transfer_bright.png", "nonlinearity.png", "noise.png", "fpn.png", "loop_gain.png"]
    assert sorted(path.name for path in out.iterdir()) == sorted(names)
    for name in names:
        assert 0 < (out / name).stat().st_size < plot_datasheet.LARGEST_BYTES


def test_run_without_stability_leaves_loop_gain_out(tmp_path):
    runs, out = fake_run(tmp_path / "run"), tmp_path / "figures"
    shutil.rmtree(runs / "stability")
    assert plot_datasheet.main([str(runs), "--out", str(out), "--label", "test"]) == 0
    assert not (out / "loop_gain.png").exists() and (out / "fpn.png").exists()


@pytest.mark.parametrize("missing", ["fpn/tt_sample_30/run.log", "model/tt/sweep.txt", "noise/tt_temp_85/spectrum_hold.raw",
                                     "bright/tt/bright.txt", "model/tt/bright_sweep.txt"])
def test_run_with_an_input_missing_writes_nothing(tmp_path, capsys, missing):
    runs, out = fake_run(tmp_path / "run"), tmp_path / "figures"
    (runs / missing).unlink()
    assert plot_datasheet.main([str(runs), "--out", str(out), "--label", "test"]) == 1
    assert not out.exists()
    assert capsys.readouterr().err.strip().splitlines()[-1].startswith("plot_datasheet: ")
