import importlib.util
import math
import struct
from pathlib import Path

import numpy as np
import pytest

from measure.waveform import BadWaveform
from model import linearity
from model.linearity import BadRecord

ROOT = Path(__file__).resolve().parents[1]
SPECIFICATION = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPECIFICATION)
SPECIFICATION.loader.exec_module(plots)

SETTLING = 1024
COUNTED = 65536


def png_size(path):
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def second_order_bits(amplitude=0.9, cycles=13, noise=0.0):
    """Bits of an ideal second-order loop on a sine with white noise of this rms, settling clocks first."""
    clocks = SETTLING + COUNTED
    tone = amplitude * np.sin(2 * np.pi * cycles * np.arange(clocks) / COUNTED)
    tone += np.random.default_rng(5).normal(0.0, noise, clocks) if noise else 0.0
    first = second = 0.0
    bits = []
    for value in tone:
        feedback = 1.0 if second >= 0 else -1.0
        bits.append("1" if feedback > 0 else "0")
        first += value - feedback
        second += first - feedback
    return "\n".join(bits) + "\n"


def write_table(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(header)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# spectrum

def test_spectrum_level_of_a_known_sine():
    count = 4096
    samples = 0.5 * np.sin(2 * np.pi * 40 * np.arange(count) / count)
    level = plots.spectrum_dbfs(samples)
    lobe = 10 * np.log10(np.sum(10 ** (level[40 - 3:40 + 4] / 10)))
    # amplitude 0.5 is -6.02 dBFS
    assert lobe == pytest.approx(20 * math.log10(0.5), abs=0.01)


@pytest.mark.parametrize("low_seed", [2, 7])
def test_spectrum_plot_shows_the_lowest_seed(tmp_path, low_seed):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    full = second_order_bits()
    for seed in plots.bench.NOISE_SEEDS:
        (folder / f"bits_{seed}.txt").write_text(second_order_bits(noise=3e-3) if seed == low_seed else full)
    out = tmp_path / "spectrum.png"
    caption = plots.plot_spectrum(folder, out)
    assert png_size(out) == (800, 500)
    assert str(folder) in caption and "at tt" in caption
    assert f"noise seed is {low_seed}," in caption
    low_db = float(caption.split("SNDR of ")[1].split(" dB")[0])
    (folder / f"bits_{low_seed}.txt").write_text(full)
    full_db = float(plots.plot_spectrum(folder, out).split("SNDR of ")[1].split(" dB")[0])
    assert 70 < low_db < full_db - 6


def test_spectrum_plot_without_bits_fails(tmp_path):
    with pytest.raises(BadWaveform, match="does not exist"):
        plots.plot_spectrum(tmp_path, tmp_path / "spectrum.png")
    for seed in plots.bench.NOISE_SEEDS:
        (tmp_path / f"bits_{seed}.txt").write_text("1\n0\n" * 100)
    with pytest.raises(BadWaveform, match="settling and 65536 counted"):
        plots.plot_spectrum(tmp_path, tmp_path / "spectrum.png")
    assert not (tmp_path / "spectrum.png").exists()


# DAC current

def test_change_against_zero_offset():
    offset = np.linspace(-0.15, 0.15, 31)
    # -2 uA, 1 % more per 100 mV
    current = -2e-6 * (1 + 0.1 * offset)
    change = plots.change_pct(offset, current)
    assert change[-1] == pytest.approx(1.5)
    assert change[0] == pytest.approx(-1.5)
    assert change[15] == pytest.approx(0, abs=1e-12)


def test_change_interpolates_zero_between_points():
    change = plots.change_pct([-0.01, 0.03], [1.0e-6, 1.04e-6])
    # 1.01 uA at 0 V
    assert change[1] == pytest.approx(100 * (1.04 / 1.01 - 1))


@pytest.mark.parametrize("offset, current, message", [
    ([0.01, 0.02, 0.03], [1e-6] * 3, "misses 0 V"),
    ([-0.01, 0.0, 0.01], [1e-6, 0.0, 1e-6], "zero at 0 V"),
    ([0.01, -0.01, 0.0], [1e-6] * 3, "does not rise"),
])
def test_bad_dac_sweep_fails(offset, current, message):
    with pytest.raises(BadWaveform, match=message):
        plots.change_pct(offset, current)


def test_dac_plot(tmp_path):
    folders = []
    for corner, slope in (("tt", 0.01), ("slow", 0.02)):
        offset = np.linspace(-0.2, 0.2, 41)
        folder = tmp_path / "spec" / "dac" / f"{corner}_vdd_1.08"
        write_table(folder / "dac_sweep.txt", ["v-sweep", "i(vsweep)"], zip(offset, -2e-6 * (1 + slope * offset)))
        folders.append(folder)
    out = tmp_path / "dac.png"
    caption = plots.plot_dac(folders, out)
    assert png_size(out) == (800, 500)
    assert all(str(folder) in caption for folder in folders)


def test_dac_plot_with_missing_or_garbled_table_fails(tmp_path):
    folder = tmp_path / "tt_vdd_1.08"
    with pytest.raises(BadWaveform, match="does not exist"):
        plots.plot_dac([folder], tmp_path / "dac.png")
    write_table(folder / "dac_sweep.txt", ["v-sweep", "i(vsweep)"], [(-0.1, 1e-6), (0.0, 1e-6), (0.1, 1e-6)])
    path = folder / "dac_sweep.txt"
    path.write_text(path.read_text().replace("1.000000000000e-06", "x", 1))
    with pytest.raises(BadWaveform, match="not numeric"):
        plots.plot_dac([folder], tmp_path / "dac.png")
    assert not (tmp_path / "dac.png").exists()


# input noise

def write_noise(folder, white, flicker):
    frequency = np.logspace(1, 3, 41)
    density = np.sqrt(white + flicker / frequency)
    return write_table(folder / "blocks" / "input_noise" / "input_noise.txt", ["frequency", "density"], zip(frequency, density))


def test_noise_plot_gives_fit(tmp_path):
    # 1 pA/sqrt(Hz) white, corner at 100 Hz
    folder = tmp_path / "spec" / "model" / "tt"
    write_noise(folder, 1e-24, 1e-22)
    out = tmp_path / "noise.png"
    caption = plots.plot_noise([folder], out)
    assert png_size(out) == (800, 500)
    assert "white level is 1 pA/sqrt(Hz)" in caption
    assert "flicker corner 100 Hz" in caption
    band = math.sqrt(1e-24 * 990 + 1e-22 * math.log(100)) * 1e12
    assert f"band rms {band:.3g} pA" in caption


def test_noise_plot_with_missing_or_bad_table_fails(tmp_path):
    with pytest.raises(BadWaveform, match="does not exist"):
        plots.plot_noise([tmp_path], tmp_path / "noise.png")
    path = write_table(tmp_path / "blocks" / "input_noise" / "input_noise.txt", ["frequency", "density"],
                       [(10.0, 1e-12), (100.0, -1e-12), (1000.0, 1e-12)])
    assert path.is_file()
    with pytest.raises(ValueError, match="zero or negative"):
        plots.plot_noise([tmp_path], tmp_path / "noise.png")


# density

def test_density_plot(tmp_path):
    build = tmp_path / "build"
    folder = build / "tt" / "spec" / "linearity" / "tt"
    folder.mkdir(parents=True)
    states = {"v1_min_v": "0", "v1_max_v": "0", "v2_min_v": "0", "v2_max_v": "0", "clipped_substeps": "0", "overload": "0"}
    rows = [{"iin_ua": f"{iin:.2f}", "seed": "1", "short_density": "0", "short_error_pct": "0.1",
             "long_density": "0", "long_error_pct": "0.05"} | states for iin in (0.1, 1.0, 1.9)]
    points = [{name: "" for name in linearity.SNDR_FIELDS} | {
        "peak_ua": "0.9", "amplitude_dbfs": "-0.9", "seed": "1", "sndr_db": "80", "signal_dbfs": "-0.9",
        "noise_dbfs": "-80.9"} | states]
    linearity.write_rows(folder / "linearity.csv", linearity.DENSITY_FIELDS, rows, "tt")
    linearity.write_rows(folder / "sndr.csv", linearity.SNDR_FIELDS, points, "tt")
    (folder / "header.spice").write_text("* tt\n.lib cornerMOSlv.lib mos_tt\n.lib cornerRES.lib res_typ\n"
                                         ".lib cornerCAP.lib cap_typ\n.temp 27\n.param vdd=1.2\n")
    (folder / "model.params").write_text("vdd_v = 1.2\nvcm_v = 0.7\nphotodiode_shunt_ohm = 1e8\ndac1_on_a = 2e-6\ndac1_off_a = 0\n")
    (folder / "cells.spice").write_text("* dac_core, extracted by Magic\n")
    out = tmp_path / "density.png"
    caption = plots.plot_density(build, out)
    assert png_size(out) == (800, 500)
    assert str(folder) in caption


def test_density_plot_without_runs_fails(tmp_path):
    with pytest.raises(BadRecord):
        plots.plot_density(tmp_path / "build", tmp_path / "density.png")


def test_command_line_refuses_two_folders_for_one_run(tmp_path):
    with pytest.raises(SystemExit):
        plots.main(["spectrum", str(tmp_path), str(tmp_path)])
    assert plots.main(["noise", str(tmp_path), "--out", str(tmp_path / "noise.png")]) == 1


# noise against the ALC's code

def alc_noise_folder(folder, noise_at, codes):
    """An alc_noise run folder with one integrated noise rawfile a code."""
    from tests.test_alc_noise import record
    folder.mkdir(parents=True, exist_ok=True)
    for code in codes:
        record(folder / f"noise_code{code}.raw", noise_at(code), {"xbias.xp0": 0.5 * noise_at(code)})
    return folder


def linear(code):
    return (30 + 40 * code / 31) * 1e-12


def test_alc_noise_plot(tmp_path):
    folders = [alc_noise_folder(tmp_path / f"fast_alc_code_{code}.0", linear, (0, code)) for code in (4, 16, 31)]
    out = tmp_path / "alc_noise.png"
    caption = plots.plot_alc_noise(folders, out)
    assert png_size(out) == (800, 500)
    # 30 pA at code 0 and 70 pA at code 31: sqrt(70^2 - 30^2) = 63.2 pA
    assert "at fast, codes 0, 4, 16, 31: 30 pA at code 0 and 70 pA at code 31, an excess of 63.2 pA" in caption
    assert plots.alc_noise_points(folders[1])[16] == pytest.approx(30 + 640 / 31)


def test_alc_noise_plot_keeps_corners_apart(tmp_path):
    folders = [alc_noise_folder(tmp_path / "tt_alc_code_8.0", linear, (0, 8)),
               alc_noise_folder(tmp_path / "slow", lambda code: 2 * linear(code), (0, 31))]
    caption = plots.plot_alc_noise(folders, tmp_path / "alc_noise.png")
    assert "at tt, codes 0, 8: 30 pA at code 0;" in caption
    assert "at slow, codes 0, 31: 60 pA at code 0 and 140 pA at code 31" in caption


def test_alc_noise_plot_without_code_0_fails(tmp_path):
    folder = alc_noise_folder(tmp_path / "fast_alc_code_12.0", linear, (12,))
    with pytest.raises(BadWaveform):
        plots.plot_alc_noise([folder], tmp_path / "alc_noise.png")


def test_alc_noise_plot_with_a_garbled_run_fails(tmp_path):
    folder = alc_noise_folder(tmp_path / "fast_alc_code_12.0", linear, (0, 12))
    raw = folder / "noise_code12.raw"
    raw.write_text(raw.read_text().replace("Values:", "Valuez:"))
    with pytest.raises(BadWaveform):
        plots.plot_alc_noise([folder], tmp_path / "alc_noise.png")
