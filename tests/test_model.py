import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import simulate

NOMINAL = Path(__file__).parent / "cases" / "model_nominal.params"
FULL_SCALE = 2e-6
SETTLING = 20
COUNTED = 300


@pytest.fixture(scope="session")
def executable(tmp_path_factory):
    return simulate.compile_model(tmp_path_factory.mktemp("verilator"))


@pytest.fixture(scope="session")
def nominal():
    return simulate.read_params(NOMINAL)


def write_noise(path, params, clocks, seed=1, quiet=False):
    """White circuit noise of variance S/(2T) and unit normals for shot and comparator noise."""
    if quiet:
        table = np.zeros((clocks, 3))
    else:
        generator = np.random.default_rng(seed)
        sigma = np.sqrt(params["noise_white_a2_per_hz"] / (2 * params["period_s"]))
        table = np.column_stack([generator.normal(0, sigma, clocks), generator.normal(size=(clocks, 2))])
    np.savetxt(path, table, fmt="%.9e", header="white noise for tests/test_model.py")
    return path


def with_lines(tmp_path, replace=None, drop=None, extra=None):
    """The nominal parameter file with one line changed, dropped or added."""
    lines = []
    for line in NOMINAL.read_text().splitlines():
        name = line.split("=")[0].strip()
        if name == drop:
            continue
        lines.append(replace.get(name, line) if replace else line)
    if extra:
        lines.append(extra)
    path = tmp_path / "changed.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(executable, tmp_path, params=NOMINAL, noise=None, clocks=SETTLING + COUNTED, **options):
    if noise is None:
        noise = write_noise(tmp_path / "noise.txt", simulate.read_params(NOMINAL), clocks)
    return simulate.run_detailed(executable, params, noise, tmp_path / "bits.txt", clocks=clocks, **options)


def sndr_db(bits, settling, counted, signal_bin, half_width=4, last_bin=128):
    """SNDR of a bitstream with a Blackman-Harris window, signal bins around the tone."""
    record = np.asarray(bits[settling:settling + counted], float)
    k = np.arange(counted)
    window = (0.35875 - 0.48829 * np.cos(2 * np.pi * k / counted) + 0.14128 * np.cos(4 * np.pi * k / counted)
              - 0.01168 * np.cos(6 * np.pi * k / counted))
    power = np.abs(np.fft.rfft((record - record.mean()) * window)) ** 2
    signal = power[signal_bin - half_width:signal_bin + half_width + 1].sum()
    noise = power[2:last_bin + 1].sum() - signal
    return 10 * np.log10(signal / noise)


@pytest.mark.parametrize("iin", [0.2e-6, 1.0e-6, 1.8e-6])
def test_density_follows_input(executable, tmp_path, iin):
    bits, _ = run(executable, tmp_path, iin_dc_a=iin)
    counted = bits[SETTLING:]
    assert len(counted) == COUNTED
    assert abs(sum(counted) / COUNTED - iin / FULL_SCALE) <= 0.005


def test_more_photocurrent_gives_more_ones(executable, tmp_path):
    low, _ = run(executable, tmp_path, iin_dc_a=0.6e-6)
    high, _ = run(executable, tmp_path, iin_dc_a=1.4e-6)
    # 0.8 uA more is 0.4 of the counted clocks
    assert sum(high[SETTLING:]) - sum(low[SETTLING:]) == pytest.approx(120, abs=3)


def test_states_stay_inside_output_limits(executable, tmp_path, nominal):
    for iin in (0.2e-6, 1.8e-6):
        _, ranges = run(executable, tmp_path, iin_dc_a=iin)
        assert ranges["clipped_substeps"] == 0
        assert nominal["x1_min_v"] < ranges["v1_min_v"] <= ranges["v1_max_v"] < nominal["x1_max_v"]
        assert nominal["x2_min_v"] < ranges["v2_min_v"] <= ranges["v2_max_v"] < nominal["x2_max_v"]
        assert ranges["v1_max_v"] - ranges["v1_min_v"] > 0.05
        assert ranges["substeps"] > 64 * (COUNTED + SETTLING - 1)


EDGE_C = 0.2e-12


@pytest.mark.parametrize("charges, edges, per_run", [
    ((EDGE_C, EDGE_C, EDGE_C, EDGE_C), None, 2 * EDGE_C),
    ((EDGE_C, EDGE_C, 0, 0), (0, 10), 2 * EDGE_C),
    ((0, 0, EDGE_C, EDGE_C), (0, 10), 0),
    ((EDGE_C, -EDGE_C, EDGE_C, -EDGE_C), None, 0),
])
def test_edge_charge_balances_the_first_integrator(executable, tmp_path, nominal, charges, edges, per_run):
    # The charge into iin over the counted clocks must equal DAC1's charge plus
    # the edge charges of every run of ones. With edges at 0 and 10 V every
    # comparator input lies near the small end.
    names = ("rise_small_c", "fall_small_c", "rise_large_c", "fall_large_c")
    replace = {name: f"{name} = {value}" for name, value in zip(names, charges)}
    if edges:
        replace.update(edge_small_v=f"edge_small_v = {edges[0]}", edge_large_v=f"edge_large_v = {edges[1]}")
    params = with_lines(tmp_path, replace=replace)
    quiet = write_noise(tmp_path / "quiet.txt", nominal, SETTLING + COUNTED, quiet=True)
    iin = 1e-6
    bits, _ = run(executable, tmp_path, params=params, noise=quiet, iin_dc_a=iin)
    counted = bits[SETTLING:]
    runs = sum(1 for previous, present in zip(bits[SETTLING - 1:], counted) if present and not previous)
    period = nominal["period_s"]
    shunt = (nominal["vdd_v"] - nominal["vcm_v"]) / nominal["photodiode_shunt_ohm"]
    expected = ((iin + shunt) * COUNTED * period - per_run * runs) / (nominal["dac1_on_a"] * period)
    assert runs > 50
    assert sum(counted) == pytest.approx(expected, abs=2.5)


@pytest.mark.parametrize("column, value", [(0, 10e-9), (0, -10e-9), (1, 20.0), (1, -20.0)])
def test_noise_columns_act_as_input_current(executable, tmp_path, nominal, column, value):
    # A constant noise column is a DC current into iin: 10 nA directly, or a shot
    # noise unit of 20, which is 20 sqrt(q I / T) at 1 uA.
    iin, clocks = 1e-6, 16384
    quiet = write_noise(tmp_path / "quiet.txt", nominal, SETTLING + clocks, quiet=True)
    table = np.zeros((SETTLING + clocks, 3))
    table[:, column] = value
    steady = tmp_path / "steady.txt"
    np.savetxt(steady, table)
    plain, _ = run(executable, tmp_path, noise=quiet, iin_dc_a=iin, clocks=SETTLING + clocks)
    shifted, _ = run(executable, tmp_path, noise=steady, iin_dc_a=iin, clocks=SETTLING + clocks)
    current = value if column == 0 else value * np.sqrt(1.602176634e-19 * iin / nominal["period_s"])
    expected = current * clocks / nominal["dac1_on_a"]
    assert sum(shifted[SETTLING:]) - sum(plain[SETTLING:]) == pytest.approx(expected, abs=3)


def test_tone_sndr(executable, tmp_path, nominal):
    settling, counted = 1024, 65536
    tone = dict(iin_dc_a=1e-6, iin_peak_a=0.9e-6, iin_hz=101.5625, clocks=settling + counted)
    quiet = write_noise(tmp_path / "quiet.txt", nominal, settling + counted, quiet=True)
    noisy = write_noise(tmp_path / "noisy.txt", nominal, settling + counted)
    ideal, _ = run(executable, tmp_path, noise=quiet, **tone)
    real, _ = run(executable, tmp_path, noise=noisy, **tone)
    # 13 cycles in the record
    assert sndr_db(ideal, settling, counted, 13) > 88
    assert 80 < sndr_db(real, settling, counted, 13) < 84.5


def test_icarus_gives_the_same_bits(executable, tmp_path, nominal):
    # The logic testbench runs the model under Icarus.
    clocks = 2000
    noise = write_noise(tmp_path / "noise.txt", nominal, clocks)
    tone = dict(iin_dc_a=1e-6, iin_peak_a=0.9e-6, iin_hz=101.5625, clocks=clocks)
    verilator_bits, _ = run(executable, tmp_path, noise=noise, **tone)
    compiled = tmp_path / "harness.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *map(str, simulate.SOURCES)], check=True)
    subprocess.run([
        "vvp", "-n", str(compiled), f"+noise={noise}", f"+clocks={clocks}", f"+bits={tmp_path / 'icarus.txt'}",
        *simulate.plusargs(NOMINAL, iin_dc_a=1e-6, iin_peak_a=0.9e-6, iin_hz=101.5625,
                           clock_delay_s=simulate.CLOCK_DELAY_S, release_s=simulate.RELEASE_S),
    ], check=True, capture_output=True)
    assert simulate.read_bits(tmp_path / "icarus.txt", clocks) == verilator_bits


def test_noise_file_with_comments_is_read(executable, tmp_path, nominal):
    noise = write_noise(tmp_path / "noise.txt", nominal, SETTLING + COUNTED)
    text = noise.read_text().splitlines()
    noise.write_text("\n".join(text[:5] + ["", "# comment"] + text[5:]) + "\n")
    bits, _ = run(executable, tmp_path, noise=noise, iin_dc_a=1e-6)
    assert len(bits) == SETTLING + COUNTED


def test_missing_parameter_fails(executable, tmp_path):
    with pytest.raises(simulate.ModelError, match=r"\+c2_f= is missing"):
        run(executable, tmp_path, params=with_lines(tmp_path, drop="c2_f"), iin_dc_a=1e-6)


@pytest.mark.parametrize("line, message", [
    ("c1_f = 50p", "not a number"),
    ("c1_f = nan", "not a finite number"),
    ("c1_f = 50e-12 60e-12", "not 'name = value'"),
    ("c1_f 50e-12", "not 'name = value'"),
])
def test_garbled_parameter_fails(executable, tmp_path, line, message):
    with pytest.raises(simulate.ModelError, match=message):
        run(executable, tmp_path, params=with_lines(tmp_path, replace={"c1_f": line}), iin_dc_a=1e-6)


def test_repeated_parameter_fails(executable, tmp_path):
    with pytest.raises(simulate.ModelError, match="given twice"):
        run(executable, tmp_path, params=with_lines(tmp_path, extra="c1_f = 1e-12"), iin_dc_a=1e-6)


def test_plusargs_carry_every_parameter_and_input():
    words = simulate.plusargs(NOMINAL, iin_dc_a=2e-7)
    values = dict(word[1:].split("=", 1) for word in words)
    nominal = simulate.read_params(NOMINAL)
    assert set(values) == set(nominal) | {"iin_dc_a"}
    assert float(values["c1_f"]) == nominal["c1_f"]
    assert float(values["iin_dc_a"]) == 2e-7


def test_short_noise_file_fails(executable, tmp_path, nominal):
    noise = write_noise(tmp_path / "noise.txt", nominal, SETTLING + COUNTED - 1)
    with pytest.raises(simulate.ModelError, match="ends after"):
        run(executable, tmp_path, noise=noise, iin_dc_a=1e-6)


def test_garbled_noise_line_fails(executable, tmp_path, nominal):
    noise = write_noise(tmp_path / "noise.txt", nominal, SETTLING + COUNTED)
    lines = noise.read_text().splitlines()
    lines[10] = "1e-10 0.5"
    noise.write_text("\n".join(lines) + "\n")
    with pytest.raises(simulate.ModelError, match="three numbers"):
        run(executable, tmp_path, noise=noise, iin_dc_a=1e-6)


def test_input_that_is_not_a_number_fails(executable, tmp_path, nominal):
    noise = write_noise(tmp_path / "noise.txt", nominal, 10)
    with pytest.raises(simulate.ModelError, match="not a number"):
        simulate.run_model(executable, NOMINAL, noise, tmp_path / "bits.txt", iin_dc_a=float("nan"), clocks=10)


def test_bits_file_checks(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("0\n1\n1\n")
    assert simulate.read_bits(path, 3) == [0, 1, 1]
    with pytest.raises(simulate.ModelError, match="holds 3 bits, 4"):
        simulate.read_bits(path, 4)
    path.write_text("0\nx\n1\n")
    with pytest.raises(simulate.ModelError, match="not 0 or 1"):
        simulate.read_bits(path, 3)


def test_failed_compile_raises(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module dsm_harness; initial begin x = ; end endmodule\n")
    monkeypatch.setattr(simulate, "SOURCES", [broken])
    with pytest.raises(simulate.ModelError, match="verilator failed"):
        simulate.compile_model(tmp_path / "build")
