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

# timing of core_rows: rows start at 0.55 us, 100 ns clocks, 12 ns edges over 80% of the swing
TSTART = 0.55e-6
TCLK = 100e-9
EDGE = 15e-9
READ_ROW0 = TSTART + 519 * TCLK
READ_ROW1 = TSTART + 539 * TCLK

NINE_POINTS = [12.5e-12 * k for k in range(9)]
FIFTY = 50e-12
FULL = 100e-12

# fit windows and centres
PAIR_ORDER = (7, 2)
MEMORY_ORDER = (5, 4)
VC0 = 0.9
VG0 = 0.95
PAIR_WINDOW = ((0.5, 1.15), (0.6, 1.2))
MEMORY_WINDOW = ((0.8, 1.1), (0.55, 1.25))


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
    result = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder)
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
    row0 = TSTART
    row1 = TSTART + 20 * TCLK
    frame = 500 * TCLK
    events = {
        "light": (row0 + 10 * TCLK + 50e-9, row0 + frame + 8 * TCLK - 50e-9),
        "dark": (row1 + 10 * TCLK + 250e-9, row1 + frame + 8 * TCLK - 50e-9),
        "select": row1 + frame + EDGE / 2,
        "release": row1 + 10 * TCLK + EDGE,
        "shape": (6e-6, 50e-6),
    }
    return model_fit.sense_node(record.scale, column(record, "v(pd0)", "pd0"), column(record, "v(pd1)", "pd1"),
                                column(record, "v(vrst)", "vrst"), FULL, float(env["SIGNOFF_TEMP"]), events)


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


def output_mirror(folder, env):
    text = compose(DECKS / "output.sp", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    ngspice(folder, "output", text, ["output_mirror.txt"])
    record = measure.read(folder / "output_mirror.txt")
    return model_fit.output_mirror(record.scale, column(record, "iped"), column(record, "v(col)"), column(record, "iout"))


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


def transistor_reads(folder, env, pairs):
    """IOUT of rows 0 and 1 in frame 1 for each pair of photocurrents."""
    lines = [".control"]
    for ipa, ipb in pairs:
        lines += [f"alterparam ipa = {ipa:.6e}", f"alterparam ipb = {ipb:.6e}", "reset", "tran 5n 55u 0 50n",
                  f"meas tran ia find i(Vns) at={READ_ROW0:.6e}", f"meas tran ib find i(Vns) at={READ_ROW1:.6e}",
                  f'echo "transistor {ipa:.6e} $&ia"', f'echo "transistor {ipb:.6e} $&ib"']
    lines += [".endc"]
    text = compose(DECKS / "reads.sp", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], "\n".join(lines))
    rows = echoed(ngspice(folder, "reads", text), "transistor", 2)
    if len(rows) != 2 * len(pairs):
        raise MeasureError(f"{len(rows)} transistor reads for {2 * len(pairs)} photocurrents")
    return [(float(iph), -float(iout)) for iph, iout in rows]


def read_at(reads, light):
    """The read taken at a photocurrent, matched to within 1 fA."""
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


def run_model(folder, binary, parameters, name, lights, options=()):
    (folder / f"{name}_lights.txt").write_text("".join(f"{light:.6e}\n" for light in lights))
    command = ["vvp", "-n", str(binary), f"+model_params={parameters}", f"+lights={folder / (name + '_lights.txt')}", *options]
    progress(f"model run {name}, {len(lights)} photocurrents")
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasureError(f"model run {name} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    reads = model_fit.model_reads(result.stdout)
    if len(reads) != len(lights) + (-len(lights)) % 16:
        raise MeasureError(f"model run {name}: {len(reads)} reads for {len(lights)} photocurrents")
    return reads[:len(lights)]


# Bench

def fit(folder, env):
    temp = float(env["SIGNOFF_TEMP"])
    parameters = {"temp_c": temp}

    pixel = sense_node(folder, env)
    parameters.update({name: pixel[name] for name in ("vrst", "c0", "c1", "vq", "dv_reset", "dv_select", "i_leak")})
    parameters["vref"] = 0.85

    vpd, vcol, isource, vgate, vmem, imemory = column_dc(folder, env)
    x, y, z = model_fit.inside(vpd, vcol, isource, *PAIR_WINDOW)
    pair, pair_residual = model_fit.fit_surface(x, y, z, *PAIR_ORDER, parameters["vref"], VC0)
    x, y, z = model_fit.inside(vgate, vmem, imemory, *MEMORY_WINDOW)
    memory, memory_residual = model_fit.fit_surface(x, y, z, *MEMORY_ORDER, VG0, VC0)
    parameters.update({"vc0": VC0, "vg0": VG0, "pair": pair, "memory": memory})

    sampled_v, held, held_v = hold_error(folder, env)
    sampled = model_fit.surface(memory, sampled_v, sampled_v, VG0, VC0)
    predicted = model_fit.surface(memory, sampled_v, held_v, VG0, VC0)
    parameters.update(model_fit.held_error(sampled, held, predicted))

    output = output_mirror(folder, env)
    parameters.update({name: output[name] for name in ("out_i0", "out_i_scale", "out_v", "out_i", "pedestal")})

    terms = noise(folder, env)
    parameters.update({"sampled_e": terms["sample_e"], "live_e": terms["hold_e"], "dark_shot_e": terms["dark_shot_e"]})

    # conductance that COL sees while the memory holds: the column's sources less the memory's output
    conductance = pair[0, 1] - memory[0, 1]
    figures = {
        "csense_ff": pixel["c0"] * 1e15,
        "csense_slope_ff_per_v": pixel["c1"] * 1e15,
        "reset_feedthrough_mv": pixel["dv_reset"] * 1e3,
        "select_step_mv": pixel["dv_select"] * 1e3,
        "pixel_leak_fa": pixel["i_leak"] * 1e15,
        "pair_fit_residual_na": pair_residual * 1e9,
        "memory_fit_residual_na": memory_residual * 1e9,
        "col_resistance_mohm": 1e-6 / abs(pair[0, 1]) if pair[0, 1] else float("inf"),
        "col_conductance_us": conductance * 1e6,
        "held_offset_na": parameters["held_offset"] * 1e9,
        "held_gain_pct": parameters["held_gain"] * 100,
        "pedestal_ua": output["pedestal"] * 1e6,
        "mirror_ratio": output["mirror_ratio"],
        "output_fit_residual_na": output["residual_a"] * 1e9,
        "read_e": terms["read_e"],
    }
    return parameters, figures


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    typical = env["SIGNOFF_CORNER"] == "tt"

    parameters, figures = fit(folder, env)
    parameter_file = folder / "model_params.txt"
    header = f"# column model parameters at {env['SIGNOFF_CORNER']}, written by scripts/model.py from its block runs\n"
    parameter_file.write_text(header + "\n".join(model_fit.parameter_lines(parameters)) + "\n")

    # transistor reads, the nine linearity points at typical
    if typical:
        pairs = [(0.0, 12.5e-12), (25e-12, 37.5e-12), (50e-12, 62.5e-12), (75e-12, 87.5e-12), (100e-12, 0.0)]
    else:
        pairs = [(0.0, FULL), (FIFTY, 0.0)]
    transistor = transistor_reads(folder, env, pairs)

    # model reads: the nine points, the 256-level sweep and repeated dark reads with noise
    binary = compile_model(folder)
    points = [(light, iout) for _, _, light, iout in run_model(folder, binary, parameter_file, "points", NINE_POINTS)]
    sweep_lights = [FULL * k / 255 for k in range(256)]
    sweep = run_model(folder, binary, parameter_file, "sweep", sweep_lights)
    dark = run_model(folder, binary, parameter_file, "noise", [0.0] * 256, ["+noise", "+seed=1"])

    model_dark = read_at(points, 0.0)
    model_50 = read_at(points, FIFTY)
    model_swing = read_at(points, FULL) - model_dark
    nonlinearity = measure.linearity(NINE_POINTS, [read_at(points, light) for light in NINE_POINTS])
    transistor_dark = read_at(transistor, 0.0)
    transistor_50 = read_at(transistor, FIFTY)
    dynamic_range, sigma = model_fit.dynamic_range_db(model_swing, [iout for *_, iout in dark])

    figures.update({
        "error_pct": model_fit.error_pct(model_50, transistor_50),
        "signal_error_pct": model_fit.error_pct(model_50 - model_dark, transistor_50 - transistor_dark),
        "read50_ua": model_50 * 1e6,
        "transistor_read50_ua": transistor_50 * 1e6,
        "swing_ua": model_swing * 1e6,
        "transistor_swing_ua": (read_at(transistor, FULL) - transistor_dark) * 1e6,
        "nonlinearity_pct": nonlinearity["inl_pct"],
        "dr_db": dynamic_range,
        "dark_noise_na": sigma * 1e9,
    })
    if typical:
        transistor_points = [read_at(transistor, light) for light in NINE_POINTS]
        worst, where = model_fit.sweep_error_pct(sweep_lights, [iout for *_, iout in sweep], NINE_POINTS, transistor_points)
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
            for _, _, light, iout in sweep:
                handle.write(f"{light:.6e} {iout:.9e}\n")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
