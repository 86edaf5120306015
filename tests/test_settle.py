import math

import pytest

from measure import settle
from measure.waveform import BadWaveform

STEP = 10e-9


def ramp_record(taus, end=200e-6, ramp=10e-6, top=1.2):
    """A 0 to top supply ramp, and one node per tau settling exponentially from the ramp's end."""
    time = [k * 50e-9 for k in range(int(end / 50e-9) + 1)]
    supply = [top * min(moment / ramp, 1.0) for moment in time]
    nodes = {f"v(n{k})": [0.5 * (1 - math.exp(-max(moment - ramp, 0.0) / tau)) for moment in time] for k, tau in enumerate(taus)}
    return time, supply, nodes


def test_supply_time_at_least_level():
    time, supply, _ = ramp_record([1e-6])
    assert settle.supply_time(time, supply) == pytest.approx(9e-6, abs=0.1e-6)


def test_supply_time_at_a_low_supply():
    time, supply, _ = ramp_record([1e-6], top=1.08)
    assert settle.supply_time(time, supply) == pytest.approx(10e-6, abs=0.1e-6)


def test_known_settling_time():
    time, supply, nodes = ramp_record([10e-6])
    name, seconds = settle.slowest(time, supply, nodes, 0.5e-3)
    # 0.5 V step into a 0.5 mV band: tau ln(1000) after the ramp's end, which is 1 us after 1.08 V
    assert seconds == pytest.approx(10e-6 * math.log(1000) + 1e-6, rel=0.02)


@pytest.mark.parametrize("taus, slow", [([5e-6, 20e-6], "v(n1)"), ([20e-6, 5e-6], "v(n0)")])
def test_slowest_node_in_either_order(taus, slow):
    time, supply, nodes = ramp_record(taus)
    name, seconds = settle.slowest(time, supply, nodes, 1e-3)
    assert name == slow
    assert seconds == pytest.approx(20e-6 * math.log(500) + 1e-6, rel=0.02)


def test_still_moving_fails():
    time, supply, nodes = ramp_record([100e-6])
    with pytest.raises(BadWaveform, match="still moving"):
        settle.slowest(time, supply, nodes, 1e-3)


def test_supply_never_up_fails():
    time, supply, nodes = ramp_record([1e-6], top=0.5)
    with pytest.raises(BadWaveform, match="never reaches"):
        settle.slowest(time, [0.5 * value for value in supply], nodes, 1e-3)


def test_command_fails_on_missing_column(tmp_path):
    (tmp_path / "bias.txt").write_text("time v(vdd)\n0 0\n1e-6 1.2\n2e-6 1.2\n")
    assert settle.main([str(tmp_path / "bias.txt"), "v(vcm)"]) == 1


def test_bands_per_node(tmp_path, capsys):
    time, supply, nodes = ramp_record([10e-6, 10e-6])
    lines = ["time v(vdd) v(n0) v(n1)"] + [f"{t:.9e} {s:.9e} {a:.9e} {b:.9e}" for t, s, a, b in zip(time, supply, nodes["v(n0)"], nodes["v(n1)"])]
    (tmp_path / "bias.txt").write_text("\n".join(lines) + "\n")
    assert settle.main([str(tmp_path / "bias.txt"), "v(n0)=5e-3", "v(n1)=0.5e-3"]) == 0
    printed = capsys.readouterr().out
    assert "slowest node: v(n1)" in printed
    assert float(printed.split("settle_us = ")[1].split()[0]) == pytest.approx(10 * math.log(1000) + 1, rel=0.02)


def test_garbled_band_fails(tmp_path):
    time, supply, nodes = ramp_record([10e-6])
    lines = ["time v(vdd) v(n0)"] + [f"{t:.9e} {s:.9e} {n:.9e}" for t, s, n in zip(time, supply, nodes["v(n0)"])]
    (tmp_path / "bias.txt").write_text("\n".join(lines) + "\n")
    assert settle.main([str(tmp_path / "bias.txt"), "v(n0)=wide"]) == 1


def test_command_prints_settle_time(tmp_path, capsys):
    time, supply, nodes = ramp_record([10e-6])
    lines = ["time v(vdd) v(n0)"] + [f"{t:.9e} {s:.9e} {n:.9e}" for t, s, n in zip(time, supply, nodes["v(n0)"])]
    (tmp_path / "bias.txt").write_text("\n".join(lines) + "\n")
    assert settle.main([str(tmp_path / "bias.txt"), "--band", "0.5e-3", "v(n0)"]) == 0
    printed = capsys.readouterr().out
    value = float(printed.split("settle_us = ")[1].split()[0])
    assert value == pytest.approx(10 * math.log(1000) + 1, rel=0.02)


def test_node_bands_with_and_without_a_default():
    assert settle.node_bands(["V(A)=0.2e-3", "v(b)"], default=2e-3) == {"v(a)": 0.2e-3, "v(b)": 2e-3}
    with pytest.raises(BadWaveform, match="no band"):
        settle.node_bands(["v(a)=1e-3", "v(b)"])
    with pytest.raises(ValueError):
        settle.node_bands(["v(a)=wide"])
