#!/usr/bin/env python3
"""Read noise of the column from the noise bench's spectra"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

GROUPS = ["pixel", "reference", "load", "memory", "switch", "j", "tail", "output"]
INTEGRATION_S = 50e-6
POSITIVE = ("csense_f", "gain_sample_v_per_v", "gain_hold_a_per_v", "idark_a", "output_pole_hz")
SIGNED = ("iout_hold_ua", "pixel_leak_fa")
# With the memory holding its sampled current, only the 2 uA pedestal reaches
# IOUT. The four corners at 85 C gave 2.04 to 2.10 uA, so the band leaves room
# for mirror offsets and still fails a sagging gate (26 uA at tt through 1e15
# ohm) or a gate held high, which starves M_o.
PEDESTAL_UA = (1.5, 3.0)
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
    low, high = PEDESTAL_UA
    current = values["iout_hold_ua"]
    if not low <= current <= high:
        raise measure.MeasureError(
            f"hold phase carries {current:.4g} uA at IOUT, outside the pedestal band {low} to {high} uA; "
            "the held memory gate is not at its sampled voltage, so the hold-phase noise is not the column's"
        )


def band_power(record, low, pole=None):
    """Power of the total and of each group from low up to the end of the record.

    With a pole, each spectrum first passes a first-order low-pass at that frequency.
    """
    frequency = record.real(record.names[0])
    weight = 1 if pole is None else 1 / (1 + (frequency / pole) ** 2)
    spectra = {name: record.real(name) * weight for name in ["onoise_spectrum"] + GROUPS}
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
        "hold_ktc_e": math.sqrt(referred["sample"]["switch"]),
        "csense_ff": values["csense_f"] * 1e15,
    }
    for name in GROUPS:
        results[f"share_{name}_pct"] = 100 * (referred["sample"][name] + referred["hold"][name]) / total
    results["share_dark_pct"] = 100 * dark / total
    grouped = sum(referred[phase][name] for phase in referred for name in GROUPS)
    results["share_other_pct"] = 100 * (total - dark - grouped) / total
    return results


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(measure.locate("run.log")).parent
    try:
        measure.progress(f"reading noise spectra in {folder}")
        sample = measure.read(folder / "spectrum_sample.txt")
        hold = measure.read(folder / "spectrum_hold.txt")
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
