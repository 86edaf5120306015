import importlib.util
import pathlib
import shutil

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "crossings"
BENCHES = ["powerup", "noise", "dac"]

spec = importlib.util.spec_from_file_location("crossings_table", ROOT / "crossings" / "table.py")
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)


@pytest.fixture
def out(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    shutil.copytree(CASE / "out", tmp_path / "out")
    return tmp_path / "out"


def run(out, config=CASE / "config.toml"):
    doc = out.parent / "crossings.rst"
    status = table.main([str(out), *BENCHES, "--config", str(config), "--doc", str(doc)])
    return status, doc.read_text() if doc.exists() else None


def assert_refused(out):
    """The table script must exit 2 and write no page."""
    status, doc = run(out)
    assert status == 2
    assert doc is None


def body(doc):
    """{crossing: cells} of the results table."""
    lines = doc[doc.index("Results"):].splitlines()
    rows, current = {}, None
    for line in lines:
        if line.startswith("   * - "):
            current = rows.setdefault(line[7:], [])
        elif line.startswith("     - ") and current is not None:
            current.append(line[7:])
    return rows


def flat(doc):
    return " ".join(doc.split())


def rewrite(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def log_and_table(out, bench, corner):
    return out / bench / f"{corner}.log", out / bench / corner / "spec" / "table.md"


def test_known_table(out):
    status, doc = run(out)
    assert status == 0
    rows = body(doc)
    assert rows["limit"] == ["at most 80", "at most 60; at most 45 (stretch)", "at least 0.62, at most 0.75; at least 0.66 at vdd=1.08"]
    assert rows["ss_hot_low"] == ["61.84", "43.45", "0.76 (miss)"]
    assert rows["ff_cold_high"] == ["85.3 (miss)", "47.1 (stretch)", "0.68"]
    assert "ff_cold_high, powerup testbench: powerup.settle_us is 85.3 us, against at most 80 us (row powerup_settle, missed)." in flat(doc)
    assert "ff_cold_high, noise testbench: noise.in_pa is 47.1 pA, against at most 45 pA (row noise_stretch, a stretch row, which gates nothing)." in flat(doc)
    assert ("ss_hot_low, dac testbench: dac.vcm_v is 0.76 V at vdd=1.08, against at least 0.62, at most 0.75 V "
            "(row vcm_range, missed, 1 of 2 values outside).") in flat(doc)
    assert "vcm_floor, missed" not in flat(doc)
    assert "extracted layout (Magic, capacitance only) in the testbench dac." in flat(doc)
    assert "--corner CORNER --samples 0 -j 1 --out out/BENCH/CORNER" in doc
    assert "row noise_mismatch is not judged here" in flat(doc)


# signoff's words for the two rows of dac.vcm_v at ss_hot_low: (row line, table.md line)
RANGE_MISSED = (
    "row vcm_range, missed on the schematic: 0.76 V (at least 0.62, at most 0.75) at ss_hot_low vdd=1.08; 2 values from 0.7 to 0.76, 1 outside",
    "| vcm from the bias cell (transistors) | at least 0.62, at most 0.75 | 0.76 | V | ss_hot_low vdd=1.08 | 0.7 | 0.76 | missed on the schematic |",
)
FLOOR_MET = (
    "row vcm_floor, met on the schematic: 0.7 V (at least 0.66) at ss_hot_low; 2 values from 0.7 to 0.76",
    "| vcm_floor | at least 0.66 | 0.7 | V | ss_hot_low | 0.7 | 0.76 | met on the schematic |",
)
RANGE_MET = (
    "row vcm_range, met on the schematic: 0.745 V (at least 0.62, at most 0.75) at ss_hot_low vdd=1.08; 2 values from 0.65 to 0.745",
    "| vcm from the bias cell (transistors) | at least 0.62, at most 0.75 | 0.745 | V | ss_hot_low vdd=1.08 | 0.65 | 0.745 | met on the schematic |",
)
FLOOR_MISSED = (
    "row vcm_floor, missed on the schematic: 0.65 V (at least 0.66) at ss_hot_low; 2 values from 0.65 to 0.745, 1 outside",
    "| vcm_floor | at least 0.66 | 0.65 | V | ss_hot_low | 0.65 | 0.745 | missed on the schematic |",
)


@pytest.mark.parametrize("floor_first", [False, True])
@pytest.mark.parametrize("pair, shown, missed", [
    ((RANGE_MISSED, FLOOR_MET), "0.76 (miss)", "row vcm_range, missed"),
    ((RANGE_MET, FLOOR_MISSED), "0.65 (miss)", "row vcm_floor, missed"),
])
def test_miss_and_met_row_in_either_order(out, tmp_path, floor_first, pair, shown, missed):
    config = CASE / "config.toml"
    if floor_first:
        pair = pair[::-1]
        limits = (CASE / "limits.toml").read_text()
        blocks = limits.split("\n[[spec]]\n")
        floor = next(block for block in blocks if 'name = "vcm_floor"' in block)
        blocks.remove(floor)
        blocks.insert(blocks.index(next(block for block in blocks if 'name = "vcm_range"' in block)), floor.rstrip("\n") + "\n")
        (tmp_path / "limits.toml").write_text("\n[[spec]]\n".join(blocks))
        config = tmp_path / "config.toml"
        config.write_text((CASE / "config.toml").read_text().replace("tests/cases/crossings/limits.toml", str(tmp_path / "limits.toml")))
    log, md = log_and_table(out, "dac", "ss_hot_low")
    lines = log.read_text().splitlines()
    rows = [index for index, line in enumerate(lines) if line.startswith("row ")]
    lines[rows[0]:rows[-1] + 1] = [line for line, _ in pair]
    log.write_text("\n".join(lines) + "\n")
    md.write_text("\n".join(md.read_text().splitlines()[:2] + [line for _, line in pair]) + "\n")
    status, doc = run(out, config)
    assert status == 0
    assert body(doc)["ss_hot_low"][2] == shown
    assert missed in flat(doc)
    assert flat(doc).count(", missed") == 2


def test_stretch_only_miss(out):
    status, doc = run(out)
    assert body(doc)["ff_cold_high"][1] == "47.1 (stretch)"
    assert "(row noise, missed)" not in flat(doc)
    # a stretch row gates nothing, so it doesn't explain a failed sim
    rewrite(out / "noise" / "ff_cold_high.log", "exit status 0", "exit status 1")
    status, doc = run(out)
    assert status == 1
    assert "ff_cold_high, noise testbench: signoff sim exited with status 1, though every row has its figures and none missed" in flat(doc)


def test_binding_row_wins_over_stretch(out):
    log, md = log_and_table(out, "noise", "ff_cold_high")
    for path in (log, md):
        rewrite(path, "47.1", "61.2")
    rewrite(log, "row noise, met", "row noise, missed")
    rewrite(log, "exit status 0", "exit status 1")
    rewrite(md, "| met on the schematic |", "| missed on the schematic |")
    status, doc = run(out)
    assert status == 0
    assert body(doc)["ff_cold_high"][1] == "61.2 (miss)"
    assert "61.2 pA, against at most 60 pA (row noise, missed)" in flat(doc)
    assert "61.2 pA, against at most 45 pA (row noise_stretch, a stretch row, which gates nothing)" in flat(doc)


def test_verdict_is_signoffs(out):
    # 61.84 is inside 80, but the page reports what signoff said
    log, md = log_and_table(out, "powerup", "ss_hot_low")
    rewrite(log, "met on the schematic", "missed on the schematic")
    rewrite(md, "met on the schematic", "missed on the schematic")
    status, doc = run(out)
    assert body(doc)["ss_hot_low"][0] == "61.84 (miss)"


@pytest.mark.parametrize("old, new", [
    ("row noise, met on", "row noise, mett on"),
    ("row noise, met on", "row noise met on"),
    ("43.45 pA (at most 60)", "43.4S pA (at most 60)"),
    ("43.45 pA (at most 60)", "nan pA (at most 60)"),
    ("43.45 pA (at most 60)", "43.45 pA"),
    ("(at most 60)", "(below 60)"),
    ("(at most 60) at ss_hot_low", "(at most 60) ss_hot_low"),
])
def test_unreadable_row_line_fails(out, old, new):
    rewrite(out / "noise" / "ss_hot_low.log", old, new)
    assert_refused(out)


@pytest.mark.parametrize("old, new", [
    ("| met on the schematic |", "| missed on the schematic |"),
    ("| met on the schematic (stretch) |", "| met on the schematic |"),
    ("| 43.45 | pA | ss_hot_low | 43.45 | 43.45 | met on the schematic |", "| 44.45 | pA | ss_hot_low | 44.45 | 44.45 | met on the schematic |"),
    ("| at most 60 |", "| at most 65 |"),
    ("| pA | ss_hot_low | 43.45 | 43.45 | met on the schematic |", "| fA | ss_hot_low | 43.45 | 43.45 | met on the schematic |"),
    ("| ss_hot_low | 43.45 | 43.45 | met on the schematic (stretch) |", "| ss_hot_low vdd=1.08 | 43.45 | 43.45 | met on the schematic (stretch) |"),
    ("| 43.45 | 43.45 | met on the schematic (stretch) |", "| 43.4 | 43.45 | met on the schematic (stretch) |"),
    ("| Input-referred noise, stretch |", "| Input-referred noise |"),
    ("| Input-referred noise, stretch | at most 45 | 43.45 | pA | ss_hot_low | 43.45 | 43.45 | met on the schematic (stretch) |\n", ""),
])
def test_table_that_disagrees_with_the_log_fails(out, old, new):
    rewrite(out / "noise" / "ss_hot_low" / "spec" / "table.md", old, new)
    assert_refused(out)


def test_table_in_another_order_fails(out):
    md = out / "noise" / "ss_hot_low" / "spec" / "table.md"
    lines = md.read_text().splitlines()
    md.write_text("\n".join(lines[:2] + lines[2:][::-1]) + "\n")
    assert run(out)[0] == 2


def test_spread_that_disagrees_fails(out):
    rewrite(out / "dac" / "ss_hot_low" / "spec" / "table.md", "| ss_hot_low | 0.7 | 0.76 |", "| ss_hot_low | 0.7 | 0.77 |")
    assert run(out)[0] == 2


@pytest.mark.parametrize("missing", ["powerup/ss_hot_low/spec/table.md", "dac/ff_cold_high.log", "dac/ss_hot_low/spec/table.md"])
def test_missing_file_fails(out, missing):
    (out / missing).unlink()
    assert_refused(out)


@pytest.mark.parametrize("old, new", [
    ("61.84 | us", "6l.84 | us"),
    ("61.84 | us", "nan | us"),
    ("| us | ss_hot_low |", "| us ss_hot_low |"),
    ("| Row | Limit |", "| Row | Limits |"),
    ("|---|---|", "|---|"),
    ("| ss_hot_low | 61.84", "| ff_cold_high | 61.84"),
    ("| Bias settling after vdd reaches 1.08 V (transistors) |", "| pm_bias |"),
])
def test_garbled_table_fails(out, old, new):
    rewrite(out / "powerup" / "ss_hot_low" / "spec" / "table.md", old, new)
    assert_refused(out)


@pytest.mark.parametrize("old, new", [
    ("exit status 0\n", ""),
    ("$ signoff sim", "signoff sim"),
    ("row noise_stretch, met on the schematic: 43.45 pA (at most 45) at ss_hot_low\n", ""),
    ("row noise_stretch,", "row powerup_settle,"),
    ("row noise_stretch,", "row noise,"),
    ("(at most 45) at ss_hot_low", "(at most 45) at ff_cold_high"),
])
def test_garbled_log_fails(out, old, new):
    rewrite(out / "noise" / "ss_hot_low.log", old, new)
    assert_refused(out)


def test_log_without_rows_of_a_run_that_passed_fails(out):
    log, md = log_and_table(out, "noise", "ss_hot_low")
    log.write_text(
        "$ signoff sim tests/cases/crossings/config.toml noise --corner ss_hot_low\n"
        "noise ss_hot_low: x1_mv=0.0021, in_pa=43.45, xbias_pa=34.4\n"
        "exit status 0\n"
    )
    md.unlink()
    assert run(out)[0] == 2


def failed_early(out):
    log, _ = log_and_table(out, "noise", "ss_hot_low")
    log.write_text(
        "$ signoff sim tests/cases/crossings/config.toml noise --corner ss_hot_low\n"
        "SIGNOFF ERROR: the deck of bench noise can't be read\n"
        "exit status 2\n"
    )


def test_failed_sim_without_rows_is_listed(out):
    failed_early(out)
    (out / "noise" / "ss_hot_low" / "spec" / "table.md").unlink()
    status, doc = run(out)
    assert status == 1
    assert body(doc)["ss_hot_low"][1] == "-"
    assert ("ss_hot_low, noise testbench: no figure for rows noise and noise_stretch. The log ends with: "
            "SIGNOFF ERROR: the deck of bench noise can't be read") in flat(doc)


def test_failed_sim_without_rows_but_with_a_table_fails(out):
    failed_early(out)
    assert run(out)[0] == 2


def test_run_with_no_figure_fails_and_is_listed(out):
    log, md = log_and_table(out, "powerup", "ff_cold_high")
    said = "the post of bench powerup exited with 1: error: the node is still moving at the end of the record"
    rewrite(log, "powerup ff_cold_high: settle_us=85.3", f"powerup ff_cold_high: {said}")
    rewrite(log, "missed on the schematic: 85.3 us (at most 80) at ff_cold_high", f"not measured: 1 of 1 runs gave no value: at ff_cold_high, {said}")
    rewrite(md, "| 85.3 | us | ff_cold_high | 85.3 | 85.3 | missed on the schematic |", "|  | us |  |  |  | not measured |")
    status, doc = run(out)
    assert status == 1
    assert body(doc)["ff_cold_high"][0] == "-"
    assert body(doc)["limit"][0] == "at most 80"
    assert f"ff_cold_high, powerup testbench: no figure for row powerup_settle. The log says: {said}" in flat(doc)


def test_not_measured_with_a_value_fails(out):
    log, _ = log_and_table(out, "powerup", "ff_cold_high")
    rewrite(log, "missed on the schematic: 85.3 us (at most 80) at ff_cold_high", "not measured: 1 of 1 runs gave no value: at ff_cold_high, error")
    assert run(out)[0] == 2


def test_failed_sim_without_a_miss_is_listed(out):
    rewrite(out / "powerup" / "ss_hot_low.log", "exit status 0", "exit status 2")
    status, doc = run(out)
    assert status == 1
    assert "ss_hot_low, powerup testbench: signoff sim exited with status 2" in flat(doc)


def test_unknown_bench_fails(out):
    doc = out.parent / "crossings.rst"
    assert table.main([str(out), "powerup", "nobench", "--config", str(CASE / "config.toml"), "--doc", str(doc)]) == 2
