import math
from pathlib import Path

import pytest

from measure import noise_share
from measure.waveform import BadWaveform

CASE = Path(__file__).parent / "cases" / "noise_share.raw"


def test_known_shares():
    total, devices, blocks, rest = noise_share.shares(noise_share.read_raw(CASE))
    assert total == pytest.approx(50e-12)
    assert devices == pytest.approx({"xbias.xp0": 30e-12, "xbias.xp1": 20e-12, "xdac.xm1a": 22e-12, "xota1.xm1": 10e-12})
    assert blocks["xbias"] == pytest.approx(math.sqrt(30 ** 2 + 20 ** 2) * 1e-12)
    assert blocks["xdac"] == pytest.approx(22e-12)
    assert rest == pytest.approx(math.sqrt(50 ** 2 - 30 ** 2 - 20 ** 2 - 22 ** 2 - 10 ** 2) * 1e-12)


def test_lists_the_largest_first(capsys):
    assert noise_share.main([str(CASE), "--top", "2"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("device xbias.xp0: 30.00 pA, 36.0 %")
    assert lines[1].startswith("device xdac.xm1a: 22.00 pA")
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert list(figures) == ["xbias_pa", "xdac_pa", "xota1_pa", "other_pa"]
    assert float(figures["xbias_pa"]) == pytest.approx(36.056, abs=1e-3)


def test_block_order_follows_the_values(tmp_path, capsys):
    swapped = CASE.read_text().replace("\t3e-11", "\t5e-12")
    path = tmp_path / "swapped.raw"
    path.write_text(swapped)
    assert noise_share.main([str(path)]) == 0
    figures = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert figures[:2] == ["xdac_pa", "xbias_pa"]
    total, devices, blocks, _ = noise_share.shares(noise_share.read_raw(path))
    assert blocks["xbias"] == pytest.approx(math.sqrt(5 ** 2 + 20 ** 2) * 1e-12)


def test_devices_above_the_total_fail(tmp_path):
    path = tmp_path / "over.raw"
    path.write_text(CASE.read_text().replace("\t5e-11", "\t3e-11"))
    with pytest.raises(BadWaveform):
        noise_share.shares(noise_share.read_raw(path))


def test_missing_and_garbled_files_fail(tmp_path, capsys):
    assert noise_share.main([str(tmp_path / "none.raw")]) == 1
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(CASE.read_text().replace("\t1e-11", "\tten"))
    assert noise_share.main([str(garbled)]) == 1
    short = tmp_path / "short.raw"
    short.write_text(CASE.read_text().rsplit("\n", 3)[0] + "\n")
    assert noise_share.main([str(short)]) == 1
    capsys.readouterr()


def test_results_without_total_or_devices_fail():
    with pytest.raises(BadWaveform):
        noise_share.shares({"inoise_total_n.xbias.xp0.nsg13_lv_pmos": 1e-12})
    with pytest.raises(BadWaveform):
        noise_share.shares({"inoise_total": 1e-12})
