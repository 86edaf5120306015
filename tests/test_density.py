import pytest

from measure import density
from measure.waveform import BadWaveform

VDD = 1.2
PERIOD = 1 / 512e3
RELEASE = 10e-6
EDGE = 2e-9


def record(pattern, release=RELEASE, clocks=330, q_delay=5e-9, q_level=VDD):
    """rst_n, clk and q as a latch would give them: bit k is set just after rising edge k."""
    first = release + PERIOD / 4
    points = sorted({0.0, release - EDGE, release, *(first + k * PERIOD + offset for k in range(clocks)
                                                        for offset in (0, EDGE, q_delay, q_delay + EDGE, PERIOD / 2, PERIOD / 2 + EDGE))})
    time, rst_n, clk, q = [], [], [], []
    for moment in points:
        time.append(moment)
        rst_n.append(0.0 if moment < release - EDGE else VDD if moment >= release else VDD * (moment - release + EDGE) / EDGE)
        k = int((moment - first) // PERIOD) if moment >= first else -1
        phase = moment - first - k * PERIOD
        clk.append(0.0 if k < 0 else VDD * min(phase / EDGE, 1.0) if phase < PERIOD / 2 else VDD * max(1 - (phase - PERIOD / 2) / EDGE, 0.0))
        bit = pattern(k) if k >= 0 and phase >= q_delay + EDGE else pattern(k - 1) if k >= 1 else 0
        q.append(q_level * bit)
    return time, rst_n, clk, q


def test_counts_a_known_density():
    counted = density.bits(*record(lambda k: int(k % 4 == 0)), VDD)
    assert len(counted) == 300
    assert sum(counted) == 75


def test_half_density_is_not_quarter():
    counted = density.bits(*record(lambda k: k % 2), VDD)
    assert sum(counted) / len(counted) == pytest.approx(0.5)


def test_samples_after_the_latch_not_at_the_rising_edge():
    # Ones only during the settling clocks: a sample taken at the rising edge would
    # still see the last settling bit in the first counted clock.
    counted = density.bits(*record(lambda k: int(k < 20)), VDD)
    assert sum(counted) == 0


def test_window_starts_twenty_clocks_after_reset():
    counted = density.bits(*record(lambda k: int(k >= 20)), VDD)
    assert sum(counted) == 300


def test_error_in_percent_of_full_scale_both_signs():
    assert density.error_pct(0.55, 1e-6) == pytest.approx(5.0)
    assert density.error_pct(0.45, 1e-6) == pytest.approx(5.0)
    assert density.error_pct(0.9, 1.8e-6) == pytest.approx(0.0)
    assert density.error_pct(0.25, 1e-6) == pytest.approx(25.0)


def test_undecided_bit_fails():
    with pytest.raises(BadWaveform, match="neither"):
        density.bits(*record(lambda k: 1, q_level=VDD / 2), VDD)


def test_short_record_fails():
    with pytest.raises(BadWaveform, match="rising clock edges"):
        density.bits(*record(lambda k: 1, clocks=100), VDD)


def test_no_reset_release_fails():
    time, rst_n, clk, q = record(lambda k: 1)
    with pytest.raises(BadWaveform, match="rst_n"):
        density.bits(time, [0.0] * len(time), clk, q, VDD)


def write_table(path, columns):
    names = list(columns)
    rows = zip(*columns.values())
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def test_command_prints_figures(tmp_path, capsys):
    time, rst_n, clk, q = record(lambda k: int(k % 10 < 3))
    write_table(tmp_path / "bits.txt", {"time": time, "v(rst_n)": rst_n, "v(clk)": clk, "v(q)": q})
    assert density.main([str(tmp_path / "bits.txt"), "--iin", "1e-6", "--vdd", str(VDD)]) == 0
    printed = capsys.readouterr().out
    assert "density = 0.300000" in printed
    assert "error_pct = 20.000000" in printed


def test_command_fails_on_missing_file(tmp_path):
    assert density.main([str(tmp_path / "absent.txt"), "--iin", "1e-6", "--vdd", str(VDD)]) == 1


def test_command_fails_on_garbled_table(tmp_path):
    (tmp_path / "bits.txt").write_text("time v(rst_n) v(clk) v(q)\n0 0 0 0\n1e-9 0 x 0\n2e-9 0 0 0\n")
    assert density.main([str(tmp_path / "bits.txt"), "--iin", "1e-6", "--vdd", str(VDD)]) == 1


def test_command_fails_on_missing_column(tmp_path):
    (tmp_path / "bits.txt").write_text("time v(rst_n) v(clk)\n0 0 0\n1e-9 0 0\n2e-9 0 0\n")
    assert density.main([str(tmp_path / "bits.txt"), "--iin", "1e-6", "--vdd", str(VDD)]) == 1
