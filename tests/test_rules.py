import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"
spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

ACTIV, PSD, NWELL, IND = (1, 0), (14, 0), (31, 0), (27, 0)
M1, M2, M3, TM2 = (8, 0), (10, 0), (30, 0), (134, 0)

TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2))]
FAR_TIE = [(ACTIV, (100, 100, 101, 101)), (PSD, (99.8, 99.8, 101.2, 101.2))]


def draw(folder, shapes):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("TOP")
    for (layer, datatype), box in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(kdb.DBox(*box))
    path = folder / "test.gds"
    layout.write(str(path))
    return str(path)


def measure(capsys, path, *options):
    code = rules.main([path, *options])
    out = capsys.readouterr().out.splitlines()
    figures = {}
    for line in out:
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return code, figures, [line for line in out if line.startswith("violation")]


def with_tie(tmp_path, *shapes):
    return draw(tmp_path, TIE + FAR_TIE + list(shapes))


# LU.b

def test_lub_flags_the_part_beyond_20_um(tmp_path, capsys):
    code, figures, lines = measure(capsys, with_tie(tmp_path, (ACTIV, (15, 0, 22, 1))))
    assert code == 0
    assert figures["lub_violations"] == 1
    assert figures["lub_worst_um"] == pytest.approx(21.0, abs=0.1)
    assert lines == ["violation LU.b Activ at 21.500 0.500 um: distance 21.000 um"]


def test_lub_passes_at_19_um(tmp_path, capsys):
    code, figures, lines = measure(capsys, with_tie(tmp_path, (ACTIV, (15, 0, 20, 1))))
    assert code == 0
    assert figures["lub_violations"] == 0
    assert figures["lub_worst_um"] == pytest.approx(19.0, abs=0.1)
    assert lines == []


def test_lub_distance_is_euclidean(tmp_path, capsys):
    # 15.5 um in x and y from the tie corner: 21.9 um, not 15.5 or 31
    code, figures, _ = measure(capsys, with_tie(tmp_path, (ACTIV, (16, 16, 16.5, 16.5))))
    assert figures["lub_violations"] == 1
    assert figures["lub_worst_um"] == pytest.approx(15.5 * math.sqrt(2), abs=0.1)


@pytest.mark.parametrize("left, right", [(23, 21), (21, 23)])
def test_lub_worst_of_two_pieces(tmp_path, capsys, left, right):
    shapes = [(ACTIV, (-left, 0, -left + 1, 1)), (ACTIV, (right, 0, right + 1, 1))]
    code, figures, lines = measure(capsys, with_tie(tmp_path, *shapes))
    assert figures["lub_violations"] == 2
    assert figures["lub_worst_um"] == pytest.approx(23.0, abs=0.1)
    assert sorted(float(line.split()[-2]) for line in lines) == pytest.approx([21.0, 23.0], abs=0.01)


@pytest.mark.parametrize("mirror", [1, -1])
def test_lub_nearest_tie_decides(tmp_path, capsys, mirror):
    # Ties 20 um left and 18 um right of a 1 um piece: 19 um at its left end
    def box(x0, x1, y0, y1):
        return (min(mirror * x0, mirror * x1), y0, max(mirror * x0, mirror * x1), y1)
    shapes = [(ACTIV, box(0, 1, 0, 1)), (PSD, box(-0.2, 1.2, -0.2, 1.2)),
              (ACTIV, box(40, 41, 0, 1)), (PSD, box(39.8, 41.2, -0.2, 1.2)),
              (ACTIV, box(21, 22, 0, 1))]
    code, figures, _ = measure(capsys, draw(tmp_path, shapes))
    assert figures["lub_violations"] == 0
    assert figures["lub_worst_um"] == pytest.approx(19.0, abs=0.1)


def test_lub_ignores_nwell_and_p_activ_in_nwell(tmp_path, capsys):
    # N+ in NWell is an NWell tie, and p+ Activ in NWell is no substrate tie
    shapes = [(ACTIV, (15, 0, 22, 1)),
              (ACTIV, (30, 30, 31, 31)), (NWELL, (29, 29, 32, 32)),
              (ACTIV, (15, 5, 16, 6)), (PSD, (14.8, 4.8, 16.2, 6.2)), (NWELL, (14, 4, 17, 7))]
    code, figures, _ = measure(capsys, with_tie(tmp_path, *shapes))
    assert figures["lub_violations"] == 1
    assert figures["lub_worst_um"] == pytest.approx(21.0, abs=0.1)


def test_lub_without_any_tie_flags_all_n_activ(tmp_path, capsys):
    code, figures, _ = measure(capsys, draw(tmp_path, [(ACTIV, (0, 0, 1, 1)), (ACTIV, (5, 0, 6, 1))]))
    assert code == 0
    assert figures["lub_violations"] == 2
    assert math.isinf(figures["lub_worst_um"])


# Wide-metal spacing

@pytest.mark.parametrize("layer, line, gap, rule, count", [
    (M1, 0.5, 0.20, "M1.e", 1),
    (M1, 0.5, 0.24, "M1.e", 0),
    (M1, 0.35, 0.20, "M1.e", 1),
    (M1, 0.30, 0.20, "M1.e", 0),
    (M2, 0.5, 0.22, "M2.e", 1),
    (M2, 0.5, 0.26, "M2.e", 0),
    (M2, 0.35, 0.20, "M2.e", 0),
])
def test_wide_line_space(tmp_path, capsys, layer, line, gap, rule, count):
    shapes = [(layer, (0, 0, line, 2)), (layer, (line + gap, 0, line + gap + 0.2, 2))]
    code, figures, lines = measure(capsys, with_tie(tmp_path, *shapes))
    assert code == 0
    assert figures[rule.lower().replace(".", "_") + "_violations"] == count
    assert figures["wide_metal_violations"] == count
    if count:
        name = "Metal1" if layer == M1 else "Metal2"
        assert lines == [f"violation {rule} {name} at {line + gap / 2:.3f} 1.000 um: space {gap:.3f} um"]


@pytest.mark.parametrize("run, count", [(0.8, 0), (1.0, 0), (1.1, 1)])
def test_parallel_run_must_exceed_1_um(tmp_path, capsys, run, count):
    shapes = [(M1, (0, 0, 0.5, 2)), (M1, (0.7, 0, 0.9, run))]
    _, figures, _ = measure(capsys, with_tie(tmp_path, *shapes))
    assert figures["m1_e_violations"] == count


@pytest.mark.parametrize("left, right", [(0.20, 0.18), (0.18, 0.20)])
def test_both_sides_of_a_wide_line(tmp_path, capsys, left, right):
    shapes = [(M1, (0, 0, 0.5, 2)), (M1, (-left - 0.2, 0, -left, 2)), (M1, (0.5 + right, 0, 0.7 + right, 2))]
    _, figures, lines = measure(capsys, with_tie(tmp_path, *shapes))
    assert figures["m1_e_violations"] == 2
    assert sorted(float(line.split()[-2]) for line in lines) == pytest.approx([0.18, 0.20])


@pytest.mark.parametrize("width, gap, run, count", [(11, 0.5, 12, 1), (11, 0.62, 12, 0), (9, 0.5, 12, 0), (11, 0.5, 9, 0)])
def test_very_wide_lines_on_metal3(tmp_path, capsys, width, gap, run, count):
    shapes = [(M3, (0, 0, width, run)), (M3, (width + gap, 0, 2 * width + gap, run))]
    _, figures, lines = measure(capsys, with_tie(tmp_path, *shapes))
    assert figures["m3_f_violations"] == count
    assert figures["m3_e_violations"] == 0
    assert figures["wide_metal_violations"] == count
    assert len(lines) == count


@pytest.mark.parametrize("gap, run, inductor, count", [(4, 60, False, 1), (5.2, 60, False, 0), (4, 40, False, 0), (4, 60, True, 0)])
def test_topmetal2_wide_line(tmp_path, capsys, gap, run, inductor, count):
    shapes = [(TM2, (0, 0, 6, run)), (TM2, (6 + gap, 0, 8 + gap, run))]
    if inductor:
        shapes.append((IND, (-1, -1, 7, run + 1)))
    _, figures, _ = measure(capsys, with_tie(tmp_path, *shapes))
    assert figures["tm2_br_violations"] == count
    assert figures["wide_metal_violations"] == count


# Command line

def test_command_prints_every_figure(tmp_path):
    path = with_tie(tmp_path, (ACTIV, (15, 0, 22, 1)), (M1, (0, 5, 0.5, 7)), (M1, (0.7, 5, 0.9, 7)))
    result = subprocess.run([sys.executable, str(SCRIPT), path], capture_output=True, text=True)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert [line.split()[1] for line in lines[:2]] == ["LU.b", "M1.e"]
    names = [re.fullmatch(r"(\w+) = [0-9.]+", line).group(1) for line in lines[2:]]
    rule_names = [f"m{n}_{letter}_violations" for n in range(1, 6) for letter in "ef"]
    assert names == ["lub_violations", "lub_worst_um", *rule_names, "tm2_br_violations", "wide_metal_violations"]


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.gds")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert " = " not in result.stdout


def test_fails_on_a_garbled_file(tmp_path, capsys):
    whole = Path(with_tie(tmp_path)).read_bytes()
    for content in [b"not a layout\n", b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 40, whole[:len(whole) // 2]]:
        path = tmp_path / "garbled.gds"
        path.write_bytes(content)
        code, figures, _ = measure(capsys, str(path))
        assert code != 0
        assert figures == {}


def test_fails_on_a_missing_top_cell(tmp_path, capsys):
    code, figures, _ = measure(capsys, with_tie(tmp_path), "--cell", "nocell")
    assert code != 0
    assert figures == {}


def test_fails_on_two_top_cells_without_a_choice(tmp_path, capsys):
    path = with_tie(tmp_path)
    layout = kdb.Layout()
    layout.read(path)
    layout.create_cell("OTHER")
    layout.write(path)
    assert measure(capsys, path)[0] != 0
    assert measure(capsys, path, "--cell", "TOP")[0] == 0


def test_fails_without_activ(tmp_path, capsys):
    code, figures, _ = measure(capsys, draw(tmp_path, [(M1, (0, 0, 0.5, 2)), (M1, (0.7, 0, 0.9, 2))]))
    assert code != 0
    assert figures == {}


def test_netlist_names_the_measured_cell(tmp_path, capsys):
    path = with_tie(tmp_path, (ACTIV, (15, 0, 22, 1)))
    layout = kdb.Layout()
    layout.read(path)
    layout.create_cell("OTHER")
    layout.write(path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt TOP a b\nM1 a b a a nmos\n.ends TOP\n")
    code, figures, _ = measure(capsys, path, "--netlist", str(netlist))
    assert code == 0
    assert figures["lub_violations"] == 1
    netlist.write_text(".subckt nocell a b\n.ends nocell\n")
    assert measure(capsys, path, "--netlist", str(netlist))[0] != 0


def test_fails_on_a_netlist_without_one_subcircuit(tmp_path, capsys):
    path = with_tie(tmp_path)
    netlist = tmp_path / "cells.spice"
    for text in ["* nothing here\n", ".subckt TOP a\n.ends\n.subckt OTHER a\n.ends\n"]:
        netlist.write_text(text)
        code, figures, _ = measure(capsys, path, "--netlist", str(netlist))
        assert code != 0
        assert figures == {}
    assert measure(capsys, path, "--netlist", str(tmp_path / "missing.spice"))[0] != 0
