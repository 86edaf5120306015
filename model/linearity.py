"""Bit density against a DC input and SNDR against tone amplitude, from the model at signoff's corner."""

import argparse
import csv
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure import density, sndr
from measure.waveform import BadWaveform
from model import bench, noise, params, simulate

FULL_SCALE_A = 2e-6
PROCESSES = 2

# DC sweep, 0 to 2 uA in 0.02 uA steps
STEPS = 101
STEP_A = 0.02e-6
WINDOWS = {
    "short": (density.SETTLING_CLOCKS, density.COUNTED_CLOCKS),
    "long": (1024, 16384),
}
JUDGED_UA = (0.1, 1.9)

# tone amplitudes, 0 dBFS is 1 uA peak
LEVELS_DBFS = (-80, -70, -60, -50, -40, -30, -20, -10, -6, -3)
PEAKS_A = tuple(1e-6 * 10 ** (level / 20) for level in LEVELS_DBFS) + (0.9e-6, 0.95e-6, 1.0e-6)
REPORTED_PEAK_UA = 0.9

# The model prints its state ranges to 7 digits, so a state within this of an
# output limit is taken as clipped.
CLIP_TOLERANCE_V = 1e-6

STATE_FIELDS = ("v1_min_v", "v1_max_v", "v2_min_v", "v2_max_v", "clipped_substeps", "overload")
DENSITY_FIELDS = (
    "iin_ua", "seed", "short_density", "short_error_pct", "long_density", "long_error_pct", *STATE_FIELDS,
)
SNDR_FIELDS = (
    "peak_ua", "amplitude_dbfs", "seed", "sndr_db", "signal_dbfs", "noise_dbfs",
    "worst_harmonic", "worst_harmonic_dbc", *STATE_FIELDS, "failure",
)
NEEDED = ("period_s", "x1_min_v", "x1_max_v", "x2_min_v", "x2_max_v", "noise_white_a2_per_hz", "noise_flicker_a2")
SNDR_FIGURES = ("sndr_db", "signal_dbfs", "noise_dbfs", "worst_harmonic", "worst_harmonic_dbc")


class BadRecord(ValueError):
    """A results file is missing, garbled, or lacks what the summary needs."""


def overload(ranges, found):
    """1 when x1 or x2 reached one of its output limits during the run."""
    return int(any(ranges[f"v{k}_min_v"] <= found[f"x{k}_min_v"] + CLIP_TOLERANCE_V
                   or ranges[f"v{k}_max_v"] >= found[f"x{k}_max_v"] - CLIP_TOLERANCE_V for k in (1, 2)))


def state_columns(ranges, found):
    columns = {name: f"{ranges[name]:.6e}" for name in ("v1_min_v", "v1_max_v", "v2_min_v", "v2_max_v")}
    columns["clipped_substeps"] = str(int(ranges["clipped_substeps"]))
    columns["overload"] = str(overload(ranges, found))
    return columns


def dc_point(binary, parameter_file, found, folder, step, clock_delay, release):
    """One DC input, both windows taken from one run."""
    iin = step * STEP_A
    seed = bench.NOISE_SEEDS[step % len(bench.NOISE_SEEDS)]
    clocks = max(settling + counted for settling, counted in WINDOWS.values())
    noise_file = folder / f"noise_{step:03d}.txt"
    noise.write_sequence(noise_file, found["noise_white_a2_per_hz"], found["noise_flicker_a2"], clocks, found["period_s"], seed)
    bits, ranges = simulate.run_detailed(
        binary, parameter_file, noise_file, folder / f"step_{step:03d}.txt",
        iin_dc_a=iin, clocks=clocks, clock_delay_s=clock_delay, release_s=release,
    )
    # the seed remakes the noise, so only the bits are kept
    noise_file.unlink()

    row = {"iin_ua": f"{iin * 1e6:.2f}", "seed": str(seed)}
    for name, (settling, counted) in WINDOWS.items():
        share = sum(bits[settling:settling + counted]) / counted
        row[f"{name}_density"] = f"{share:.8f}"
        row[f"{name}_error_pct"] = f"{100 * (share - iin / FULL_SCALE_A):.6f}"
    row.update(state_columns(ranges, found))
    return row


def tone_point(binary, parameter_file, found, folder, index, peak, seed):
    """One tone amplitude and noise seed; a measurement that fails is kept with its message."""
    clocks = bench.TONE_SETTLING + bench.TONE_CLOCKS
    noise_file = folder / f"noise_{index:02d}_{seed}.txt"
    noise.write_sequence(noise_file, found["noise_white_a2_per_hz"], found["noise_flicker_a2"], clocks, found["period_s"], seed)
    bits, ranges = simulate.run_detailed(
        binary, parameter_file, noise_file, folder / f"point_{index:02d}_{seed}.txt",
        iin_dc_a=bench.TONE_DC_A, iin_peak_a=peak, iin_hz=bench.TONE_HZ, clocks=clocks,
        clock_delay_s=found["period_s"] / 2, release_s=found["period_s"],
    )
    noise_file.unlink()

    row = {name: "" for name in SNDR_FIELDS}
    row.update(peak_ua=f"{peak * 1e6:.6g}", amplitude_dbfs=f"{20 * math.log10(peak / 1e-6):.3f}", seed=str(seed))
    row.update(state_columns(ranges, found))
    samples = [2 * bit - 1 for bit in bits[bench.TONE_SETTLING:]]
    try:
        result = sndr.figures(samples, 1 / found["period_s"], bench.TONE_HZ, bench.BAND_HZ)
    except BadWaveform as error:
        row["failure"] = str(error)
        return row
    for name in SNDR_FIGURES:
        if name in result:
            row[name] = str(result[name]) if name == "worst_harmonic" else f"{result[name]:.4f}"
    return row


def write_rows(path, fields, rows, corner):
    with open(path, "w", newline="") as file:
        file.write(f"# written by model/linearity.py at corner {corner}\n")
        writer = csv.DictWriter(file, fieldnames=fields, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


# reading back

def read_rows(path, fields):
    """Rows of a results file as dicts of text; the header must hold exactly fields."""
    path = Path(path)
    if not path.is_file():
        raise BadRecord(f"{path} does not exist")
    lines = [line for line in path.read_text(errors="replace").splitlines() if not line.startswith("#")]
    rows = list(csv.reader(lines))
    if not rows:
        raise BadRecord(f"{path} is empty")
    if tuple(rows[0]) != tuple(fields):
        raise BadRecord(f"{path} has the columns {', '.join(rows[0])}, not {', '.join(fields)}")
    if len(rows) < 2:
        raise BadRecord(f"{path} holds no results")
    found = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(fields):
            raise BadRecord(f"{path} row {number} has {len(row)} fields, not {len(fields)}")
        found.append(dict(zip(fields, row)))
    return found


def number(path, row, name, blank=False):
    text = row[name].strip()
    if blank and not text:
        return None
    try:
        value = float(text)
    except ValueError:
        raise BadRecord(f"{path}: {name} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise BadRecord(f"{path}: {name} is {text}")
    return value


def flag(path, row, name):
    if row[name] not in ("0", "1"):
        raise BadRecord(f"{path}: {name} is {row[name]!r}, not 0 or 1")
    return row[name] == "1"


def read_density(path):
    """Rows of linearity.csv with numbers in place of text, in rising input."""
    rows = []
    for row in read_rows(path, DENSITY_FIELDS):
        values = {name: number(path, row, name) for name in DENSITY_FIELDS if name != "overload"}
        values["overload"] = flag(path, row, "overload")
        rows.append(values)
    inputs = [row["iin_ua"] for row in rows]
    if any(later <= earlier for earlier, later in zip(inputs, inputs[1:])):
        raise BadRecord(f"{path}: the inputs do not rise")
    return rows


def read_sndr(path):
    """Rows of sndr.csv; a failed point has a failure message and no figures."""
    rows = []
    for row in read_rows(path, SNDR_FIELDS):
        values = {name: number(path, row, name) for name in ("peak_ua", "amplitude_dbfs", "seed", *STATE_FIELDS[:-1])}
        values["overload"] = flag(path, row, "overload")
        values["failure"] = row["failure"].strip()
        for name in SNDR_FIGURES:
            values[name] = number(path, row, name, blank=True)
        if values["failure"] and values["sndr_db"] is not None:
            raise BadRecord(f"{path}: the point at {row['peak_ua']} uA has both a failure and an SNDR")
        if not values["failure"] and any(values[name] is None for name in ("sndr_db", "signal_dbfs", "noise_dbfs")):
            raise BadRecord(f"{path}: the point at {row['peak_ua']} uA has neither a failure nor its figures")
        rows.append(values)
    return rows


def worst_error(rows, window, judged=JUDGED_UA):
    """(largest |error| in %FS, its input in uA) over the judged inputs."""
    low, high = judged
    inside = [row for row in rows if low - 1e-9 <= row["iin_ua"] <= high + 1e-9]
    if not inside:
        raise BadRecord(f"no input lies from {low:g} to {high:g} uA")
    worst = max(inside, key=lambda row: abs(row[f"{window}_error_pct"]))
    return abs(worst[f"{window}_error_pct"]), worst["iin_ua"]


def unclipped_range(rows):
    """(lowest, highest) input in uA of the run of inputs around mid-scale in which neither integrator clipped."""
    middle = min(range(len(rows)), key=lambda index: abs(rows[index]["iin_ua"] - 1.0))
    if rows[middle]["overload"]:
        raise BadRecord(f"an integrator clipped at {rows[middle]['iin_ua']:g} uA, mid-scale")
    low = high = middle
    while low > 0 and not rows[low - 1]["overload"]:
        low -= 1
    while high < len(rows) - 1 and not rows[high + 1]["overload"]:
        high += 1
    return rows[low]["iin_ua"], rows[high]["iin_ua"]


def by_amplitude(sndr_rows):
    """One point per tone amplitude over its seeds: lowest and power-mean SNDR, or the failures of its seeds."""
    points = {}
    for row in sndr_rows:
        points.setdefault(row["peak_ua"], []).append(row)
    summaries = []
    for peak, rows in points.items():
        seeds = [row["seed"] for row in rows]
        if len(set(seeds)) != len(seeds):
            raise BadRecord(f"the tone point at {peak:g} uA repeats a seed")
        point = {"peak_ua": peak, "amplitude_dbfs": rows[0]["amplitude_dbfs"], "seeds": len(rows),
                 "overload": any(row["overload"] for row in rows),
                 "failure": "; ".join(f"seed {row['seed']:g}: {row['failure']}" for row in rows if row["failure"])}
        if not point["failure"]:
            spread = sndr.over_seeds(rows)
            point.update(lowest_db=spread["lowest_db"], mean_db=spread["mean_db"])
        summaries.append(point)
    return summaries


def summary(density_rows, sndr_rows):
    """The figures printed at the end of a run and shown in the record."""
    figures = {}
    for window in WINDOWS:
        figures[f"density_error_{window}_pct"], figures[f"density_error_{window}_at_ua"] = worst_error(density_rows, window)
    figures["overloaded_inputs"] = sum(row["overload"] for row in density_rows)
    low, high = unclipped_range(density_rows)
    figures["unclipped_low_ua"], figures["unclipped_high_ua"] = low, high
    beyond = [row for row in density_rows if not low - 1e-9 <= row["iin_ua"] <= high + 1e-9]
    if beyond:
        worst = max(beyond, key=lambda row: abs(row["short_error_pct"]))
        figures["beyond_error_short_pct"] = abs(worst["short_error_pct"])
        figures["beyond_error_short_at_ua"] = worst["iin_ua"]

    points = by_amplitude(sndr_rows)
    measured = [point for point in points if not point["failure"]]
    if not measured:
        raise BadRecord("every tone point failed")
    best = max(measured, key=lambda point: point["mean_db"])
    figures["peak_sndr_db"] = best["mean_db"]
    figures["peak_sndr_at_ua"] = best["peak_ua"]
    reported = [point for point in points if abs(point["peak_ua"] - REPORTED_PEAK_UA) < 1e-9]
    if len(reported) != 1:
        raise BadRecord(f"{len(reported)} tone points at {REPORTED_PEAK_UA} uA peak, not one")
    if reported[0]["failure"]:
        raise BadRecord(f"the tone point at {REPORTED_PEAK_UA} uA peak failed: {reported[0]['failure']}")
    figures["sndr_0p9ua_db"] = reported[0]["lowest_db"]
    figures["sndr_0p9ua_mean_db"] = reported[0]["mean_db"]
    figures["failed_tone_points"] = len(points) - len(measured)
    return figures


def gather(runs):
    """Results in order; the first failure cancels the runs not started yet."""
    try:
        return [run.result() for run in runs]
    except BaseException:
        for run in runs:
            run.cancel()
        raise


def sweep(folder, parameter_file, found, corner):
    """Both sweeps into folder, then their summary."""
    binary = simulate.compile_model(folder / "verilator")

    # clock start and reset release of the density testbench
    clock_delay = bench.deck_value(bench.DENSITY_DECK, "tclock")
    release = bench.deck_value(bench.DENSITY_DECK, "trelease")
    dc_folder = folder / "dc"
    tone_folder = folder / "tone"
    dc_folder.mkdir(parents=True, exist_ok=True)
    tone_folder.mkdir(parents=True, exist_ok=True)

    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        dc_rows = gather([pool.submit(dc_point, binary, parameter_file, found, dc_folder, step, clock_delay, release) for step in range(STEPS)])
        tone_rows = gather([pool.submit(tone_point, binary, parameter_file, found, tone_folder, index, peak, seed)
                            for index, peak in enumerate(PEAKS_A) for seed in bench.NOISE_SEEDS])

    write_rows(folder / "linearity.csv", DENSITY_FIELDS, dc_rows, corner)
    write_rows(folder / "sndr.csv", SNDR_FIELDS, tone_rows, corner)
    return summary(read_density(folder / "linearity.csv"), read_sndr(folder / "sndr.csv"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="model parameter file to use in place of block simulations")
    parser.add_argument("--folder", help="run folder with --params (under signoff: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if bool(args.params) != bool(args.folder):
        parser.error("--params and --folder go together")
    try:
        if args.params:
            folder = Path(args.folder)
            folder.mkdir(parents=True, exist_ok=True)
            parameter_file = Path(args.params).resolve()
            found = simulate.read_params(parameter_file)
            if missing := [name for name in NEEDED if name not in found]:
                raise BadRecord(f"{args.params} has no {', '.join(missing)}")
            corner = f"none (parameters from {args.params})"
        else:
            folder, header, netlist, vdd = params.environment()
            parameter_file, found = params.corner_parameters(folder, header, netlist, vdd)
            corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        figures = sweep(folder, parameter_file, found, corner)
    except (params.SimulationError, simulate.ModelError, BadWaveform, BadRecord, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
