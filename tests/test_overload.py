import re
from pathlib import Path

import pytest

from measure import overload
from measure.waveform import BadWaveform

VDD = 1.2
PERIOD = 1 / 512e3
RELEASE = 10e-6
EDGE = 2e-9
CLOCKS = 475
FIRST = RELEASE + PERIOD / 4
DECK = Path(__file__).resolve().parent.parent / "benches" / "overload.sp"


def stuck_then_half(k, stuck=50):
    """Ones through the overload and for stuck clocks after it, then alternating bits from a zero."""
    if k < 20:
        return k % 2
    if k < 120 + stuck:
        return 1
    return (k - 120 - stuck) % 2


def flat(moment):
    return 0.68


def record(pattern, iin=flat, clocks=CLOCKS, q_level=VDD):
    """rst_n, clk, q and iin as the overload testbench writes them; bit k follows rising edge k."""
    points = sorted({0.0, RELEASE - EDGE, RELEASE, *(FIRST + k * PERIOD + offset for k in range(clocks)
                                                     for offset in (0, EDGE, 5e-9, 5e-9 + EDGE, PERIOD / 2, PERIOD / 2 + EDGE))})
    time, rst_n, clk, q, node = [], [], [], [], []
    for moment in points:
        time.append(moment)
        rst_n.append(0.0 if moment < RELEASE - EDGE else VDD if moment >= RELEASE else VDD * (moment - RELEASE + EDGE) / EDGE)
        k = int((moment - FIRST) // PERIOD) if moment >= FIRST else -1
        phase = moment - FIRST - k * PERIOD
        clk.append(0.0 if k < 0 else VDD * min(phase / EDGE, 1.0) if phase < PERIOD / 2 else VDD * max(1 - (phase - PERIOD / 2) / EDGE, 0.0))
        bit = pattern(k) if k >= 0 and phase >= 5e-9 + EDGE else pattern(k - 1) if k >= 1 else 0
        q.append(q_level * bit)
        node.append(iin(moment))
    return time, rst_n, clk, q, node


def bump(*peaks):
    """iin at 0.68 V with a triangular peak of the given height centred on each given clock."""
    def level(moment):
        value = 0.68
        for clock, height in peaks:
            distance = abs(moment - (FIRST + clock * PERIOD)) / PERIOD
            value = max(value, height - (height - 0.68) * distance)
        return value
    return level


def test_known_overload_record():
    peak, stuck, counted = overload.overload(*record(stuck_then_half, bump((60, 0.9))), VDD)
    assert peak == pytest.approx(0.9, abs=1e-3)
    assert stuck == 50
    assert len(counted) == 300
    assert sum(counted) == 150


def test_stuck_count_is_not_the_overload_length():
    _, stuck, _ = overload.overload(*record(lambda k: stuck_then_half(k, stuck=7)), VDD)
    assert stuck == 7


def test_window_opens_fifty_clocks_after_the_return():
    # ones only during the recovery clocks: none may be counted
    _, _, counted = overload.overload(*record(lambda k: int(120 <= k < 170)), VDD)
    assert sum(counted) == 0
    _, _, counted = overload.overload(*record(lambda k: int(k >= 170)), VDD)
    assert sum(counted) == 300


def test_highest_peak_in_either_order():
    low_first, *_ = overload.overload(*record(stuck_then_half, bump((40, 0.8), (100, 0.95))), VDD)
    high_first, *_ = overload.overload(*record(stuck_then_half, bump((40, 0.95), (100, 0.8))), VDD)
    assert low_first == pytest.approx(0.95, abs=1e-3)
    assert high_first == pytest.approx(0.95, abs=1e-3)


def test_peak_before_the_overload_is_left_out():
    # iin sits near the supply during reset and the settling clocks at power-up
    peak, *_ = overload.overload(*record(stuck_then_half, bump((5, 1.5), (60, 0.9))), VDD)
    assert peak == pytest.approx(0.9, abs=1e-3)


def test_short_record_fails():
    with pytest.raises(BadWaveform, match="rising clock edges"):
        overload.overload(*record(stuck_then_half, clocks=400), VDD)


def test_undecided_bit_fails():
    with pytest.raises(BadWaveform, match="neither"):
        overload.overload(*record(stuck_then_half, q_level=VDD / 2), VDD)


def write_table(path, time, rst_n, clk, q, iin):
    rows = zip(time, rst_n, clk, q, iin)
    path.write_text("time v(rst_n) v(clk) v(q) v(iin)\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def test_command_prints_iin_against_the_supply_with_its_sign(tmp_path, capsys):
    write_table(tmp_path / "overload.txt", *record(stuck_then_half, bump((60, 0.9))))
    assert overload.main([str(tmp_path / "overload.txt"), "--vdd", str(VDD)]) == 0
    printed = capsys.readouterr().out
    assert "iin_peak_v = 0.900000" in printed
    assert "iin_above_vdd_v = -0.300000" in printed
    assert "stuck_clocks = 50" in printed
    assert "error_pct = 0.000000" in printed

    write_table(tmp_path / "overload.txt", *record(lambda k: int(k % 4 == 0), bump((60, 1.35))))
    assert overload.main([str(tmp_path / "overload.txt"), "--vdd", str(VDD)]) == 0
    printed = capsys.readouterr().out
    assert "iin_above_vdd_v = 0.150000" in printed
    assert "error_pct = 25.000000" in printed


def test_command_fails_on_missing_file(tmp_path):
    assert overload.main([str(tmp_path / "absent.txt"), "--vdd", str(VDD)]) == 1


def test_command_fails_without_iin(tmp_path):
    (tmp_path / "overload.txt").write_text("time v(rst_n) v(clk) v(q)\n0 0 0 0\n1e-9 0 0 0\n2e-9 0 0 0\n")
    assert overload.main([str(tmp_path / "overload.txt"), "--vdd", str(VDD)]) == 1


def test_command_fails_on_garbled_table(tmp_path):
    (tmp_path / "overload.txt").write_text("time v(rst_n) v(clk) v(q) v(iin)\n0 0 0 0 0\n1e-9 0 0 nan 0\n2e-9 0 0 0 0\n")
    assert overload.main([str(tmp_path / "overload.txt"), "--vdd", str(VDD)]) == 1


def test_deck_times_the_overload_as_the_measurement_counts_it():
    text = DECK.read_text()
    assert re.search(rf"^\.param tover=\{{trelease \+ {overload.SETTLING_CLOCKS}\*period\}}$", text, re.M)
    assert re.search(rf"^\.param treturn=\{{tover \+ {overload.OVERLOAD_CLOCKS}\*period\}}$", text, re.M)
    clocks = overload.SETTLING_CLOCKS + overload.OVERLOAD_CLOCKS + overload.RECOVERY_CLOCKS + overload.COUNTED_CLOCKS
    assert re.search(rf"^\.param tstop=\{{trelease \+ {clocks + 2}\*period\}}$", text, re.M)
