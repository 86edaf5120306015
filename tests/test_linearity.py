import struct

import pytest

from model import linearity, linearity_record
from model.linearity import BadRecord

HEADER = """* {corner}
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_{process}
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
"""
PARAMETERS = """period_s = 1.953125e-06
vdd_v = 1.2
vcm_v = 0.7
photodiode_shunt_ohm = 100000000
dac1_on_a = 2e-06
dac1_off_a = 0
x1_min_v = -0.5
x1_max_v = 0.45
x2_min_v = -0.6
x2_max_v = 0.4
"""


def density_row(iin_ua, short_error, long_error, overload=0):
    share = iin_ua / 2
    return {
        "iin_ua": f"{iin_ua:.2f}", "seed": "1",
        "short_density": f"{share + short_error / 100:.8f}", "short_error_pct": f"{short_error}",
        "long_density": f"{share + long_error / 100:.8f}", "long_error_pct": f"{long_error}",
        "v1_min_v": "-0.1", "v1_max_v": "0.1", "v2_min_v": "-0.1", "v2_max_v": "0.1",
        "clipped_substeps": "0", "overload": str(overload),
    }


def sndr_row(peak_ua, sndr_db=None, failure="", seed=1):
    row = {name: "" for name in linearity.SNDR_FIELDS}
    row.update(peak_ua=f"{peak_ua:g}", amplitude_dbfs="-1.0", seed=str(seed), v1_min_v="-0.1", v1_max_v="0.1",
               v2_min_v="-0.1", v2_max_v="0.1", clipped_substeps="0", overload="0", failure=failure)
    if sndr_db is not None:
        row.update(sndr_db=f"{sndr_db}", signal_dbfs="-1.0", noise_dbfs=f"{-1 - sndr_db}")
    return row


# errors 0.3 at 0.1 uA and -0.5 at 1.9 uA, and 5 at 0 uA outside the judged inputs
DENSITY_ROWS = [density_row(0.0, 5.0, 4.0, overload=1), density_row(0.1, 0.3, 0.02),
                density_row(1.0, 0.1, -0.07), density_row(1.9, -0.5, 0.05)]
SNDR_ROWS = [sndr_row(0.0001, failure="the largest bin in the band is 40, not the tone's bin 13"),
             sndr_row(0.5, 79.0), sndr_row(0.9, 82.5), sndr_row(0.9, 79.5, seed=2), sndr_row(1.0, 60.0)]


def write(path, fields, rows):
    linearity.write_rows(path, fields, rows, "tt")
    return path


def test_rows_are_read_back(tmp_path):
    rows = linearity.read_density(write(tmp_path / "linearity.csv", linearity.DENSITY_FIELDS, DENSITY_ROWS))
    assert [row["iin_ua"] for row in rows] == [0.0, 0.1, 1.0, 1.9]
    assert rows[3]["short_error_pct"] == -0.5
    assert rows[0]["overload"] is True and rows[1]["overload"] is False
    points = linearity.read_sndr(write(tmp_path / "sndr.csv", linearity.SNDR_FIELDS, SNDR_ROWS))
    assert points[0]["failure"].startswith("the largest bin") and points[0]["sndr_db"] is None
    assert points[2]["sndr_db"] == 82.5
    assert points[3]["seed"] == 2


def test_summary_has_known_figures(tmp_path):
    figures = linearity.summary(
        linearity.read_density(write(tmp_path / "linearity.csv", linearity.DENSITY_FIELDS, DENSITY_ROWS)),
        linearity.read_sndr(write(tmp_path / "sndr.csv", linearity.SNDR_FIELDS, SNDR_ROWS)),
    )
    assert figures["density_error_short_pct"] == 0.5
    assert figures["density_error_short_at_ua"] == 1.9
    assert figures["density_error_long_pct"] == 0.07
    assert figures["density_error_long_at_ua"] == 1.0
    assert figures["overloaded_inputs"] == 1
    assert (figures["unclipped_low_ua"], figures["unclipped_high_ua"]) == (0.1, 1.9)
    assert (figures["beyond_error_short_pct"], figures["beyond_error_short_at_ua"]) == (5.0, 0.0)
    # 82.5 and 79.5 dB: the mean of their noise powers is 80.75 dB
    assert figures["peak_sndr_db"] == pytest.approx(80.745, abs=0.01)
    assert figures["peak_sndr_at_ua"] == 0.9
    assert figures["sndr_0p9ua_db"] == 79.5
    assert figures["sndr_0p9ua_mean_db"] == pytest.approx(80.745, abs=0.01)
    assert figures["failed_tone_points"] == 1


def test_unclipped_range_around_mid_scale():
    rows = [{"iin_ua": iin, "overload": clipped} for iin, clipped in
            ((0.0, True), (0.5, False), (1.0, False), (1.5, True), (1.9, False))]
    assert linearity.unclipped_range(rows) == (0.5, 1.0)
    rows[3]["overload"] = False
    assert linearity.unclipped_range(rows) == (0.5, 1.9)
    rows[2]["overload"] = True
    with pytest.raises(BadRecord, match="mid-scale"):
        linearity.unclipped_range(rows)


def test_repeated_seed_fails(tmp_path):
    points = linearity.read_sndr(write(tmp_path / "sndr.csv", linearity.SNDR_FIELDS, [sndr_row(0.9, 80.0), sndr_row(0.9, 81.0)]))
    with pytest.raises(BadRecord, match="repeats a seed"):
        linearity.by_amplitude(points)


@pytest.mark.parametrize("errors, worst, where", [((0.2, -0.6, 0.4), 0.6, 1.0), ((0.4, -0.6, 0.2), 0.6, 1.0),
                                                  ((0.6, 0.1, -0.2), 0.6, 0.1), ((-0.2, 0.1, 0.6), 0.6, 1.9)])
def test_worst_error_in_either_order(errors, worst, where):
    rows = [{"iin_ua": iin, "short_error_pct": error} for iin, error in zip((0.1, 1.0, 1.9), errors)]
    assert linearity.worst_error(rows, "short") == (worst, where)


@pytest.mark.parametrize("values", [(70.0, 80.0, 75.0), (75.0, 80.0, 70.0)])
def test_peak_sndr_in_either_order(tmp_path, values):
    rows = [sndr_row(peak, value) for peak, value in zip((0.5, 0.9, 1.0), values)]
    points = linearity.read_sndr(write(tmp_path / "sndr.csv", linearity.SNDR_FIELDS, rows))
    density = linearity.read_density(write(tmp_path / "linearity.csv", linearity.DENSITY_FIELDS, DENSITY_ROWS))
    figures = linearity.summary(density, points)
    assert (figures["peak_sndr_db"], figures["peak_sndr_at_ua"]) == (80.0, 0.9)


def test_overload_against_either_limit():
    found = {"x1_min_v": -0.5, "x1_max_v": 0.45, "x2_min_v": -0.6, "x2_max_v": 0.4}
    inside = {"v1_min_v": -0.49, "v1_max_v": 0.44, "v2_min_v": -0.59, "v2_max_v": 0.39}
    assert linearity.overload(inside, found) == 0
    for name, limit in (("v2_min_v", -0.6), ("v2_max_v", 0.4), ("v1_min_v", -0.5), ("v1_max_v", 0.45)):
        assert linearity.overload({**inside, name: limit}, found) == 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(BadRecord, match="does not exist"):
        linearity.read_density(tmp_path / "linearity.csv")
    with pytest.raises(BadRecord, match="does not exist"):
        linearity.read_sndr(tmp_path / "sndr.csv")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("0.02", "0.0x", 1), "not a number"),
    (lambda text: text.replace("iin_ua", "iin_a"), "columns"),
    (lambda text: text.rsplit(",", 1)[0] + "\n", "fields"),
    (lambda text: text.replace(",1\n", ",yes\n", 1), "not 0 or 1"),
    (lambda text: text.replace("1.90", "0.05"), "do not rise"),
    (lambda text: text.replace("0.02", "nan", 1), "nan"),
    (lambda text: "", "empty"),
    (lambda text: text.splitlines()[0] + "\n" + text.splitlines()[1] + "\n", "no results"),
])
def test_garbled_density_file_fails(tmp_path, edit, message):
    path = write(tmp_path / "linearity.csv", linearity.DENSITY_FIELDS, DENSITY_ROWS)
    path.write_text(edit(path.read_text()))
    with pytest.raises(BadRecord, match=message):
        linearity.read_density(path)


@pytest.mark.parametrize("rows, message", [
    ([sndr_row(0.5, 70.0), sndr_row(0.9, failure="no tone")], "failed: seed 1: no tone"),
    ([sndr_row(0.5, 70.0), sndr_row(0.9, 80.0), sndr_row(0.9, failure="no tone", seed=3)], "failed: seed 3: no tone"),
    ([sndr_row(0.5, 70.0)], "0 tone points at 0.9"),
    ([sndr_row(0.5, failure="no tone"), sndr_row(0.9, failure="no tone")], "every tone point failed"),
])
def test_summary_without_its_figures_fails(tmp_path, rows, message):
    density = linearity.read_density(write(tmp_path / "linearity.csv", linearity.DENSITY_FIELDS, DENSITY_ROWS))
    points = linearity.read_sndr(write(tmp_path / "sndr.csv", linearity.SNDR_FIELDS, rows))
    with pytest.raises(BadRecord, match=message):
        linearity.summary(density, points)


def test_point_with_both_or_neither_fails(tmp_path):
    both = sndr_row(0.9, 80.0, failure="no tone")
    neither = sndr_row(0.9)
    for row, message in ((both, "both"), (neither, "neither")):
        with pytest.raises(BadRecord, match=message):
            linearity.read_sndr(write(tmp_path / "sndr.csv", linearity.SNDR_FIELDS, [row]))


def test_no_judged_input_fails():
    with pytest.raises(BadRecord, match="no input"):
        linearity.worst_error([{"iin_ua": 0.0, "short_error_pct": 1.0}], "short")


# record

def make_run(build, corner, process, density_rows, sndr_rows, extracted=True):
    folder = linearity_record.run_folder(build, corner)
    folder.mkdir(parents=True)
    write(folder / "linearity.csv", linearity.DENSITY_FIELDS, density_rows)
    write(folder / "sndr.csv", linearity.SNDR_FIELDS, sndr_rows)
    (folder / "header.spice").write_text(HEADER.format(corner=corner, process=process))
    (folder / "model.params").write_text(PARAMETERS)
    (folder / "cells.spice").write_text("* The cells of bench linearity\n" + ("* dac_core, extracted by Magic\n" if extracted else "* dac_core\n"))
    return folder


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_record_names_runs_and_worst_corner(tmp_path):
    build = tmp_path / "build"
    make_run(build, "tt", "tt", DENSITY_ROWS, SNDR_ROWS)
    worse = [density_row(0.1, 0.3, 0.9), density_row(1.0, 0.1, -0.07), density_row(1.9, -0.5, 0.05)]
    make_run(build, "fast", "ff", worse, [sndr_row(0.0001, 5.0), sndr_row(0.5, 78.0), sndr_row(0.9, 80.25),
                                          sndr_row(0.9, 82.0, seed=2), sndr_row(1.0, 61.0)])
    page, plot = tmp_path / "linearity.rst", tmp_path / "linearity.png"
    assert linearity_record.main(["--build", str(build), "--page", str(page), "--plot", str(plot)]) == 0
    text = page.read_text()
    first = text.splitlines()[0]
    assert first.startswith(".. Generated by model/linearity_record.py from ")
    assert "tt/spec/linearity/tt" in first and "fast/spec/linearity/fast" in first
    assert first.index("/tt/spec") < first.index("/fast/spec")
    assert "simulated from its extraction" in text
    assert "The worst corner is fast for the long window, with 0.900 %FS at 0.10 uA" in text
    assert "At 0.9 uA peak the lowest SNDR is 79.5 dB, at tt, where the power mean is 80.7 dB" in text
    assert "| 80.2 / 81.0" in text or "- 80.2 / 81.0" in text
    assert "tt at 0.0001 uA, seed 1: the largest bin in the band is 40" in text
    assert "0.10 to 1.90" in text and "5.000 at 0.00 uA" in text
    # 5.0 nA of shunt current, 0.25 %FS at 0 uA on the line
    assert "5.00" in text
    width, height = png_size(plot)
    assert (width, height) == (800, 500)


def test_record_line_follows_shunt_and_dac():
    values = {"vdd_v": 1.2, "vcm_v": 0.7, "photodiode_shunt_ohm": 100e6, "dac1_on_a": 2.02e-6, "dac1_off_a": 0.02e-6}
    # (1 uA + 5 nA - 20 nA) / 2 uA - 0.5
    assert linearity_record.line_pct(values, 1.0) == pytest.approx(-0.75)


@pytest.mark.parametrize("drop", ["header.spice", "model.params", "cells.spice", "sndr.csv"])
def test_record_with_a_missing_file_fails(tmp_path, drop):
    build = tmp_path / "build"
    folder = make_run(build, "tt", "tt", DENSITY_ROWS, SNDR_ROWS)
    (folder / drop).unlink()
    assert linearity_record.main(["--build", str(build), "--page", str(tmp_path / "p.rst"), "--plot", str(tmp_path / "p.png")]) == 1
    assert not (tmp_path / "p.rst").exists()


def test_record_without_runs_fails(tmp_path):
    (tmp_path / "build" / "tt").mkdir(parents=True)
    with pytest.raises(BadRecord, match="no run folder"):
        linearity_record.read_runs(tmp_path / "build")
    with pytest.raises(BadRecord, match="does not exist"):
        linearity_record.read_runs(tmp_path / "nothing")


def test_record_with_garbled_header_fails(tmp_path):
    build = tmp_path / "build"
    folder = make_run(build, "tt", "tt", DENSITY_ROWS, SNDR_ROWS)
    (folder / "header.spice").write_text("* tt\n.temp 27\n")
    with pytest.raises(BadRecord, match="transistors"):
        linearity_record.read_runs(build)
