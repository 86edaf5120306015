import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure import logic

ROOT = Path(__file__).resolve().parent.parent
COPIED = [
    "measure/__init__.py", "measure/logic.py", "model/__init__.py", "model/noise.py", "model/simulate.py", "model/dsm_model.sv",
    "rtl/dsm_ctrl.sv", "rtl/gated_clock_probe.sv", "rtl/dsm_ctrl_tb.sv", "rtl/dsm_ctrl_reset_tb.sv", "tests/cases/model_nominal.params",
]


def figures(printed):
    return dict(line.split(" = ") for line in printed.splitlines())


def test_clean_design_passes(tmp_path, capsys):
    assert logic.main(["--work", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out) == {"failures": "0", "unknown_outputs": "0", "pd_clock_edges": "0"}


def test_valid_one_clock_early_is_caught(tmp_path):
    copy = tmp_path / "copy"
    for name in COPIED:
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, copy / name)
    patch = ROOT / "tests" / "faults" / "valid_early.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    result = subprocess.run([sys.executable, "-m", "measure.logic", "--work", str(tmp_path / "work")],
                            cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert int(found["failures"]) > 0
    assert found["unknown_outputs"] == "0"
    assert found["pd_clock_edges"] == "0"
    assert "valid = 1 (expected 0)" in result.stderr


def changed_design(tmp_path, monkeypatch, old, new):
    """Both testbenches on a copy of dsm_ctrl with one line changed."""
    source = (ROOT / "rtl" / "dsm_ctrl.sv").read_text()
    assert old in source
    changed = tmp_path / "dsm_ctrl.sv"
    changed.write_text(source.replace(old, new))
    monkeypatch.setattr(logic, "BENCH_SOURCES", [ROOT / "model" / "dsm_model.sv", changed, ROOT / "rtl" / "gated_clock_probe.sv",
                                                 ROOT / "rtl" / "dsm_ctrl_tb.sv"])
    monkeypatch.setattr(logic, "RESET_SOURCES", [changed, ROOT / "rtl" / "gated_clock_probe.sv", ROOT / "rtl" / "dsm_ctrl_reset_tb.sv"])
    return tmp_path / "work"


def test_reset_without_async_reset_is_caught(tmp_path, monkeypatch, capsys):
    work = changed_design(tmp_path, monkeypatch, "always_ff @(negedge gated_clk or negedge clear_n)", "always_ff @(negedge gated_clk)")
    assert logic.main(["--work", str(work)]) == 0
    assert int(figures(capsys.readouterr().out)["unknown_outputs"]) > 0


# power-down
def test_clock_running_in_pd_is_counted_in_both_testbenches(tmp_path, monkeypatch, capsys):
    work = changed_design(tmp_path, monkeypatch, ".GATE(~pd)", ".GATE(1'b1)")
    assert logic.main(["--work", str(work)]) == 0
    total = int(figures(capsys.readouterr().out)["pd_clock_edges"])
    each = [logic.count((work / f"{name}.log").read_text(), "pd_clock_edges", name) for name in ("dsm_ctrl_tb", "dsm_ctrl_reset_tb")]
    assert min(each) > 0
    assert total == sum(each)


def test_outputs_not_cleared_by_pd_are_caught(tmp_path, monkeypatch, capsys):
    work = changed_design(tmp_path, monkeypatch, "assign clear_n = rst_n & ~pd;", "assign clear_n = rst_n;")
    assert logic.main(["--work", str(work)]) == 0
    found = figures(capsys.readouterr().out)
    assert int(found["failures"]) > 0
    assert int(found["unknown_outputs"]) > 0
    assert found["pd_clock_edges"] == "0"


def test_count_kept_through_pd_is_caught(tmp_path, monkeypatch, capsys):
    work = changed_design(tmp_path, monkeypatch, "always_ff @(posedge gated_clk or negedge clear_n) begin\n    if (!clear_n)",
                          "always_ff @(posedge gated_clk or negedge rst_n) begin\n    if (!rst_n)")
    assert logic.main(["--work", str(work)]) == 0
    assert int(figures(capsys.readouterr().out)["failures"]) > 0


def test_falling_edge_past_the_gate_is_caught(tmp_path, monkeypatch, capsys):
    work = changed_design(tmp_path, monkeypatch, "always_ff @(negedge gated_clk", "always_ff @(negedge clk")
    assert logic.main(["--work", str(work)]) == 0
    found = figures(capsys.readouterr().out)
    assert int(found["failures"]) > 0
    assert int(found["unknown_outputs"]) > 0


def test_missing_kit_cells_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert logic.main(["--work", str(tmp_path / "work")]) == 1
    assert "cell models are missing" in capsys.readouterr().err


def test_unset_kit_root_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert logic.main(["--work", str(tmp_path / "work")]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_relative_work_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert logic.main(["--work", "work"]) == 0
    assert figures(capsys.readouterr().out)["failures"] == "0"


def test_count_needs_exactly_one_line():
    assert logic.count("checks = 12\nfailures = 3\n", "failures", "bench") == 3
    with pytest.raises(logic.LogicError, match="0 lines"):
        logic.count("checks = 12\n", "failures", "bench")
    with pytest.raises(logic.LogicError, match="2 lines"):
        logic.count("failures = 0\nfailures = 1\n", "failures", "bench")
    with pytest.raises(logic.LogicError, match="0 lines"):
        logic.count("failures = x\n", "failures", "bench")


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main(["--work", str(tmp_path / "work")]) == 1


def test_broken_source_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module dsm_ctrl_reset_tb; initial x = ; endmodule\n")
    monkeypatch.setattr(logic, "RESET_SOURCES", [broken])
    assert logic.main(["--work", str(tmp_path / "work")]) == 1


def test_short_noise_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "NOISE_LINES", 100)
    assert logic.main(["--work", str(tmp_path / "work")]) == 1


def test_too_few_checks_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "BENCH_MIN_CHECKS", 10**6)
    assert logic.main(["--work", str(tmp_path / "work")]) == 1
