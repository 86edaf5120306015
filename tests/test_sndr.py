import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import sndr
from measure.waveform import BadWaveform

ROOT = Path(__file__).resolve().parents[1]
COUNT = 65536
TONE_BIN = 13
SKIP = 1000
# bins 2 to 128 less the tone's 7
NOISE_BINS = 120


def sine(amplitude, bin_index=TONE_BIN, count=COUNT, phase=0.3):
    return amplitude * np.sin(2 * np.pi * bin_index * np.arange(count) / count + phase)


def noise_sigma(amplitude, snr_db):
    """rms of white noise that gives snr_db against a sine of this amplitude over the noise bins."""
    return math.sqrt(amplitude ** 2 / 2 / 10 ** (snr_db / 10) / (2 * NOISE_BINS / COUNT))


def modulate(signal):
    """Ideal second-order delta-sigma loop, one +-1 output per input sample."""
    first = second = 0.0
    out = []
    for value in signal:
        bit = 1.0 if second >= 0 else -1.0
        out.append(bit)
        first += 0.5 * (value - bit)
        second += 0.5 * (first - bit)
    return out


def write_bits(path, bits):
    path.write_text("".join("1\n" if bit > 0 else "0\n" for bit in bits))
    return str(path)


@pytest.fixture(scope="module")
def stream(tmp_path_factory):
    bits = modulate(0.9 * np.sin(2 * np.pi * TONE_BIN * np.arange(-SKIP, COUNT) / COUNT))
    return write_bits(tmp_path_factory.mktemp("sndr") / "bits.txt", bits)


def printed_figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


# Known signals

@pytest.mark.parametrize("amplitude", [0.5, 1.0])
def test_sine_in_white_noise(amplitude):
    # 0.6 dB rms scatter for one record, so 16 records are pooled
    sigma = noise_sigma(0.5, 60.0)
    rng = np.random.default_rng(7)
    noise, signal = [], []
    for _ in range(16):
        result = sndr.figures(sine(amplitude) + rng.normal(0, sigma, COUNT))
        assert result["tone_bin"] == TONE_BIN
        assert abs(result["sndr_db"] - (60.0 + 20 * math.log10(amplitude / 0.5))) < 2.5
        noise.append(10 ** (result["noise_dbfs"] / 10))
        signal.append(result["signal_dbfs"])
    pooled = np.mean(signal) - 10 * math.log10(np.mean(noise))
    assert pooled == pytest.approx(60.0 + 20 * math.log10(amplitude / 0.5), abs=0.5)
    assert np.mean(signal) == pytest.approx(20 * math.log10(amplitude), abs=0.05)
    assert 10 * math.log10(np.mean(noise)) == pytest.approx(-66.02, abs=0.5)


def test_twice_the_amplitude_is_six_db():
    noise = np.random.default_rng(8).normal(0, noise_sigma(0.5, 60.0), COUNT)
    single = sndr.figures(sine(0.5) + noise)
    double = sndr.figures(sine(1.0) + noise)
    assert double["sndr_db"] - single["sndr_db"] == pytest.approx(6.02, abs=0.01)
    assert double["noise_dbfs"] == pytest.approx(single["noise_dbfs"], abs=1e-9)


@pytest.mark.parametrize("first, second", [(2, 3), (3, 2), (5, 9), (9, 5)])
def test_worst_harmonic_in_either_order(first, second):
    # first at -80 dBc, second at -70 dBc
    signal = sine(0.5) + sine(0.5e-4, first * TONE_BIN, phase=1.0) + sine(0.5 * 10 ** -3.5, second * TONE_BIN, phase=2.0)
    signal += np.random.default_rng(9).normal(0, 1e-9, COUNT)
    result = sndr.figures(signal)
    assert result["worst_harmonic"] == second
    assert result["worst_harmonic_dbc"] == pytest.approx(-70.0, abs=0.01)
    assert result["sndr_db"] == pytest.approx(-10 * math.log10(1e-7 + 1e-8), abs=0.01)


def test_harmonics_above_the_band_are_not_listed():
    result = sndr.figures(sine(0.5, 80) + sine(0.05, 160), tone_hz=625.0)
    assert "worst_harmonic" not in result
    assert "worst_harmonic_dbc" not in result


# Tone placement

@pytest.mark.parametrize("bin_index", [TONE_BIN - 1, TONE_BIN + 1])
def test_tone_one_bin_away_fails(bin_index):
    noise = np.random.default_rng(10).normal(0, 1e-4, COUNT)
    with pytest.raises(BadWaveform, match="largest bin"):
        sndr.figures(sine(0.5, bin_index) + noise)


@pytest.mark.parametrize("tone_hz, message", [(100.0, "whole number"), (15.625, "leave the band"),
                                              (1000.0, "leave the band"), (300e3, "whole number")])
def test_tone_off_a_bin_or_out_of_band_fails(tone_hz, message):
    with pytest.raises(BadWaveform, match=message):
        sndr.figures(sine(0.5), tone_hz=tone_hz)


def test_bad_samples_fail():
    samples = sine(0.5)
    samples[100] = math.nan
    with pytest.raises(BadWaveform, match="finite"):
        sndr.figures(samples)
    with pytest.raises(BadWaveform):
        sndr.figures(sine(0.5), band=(1000.0, 10.0))


# Bits files

def test_modulator_stream(stream, capsys):
    assert sndr.main([stream, "--skip", str(SKIP)]) == 0
    figures = printed_figures(capsys.readouterr().out)
    assert 80 < figures["sndr_db"] < 120
    assert figures["signal_dbfs"] == pytest.approx(20 * math.log10(0.9), abs=0.05)
    assert figures["noise_dbfs"] == pytest.approx(figures["signal_dbfs"] - figures["sndr_db"], abs=0.002)
    assert figures["tone_bin"] == TONE_BIN
    assert figures["worst_harmonic"] in range(2, 10)


def test_window_starts_after_the_settling_clocks(tmp_path, stream, capsys):
    # 1000 ones ahead of the stream: skipped they change nothing, counted they ruin it
    lines = Path(stream).read_text()
    path = tmp_path / "late.txt"
    path.write_text("1\n" * 1000 + lines)
    assert sndr.main([str(path), "--skip", str(SKIP + 1000)]) == 0
    late = printed_figures(capsys.readouterr().out)
    assert sndr.main([stream, "--skip", str(SKIP)]) == 0
    assert late == printed_figures(capsys.readouterr().out)
    assert sndr.main([str(path), "--skip", "0"]) == 0
    assert printed_figures(capsys.readouterr().out)["sndr_db"] < late["sndr_db"] - 20


def test_command_runs_as_a_module(stream):
    result = subprocess.run([sys.executable, "-m", "measure.sndr", stream, "--skip", str(SKIP)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0
    assert list(printed_figures(result.stdout)) == ["sndr_db", "signal_dbfs", "noise_dbfs", "tone_bin",
                                                    "worst_harmonic", "worst_harmonic_dbc"]


@pytest.mark.parametrize("content, message", [
    ("", "empty"),
    ("1\n0\n" * 100, "bits"),
    ("1\n0\n2\n", "line 3"),
    ("1\n-1\n", "line 2"),
    ("+1\n0\n", "line 1"),
    ("1\n0.5\n", "line 2"),
    ("1\n\n0\n", "line 2"),
    ("1 0\n", "line 1"),
])
def test_bad_files_fail(tmp_path, capsys, content, message):
    path = tmp_path / "bits.txt"
    path.write_text(content)
    with pytest.raises(BadWaveform, match=message):
        sndr.read_bits(path, SKIP, COUNT)
    assert sndr.main([str(path), "--skip", str(SKIP)]) == 1
    assert "error:" in capsys.readouterr().err


def test_one_bit_short_fails(tmp_path, stream, capsys):
    path = tmp_path / "short.txt"
    path.write_text("".join(Path(stream).read_text().splitlines(keepends=True)[:-1]))
    assert sndr.main([str(path), "--skip", str(SKIP)]) == 1
    printed = capsys.readouterr()
    assert "66535 bits" in printed.err
    assert printed.out == ""


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.sndr", str(tmp_path / "none.txt"), "--skip", "0"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "does not exist" in result.stderr
    assert " = " not in result.stdout


# Over seeds

def test_over_seeds_known_answer():
    # 80 and 86 dB: mean ratio (1e-8 + 0.25e-8) / 2 is 81.96 dB
    results = [{"sndr_db": 80.0, "worst_harmonic_dbc": -95.0}, {"sndr_db": 86.0, "worst_harmonic_dbc": -88.0}]
    summary = sndr.over_seeds(results)
    assert summary["lowest_db"] == pytest.approx(80.0)
    assert summary["mean_db"] == pytest.approx(-10 * math.log10((1e-8 + 10 ** -8.6) / 2), abs=1e-9)
    assert summary["mean_db"] == pytest.approx(82.0, abs=0.1)
    assert summary["harmonic_db"] == pytest.approx(88.0)
    assert sndr.over_seeds(results[::-1]) == summary


def test_over_seeds_equal_runs_give_their_own_figure():
    summary = sndr.over_seeds([{"sndr_db": 84.0, "worst_harmonic_dbc": -90.0}] * 8)
    assert summary == pytest.approx({"lowest_db": 84.0, "mean_db": 84.0, "harmonic_db": 90.0})


def test_over_seeds_without_a_harmonic_leaves_the_figure_out():
    assert "harmonic_db" not in sndr.over_seeds([{"sndr_db": 84.0}])


@pytest.mark.parametrize("results", [[], [{"signal_dbfs": -1.0}], [{"sndr_db": float("nan")}], [{"sndr_db": "high"}]])
def test_over_seeds_refuses_what_it_cannot_read(results):
    with pytest.raises(BadWaveform):
        sndr.over_seeds(results)
