#!/usr/bin/env python3
"""Bench measurements"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field

import numpy as np

ELECTRON_CHARGE = 1.602176634e-19
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class MeasureError(Exception):
    pass


def progress(message):
    print(f"measure: {message}", file=sys.stderr)


def number(text):
    """A float from plain or SPICE notation (2.5u, 1meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.strip().lower())
    if not match:
        raise MeasureError(f"{text!r} is not a number")
    value = float(match[1]) * SUFFIXES.get(match[2], 1.0)
    if not math.isfinite(value):
        raise MeasureError(f"{text!r} is not a finite number")
    return value


# Data files

@dataclass
class Record:
    path: str
    names: list
    columns: dict = field(default_factory=dict)

    @property
    def scale(self):
        return self.columns[self.names[0]]

    def column(self, name):
        if name not in self.columns:
            raise MeasureError(f"no column {name} (it has {', '.join(self.names)})")
        return self.columns[name]

    def real(self, name):
        values = self.column(name)
        if np.iscomplexobj(values):
            raise MeasureError(f"column {name} is complex where a real vector is needed")
        return values

    def only(self, kind):
        """The single data column after the scale, or an error naming the choices."""
        data = self.names[1:]
        if len(data) != 1:
            raise MeasureError(f"expected exactly one {kind} column after {self.names[0]}, found {len(data)} ({', '.join(data) or 'none'}); name one with --column")
        return data[0]


def locate(name):
    """A bare file name is looked up in SIGNOFF_DIR, anything with a folder in it is taken as it is."""
    if os.path.dirname(name):
        return name
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def read(path):
    """Read a file that ngspice wrote with wr_singlescale and wr_vecnames set.

    The header line holds one name a column. A complex vector takes two
    adjacent columns of the same name (real part, then imaginary part) and
    comes back as one complex array.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle]
    except FileNotFoundError:
        raise MeasureError("file not found") from None
    except OSError as error:
        raise MeasureError(f"cannot read the file ({error.strerror})") from None

    # Split header and rows
    numbered = [(index + 1, words) for index, words in enumerate(lines) if words]
    if not numbered:
        raise MeasureError("empty file")
    header = numbered[0][1]
    if all(_is_float(word) for word in header):
        raise MeasureError("no header line of vector names (the deck must set wr_vecnames before wrdata)")
    rows = numbered[1:]
    if not rows:
        raise MeasureError("header but no data rows")

    # Parse numbers
    table = np.empty((len(rows), len(header)))
    for index, (line, words) in enumerate(rows):
        if len(words) != len(header):
            raise MeasureError(f"line {line} has {len(words)} fields where the header has {len(header)}")
        for position, word in enumerate(words):
            try:
                value = float(word)
            except ValueError:
                raise MeasureError(f"line {line} field {position + 1} ({word!r}) is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"line {line} field {position + 1} is {word}")
            table[index, position] = value

    # Pair complex columns
    record = Record(path, [])
    position = 0
    while position < len(header):
        name = header[position]
        if name in record.columns:
            raise MeasureError(f"column {name} appears twice apart (the deck must set wr_singlescale before wrdata)")
        width = 2 if position + 1 < len(header) and header[position + 1] == name else 1
        if width == 2 and position + 2 < len(header) and header[position + 2] == name:
            raise MeasureError(f"column {name} appears three times in a row")
        values = table[:, position]
        if width == 2:
            values = values + 1j * table[:, position + 1]
        record.names.append(name)
        record.columns[name] = values
        position += width
    return record


def _is_float(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# Linearity

def linearity(iph, iout):
    """Endpoint INL of the transfer iout(iph), in percent of the output full scale."""
    iph, iout = np.asarray(iph, float), np.asarray(iout, float)
    if len(iph) < 3:
        raise MeasureError(f"{len(iph)} points, at least 3 are needed")
    if np.any(np.diff(iph) <= 0):
        raise MeasureError("iph is not strictly increasing")
    fullscale = iout[-1] - iout[0]
    if fullscale == 0:
        raise MeasureError("iout full scale is zero")

    slope = fullscale / (iph[-1] - iph[0])
    line = iout[0] + slope * (iph - iph[0])
    deviation = np.abs(iout - line)
    worst = int(np.argmax(deviation))
    return {
        "inl_pct": 100 * deviation[worst] / abs(fullscale),
        "gain_ua_per_100pa": slope * 100e-12 / 1e-6,
        "worst_point_pa": iph[worst] / 1e-12,
    }


# Noise

def integrate(frequency, psd, low=None, high=None):
    """Trapezoid integral of a PSD over [low, high], on the given grid.

    Band edges that fall between grid points get a point of their own,
    interpolated linearly, so the result is the same piecewise-linear
    integral as over the full grid.
    """
    frequency, psd = np.asarray(frequency, float), np.asarray(psd, float)
    low = frequency[0] if low is None else low
    high = frequency[-1] if high is None else high
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasureError(f"band {low:g} to {high:g} Hz is not inside the record ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    values = np.interp(grid, frequency, psd)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2))


def noise(frequency, spectra, total, low=None, high=None):
    """rms of every spectrum in {name: PSD} and each source's share of the total power.

    The spectra must be power densities (V^2/Hz or A^2/Hz). ngspice writes
    V/sqrt(Hz) unless the deck sets sqrnoise before the noise analysis, and
    the file cannot tell the two apart.
    """
    frequency = np.asarray(frequency, float)
    if len(frequency) < 2:
        raise MeasureError("fewer than 2 frequency points")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not strictly increasing")
    for name, psd in spectra.items():
        if np.iscomplexobj(psd):
            raise MeasureError(f"column {name} is complex where a PSD is needed")
        if np.any(np.asarray(psd) < 0):
            raise MeasureError(f"column {name} has a negative PSD")

    power = {name: integrate(frequency, psd, low, high) for name, psd in spectra.items()}
    if power[total] <= 0:
        raise MeasureError(f"total {total} integrates to zero")
    results = {}
    for name, value in power.items():
        if name != total:
            results[f"{_label(name)}_rms"] = math.sqrt(value)
            results[f"{_label(name)}_share_pct"] = 100 * value / power[total]
    results["total_rms"] = math.sqrt(power[total])
    return results


def electrons(capacitance, v_rms):
    """Input-referred charge in electrons for an rms voltage on a capacitance."""
    return capacitance * v_rms / ELECTRON_CHARGE


def _label(name):
    """A vector name made fit for a 'name = number' line (v(out) gives v_out)."""
    label = re.sub(r"\W+", "_", name).strip("_").lower()
    return label if re.match(r"[a-z_]", label) else f"n_{label}"


# Settling

def sample(time, values, t):
    """The value at time t, linearly interpolated."""
    time = np.asarray(time, float)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not increasing")
    if not time[0] <= t <= time[-1]:
        raise MeasureError(f"t = {t:g} s is outside the record ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(t, time, values))


def settling(time, values, t1, t2, settled, fullscale):
    """Error of the samples at t1 and t2 against the settled value, in percent of full scale."""
    if fullscale <= 0:
        raise MeasureError(f"full scale {fullscale:g} is not positive")
    first = 100 * abs(sample(time, values, t1) - settled) / fullscale
    second = 100 * abs(sample(time, values, t2) - settled) / fullscale
    return {"error_pct": max(first, second), "error1_pct": first, "error2_pct": second}


# Phase margin

def phase_margin(frequency, loop_gain):
    """Phase margin and unity-gain frequency of a complex loop gain T.

    T must be the return ratio with the inversion of the loop already taken
    out, so a negative-feedback loop has T near +|T| (phase 0) at low
    frequency, a single pole gives about 90 deg and a loop with its phase at
    -180 deg at the crossing gives 0. The crossing is the first point where
    |T| falls through 1, found by linear interpolation of log|T| and of the
    unwrapped phase against log frequency.
    """
    frequency, loop_gain = np.asarray(frequency, float), np.asarray(loop_gain)
    if not np.iscomplexobj(loop_gain):
        raise MeasureError("the loop gain is real, an AC vector with real and imaginary parts is needed")
    if len(frequency) < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not positive and strictly increasing")
    if np.any(loop_gain == 0):
        raise MeasureError("the loop gain is zero at some frequency")

    # Check the sign convention
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 150:
        raise MeasureError(f"the loop gain has {phase[0]:.1f} deg at {frequency[0]:g} Hz; the file must hold T with the loop inversion removed (phase near 0 at low frequency)")

    # Find the first fall through unity
    magnitude = np.log(np.abs(loop_gain))
    falls = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if len(falls) == 0:
        raise MeasureError(f"|T| never falls through 1 (it runs from {np.abs(loop_gain[0]):.4g} to {np.abs(loop_gain[-1]):.4g})")
    index = falls[0]
    fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    log_frequency = np.log(frequency)
    crossing = math.exp(log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index]))
    crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
    return {"pm_deg": 180 + crossing_phase, "ugf_hz": crossing}


# Statistics

def sigma(values):
    """Mean and sample standard deviation (ddof=1)."""
    values = np.asarray(values, float)
    if len(values) < 2:
        raise MeasureError(f"{len(values)} value(s), at least 2 are needed")
    return float(np.mean(values)), float(np.std(values, ddof=1))


# Command line

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


OP_METHODS = ("direct", "gmin stepping", "source stepping", "transient")


def op_method(lines):
    """How ngspice reached the one operating point in a log: 0 direct, 1 gmin, 2 source stepping, 3 transient."""
    analyses = [line for line in lines if line.lstrip().startswith("Doing analysis at TEMP")]
    if len(analyses) != 1:
        raise MeasureError(f"{len(analyses)} analyses in the log where one operating point is needed")
    errors = [line.strip() for line in lines if re.match(r"\s*Error\b", line)]
    if errors:
        raise MeasureError(f"ngspice reported {errors[0]!r}")
    text = "\n".join(lines).lower()
    started = text.count("transient op started")
    if started:
        if "transient op finished successfully" not in text:
            raise MeasureError("the transient operating point started and never finished")
        return {"op_method": 3}
    if "source stepping completed" in text:
        return {"op_method": 2}
    if "gmin stepping completed" in text:
        return {"op_method": 1}
    if "starting" in text and "stepping" in text:
        raise MeasureError("a stepping method started and neither completed nor fell back")
    return {"op_method": 0}


def _number_argument(text):
    try:
        return number(text)
    except MeasureError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def _load(name):
    path = locate(name)
    try:
        record = read(path)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    progress(f"read {path} ({len(record.scale)} rows, {', '.join(record.names)})")
    return record


def _in_file(record, action):
    try:
        return action()
    except MeasureError as error:
        raise MeasureError(f"{record.path}: {error}") from None


def _run_linearity(arguments):
    record = _load(arguments.file)
    return _in_file(record, lambda: linearity(record.real("iph"), record.real("iout")))


def _run_noise(arguments):
    record = _load(arguments.file)

    def measure():
        # Take the last column as the total
        spectra = {name: record.column(name) for name in record.names[1:]}
        if not spectra:
            raise MeasureError("no PSD column after the frequency")
        results = noise(record.scale, spectra, record.names[-1], arguments.band_low, arguments.band_high)
        if arguments.capacitance is not None:
            results["total_electrons"] = electrons(arguments.capacitance, results["total_rms"])
        return results

    return _in_file(record, measure)


def _run_settling(arguments):
    record = _load(arguments.file)
    settled_record = _load(arguments.settled_file)
    name = arguments.column or _in_file(record, lambda: record.only("value"))
    settled = _in_file(settled_record, lambda: float(settled_record.real(name)[-1]))
    progress(f"settled {name} = {settled:.6g}")
    return _in_file(record, lambda: settling(record.scale, record.real(name), arguments.t1, arguments.t2, settled, arguments.fullscale))


def _run_phase_margin(arguments):
    record = _load(arguments.file)
    name = arguments.column or _in_file(record, lambda: record.only("loop gain"))
    return _in_file(record, lambda: phase_margin(record.scale, record.column(name)))


def _run_sigma(arguments):
    try:
        mean, deviation = sigma(arguments.values)
    except MeasureError as error:
        raise MeasureError(f"sigma: {error}") from None
    return {"mean": mean, "sigma": deviation}


def _run_op_method(arguments):
    path = locate(arguments.file)
    try:
        with open(path) as log:
            lines = log.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    progress(f"read {path} ({len(lines)} lines)")
    try:
        results = op_method(lines)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    progress(f"operating point by {OP_METHODS[results['op_method']]}")
    return results


def parser():
    top = Parser(prog="measure.py", description="Figures from ngspice wrdata files, printed as 'name = number' lines.")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)

    command = commands.add_parser("linearity", help="endpoint INL of columns iph and iout")
    command.add_argument("file")
    command.set_defaults(run=_run_linearity)

    command = commands.add_parser("noise", help="rms and power share of each PSD column (V^2/Hz, set sqrnoise), the last column being the total")
    command.add_argument("file")
    command.add_argument("--band-low", type=_number_argument, help="lower band edge in Hz (default: first frequency)")
    command.add_argument("--band-high", type=_number_argument, help="upper band edge in Hz (default: last frequency)")
    command.add_argument("--capacitance", type=_number_argument, help="also print total_electrons for this capacitance in F")
    command.set_defaults(run=_run_noise)

    command = commands.add_parser("settling", help="error of two samples against the final value of a settled record")
    command.add_argument("file")
    command.add_argument("--t1", type=_number_argument, required=True)
    command.add_argument("--t2", type=_number_argument, required=True)
    command.add_argument("--settled-file", required=True)
    command.add_argument("--fullscale", type=_number_argument, required=True)
    command.add_argument("--column", help="value column (default: the only one)")
    command.set_defaults(run=_run_settling)

    command = commands.add_parser("phase_margin", help="phase margin and unity-gain frequency of a complex loop gain")
    command.add_argument("file")
    command.add_argument("--column", help="loop gain column (default: the only one)")
    command.set_defaults(run=_run_phase_margin)

    command = commands.add_parser("op_method", help="how ngspice reached the operating point of a log (0 direct, 1 gmin stepping, 2 source stepping, 3 transient)")
    command.add_argument("file")
    command.set_defaults(run=_run_op_method)

    command = commands.add_parser("sigma", help="mean and sample standard deviation")
    command.add_argument("values", nargs="*", type=_number_argument)
    command.set_defaults(run=_run_sigma)
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)

    # Keep negative values such as -1e-3 from being read as options
    if argv[:1] == ["sigma"] and "--" not in argv:
        argv.insert(1, "--")

    try:
        arguments = parser().parse_args(argv)
        results = arguments.run(arguments)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
