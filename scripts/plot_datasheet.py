#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import io
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import read_noise  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
POINTS = 9
LEVELS = 256
SAMPLES = 30
SIZE_IN = (5, 3.4)
DPI = 100
LARGEST_BYTES = 100_000
TRANSFER_NAMES = ["photocurrent_a", "model_iout_a", "transistor_iout_a"]
BRIGHT_LIGHTS = [100e-12, 300e-12, 1e-9, 3e-9, 10e-9, 30e-9, 100e-9, 300e-9, 1e-6]
BRIGHT_LEVELS = 61
BRIGHT_NAMES = ["photocurrent_a", "model_iout_a"]
SWEEP_NAMES = ["photocurrent_a", "model_iout_a"]
FPN_NAMES = ("read10_ua", "dark_ua")


class PlotError(Exception):
    pass


def progress(message):
    print(f"plot_datasheet: {message}", file=sys.stderr)


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT)
    if done.returncode or not done.stdout.strip():
        raise PlotError("cannot read the commit of HEAD, give --label")
    return done.stdout.strip()


def read_table(path, names, rows):
    """Columns of a file with a '# name ...' title line and rows of numbers."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines()]
    except OSError:
        raise PlotError(f"{path}: cannot read the file") from None

    # Check the title line, which names the columns
    if not lines or lines[0][:1] != ["#"] or lines[0][1:] != names:
        raise PlotError(f"{path}: first line is not '# {' '.join(names)}'")

    # Parse the rows
    table = []
    for number, words in enumerate(lines[1:], start=2):
        if not words:
            continue
        if len(words) != len(names):
            raise PlotError(f"{path}: line {number} has {len(words)} fields where {len(names)} are due")
        try:
            table.append([measure.number(word) for word in words])
        except measure.MeasureError as error:
            raise PlotError(f"{path}: line {number}: {error}") from None
    if len(table) != rows:
        raise PlotError(f"{path}: {len(table)} rows where {rows} are due")

    columns = dict(zip(names, np.array(table).T))
    if np.any(np.diff(columns[names[0]]) <= 0):
        raise PlotError(f"{path}: {names[0]} is not strictly increasing")
    return columns


def deviation_pct(iph, iout, reference=None):
    """Signed deviation of iout from the endpoint line, in percent of full scale.

    The line runs through the first and last points of reference, a pair
    (iph, iout) that defaults to the data itself. A point above the line is positive.
    """
    iph, iout = np.asarray(iph, float), np.asarray(iout, float)
    line_iph, line_iout = (iph, iout) if reference is None else (np.asarray(reference[0], float), np.asarray(reference[1], float))
    if len(line_iph) < 2 or line_iph[-1] <= line_iph[0]:
        raise PlotError("the endpoint line needs two points of rising photocurrent")
    fullscale = line_iout[-1] - line_iout[0]
    if fullscale == 0:
        raise PlotError("the full scale of the endpoint line is zero")
    line = line_iout[0] + fullscale * (iph - line_iph[0]) / (line_iph[-1] - line_iph[0])
    return 100 * (iout - line) / abs(fullscale)


def scalar(text, name, path):
    """The value of the one line 'name = number' in a log."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} lines '{name} = number' where exactly one is due")
    try:
        return measure.number(found[0])
    except measure.MeasureError as error:
        raise PlotError(f"{path}: {name}: {error}") from None


def read_log(path):
    try:
        return Path(path).read_text()
    except OSError:
        raise PlotError(f"{path}: cannot read the log") from None


def fpn_reads(folder):
    """The 10 pA and dark reads in uA of every mismatch sample, in sample order."""
    # Find the sample folders
    found = {}
    for entry in Path(folder).glob("tt_sample_*"):
        match = re.fullmatch(r"tt_sample_(\d+)", entry.name)
        if match and entry.is_dir():
            found[int(match[1])] = entry
    if sorted(found) != list(range(1, SAMPLES + 1)):
        raise PlotError(f"{folder}: {len(found)} sample folders where tt_sample_1 to tt_sample_{SAMPLES} are due")

    # Read both figures of every sample
    reads = {name: [] for name in FPN_NAMES}
    for index in sorted(found):
        path = found[index] / "run.log"
        text = read_log(path)
        for name in FPN_NAMES:
            reads[name].append(scalar(text, name, path))
    return {name: np.array(values) for name, values in reads.items()}


def spread_na(values_ua):
    """Deviations from the mean and their sample sigma, in nA."""
    values = np.asarray(values_ua, float) * 1e3
    if len(values) < 2:
        raise PlotError("a sigma needs at least two samples")
    return values - values.mean(), float(values.std(ddof=1))


def read_record(path):
    try:
        return measure.read(path)
    except measure.MeasureError as error:
        raise PlotError(f"{path}: {error}") from None


def column(record, name):
    try:
        return record.real(name)
    except measure.MeasureError as error:
        raise PlotError(f"{record.path}: {error}") from None


def block_shares(path):
    """Read noise in e- rms and each block's share of its power in percent."""
    text = read_log(path)
    shares = {name: scalar(text, f"share_block_{name}_pct", path) for name in read_noise.BLOCKS}
    return scalar(text, "read_e", path), shares


def grouped(path):
    try:
        return read_noise.group_devices(path)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


def finish(figure, axes):
    for axis in axes:
        axis.grid(True, which="major", alpha=0.3)
        axis.grid(True, which="minor", alpha=0.1)
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    return buffer.getvalue()


# Plots

def transfer(runs, label):
    folder = runs / "model" / "tt"
    points = read_table(folder / "transfer.txt", TRANSFER_NAMES, POINTS)
    sweep = read_table(folder / "sweep.txt", SWEEP_NAMES, LEVELS)

    # Draw the sweep under the transistor reads
    figure, axis = plt.subplots(figsize=SIZE_IN)
    axis.plot(sweep["photocurrent_a"] * 1e12, sweep["model_iout_a"] * 1e6, "-", linewidth=1, label=f"model, {LEVELS} levels")
    axis.plot(points["photocurrent_a"] * 1e12, points["transistor_iout_a"] * 1e6, "o", markersize=4, label="transistors")
    axis.set_xlabel("photocurrent (pA)")
    axis.set_ylabel("IOUT (uA)")
    axis.set_title(f"Transfer at tt, {label}", fontsize=8)
    axis.legend(fontsize=7)
    return finish(figure, [axis])


def bright_reads(path):
    """Transistor reads of the bright bench against their photocurrents, in A."""
    record = read_record(path)
    lights, reads = column(record, "photocurrent"), column(record, "iout")
    if len(lights) != len(BRIGHT_LIGHTS) or not np.allclose(lights, BRIGHT_LIGHTS, rtol=1e-6, atol=0):
        raise PlotError(f"{path}: photocurrents are not the bench's {len(BRIGHT_LIGHTS)} from 100 pA to 1 uA")
    return lights, reads


def transfer_bright(runs, label):
    lights, reads = bright_reads(runs / "bright" / "tt" / "bright.txt")
    low = read_record(runs / "linearity" / "tt" / "linearity.txt")
    low_lights, low_reads = column(low, "iph"), column(low, "iout")
    sweep = read_table(runs / "model" / "tt" / "bright_sweep.txt", BRIGHT_NAMES, BRIGHT_LEVELS)

    # Draw from the first lit linearity point up, on a log axis
    lit = low_lights > 0
    figure, axis = plt.subplots(figsize=SIZE_IN)
    axis.semilogx(sweep["photocurrent_a"], sweep["model_iout_a"] * 1e6, "-", linewidth=1, label="model")
    axis.semilogx(np.concatenate([low_lights[lit], lights]), np.concatenate([low_reads[lit], reads]) * 1e6, "o",
                  markersize=4, label="transistors")
    axis.axvline(100e-12, color="0.5", linewidth=0.8, linestyle=":")
    axis.set_xlabel("photocurrent (A), whole frame")
    axis.set_ylabel("IOUT (uA)")
    axis.set_title(f"Transfer to 1 uA at tt, {label}", fontsize=8)
    axis.legend(fontsize=7)
    return finish(figure, [axis])


def nonlinearity(runs, label):
    folder = runs / "model" / "tt"
    points = read_table(folder / "transfer.txt", TRANSFER_NAMES, POINTS)
    sweep = read_table(folder / "sweep.txt", SWEEP_NAMES, LEVELS)
    iph = points["photocurrent_a"]

    # Check that the sweep spans the nine points, since it is drawn against their line
    span = iph[-1] - iph[0]
    ends = sweep["photocurrent_a"][[0, -1]]
    if abs(ends[0] - iph[0]) > 1e-3 * span or abs(ends[-1] - iph[-1]) > 1e-3 * span:
        raise PlotError(f"{folder / 'sweep.txt'}: sweep runs from {ends[0]:.4g} to {ends[-1]:.4g} A, not over the nine points")

    # Draw the sweep against the model's own nine-point line
    figure, axis = plt.subplots(figsize=SIZE_IN)
    model_line = (iph, points["model_iout_a"])
    axis.plot(sweep["photocurrent_a"] * 1e12, deviation_pct(sweep["photocurrent_a"], sweep["model_iout_a"], model_line),
              "-", linewidth=1, color="C0", label=f"model, {LEVELS} levels")

    # Draw the nine points of each
    for key, name, marker, color in (("model_iout_a", "model", "s", "C0"), ("transistor_iout_a", "transistors", "o", "C1")):
        deviation = deviation_pct(iph, points[key])
        try:
            figure_pct = measure.linearity(iph, points[key])["inl_pct"]
        except measure.MeasureError as error:
            raise PlotError(f"{folder / 'transfer.txt'}: {name}: {error}") from None
        # Refuse a plot whose points disagree with the figure in its legend
        if not np.isclose(np.abs(deviation).max(), figure_pct, rtol=1e-9, atol=0):
            raise PlotError(f"{name}: largest plotted deviation {np.abs(deviation).max():.6g} % is not the INL of {figure_pct:.6g} %")
        axis.plot(iph * 1e12, deviation, marker, markersize=4, color=color, label=f"{name}, INL {figure_pct:.2f} %")

    axis.axhline(0, color="black", linewidth=0.5)
    axis.set_xlabel("photocurrent (pA)")
    axis.set_ylabel("deviation from endpoint line (% FS)")
    axis.set_title(f"Nonlinearity at tt, {label}", fontsize=8)
    axis.legend(fontsize=7)
    return finish(figure, [axis])


def noise_densities(folder):
    """Read noise in e- rms, block shares in percent, and per phase the total and block densities."""
    read_e, shares = block_shares(folder / "post.log")
    densities = {}
    for phase in ("sample", "hold"):
        path = folder / f"spectrum_{phase}.raw"
        progress(f"reading {path}")
        record = grouped(path)
        curves = {"total": np.sqrt(column(record, "onoise_spectrum"))}
        curves.update((name, np.sqrt(column(record, f"block_{name}"))) for name in shares)
        densities[phase] = (column(record, "frequency"), curves)
    return read_e, shares, densities


def noise(runs, label):
    read_e, shares, densities = noise_densities(runs / "noise" / "tt_temp_85")

    # Draw one panel a phase
    figure, axes = plt.subplots(1, 2, figsize=SIZE_IN, sharex=True)
    panels = (("sample", "sampling, memory gate", "V/rtHz"), ("hold", "holding, IOUT", "A/rtHz"))
    for axis, (phase, title, unit) in zip(axes, panels):
        frequency, curves = densities[phase]
        axis.loglog(frequency, curves["total"], color="black", linewidth=1.2, label=f"total, read {read_e:.1f} e-")
        for name, share in shares.items():
            axis.loglog(frequency, curves[name], linewidth=0.9, label=f"{name} {share:.0f} %")
        axis.set_title(title, fontsize=7)
        axis.set_ylabel(unit, fontsize=7)
        axis.set_xlabel("frequency (Hz)", fontsize=7)
        axis.tick_params(labelsize=6)

    figure.suptitle(f"Read noise at tt, 85 C, {label}", fontsize=8)
    axes[1].legend(fontsize=5.5, loc="lower left")
    return finish(figure, axes)


def fpn(runs, label):
    reads = fpn_reads(runs / "fpn")
    read10, sigma10 = spread_na(reads["read10_ua"])
    dark, sigma_dark = spread_na(reads["dark_ua"])

    # Share the bins between the two reads
    figure, axis = plt.subplots(figsize=SIZE_IN)
    bins = np.histogram_bin_edges(np.concatenate([read10, dark]), bins=12)
    axis.hist(read10, bins=bins, alpha=0.6, label=f"10 pA, sigma {sigma10:.1f} nA")
    axis.hist(dark, bins=bins, histtype="step", linewidth=1.5, label=f"dark, sigma {sigma_dark:.1f} nA")
    axis.set_xlabel("read less its mean (nA)")
    axis.set_ylabel("samples")
    axis.set_title(f"Fixed pattern, {SAMPLES} mismatch samples, tt, {label}", fontsize=8)
    axis.legend(fontsize=7)
    return finish(figure, [axis])


def loop_gain(runs, label):
    record = read_record(runs / "stability" / "tt" / "stability_loop.txt")
    frequency = column(record, "frequency")
    try:
        gain = record.column("loopgain")
    except measure.MeasureError as error:
        raise PlotError(f"{record.path}: {error}") from None

    # Draw magnitude over phase
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE_IN, sharex=True)
    top.semilogx(frequency, 20 * np.log10(np.abs(gain)))
    top.set_ylabel("|T| (dB)")
    top.set_title(f"S/H loop gain, dark pixel, tt, {label}", fontsize=8)
    bottom.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))))
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    return finish(figure, [top, bottom])


def render(runs, label):
    """Every plot as PNG bytes by file name, or an error before any is written."""
    if not runs.is_dir():
        raise PlotError(f"{runs}: no such run folder")
    plots = [transfer, transfer_bright, nonlinearity, noise, fpn]
    if (runs / "stability" / "tt" / "stability_loop.txt").exists():
        plots.append(loop_gain)
    else:
        progress("no stability run, loop_gain.png is left as it is")

    # Render every plot in memory
    images = {}
    for plot in plots:
        progress(f"plotting {plot.__name__}")
        image = plot(runs, label)
        if len(image) >= LARGEST_BYTES:
            raise PlotError(f"{plot.__name__}.png is {len(image)} bytes, over {LARGEST_BYTES}")
        images[f"{plot.__name__}.png"] = image
    return images


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from the folders of one signoff run.")
    parser.add_argument("runs", nargs="?", default="build/signoff/navpix/spec", help="run folder (default %(default)s)")
    parser.add_argument("--out", default="doc/figures", help="folder for the PNG files (default %(default)s)")
    parser.add_argument("--label", help="source named in every title (default: commit of HEAD)")
    arguments = parser.parse_args(argv)
    runs, out = Path(arguments.runs), Path(arguments.out)
    try:
        label = arguments.label or f"commit {commit()}"
        images = render(runs, label)

        # Write only once every plot is rendered
        out.mkdir(parents=True, exist_ok=True)
        for name, image in images.items():
            (out / name).write_bytes(image)
            progress(f"wrote {out / name} ({len(image) // 1000} kB)")
    except (PlotError, OSError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
