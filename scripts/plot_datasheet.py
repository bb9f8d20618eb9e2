#!/usr/bin/env python3
"""Datasheet plots from a signoff run"""

import argparse
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if done.returncode:
        raise measure.MeasureError("cannot read the commit")
    return done.stdout.strip()


def linearity(runs, out, label):
    record = measure.read(runs / "linearity" / "tt" / "linearity.txt")
    iph = record.real("iph") * 1e12
    iout = record.real("iout") * 1e6
    line = iout[0] + (iout[-1] - iout[0]) * (iph - iph[0]) / (iph[-1] - iph[0])
    figure, axis = plt.subplots(figsize=(5, 3.4))
    axis.plot(iph, iout, "o-", label="IOUT")
    axis.plot(iph, line, "--", label="endpoint fit")
    axis.set_xlabel("photocurrent (pA)")
    axis.set_ylabel("IOUT (uA)")
    axis.set_title(f"Transfer, {label}", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "linearity.png", dpi=100)
    plt.close(figure)


def loop(runs, out, label):
    record = measure.read(runs / "stability" / "tt" / "stability_loop.txt")
    frequency = record.real("frequency")
    gain = record.column("loopgain")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True)
    top.semilogx(frequency, 20 * np.log10(np.abs(gain)))
    top.set_ylabel("|T| (dB)")
    top.set_title(f"S/H loop gain, dark pixel, {label}", fontsize=8)
    bottom.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))))
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "loop_gain.png", dpi=100)
    plt.close(figure)


def noise(runs, out, label):
    folder = runs / "noise" / "tt_temp_85"
    figure, axis = plt.subplots(figsize=(5, 3.4))
    for name, title in (("sample", "memory gate, sampling (V/rtHz)"), ("hold", "output current, holding (A/rtHz)")):
        record = measure.read(folder / f"spectrum_{name}.txt")
        axis.loglog(record.real("frequency"), np.sqrt(record.real("onoise_spectrum")), label=title)
    axis.set_xlabel("frequency (Hz)")
    axis.set_title(f"Noise spectra at 85 C, {label}", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "noise.png", dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="?", default="build/signoff/navpix/spec", help="folder of the bench runs")
    parser.add_argument("--out", default="doc/figures")
    arguments = parser.parse_args()
    runs, out = Path(arguments.runs), Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        label = f"schematic, tt, commit {commit()}"
        for plot in (linearity, loop, noise):
            measure.progress(f"plotting {plot.__name__}")
            plot(runs, out, label)
    except measure.MeasureError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
