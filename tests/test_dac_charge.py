import pytest

from measure import dac_charge
from measure.waveform import BadWaveform, value_at

PERIOD = 2e-6
VDD = 1.2
CURRENT = 2e-6
EDGE = 1e-9
BITS = [0, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0, 0, 1, 0]


def record(bits, on_delay, off_delay, period=PERIOD, clock_high_first=False, extra=()):
    """Clock, q and DAC current as piecewise-linear breakpoints, sampled at all of them and at extra.

    The clock passes half the supply rising at period/2 + k period (or falls there, with clock_high_first);
    after the edge that decides bit k the current steps to CURRENT or 0 at
    on_delay or off_delay, and q follows 1 ns later.
    """
    clock, q, current = [(0.0, VDD if clock_high_first else 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    previous = 0
    for k, bit in enumerate(bits):
        edge = period / 2 + k * period
        low, high = (VDD, 0.0) if clock_high_first else (0.0, VDD)
        clock += [(edge - EDGE / 2, low), (edge + EDGE / 2, high),
                  (edge + period / 2 - EDGE / 2, high), (edge + period / 2 + EDGE / 2, low)]
        if bit != previous:
            delay = on_delay if bit else off_delay
            current += [(edge + delay, CURRENT * previous), (edge + delay + 0.1e-9, CURRENT * bit)]
            q += [(edge + delay + 1e-9, VDD * previous), (edge + delay + 1.1e-9, VDD * bit)]
        previous = bit
    end = period / 2 + len(bits) * period
    clock.append((end + period / 2, clock[-1][1]))
    q.append((end + period / 2, q[-1][1]))
    current.append((end + period / 2, current[-1][1]))
    time = sorted({t for signal in (clock, q, current) for t, _ in signal} | set(extra))

    def sample(points):
        moments, values = zip(*points)
        return [value_at(list(moments), list(values), t) for t in time]

    return time, sample(clock), sample(q), sample(current)


def means_of(bits=BITS, on_delay=3e-9, off_delay=1e-9, skip=1, **options):
    time, clock, q, current = record(bits, on_delay, off_delay, **options)
    return dac_charge.pair_means(time, clock, q, current, VDD / 2, skip)


def test_known_pair_charges():
    means = means_of()
    assert means[(0, 0)] == pytest.approx(0, abs=1e-18)
    assert means[(1, 1)] == pytest.approx(CURRENT * PERIOD, rel=1e-9, abs=0)
    # a run's first clock loses the 3 ns turn-on delay, the clock after it keeps 1 ns
    assert means[(0, 1)] == pytest.approx(CURRENT * (PERIOD - 3.05e-9), rel=1e-9, abs=0)
    assert means[(1, 0)] == pytest.approx(CURRENT * 1.05e-9, rel=1e-6, abs=0)


@pytest.mark.parametrize("on_delay, off_delay, run", [(3e-9, 1e-9, -4e-15), (1e-9, 3e-9, 4e-15)])
def test_run_charge_sign_and_size(on_delay, off_delay, run):
    rise, fall, found = dac_charge.edge_charges(means_of(on_delay=on_delay, off_delay=off_delay))
    assert rise == pytest.approx(-CURRENT * (on_delay + 0.05e-9), rel=1e-6, abs=0)
    assert fall == pytest.approx(CURRENT * (off_delay + 0.05e-9), rel=1e-6, abs=0)
    assert found == pytest.approx(run, rel=1e-6, abs=0)


def test_equal_delays_cancel():
    rise, fall, run = dac_charge.edge_charges(means_of(on_delay=2e-9, off_delay=2e-9))
    assert rise == pytest.approx(-4.1e-15, rel=1e-6, abs=0)
    assert run == pytest.approx(0, abs=1e-21)


def test_windows_start_at_rising_edges():
    # A clock that falls at the deciding moments puts the window edges half a
    # clock later; the windows then split each bit and the pairs no longer match.
    straight = means_of()
    inverted = means_of(clock_high_first=True)
    assert inverted[(0, 1)] != pytest.approx(straight[(0, 1)], rel=1e-3, abs=0)


SMALLER = (1e-15, -1e-15, 0.5e-15)
LARGER = (3e-15, -2e-15, -2.5e-15)
STEADY = (0.0, 0.0, 0.0)


@pytest.mark.parametrize("small, large", [(SMALLER, LARGER), (LARGER, SMALLER)])
def test_worst_in_either_order(small, large):
    found = dac_charge.figures({"small": small, "large": large})
    assert found["run_fc"] == pytest.approx(2.5)
    assert found["input_fc"] == pytest.approx(2.0)


@pytest.mark.parametrize("small, large", [(SMALLER, LARGER), (LARGER, SMALLER)])
def test_held_worst_in_either_order(small, large):
    found = dac_charge.figures({"small": small, "large": large}, "held_")
    assert found["run_held_fc"] == pytest.approx(2.5)
    assert found["run_held_small_fc"] == pytest.approx(small[2] * 1e15)
    assert found["input_held_fc"] == pytest.approx(2.0)
    assert "run_fc" not in found


def test_missing_pair_fails():
    with pytest.raises(BadWaveform, match="previous and present bits 00"):
        means_of(bits=[0, 1, 1, 1, 0, 1, 0, 1, 1, 0, 1], skip=1)


def test_too_short_fails():
    with pytest.raises(BadWaveform, match="too few"):
        means_of(bits=BITS[:6], skip=5)


IDEAL_HEADER = "time v(clk) v(q_s) i(vin_s) v(q_l) i(vin_l)"
HELD_HEADER = "time v(clk) v(q_hs) i(vhold_s) v(q_hl) i(vhold_l)"


def write_table(path, bits=BITS, on_delay=3e-9, off_delay=1e-9, garble=False, header=IDEAL_HEADER):
    """Both chains alike, with the given turn-on and turn-off delays."""
    time, clock, q, current = record(bits, on_delay, off_delay)
    lines = [header]
    lines += [f"{t:.12e} {c:.6e} {v:.6e} {i:.6e} {v:.6e} {i:.6e}" for t, c, v, i in zip(time, clock, q, current)]
    if garble:
        lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def command(path, chains="ideal"):
    return dac_charge.main([str(path), "--chains", chains, "--vdd", "1.2", "--skip", "1"])


def test_command_prints_figures(tmp_path, capsys):
    write_table(tmp_path / "charge.txt")
    assert command(tmp_path / "charge.txt") == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["run_fc"]) == pytest.approx(4.0, rel=1e-3, abs=0)
    assert float(printed["run_small_fc"]) == pytest.approx(-4.0, rel=1e-3, abs=0)
    assert float(printed["input_fc"]) == pytest.approx(0, abs=1e-6)
    assert "run_held_fc" not in printed


def test_command_prints_held_figures(tmp_path, capsys):
    # turning on sooner than off gives the run charge the other sign
    write_table(tmp_path / "charge.txt", on_delay=1e-9, off_delay=3e-9, header=HELD_HEADER)
    assert command(tmp_path / "charge.txt", "held") == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["run_held_small_fc"]) == pytest.approx(4.0, rel=1e-3, abs=0)
    assert float(printed["run_held_fc"]) == pytest.approx(4.0, rel=1e-3, abs=0)
    assert "run_fc" not in printed


def test_command_names_a_chain_that_never_decides_a_one(tmp_path, capsys):
    write_table(tmp_path / "charge.txt", bits=[0] * len(BITS), header=HELD_HEADER)
    assert command(tmp_path / "charge.txt", "held") == 1
    assert "v(q_hs)" in capsys.readouterr().err


def test_command_fails_on_the_other_chains(tmp_path):
    write_table(tmp_path / "charge.txt")
    assert command(tmp_path / "charge.txt", "held") == 1


def test_command_fails_on_unknown_chains(tmp_path):
    write_table(tmp_path / "charge.txt")
    with pytest.raises(SystemExit):
        command(tmp_path / "charge.txt", "nochains")


def test_command_fails_on_garbled_line(tmp_path):
    write_table(tmp_path / "charge.txt", garble=True)
    assert command(tmp_path / "charge.txt") == 1


def test_command_fails_on_missing_file(tmp_path):
    assert command(tmp_path / "charge.txt") == 1
