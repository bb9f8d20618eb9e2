#!/usr/bin/env python3
"""Corner crossings"""

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/navpix.toml"
LIMITS = "signoff/navpix.limits.toml"

# figures read from each bench, in the order of the tables
FIGURES = {
    "level_shifter": ["switch_ok", "vmax_v", "delay_ns", "edge_ns", "idle_na"],
    "linearity": ["inl_pct", "balance_offset_mv", "xmrc_margin_v", "mref_margin_v", "gain_ua_per_100pa"],
    "settling": ["error_pct", "error_signal_pct", "error_reset_pct", "fullscale_ua"],
    "stability": ["pm_deg", "ugf_hz"],
    "noise": ["read_e", "iout_hold_ua"],
}

# design targets that no sign-off row holds
TARGETS = {
    "linearity.balance_offset_mv": (-10.0, 10.0, "design target, balance"),
    "linearity.xmrc_margin_v": (0.0, None, "design target, XMrc saturated"),
    "linearity.mref_margin_v": (0.0, None, "design target, M_ref saturated"),
}

SWAP = {"wcs": "bcs", "bcs": "wcs"}
PASSIVE_LIB = re.compile(r"(?i)^(\.lib\s+\S*/corner(RES|CAP)\.lib\s+)(res|cap)_(wcs|bcs)\s*$")
VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$")
LOG_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                       r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                       r"Unable to open input file|^Too (few|many) parameters for subcircuit|\bfailed!")

PRINT_LOCK = threading.Lock()


class CrossingError(Exception):
    pass


def progress(message):
    with PRINT_LOCK:
        print(f"crossings: {message}", flush=True)


# Figures

def read_figures(text, names):
    """{name: value} for every wanted name, from the lines 'name = number' of an ngspice or post log.

    The last line of a name counts, as ngspice's own value does. A wanted name whose
    line holds no number, or that never appears, is an error.
    """
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = VALUE_LINE.match(line)
        if not match or match[1] not in names:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise CrossingError(f"line {number}: {match[1]} = {match[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise CrossingError(f"line {number}: {match[1]} is {match[2]}")
        found[match[1]] = value
    if missing := [name for name in names if name not in found]:
        raise CrossingError(f"no figure {', '.join(missing)}")
    return found


def log_errors(text):
    return [line.strip()[:160] for line in text.splitlines() if LOG_ERROR.search(line)]


# Limits

@dataclass
class Limit:
    name: str
    low: float | None
    high: float | None
    source: str
    corners: list = field(default_factory=list)

    def judge(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def text(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        return f"at least {self.low:g}" if self.low is not None else f"at most {self.high:g}"


def limits(root=ROOT):
    """{bench.figure: [Limit]} from the locked rows, the project's rows and the design targets."""
    found = {}
    for path, source in ((LIMITS, "locked row"), (CONFIG, "project row")):
        with open(root / path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
        for row in rows:
            if row.get("stretch") or ("min" not in row and "max" not in row) or row.get("samples"):
                continue
            found.setdefault(row["figure"], []).append(Limit(row["name"], row.get("min"), row.get("max"), source, row.get("corners", [])))
    for figure, (low, high, about) in TARGETS.items():
        found.setdefault(figure, []).append(Limit(about, low, high, "design target"))
    return found


def post_command(bench, root=ROOT):
    with open(root / CONFIG, "rb") as handle:
        entries = tomllib.load(handle).get("bench", [])
    for entry in entries:
        if entry["name"] == bench:
            return entry.get("post")
    raise CrossingError(f"no bench {bench} in {CONFIG}")


# Passives swap

def swap_passives(deck):
    """The deck with its cornerRES and cornerCAP sections swapped between wcs and bcs."""
    lines, swapped = deck.split("\n"), []
    for index, line in enumerate(lines):
        match = PASSIVE_LIB.match(line)
        if match:
            lines[index] = f"{match[1]}{match[3]}_{SWAP[match[4].lower()]}"
            swapped.append(match[2].upper())
    if sorted(swapped) != ["CAP", "RES"]:
        raise CrossingError(f"expected one cornerRES and one cornerCAP .lib line with wcs or bcs, found {swapped or 'none'}")
    return "\n".join(lines)


def check_rewrite(old, new):
    """Fail unless the two decks differ in exactly their cornerRES and cornerCAP .lib lines."""
    before, after = old.split("\n"), new.split("\n")
    if len(before) != len(after):
        raise CrossingError(f"the rewritten deck has {len(after)} lines where the original has {len(before)}")
    changed = [(number, one, other) for number, (one, other) in enumerate(zip(before, after), 1) if one != other]
    kinds = []
    for number, one, other in changed:
        first, second = PASSIVE_LIB.match(one), PASSIVE_LIB.match(other)
        if not first or not second or first[1] != second[1] or SWAP[first[4].lower()] != second[4].lower():
            raise CrossingError(f"line {number} changed beyond a passive corner swap: {one!r} -> {other!r}")
        kinds.append(first[2].upper())
    if sorted(kinds) != ["CAP", "RES"]:
        raise CrossingError(f"the rewrite changed {len(changed)} lines, not the cornerRES and cornerCAP lines")
    return [f"{one.split()[-1]} -> {other.split()[-1]}" for _, one, other in changed]


def passive_corners(deck):
    return {match[2].upper(): match[4].lower() for match in map(PASSIVE_LIB.match, deck.split("\n")) if match}


def deck_conditions(deck):
    """Models, temperature, supplies and passives that a deck runs at, as one short text."""
    found = {}
    for line in deck.split("\n"):
        if match := re.match(r"(?i)^\.lib\s+\S*/cornerMOShv\.lib\s+mos_(\w+)", line):
            found["mos"] = match[1]
        elif match := re.match(r"(?i)^\.temp\s+(\S+)", line):
            found["temp"] = match[1]
        elif match := re.match(r"(?i)^\.param\s+(vddd?)\s*=\s*(\S+)\s*$", line):
            found[match[1].lower()] = match[2]
    passives = passive_corners(deck)
    if len(found) != 4 or len(passives) != 2:
        raise CrossingError(f"cannot read the models, .temp, vdd and vddd of the deck (found {found | passives})")
    return f"{found['mos']}, {found['temp']} C, {found['vdd']} V, {found['vddd']} V, res {passives['RES']}, cap {passives['CAP']}"


def rerun(folder, bench, root=ROOT, environment=None):
    """Swap the passives of the deck in folder, run it and its post again there, and return its figures."""
    folder = Path(folder)
    deck = folder / "run.sp"
    if not deck.exists():
        raise CrossingError(f"no deck {deck}")
    spiceinit = folder.parents[2] / "spice"
    if not (spiceinit / ".spiceinit").exists():
        raise CrossingError(f"no {spiceinit}/.spiceinit beside the signoff run")

    # Move the locked corner's files aside, so that a stale data file can never feed the post script
    locked = folder / "locked"
    if locked.exists():
        raise CrossingError(f"{folder} was rerun before; run signoff sim again to get a fresh deck")
    locked.mkdir()
    for path in folder.iterdir():
        if path.is_file() and path.name != "cells.spice":
            path.rename(locked / path.name)

    # Rewrite and check the deck
    original = (locked / "run.sp").read_text()
    rewritten = swap_passives(original)
    changes = check_rewrite(original, rewritten)
    deck.write_text(rewritten)
    progress(f"{folder}: {', '.join(changes)}")

    # Run ngspice as signoff did
    environment = dict(environment or os.environ) | {"SPICE_USERINIT_DIR": str(spiceinit), "OPENBLAS_NUM_THREADS": "1"}
    (folder / "run.log.cmd").write_text(f"cd {folder} && SPICE_USERINIT_DIR={spiceinit} stdbuf -oL ngspice -b run.sp\n")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment)
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0:
        raise CrossingError(f"ngspice exited with {done.returncode}; see {folder}/run.log")
    if errors := log_errors(text):
        raise CrossingError(f"ngspice: {errors[0]}; see {folder}/run.log")
    if "Doing analysis at TEMP" not in text:
        raise CrossingError(f"ngspice ran no analysis; see {folder}/run.log")

    # Run the bench's post script
    if command := post_command(bench, root):
        with open(folder / "post.log", "w") as log:
            done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], cwd=root, stdout=log, stderr=subprocess.STDOUT,
                                  env=environment | {"SIGNOFF_DIR": str(folder)})
        if done.returncode != 0:
            raise CrossingError(f"the post script exited with {done.returncode}; see {folder}/post.log")
        text += "\n" + (folder / "post.log").read_text(errors="replace")
    return read_figures(text, FIGURES[bench])


def logged_figures(folder, bench):
    """The figures of a run that signoff made, from its run.log and post.log."""
    folder = Path(folder)
    if not (folder / "run.log").exists():
        raise CrossingError(f"no run.log in {folder}")
    text = (folder / "run.log").read_text(errors="replace")
    if errors := log_errors(text):
        raise CrossingError(f"ngspice: {errors[0]}; see {folder}/run.log")
    if post_command(bench):
        if not (folder / "post.log").exists():
            raise CrossingError(f"no post.log in {folder}")
        text += "\n" + (folder / "post.log").read_text(errors="replace")
    return read_figures(text, FIGURES[bench])


# Crossings

@dataclass
class Crossing:
    name: str
    corner: str
    mos: str
    temp: float
    vdd: float
    vddd: float
    passives: str
    vdd_at: float | None = None
    swap: bool = False
    skip: dict = field(default_factory=dict)


CROSSINGS = [
    Crossing("ss_cold_3v6", "ss_cold", "ss", -20, 3.6, 1.08, "wcs", vdd_at=3.6),
    Crossing("ff_hot_3v0", "ff_hot", "ff", 85, 3.0, 1.32, "bcs", vdd_at=3.0),
    Crossing("ss_cold_bcs", "ss_cold", "ss", -20, 3.0, 1.08, "bcs", swap=True,
             skip={"noise": "the noise bench runs at 85 C, so this run would repeat ss_hot_bcs exactly"}),
    Crossing("ss_hot_bcs", "ss_hot", "ss", 85, 3.0, 1.08, "bcs", swap=True),
    Crossing("ff_hot_wcs", "ff_hot", "ff", 85, 3.6, 1.32, "wcs", swap=True),
]


@dataclass
class Result:
    crossing: Crossing
    bench: str
    folder: Path
    commands: list
    figures: dict = field(default_factory=dict)
    locked: dict = field(default_factory=dict)
    failure: str = ""
    conditions: str = ""
    seconds: float = 0.0


def signoff_command(crossing, bench, out):
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing.corner]
    if crossing.vdd_at is not None:
        command += ["--at", f"vdd={crossing.vdd_at:.1f}"]
    return command + ["--out", str(out)]


def run_one(crossing, bench, out):
    """Run one bench at one crossing. A failure is kept in the result, never raised."""
    start = time.monotonic()
    command = signoff_command(crossing, bench, out / f"{crossing.name}_{bench}")
    result = Result(crossing, bench, Path(command[-1]), [" ".join(command)])
    progress(f"{crossing.name} {bench}: start")
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        Path(command[-1], "signoff.log").write_text(done.stdout + done.stderr)
        folders = sorted(Path(command[-1], "spec", bench).glob("*/run.sp"))
        if len(folders) != 1:
            raise CrossingError(f"signoff sim exited with {done.returncode} and left {len(folders)} decks: {(done.stdout + done.stderr).strip()[-300:]}")
        folder = result.folder = folders[0].parent
        figures = logged_figures(folder, bench)

        # A non-zero exit is a row's miss or a fault, and only a miss may pass on
        if done.returncode != 0 and not any(not limit.judge(value) for name, value in figures.items()
                                            for limit in LIMITS_FOUND.get(f"{bench}.{name}", []) if limit.source != "design target"):
            raise CrossingError(f"signoff sim exited with {done.returncode} though no row missed; see {command[-1]}/signoff.log")
        if crossing.swap:
            result.locked = figures
            expected = SWAP[crossing.passives]
            if set(passive_corners((folder / "run.sp").read_text()).values()) != {expected}:
                raise CrossingError(f"the deck of {crossing.corner} does not hold res and cap at {expected}")
            result.commands.append(f"python3 scripts/crossings.py rerun {folder} {bench}")
            figures = rerun(folder, bench)
        result.figures = figures
        result.conditions = deck_conditions((folder / "run.sp").read_text())
    except CrossingError as error:
        result.failure = str(error)
    result.seconds = time.monotonic() - start
    progress(f"{crossing.name} {bench}: " + (f"FAILED, {result.failure}" if result.failure else f"done in {result.seconds:.0f} s"))
    return result


LIMITS_FOUND = {}


# Report

def cell(value):
    return f"{value:.4g}"


def table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return lines + [rule]


def judged_rows(result, misses):
    rows = []
    for figure, value in result.figures.items():
        judged = LIMITS_FOUND.get(f"{result.bench}.{figure}", [])
        if not judged:
            rows.append([result.bench, figure, cell(value), "", "information", ""])
        for limit in judged:
            held = limit.name if limit.source == "design target" else f"{limit.source} {limit.name}"
            if limit.corners:
                held += f" ({', '.join(limit.corners)} only)"
            passed = limit.judge(value)
            if not passed:
                misses.append((result, figure, value, limit))
            rows.append([result.bench, figure, cell(value), limit.text(), held, "pass" if passed else "MISS"])
    return rows


def report(results, seconds, commit, out):
    """The text of doc/crossings.rst."""
    misses, failures = [], [result for result in results if result.failure]
    lines = [
        "Corner crossings",
        "================",
        "",
        ".. Generated by scripts/crossings.py through make crossings. Edit the script, not this file.",
        "",
        "The four sign-off corners pair slow models with the low supply and fast models with the high supply.",
        "The operating ranges of the specification also allow the crossings below, so the shortest bench of",
        "every block is run once at each of them. CI does not run them. You run them with",
        "",
        "::",
        "",
        "    make crossings",
        "",
        "which rewrites this file from the runs, failures included, and exits non-zero when a run fails or a",
        "figure is missing. The whole-column bench is not run here because it takes many minutes a corner.",
        "",
        "The last three crossings pair the transistors with the passives of the opposite corner. For these,",
        "the deck that ``signoff sim`` wrote for the locked corner is rerun by ``scripts/crossings.py rerun``,",
        "which swaps the cornerRES and cornerCAP sections between wcs and bcs and checks that no other line of",
        "the deck changed. The HBT and diode sections stay at the locked corner's, since the column has neither",
        "device. Every figure is from schematic transistors.",
        "",
        "Conditions",
        "----------",
        "",
    ]
    rows = [["Crossing", "MOS", "Temperature", "VDD", "VDDD", "Resistors and MIM", "Deck from"]]
    for crossing in CROSSINGS:
        rows.append([crossing.name, crossing.mos, f"{crossing.temp:g} C", f"{crossing.vdd:.1f} V", f"{crossing.vddd:g} V", crossing.passives,
                     crossing.corner + (f" with --at vdd={crossing.vdd_at:.1f}" if crossing.vdd_at is not None else "")])
    lines += table(rows)
    lines += ["",
              "Two benches keep conditions of their own rows. The noise bench always runs at 85 C, and the level",
              "shifter bench runs at VDD 3.6 V unless ``--at`` sets the supply. The runs table at the end gives the",
              "conditions that every deck ran at, read from the deck itself.",
              "",
              "A row that the sign-off holds at one corner only is applied here at every crossing, so a miss of such",
              "a row is a finding and not a sign-off failure. The balance target (within 10 mV of VREF) is the",
              "first-cut target of column_amp in the navpix column architecture, section Blocks. The saturation",
              "targets ask for a margin above 0 V at XMrc and M_ref, as the linearity bench computes them.",
              "",
              "The level shifter and its bench contain no resistor or MIM of the PDK, so at the passives crossings",
              "the level shifter only repeats the figures of its locked corner.",
              ""]

    # Results per crossing
    lines += ["Results", "-------", ""]
    for crossing in CROSSINGS:
        title = f"{crossing.name}: {crossing.mos} models, {crossing.temp:g} C, VDD {crossing.vdd:.1f} V, {crossing.passives} passives"
        lines += [title, "~" * len(title), ""]
        rows = [["Bench", "Figure", "Value", "Limit", "Held by", "Result"]]
        for result in results:
            if result.crossing is not crossing:
                continue
            rows += [[result.bench, "run", "failed", "", "", "FAILED"]] if result.failure else judged_rows(result, misses)
        lines += table(rows) + [""]
        lines += [f"The {bench} bench was not run here, because {reason}." for bench, reason in crossing.skip.items()]
        lines += [""] * bool(crossing.skip)

    lines += ["Misses and failures", "-------------------", ""]
    if not misses and not failures:
        lines += ["Every figure above is within its limit and every run finished.", ""]
    for result, figure, value, limit in misses:
        lines.append(f"- {result.crossing.name}, {result.bench}: {figure} = {cell(value)} misses {limit.text()} ({limit.name}).")
    for result in failures:
        lines.append(f"- {result.crossing.name}, {result.bench}: the run failed. {result.failure}")
    lines += [""] * bool(misses or failures)

    swapped = [result for result in results if result.crossing.swap and result.locked and result.figures]
    if swapped:
        lines += ["Effect of the passives", "----------------------", "",
                  "The locked corner's figures come from the signoff run whose deck was then rewritten, and are judged",
                  "against the same limits. CI holds them only where a row names that corner.", ""]
        rows = [["Crossing", "Bench", "Figure", "Locked corner", "Result there", "Crossing"]]
        locked_misses = []
        for result in swapped:
            for figure, value in result.figures.items():
                locked = result.locked[figure]
                judged = LIMITS_FOUND.get(f"{result.bench}.{figure}", [])
                missed = [limit for limit in judged if not limit.judge(locked)]
                locked_misses += [(result, figure, locked, limit) for limit in missed]
                verdict = "MISS" if missed else "pass" if judged else "information"
                rows.append([result.crossing.name, result.bench, figure, cell(locked), verdict, cell(value)])
        lines += table(rows) + [""]
        if locked_misses:
            lines += ["At the locked corners themselves:", ""]
            for result, figure, value, limit in locked_misses:
                held = f", which CI holds at {', '.join(limit.corners)} only" if limit.corners else ""
                lines.append(f"- {result.crossing.corner}, {result.bench}: {figure} = {cell(value)} misses {limit.text()} (row {limit.name}{held}).")
            lines += [""]

    lines += ["Runs", "----", "",
              f"``make crossings`` ran on commit {commit} and took {seconds / 60:.1f} minutes of wall time with three",
              f"runs at a time. The run folders were under {out}. Each row gives the commands behind its figures.", ""]
    rows = [["Crossing", "Bench", "Deck ran at", "Seconds", "Commands"]]
    for result in results:
        rows.append([result.crossing.name, result.bench, result.conditions or "unknown", f"{result.seconds:.0f}",
                     " then ".join(f"``{command}``" for command in result.commands)])
    lines += table(rows) + [""]
    return "\n".join(lines), misses, failures


def commit_name():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return (head or "unknown") + " with uncommitted changes" * bool(dirty)


def run_all(arguments):
    LIMITS_FOUND.update(limits())
    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    if shutil.which("signoff") is None or shutil.which("ngspice") is None:
        raise CrossingError("signoff and ngspice must be on PATH")
    jobs = [(crossing, bench) for crossing in CROSSINGS for bench in FIGURES if bench not in crossing.skip]

    # Start the linearity runs first, since they take the longest
    order = sorted(range(len(jobs)), key=lambda index: jobs[index][1] != "linearity")
    progress(f"{len(jobs)} runs, {arguments.jobs} at a time, under {out}")

    # Run the benches
    start = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        finished = dict(zip(order, pool.map(lambda index: run_one(*jobs[index], out), order)))
    results = [finished[index] for index in range(len(jobs))]
    seconds = time.monotonic() - start

    # Write the report
    text, misses, failures = report(results, seconds, commit_name(), out)
    Path(arguments.doc).write_text(text)
    progress(f"wrote {arguments.doc} after {seconds / 60:.1f} minutes: {len(misses)} misses, {len(failures)} failed runs")
    return 1 if failures else 0


def main(argv):
    parser = argparse.ArgumentParser(description="bench runs at the corner crossings")
    commands = parser.add_subparsers(dest="command", required=True)
    everything = commands.add_parser("run", help="run every crossing and write the report")
    everything.add_argument("--out", default="/tmp/navpix_crossings")
    everything.add_argument("--doc", default=str(ROOT / "doc" / "crossings.rst"))
    everything.add_argument("-j", "--jobs", type=int, default=3)
    one = commands.add_parser("rerun", help="rerun a signoff run folder with its passives swapped")
    one.add_argument("folder")
    one.add_argument("bench", choices=sorted(FIGURES))
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "run":
            return run_all(arguments)
        for name, value in rerun(arguments.folder, arguments.bench).items():
            print(f"{name} = {value:.6g}")
        return 0
    except CrossingError as error:
        progress(f"error: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
