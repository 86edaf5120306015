import math

import pytest

from measure import wake
from measure.waveform import BadWaveform

VDD = 1.2
PERIOD = 1 / 512e3
EDGE = 2e-9
POWERED = 5e-6
SLEEP = 20e-6
WAKE = 70e-6
RESTART = 150e-6


def record(taus, pattern=lambda k: 0, restart=RESTART, wake_at=WAKE, clocks=330):
    """rst_n released at POWERED, then pd high from SLEEP to wake_at and rst_n low from SLEEP
    to restart, with bias nodes that collapse in power-down and recover exponentially from
    the wake-up, one per tau.

    The clock runs throughout: clock j rises at PERIOD / 4 + j PERIOD, and q takes
    pattern(j - first clock after restart) 5 ns after it.
    """
    first = PERIOD / 4
    after = math.ceil((restart - first) / PERIOD)
    total = after + clocks
    points = {0.0, POWERED - EDGE, POWERED, SLEEP, SLEEP + EDGE, wake_at, wake_at + EDGE, restart - EDGE, restart}
    points.update(k * 0.2e-6 for k in range(int(restart / 0.2e-6) + 1))
    points.update(first + k * PERIOD + offset for k in range(total) for offset in (0, EDGE, 5e-9, 5e-9 + EDGE, PERIOD / 2, PERIOD / 2 + EDGE))
    time = sorted(points)

    def low(moment, start, end):
        """Supply-high level that falls at start and rises at end."""
        if moment < start or moment >= end + EDGE:
            return VDD
        if moment < start + EDGE:
            return VDD * (1 - (moment - start) / EDGE)
        if moment < end:
            return 0.0
        return VDD * (moment - end) / EDGE

    columns = {"pd": [], "rst_n": [], "clk": [], "q": []}
    columns.update({f"v(n{k})": [] for k in range(len(taus))})
    for moment in time:
        columns["pd"].append(VDD - low(moment, SLEEP, wake_at))
        columns["rst_n"].append(0.0 if moment < POWERED - EDGE else low(moment, SLEEP, restart - EDGE))
        k = int((moment - first) // PERIOD) if moment >= first else -1
        phase = moment - first - k * PERIOD
        columns["clk"].append(0.0 if k < 0 else VDD * min(phase / EDGE, 1.0) if phase < PERIOD / 2 else VDD * max(1 - (phase - PERIOD / 2) / EDGE, 0.0))
        bit = pattern(k - after) if k >= 0 and phase >= 5e-9 + EDGE else pattern(k - 1 - after) if k >= 1 else 0
        columns["q"].append(VDD * bit)
        for n, tau in enumerate(taus):
            if moment < SLEEP or moment >= wake_at:
                off = 0.0 if moment < SLEEP else math.exp(-(moment - wake_at) / tau)
            else:
                off = 1.0
            columns[f"v(n{n})"].append(0.5 * (1 - off))
    return time, columns


def nodes_of(columns, count):
    return {f"v(n{k})": columns[f"v(n{k})"] for k in range(count)}


def test_known_settling_time_from_pd_falling():
    time, columns = record([8e-6])
    name, seconds = wake.slowest(time, columns["pd"], columns["rst_n"], VDD, nodes_of(columns, 1), 0.5e-3)
    # 0.5 V into a 0.5 mV band: tau ln(1000), counted from pd's fall, not from the supply
    assert name == "v(n0)"
    assert seconds == pytest.approx(8e-6 * math.log(1000), rel=0.02)


@pytest.mark.parametrize("taus, slow", [([3e-6, 9e-6], "v(n1)"), ([9e-6, 3e-6], "v(n0)")])
def test_slowest_node_in_either_order(taus, slow):
    time, columns = record(taus)
    name, seconds = wake.slowest(time, columns["pd"], columns["rst_n"], VDD, nodes_of(columns, 2), 1e-3)
    assert name == slow
    assert seconds == pytest.approx(9e-6 * math.log(500), rel=0.02)


def test_node_still_moving_at_release_fails():
    time, columns = record([40e-6])
    with pytest.raises(BadWaveform, match="still moving"):
        wake.slowest(time, columns["pd"], columns["rst_n"], VDD, nodes_of(columns, 1), 0.5e-3)


def test_pd_that_never_falls_fails():
    time, columns = record([3e-6])
    with pytest.raises(BadWaveform, match="pd never falls"):
        wake.slowest(time, [VDD] * len(time), columns["rst_n"], VDD, nodes_of(columns, 1), 1e-3)


def test_reset_never_released_after_wake_fails():
    time, columns = record([3e-6])
    held = [value if moment < WAKE else 0.0 for moment, value in zip(time, columns["rst_n"])]
    with pytest.raises(BadWaveform, match="rst_n never rises"):
        wake.slowest(time, columns["pd"], held, VDD, nodes_of(columns, 1), 1e-3)


def test_density_counts_after_the_release_that_follows_wake():
    # ones before the wake-up and in the settling clocks: the window opens 20 clocks after
    # the release that follows pd, not after the first release
    time, columns = record([3e-6], pattern=lambda k: int(k < 20 or k % 4 == 0))
    counted = wake.counted_bits(time, columns["pd"], columns["rst_n"], columns["clk"], columns["q"], VDD)
    assert len(counted) == 300
    assert sum(counted) == 75


def write_table(path, columns):
    names = list(columns)
    rows = zip(*columns.values())
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def test_command_prints_figures(tmp_path, capsys):
    time, columns = record([5e-6], pattern=lambda k: k % 2)
    table = {"time": time, "v(pd)": columns["pd"], "v(rst_n)": columns["rst_n"], "v(clk)": columns["clk"], "v(q)": columns["q"], "v(n0)": columns["v(n0)"]}
    write_table(tmp_path / "wake.txt", table)
    assert wake.main([str(tmp_path / "wake.txt"), "--iin", "1e-6", "--vdd", str(VDD), "v(n0)=1e-3"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["settle_us"]) == pytest.approx(5 * math.log(500), rel=0.02)
    assert float(figures["density"]) == pytest.approx(0.5)
    assert float(figures["error_pct"]) == pytest.approx(0.0, abs=1e-9)


def test_command_fails_on_missing_column(tmp_path):
    (tmp_path / "wake.txt").write_text("time v(pd) v(rst_n)\n0 0 0\n1e-6 1.2 0\n2e-6 0 1.2\n")
    assert wake.main([str(tmp_path / "wake.txt"), "--iin", "1e-6", "--vdd", "1.2", "v(n0)=1e-3"]) == 1


def test_command_fails_on_node_without_band(tmp_path):
    time, columns = record([5e-6])
    table = {"time": time, "v(pd)": columns["pd"], "v(rst_n)": columns["rst_n"], "v(clk)": columns["clk"], "v(q)": columns["q"], "v(n0)": columns["v(n0)"]}
    write_table(tmp_path / "wake.txt", table)
    assert wake.main([str(tmp_path / "wake.txt"), "--iin", "1e-6", "--vdd", str(VDD), "v(n0)"]) == 1
