"""Tests of the read-noise arithmetic"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402
import read_noise  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = np.logspace(1, 10, 181)
LOW = 1 / (2 * math.pi * read_noise.CDS_INTERVAL_S)
VALUES = {
    "csense_f": 12e-15,
    "gain_sample_v_per_v": 0.2,
    "gain_hold_a_per_v": 2e-5,
    "idark_a": 1.8e-13,
    "output_pole_hz": 2e7,
    "iout_sample_ua": 2.0,
    "iout_hold_ua": 2.0,
    "pixel_leak_fa": 0.0,
}


def spectra(folder, name, total, shares):
    """A flat spectrum split among the groups in the given shares."""
    names = ["frequency", "onoise_spectrum"] + read_noise.GROUPS
    rows = [[f, total] + [total * shares.get(group, 0.0) for group in read_noise.GROUPS] for f in FREQUENCY]
    path = folder / name
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.10e}" for x in row) for row in rows) + "\n")
    return measure.read(path)


def raw(folder, name, devices, total=None):
    """An ASCII raw noise plot holding the given flat device densities and one part of each."""
    names = ["frequency", "inoise_spectrum"]
    levels = [0.0, 1.0]
    for device, level in devices.items():
        names += [f"onoise_n.{device}", f"onoise_n.{device}_flicker 1/f noise"]
        levels += [level, 10 * level]
    names.append("onoise_spectrum")
    levels.append(sum(devices.values()) if total is None else total)
    lines = ["Title: case", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(FREQUENCY)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, frequency in enumerate(FREQUENCY):
        lines.append(f" {point}\t{frequency:.15e}")
        lines += [f"\t{level:.15e}" for level in levels[1:]]
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def test_devices_group_by_path_and_parts_are_left_out(tmp_path):
    path = raw(tmp_path, "plot.raw", {
        "xc.xpix0.x0.nsg13_hv_nmos": 1e-16,
        "xc.xhold.xms.nsg13_hv_nmos": 2e-16,
        "xc.xhold.x3.nsg13_hv_nmos": 3e-16,
        "xbias.xrj.nr1": 4e-16,
    })
    record = read_noise.group_devices(path)
    assert record.real("pixel")[0] == pytest.approx(1e-16)
    assert record.real("switch")[0] == pytest.approx(2e-16)
    assert record.real("block_sample_hold")[0] == pytest.approx(5e-16)
    assert record.real("block_bias")[0] == pytest.approx(4e-16)
    assert record.real("onoise_spectrum")[0] == pytest.approx(1e-15)
    assert "memory" not in record.names and "j" not in record.names


def test_unnamed_switch_gives_no_hold_ktc(tmp_path):
    sample = read_noise.group_devices(raw(tmp_path, "sample.raw", {"xc.xhold.x3.nsg13_hv_nmos": 1e-16}))
    hold = read_noise.group_devices(raw(tmp_path, "hold.raw", {"xc.xout.xmo.nsg13_hv_nmos": 1e-22}))
    result = read_noise.read_noise(sample, hold, VALUES)
    assert "hold_ktc_e" not in result and "share_switch_pct" not in result
    assert result["share_block_sample_hold_pct"] > 50


def test_garbled_raw_fails(tmp_path):
    path = raw(tmp_path, "plot.raw", {"xc.xpix0.x0.nsg13_hv_nmos": 1e-16})
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:-3]) + "\n")
    with pytest.raises(measure.MeasureError, match="value lines"):
        read_noise.group_devices(path)
    path.write_text("\n".join(line.replace("e-16", "x-16") for line in text) + "\n")
    with pytest.raises(measure.MeasureError, match="garbled"):
        read_noise.group_devices(path)
    with pytest.raises(measure.MeasureError, match="cannot read"):
        read_noise.group_devices(tmp_path / "absent.raw")


def test_flat_spectra_match_the_closed_form(tmp_path):
    sample = spectra(tmp_path, "spectrum_sample.txt", 1e-16, {"memory": 0.5, "switch": 0.25})
    hold = spectra(tmp_path, "spectrum_hold.txt", 4e-22, {"output": 1.0})
    result = read_noise.read_noise(sample, hold, VALUES)

    per_volt = VALUES["csense_f"] / measure.ELECTRON_CHARGE
    sample_power = 1e-16 * (FREQUENCY[-1] - LOW) / 0.2**2
    pole = VALUES["output_pole_hz"]
    hold_power = 4e-22 * pole * (math.atan(FREQUENCY[-1] / pole) - math.atan(LOW / pole)) / 2e-5**2
    dark = VALUES["idark_a"] * read_noise.INTEGRATION_S / measure.ELECTRON_CHARGE

    assert result["sample_e"] == pytest.approx(per_volt * math.sqrt(sample_power), rel=1e-3)
    assert result["hold_e"] == pytest.approx(per_volt * math.sqrt(hold_power), rel=0.02)
    assert result["dark_shot_e"] == pytest.approx(math.sqrt(dark), rel=1e-9)
    assert result["read_e"] == pytest.approx(math.sqrt(result["sample_e"] ** 2 + result["hold_e"] ** 2 + dark), rel=1e-9)
    assert result["hold_ktc_e"] == pytest.approx(result["sample_e"] / 2, rel=1e-3)


def test_pole_weights_only_the_hold_phase(tmp_path):
    quiet = spectra(tmp_path, "quiet.txt", 1e-30, {})
    loud = spectra(tmp_path, "loud.txt", 1e-16, {"memory": 1.0})
    loud_in_sample = read_noise.read_noise(loud, quiet, {**VALUES, "gain_hold_a_per_v": 0.2})
    loud_in_hold = read_noise.read_noise(quiet, loud, {**VALUES, "gain_hold_a_per_v": 0.2})
    assert loud_in_hold["read_e"] < 0.5 * loud_in_sample["read_e"]
    assert loud_in_sample["share_memory_pct"] == pytest.approx(100 * loud_in_sample["sample_e"] ** 2 / loud_in_sample["read_e"] ** 2, rel=1e-6)


def test_shares_add_up(tmp_path):
    sample = spectra(tmp_path, "a.txt", 1e-16, {"pixel": 0.3, "j": 0.3})
    hold = spectra(tmp_path, "b.txt", 1e-22, {"output": 0.6})
    result = read_noise.read_noise(sample, hold, VALUES)
    total = sum(value for key, value in result.items() if key.startswith("share_"))
    assert total == pytest.approx(100, rel=1e-9)
    assert result["share_other_pct"] > 0


def test_log_without_a_scalar_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("csense_f = 1.2e-14\ngain_sample_v_per_v = 0.2\n")
    with pytest.raises(measure.MeasureError, match="gain_hold_a_per_v"):
        read_noise.scalars(log)


def test_log_with_a_garbled_scalar_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("csense_f = 1.2e-14\ngain_sample_v_per_v = 0.2\ngain_hold_a_per_v = nan\nidark_a = 1e-13\noutput_pole_hz = 2e7\n")
    with pytest.raises(measure.MeasureError):
        read_noise.scalars(log)


def test_missing_spectrum_fails(tmp_path):
    (tmp_path / "run.log").write_text("\n".join(f"{name} = {value}" for name, value in VALUES.items()) + "\n")
    spectra(tmp_path, "spectrum_sample.txt", 1e-16, {})
    assert read_noise.main(["read_noise.py", str(tmp_path)]) == 1


def test_negative_spectrum_fails(tmp_path):
    sample = spectra(tmp_path, "a.txt", 1e-16, {"memory": -0.1})
    hold = spectra(tmp_path, "b.txt", 1e-22, {})
    with pytest.raises(measure.MeasureError, match="negative"):
        read_noise.read_noise(sample, hold, VALUES)


def test_pixel_leakage_adds_to_the_dark_current(tmp_path):
    sample = spectra(tmp_path, "a.txt", 1e-16, {})
    hold = spectra(tmp_path, "b.txt", 1e-22, {})
    dark_only = read_noise.read_noise(sample, hold, VALUES)
    doubled = read_noise.read_noise(sample, hold, {**VALUES, "pixel_leak_fa": 180.0})
    expected = math.sqrt(2 * 1.8e-13 * read_noise.INTEGRATION_S / measure.ELECTRON_CHARGE)
    assert doubled["dark_shot_e"] == pytest.approx(expected, rel=1e-9)
    assert doubled["dark_shot_e"] == pytest.approx(math.sqrt(2) * dark_only["dark_shot_e"], rel=1e-9)


def test_leakage_into_the_node_counts_by_its_size(tmp_path):
    sample = spectra(tmp_path, "a.txt", 1e-16, {})
    hold = spectra(tmp_path, "b.txt", 1e-22, {})
    outward = read_noise.read_noise(sample, hold, {**VALUES, "pixel_leak_fa": 50.0})
    inward = read_noise.read_noise(sample, hold, {**VALUES, "pixel_leak_fa": -50.0})
    assert inward["dark_shot_e"] == pytest.approx(outward["dark_shot_e"], rel=1e-12)


def test_log_from_a_held_gate_is_read():
    values = read_noise.scalars(CASES / "noise_log_held.txt")
    assert values["iout_hold_ua"] == pytest.approx(2.06756)
    assert values["pixel_leak_fa"] == pytest.approx(1.89921)
    read_noise.check_hold(values)


@pytest.mark.parametrize("current", [26.1, 1.0, 0.0, -2.0])
def test_hold_off_the_pedestal_fails(current):
    with pytest.raises(measure.MeasureError, match="pedestal"):
        read_noise.check_hold({**VALUES, "iout_hold_ua": current})


@pytest.mark.parametrize("sample, hold", [(1.0, 1.07), (2.0, 2.9), (4.0, 3.1)])
def test_hold_at_the_pedestal_passes_whatever_the_mirror_gain(sample, hold):
    read_noise.check_hold({**VALUES, "iout_sample_ua": sample, "iout_hold_ua": hold})


@pytest.mark.parametrize("sample, hold", [(1.0, 2.0), (2.0, 1.0)])
def test_hold_against_the_pedestal_fails_in_either_direction(sample, hold):
    with pytest.raises(measure.MeasureError, match="pedestal"):
        read_noise.check_hold({**VALUES, "iout_sample_ua": sample, "iout_hold_ua": hold})


def test_sagged_hold_fails_the_bench(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "noise_log_sagged.txt").read_text())
    raw(tmp_path, "spectrum_sample.raw", {"xc.xhold.xms.nsg13_hv_nmos": 1e-16})
    raw(tmp_path, "spectrum_hold.raw", {"xc.xout.xmo.nsg13_hv_nmos": 1e-22})
    assert read_noise.main(["read_noise.py", str(tmp_path)]) == 1


def test_held_log_passes_the_bench(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "noise_log_held.txt").read_text())
    raw(tmp_path, "spectrum_sample.raw", {"xc.xhold.xms.nsg13_hv_nmos": 1e-16})
    raw(tmp_path, "spectrum_hold.raw", {"xc.xout.xmo.nsg13_hv_nmos": 1e-22})
    assert read_noise.main(["read_noise.py", str(tmp_path)]) == 0


@pytest.mark.parametrize("case, name", [("noise_log_no_leak.txt", "pixel_leak_fa"), ("noise_log_garbled_hold.txt", "2.0.6")])
def test_log_without_the_new_figures_fails(case, name):
    with pytest.raises(measure.MeasureError, match=name):
        read_noise.scalars(CASES / case)
