"""Column model tests in Icarus"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PARAMETERS = ROOT / "model" / "column_model_tt.txt"
sys.path.insert(0, str(ROOT / "scripts"))

import model_fit  # noqa: E402


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("column_model")
    path = folder / "model_reads.vvp"
    sources = [ROOT / "rtl" / "sequencer.sv", ROOT / "model" / "column_model.sv", ROOT / "benches" / "model_reads.sv"]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "model_reads", "-o", str(path), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    return path


def run(binary, folder, lights, parameters=PARAMETERS, setting=25):
    light_file = folder / "lights.txt"
    light_file.write_text("".join(f"{light:.7e}\n" for light in lights))
    return subprocess.run(["vvp", "-n", str(binary), f"+model_params={parameters}", f"+lights={light_file}",
                           f"+expose={setting}"], capture_output=True, text=True)


def test_committed_model_reads_every_bright_light_at_or_above_full_scale(binary, tmp_path):
    lights = [10.0 ** (-10 + k / 15) for k in range(61)]
    result = run(binary, tmp_path, lights)
    assert result.returncode == 0 and "FATAL" not in result.stdout + result.stderr, result.stdout[-400:]
    reads = [iout for *_, iout in model_fit.model_reads(result.stdout)][:len(lights)]
    assert len(reads) == len(lights)
    assert all(math.isfinite(iout) for iout in reads)
    assert min(reads[1:]) >= reads[0]
    assert set(model_fit.reset_counts(result.stdout)) == {1}


def test_committed_model_loses_gain_to_the_sampling_lag_at_expose_1(binary, tmp_path):
    # 3.1 nA for 1.6 us gathers the charge of 100 pA for 49.6 us, less what the lag of about 29 ns takes
    whole = run(binary, tmp_path, [0.0, 100e-12])
    short = run(binary, tmp_path, [0.0, 3.1e-9], setting=1)
    dark, full = [iout for *_, iout in model_fit.model_reads(whole.stdout)][:2]
    _, read = [iout for *_, iout in model_fit.model_reads(short.stdout)][:2]
    assert (read - dark) / (full - dark) == pytest.approx(0.982, abs=0.005)


def test_model_stops_beyond_the_floor_run(binary, tmp_path):
    result = run(binary, tmp_path, [0.0, 5e-6])
    assert "FATAL" in result.stdout + result.stderr
    assert "row 1's sense node" in result.stdout + result.stderr


@pytest.mark.parametrize("drop, line", [
    ("clamp_slope", None),
    ("select_window", None),
    (None, "pair 0 0 two\n"),
    (None, "pair 12 0 1.0\n"),
])
def test_model_refuses_missing_and_garbled_parameters(binary, tmp_path, drop, line):
    lines = [text for text in PARAMETERS.read_text().splitlines(keepends=True)
             if drop is None or not text.startswith(drop + " ")]
    if line:
        lines.append(line)
    parameters = tmp_path / "parameters.txt"
    parameters.write_text("".join(lines))
    result = run(binary, tmp_path, [0.0], parameters)
    assert "FATAL" in result.stdout + result.stderr
