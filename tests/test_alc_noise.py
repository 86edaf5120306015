import math

import pytest

from measure import alc_noise
from measure.waveform import BadWaveform


def write_raw(path, values):
    """A one-point ASCII rawfile as ngspice writes an integrated noise plot."""
    names = list(values)
    lines = ["Title: test", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{k}\t{name}\tnotype" for k, name in enumerate(names)]
    lines += ["Values:", " 0\t" + "\n\t".join(f"{values[name]:.9e}" for name in names)]
    path.write_text("\n".join(lines) + "\n")
    return path


def record(path, total, devices):
    values = {"inoise_total": total}
    values.update({f"inoise_total_n.{name}.nsg13_lv_nmos": value for name, value in devices.items()})
    return write_raw(path, values)


def test_excess_known_answer():
    assert alc_noise.excess(40e-12, 50e-12) == pytest.approx(30e-12)


def test_excess_is_not_a_difference():
    # 3-4-5: a plain difference would read 10 pA, the square law 40 pA
    assert alc_noise.excess(30e-12, 50e-12) == pytest.approx(40e-12)


def test_codes_swapped_fail():
    with pytest.raises(BadWaveform):
        alc_noise.excess(50e-12, 40e-12)


def test_own_share_takes_only_the_alc():
    devices = {"xalc.xm4a": 3e-12, "xbias.xpa": 4e-12, "xbias.xp0": 100e-12, "xdac.xm2a": 7e-12, "xbias.xmr1": 12e-12}
    assert alc_noise.own_share(devices) == pytest.approx(13e-12)


def test_main_reads_both_runs(tmp_path, capsys):
    code0 = record(tmp_path / "noise_code0.raw", 40e-12, {"xbias.xp0": 26e-12})
    code31 = record(tmp_path / "noise_code31.raw", 50e-12, {"xbias.xp0": 40e-12, "xalc.xm4a": 30e-12})
    assert alc_noise.main([str(code0), str(code31)]) == 0
    out = capsys.readouterr().out
    assert "excess_pa = 30.0000" in out
    assert "own_pa = 30.0000" in out
    assert "code31_pa = 50.0000" in out


def test_main_fails_when_code31_is_missing(tmp_path):
    code0 = record(tmp_path / "noise_code0.raw", 40e-12, {"xbias.xp0": 26e-12})
    assert alc_noise.main([str(code0), str(tmp_path / "noise_code31.raw")]) == 1


def test_main_fails_on_a_garbled_run(tmp_path):
    code0 = record(tmp_path / "noise_code0.raw", 40e-12, {"xbias.xp0": 26e-12})
    code31 = record(tmp_path / "noise_code31.raw", 50e-12, {"xbias.xp0": 40e-12})
    code31.write_text(code31.read_text().replace("5.000000000e-11", "garbled"))
    assert alc_noise.main([str(code0), str(code31)]) == 1
