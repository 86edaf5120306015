import math

import pytest

from measure import bias_loop
from measure.waveform import BadWaveform

NETLIST = """* bias
.subckt bias vdd vss iref vcm dump iref_dac ik icentre nbias
XP0 iref pgate vdd vdd sg13_lv_pmos w=16u l=135u
XNh vdd iref pgate vss sg13_lv_nmos w=4u l=1u
XPsl vss iref pgate vdd sg13_lv_pmos w=1u l=4u
.ends bias
"""


def sweep(loop, start=1.0, stop=1e8, per_decade=40):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    frequency = [start * 10 ** (k / per_decade) for k in range(count)]
    return frequency, [loop(f) for f in frequency]


def poles(gain, *corners):
    def loop(f):
        value = complex(gain)
        for corner in corners:
            value /= 1 + 1j * f / corner
        return value
    return loop


def exact_margin(gain, *corners):
    """Crossover by bisection on the magnitude, and the phase as a sum of arctangents."""
    loop = poles(gain, *corners)
    low, high = 1.0, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return 180 - sum(math.degrees(math.atan(low / corner)) for corner in corners), low


@pytest.mark.parametrize("second", [3e3, 30e3, 300e3])
def test_margin_of_two_pole_loops(second):
    margin, ugf = bias_loop.phase_margin(*sweep(poles(1e4, 10.0, second)))
    expected_margin, expected_ugf = exact_margin(1e4, 10.0, second)
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert ugf == pytest.approx(expected_ugf, rel=0.01)


def test_margins_are_told_apart():
    narrow, _ = bias_loop.phase_margin(*sweep(poles(1e4, 10.0, 30e3)))
    wide, _ = bias_loop.phase_margin(*sweep(poles(1e4, 10.0, 300e3)))
    assert 25 < narrow < 35
    assert 67 < wide < 77


def test_phase_past_minus_180_is_unwrapped():
    margin, _ = bias_loop.phase_margin(*sweep(poles(1e4, 10.0, 3e3, 3e3)))
    expected, _ = exact_margin(1e4, 10.0, 3e3, 3e3)
    assert expected < 0
    assert margin == pytest.approx(expected, abs=0.5)


def test_takes_the_last_falling_crossing():
    # falls through 0 dB near 80 Hz, rises again near 12.5 kHz, falls for good near 780 kHz
    loop = lambda f: 8 * (1 + 1j * f / 1e3) ** 2 / ((1 + 1j * f / 10) * (1 + 1j * f / 1e5) ** 2)
    _, ugf = bias_loop.phase_margin(*sweep(loop))
    assert ugf == pytest.approx(780e3, rel=0.05)


def test_positive_feedback_fails():
    frequency, loop = sweep(poles(1e4, 10.0, 30e3))
    with pytest.raises(BadWaveform):
        bias_loop.phase_margin(frequency, [-value for value in loop])


def test_a_loop_below_unity_fails():
    with pytest.raises(BadWaveform):
        bias_loop.phase_margin(*sweep(poles(0.5, 10.0, 30e3)))


def test_an_empty_sweep_fails():
    with pytest.raises(BadWaveform):
        bias_loop.phase_margin([], [])


def test_open_loop_moves_only_the_follower_gate():
    opened = bias_loop.open_loop(NETLIST)
    assert opened.splitlines()[0] == ".subckt bias_open vdd vss iref follower_gate vcm dump iref_dac ik icentre nbias"
    assert "XNh vdd follower_gate pgate vss sg13_lv_nmos w=4u l=1u" in opened
    assert "XPsl vss iref pgate vdd" in opened
    assert "XP0 iref pgate vdd vdd" in opened


def test_open_loop_needs_exactly_one_follower():
    with pytest.raises(BadWaveform):
        bias_loop.open_loop(NETLIST.replace("XNh vdd iref pgate", "XNh vdd nbias pgate"))
    doubled = NETLIST.replace("XPsl", "XNh2 vdd iref pgate vss sg13_lv_nmos w=4u l=1u\nXPsl")
    with pytest.raises(BadWaveform):
        bias_loop.open_loop(doubled)
    with pytest.raises(BadWaveform):
        bias_loop.open_loop(NETLIST.replace("bias", "bias_other"))


def test_main_fails_outside_signoff(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bias_loop.main([str(tmp_path / "deck.sp")]) == 1


def test_main_fails_on_a_missing_netlist(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    assert bias_loop.main([str(tmp_path / "deck.sp")]) == 1
