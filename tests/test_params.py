import math

import numpy as np
import pytest

from measure.waveform import BadWaveform
from model import params


# integrator fit
def sweep():
    return np.logspace(1, 5, 41)


def test_fit_recovers_capacitance_leak_and_pole():
    frequency = sweep()
    s = 2j * np.pi * frequency
    capacitance, leak, pole = 50e-12, 8e-11, 1.3e6
    admittance = 2e-12 / s + leak + s * capacitance + s * s * capacitance / (2 * np.pi * pole)
    a0, a1, a2 = params.fit_admittance(frequency, admittance)
    assert a0 == pytest.approx(leak, rel=1e-3)
    assert a1 == pytest.approx(capacitance, rel=1e-6)
    assert a1 / (2 * math.pi * a2) == pytest.approx(pole, rel=1e-3)


def test_fit_keeps_the_sign_of_the_leak():
    frequency = sweep()
    s = 2j * np.pi * frequency
    a0, a1, _ = params.fit_admittance(frequency, -3e-11 + s * 40e-12)
    assert a0 == pytest.approx(-3e-11, rel=1e-3)
    assert a1 == pytest.approx(40e-12, rel=1e-6)


def test_fit_refuses_a_short_sweep():
    with pytest.raises(BadWaveform):
        params.fit_admittance([10, 100, 1000], [1j, 2j, 3j])


# OTA output range
def saturating(drive, low, high, gain=1000.0):
    """An inverting amplifier whose output bends smoothly into low and high."""
    middle, half = (high + low) / 2, (high - low) / 2
    return middle - half * np.tanh(gain * drive / half)


def test_output_range_finds_both_limits():
    drive = np.linspace(-20e-3, 20e-3, 2001)
    low, high = params.output_range(drive, saturating(drive, -0.5, 0.4))
    # the gain is 10 % of its peak where tanh^2 = 0.9
    middle, half = -0.05, 0.45
    assert low == pytest.approx(middle - half * math.sqrt(0.9), abs=0.005)
    assert high == pytest.approx(middle + half * math.sqrt(0.9), abs=0.005)


def test_output_range_of_unequal_limits_in_both_orders():
    drive = np.linspace(-20e-3, 20e-3, 2001)
    first = params.output_range(drive, saturating(drive, -0.6, 0.3))
    second = params.output_range(drive, saturating(drive, -0.3, 0.6))
    assert first[0] == pytest.approx(-second[1], abs=1e-3)
    assert first[1] == pytest.approx(-second[0], abs=1e-3)


def test_output_range_needs_the_gain_to_fall():
    drive = np.linspace(-1e-3, 1e-3, 101)
    with pytest.raises(BadWaveform):
        params.output_range(drive, -1000 * drive)


# comparator threshold
def ramp_record(threshold, rising, clocks=40, span=4e-3, period=1.0, points=20):
    """Clock, q and input of a comparator that decides at each rising edge."""
    time, clock, q, signal = [], [], [], []
    bit = 0
    for k in range(clocks * points):
        moment = k * period / points
        edge = int(moment / period)
        level = -span + 2 * span * edge / clocks
        if not rising:
            level = -level
        if k % points == 0:
            bit = int(level > threshold)
        time.append(moment)
        clock.append(1.0 if (moment % period) < period / 2 else 0.0)
        q.append(float(bit))
        signal.append(level)
    return time, clock, q, signal


def test_threshold_of_a_rising_and_a_falling_ramp():
    up = params.threshold(*ramp_record(1.05e-3, rising=True), half=0.5, lead=2)
    down = params.threshold(*ramp_record(-0.65e-3, rising=False), half=0.5, lead=2)
    assert up == pytest.approx(1.05e-3, abs=0.11e-3)
    assert down == pytest.approx(-0.65e-3, abs=0.11e-3)


def test_threshold_outside_the_ramp_fails():
    with pytest.raises(BadWaveform):
        params.threshold(*ramp_record(9e-3, rising=True), half=0.5, lead=2)


# decks and printed figures
def test_compose_drops_the_decks_own_models_cells_and_values(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "cells").mkdir()
    deck = tmp_path / "benches" / "deck.sp"
    deck.write_text(
        "Title line\n.include ../cells/ota.spice\n.include ../cells/dsm.spice\n.include clock.inc\n"
        ".lib cornerMOSlv.lib mos_tt\n.param vdd=1.2\n.param iin=1e-6\n.param period=2u\nX1 a b ota\n"
    )
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota a b\n.ends ota\n")
    text = params.compose(deck, tmp_path / "header.spice", netlist, {"iin": 2e-7})
    lines = text.splitlines()
    assert lines[0] == "* Title line"
    assert f".include {tmp_path / 'header.spice'}" in lines
    assert f".include {tmp_path / 'cells' / 'dsm.spice'}" in lines
    assert f".include {tmp_path / 'benches' / 'clock.inc'}" in lines
    assert not any("ota.spice" in line or line.startswith(".lib") for line in lines)
    assert ".param iin=2e-07" in lines and ".param iin=1e-6" not in lines
    assert ".param vdd=1.2" not in lines and ".param period=2u" in lines


def test_printed_takes_the_last_value_and_needs_every_name():
    output = "r12_ohm = 1.0e5\nnoise\nr12_ohm = 1.56e5\nvcm_v = 6.9e-01\n"
    assert params.printed(output, ["r12_ohm", "vcm_v"]) == {"r12_ohm": 1.56e5, "vcm_v": 0.69}
    with pytest.raises(params.SimulationError):
        params.printed(output, ["c1_f"])
    with pytest.raises(params.SimulationError):
        params.printed("c1_f = nan\n", ["c1_f"])
