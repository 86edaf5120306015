import importlib.util
import pathlib
import shutil

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "crossings"
BENCHES = ["powerup", "noise", "dac", "model"]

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


def results(doc):
    """{row: cells} of the results table, the row being its second cell."""
    lines = doc[doc.index("Results"):doc.index("Misses and runs")].splitlines()
    rows, current = {}, None
    for line in lines:
        if line.startswith("   * - "):
            current = [line[7:]]
        elif line.startswith("     - ") and current is not None:
            current.append(line[7:])
            if len(current) == 2:
                rows[current[1]] = current
    return {name: cells[2:] for name, cells in rows.items()}


def flat(doc):
    return " ".join(doc.split())


def rewrite(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_known_runs(out):
    status, doc = run(out)
    assert status == 0
    rows = results(doc)
    # limit, then ss_hot_low and ff_cold_high in the configuration's order
    assert rows["Bias settling after vdd reaches 1.08 V (transistors) (us)"] == ["at most 80", "61.84", "85.3 (missed on the schematic)"]
    assert rows["vcm from the bias cell (transistors) (V)"] == ["at least 0.62, at most 0.75", "0.76 (missed on the schematic)", "0.68"]
    assert rows["Input-referred noise | 10 Hz to 1 kHz (schematic) (pA)"] == ["at most 60", "43.45", "47.1"]
    assert rows["Input-referred noise, stretch (pA)"][1:] == ["43.45", "47.1 (missed on the schematic (stretch))"]
    assert rows["Worst harmonic (model) (dB)"][1:] == ["86.2 (missed on the schematic)", "91.4"]
    mean = [name for name in rows if name.startswith("SNDR, power mean")]
    assert len(mean) == 1 and rows[mean[0]][1:] == ["82.31", "83.64"]
    text = flat(doc)
    assert "ff_cold_high, powerup testbench: Bias settling after vdd reaches 1.08 V (transistors) is 85.3, missed on the schematic." in text
    assert "ss_hot_low, dac testbench: vcm from the bias cell (transistors) is 0.76, missed on the schematic." in text
    assert "ff_cold_high, dac testbench" not in text


def test_run_with_no_table_is_listed(out):
    shutil.rmtree(out / "noise" / "ff_cold_high" / "spec")
    rewrite(out / "noise" / "ff_cold_high.log", "exit status 0", "exit status 1")
    status, doc = run(out)
    assert status == 1
    assert rows_cell(doc, "Input-referred noise, stretch (pA)") == ["43.45", "-"]
    assert "ff_cold_high, noise testbench: signoff sim left no table and exited with status 1." in flat(doc)


def rows_cell(doc, name):
    return results(doc)[name][1:]


def test_row_with_no_figure_is_listed(out):
    rewrite(out / "powerup" / "ss_hot_low" / "spec" / "table.md",
            "| at most 80 | 61.84 | us | ss_hot_low | 61.84 | 61.84 | met on the schematic |",
            "| at most 80 |  | us |  |  |  | not measured |")
    status, doc = run(out)
    assert status == 1
    assert rows_cell(doc, "Bias settling after vdd reaches 1.08 V (transistors) (us)") == ["-", "85.3 (missed on the schematic)"]
    assert "ss_hot_low, powerup testbench: no figure for the row 'Bias settling after vdd reaches 1.08 V (transistors)' (not measured)." in flat(doc)


def test_model_run_without_its_file_is_listed(out):
    (out / "model" / "ss_hot_low" / "spec" / "model" / "ss_hot_low" / "sndr.txt").unlink()
    status, doc = run(out)
    assert status == 1
    assert "ss_hot_low, model testbench: the model testbench wrote no sndr.txt." in flat(doc)


@pytest.mark.parametrize("edit", [
    lambda out: rewrite(out / "dac" / "ss_hot_low" / "spec" / "table.md", "| Row | Limit |", "| Row | Bound |"),
    lambda out: rewrite(out / "dac" / "ss_hot_low" / "spec" / "table.md", "| 0.7 | 0.76 | met", "| 0.7 | met"),
    lambda out: (out / "dac" / "ss_hot_low" / "spec" / "table.md").write_text(table.TABLE_HEADER + "\n" + table.TABLE_RULE + "\n"),
    lambda out: rewrite(out / "dac" / "ss_hot_low.log", "exit status 1", "exit 1"),
    lambda out: (out / "dac" / "ss_hot_low.log").unlink(),
    lambda out: rewrite(out / "model" / "ff_cold_high" / "spec" / "model" / "ff_cold_high" / "sndr.txt", "mean_db = 83.640", "mean_db = high"),
    lambda out: rewrite(out / "model" / "ff_cold_high" / "spec" / "model" / "ff_cold_high" / "sndr.txt", "mean_db = 83.640", ""),
])
def test_garbled_input_is_refused(out, edit):
    edit(out)
    status, doc = run(out)
    assert status == 2
    assert doc is None


def test_config_without_corners_is_refused(out, tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('include = "tests/cases/crossings/limits.toml"\n')
    status, doc = run(out, config)
    assert status == 2 and doc is None
