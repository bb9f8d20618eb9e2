#!/usr/bin/env python3
"""Column model fits"""

import math

import numpy as np
from scipy import linalg, optimize

from measure import MeasureError

Q = 1.602176634e-19
K_BOLTZMANN = 1.380649e-23


def dark_current(temp_c):
    """Photodiode dark current: 1 fA at 25 C, doubling every 8 C."""
    return 1e-15 * 2.0 ** ((temp_c - 25.0) / 8.0)


def _finite(name, values):
    values = np.asarray(values, float)
    if values.size == 0:
        raise MeasureError(f"{name}: no values")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: values that are not finite")
    return values


def at(time, values, t):
    """Value of a sampled waveform at time t, by linear interpolation inside the record."""
    time, values = _finite("time", time), _finite("waveform", values)
    if len(time) != len(values):
        raise MeasureError("time and waveform differ in length")
    if t < time[0] or t > time[-1]:
        raise MeasureError(f"time {t:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(t, time, values))


def slope(time, values, start, stop):
    """Least-squares slope of a waveform between two times, in units per second."""
    time, values = _finite("time", time), _finite("waveform", values)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three samples between {start:g} and {stop:g} s")
    return float(np.polyfit(time[inside], values[inside], 1)[0])


# Sense node

def capacitance(time, vsense, current, start, stop, window=2e-6):
    """Sense-node capacitance against voltage, C = I / (-dV/dt), fitted as c0 + c1 (v - vq).

    The current is the light plus the dark current that leaves the node. Returns c0, c1 and vq,
    where vq is the middle of the voltage range swept.
    """
    if current <= 0:
        raise MeasureError("the integrating current must be positive")
    edges = np.arange(start, stop - window / 2, window)
    if len(edges) < 3:
        raise MeasureError("too short a record for the capacitance")
    voltages, capacitances = [], []
    for edge in edges:
        rate = slope(time, vsense, edge, edge + window)
        if rate >= 0:
            raise MeasureError(f"the sense node does not fall near {edge:g} s")
        voltages.append(at(time, vsense, edge + window / 2))
        capacitances.append(current / -rate)
    voltages, capacitances = np.array(voltages), np.array(capacitances)
    vq = 0.5 * (voltages.max() + voltages.min())
    c1, c0 = np.polyfit(voltages - vq, capacitances, 1)
    return {"c0": float(c0), "c1": float(c1), "vq": float(vq)}


def sense_node(time, v_light, v_dark, v_reset, iph, temp_c, events):
    """Capacitance, reset feedthrough and the pixel's own leakage.

    Each row is released from reset while deselected and integrates until it is selected one frame
    later. At both ends the column reads a pixel at VRST (a row in its held reset or the idle pixel),
    so TAIL, to which a deselected input couples its sense node, stands at the same voltage and the
    charge is taken between them. events holds, for the lit and the dark row, the times of those two
    ends ("light", "dark"), the dark row's reset release ("release") and the span over which the lit
    row's slope gives the shape of C(v) ("shape").
    """
    dark_start, dark_end = events["dark"]
    dark_drop = at(time, v_dark, dark_start) - at(time, v_dark, dark_end)
    light_start, light_end = events["light"]
    v_start, v_end = at(time, v_light, light_start), at(time, v_light, light_end)
    if v_end >= v_start:
        raise MeasureError("the lit sense node does not fall over the frame")

    # shape of C(v) from the slope of the lit row, then its size from the charge over the frame
    shape = capacitance(time, v_light, iph, *events["shape"])
    c1, vq = shape["c1"], shape["vq"]
    swept = 0.5 * c1 * ((v_start - vq) ** 2 - (v_end - vq) ** 2)

    # the dark row's own fall over the frame adds its current to the light
    c0 = iph * (light_end - light_start) / (v_start - v_end)
    for _ in range(5):
        c_dark = c0 + c1 * (at(time, v_dark, dark_start) - vq)
        leak_total = c_dark * dark_drop / (dark_end - dark_start)
        c0 = ((iph + leak_total) * (light_end - light_start) - swept) / (v_start - v_end)

    release = events["release"]
    reset_level = at(time, v_reset, release)
    return {
        "c0": float(c0),
        "c1": float(c1),
        "vq": float(vq),
        "vrst": reset_level,
        "dv_reset": at(time, v_dark, release + 200e-9) - reset_level,
        "i_leak": leak_total - dark_current(temp_c),
    }


def select_step(levels, selected, order=4):
    """Step of the sense node as its row is selected, against the deselected level, as a polynomial.

    While a row is selected its input conducts and TAIL follows its sense node, so the step grows as
    the node falls. Returns the coefficients in (v - v0), lowest power first, v0 the middle of the
    levels, the levels' range and the worst residual.
    """
    levels, selected = _finite("select level", levels), _finite("selected level", selected)
    if len(levels) != len(selected) or len(levels) < order + 3:
        raise MeasureError(f"the select step needs at least {order + 3} levels, each with its selected level")
    if np.any(np.diff(levels) >= 0):
        raise MeasureError("the select levels must fall one after the other")
    steps = selected - levels
    if np.any(steps >= 0):
        raise MeasureError("the sense node does not step down as its row is selected")
    v0 = 0.5 * (levels.max() + levels.min())
    coefficients = np.polynomial.polynomial.polyfit(levels - v0, steps, order)
    residual = np.max(np.abs(np.polynomial.polynomial.polyval(levels - v0, coefficients) - steps))
    return {"select_step": [float(value) for value in coefficients], "select_v0": float(v0),
            "select_window": [float(levels.min()), float(levels.max())], "residual_v": float(residual)}


def floor_law(lights, voltages):
    """Sense-node floor against light, as a diode with a series resistance: -v = slope ln(1 + I/is) + rs I.

    The start comes from -v = a + slope ln I + rs I, which holds while the light is far above is, and
    the law is then fitted whole, since at 85 C is comes within a decade of the dimmest light.
    """
    lights, voltages = _finite("floor light", lights), _finite("floor voltage", voltages)
    if len(lights) != len(voltages) or len(lights) < 4:
        raise MeasureError("the floor needs at least four lights, each with a voltage")
    if np.any(lights <= 0) or np.any(np.diff(lights) <= 0):
        raise MeasureError("the floor's lights must be positive and rising")
    if np.any(voltages >= 0) or np.any(np.diff(voltages) >= 0):
        raise MeasureError("the floor must lie below 0 V and fall as the light rises")

    # start from the bright-light form
    basis = np.column_stack([np.ones_like(lights), np.log(lights), lights])
    (offset, slope, rs), *_ = np.linalg.lstsq(basis, -voltages, rcond=None)
    slope = min(max(slope, 0.01), 0.2)
    start = [min(max(-offset / slope, -70.0), math.log(lights.min())), slope, max(rs, 0.0)]

    # fit the whole law, with the resistance kept from going negative
    def error(values):
        return floor_voltage({"clamp_is": math.exp(values[0]), "clamp_slope": values[1], "clamp_rs": values[2]},
                             lights) - voltages
    result = optimize.least_squares(error, start, bounds=([-80.0, 1e-3, 0.0], [0.0, 1.0, 1e9]),
                                    x_scale=[1.0, 0.01, 1e4], xtol=1e-14, ftol=1e-14, gtol=1e-14)
    if not result.success:
        raise MeasureError(f"the floor law did not fit: {result.message}")
    law = {"clamp_is": float(math.exp(result.x[0])), "clamp_slope": float(result.x[1]), "clamp_rs": float(result.x[2])}
    law["residual_v"] = float(np.max(np.abs(error(result.x))))
    return law


def reset_resistance(lights, voltages):
    """Resistance through which a lit sense node is held in reset, from its drop below the dark level."""
    lights, voltages = _finite("reset light", lights), _finite("reset voltage", voltages)
    if len(lights) != len(voltages) or len(lights) < 3:
        raise MeasureError("the reset drop needs at least three lights, each with a voltage")
    if lights[0] != 0 or np.any(np.diff(lights) <= 0):
        raise MeasureError("the reset lights must start dark and rise")
    slope, _ = np.polyfit(lights, voltages, 1)
    if slope >= 0:
        raise MeasureError("the held sense node does not fall with the light")
    return float(-slope)


def floor_voltage(law, light):
    """Sense node at which the floor law carries a light."""
    light = np.asarray(light, float)
    return -(law["clamp_slope"] * np.log1p(light / law["clamp_is"]) + law["clamp_rs"] * light)


def clamp_current(law, v):
    """Current that the floor law carries at a sense node below 0 V, solved for the series resistance."""
    if not math.isfinite(v):
        raise MeasureError("the sense node is not finite")
    if v >= 0:
        return 0.0
    slope, saturation, rs = law["clamp_slope"], law["clamp_is"], law["clamp_rs"]
    forward = -v / slope
    for _ in range(100):
        error = slope * forward + rs * saturation * math.expm1(forward) + v
        if abs(error) < 1e-12:
            return saturation * math.expm1(forward)
        forward -= error / (slope + rs * saturation * math.exp(forward))
    raise MeasureError(f"the floor law did not converge at {v:g} V")


# Polynomial surfaces

def fit_surface(x, y, z, x_order, y_order, x0=0.0, y0=0.0):
    """Least-squares z = sum a[i][j] (x - x0)^i (y - y0)^j, with its worst residual."""
    x, y, z = _finite("x", x), _finite("y", y), _finite("z", z)
    if not len(x) == len(y) == len(z):
        raise MeasureError("x, y and z differ in length")
    terms = [(i, j) for i in range(x_order + 1) for j in range(y_order + 1)]
    if len(x) < 2 * len(terms):
        raise MeasureError(f"{len(x)} points for {len(terms)} terms")
    basis = np.column_stack([(x - x0) ** i * (y - y0) ** j for i, j in terms])
    solution, _, rank, _ = linalg.lstsq(basis, z)
    if rank < len(terms):
        raise MeasureError("the surface fit is rank deficient (a variable was not swept)")
    coefficients = np.zeros((x_order + 1, y_order + 1))
    for (i, j), value in zip(terms, solution):
        coefficients[i, j] = value
    residual = float(np.max(np.abs(basis @ solution - z)))
    return coefficients, residual


def surface(coefficients, x, y, x0=0.0, y0=0.0):
    x, y = np.asarray(x, float), np.asarray(y, float)
    total = np.zeros(np.broadcast(x, y).shape)
    for i in range(coefficients.shape[0]):
        for j in range(coefficients.shape[1]):
            total = total + coefficients[i, j] * (x - x0) ** i * (y - y0) ** j
    return total


def inside(x, y, z, x_range, y_range):
    x, y, z = np.asarray(x, float), np.asarray(y, float), np.asarray(z, float)
    keep = (x >= x_range[0]) & (x <= x_range[1]) & (y >= y_range[0]) & (y <= y_range[1])
    if np.count_nonzero(keep) == 0:
        raise MeasureError("no points inside the fit window")
    return x[keep], y[keep], z[keep]


# Sample-and-hold

def held_error(sampled, held, predicted):
    """Held current less the memory's own current at the sampled gate, as offset + gain x sampled."""
    sampled, held, predicted = _finite("sampled", sampled), _finite("held", held), _finite("predicted", predicted)
    if not len(sampled) == len(held) == len(predicted) or len(sampled) < 2:
        raise MeasureError("at least two sampled currents are needed, each with a held and a predicted current")
    gain, offset = np.polyfit(sampled, held - predicted, 1)
    return {"held_offset": float(offset), "held_gain": float(gain)}


def sample_lag(early, late, span, held_ramp, held_still):
    """Time by which the held current lags a falling sense node.

    early and late are the memory's current a span apart while it tracks the ramp, held_ramp the
    current it holds after the ramp and held_still the current it holds from a still node at the
    ramp's last voltage. The held excess over the tracking slope is the lag.
    """
    for name, value in (("early", early), ("late", late), ("span", span), ("held_ramp", held_ramp),
                        ("held_still", held_still)):
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    if span <= 0:
        raise MeasureError("the span must be positive")
    slope = (late - early) / span
    if slope >= 0:
        raise MeasureError("the memory current does not fall with the sense node")
    lag = (held_ramp - held_still) / -slope
    if not 0 < lag < span * 4:
        raise MeasureError(f"a lag of {lag * 1e9:.3g} ns is not one the sampling can have")
    return lag


# Output mirror

def output_mirror(i_in, i_pedestal, v_col, i_out, order=3):
    """COL voltage and IOUT against the current in the diode (input plus pedestal)."""
    i_in, i_pedestal = _finite("input current", i_in), _finite("pedestal", i_pedestal)
    v_col, i_out = _finite("COL voltage", v_col), _finite("output current", i_out)
    if not len(i_in) == len(i_pedestal) == len(v_col) == len(i_out) or len(i_in) < order + 3:
        raise MeasureError("too few or unequal output-mirror points")
    diode = i_in + i_pedestal
    i0 = 0.5 * (diode.max() + diode.min())
    scale = 0.5 * (diode.max() - diode.min())
    if scale <= 0:
        raise MeasureError("the input current was not swept")
    x = (diode - i0) / scale
    v_coefficients = np.polynomial.polynomial.polyfit(x, v_col, order)
    i_coefficients = np.polynomial.polynomial.polyfit(x, i_out, order)
    slope_fit = np.polyfit(diode, i_out, 1)
    return {
        "out_i0": float(i0),
        "out_i_scale": float(scale),
        "out_v": [float(value) for value in v_coefficients],
        "out_i": [float(value) for value in i_coefficients],
        "pedestal": float(np.median(i_pedestal)),
        "mirror_ratio": float(slope_fit[0]),
        "residual_a": float(np.max(np.abs(np.polynomial.polynomial.polyval(x, i_coefficients) - i_out))),
    }


# Figures of the model against the transistors

def error_pct(model, transistor):
    """Model against transistors, in percent of the transistor value."""
    if transistor == 0 or not math.isfinite(model) or not math.isfinite(transistor):
        raise MeasureError("no transistor value to compare with")
    return 100.0 * (model - transistor) / abs(transistor)


def sweep_error_pct(sweep_iph, sweep_iout, points_iph, points_iout):
    """Worst distance of the model's sweep from the transistor points, in percent of the points' full scale.

    The sweep is interpolated at each point's photocurrent, and the full scale is the last point less
    the first.
    """
    sweep_iph, sweep_iout = _finite("sweep photocurrent", sweep_iph), _finite("sweep output", sweep_iout)
    points_iph, points_iout = _finite("point photocurrent", points_iph), _finite("point output", points_iout)
    if len(sweep_iph) != len(sweep_iout) or len(points_iph) != len(points_iout) or len(points_iph) < 2:
        raise MeasureError("unequal or too short sweep and point lists")
    if np.any(np.diff(sweep_iph) <= 0):
        raise MeasureError("the sweep's photocurrent is not strictly increasing")
    if points_iph.min() < sweep_iph[0] or points_iph.max() > sweep_iph[-1]:
        raise MeasureError("a point lies outside the sweep")
    fullscale = points_iout[-1] - points_iout[0]
    if fullscale == 0:
        raise MeasureError("the points have no full scale")
    model = np.interp(points_iph, sweep_iph, sweep_iout)
    deviation = np.abs(model - points_iout)
    worst = int(np.argmax(deviation))
    return 100.0 * deviation[worst] / abs(fullscale), float(points_iph[worst])


def dynamic_range_db(swing, dark_reads):
    """Full-scale swing over the rms noise of repeated dark reads, in dB."""
    dark_reads = _finite("dark reads", dark_reads)
    if len(dark_reads) < 16:
        raise MeasureError(f"{len(dark_reads)} dark reads, at least 16 are needed")
    sigma = float(np.std(dark_reads, ddof=1))
    if sigma <= 0 or swing <= 0:
        raise MeasureError("no noise or no swing")
    return 20.0 * math.log10(swing / sigma), sigma


def share_of_swing(model, transistor, swing):
    """Distance of the model from the transistors, in percent of the transistors' swing."""
    if not all(math.isfinite(value) for value in (model, transistor, swing)):
        raise MeasureError("a read or the swing is not finite")
    if swing <= 0:
        raise MeasureError("the transistors have no swing")
    return 100.0 * abs(model - transistor) / swing


def bright_margin(lights, reads, reference):
    """Least read at a light above the reference, less the read at the reference, and that light."""
    lights, reads = _finite("bright light", lights), _finite("bright read", reads)
    if len(lights) != len(reads):
        raise MeasureError("unequal bright lights and reads")
    at_reference = np.flatnonzero(np.abs(lights - reference) <= 1e-6 * reference)
    if len(at_reference) != 1:
        raise MeasureError(f"no single read at {reference:g} A")
    above = lights > reference * (1 + 1e-6)
    if not np.any(above):
        raise MeasureError(f"no light above {reference:g} A")
    worst = int(np.argmin(np.where(above, reads, np.inf)))
    return float(reads[worst] - reads[at_reference[0]]), float(lights[worst])


def light_at(lights, reads, target):
    """Light at which rising reads reach a target, interpolated between the two reads around it."""
    lights, reads = _finite("light", lights), _finite("read", reads)
    if len(lights) != len(reads) or len(lights) < 2:
        raise MeasureError("at least two lights are needed, each with a read")
    if np.any(np.diff(lights) <= 0) or np.any(np.diff(reads) <= 0):
        raise MeasureError("the lights and their reads must both rise")
    if not reads[0] <= target <= reads[-1]:
        raise MeasureError(f"the target {target:g} lies outside the reads ({reads[0]:g} to {reads[-1]:g})")
    return float(np.interp(target, reads, lights))


def exposure_range_db(short_full_scale, long_full_scale, swing, sigma):
    """Full-scale light at the shortest setting over the noise floor at the longest, in dB.

    The noise floor is the dark reads' sigma referred to the light through the longest setting's gain,
    its swing over its full-scale light.
    """
    for name, value in (("short full scale", short_full_scale), ("long full scale", long_full_scale),
                        ("swing", swing), ("sigma", sigma)):
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"the {name} must be positive")
    floor = sigma * long_full_scale / swing
    return 20.0 * math.log10(short_full_scale / floor)


def reset_ktc_e(capacitance, temp_c, resets):
    """Reset kTC of a read in electrons, from the sense-node capacitance and the independent resets it holds."""
    if not math.isfinite(capacitance) or capacitance <= 0:
        raise MeasureError("the capacitance must be positive")
    if int(resets) != resets or resets < 0:
        raise MeasureError(f"{resets!r} is not a count of resets")
    return math.sqrt(resets * K_BOLTZMANN * (temp_c + 273.15) * capacitance) / Q


# Model parameter file

def parameter_lines(parameters):
    """Lines of 'name i j value' for the model, arrays by index."""
    lines = []
    for name, value in parameters.items():
        array = np.asarray(value, float)
        if array.ndim == 0:
            lines.append(f"{name} 0 0 {float(array):.10e}")
        elif array.ndim == 1:
            lines.extend(f"{name} {i} 0 {v:.10e}" for i, v in enumerate(array))
        else:
            lines.extend(f"{name} {i} {j} {array[i, j]:.10e}" for i in range(array.shape[0]) for j in range(array.shape[1]))
    return lines


def model_reads(text):
    """Reads that the model bench printed: (group, row, photocurrent, IOUT) a line."""
    reads = []
    finished = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "read":
            if len(words) != 5:
                raise MeasureError(f"line {number}: a read line needs four fields")
            try:
                reads.append((int(words[1]), int(words[2]), float(words[3]), float(words[4])))
            except ValueError:
                raise MeasureError(f"line {number}: {line.strip()!r} is not a read") from None
        elif words[0] == "done":
            finished = line
    if finished is None:
        raise MeasureError("the model bench did not finish")
    if not reads:
        raise MeasureError("the model bench printed no reads")
    return reads


def printed_figures(text, names):
    """Figures that a deck printed as 'name = number', each of the names exactly once."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if len(words) < 2 or words[1] != "=" or words[0] not in names:
            continue
        if len(words) != 3:
            raise MeasureError(f"line {number}: {line.strip()!r} is not a figure")
        if words[0] in found:
            raise MeasureError(f"line {number}: {words[0]} printed twice")
        try:
            value = float(words[2])
        except ValueError:
            raise MeasureError(f"line {number}: {line.strip()!r} is not a figure") from None
        if not math.isfinite(value):
            raise MeasureError(f"line {number}: {words[0]} is not finite")
        found[words[0]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    return found


def reset_counts(text):
    """Independent resets that each read held, as the model bench printed them: one number a read."""
    counts = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words and words[0] == "resets":
            if len(words) != 4 or not all(word.isdigit() for word in words[1:]):
                raise MeasureError(f"line {number}: {line.strip()!r} is not a reset count")
            counts.append(int(words[3]))
    if not counts:
        raise MeasureError("the model bench printed no reset counts")
    return counts
