"""Write doc/linearity.rst and doc/linearity.png from the linearity runs under build/linearity."""

import argparse
import datetime
import io
import itertools
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
from PIL import Image  # noqa: E402
from PIL.PngImagePlugin import PngInfo  # noqa: E402

from model import bench, linearity, simulate  # noqa: E402
from model.linearity import BadRecord  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNER_ORDER = ("tt", "slow", "fast")
PARAMETERS = ("vdd_v", "vcm_v", "photodiode_shunt_ohm", "dac1_on_a", "dac1_off_a")
COLOURS = ("tab:blue", "tab:red", "tab:green", "tab:orange", "tab:purple", "tab:brown")


@dataclass
class Run:
    corner: str
    folder: Path
    density: list
    sndr: list
    figures: dict
    date: str
    setting: dict = field(default_factory=dict)
    dac_core: str = "schematic"
    parameters: dict = field(default_factory=dict)


def run_folder(build, corner):
    """signoff sim's run folder of one corner: OUT/spec/BENCH/CORNER."""
    return Path(build) / corner / "spec" / "linearity" / corner


def corners(build):
    """Corners with a run folder under build, tt, slow and fast first."""
    build = Path(build)
    if not build.is_dir():
        raise BadRecord(f"{build} does not exist")
    present = [folder.name for folder in build.iterdir() if run_folder(build, folder.name).is_dir()]
    if not present:
        raise BadRecord(f"{build} holds no run folder CORNER/spec/linearity/CORNER")
    return [name for name in CORNER_ORDER if name in present] + sorted(set(present) - set(CORNER_ORDER))


def read_setting(path):
    """Transistor and passive corners, temperature and supply from a run's header.spice."""
    path = Path(path)
    if not path.is_file():
        raise BadRecord(f"{path} does not exist")
    text = path.read_text()
    patterns = {
        "transistors": r"cornerMOSlv\.lib\s+mos_(\w+)",
        "resistors": r"cornerRES\.lib\s+res_(\w+)",
        "capacitors": r"cornerCAP\.lib\s+cap_(\w+)",
        "temp": r"^\.temp\s+(\S+)",
        "vdd": r"^\.param\s+vdd\s*=\s*(\S+)",
    }
    setting = {}
    for name, pattern in patterns.items():
        match = re.search(pattern, text, re.M | re.I)
        if not match:
            raise BadRecord(f"{path} does not give the {name}")
        setting[name] = match.group(1)
    return setting


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise BadRecord(f"{path} does not exist")
    try:
        values = simulate.read_params(path)
    except simulate.ModelError as error:
        raise BadRecord(str(error)) from None
    if missing := [name for name in PARAMETERS if name not in values]:
        raise BadRecord(f"{path} has no {', '.join(missing)}")
    if values["photodiode_shunt_ohm"] <= 0 or values["dac1_on_a"] <= values["dac1_off_a"]:
        raise BadRecord(f"{path} has no usable shunt or DAC1 current")
    return values


def shunt_a(values):
    return (values["vdd_v"] - values["vcm_v"]) / values["photodiode_shunt_ohm"]


def line_pct(values, iin_ua):
    """Error of an ideal loop whose full scale is DAC1's current, with the shunt current added to the input."""
    iin = iin_ua * 1e-6
    share = (iin + shunt_a(values) - values["dac1_off_a"]) / (values["dac1_on_a"] - values["dac1_off_a"])
    return 100 * (share - iin / linearity.FULL_SCALE_A)


def off_line_pct(run, judged=linearity.JUDGED_UA):
    """Largest distance of the long window's error from line_pct over the judged inputs."""
    low, high = judged
    return max(abs(row["long_error_pct"] - line_pct(run.parameters, row["iin_ua"]))
               for row in run.density if low - 1e-9 <= row["iin_ua"] <= high + 1e-9)


def read_run(build, corner):
    folder = run_folder(build, corner)
    density = linearity.read_density(folder / "linearity.csv")
    sndr = linearity.read_sndr(folder / "sndr.csv")
    stamp = (folder / "linearity.csv").stat().st_mtime
    date = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).date().isoformat()
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise BadRecord(f"{cells} does not exist")
    extracted = re.search(r"^\*\s*dac_core, extracted", cells.read_text(), re.M)
    return Run(
        corner, folder, density, sndr, linearity.summary(density, sndr), date,
        read_setting(folder / "header.spice"), "extracted" if extracted else "schematic",
        read_parameters(folder / "model.params"),
    )


def read_runs(build):
    return [read_run(build, corner) for corner in corners(build)]


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# plot

def write_png(figure, path, source="model/linearity_record.py"):
    """The figure as a palette PNG, about a quarter of the size that matplotlib writes."""
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    pyplot.close(figure)
    buffer.seek(0)
    text = PngInfo()
    text.add_text("Comment", f"generated by {source}")
    Image.open(buffer).convert("RGB").quantize(256).save(path, format="PNG", optimize=True, pnginfo=text)


def plot_errors(runs, path, source="model/linearity_record.py"):
    """Density error against input for both windows of every run, about 800 x 500 pixels."""
    figure, axes = pyplot.subplots(figsize=(8, 5), dpi=100)
    for run, colour in zip(runs, itertools.cycle(COLOURS)):
        inputs = [row["iin_ua"] for row in run.density]
        for window, style in (("short", {"marker": "o", "markersize": 2.5, "linestyle": "none"}), ("long", {"linewidth": 1.2})):
            counted = linearity.WINDOWS[window][1]
            errors = [row[f"{window}_error_pct"] for row in run.density]
            axes.plot(inputs, errors, color=colour, label=f"{run.corner}, {counted} clocks", **style)
    for edge in linearity.JUDGED_UA:
        axes.axvline(edge, color="grey", linewidth=0.8, linestyle="--")
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xlim(0, 2)
    axes.set_xlabel("Input current (uA)")
    axes.set_ylabel("Density error (% of full scale)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, ncol=len(runs))
    write_png(figure, path, source)


# page

def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def listed(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def unclipped(run):
    return f"{run.figures['unclipped_low_ua']:.2f} to {run.figures['unclipped_high_ua']:.2f}"


def beyond(run):
    if "beyond_error_short_pct" not in run.figures:
        return "none clipped"
    return f"{run.figures['beyond_error_short_pct']:.3f} at {run.figures['beyond_error_short_at_ua']:.2f} uA"


def worst(runs, name, largest=True):
    choose = max if largest else min
    return choose(runs, key=lambda run: run.figures[name])


def page(runs, plot_name):
    names = listed(run.corner for run in runs)
    folders = ", ".join(shown(run.folder) for run in runs)
    dates = sorted({run.date for run in runs})
    cores = sorted({run.dac_core for run in runs})
    core_text = "from its extraction" if cores == ["extracted"] else "from its schematic" if cores == ["schematic"] else "from its extraction at some corners only"
    short_counted = linearity.WINDOWS["short"][1]
    long_counted = linearity.WINDOWS["long"][1]
    step_ua = linearity.STEP_A * 1e6
    seeds = listed(str(seed) for seed in bench.NOISE_SEEDS)
    low, high = linearity.JUDGED_UA

    lines = [
        f".. Generated by model/linearity_record.py from {folders}. Do not edit.",
        "",
        "Model linearity",
        "===============",
        "",
        f"The real-number model (model/dsm_model.sv) was run by signoff sim with model/linearity.toml at the "
        f"corners {names}, on {listed(dates)}. At each corner its parameters come from schematic simulations of the blocks at "
        f"that corner (model/params.py), with the DAC core simulated {core_text}. Two sweeps were run: the bit "
        "density against a DC input, and the SNDR against the amplitude of the specification's tone.",
        "",
    ]
    lines += table(
        ["Corner", "Transistors", "Resistors and capacitors", "Temperature (C)", "vdd (V)", "Run on"],
        [[run.corner, run.setting["transistors"], f"{run.setting['resistors']}, {run.setting['capacitors']}",
          run.setting["temp"], run.setting["vdd"], run.date] for run in runs],
    )

    # density
    lines += [
        "Density against a DC input",
        "--------------------------",
        "",
        f"The input is stepped from 0 to 2 uA in {step_ua:.2f} uA steps. Every step is one run, and both "
        "windows below are taken from that run. The steps take the model testbench's noise seeds "
        f"({seeds}) in turn, starting with seed {bench.NOISE_SEEDS[0]} at 0 uA. The error "
        "is the density less Iin / 2 uA, in percent of full scale.",
        "",
    ]
    lines += table(
        ["Window", "Settling clocks", "Counted clocks", "One count (%FS)"],
        [[name, settling, counted, f"{100 / counted:.4f}"] for name, (settling, counted) in linearity.WINDOWS.items()],
    )
    lines += [
        f"The worst error is taken over {low:g} to {high:g} uA. An input is clipped when either integrator "
        "reached its output limit in the model (the OTA's output range from its block simulation). The table "
        "gives the run of inputs around mid-scale in which neither clipped, and the largest error of the "
        f"{short_counted} clock window at the inputs outside it.",
        "",
        "Most of the error is a straight line. The photodiode shunt (vdd - vcm across its 100 MOhm) adds a "
        "current to the input, which reads as an offset, and DAC1's on current sets the full scale in place "
        "of 2 uA. The table gives both currents from the corner's parameters, and the largest distance of the "
        "long window's error from the line ``(Iin + Ishunt - Ioff) / (Ion - Ioff) - Iin / 2 uA`` that they set.",
        "",
    ]
    lines += table(
        ["Corner", f"Worst, {short_counted} clocks (%FS)", "At (uA)", f"Worst, {long_counted} clocks (%FS)",
         "At (uA)", "Shunt current (nA)", "DAC1 on current (uA)", "Off the line (%FS)", "Unclipped inputs (uA)",
         f"Beyond them, {short_counted} clocks (%FS)"],
        [[run.corner, f"{run.figures['density_error_short_pct']:.3f}", f"{run.figures['density_error_short_at_ua']:.2f}",
          f"{run.figures['density_error_long_pct']:.3f}", f"{run.figures['density_error_long_at_ua']:.2f}",
          f"{shunt_a(run.parameters) * 1e9:.2f}", f"{run.parameters['dac1_on_a'] * 1e6:.4f}",
          f"{off_line_pct(run):.3f}", unclipped(run), beyond(run)] for run in runs],
    )
    short_worst = worst(runs, "density_error_short_pct")
    long_worst = worst(runs, "density_error_long_pct")
    long_text = (f"{long_worst.figures['density_error_long_pct']:.3f} %FS at "
                 f"{long_worst.figures['density_error_long_at_ua']:.2f} uA over {long_counted} clocks")
    short_text = (f"{short_worst.figures['density_error_short_pct']:.3f} %FS at "
                  f"{short_worst.figures['density_error_short_at_ua']:.2f} uA over {short_counted} clocks")
    if long_worst.corner == short_worst.corner:
        worst_text = f"The worst corner is {long_worst.corner} for both windows, with {long_text} and {short_text}."
    else:
        worst_text = (f"The worst corner is {long_worst.corner} for the long window, with {long_text}, "
                      f"and {short_worst.corner} for the short one, with {short_text}.")
    lines += [
        worst_text,
        "",
        f".. figure:: {plot_name}",
        "",
        f"   Density error against the input. Dots are the {short_counted} clock window, lines the "
        f"{long_counted} clock window, and the dashed verticals bound the judged inputs.",
        "",
    ]

    # sndr
    lines += [
        "SNDR against tone amplitude",
        "---------------------------",
        "",
        f"The tone is placed at {bench.TONE_HZ} Hz on {bench.TONE_DC_A * 1e6:g} uA, and 0 dBFS is a 1 uA peak. "
        f"Every amplitude is run with the model testbench's {len(bench.NOISE_SEEDS)} noise seeds ({seeds}), each "
        f"with {bench.TONE_SETTLING} settling clocks and {bench.TONE_CLOCKS} counted clocks, so the 0.9 uA point "
        f"repeats that testbench's figures. The SNDR is measured by measure/sndr.py over {bench.BAND_HZ[0]} Hz to "
        f"{bench.BAND_HZ[1]} Hz, and each cell gives the lowest over the seeds and, after the slash, the power mean "
        "(the SNDR of the mean noise and distortion power). A point at which a seed's measurement fails is kept "
        "with its reason, and (clipped) marks a point at which either integrator reached its output limit.",
        "",
    ]
    points = {run.corner: linearity.by_amplitude(run.sndr) for run in runs}
    amplitudes = [point["peak_ua"] for point in points[runs[0].corner]]
    for run in runs:
        if [point["peak_ua"] for point in points[run.corner]] != amplitudes:
            raise BadRecord(f"{run.corner} has not the same tone amplitudes as {runs[0].corner}")
    failures = []
    rows = []
    for index, point in enumerate(points[runs[0].corner]):
        row = [f"{point['peak_ua']:.4g}", f"{point['amplitude_dbfs']:.1f}"]
        for run in runs:
            other = points[run.corner][index]
            if other["failure"]:
                failures.append(f"{run.corner} at {point['peak_ua']:.4g} uA, {other['failure']}")
                row.append("failed")
            else:
                row.append(f"{other['lowest_db']:.1f} / {other['mean_db']:.1f}" + (" (clipped)" if other["overload"] else ""))
        rows.append(row)
    lines += table(["Peak (uA)", "Level (dBFS)", *(f"SNDR {run.corner} (dB)" for run in runs)], rows)
    if failures:
        lines += ["The failed points and their reasons are:", ""]
        lines += [f"* {failure}" for failure in failures] + [""]
    low_sndr = worst(runs, "sndr_0p9ua_db", largest=False)
    best = max(runs, key=lambda run: run.figures["peak_sndr_db"])
    lines += [
        f"At 0.9 uA peak the lowest SNDR is {low_sndr.figures['sndr_0p9ua_db']:.1f} dB, at {low_sndr.corner}, "
        f"where the power mean is {low_sndr.figures['sndr_0p9ua_mean_db']:.1f} dB. "
        f"The highest power mean of any point is {best.figures['peak_sndr_db']:.1f} dB, at {best.corner} and "
        f"{best.figures['peak_sndr_at_ua']:.4g} uA peak.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build/linearity", help="folder holding CORNER/spec/linearity/CORNER")
    parser.add_argument("--page", default="doc/linearity.rst")
    parser.add_argument("--plot", default="doc/linearity.png")
    args = parser.parse_args(argv)
    try:
        runs = read_runs(args.build)
        text = page(runs, os.path.relpath(Path(args.plot).resolve(), Path(args.page).resolve().parent))
        plot_errors(runs, args.plot)
        Path(args.page).write_text(text)
    except (BadRecord, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for run in runs:
        for name, value in run.figures.items():
            print(f"{run.corner} {name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
