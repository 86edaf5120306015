"""Datasheet plots from run folders; each prints its caption, which names the runs it was drawn from."""

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import FormatStrFormatter, LogLocator  # noqa: E402

from measure import alc_noise, sndr  # noqa: E402
from measure.noise_share import read_raw, shares  # noqa: E402
from measure.waveform import BadWaveform, read_table  # noqa: E402
from model import bench, linearity, linearity_record, noise  # noqa: E402
from model.linearity_record import shown  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SIZE = (8, 5)
DPI = 100
SPECTRUM_HZ = (10, 256e3)
DAC_VDD_SUFFIX = "_vdd_1.08"
DAC_SPAN_MV = 150


def new_axes():
    return pyplot.subplots(figsize=SIZE, dpi=DPI)


def save(figure, path):
    linearity_record.write_png(figure, path, "doc/plots.py")


# model spectrum

def spectrum_dbfs(samples):
    """Windowed power of each bin in dBFS, 0 dBFS being a sine of amplitude 1 in +-1 samples."""
    power = sndr.spectrum(np.asarray(samples, dtype=float))
    return 10 * np.log10(np.maximum(power, 1e-30) / 0.5)


def plot_spectrum(folder, out):
    """Output spectrum of the lowest of the eight seeds in one model run folder (OUT/spec/model/CORNER)."""
    folder = Path(folder)
    runs = []
    for seed in bench.NOISE_SEEDS:
        samples = sndr.read_bits(folder / f"bits_{seed}.txt", bench.TONE_SETTLING, bench.TONE_CLOCKS)
        runs.append((sndr.figures(samples, sndr.CLOCK_HZ, bench.TONE_HZ, bench.BAND_HZ), seed, samples))
    result, seed, samples = min(runs, key=lambda run: run[0]["sndr_db"])
    level = spectrum_dbfs(samples)
    frequency = np.arange(level.size) * sndr.CLOCK_HZ / samples.size

    figure, axes = new_axes()
    axes.axvspan(*bench.BAND_HZ, color="tab:green", alpha=0.12, label=f"band, {bench.BAND_HZ[0]} Hz to {bench.BAND_HZ[1] / 1e3:g} kHz")
    axes.semilogx(frequency[1:], level[1:], color="tab:blue", linewidth=0.5)
    axes.set_xlim(*SPECTRUM_HZ)
    axes.set_ylim(-160, 10)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power per bin (dBFS)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    save(figure, out)
    return (f"Output spectrum of the model at {folder.name} ({shown(folder)}), a {bench.TONE_PEAK_A * 1e6:g} uA peak "
            f"tone at {bench.TONE_HZ} Hz on {bench.TONE_DC_A * 1e6:g} uA. The {bench.TONE_CLOCKS} clocks after "
            f"{bench.TONE_SETTLING} settling clocks are taken with a 4-term Blackman-Harris window, and the shaded "
            f"band gives an SNDR of {result['sndr_db']:.1f} dB. The noise seed is {seed}, the lowest of the "
            f"testbench's {len(bench.NOISE_SEEDS)}.")


# DAC current against the virtual ground

def change_pct(offset_v, current_a):
    """Current change in percent of its value at 0 V offset, interpolated there."""
    offset = np.asarray(offset_v, dtype=float)
    current = np.asarray(current_a, dtype=float)
    if offset.size < 2 or offset.shape != current.shape:
        raise BadWaveform("the DAC sweep needs two or more points of offset and current")
    if np.any(np.diff(offset) <= 0):
        raise BadWaveform("the DAC sweep's offset does not rise")
    if not offset[0] <= 0 <= offset[-1]:
        raise BadWaveform(f"the DAC sweep runs from {offset[0]:g} to {offset[-1]:g} V and misses 0 V")
    reference = float(np.interp(0.0, offset, current))
    if reference == 0:
        raise BadWaveform("the DAC current is zero at 0 V")
    return 100 * (current / reference - 1)


def plot_dac(folders, out):
    """DAC current change against iin's offset from vcm, one line per corner folder (OUT/spec/dac/CORNER_vdd_1.08)."""
    figure, axes = new_axes()
    try:
        for folder in map(Path, folders):
            table = read_table(folder / "dac_sweep.txt", ["i(vsweep)"], scale="v-sweep")
            change = change_pct(table["v-sweep"], table["i(vsweep)"])
            axes.plot(1e3 * np.asarray(table["v-sweep"]), change, linewidth=1.2, label=folder.name.removesuffix(DAC_VDD_SUFFIX))
    except BaseException:
        pyplot.close(figure)
        raise
    axes.axhline(0, color="black", linewidth=0.6)
    for edge in (-DAC_SPAN_MV, DAC_SPAN_MV):
        axes.axvline(edge, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("Virtual-ground offset from vcm (mV)")
    axes.set_ylabel("DAC current change (%)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, out)
    return (f"DAC current against the virtual-ground voltage at vdd = 1.08 V, as the change from its value at "
            f"vcm, from {', '.join(shown(folder) for folder in folders)}. The dashed verticals mark "
            f"+-{DAC_SPAN_MV} mV.")


# input-referred noise

def plot_noise(folders, out):
    """Input-referred noise density with its white and flicker fit, one line per model run folder."""
    figure, axes = new_axes()
    fits = []
    try:
        for folder in map(Path, folders):
            table = read_table(folder / "blocks" / "input_noise" / "input_noise.txt", ["density"], scale="frequency")
            frequency = np.asarray(table["frequency"])
            fit = noise.fit_white_flicker(frequency, table["density"])
            line, = axes.loglog(frequency, 1e12 * np.asarray(table["density"]), linewidth=1.2, label=folder.name)
            axes.loglog(frequency, 1e12 * np.sqrt(fit.white + fit.flicker / frequency), "--", color=line.get_color(),
                        linewidth=0.8, label=f"{folder.name}, fit")
            fits.append((folder, fit))
    except BaseException:
        pyplot.close(figure)
        raise
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (pA/sqrt(Hz))")
    axes.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    axes.yaxis.set_minor_locator(LogLocator(subs=(1.2, 1.5, 2, 2.5, 3, 4, 5, 6, 8)))
    axes.yaxis.set_minor_formatter(FormatStrFormatter("%g"))
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, out)
    parts = []
    for folder, fit in fits:
        corner = f"{fit.flicker / fit.white:.3g} Hz" if fit.white > 0 else "none"
        parts.append(f"at {folder.name} the white level is {1e12 * math.sqrt(fit.white):.3g} pA/sqrt(Hz), the flicker "
                     f"corner {corner}, and the band rms {fit.fit_rms_a * 1e12:.3g} pA fitted against "
                     f"{fit.data_rms_a * 1e12:.3g} pA in the data")
    return (f"Input-referred noise density of the circuit from .noise, with the fitted white plus 1/f line dashed, "
            f"from {', '.join(shown(folder) for folder in folders)}. Over {noise.BAND_HZ[0]:g} Hz to "
            f"{noise.BAND_HZ[1]:g} Hz, " + "; ".join(parts) + ".")


# density against input

def plot_density(build, out):
    """Density error against input for every corner of a make linearity build folder."""
    runs = linearity_record.read_runs(build)
    linearity_record.plot_errors(runs, out, "doc/plots.py")
    short_settling, short_counted = linearity.WINDOWS["short"]
    long_settling, long_counted = linearity.WINDOWS["long"]
    return (f"Bit density error of the model against a DC input, at {linearity_record.listed(run.corner for run in runs)}, "
            f"from {', '.join(shown(run.folder) for run in runs)}. Dots are the specification's window of "
            f"{short_counted} clocks after {short_settling}, lines a window of {long_counted} clocks after {long_settling}.")


# noise against the ALC's code

def alc_noise_points(folder):
    """{code: input-referred noise in pA} from the integrated noise rawfiles of one alc_noise run folder."""
    found = {}
    for path in sorted(Path(folder).glob("noise_code*.raw")):
        code = path.stem.removeprefix("noise_code")
        if not code.isdigit():
            raise BadWaveform(f"{path} does not name a code")
        found[int(code)] = 1e12 * shares(read_raw(path))[0]
    if 0 not in found or len(found) < 2:
        raise BadWaveform(f"{folder} holds no noise at code 0 and at another code")
    return found


def plot_alc_noise(folders, out):
    """Input-referred noise against the ALC's code, one line a corner, from alc_noise run folders
    OUT/spec/alc_noise/CORNER or CORNER_alc_code_N, each holding code 0 and one code more."""
    corners = {}
    for folder in map(Path, folders):
        corner = folder.name.split("_alc_code_")[0]
        corners.setdefault(corner, {}).update(alc_noise_points(folder))
    figure, axes = new_axes()
    parts = []
    for corner, found in corners.items():
        codes = sorted(found)
        axes.plot(codes, [found[code] for code in codes], marker="o", linewidth=1.2, label=corner)
        text = f"at {corner}, codes {', '.join(map(str, codes))}: {found[0]:.3g} pA at code 0"
        if 31 in found:
            text += f" and {found[31]:.3g} pA at code 31, an excess of {alc_noise.excess(found[0], found[31]):.3g} pA"
        parts.append(text)
    axes.set_xlabel("ALC code")
    axes.set_ylabel("Input-referred noise, 10 Hz to 1 kHz (pA rms)")
    axes.set_xlim(0, 31)
    axes.set_ylim(bottom=0)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, out)
    return (f"Input-referred circuit noise from 10 Hz to 1 kHz against the ALC's code, .noise estimates on the "
            f"schematic with DAC1 held on iin, from {', '.join(shown(folder) for folder in folders)}: "
            + "; ".join(parts) + ".")


PLOTS = {
    "spectrum": (plot_spectrum, "model_spectrum.png", "model run folder OUT/spec/model/CORNER"),
    "dac": (plot_dac, "dac_current.png", "dac run folders OUT/spec/dac/CORNER_vdd_1.08"),
    "noise": (plot_noise, "input_noise.png", "model run folders OUT/spec/model/CORNER"),
    "density": (plot_density, "density_error.png", "make linearity build folder (build/linearity)"),
    "alc_noise": (plot_alc_noise, "alc_noise.png", "alc_noise run folders OUT/spec/alc_noise/CORNER_alc_code_N"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=PLOTS)
    parser.add_argument("folders", nargs="+", help="run folders; see each plot")
    parser.add_argument("--out", help="PNG to write (default: doc/ and the plot's own name)")
    args = parser.parse_args(argv)
    function, name, wanted = PLOTS[args.plot]
    single = args.plot in ("spectrum", "density")
    if single and len(args.folders) != 1:
        parser.error(f"{args.plot} takes one {wanted}")
    out = Path(args.out) if args.out else ROOT / "doc" / name
    try:
        caption = function(args.folders[0] if single else args.folders, out)
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{shown(out)}: {caption}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
