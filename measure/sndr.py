"""SNDR of the modulator's output bits over the counted clocks, from a windowed FFT."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from measure.waveform import BadWaveform

CLOCK_HZ = 512e3
TONE_HZ = 101.5625
COUNTED_CLOCKS = 65536
BAND_HZ = (10.0, 1000.0)
HARMONICS = range(2, 10)

# 4-term Blackman-Harris, -92 dB side lobes (F. J. Harris, "On the use of
# windows for harmonic analysis with the discrete Fourier transform", Proc.
# IEEE 66, 1978)
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)

# The periodic window's transform is non-zero only at 0, +-1, +-2 and +-3 bins,
# and its main lobe's first nulls are at +-4. An on-bin tone therefore puts all
# of its power into the tone bin +-3, and the null bins are counted as noise.
LOBE = 3


def read_bits(path, skip=0, count=COUNTED_CLOCKS):
    """The counted bits of a file holding one 0 or 1 per line, mapped to -1 and +1."""
    path = Path(path)
    if not path.is_file():
        raise BadWaveform(f"{path} does not exist")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines()]
    if not lines:
        raise BadWaveform(f"{path} is empty")
    for number, line in enumerate(lines, start=1):
        if line not in ("0", "1"):
            raise BadWaveform(f"{path} line {number} is {line[:20]!r}, not 0 or 1")
    if len(lines) < skip + count:
        raise BadWaveform(f"{path} holds {len(lines)} bits, {skip} settling and {count} counted needed")
    return np.array([1.0 if line == "1" else -1.0 for line in lines[skip:skip + count]])


def window(count):
    """Periodic 4-term Blackman-Harris window."""
    phase = 2 * np.pi * np.arange(count) / count
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def spectrum(samples):
    """One-sided power per bin, scaled so that a sine of amplitude A on a bin sums to A**2 / 2 over its lobe."""
    weights = window(len(samples))
    transform = np.fft.rfft((samples - samples.mean()) * weights)
    return 2 * np.abs(transform) ** 2 / (len(samples) * np.sum(weights ** 2))


def tone_bin(tone_hz, clock_hz, count):
    """The bin of a tone that completes a whole number of cycles in the counted clocks."""
    cycles = tone_hz * count / clock_hz
    index = round(cycles)
    if abs(cycles - index) > 1e-6 or index < 1 or index >= count / 2:
        raise BadWaveform(f"{tone_hz:g} Hz makes {cycles:.6f} cycles in {count} clocks, not a whole number below {count // 2}")
    return index


def band_bins(band, clock_hz, count):
    """First bin at or above the band's lower edge and last bin at or below its upper edge."""
    low, high = band
    width = clock_hz / count
    if not 0 < low < high < clock_hz / 2:
        raise BadWaveform(f"band {low:g} to {high:g} Hz is not inside 0 to {clock_hz / 2:g} Hz")
    first = math.ceil(low / width - 1e-9)
    last = math.floor(high / width + 1e-9)
    if last < first:
        raise BadWaveform(f"band {low:g} to {high:g} Hz holds no bin of {width:g} Hz")
    return first, last


def figures(samples, clock_hz=CLOCK_HZ, tone_hz=TONE_HZ, band=BAND_HZ):
    """SNDR and its parts for a sequence of one sample per clock, +-1 for bits (0 dBFS is a sine of amplitude 1).

    The worst harmonic and its level are left out when no harmonic from 2 to 9 falls in the band.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 2:
        raise BadWaveform("the samples are not a sequence")
    if not np.all(np.isfinite(samples)):
        raise BadWaveform("a sample is not finite")
    count = samples.size
    width = clock_hz / count
    tone = tone_bin(tone_hz, clock_hz, count)
    first, last = band_bins(band, clock_hz, count)
    if tone - LOBE < first or tone + LOBE > last:
        raise BadWaveform(f"the tone's bins {tone - LOBE} to {tone + LOBE} leave the band's bins {first} to {last}")

    power = spectrum(samples)
    peak = first + int(np.argmax(power[first:last + 1]))
    if peak != tone:
        raise BadWaveform(f"the largest bin in the band is {peak} ({peak * width:g} Hz), not the tone's bin {tone} ({tone * width:g} Hz)")

    # signal, noise and distortion
    noise_bins = np.zeros(power.size, dtype=bool)
    noise_bins[first:last + 1] = True
    noise_bins[tone - LOBE:tone + LOBE + 1] = False
    signal = power[tone - LOBE:tone + LOBE + 1].sum()
    noise = power[noise_bins].sum()
    if noise <= 0:
        raise BadWaveform("the band holds no noise")

    # harmonics in band
    harmonics = {}
    for order in HARMONICS:
        centre = order * tone
        if centre > last:
            break
        lobe = np.zeros(power.size, dtype=bool)
        lobe[centre - LOBE:centre + LOBE + 1] = True
        harmonics[order] = power[lobe & noise_bins].sum()

    full_scale = 0.5
    result = {
        "sndr_db": 10 * math.log10(signal / noise),
        "signal_dbfs": 10 * math.log10(signal / full_scale),
        "noise_dbfs": 10 * math.log10(noise / full_scale),
        "tone_bin": tone,
    }
    if harmonics:
        worst = max(harmonics, key=harmonics.get)
        result["worst_harmonic"] = worst
        result["worst_harmonic_dbc"] = 10 * math.log10(harmonics[worst] / signal)
    return result


def over_seeds(results):
    """Lowest SNDR, power-mean SNDR and worst harmonic (dB below the tone) of one tone run per noise seed.

    The power mean is the SNDR of the mean (noise + distortion) to signal ratio
    over the seeds. The harmonic figure is left out when no run has a harmonic in band.
    """
    if not results:
        raise BadWaveform("no seed gave a result")
    ratios = []
    harmonics = []
    for number, result in enumerate(results, start=1):
        try:
            value = float(result["sndr_db"])
        except (KeyError, TypeError, ValueError):
            raise BadWaveform(f"run {number} has no SNDR") from None
        if not math.isfinite(value):
            raise BadWaveform(f"run {number} has an SNDR that is not finite")
        ratios.append(10 ** (-value / 10))
        if result.get("worst_harmonic_dbc") is not None:
            harmonics.append(-float(result["worst_harmonic_dbc"]))
    summary = {
        "lowest_db": min(-10 * math.log10(ratio) for ratio in ratios),
        "mean_db": -10 * math.log10(sum(ratios) / len(ratios)),
    }
    if harmonics:
        summary["harmonic_db"] = min(harmonics)
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bits", help="file holding one output bit (0 or 1) per clock")
    parser.add_argument("--skip", type=int, required=True, help="settling clocks ahead of the counted ones")
    parser.add_argument("--count", type=int, default=COUNTED_CLOCKS, help="counted clocks")
    parser.add_argument("--clock-hz", type=float, default=CLOCK_HZ)
    parser.add_argument("--tone-hz", type=float, default=TONE_HZ)
    parser.add_argument("--band", type=float, nargs=2, default=BAND_HZ, metavar=("LOW_HZ", "HIGH_HZ"))
    args = parser.parse_args(argv)
    if args.skip < 0 or args.count < 2:
        parser.error("--skip must be 0 or more and --count 2 or more")
    try:
        samples = read_bits(args.bits, args.skip, args.count)
        result = figures(samples, args.clock_hz, args.tone_hz, tuple(args.band))
    except BadWaveform as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"signal_dbfs = {result['signal_dbfs']:.3f}")
    print(f"noise_dbfs = {result['noise_dbfs']:.3f}")
    print(f"tone_bin = {result['tone_bin']}")
    if "worst_harmonic" in result:
        print(f"worst_harmonic = {result['worst_harmonic']}")
        print(f"worst_harmonic_dbc = {result['worst_harmonic_dbc']:.3f}")
    else:
        print("no harmonic from 2 to 9 falls in the band")
    return 0


if __name__ == "__main__":
    sys.exit(main())
