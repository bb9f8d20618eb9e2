#!/usr/bin/env python3
"""Substrate tie distance and wide-metal spacing on drawn GDS."""

import argparse
import os
import subprocess
import sys
import tempfile

import klayout.db as db

# layers (GDS layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# spacing beside wide lines: layer, width above, parallel run above, least space (um)
WIDE_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
] + [
    (f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)
] + [
    (f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)
] + [
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

TIE_DISTANCE = 20.0


class RuleError(Exception):
    pass


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def tie_violations(layout, cell):
    """N+ area outside a well that lies more than 20 um from every substrate tie."""
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    chip = db.Region(cell.bbox().enlarged(int(round((TIE_DISTANCE + 1) / dbu))))
    pwell = chip - region(layout, cell, PWELL_BLOCK) - nwell
    nactive = (activ - (psd + region(layout, cell, NSD_BLOCK))) & pwell
    ties = activ & psd & pwell

    # Grow the ties by 20 um as an octagon, the shape the kit's deck uses; every part of the N+
    # area must then lie inside. Off the axes the octagon reaches up to 8% further than a circle.
    reach_dbu = int(round(TIE_DISTANCE / dbu))
    reach = ties.sized(reach_dbu, reach_dbu, 2)
    outside = nactive - reach
    return [polygon.bbox() for polygon in outside.each()]


def wide_violations(layout, cell, rule):
    name, layer, width, run, space = rule
    dbu = layout.dbu
    metal = region(layout, cell, METALS[layer])
    if metal.is_empty():
        return []

    # Keep only the parts strictly wider than the width, by opening one unit beyond half of it
    half = int(round(width / dbu / 2)) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []

    pairs = metal.space_check(
        int(round(space / dbu)), False, db.Metrics.Projection, None,
        int(round(run / dbu)) + 1, None)
    found = []
    touch = wide.sized(1)
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            if not touch.interacting(db.Region(edge.bbox().enlarged(1))).is_empty():
                found.append(pair.bbox())
                break
    return found


def check(path, top=None):
    if not os.path.isfile(path):
        raise RuleError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from error
    if top:
        cell = layout.cell(top)
        if cell is None:
            raise RuleError(f"{path} has no cell {top}")
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells")
        cell = layout.cell(tops[0])
    if cell.bbox().empty():
        raise RuleError(f"{path} is empty")

    results = {"LU.b": tie_violations(layout, cell)}
    for rule in WIDE_RULES:
        results[rule[0]] = wide_violations(layout, cell, rule)
    return cell.name, results, layout.dbu


def draw(script, output):
    env = dict(os.environ)
    env.setdefault("KLAYOUT_PATH", os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout"))

    # Give each drawing its own temporary folder, because the kit's PCell library writes and then
    # deletes fixed file names there, and two drawings at once lose each other's files.
    with tempfile.TemporaryDirectory(prefix="navpix_draw_") as private:
        env["TMPDIR"] = private
        result = subprocess.run(
            ["klayout", "-zz", "-r", script, "-rd", f"output={output}"],
            env=env, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(output):
        raise RuleError(f"drawing {script} failed: {result.stderr.strip()[-400:]}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("inputs", nargs="+", help="GDS files, or layout scripts with --draw")
    parser.add_argument("--draw", metavar="FOLDER",
                        help="draw each layout script into FOLDER first")
    args = parser.parse_args(argv)

    total = 0
    try:
        for item in args.inputs:
            path = item
            if args.draw:
                os.makedirs(args.draw, exist_ok=True)
                name = os.path.splitext(os.path.basename(item))[0]
                path = os.path.join(args.draw, name + ".gds")
                print(f"drawing {item}", flush=True)
                draw(os.path.abspath(item), os.path.abspath(path))
            print(f"checking {path}", flush=True)
            cell, results, dbu = check(path)
            for rule, places in results.items():
                for box in places:
                    print(f"  {cell} {rule} at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) "
                          f"to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")
                total += len(places)
            count = sum(len(places) for places in results.values())
            print(f"{cell}_violations = {count}", flush=True)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"violations = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
