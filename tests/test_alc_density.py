import pytest

from measure import alc_density
from measure.waveform import BadWaveform
from tests.test_density import PERIOD, VDD, record

def two_counts(first, second, clocks=330):
    """Two density records back to back, the second with its own reset and clocks."""
    time_a, rst_a, clk_a, q_a = record(first, clocks=clocks)
    end = time_a[-1]
    time_b, rst_b, clk_b, q_b = record(second, clocks=clocks)
    offset = end + PERIOD
    time = time_a + [moment + offset for moment in time_b]
    return time, rst_a + rst_b, clk_a + clk_b, q_a + q_b


def test_counts_two_hundred_clocks_each():
    # ones only in the last 100 of 300 clocks after settling: a 200-clock count reads none
    low, high = alc_density.densities(*two_counts(lambda k: int(k >= 220), lambda k: int(k < 220)), VDD)
    assert low == pytest.approx(0.0)
    assert high == pytest.approx(1.0)


def test_two_known_densities():
    low, high = alc_density.densities(*two_counts(lambda k: int(k % 4 == 0), lambda k: int(k % 4 != 0)), VDD)
    assert low == pytest.approx(0.25)
    assert high == pytest.approx(0.75)


def test_gain_error_known_answer():
    assert alc_density.gain_error_pct(0.25, 0.75, 5.5e-6, 6.5e-6) == pytest.approx(0.0)
    assert alc_density.gain_error_pct(0.25, 0.76, 5.5e-6, 6.5e-6) == pytest.approx(1.0)
    assert alc_density.gain_error_pct(0.25, 0.74, 5.5e-6, 6.5e-6) == pytest.approx(1.0)


def test_half_gain_is_seen():
    assert alc_density.gain_error_pct(0.25, 0.5, 5.5e-6, 6.5e-6) == pytest.approx(25.0)


def test_counts_in_the_wrong_order_fail_the_row():
    # the higher density first reads a gain of -0.5, an error of 100 %FS
    low, high = alc_density.densities(*two_counts(lambda k: int(k % 4 != 0), lambda k: int(k % 4 == 0)), VDD)
    assert alc_density.gain_error_pct(low, high, 5.5e-6, 6.5e-6) == pytest.approx(100.0)


def test_one_release_fails():
    with pytest.raises(BadWaveform, match="not twice"):
        alc_density.densities(*record(lambda k: k % 2), VDD)


def test_short_second_count_fails():
    time_a, rst_a, clk_a, q_a = record(lambda k: 0)
    time_b, rst_b, clk_b, q_b = record(lambda k: 1, clocks=100)
    offset = time_a[-1] + PERIOD
    short = time_a + [moment + offset for moment in time_b], rst_a + rst_b, clk_a + clk_b, q_a + q_b
    with pytest.raises(BadWaveform, match="rising clock edges"):
        alc_density.densities(*short, VDD)


def test_main_prints_the_gain(tmp_path, capsys):
    time, rst_n, clk, q = two_counts(lambda k: int(k % 4 == 0), lambda k: int(k % 4 != 0))
    path = tmp_path / "bits.txt"
    lines = ["time v(rst_n) v(clk) v(q)"] + [f"{a:.12e} {b:.6e} {c:.6e} {d:.6e}" for a, b, c, d in zip(time, rst_n, clk, q)]
    path.write_text("\n".join(lines) + "\n")
    assert alc_density.main([str(path), "--low", "5.5e-6", "--high", "6.5e-6", "--vdd", str(VDD)]) == 0
    out = capsys.readouterr().out
    assert "gain = 1.000000" in out
    assert "gain_error_pct = 0.000000" in out


def test_main_fails_on_a_missing_table(tmp_path):
    assert alc_density.main([str(tmp_path / "bits.txt"), "--low", "5.5e-6", "--high", "6.5e-6", "--vdd", "1.2"]) == 1
