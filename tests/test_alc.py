import pytest

from measure import alc
from measure.waveform import BadWaveform


def write(path, sink, codes=None):
    codes = list(range(len(sink))) if codes is None else codes
    lines = [" code            sink_ua"] + [f" {code:.8e}  {value:.8e}" for code, value in zip(codes, sink)]
    path.write_text("\n".join(lines) + "\n")
    return path


def ideal(step=0.25, leak=2e-5):
    return [leak + step * code for code in range(32)]


def test_ideal_codes(tmp_path):
    values = alc.figures(alc.currents(write(tmp_path / "alc.txt", ideal())))
    assert values["full_scale_ua"] == pytest.approx(7.75 + 2e-5)
    assert values["min_step_ua"] == pytest.approx(0.25)
    assert values["max_step_ua"] == pytest.approx(0.25)
    assert values["zero_pa"] == pytest.approx(20.0)


def test_half_step_is_seen():
    # a factor of two in the step halves the full scale
    values = alc.figures(ideal(step=0.125))
    assert values["full_scale_ua"] == pytest.approx(3.875 + 2e-5)
    assert values["min_step_ua"] == pytest.approx(0.125)


def test_a_bit_one_unit_short():
    # bit 3 with seven units: code 8 sinks what code 7 does
    sink = [0.25 * (code - (code >> 3 & 1)) for code in range(32)]
    values = alc.figures(sink)
    assert values["min_step_ua"] == pytest.approx(0.0)
    # from code 15 to 16 the short bit turns off
    assert values["max_step_ua"] == pytest.approx(0.5)
    assert values["full_scale_ua"] == pytest.approx(7.5)


def test_smallest_step_whichever_way_the_codes_run():
    # a falling step is the smallest whether it comes early or late
    early = ideal()
    early[2] = early[1] - 0.05
    late = ideal()
    late[30] = late[29] - 0.05
    assert alc.figures(early)["min_step_ua"] == pytest.approx(-0.05)
    assert alc.figures(late)["min_step_ua"] == pytest.approx(-0.05)
    assert alc.figures(early)["max_step_ua"] == pytest.approx(0.55)
    assert alc.figures(late)["max_step_ua"] == pytest.approx(0.55)


def test_missing_code(tmp_path):
    with pytest.raises(BadWaveform):
        alc.currents(write(tmp_path / "alc.txt", ideal()[:31]))


def test_codes_out_of_order(tmp_path):
    codes = list(range(32))
    codes[4], codes[5] = 5, 4
    with pytest.raises(BadWaveform):
        alc.currents(write(tmp_path / "alc.txt", ideal(), codes))


def test_garbled_table(tmp_path):
    path = write(tmp_path / "alc.txt", ideal())
    lines = path.read_text().splitlines()
    lines[3] = lines[3].split()[0] + "  nan"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BadWaveform):
        alc.currents(path)


def test_missing_file(tmp_path):
    with pytest.raises(BadWaveform):
        alc.currents(tmp_path / "alc.txt")


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert alc.main([str(tmp_path / "alc.txt")]) == 1


def test_main_prints_figures(tmp_path, capsys):
    assert alc.main([str(write(tmp_path / "alc.txt", ideal()))]) == 0
    assert "full_scale_ua = 7.75002" in capsys.readouterr().out
