"""Results page of the crossing runs, from the table that signoff sim writes for every run."""

import argparse
import datetime
import pathlib
import re
import subprocess
import sys
import textwrap
import tomllib

TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
TABLE_RULE = "|---" * 8 + "|"
COLUMNS = ("row", "limit", "worst", "unit", "where", "least", "greatest", "status")

# figures that the model testbench writes into its run folder beside signoff's table
MODEL_FILE = "sndr.txt"
MODEL_FIGURES = {"mean_db": "SNDR, power mean of the eight noise seeds (model, the testbench's sndr.txt)"}


class BadRun(Exception):
    pass


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BadRun(f"can't read {path}: {error}") from error


def load_corners(path):
    try:
        with open(path, "rb") as handle:
            corners = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BadRun(f"can't read {path}: {error}") from error
    if not corners:
        raise BadRun(f"{path} defines no corner")
    return corners


def exit_status(path):
    """The exit status that the Makefile writes as the last line of a run's log."""
    lines = read_text(path).splitlines() if pathlib.Path(path).is_file() else None
    if not lines:
        raise BadRun(f"{path} is missing or empty")
    match = re.fullmatch(r"exit status (\d+)", lines[-1])
    if not match:
        raise BadRun(f"{path}: the last line is not the exit status")
    return int(match.group(1))


def read_table(path):
    """The rows of signoff's table.md as dicts of its eight cells."""
    lines = read_text(path).splitlines()
    if lines[:2] != [TABLE_HEADER, TABLE_RULE]:
        raise BadRun(f"{path}: the header is not {TABLE_HEADER}")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = re.split(r"(?<!\\)\|", line)
        if len(cells) != 10 or cells[0] or cells[-1]:
            raise BadRun(f"{path} line {number}: not 8 cells")
        rows.append(dict(zip(COLUMNS, (cell.strip().replace("\\|", "|") for cell in cells[1:-1]))))
    if not rows:
        raise BadRun(f"{path} holds no row")
    return rows


def read_model_file(path):
    """{name: value} of the model testbench's own figures that the page shows."""
    found = {}
    for line in read_text(path).splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match and match.group(1) in MODEL_FIGURES:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BadRun(f"{path}: {line!r} is not a number") from None
    if missing := [name for name in MODEL_FIGURES if name not in found]:
        raise BadRun(f"{path} gives no {', '.join(missing)}")
    return found


def collect(out, benches, corners):
    """({(bench, row): {"limit", "unit", "cells": {corner: (worst, status)}}}, [(corner, bench, what)]) of every run."""
    results, gaps = {}, []
    for bench in benches:
        for corner in corners:
            folder = out / bench / corner
            status = exit_status(out / bench / f"{corner}.log")
            table = folder / "spec" / "table.md"
            if not table.is_file():
                gaps.append((corner, bench, f"signoff sim left no table and exited with status {status}"))
                continue
            for row in read_table(table):
                entry = results.setdefault((bench, row["row"]), {"limit": row["limit"], "unit": row["unit"], "cells": {}})
                entry["cells"][corner] = (row["worst"], row["status"])
                if not row["worst"]:
                    gaps.append((corner, bench, f"no figure for the row '{row['row']}' ({row['status']})"))
            if bench == "model":
                model_file = folder / "spec" / "model" / corner / MODEL_FILE
                if not model_file.is_file():
                    gaps.append((corner, bench, f"the model testbench wrote no {MODEL_FILE}"))
                    continue
                for name, value in read_model_file(model_file).items():
                    entry = results.setdefault((bench, MODEL_FIGURES[name]), {"limit": "no limit", "unit": "dB", "cells": {}})
                    entry["cells"][corner] = (f"{value:.2f}", "measured")
    return results, gaps


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise BadRun(f"git can't name the commit: {error}") from error
    return f"commit {head}" + (" with uncommitted changes" if changes else "")


def paragraph(*sentences):
    return textwrap.wrap(" ".join(sentences), 79, break_on_hyphens=False, break_long_words=False) + [""]


def item(sentence):
    return textwrap.wrap(sentence, 79, initial_indent="- ", subsequent_indent="  ", break_on_hyphens=False, break_long_words=False)


def list_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def passives(corner):
    settings = {corner.get(key, "typical") for key in ("res", "cap")}
    return settings.pop() if len(settings) == 1 else f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"


def cell(worst, status):
    if not worst:
        return "-"
    return worst if status.startswith("met") or status == "measured" else f"{worst} ({status})"


def write_doc(path, corners, results, gaps, made_on, date):
    names = [corner["name"] for corner in corners]
    text = ["Crossing runs", "=============", ""]
    text += paragraph(
        "The corners that CI runs move process, supply, temperature and passives",
        "together, slow with slow and fast with fast. The specification's ranges",
        "also allow the crossings below, so each block's shortest testbench is run",
        "once at each of them, outside CI, before the corners count as closed.",
        "The hbt key follows the passives, though no HBT is used.",
    )
    text += list_table(
        [["Crossing", "Transistors", "vdd (V)", "Temperature (C)", "rsil and cap_cmim"]]
        + [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passives(corner)] for corner in corners],
    )

    text += ["Results", "-------", ""]
    text += paragraph(
        f"The figures come from ``make crossings``, run on {date} at {made_on}, which runs one",
        "``signoff sim`` for each testbench at each crossing with ``--samples 0``, so rows",
        "with mismatch samples are not judged here. Each row, limit, figure and verdict",
        "below is copied from the table that signoff sim wrote for the run",
        "(spec/table.md), and a figure that signoff did not report met is followed by",
        "its verdict. Rows that the specification binds at the typical corner alone",
        "are shown for comparison. A dash stands for a run that gave no figure.",
    )
    rows = [["Testbench", "Row", "Limit", *names]]
    for (bench, row), entry in results.items():
        unit = f" ({entry['unit']})" if entry["unit"] else ""
        rows.append([bench, row + unit, entry["limit"], *(cell(*entry["cells"].get(name, ("", ""))) for name in names)])
    text += list_table(rows)

    text += ["Misses and runs with no figure", "------------------------------", ""]
    missed = [(name, bench, row, *entry["cells"][name]) for (bench, row), entry in results.items() for name in names
              if name in entry["cells"] and entry["cells"][name][0] and cell(*entry["cells"][name]) != entry["cells"][name][0]]
    if not missed and not gaps:
        text += paragraph("Every run gave its figures, and signoff sim reports every row met.")
    for name, bench, row, worst, status in missed:
        text += item(f"{name}, {bench} testbench: {row} is {worst}, {status}.")
    for name, bench, what in gaps:
        text += item(f"{name}, {bench} testbench: {what}.")
    pathlib.Path(path).write_text("\n".join(text).rstrip("\n") + "\n")
    return missed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="folder with BENCH/CORNER/, the run folder, and BENCH/CORNER.log for each testbench and crossing")
    parser.add_argument("benches", nargs="+", help="testbenches, in the table's order")
    parser.add_argument("--config", default="crossings/verapulse.toml")
    parser.add_argument("--doc", default="doc/crossings.rst")
    args = parser.parse_args(argv)

    out = pathlib.Path(args.out)
    try:
        corners = load_corners(args.config)
        results, gaps = collect(out, args.benches, [corner["name"] for corner in corners])
        made_on = commit()
        logs = [out / bench / f"{corner['name']}.log" for bench in args.benches for corner in corners]
        date = datetime.datetime.fromtimestamp(max(log.stat().st_mtime for log in logs)).date().isoformat()
    except BadRun as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    missed = write_doc(args.doc, corners, results, gaps, made_on, date)
    for name, bench, row, worst, status in missed:
        print(f"{status}: {name}, {bench}: {row} = {worst}")
    for name, bench, what in gaps:
        print(f"error: {name}, {bench}: {what}", file=sys.stderr)
    return 1 if gaps else 0


if __name__ == "__main__":
    sys.exit(main())
