"""Results page of the crossing runs."""

import argparse
import dataclasses
import datetime
import decimal
import math
import pathlib
import re
import subprocess
import sys
import textwrap
import tomllib

TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
TABLE_RULE = "|---" * 8 + "|"

# signoff sim's words for one row: "row NAME, STATUS: WHAT"
ROW_LINE = re.compile(r"row (?P<name>\S+), (?P<status>not measured|(?:met|missed|measured)(?: on the schematic)?): (?P<said>.*)")
FIGURE = re.compile(
    r"(?P<value>\S+)(?: (?P<unit>.*?))? \((?P<limit>[^()]*)\) at (?P<where>.+?)"
    r"(?:; (?P<count>\d+) values from (?P<least>\S+) to (?P<greatest>\S+)(?:, (?P<outside>\d+) outside)?)?"
)
LIMIT = re.compile(r"no limit|at least \S+, at most \S+|at least \S+|at most \S+")


class BadRun(Exception):
    pass


@dataclasses.dataclass
class Verdict:
    """What signoff sim said about one row in one run."""

    row: str
    status: str
    line: str
    value: float = math.nan
    unit: str = ""
    limit: str = ""
    where: str = ""
    count: int = 1
    outside: int = 0
    least: str = ""
    greatest: str = ""
    worst: str = ""

    @property
    def word(self):
        """met, missed, measured or not measured."""
        return self.status.removesuffix(" on the schematic")

    @property
    def setting(self):
        return self.where.partition(" ")[2]


def read_text(path):
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BadRun(f"can't read {path}: {error}") from error


def load_config(path):
    """(the file's own corners, every row and bench of it and its includes)."""
    def read(file):
        try:
            with open(file, "rb") as handle:
                return tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise BadRun(f"can't read {file}: {error}") from error

    top = read(path)
    rows, benches = [], []
    pending = [top]
    while pending:
        data = pending.pop(0)
        rows += data.get("spec", [])
        benches += [bench["name"] for bench in data.get("bench", [])]
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            pending.append(read(name))
    corners = top.get("corner", [])
    if not corners:
        raise BadRun(f"{path} defines no corner")
    return corners, rows, benches


def expected_rows(rows, bench):
    # rows with samples are left out by --samples 0
    return [row for row in rows if row["figure"].split(".")[0] == bench and "samples" not in row]


def read_log(path):
    """(command, exit status, lines) of a bench's log, as the Makefile writes it."""
    if not path.is_file():
        raise BadRun(f"{path} is missing")
    lines = read_text(path).splitlines()
    if not lines or not lines[0].startswith("$ "):
        raise BadRun(f"{path}: the first line is not the command")
    status = re.fullmatch(r"exit status (\d+)", lines[-1]) if len(lines) > 1 else None
    if not status:
        raise BadRun(f"{path}: the last line is not the exit status")
    return lines[0][2:], int(status.group(1)), lines[1:-1]


def read_verdicts(path, lines, rows, corner):
    """[Verdict] of the log's row lines, in the log's order."""
    known = [row["name"] for row in rows]
    verdicts = []
    for line in lines:
        if not line.startswith("row "):
            continue
        match = ROW_LINE.fullmatch(line)
        if not match:
            raise BadRun(f"{path}: can't read the row line {line!r}")
        name, status = match["name"], match["status"]
        if name not in known:
            raise BadRun(f"{path}: row {name!r} is not a row of this bench")
        if any(verdict.row == name for verdict in verdicts):
            raise BadRun(f"{path}: row {name} has two row lines")
        verdict = Verdict(name, status, line)
        if status != "not measured":
            figure = FIGURE.fullmatch(match["said"])
            try:
                value = float(figure["value"]) if figure else math.nan
            except ValueError:
                value = math.nan
            if not math.isfinite(value) or not LIMIT.fullmatch(figure["limit"]):
                raise BadRun(f"{path}: can't read the row line {line!r}")
            if figure["where"].split(" ")[0] != corner:
                raise BadRun(f"{path}: row {name} is at {figure['where']}, not at the crossing of this run")
            verdict.value, verdict.unit, verdict.limit, verdict.where = value, figure["unit"] or "", figure["limit"], figure["where"]
            if figure["count"]:
                verdict.count, verdict.outside = int(figure["count"]), int(figure["outside"] or 0)
                verdict.least, verdict.greatest = figure["least"], figure["greatest"]
        verdicts.append(verdict)
    return verdicts


def rounded_from(short, value):
    """Whether short is value to fewer digits."""
    try:
        digits = decimal.Decimal(short)
    except decimal.InvalidOperation:
        return False
    if not digits.is_finite():
        return False
    return abs(float(digits) - value) <= 0.5 * 10.0 ** digits.as_tuple().exponent * (1 + 1e-9)


def check_table(path, verdicts, rows):
    """Compare table.md with the log's verdicts, line by line, and take its Limit and Worst."""
    lines = read_text(path).splitlines()
    if lines[:2] != [TABLE_HEADER, TABLE_RULE]:
        raise BadRun(f"{path}: the header is not {TABLE_HEADER}")
    if len(lines) - 2 != len(verdicts):
        raise BadRun(f"{path} and the log hold {len(lines) - 2} and {len(verdicts)} rows")
    by_name = {row["name"]: row for row in rows}
    for number, (line, verdict) in enumerate(zip(lines[2:], verdicts), start=3):
        cells = re.split(r"(?<!\\)\|", line)
        if len(cells) != 10 or cells[0] or cells[-1]:
            raise BadRun(f"{path} line {number}: not 8 cells")
        text, limit, worst, unit, where, least, greatest, status = [cell.strip().replace("\\|", "|") for cell in cells[1:-1]]
        row = by_name[verdict.row]
        stretch = row.get("stretch", False)
        differ = []
        if text != (row.get("about") or row["name"]):
            differ.append(f"row {text!r}")
        if status != verdict.status + " (stretch)" * stretch:
            differ.append(f"status {status!r}")
        if not LIMIT.fullmatch(limit) or verdict.limit and limit != verdict.limit:
            differ.append(f"limit {limit!r}")
        if verdict.word == "not measured":
            if worst or where or least or greatest:
                differ.append(f"a value {worst!r} at {where!r}")
        else:
            if not rounded_from(worst, verdict.value):
                differ.append(f"worst {worst!r}")
            if unit != verdict.unit:
                differ.append(f"unit {unit!r}")
            if where != verdict.where:
                differ.append(f"where {where!r}")
            if (least, greatest) != ((verdict.least, verdict.greatest) if verdict.count > 1 else (worst, worst)):
                differ.append(f"least {least!r} and greatest {greatest!r}")
        if differ:
            raise BadRun(f"{path} line {number} disagrees with the log's {verdict.line!r}: {', '.join(differ)}")
        verdict.limit, verdict.worst = limit, worst


def reason(lines, bench, corner, row):
    """What the log says about a run that left no figure."""
    figures = re.compile(r"\w+=\S+(, \w+=\S+)*")
    for line in lines:
        match = re.match(rf"{re.escape(bench)} {re.escape(corner)}( \S+=\S+)*: (.*)", line)
        if match and not figures.fullmatch(match.group(2)):
            return match.group(2)
    for line in lines:
        if line.startswith(f"row {row}, ") and corner in line:
            return line
    return None


def collect(out, benches, corners, rows):
    """Figures, misses and runs with no figure, as signoff sim reported them in the log and table.md of every testbench at every crossing."""
    names = [corner["name"] for corner in corners]
    columns, misses, missing, runs = [], [], [], []
    for bench in benches:
        bench_rows = expected_rows(rows, bench)
        if not bench_rows:
            raise BadRun(f"no row of the configuration judges bench {bench}")
        said, logs = {}, {}
        for corner in names:
            log = out / bench / f"{corner}.log"
            command, status, lines = read_log(log)
            runs.append((bench, corner, command, status, log))
            logs[corner] = (status, lines, log)
            verdicts = read_verdicts(log, lines, bench_rows, corner)
            absent = [row["name"] for row in bench_rows if not any(verdict.row == row["name"] for verdict in verdicts)]
            # signoff prints a line for every row, or none when it stopped early
            if absent and (verdicts or status == 0):
                raise BadRun(f"{log} has no row line for {plural('row', absent)}" + ", though signoff sim exited with status 0" * (status == 0))
            table = out / bench / corner / "spec" / "table.md"
            if table.is_file():
                check_table(table, verdicts, bench_rows)
            elif verdicts:
                raise BadRun(f"{table} is missing, though {log} has row lines")
            said[corner] = {verdict.row: verdict for verdict in verdicts}

        # one column per figure, several rows may judge it
        gaps = {}
        for figure in dict.fromkeys(row["figure"] for row in bench_rows):
            judges = [row for row in bench_rows if row["figure"] == figure]
            column = {"figure": figure, "rows": judges, "limits": {}, "cells": {}, "settings": set(), "unit": ""}
            for corner in names:
                verdicts = said[corner]
                for row in judges:
                    if row["name"] in verdicts:
                        column["limits"].setdefault(row["name"], {})[verdicts[row["name"]].limit] = None
                measured = [(row, verdicts[row["name"]]) for row in judges if row["name"] in verdicts and verdicts[row["name"]].word != "not measured"]
                absent = [row["name"] for row in judges if not any(found is row for found, _ in measured)]
                if absent:
                    gaps.setdefault(corner, []).extend(absent)
                if not measured:
                    continue
                missed = [(row, verdict) for row, verdict in measured if verdict.word == "missed"]
                misses += [(corner, bench, figure, row, verdict) for row, verdict in missed]

                # the value of the row that missed, else of the first binding row
                binding = [pair for pair in missed if not pair[0].get("stretch")]
                stretch = [pair for pair in missed if pair[0].get("stretch")]
                plain = [pair for pair in measured if not pair[0].get("stretch")]
                shown = (binding or stretch or plain or measured)[0][1]
                mark = "miss" if binding else "stretch" if stretch else ""
                column["cells"][corner] = (float(shown.worst), mark)
                column["settings"] |= {verdict.setting for _, verdict in measured if verdict.setting}
                column["unit"] = shown.unit
            columns.append(column)

        # a failed sim must show up as a miss or a missing figure
        for corner in names:
            status, lines, log = logs[corner]
            if corner in gaps:
                why = reason(lines, bench, corner, gaps[corner][0])
                said_line = f"The log says: {why}" if why else f"The log ends with: {lines[-1] if lines else 'nothing'}"
                missing.append((corner, bench, f"no figure for {plural('row', gaps[corner])}. {said_line}"))
            elif status and not any(miss[:2] == (corner, bench) and not miss[3].get("stretch") for miss in misses):
                missing.append((corner, bench, f"signoff sim exited with status {status}, though every row has its figures and none missed (see {log})."))
    return columns, misses, missing, runs


def dac_core_source(out, benches, corners):
    """Testbenches that simulated the DAC core from its extraction at every crossing, and those that did not."""
    extracted, schematic = [], []
    for bench in benches:
        sources = set()
        for corner in corners:
            netlists = out / bench / corner["name"] / "netlists"
            drawn = netlists / "dac_core.spice"
            if drawn.is_file() and "extracted" in read_text(drawn).split("\n", 1)[0]:
                sources.add("extracted")
            elif (netlists / "dac_core.schematic.spice").is_file() or drawn.is_file():
                sources.add("schematic")
        if sources == {"extracted"}:
            extracted.append(bench)
        elif sources:
            schematic.append(bench)
    return extracted, schematic


def patterns(runs):
    """The commands that ran, with the testbench and crossing as placeholders, and the testbenches of each."""
    found = {}
    for bench, corner, command, _, _ in runs:
        words = []
        for word in command.split():
            if word == bench:
                word = "BENCH"
            elif word == corner:
                word = "CORNER"
            words.append(word.replace(f"{bench}/{corner}", "BENCH/CORNER"))
        found.setdefault(" ".join(words), [])
        if bench not in found[" ".join(words)]:
            found[" ".join(words)].append(bench)
    return found


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise BadRun(f"git can't name the commit: {error}") from error
    return f"commit {head}" + (" with uncommitted changes" if changes else "")


def plural(word, names):
    listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    if len(names) == 1:
        return f"{word} {listed}"
    return f"{word}{'es' if word.endswith('ch') else 's'} {listed}"


def number(value):
    return f"{value:.4g}"


def quantity(text, unit):
    return f"{number(float(text))} {unit}".strip()


def paragraph(*sentences):
    return textwrap.wrap(" ".join(sentences), 79, break_on_hyphens=False, break_long_words=False) + [""]


def item(sentence):
    return textwrap.wrap(sentence, 79, initial_indent="- ", subsequent_indent="  ", break_on_hyphens=False, break_long_words=False)


def list_table(header, body, indent="   "):
    lines = [".. list-table::", f"{indent}:header-rows: {len(header)}", ""]
    for row in header + body:
        lines.append(f"{indent}* - {row[0]}")
        lines += [f"{indent}  - {cell}" for cell in row[1:]]
    return lines + [""]


def passives(corner):
    settings = {corner.get(key, "typical") for key in ("res", "cap")}
    return settings.pop() if len(settings) == 1 else f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"


def write_doc(path, corners, columns, misses, missing, runs, source, made_on, date, left_out):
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
        [["Crossing", "Transistors", "vdd (V)", "Temperature (C)", "rsil and cap_cmim"]],
        [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passives(corner)] for corner in corners],
    )

    # results
    text += ["Results", "-------", ""]
    text += paragraph(
        "Every column is a figure that a row of the sign-off configuration judges,",
        "with the row's limit, in signoff's words, under its name. A figure marked",
        "(miss) is one that signoff sim reports missed by a row that gates, and one",
        "marked (stretch) is missed only by a stretch row, which gates nothing.",
        "Where a testbench prints a figure several times, the table shows the one",
        "that signoff names as the worst. A dash stands for a run that gave no figure.",
    )
    header = [["Crossing"] + [column["figure"] + (f" ({column['unit']})" if column["unit"] else "") for column in columns]]
    limits = []
    for column in columns:
        # signoff's limit text has commas of its own
        parts = [limit + " (stretch)" * bool(row.get("stretch")) for row in column["rows"] for limit in column["limits"].get(row["name"], {})]
        setting = ", ".join(sorted(column["settings"]))
        limits.append(("; ".join(dict.fromkeys(parts)) or "-") + (f" at {setting}" if setting else ""))
    header.append(["limit"] + limits)
    body = []
    for name in names:
        cells = []
        for column in columns:
            if name in column["cells"]:
                value, mark = column["cells"][name]
                cells.append(number(value) + (f" ({mark})" if mark else ""))
            else:
                cells.append("-")
        body.append([name] + cells)
    text += list_table(header, body)

    # provenance
    extracted, schematic = source
    text += ["How the figures were made", "-------------------------", ""]
    text += paragraph(
        f"The figures come from ``make crossings``, run on {date} at {made_on}.",
        "It ran one ``signoff sim`` for each testbench at each crossing, so that a run that",
        "fails leaves the figures of the others in their own ``values.csv``. BENCH and CORNER",
        "stand for the testbench and the crossing:",
    )
    for command, benches in patterns(runs).items():
        text += paragraph(f"For the {plural('testbench', benches)}:")
        text += ["::", "", f"   {command}", ""]
    sentences = []
    if extracted:
        sentences.append(f"The DAC core is simulated from its extracted layout (Magic, capacitance only) in the {plural('testbench', extracted)}.")
    if schematic:
        sentences.append(f"The DAC core is simulated from its schematic in the {plural('testbench', schematic)}.")
    sentences.append("Every other block is simulated from its schematic.")
    if left_out:
        sentences.append(f"No crossing is run with mismatch samples, so the {plural('row', left_out)} {'is' if len(left_out) == 1 else 'are'} not judged here.")
    bound = [row["name"] for column in columns for row in column["rows"] if row.get("corners")]
    if bound:
        sentences.append(f"The {plural('row', bound)} {'binds' if len(bound) == 1 else 'bind'} only at the corners named in the specification, so at the crossings these figures are for comparison.")
    text += paragraph(*sentences)

    # misses
    text += ["Misses and runs with no figure", "------------------------------", ""]
    if not misses and not missing:
        text += paragraph("Every run gave its figures, and signoff sim reports no row missed.")
    for corner, bench, figure, row, verdict in misses:
        kind = "a stretch row, which gates nothing" if row.get("stretch") else "missed"
        where = f" at {verdict.setting}" if verdict.setting else ""
        spread = f", {verdict.outside} of {verdict.count} values outside" if verdict.count > 1 else ""
        text += item(f"{corner}, {bench} testbench: {figure} is {quantity(verdict.worst, verdict.unit)}{where}, "
                     f"against {' '.join(filter(None, [verdict.limit, verdict.unit]))} (row {row['name']}, {kind}{spread}).")
    for corner, bench, what in missing:
        text += item(f"{corner}, {bench} testbench: {what}")
    pathlib.Path(path).write_text("\n".join(text).rstrip("\n") + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="folder with BENCH/CORNER/, the run folder, and BENCH/CORNER.log for each testbench and crossing")
    parser.add_argument("benches", nargs="+", help="testbenches, in the table's order")
    parser.add_argument("--config", default="crossings/verapulse.toml")
    parser.add_argument("--doc", default="doc/crossings.rst")
    args = parser.parse_args(argv)

    out = pathlib.Path(args.out)
    try:
        corners, rows, known = load_config(args.config)
        unknown = [bench for bench in args.benches if bench not in known]
        if unknown:
            raise BadRun(f"no such testbench in {args.config}: {', '.join(unknown)}")
        columns, misses, missing, runs = collect(out, args.benches, corners, rows)
        source = dac_core_source(out, args.benches, corners)
        made_on = commit()
        date = datetime.datetime.fromtimestamp(max(log.stat().st_mtime for *_, log in runs)).date().isoformat()
    except BadRun as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    left_out = [row["name"] for row in rows if "samples" in row and row["figure"].split(".")[0] in args.benches]
    write_doc(args.doc, corners, columns, misses, missing, runs, source, made_on, date, left_out)
    for corner, bench, figure, row, verdict in misses:
        print(f"miss: {corner} {figure} = {quantity(verdict.worst, verdict.unit)} ({row['name']}: {verdict.limit})")
    for corner, bench, what in missing:
        print(f"error: {corner}, {bench}: {what}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
