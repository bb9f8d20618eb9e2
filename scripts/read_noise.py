#!/usr/bin/env python3
"""Read noise of the column from the noise bench's spectra"""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

# Device groups by instance path below the column, each a tuple of path prefixes.
# A drawn block's extracted devices lose their names, so its fine groups find nothing
# and only its block total is given.
FINE_GROUPS = {
    "pixel": ("xc.xpix0.",),
    "reference": ("xc.xamp.xmref.", "xc.xamp.xmrsel.", "xc.xamp.xmrc."),
    "load": ("xc.xamp.xml1.", "xc.xamp.xml2."),
    "memory": ("xc.xhold.xmm.", "xc.xhold.xmmc."),
    "switch": ("xc.xhold.xms.", "xc.xhold.xmd."),
    "j": tuple(f"xc.xamp.{name}." for name in ("xmj1", "xmj2", "xmj3", "xmj4", "xmjc")) + ("xbias.xmjd.",),
    "tail": tuple(f"xc.xamp.{name}." for name in ("xmt1", "xmt2", "xmt3", "xmt4"))
    + tuple(f"xbias.{name}." for name in ("xmb0", "xmn1", "xmn0", "xmb1")),
    "output": ("xc.xout.xmx.", "xc.xout.xmo.", "xc.xout.xmc.", "xc.xout.xmcc.", "xc.xout.xmp."),
}
BLOCKS = {
    "pixel4": "xc.xpix0.",
    "column_amp": "xc.xamp.",
    "sample_hold": "xc.xhold.",
    "bias": "xbias.",
    "output_mirror": "xc.xout.",
}
GROUPS = list(FINE_GROUPS)
DEVICE_PREFIX = "onoise_n."
INTEGRATION_S = 50e-6
POSITIVE = ("csense_f", "gain_sample_v_per_v", "gain_hold_a_per_v", "idark_a", "output_pole_hz", "iout_sample_ua")
SIGNED = ("iout_hold_ua", "pixel_leak_fa")
# With the memory holding its sampled current, only the pedestal reaches IOUT,
# as it does while the memory samples with XFER open. The four corners at 85 C
# gave 2.04 to 2.10 uA held against about 2.0 uA sampled, so the band on their
# ratio leaves room for offsets and still fails a sagging gate (26 uA at tt
# through 1e15 ohm) or a gate held high, which starves M_o. A ratio, rather than
# a band in uA, follows a change of the output mirror's own gain.
PEDESTAL_RATIO = (0.75, 1.5)
# Double sampling cancels what is slower than the 1.1 us between the two samples
CDS_INTERVAL_S = 1.1e-6


def scalars(log_path):
    """The name = number lines that the deck echoed into its log."""
    try:
        text = Path(log_path).read_text()
    except OSError:
        raise measure.MeasureError(f"{log_path}: cannot read the log") from None
    found = {}
    for name in POSITIVE + SIGNED:
        match = re.search(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if not match:
            raise measure.MeasureError(f"{log_path}: no line '{name} = number'")
        found[name] = measure.number(match[1])
        if name in POSITIVE and not found[name] > 0:
            raise measure.MeasureError(f"{log_path}: {name} is {match[1]}, not positive")
    return found


def check_hold(values):
    """Refuse a hold phase whose output current is not the pedestal."""
    low, high = PEDESTAL_RATIO
    current, pedestal = values["iout_hold_ua"], values["iout_sample_ua"]
    if not low * pedestal <= current <= high * pedestal:
        raise measure.MeasureError(
            f"hold phase carries {current:.4g} uA at IOUT, outside {low} to {high} times the pedestal's "
            f"{pedestal:.4g} uA; the held memory gate is not at its sampled voltage, so the hold-phase noise "
            "is not the column's"
        )


def band_power(record, low, pole=None):
    """Power of the total and of each group from low up to the end of the record.

    With a pole, each spectrum first passes a first-order low-pass at that frequency.
    """
    frequency = record.real(record.names[0])
    weight = 1 if pole is None else 1 / (1 + (frequency / pole) ** 2)
    spectra = {name: record.real(name) * weight for name in record.names[1:]}
    if "onoise_spectrum" not in spectra:
        raise measure.MeasureError(f"{record.path}: no onoise_spectrum column")
    for name, psd in spectra.items():
        if (psd < 0).any():
            raise measure.MeasureError(f"{record.path}: column {name} has a negative PSD")
    return {name: measure.integrate(frequency, psd, low, None) for name, psd in spectra.items()}


def read_noise(sample, hold, values):
    """Electrons rms at the sense node, each share in percent of the total power."""
    low = 1 / (2 * math.pi * CDS_INTERVAL_S)
    electrons_per_volt = values["csense_f"] / measure.ELECTRON_CHARGE

    # Refer each phase to the sense node in electrons squared
    phases = {
        "sample": band_power(sample, low),
        # The next stage is taken to have the output mirror's bandwidth
        "hold": band_power(hold, low, values["output_pole_hz"]),
    }
    gains = {"sample": values["gain_sample_v_per_v"], "hold": values["gain_hold_a_per_v"]}
    referred = {
        phase: {name: power / gains[phase] ** 2 * electrons_per_volt**2 for name, power in powers.items()}
        for phase, powers in phases.items()
    }
    # The pixel's own leakage adds its shot noise to the photodiode's. A net
    # current into the node is counted by its size, since both directions are shot noise.
    leak = abs(values["pixel_leak_fa"]) * 1e-15
    dark = (values["idark_a"] + leak) * INTEGRATION_S / measure.ELECTRON_CHARGE

    total = referred["sample"]["onoise_spectrum"] + referred["hold"]["onoise_spectrum"] + dark
    results = {
        "read_e": math.sqrt(total),
        "sample_e": math.sqrt(referred["sample"]["onoise_spectrum"]),
        "hold_e": math.sqrt(referred["hold"]["onoise_spectrum"]),
        "dark_shot_e": math.sqrt(dark),
        "csense_ff": values["csense_f"] * 1e15,
    }
    # The switch's sampled noise is the hold kT/C, named only where the switch keeps its name
    if "switch" in referred["sample"]:
        results["hold_ktc_e"] = math.sqrt(referred["sample"]["switch"])
    # A group that one phase lacks adds nothing there
    def share(name):
        return 100 * (referred["sample"].get(name, 0.0) + referred["hold"].get(name, 0.0)) / total

    found = [name for name in GROUPS if name in referred["sample"] or name in referred["hold"]]
    for name in found:
        results[f"share_{name}_pct"] = share(name)
    for name in BLOCKS:
        key = f"block_{name}"
        if key in referred["sample"] or key in referred["hold"]:
            results[f"share_{key}_pct"] = share(key)
    results["share_dark_pct"] = 100 * dark / total
    grouped = sum(referred[phase].get(name, 0.0) for phase in referred for name in found)
    results["share_other_pct"] = 100 * (total - dark - grouped) / total
    return results


def read_raw(path):
    """Names and values (points by variables) of a real ASCII raw file that ngspice wrote."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise measure.MeasureError(f"{path}: cannot read the raw file") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise measure.MeasureError(f"{path}: not an ASCII raw file with variables and values") from None
    if any(line.startswith("Flags:") and "complex" in line for line in lines[:start]):
        raise measure.MeasureError(f"{path}: complex data where noise densities are real")

    # Names are tab-separated and may hold spaces
    header = [line.split("\t") for line in lines[start:start + count]]
    if len(header) != count or any(len(fields) < 3 or fields[1] != str(index) for index, fields in enumerate(header)):
        raise measure.MeasureError(f"{path}: garbled variable list")
    names = [fields[2] for fields in header]

    # Each point is its index and first value, then one value a line
    words = [line.split() for line in lines[values_at:] if line.strip()]
    if len(words) != count * points:
        raise measure.MeasureError(f"{path}: {len(words)} value lines where {count} x {points} are due")
    table = np.empty((points, count))
    try:
        for point in range(points):
            block = words[point * count:(point + 1) * count]
            if len(block[0]) != 2 or int(block[0][0]) != point or any(len(entry) != 1 for entry in block[1:]):
                raise ValueError
            table[point] = [float(block[0][1])] + [float(entry[0]) for entry in block[1:]]
    except ValueError:
        raise measure.MeasureError(f"{path}: garbled values at point {point}") from None
    if not np.isfinite(table).all():
        raise measure.MeasureError(f"{path}: a value is not finite")
    return names, table


def group_devices(path):
    """Sum the per-device noise of a noise plot that the deck wrote as an ASCII raw file into groups.

    A device's total is a variable named onoise_n.PATH.ELEMENT; its parts add a suffix
    (_flicker, _rjund and so on) and are left out, since the total holds them.
    """
    header, table = read_raw(path)

    first = {}
    for index, name in enumerate(header):
        first.setdefault(name, index)
    if header[0] != "frequency" or "onoise_spectrum" not in first:
        raise measure.MeasureError(f"{path}: expected frequency first and an onoise_spectrum column")
    devices = [name for name in first if name.startswith(DEVICE_PREFIX)]
    known = set(devices)

    def is_part(name):
        tail = name.rfind(".")
        return any(name[:index] in known for index in range(tail, len(name)) if name[index] == "_")

    totals = [name for name in devices if not is_part(name)]
    if not totals:
        raise measure.MeasureError(f"{path}: no device noise columns ({DEVICE_PREFIX}...)")

    columns = {"frequency": table[:, first["frequency"]], "onoise_spectrum": table[:, first["onoise_spectrum"]]}
    names = ["frequency", "onoise_spectrum"]

    def add(key, prefixes):
        members = [name for name in totals if name[len(DEVICE_PREFIX):].startswith(prefixes)]
        if members:
            columns[key] = sum(table[:, first[name]] for name in members)
            names.append(key)

    for key, prefixes in FINE_GROUPS.items():
        add(key, prefixes)
    for block, prefix in BLOCKS.items():
        add(f"block_{block}", (prefix,))
    return measure.Record(str(path), names, columns)


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(measure.locate("run.log")).parent
    try:
        measure.progress(f"reading noise spectra in {folder}")
        sample = group_devices(folder / "spectrum_sample.raw")
        hold = group_devices(folder / "spectrum_hold.raw")
        values = scalars(folder / "run.log")
        measure.progress(f"hold-phase IOUT {values['iout_hold_ua']:.4g} uA, pixel leakage {values['pixel_leak_fa']:.4g} fA")
        check_hold(values)
        for name, value in read_noise(sample, hold, values).items():
            print(f"{name} = {value:.6g}")
    except measure.MeasureError as error:
        print(f"read_noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
