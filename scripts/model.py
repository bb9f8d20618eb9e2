#!/usr/bin/env python3
"""Column model bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure
import model_fit
from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
MODEL_SOURCES = [ROOT / "rtl" / "sequencer.sv", ROOT / "model" / "column_model.sv", ROOT / "benches" / "model_reads.sv"]

# timing of logic_rows: rows start at 0.55 us, 100 ns clocks, 20-clock slots, 26-slot frames
# A level shifter's falling output is low 2.5 ns after its clock edge at tt.
TSTART = 0.55e-6
TCLK = 100e-9
SLOT = 20 * TCLK
FRAME = 26 * SLOT
FALL = 2.5e-9
READ_ROW0 = TSTART + FRAME + 19 * TCLK
READ_ROW1 = READ_ROW0 + SLOT
SAMPLE_ROW1 = TSTART + FRAME + SLOT + 8 * TCLK

NINE_POINTS = [12.5e-12 * k for k in range(9)]
FIFTY = 50e-12
FULL = 100e-12

# exposure settings, each integrating for 20 E - 4 clocks
WHOLE_FRAME = 25
SETTINGS = (25, 10, 2, 1)
EXPOSE2_LIGHT = FULL * (20 * WHOLE_FRAME - 4) / (20 * 2 - 4)

# lights of the model's log sweep, 12 a decade from 10 pA to 1 uA, and those compared with the
# transistors beside a dark row
BRIGHT = [10.0 ** (-11 + k / 12) for k in range(61)]
COMPARED = {"1na": 1e-9, "10na": 10e-9, "1ua": 1e-6}

# fit windows, orders and centres
PAIR_ORDER = (11, 4)
MEMORY_ORDER = (7, 4)
OUTPUT_ORDER = 5
SELECT_ORDER = 4
VC0 = 0.9
VG0 = 0.95
PAIR_WINDOW = ((-0.8, 1.2), (0.55, 1.25))
MEMORY_WINDOW = ((0.5, 1.15), (0.55, 1.25))
OUTPUT_WINDOW = (-1.0e-6, 28e-6)
FLOOR_MARGIN = 0.02


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


# ngspice

def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def compose(source, header, netlist, control=""):
    """A deck from a committed body with the corner's header and netlist in front."""
    lines = source.read_text().splitlines()
    if control:
        if lines[-1].strip().lower() == ".end":
            lines = lines[:-1]
        lines += [control, ".end"]
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def ngspice(folder, name, text, outputs=()):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    progress(f"running {name}")
    result = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder, stdout=subprocess.DEVNULL)
    output = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {result.returncode}")
    for pattern in (r"^\s*error", r"simulation\(s\) aborted", r"transient op", r"no such vector", r"measure .* failed"):
        match = re.search(pattern, output, re.IGNORECASE | re.MULTILINE)
        if match:
            raise MeasureError(f"{name}: {match.group(0).strip()!r} in {log.name}")
    for output_name in outputs:
        if not (folder / output_name).exists():
            raise MeasureError(f"{name}: no {output_name}")
    return output


def column(record, *names):
    lowered = {name.lower(): name for name in record.names}
    for name in names:
        if name in lowered:
            return record.real(lowered[name])
    raise MeasureError(f"{record.path}: none of {', '.join(names)} (it has {', '.join(record.names)})")


def echoed(output, tag, count):
    rows = []
    for line in output.splitlines():
        words = line.split()
        if words and words[0] == tag:
            if len(words) != count + 1:
                raise MeasureError(f"{tag} line {line.strip()!r} has {len(words) - 1} fields, not {count}")
            rows.append([measure.number(word) for word in words[1:]])
    if not rows:
        raise MeasureError(f"no {tag} lines")
    return np.array(rows)


# Block runs

def sense_node(folder, env):
    text = compose(DECKS / "sense_node.sp", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    ngspice(folder, "sense_node", text, ["sense_node.txt"])
    record = measure.read(folder / "sense_node.txt")

    # each row is released at clock 12 of the slot after its own and read one frame after its first slot
    # The dark row's span ends before row 0 is read, since row 0's select line couples into its neighbour.
    release0 = TSTART + SLOT + 12 * TCLK + FALL
    release1 = release0 + SLOT
    events = {
        "light": (release0 + 250e-9, TSTART + FRAME - 50e-9),
        "dark": (release1 + 250e-9, TSTART + FRAME - 50e-9),
        "release": release1,
        "shape": (6e-6, 50e-6),
    }
    return model_fit.sense_node(record.scale, column(record, "v(pd0)", "pd0"), column(record, "v(pd1)", "pd1"),
                                column(record, "v(vrst)", "vrst"), FULL, float(env["SIGNOFF_TEMP"]), events)


def select_step(folder, env):
    text = compose(DECKS / "select_step.sp", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    rows = echoed(ngspice(folder, "select_step", text), "select", 3)
    return model_fit.select_step(rows[:, 1], rows[:, 2], SELECT_ORDER)


def sense_floor(folder, env):
    """Floor of a lit sense node, and the node held in reset against the light."""
    text = compose(DECKS / "floor.sp", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    output = ngspice(folder, "floor", text)
    floor = echoed(output, "floor", 2)
    held = echoed(output, "reset", 2)
    return floor[:, 0], floor[:, 1], model_fit.reset_resistance(held[:, 0], held[:, 1])


def column_dc(folder, env):
    text = compose(DECKS / "column_dc.sp", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    ngspice(folder, "column_dc", text, ["column_source.txt", "column_memory.txt"])
    source = measure.read(folder / "column_source.txt")
    memory = measure.read(folder / "column_memory.txt")
    return (column(source, "v(pd0)"), column(source, "v(col)"), column(source, "isource"),
            column(memory, "v(col)"), column(memory, "v(mem)"), column(memory, "imemory"))


def hold_error(folder, env):
    text = compose(DECKS / "hold_error.sp", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    output = ngspice(folder, "hold_error", text)
    rows = echoed(output, "held", 4)
    return rows[:, 1], rows[:, 2], rows[:, 3]


def sample_ramp(folder, env):
    """Lag of the held current behind a sense node that falls while it is sampled."""
    text = compose(DECKS / "sample_ramp.sp", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    rows = echoed(ngspice(folder, "sample_ramp", text), "ramp", 4)
    if len(rows) != 2 or rows[0, 0] <= 0 or rows[1, 0] != 0:
        raise MeasureError("sample_ramp: a ramp and a still run were expected, in that order")
    (_, early, late, held_ramp), (_, _, _, held_still) = rows
    return model_fit.sample_lag(early, late, 100e-9, held_ramp, held_still)


def output_mirror(folder, env):
    text = compose(DECKS / "output.sp", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    ngspice(folder, "output", text, ["output_mirror.txt"])
    record = measure.read(folder / "output_mirror.txt")
    keep = (record.scale >= OUTPUT_WINDOW[0] - 1e-12) & (record.scale <= OUTPUT_WINDOW[1] + 1e-12)
    return model_fit.output_mirror(record.scale[keep], column(record, "iped")[keep], column(record, "v(col)")[keep],
                                   column(record, "iout")[keep], OUTPUT_ORDER)


def noise(folder, env):
    """Noise terms from the read-noise bench, run at 85 C as the specification sets it."""
    run = folder / "noise"
    run.mkdir(exist_ok=True)
    spiceinit(run)
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    header, count = re.subn(r"^\.temp .*$", ".temp 85", header, flags=re.MULTILINE)
    if count != 1:
        raise MeasureError("the header holds no single .temp line")
    (run / "header_85.spice").write_text(header)
    text = compose(ROOT / "benches" / "noise.sp", run / "header_85.spice", env["SIGNOFF_NETLIST"])
    output = ngspice(run, "run", text, ["spectrum_sample.raw", "spectrum_hold.raw"])
    (run / "run.log").write_text(output)
    progress("reading the noise spectra")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "read_noise.py"), str(run)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"read_noise failed: {result.stderr.strip()[-400:]}")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    try:
        return {name: float(figures[name]) for name in ("read_e", "sample_e", "hold_e", "dark_shot_e")}
    except KeyError as missing:
        raise MeasureError(f"read_noise printed no {missing}") from None


def fixture_vref():
    """VREF that the fixture's references give the column."""
    text = (ROOT / "benches" / "include" / "fixture.spice").read_text()
    match = re.search(r"^\.subckt references .*\bvref=(\S+)", text, re.MULTILINE)
    if not match:
        raise MeasureError("fixture.spice gives the references no vref")
    return measure.number(match.group(1))


def transistor_reads(folder, env, runs):
    """IOUT of rows 0 and 1 in frame 1, and row 1's sense node as it is sampled, for each run.

    A run is (row 0 light, row 1 light, row 1 setting, largest time step as SPICE text). Row 0
    integrates over the whole frame.
    """
    lines = [".control"]
    for ipa, ipb, setting, largest in runs:
        lines += [f"alterparam ipa = {ipa:.7e}", f"alterparam ipb = {ipb:.7e}", f"alterparam expose = {setting}",
                  "reset", f"tran 5n 57u 0 {largest}",
                  f"meas tran ia find i(Vns) at={READ_ROW0:.6e}", f"meas tran ib find i(Vns) at={READ_ROW1:.6e}",
                  f"meas tran vb find v(PD1) at={SAMPLE_ROW1 - 50e-9:.6e}",
                  f'echo "transistor {ipa:.7e} {ipb:.7e} {setting} $&ia $&ib $&vb"']
    lines += [".endc"]
    text = compose(DECKS / "reads.sp", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], "\n".join(lines))
    rows = echoed(ngspice(folder, "reads", text), "transistor", 6)
    if len(rows) != len(runs):
        raise MeasureError(f"{len(rows)} transistor runs for {len(runs)}")
    for row, run in zip(rows, runs):
        if not np.allclose(row[:3], run[:3], rtol=1e-6, atol=1e-18):
            raise MeasureError(f"transistor run {row[:3]} does not match {run[:3]}")
    return [(-float(ia), -float(ib), float(vb)) for *_, ia, ib, vb in rows]


def whole_column(log):
    """Dark, 50 pA and 100 pA reads that the whole-column bench printed in its log."""
    figures = model_fit.printed_figures(log.read_text(errors="replace"), ("dark_ua", "read50_ua", "read100_ua", "read_ok"))
    if figures["read_ok"] != 1:
        raise MeasureError(f"{log.name}: the whole column's reads do not rise with the light, or VALID was low")
    return {name: figures[f"{name}_ua"] * 1e-6 for name in ("dark", "read50", "read100")}


def read_at(reads, light):
    """The read taken at a photocurrent, from (photocurrent, read) pairs, matched to within 1 fA."""
    for iph, iout in reads:
        if abs(iph - light) < 1e-15:
            return iout
    raise MeasureError(f"no read at {light * 1e12:g} pA")


# Model runs in Icarus

def compile_model(folder):
    binary = folder / "model_reads.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", "model_reads", "-o", str(binary)] + [str(path) for path in MODEL_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed: {result.stderr.strip()[-400:]}")
    return binary


def run_model(folder, binary, parameters, name, lights, options=(), setting=WHOLE_FRAME):
    """Frame-1 reads of the model at one exposure setting, as (photocurrent, read) pairs, and the
    independent resets that each read held."""
    (folder / f"{name}_lights.txt").write_text("".join(f"{light:.7e}\n" for light in lights))
    command = ["vvp", "-n", str(binary), f"+model_params={parameters}", f"+lights={folder / (name + '_lights.txt')}",
               f"+expose={setting}", *options]
    progress(f"model run {name}, {len(lights)} photocurrents at EXPOSE {setting}")
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasureError(f"model run {name} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    reads = model_fit.model_reads(result.stdout)
    resets = model_fit.reset_counts(result.stdout)
    if len(reads) != len(lights) + (-len(lights)) % 16 or len(resets) != len(reads):
        raise MeasureError(f"model run {name}: {len(reads)} reads and {len(resets)} reset counts "
                           f"for {len(lights)} photocurrents")
    if not all(np.isfinite(iout) for *_, iout in reads):
        raise MeasureError(f"model run {name} gave a read that is not finite")
    return [(light, iout) for _, _, light, iout in reads[:len(lights)]], resets


# Bench

def fit(folder, env):
    temp = float(env["SIGNOFF_TEMP"])
    parameters = {"temp_c": temp}

    pixel = sense_node(folder, env)
    parameters.update({name: pixel[name] for name in ("vrst", "c0", "c1", "vq", "dv_reset", "i_leak")})
    select = select_step(folder, env)
    parameters.update({name: select[name] for name in ("select_v0", "select_step", "select_window")})

    # floor of a lit sense node, which the column sweep must reach
    lights, floors, parameters["reset_r"] = sense_floor(folder, env)
    law = model_fit.floor_law(lights, floors)
    parameters.update({name: law[name] for name in ("clamp_is", "clamp_slope", "clamp_rs")})
    parameters["clamp_light"] = float(lights.max())
    lowest = float(model_fit.floor_voltage(law, lights.max())) - FLOOR_MARGIN
    if lowest < PAIR_WINDOW[0][0]:
        raise MeasureError(f"the floor at {lights.max():g} A lies at {lowest + FLOOR_MARGIN:.3f} V, "
                           f"below the column sweep's {PAIR_WINDOW[0][0]} V")
    parameters["vref"] = fixture_vref()

    vpd, vcol, isource, vgate, vmem, imemory = column_dc(folder, env)
    x, y, z = model_fit.inside(vpd, vcol, isource, *PAIR_WINDOW)
    pair, pair_residual = model_fit.fit_surface(x, y, z, *PAIR_ORDER, parameters["vref"], VC0)
    parameters["pair_window"] = [x.min(), x.max(), y.min(), y.max()]
    x, y, z = model_fit.inside(vgate, vmem, imemory, *MEMORY_WINDOW)
    memory, memory_residual = model_fit.fit_surface(x, y, z, *MEMORY_ORDER, VG0, VC0)
    parameters["memory_window"] = [x.min(), x.max(), y.min(), y.max()]
    parameters.update({"vc0": VC0, "vg0": VG0, "pair": pair, "memory": memory})

    sampled_v, held, held_v = hold_error(folder, env)
    sampled = model_fit.surface(memory, sampled_v, sampled_v, VG0, VC0)
    predicted = model_fit.surface(memory, sampled_v, held_v, VG0, VC0)
    parameters.update(model_fit.held_error(sampled, held, predicted))
    parameters["sample_tau"] = sample_ramp(folder, env)

    output = output_mirror(folder, env)
    parameters.update({name: output[name] for name in ("out_i0", "out_i_scale", "out_v", "out_i", "pedestal")})
    parameters["output_window"] = [output["out_i0"] - output["out_i_scale"], output["out_i0"] + output["out_i_scale"]]

    terms = noise(folder, env)
    parameters.update({"sampled_e": terms["sample_e"], "live_e": terms["hold_e"], "dark_shot_e": terms["dark_shot_e"]})

    def step_at(level):
        return float(np.polynomial.polynomial.polyval(level - select["select_v0"], select["select_step"]))

    # conductance that COL sees while the memory holds: the column's sources less the memory's output
    conductance = pair[0, 1] - memory[0, 1]
    figures = {
        "csense_ff": pixel["c0"] * 1e15,
        "csense_slope_ff_per_v": pixel["c1"] * 1e15,
        "reset_feedthrough_mv": pixel["dv_reset"] * 1e3,
        "select_step_dark_mv": step_at(select["select_window"][1]) * 1e3,
        "select_step_low_mv": step_at(select["select_window"][0]) * 1e3,
        "select_step_fit_residual_mv": select["residual_v"] * 1e3,
        "pixel_leak_fa": pixel["i_leak"] * 1e15,
        "floor_1ua_v": float(model_fit.floor_voltage(law, 1e-6)),
        "floor_ideality": law["clamp_slope"] * model_fit.Q / (model_fit.K_BOLTZMANN * (temp + 273.15)),
        "floor_rs_kohm": law["clamp_rs"] * 1e-3,
        "floor_fit_residual_mv": law["residual_v"] * 1e3,
        "reset_switch_kohm": parameters["reset_r"] * 1e-3,
        "pair_fit_residual_na": pair_residual * 1e9,
        "memory_fit_residual_na": memory_residual * 1e9,
        "col_resistance_mohm": 1e-6 / abs(pair[0, 1]) if pair[0, 1] else float("inf"),
        "col_conductance_us": conductance * 1e6,
        "held_offset_na": parameters["held_offset"] * 1e9,
        "held_gain_pct": parameters["held_gain"] * 100,
        "sample_lag_ns": parameters["sample_tau"] * 1e9,
        "pedestal_ua": output["pedestal"] * 1e6,
        "mirror_ratio": output["mirror_ratio"],
        "output_fit_residual_na": output["residual_a"] * 1e9,
        "read_e": terms["read_e"],
    }
    return parameters, figures


def fitted(folder, env):
    """Parameters fitted at the corner, written to the model's parameter file, and the fit's figures."""
    parameters, figures = fit(folder, env)
    parameter_file = folder / "model_params.txt"
    header = f"# column model parameters at {env['SIGNOFF_CORNER']}, written by scripts/model.py from its block runs\n"
    parameter_file.write_text(header + "\n".join(model_fit.parameter_lines(parameters)) + "\n")
    return parameters, parameter_file, figures


def deck_header(folder, deck):
    """The corner's models, temperature and supplies from the top of a deck that signoff wrote, up to its
    cell file."""
    lines = []
    for line in deck.read_text().splitlines():
        if line.strip() == ".include cells.spice":
            break
        lines.append(line)
    else:
        raise MeasureError(f"{deck.name} does not include cells.spice")
    text = "\n".join(lines) + "\n"
    for pattern in (r"^\.lib ", r"^\.temp ", r"^\.param vdd=", r"^\.param vddd="):
        if not re.search(pattern, text, re.MULTILINE):
            raise MeasureError(f"{deck.name} has no line {pattern[2:]!r} before its cell file")
    header = folder / "model_header.spice"
    header.write_text(text)
    return header


def against_column(folder, env, log):
    """The model's dark and 50 pA reads against the whole-column bench's, fitted at the same corner."""
    reads = whole_column(log)

    # fit at the corner that the deck ran at
    # signoff names a header file for a deck's post but does not write one.
    env = dict(env, SIGNOFF_HEADER=str(deck_header(folder, folder / "run.sp")))
    _, parameter_file, _ = fitted(folder, env)
    binary = compile_model(folder)
    points, _ = run_model(folder, binary, parameter_file, "points", NINE_POINTS)
    model_dark = read_at(points, 0.0)
    model_50 = read_at(points, FIFTY)
    error = model_fit.error_pct(model_50, reads["read50"])
    figures = {
        "model_error_abs_pct": abs(error),
        "model_error_pct": error,
        "model_dark_error_pct": model_fit.error_pct(model_dark, reads["dark"]),
        "model_signal_error_pct": model_fit.error_pct(model_50 - model_dark, reads["read50"] - reads["dark"]),
        "model_read50_ua": model_50 * 1e6,
        "model_dark_ua": model_dark * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    if len(argv) == 2 and argv[0] == "column":
        return against_column(folder, env, folder / argv[1])
    if argv:
        raise MeasureError(f"unknown arguments {' '.join(argv)}; give none, or 'column' and the column bench's log")
    typical = env["SIGNOFF_CORNER"] == "tt"

    parameters, parameter_file, figures = fitted(folder, env)

    # transistor reads: the nine linearity points at typical, or dark and 50 pA, with row 1 at EXPOSE 2
    # in the last run, and the bright lights beside a dark row
    if typical:
        linear = [(0.0, 12.5e-12), (25e-12, 37.5e-12), (50e-12, 62.5e-12), (75e-12, 87.5e-12), (FULL, EXPOSE2_LIGHT)]
    else:
        linear = [(0.0, FULL), (FIFTY, EXPOSE2_LIGHT)]
    # The bright runs take steps of up to 250 ns, which read within 0.1 nA of 50 ns steps at tt.
    runs = [(ipa, ipb, WHOLE_FRAME, "50n") for ipa, ipb in linear[:-1]] + [(*linear[-1], 2, "50n")]
    runs += [(0.0, light, WHOLE_FRAME, "250n") for light in COMPARED.values()]
    measured = transistor_reads(folder, env, runs)
    transistor = []
    for (ipa, ipb, setting, _), (ia, ib, _) in zip(runs[:len(linear)], measured):
        transistor.append((ipa, ia))
        if setting == WHOLE_FRAME:
            transistor.append((ipb, ib))
    transistor_dark = read_at(transistor, 0.0)
    transistor_swing = read_at(transistor, FULL) - transistor_dark
    transistor_50 = read_at(transistor, FIFTY)
    transistor_expose2 = measured[len(linear) - 1][1]
    bright = {name: (ib, vb) for name, (_, ib, vb) in zip(COMPARED, measured[len(linear):])}

    # model reads: the nine points, the 256-level sweep, repeated dark reads with noise, the bright
    # lights, and lights about the full scale at each setting
    binary = compile_model(folder)
    points, resets = run_model(folder, binary, parameter_file, "points", NINE_POINTS)
    sweep_lights = [FULL * k / 255 for k in range(256)]
    sweep, _ = run_model(folder, binary, parameter_file, "sweep", sweep_lights)
    dark, _ = run_model(folder, binary, parameter_file, "noise", [0.0] * 256, ["+noise", "+seed=1"])
    lit, _ = run_model(folder, binary, parameter_file, "bright", BRIGHT)

    model_dark = read_at(points, 0.0)
    model_50 = read_at(points, FIFTY)
    model_full = read_at(points, FULL)
    model_swing = model_full - model_dark
    nonlinearity = measure.linearity(NINE_POINTS, [read_at(points, light) for light in NINE_POINTS])
    dynamic_range, sigma = model_fit.dynamic_range_db(model_swing, [iout for _, iout in dark])

    # full scale at each setting: the light whose read meets the whole frame's 100 pA read
    full_scale = {}
    settings = {}
    for setting in SETTINGS:
        nominal = FULL * (20 * WHOLE_FRAME - 4) / (20 * setting - 4)
        around = [nominal * (1 + 0.08 * (k - 7) / 7) for k in range(15)]
        settings[setting], _ = run_model(folder, binary, parameter_file, f"expose{setting}", around, setting=setting)
        full_scale[setting] = model_fit.light_at(around, [iout for _, iout in settings[setting]], model_full)
    model_expose2 = read_at(settings[2], EXPOSE2_LIGHT)
    margin, worst = model_fit.bright_margin([light for light, _ in lit], [iout for _, iout in lit], FULL)

    figures.update({
        "error_pct": model_fit.error_pct(model_50, transistor_50),
        "signal_error_pct": model_fit.error_pct(model_50 - model_dark, transistor_50 - transistor_dark),
        "read50_ua": model_50 * 1e6,
        "transistor_read50_ua": transistor_50 * 1e6,
        "swing_ua": model_swing * 1e6,
        "transistor_swing_ua": transistor_swing * 1e6,
        "nonlinearity_pct": nonlinearity["inl_pct"],
        "dr_db": dynamic_range,
        "dark_noise_na": sigma * 1e9,
    })
    for name, light in COMPARED.items():
        iout, floor = bright[name]
        figures[f"model_{name}_pct"] = model_fit.share_of_swing(read_at(lit, light), iout, transistor_swing)
        figures[f"read_{name}_ua"] = read_at(lit, light) * 1e6
        figures[f"transistor_read_{name}_ua"] = iout * 1e6
        figures[f"transistor_sense_{name}_v"] = floor
    figures.update({
        "model_expose2_pct": model_fit.share_of_swing(model_expose2, transistor_expose2, transistor_swing),
        "read_expose2_ua": model_expose2 * 1e6,
        "transistor_read_expose2_ua": transistor_expose2 * 1e6,
        "bright_margin_ua": margin * 1e6,
        "bright_worst_pa": worst * 1e12,
    })
    for setting in SETTINGS:
        figures[f"full_scale_e{setting}_pa"] = full_scale[setting] * 1e12
    figures["dr_exposure_db"] = model_fit.exposure_range_db(full_scale[1], full_scale[WHOLE_FRAME], model_swing, sigma)

    # reset kTC of a read, from the independent resets that the model found in it
    if len(set(resets)) != 1:
        raise MeasureError(f"the reads held different numbers of independent resets: {sorted(set(resets))}")
    csense = parameters["c0"] + parameters["c1"] * (parameters["vrst"] - parameters["vq"])
    figures["ktc_resets"] = resets[0]
    figures["reset_ktc_e"] = model_fit.reset_ktc_e(csense, parameters["temp_c"], resets[0])

    if typical:
        transistor_points = [read_at(transistor, light) for light in NINE_POINTS]
        worst, where = model_fit.sweep_error_pct(sweep_lights, [iout for _, iout in sweep], NINE_POINTS, transistor_points)
        transistor_nonlinearity = measure.linearity(NINE_POINTS, transistor_points)["inl_pct"]
        figures.update({
            "sweep_error_pct": worst,
            "sweep_worst_pa": where * 1e12,
            "transistor_nonlinearity_pct": transistor_nonlinearity,
            "nonlinearity_gap_pct": abs(nonlinearity["inl_pct"] - transistor_nonlinearity),
        })
        with open(folder / "transfer.txt", "w") as handle:
            handle.write("# photocurrent_a model_iout_a transistor_iout_a\n")
            for light in NINE_POINTS:
                handle.write(f"{light:.6e} {read_at(points, light):.9e} {read_at(transistor, light):.9e}\n")
        with open(folder / "sweep.txt", "w") as handle:
            handle.write("# photocurrent_a model_iout_a\n")
            for light, iout in sweep:
                handle.write(f"{light:.6e} {iout:.9e}\n")
        with open(folder / "bright_sweep.txt", "w") as handle:
            handle.write("# photocurrent_a model_iout_a\n")
            for light, iout in lit:
                handle.write(f"{light:.6e} {iout:.9e}\n")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (MeasureError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
