"""Device stress tests"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "device_stress.py"
sys.path.insert(0, str(ROOT / "scripts"))

import device_stress  # noqa: E402

# Every pair of the tiny case, worked by hand from stress_tiny_waves.txt: (volts, time in ns)
TINY = {
    "xdut.xa.xn1": {("d", "g"): (2.4, 1), ("d", "s"): (1.0, 0), ("d", "b"): (1.2, 2), ("g", "s"): (1.9, 1), ("g", "b"): (2.9, 1), ("s", "b"): (1.0, 0)},
    "xdut.xa.xp1": {("d", "g"): (1.9, 1), ("d", "s"): (1.0, 0), ("d", "b"): (1.0, 0), ("g", "s"): (2.4, 1), ("g", "b"): (2.4, 1), ("s", "b"): (0.0, 0)},
    "xdut.xr1": {("1", "2"): (3.9, 4), ("1", "bn"): (1.9, 1), ("2", "bn"): (2.4, 4)},
    "xdut.xc1": {("plus", "minus"): (3.4, 4)},
}


def write_raw(path, names, rows, points=None):
    """A binary raw file as ngspice writes it, node voltages as v(node)."""
    rows = np.asarray(rows, dtype="<f8")
    variables = "".join(f"\t{index}\t{'time' if index == 0 else f'v({name})'}\t{'time' if index == 0 else 'voltage'}\n" for index, name in enumerate(names))
    header = (
        "Title: device stress test\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
        f"No. Variables: {len(names)}\nNo. Points: {len(rows) if points is None else points}\nVariables:\n{variables}Binary:\n"
    )
    path.write_bytes(header.encode("ascii") + rows.tobytes())
    return path


def tiny_raw(folder, name="tiny.raw", reverse=False, drop=None, rows=None):
    """The tiny case's waves as a raw file, values reversed in time or a column dropped on request."""
    names = (CASES / "stress_tiny_waves.txt").read_text().split("\n", 1)[0].split()
    table = np.loadtxt(CASES / "stress_tiny_waves.txt", skiprows=1)
    if reverse:
        table[:, 1:] = table[::-1, 1:]
    if drop is not None:
        keep = [index for index, column in enumerate(names) if column != drop]
        names, table = [names[index] for index in keep], table[:, keep]
    if rows is not None:
        table = table[:rows]
    return write_raw(folder / name, names, table)


def run(*arguments):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True, cwd=ROOT)
    return done.returncode, done.stdout, done.stderr


def measure(deck, raw, top="xdut"):
    devices, _ = device_stress.flatten(device_stress.read_deck(deck), top)
    return {result.device.name: result for result in device_stress.stresses(devices, device_stress.read_raw(raw))}


def test_tiny_case_gives_every_pair(tmp_path):
    results = measure(CASES / "stress_tiny.sp", tiny_raw(tmp_path))
    assert set(results) == set(TINY)
    for name, pairs in TINY.items():
        for pair, (volts, time_ns) in pairs.items():
            got = results[name].worst[pair]
            assert got[0] == pytest.approx(volts, abs=1e-12), (name, pair)
            assert got[1] == pytest.approx(time_ns * 1e-9, abs=1e-18), (name, pair)


def test_lv_devices_are_not_judged():
    assert device_stress.rating("sg13_lv_nmos", 3.3) == float("inf")
    assert device_stress.rating("sg13_lv_pmos", 3.3) == float("inf")
    assert device_stress.rating("sg13_hv_nmos", 3.3) == pytest.approx(3.3)
    assert device_stress.rating("cap_cmim", 2.0) == pytest.approx(2.0)


def test_repeated_cell_is_read_once(tmp_path):
    once = measure(CASES / "stress_tiny.sp", tiny_raw(tmp_path))
    twice = measure(CASES / "stress_repeated_cell.sp", tiny_raw(tmp_path))
    assert twice == once


def test_worst_pair_and_order(tmp_path):
    results = measure(CASES / "stress_tiny.sp", tiny_raw(tmp_path))
    assert results["xdut.xa.xn1"].pair == ("g", "b")
    assert results["xdut.xr1"].pair == ("1", "2")
    assert results["xdut.xr1"].time_s == pytest.approx(4e-9, abs=1e-18)
    assert results["xdut.xa.xn1"].without_bulk() == (("d", "g"), pytest.approx(2.4, abs=1e-12), pytest.approx(1e-9, abs=1e-18))
    assert results["xdut.xr1"].without_bulk()[0] == ("1", "2")
    assert list(results) == ["xdut.xr1", "xdut.xc1", "xdut.xa.xn1", "xdut.xa.xp1"]
    assert device_stress.by_block(results.values())["top"][0].device.name == "xdut.xr1"


def test_reversed_waves_move_the_peaks(tmp_path):
    results = measure(CASES / "stress_tiny.sp", tiny_raw(tmp_path, reverse=True))
    assert results["xdut.xr1"].volts == pytest.approx(3.9, abs=1e-12)
    assert results["xdut.xr1"].time_s == pytest.approx(0, abs=1e-18)
    assert results["xdut.xa.xn1"].time_s == pytest.approx(3e-9, abs=1e-18)
    assert results["xdut.xa.xn1"].worst[("d", "s")] == pytest.approx((1.0, 4e-9), abs=1e-12)
    assert results["xdut.xa.xn1"].worst[("d", "b")] == pytest.approx((1.2, 2e-9), abs=1e-12)


def test_later_device_can_be_the_worst(tmp_path):
    names = ["time", "in", "vdd", "out", "xdut.mid"]
    rows = [[index * 1e-9, 0, 0, 0, 0] for index in range(5)]
    rows[2] = [2e-9, 0, 1.0, 3.0, 1.0]
    results = measure(CASES / "stress_tiny.sp", write_raw(tmp_path / "later.raw", names, rows))
    top = device_stress.by_block(sorted(results.values(), key=lambda result: -result.volts))["top"]
    assert [result.device.name for result in top] == ["xdut.xc1", "xdut.xr1"]
    assert top[0].volts == pytest.approx(3.0, abs=1e-12)
    assert top[1].volts == pytest.approx(2.0, abs=1e-12)


def test_command_writes_the_report(tmp_path):
    doc = tmp_path / "stress.rst"
    status, stdout, stderr = run(CASES / "stress_tiny.sp", tiny_raw(tmp_path), "--top", "xdut", "--doc", doc, "--commit", "abc1234")
    assert status == 1, stderr
    assert "reading the raw file" in stderr and "2 devices exceed 3.3 V across gate and channel" in stderr
    assert stdout.splitlines()[0] == "xdut.xr1 1-2 = 3.9000 V at 0.0040 us"
    text = doc.read_text()
    assert "The largest voltage is 3.900 V, between the 1 and 2 terminals of" in text
    assert "2 devices exceed 3.3 V between some two terminals." in text
    assert "   * - top\n     - xr1\n     - 1-2\n     - 1\n     - 3.900 V" in text
    assert "   * - top\n     - xc1\n     - plus-minus\n     - 1\n     - 3.400 V" in text
    assert "abc1234" in text and "1 ideal capacitors and 1 ideal resistors of the wiring" in text
    assert "Note that ngspice printed" not in text
    assert "Every one of these pairs" not in text


def test_log_errors_go_into_the_report(tmp_path):
    doc, log = tmp_path / "stress.rst", tmp_path / "run.log"
    log.write_text("Circuit: tiny\nError: time reversal (4e-09->3e-09) in Icarus Shim VPI!\nxyz = 1\n")
    status, _, stderr = run(CASES / "stress_tiny.sp", tiny_raw(tmp_path), "--top", "xdut", "--doc", doc, "--log", log)
    assert status == 1, stderr
    assert "- ``Error: time reversal (4e-09->3e-09) in Icarus Shim VPI!``" in doc.read_text()
    status, _, stderr = run(CASES / "stress_tiny.sp", tiny_raw(tmp_path), "--top", "xdut", "--log", tmp_path / "none.log")
    assert status == 2 and "cannot read" in stderr


def test_bulk_pairs_alone_are_named(tmp_path):
    names = ["time", "in", "vdd", "out", "xdut.mid"]
    rows = [[index * 1e-9, 1.8, 1.8, 1.8, 0] for index in range(5)]
    rows[1][4] = 3.5
    doc = tmp_path / "stress.rst"
    status, _, stderr = run(CASES / "stress_tiny.sp", write_raw(tmp_path / "bulk.raw", names, rows), "--top", "xdut", "--doc", doc)
    assert status == 0 and "no device exceeds 3.3 V across gate and channel" in stderr
    text = doc.read_text()
    assert "   * - pair\n     - xn1\n     - g-b\n     - 1\n     - 3.500 V" in text
    assert "Every one of these pairs is a terminal against the device's bulk or body" in text
    assert "No device exceeds 3.3 V across gate and channel alone." in text


def test_within_the_limit_exits_zero(tmp_path):
    doc = tmp_path / "stress.rst"
    status, _, stderr = run(CASES / "stress_tiny.sp", tiny_raw(tmp_path), "--top", "xdut", "--limit", "4", "--doc", doc)
    assert status == 0, stderr
    assert "No device exceeds 4.0 V." in doc.read_text()


def test_ngspice_names_match_the_flattened_deck(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    shutil.copy(CASES / "stress_ngspice.sp", tmp_path)
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)}
    done = subprocess.run(["ngspice", "-b", "stress_ngspice.sp"], cwd=tmp_path, capture_output=True, text=True, env=environment)
    assert done.returncode == 0, done.stdout + done.stderr
    results = measure(tmp_path / "stress_ngspice.sp", tmp_path / "stress_ngspice.raw", top="x1")
    assert results["x1.xm1"].pair == ("d", "g") and results["x1.xm1"].volts == pytest.approx(3.0, abs=1e-6)
    assert results["x1.xm1"].time_s == pytest.approx(1e-9, abs=1e-15)
    assert results["x1.xm1"].worst[("d", "s")][0] == pytest.approx(1.5, abs=1e-6)
    assert results["x1.xm2"].worst[("g", "s")][0] == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize(
    "deck, raw, words",
    [
        ("stress_tiny.sp", "missing", "cannot read"),
        ("stress_tiny.sp", "truncated", "bytes of data"),
        ("stress_tiny.sp", "no_mid", "1 device nodes not in"),
        ("stress_tiny.sp", "short", "the raw file ends at"),
        ("stress_tiny.sp", "ascii", "not a binary raw file"),
        ("stress_unknown_element.sp", "good", "cannot classify"),
        ("stress_undefined_cell.sp", "good", "neither defined nor a kit device"),
        ("stress_conflicting_cell.sp", "good", "defined twice, differently"),
        ("stress_short_device.sp", "good", "has 1 nodes, the kit's has 2"),
        ("missing.sp", "good", "cannot read"),
    ],
)
def test_bad_input_fails(tmp_path, deck, raw, words):
    raws = {
        "missing": tmp_path / "missing.raw",
        "good": tiny_raw(tmp_path),
        "no_mid": tiny_raw(tmp_path, "no_mid.raw", drop="xdut.mid"),
        "short": tiny_raw(tmp_path, "short.raw", rows=4),
    }
    if raw == "truncated":
        raws[raw] = tmp_path / "truncated.raw"
        raws[raw].write_bytes(tiny_raw(tmp_path).read_bytes()[:-3])
    if raw == "ascii":
        raws[raw] = tmp_path / "ascii.raw"
        raws[raw].write_text(tiny_raw(tmp_path).read_bytes().split(b"Binary:")[0].decode() + "Values:\n 0 0.0\n")
    status, _, stderr = run(CASES / deck, raws[raw], "--top", "xdut")
    assert status == 2
    assert words in stderr


def test_missing_top_instance_fails(tmp_path):
    status, _, stderr = run(CASES / "stress_tiny.sp", tiny_raw(tmp_path), "--top", "xcol")
    assert status == 2
    assert "0 top-level instances named xcol" in stderr
