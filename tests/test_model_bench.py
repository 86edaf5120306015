import pytest

from measure.waveform import BadWaveform
from model import bench


def test_spice_numbers():
    assert bench.spice_number("15u") == pytest.approx(15e-6)
    assert bench.spice_number("90us") == pytest.approx(90e-6)
    assert bench.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert bench.spice_number("2e-6") == pytest.approx(2e-6)
    assert bench.spice_number("3m") == pytest.approx(3e-3)
    with pytest.raises(BadWaveform):
        bench.spice_number("{1/512k}")


def test_deck_value_reads_one_plain_param(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param tclock=15u\n.param trelease=90u\n.param tend={trelease + 1u}\n")
    assert bench.deck_value(deck, "tclock") == pytest.approx(15e-6)
    assert bench.deck_value(deck, "trelease") == pytest.approx(90e-6)
    with pytest.raises(BadWaveform):
        bench.deck_value(deck, "tramp")
    with pytest.raises(BadWaveform):
        bench.deck_value(deck, "tend")


def test_density_deck_gives_the_window_its_timing():
    assert bench.deck_value(bench.DENSITY_DECK, "tclock") == pytest.approx(15e-6)
    assert bench.deck_value(bench.DENSITY_DECK, "trelease") == pytest.approx(90e-6)
