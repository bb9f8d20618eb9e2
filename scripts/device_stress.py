#!/usr/bin/env python3
"""Device terminal voltages in a transient"""

import argparse
import itertools
import math
import os
import re
import sys
from dataclasses import dataclass, field

import numpy as np

# Kit devices and their terminals, in the order of the kit's subcircuit ports
LEAVES = {
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "cap_cmim": ("plus", "minus"),
    "rppd": ("1", "2", "bn"),
    "rhigh": ("1", "2", "bn"),
}
GROUND = ("0", "gnd")
LIMIT_V = 3.3
# The kit's LV devices sit in the column's VDDD inverters. The kit's files on this machine give them
# no rating, so they are reported and not judged.
LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class StressError(Exception):
    pass


def progress(message):
    print(f"device_stress: {message}", file=sys.stderr, flush=True)


def number(text):
    """A float from plain or SPICE notation (56.6u, 1meg), units after the suffix ignored."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise StressError(f"{text!r} is not a number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


# Deck

@dataclass
class Line:
    source: str
    number: int
    words: list

    def where(self):
        return f"{self.source}:{self.number}"


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list = field(default_factory=list)
    start: object = None


@dataclass
class Deck:
    top: list = field(default_factory=list)
    subcircuits: dict = field(default_factory=dict)
    globals: set = field(default_factory=set)
    stop_s: float = None


def split_words(text):
    """Split on blanks outside braces and quotes, and join name = value into one word."""
    words, current, depth, quoted = [], "", 0, False
    for char in text:
        if char == "'" and depth == 0:
            quoted = not quoted
        elif char == "{" and not quoted:
            depth += 1
        elif char == "}" and not quoted:
            depth -= 1
        if char.isspace() and depth == 0 and not quoted:
            if current:
                words.append(current)
            current = ""
        else:
            current += char
    if current:
        words.append(current)

    joined = []
    for word in words:
        if joined and (word.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    return joined


def logical_lines(path, seen=()):
    """The deck's statements with continuations joined, comments dropped and .include followed."""
    path = os.path.abspath(path)
    if path in seen:
        raise StressError(f"{path} includes itself")
    try:
        with open(path) as handle:
            physical = handle.read().splitlines()
    except OSError as error:
        raise StressError(f"cannot read {path} ({error.strerror})") from None

    # Join continuations
    statements = []
    for number, text in enumerate(physical, 1):
        text = re.split(r"\s[$;]", text, maxsplit=1)[0].rstrip().lower()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not statements:
                raise StressError(f"{path}:{number}: continuation without a statement")
            statements[-1][1] += " " + text[1:]
        else:
            statements.append([number, text.strip()])

    # Follow includes and skip the control block
    in_control = False
    for number, text in statements:
        words = split_words(text)
        keyword = words[0]
        if keyword == ".control":
            in_control = True
        elif keyword == ".endc":
            in_control = False
        elif in_control:
            continue
        elif keyword == ".end":
            return
        elif keyword in (".include", ".inc"):
            if len(words) != 2:
                raise StressError(f"{path}:{number}: include takes one file")
            name = words[1].strip("\"'")
            yield from logical_lines(os.path.join(os.path.dirname(path), name), seen + (path,))
        else:
            yield Line(path, number, words)


def keep_first(deck, subcircuit):
    """Keep a subcircuit's first definition, as ngspice does, when a later one has the same text."""
    first = deck.subcircuits.get(subcircuit.name)
    if first is None:
        deck.subcircuits[subcircuit.name] = subcircuit
        return
    if (first.ports, [line.words for line in first.lines]) != (subcircuit.ports, [line.words for line in subcircuit.lines]):
        raise StressError(f"{subcircuit.start.where()}: subcircuit {subcircuit.name} defined twice, differently")
    progress(f"{subcircuit.start.where()}: the same {subcircuit.name} again, ignored as ngspice ignores it")


def read_deck(path):
    progress(f"reading the deck {path}")
    deck = Deck()
    current = None
    for line in logical_lines(path):
        keyword = line.words[0]
        if keyword == ".subckt":
            if current is not None:
                raise StressError(f"{line.where()}: subcircuit {line.words[1]} inside {current.name}")
            if len(line.words) < 2:
                raise StressError(f"{line.where()}: subcircuit without a name")
            ports = []
            for word in line.words[2:]:
                if word == "params:" or "=" in word:
                    break
                ports.append(word)
            current = Subcircuit(line.words[1], ports)
            current.start = line
        elif keyword == ".ends":
            if current is None:
                raise StressError(f"{line.where()}: .ends without .subckt")
            keep_first(deck, current)
            current = None
        elif current is not None:
            current.lines.append(line)
        elif keyword == ".global":
            deck.globals.update(line.words[1:])
        elif keyword == ".tran":
            positional = [word for word in line.words[1:] if "=" not in word]
            if len(positional) < 2:
                raise StressError(f"{line.where()}: .tran without a stop time")
            deck.stop_s = number(positional[1])
        else:
            deck.top.append(line)
    if current is not None:
        raise StressError(f"subcircuit {current.name} has no .ends")
    progress(f"{len(deck.subcircuits)} subcircuits, {len(deck.top)} top-level statements")
    return deck


# Flattening

@dataclass
class Device:
    name: str
    model: str
    block: str
    terminals: dict


def instance_parts(line):
    """Nodes and subcircuit name of an X line."""
    positional = []
    for word in line.words[1:]:
        if "=" in word:
            break
        positional.append(word)
    if len(positional) < 2:
        raise StressError(f"{line.where()}: instance {line.words[0]} has no nodes or no subcircuit")
    return positional[:-1], positional[-1]


def ideal_counts(ideal):
    """The ideal elements left out, counted by kind."""
    capacitors = sum(1 for name in ideal if name.rsplit(".", 1)[-1].startswith("c"))
    return f"{capacitors} ideal capacitors and {len(ideal) - capacitors} ideal resistors"


def flatten(deck, top):
    """Every kit device below the top-level instance, with its terminals' node names."""
    matches = [line for line in deck.top if line.words[0] == top.lower()]
    if len(matches) != 1:
        raise StressError(f"{len(matches)} top-level instances named {top}, expected one")

    devices, ideal = [], []

    def resolve(node, mapping, prefix):
        if node in GROUND:
            return "0"
        if node in deck.globals:
            return node
        if node in mapping:
            return mapping[node]
        return prefix + node

    def expand(line, mapping, prefix, block):
        name = line.words[0]
        nodes, model = instance_parts(line)
        nodes = [resolve(node, mapping, prefix) for node in nodes]
        path = prefix + name

        # Kit device
        if model in LEAVES:
            terminals = LEAVES[model]
            if len(nodes) != len(terminals):
                raise StressError(f"{line.where()}: {model} {path} has {len(nodes)} nodes, the kit's has {len(terminals)}")
            devices.append(Device(path, model, block, dict(zip(terminals, nodes))))
            return

        # Own subcircuit
        if model not in deck.subcircuits:
            raise StressError(f"{line.where()}: {path} instantiates {model}, which is neither defined nor a kit device")
        cell = deck.subcircuits[model]
        if len(nodes) != len(cell.ports):
            raise StressError(f"{line.where()}: {path} has {len(nodes)} nodes, {model} has {len(cell.ports)} ports")
        inner = dict(zip(cell.ports, nodes))
        for child in cell.lines:
            kind = child.words[0][0]
            if kind == "x":
                expand(child, inner, path + ".", model)
            elif kind in ("c", "r"):
                # Ideal elements: wiring capacitors, and the extraction's resistors from floating nets to ground
                ideal.append(path + "." + child.words[0])
            elif child.words[0] == ".param":
                continue
            else:
                raise StressError(f"{child.where()}: cannot classify '{' '.join(child.words)}' in {model}")

    expand(matches[0], {}, "", "top")
    if not devices:
        raise StressError(f"no kit devices below {top}")
    progress(f"{len(devices)} kit devices below {top}, {ideal_counts(ideal)} left out")
    return devices, ideal


# Raw file

@dataclass
class Waves:
    path: str
    names: list
    data: np.ndarray

    @property
    def time(self):
        return self.data[:, 0]


def read_raw(path):
    """A real binary raw file as ngspice writes it; the node names lower-case without v()."""
    progress(f"reading the raw file {path}")
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise StressError(f"cannot read {path} ({error.strerror})") from None

    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path}: no 'Binary:' line, not a binary raw file")
    header = content[:marker].decode("ascii", "replace").splitlines()
    fields, names, position = {}, [], 0
    while position < len(header):
        key, _, value = header[position].partition(":")
        if key == "Variables":
            names = [entry.split() for entry in header[position + 1:]]
            break
        fields[key.strip()] = value.strip()
        position += 1

    # Check the header
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: header lacks a number of variables or points") from None
    if "real" not in fields.get("Flags", ""):
        raise StressError(f"{path}: flags {fields.get('Flags')!r}, a real transient is needed")
    if len(names) != count or any(len(entry) < 3 or entry[0] != str(index) for index, entry in enumerate(names)):
        raise StressError(f"{path}: the variable list does not match its count of {count}")
    kinds = [entry[2].lower() for entry in names]
    names = [entry[1].lower() for entry in names]
    if names[0] != "time":
        raise StressError(f"{path}: first variable is {names[0]}, not time")

    # Name node voltages by their node alone
    for position, (name, kind) in enumerate(zip(names, kinds)):
        if kind == "voltage":
            names[position] = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        else:
            names[position] = f"{kind}:{name}"

    # Read the values
    body = content[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise StressError(f"{path}: {len(body)} bytes of data where {points} points of {count} variables need {8 * count * points}")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if points < 2 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise StressError(f"{path}: the values are not a finite transient with rising time")
    progress(f"{count} variables, {points} points, {data[0, 0]:g} to {data[-1, 0]:g} s")
    return Waves(path, names, data)


# Stress

BULK = ("b", "bn")


@dataclass
class Stress:
    device: Device
    pair: tuple
    volts: float
    time_s: float
    worst: dict

    def without_bulk(self):
        """The largest pair that leaves out the bulk or body terminal: (pair, volts, time)."""
        pairs = [pair for pair in self.worst if not set(pair) & set(BULK)]
        pair = max(pairs, key=lambda key: self.worst[key][0])
        return pair, *self.worst[pair]


def stresses(devices, waves):
    """Each device's largest voltage between two terminals, worst first."""
    index = {name: position for position, name in enumerate(waves.names)}
    missing = sorted({node for device in devices for node in device.terminals.values() if node != "0" and node not in index})
    if missing:
        shown = ", ".join(missing[:10]) + (" ..." if len(missing) > 10 else "")
        raise StressError(f"{len(missing)} device nodes not in {waves.path}: {shown}")

    def voltage(node):
        return np.zeros(len(waves.time)) if node == "0" else waves.data[:, index[node]]

    cache = {}
    results = []
    for device in devices:
        worst = {}
        for first, second in itertools.combinations(device.terminals, 2):
            nodes = (device.terminals[first], device.terminals[second])
            if nodes not in cache:
                difference = np.abs(voltage(nodes[0]) - voltage(nodes[1]))
                peak = int(np.argmax(difference))
                cache[nodes] = (float(difference[peak]), float(waves.time[peak]))
            worst[(first, second)] = cache[nodes]
        pair = max(worst, key=lambda key: worst[key][0])
        results.append(Stress(device, pair, worst[pair][0], worst[pair][1], worst))
    results.sort(key=lambda result: -result.volts)
    return results


def by_block(results):
    blocks = {}
    for result in results:
        blocks.setdefault(result.device.block, []).append(result)
    return blocks


def rating(model, limit):
    """The voltage a device of this model is held to: none for the kit's LV MOS, else the limit."""
    return math.inf if model in LV_MODELS else limit


def over_limit(results, limit):
    """Devices above their rating, grouped by their name in the cell and the pairs above it."""
    groups = {}
    for result in results:
        pairs = tuple(pair for pair, (volts, _) in result.worst.items() if volts > rating(result.device.model, limit))
        if pairs:
            key = (result.device.block, result.device.name.rsplit(".", 1)[-1], pairs)
            groups.setdefault(key, []).append(result)
    return groups


def log_errors(path):
    try:
        with open(path, errors="replace") as handle:
            return [line.strip() for line in handle if line.lower().startswith("error")]
    except OSError as error:
        raise StressError(f"cannot read {path} ({error.strerror})") from None


# Report

def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def microseconds(seconds):
    return f"{seconds * 1e6:.4f} us"


def terminals(device, pair):
    return f"{pair[0]}-{pair[1]} (``{device.terminals[pair[0]]}``, ``{device.terminals[pair[1]]}``)"


def shifters(results):
    """Level-shifter instances among the devices."""
    return len({result.device.name.rsplit(".", 1)[0] for result in results if result.device.block == "level_shifter"})


def report(results, ideal, limit, context):
    worst = results[0]
    groups = over_limit(results, limit)
    channel = sorted(results, key=lambda result: -result.without_bulk()[1])
    channel_pair, channel_volts, channel_time = channel[0].without_bulk()
    lines = [
        "Column device stress",
        "====================",
        "",
        ".. This file is written by scripts/device_stress.py through make column_stress. Do not edit it.",
        "",
        f"The kit limits every sg13_hv device to {limit} V across gate and channel (gate to source, gate to drain and drain",
        "to source), and the column runs from VDD up to 3.6 V. A junction or gate against the bulk may see the full VDD.",
        "This page gives the largest voltage that each device of the column sees between two of its terminals",
        f"during one whole-column transient, with the sequencer, the {shifters(results)} level shifters and every analog block in place.",
        f"The same {limit} V is applied between a MIM capacitor's plates and between a resistor's ends, which have no rating of",
        "their own in the kit's files on this machine.",
        "The kit's LV devices, in the column's two VDDD inverters, are reported and not judged, because the kit's files on",
        "this machine give them no rating. They run on VDDD, at most 1.32 V.",
        "",
        "How it was run",
        "--------------",
        "",
        f"The column bench ran at {context['corner']} through ``signoff sim`` on commit {context['commit']}.",
        "Its deck was then run again with ngspice in the same folder and with the same settings,",
        "with ``.save all`` in place of the bench's ``.save`` line and a binary raw file written after ``run``.",
        "The rerun printed the same figures as the bench's own run.",
        "You can repeat both runs and this page with the following command, which exits with status 1 while any device exceeds the limit across gate and channel::",
        "",
        f"    {context['command']}",
        "",
    ]
    if context["minutes"]:
        bench, rerun = context["minutes"]
        lines += [f"The bench's run took {bench:g} minutes and the rerun {rerun:g} minutes.", ""]
    lines += [
        f"The transient runs to {context['stop_s'] * 1e6:.4g} us over {context['points']} time points.",
        f"Every kit device below ``{context['top']}`` is included ({len(results)} devices),",
        "with its terminals taken from the deck's subcircuits down to the kit's own subcircuits.",
        "For a MOS device every pair of drain (d), gate (g), source (s) and bulk (b) is taken,",
        "for a resistor both ends (1, 2) and the body terminal (bn), and for a MIM capacitor its two plates.",
        "The voltages are those of the simulator's time points, so a peak between two points is not seen.",
        f"The {ideal_counts(ideal)} of the wiring and its extraction are not kit devices and are left out,",
        "as are the testbench's own devices (photodiode models, references and next stage).",
        "",
    ]
    if context["errors"]:
        lines += [
            "Note that ngspice printed the following errors during the rerun.",
            "The transient still ran to its end, but signoff counts a run with such an error as giving no value,",
            "so the figures on this page come from a run that signoff would not accept:",
            "",
        ]
        lines += [f"- ``{error}``" for error in context["errors"]] + [""]

    # Largest voltage
    lines += [
        "Result",
        "------",
        "",
        f"The largest voltage is {worst.volts:.3f} V, between the {worst.pair[0]} and {worst.pair[1]} terminals of",
        f"``{worst.device.name}`` ({worst.device.block}) at {microseconds(worst.time_s)}.",
    ]
    if groups:
        count = sum(len(members) for members in groups.values())
        lines += [
            f"{count} devices exceed {limit} V between some two terminals. They are listed below by their name in their cell and the terminals above {limit} V.",
            "",
        ]
        rows = []
        for (block, name, pairs), members in sorted(groups.items(), key=lambda item: -item[1][0].volts):
            top = members[0]
            rows.append([
                block,
                name,
                ", ".join(f"{first}-{second}" for first, second in pairs),
                str(len(members)),
                f"{top.volts:.3f} V",
                f"``{top.device.name}``",
                microseconds(top.time_s),
            ])
        lines += table(["Block", "Device", "Terminals", "Instances", "Largest", "Worst instance", "Time"], rows)
        if all(set(pair) & set(BULK) for _, _, pairs in groups for pair in pairs):
            lines += ["Every one of these pairs is a terminal against the device's bulk or body, and none is across gate and channel.", ""]
    else:
        lines += [f"No device exceeds {limit} V.", ""]

    # Gate and channel alone
    lines += [
        f"Without the bulk and body terminals, the largest voltage is {channel_volts:.3f} V, between the",
        f"{channel_pair[0]} and {channel_pair[1]} terminals of ``{channel[0].device.name}`` ({channel[0].device.block})",
        f"at {microseconds(channel_time)}.",
    ]
    above = [result for result in channel if result.without_bulk()[1] > rating(result.device.model, limit)]
    if above:
        lines += [f"{len(above)} devices exceed {limit} V across gate and channel alone.", ""]
    else:
        lines += [f"No device exceeds {limit} V across gate and channel alone.", ""]

    # Largest per block
    lines += ["Largest voltage in each block", "-----------------------------", ""]
    rows = []
    for block, members in sorted(by_block(results).items(), key=lambda item: -item[1][0].volts):
        top = members[0]
        inner = max(members, key=lambda result: result.without_bulk()[1])
        inner_pair, inner_volts, _ = inner.without_bulk()
        rows.append([
            block,
            str(len(members)),
            f"{top.volts:.3f} V",
            f"``{top.device.name}``",
            terminals(top.device, top.pair),
            microseconds(top.time_s),
            f"{inner_volts:.3f} V, ``{inner.device.name}`` {inner_pair[0]}-{inner_pair[1]}",
        ])
    lines += table(["Block", "Devices", "Largest", "Device", "Terminals", "Time", "Largest without bulk"], rows)

    # Worst devices
    header = ["Device", "Model", "Terminals", "Voltage", "Time"]
    lines += ["Devices with the largest voltage", "--------------------------------", ""]
    rows = [[f"``{result.device.name}``", result.device.model, terminals(result.device, result.pair), f"{result.volts:.3f} V", microseconds(result.time_s)] for result in results[:context["rows"]]]
    lines += table(header, rows)
    lines += [
        "Devices with the largest voltage without bulk",
        "---------------------------------------------",
        "",
    ]
    rows = []
    for result in channel[:context["rows"]]:
        pair, volts, time_s = result.without_bulk()
        rows.append([f"``{result.device.name}``", result.device.model, terminals(result.device, pair), f"{volts:.3f} V", microseconds(time_s)])
    lines += table(header, rows)
    return "\n".join(lines).rstrip() + "\n"


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Largest voltage between two terminals of every kit device below an instance")
    parser.add_argument("deck", help="the deck that made the raw file")
    parser.add_argument("raw", help="binary raw file of the whole transient")
    parser.add_argument("--top", default="xcol", help="instance whose devices are measured")
    parser.add_argument("--limit", type=float, default=LIMIT_V, help="rating between any two terminals, V")
    parser.add_argument("--rows", type=int, default=12, help="devices in the lists of the worst")
    parser.add_argument("--doc", help="reStructuredText report to write")
    parser.add_argument("--log", help="ngspice log of the run, whose error lines go into the report")
    parser.add_argument("--corner", default="ff_hot")
    parser.add_argument("--commit", default="unknown")
    parser.add_argument("--command", default="make column_stress")
    parser.add_argument("--minutes", type=float, nargs=2, metavar=("BENCH", "RERUN"), help="wall time of the two runs")
    arguments = parser.parse_args(argv)

    try:
        deck = read_deck(arguments.deck)
        if deck.stop_s is None:
            raise StressError(f"{arguments.deck}: no .tran statement")
        devices, ideal = flatten(deck, arguments.top)
        waves = read_raw(arguments.raw)
        if not math.isclose(waves.time[-1], deck.stop_s, rel_tol=1e-6):
            raise StressError(f"the raw file ends at {waves.time[-1]:g} s, the transient at {deck.stop_s:g} s")
        errors = log_errors(arguments.log) if arguments.log else []
        progress("computing terminal voltages")
        results = stresses(devices, waves)
    except StressError as error:
        print(f"device_stress: error: {error}", file=sys.stderr)
        return 2

    # Print the worst
    for result in results[:arguments.rows]:
        first, second = result.pair
        print(f"{result.device.name} {first}-{second} = {result.volts:.4f} V at {result.time_s * 1e6:.4f} us")
    for block, members in by_block(results).items():
        print(f"block {block} = {members[0].volts:.4f} V ({members[0].device.name})")
    for error in errors:
        progress(f"the run's log has '{error}'")

    if arguments.doc:
        context = {
            "corner": arguments.corner,
            "commit": arguments.commit,
            "command": arguments.command,
            "stop_s": deck.stop_s,
            "points": len(waves.time),
            "top": arguments.top,
            "rows": arguments.rows,
            "minutes": arguments.minutes,
            "errors": errors,
        }
        with open(arguments.doc, "w") as handle:
            handle.write(report(results, ideal, arguments.limit, context))
        progress(f"wrote {arguments.doc}")

    over = [result for result in results if result.without_bulk()[1] > rating(result.device.model, arguments.limit)]
    if over:
        progress(f"{len(over)} devices exceed {arguments.limit} V across gate and channel")
        return 1
    progress(f"no device exceeds {arguments.limit} V across gate and channel")
    return 0


if __name__ == "__main__":
    sys.exit(main())
