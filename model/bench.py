"""Model testbenches at signoff's corner: SNDR, and bit density against the transistors."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure import density, sndr
from measure.waveform import BadWaveform, read_table
from model import noise, params, simulate

ROOT = Path(__file__).resolve().parent.parent
DENSITY_DECK = ROOT / "benches" / "density.sp"

# the specification's tone
TONE_DC_A = 1e-6
TONE_PEAK_A = 0.9e-6
TONE_HZ = 101.5625
TONE_CLOCKS = 65536
TONE_SETTLING = 1024
BAND_HZ = (10, 1000)

# One seed is one draw of the circuit and shot noise, and the SNDR spreads by
# about 0.7 dB over seeds, so every corner runs these eight and the row takes
# the lowest. They are the first eight, not a chosen set.
NOISE_SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)

AGREEMENT_INPUTS_A = (0.2e-6, 1.0e-6, 1.8e-6)

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE number such as 15u, 1.5meg or 2e-6."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise BadWaveform(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1)


def deck_value(deck, name):
    """A plain number that the deck sets with .param NAME=VALUE."""
    values = re.findall(rf"^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", Path(deck).read_text(), re.M | re.I)
    if len(values) != 1:
        raise BadWaveform(f"{Path(deck).name} sets {name} {len(values)} times, not once")
    return spice_number(values[0])


def tone_run(binary, parameter_file, found, folder, seed):
    """Figures of the specification's tone for one noise seed, and the model's state ranges."""
    clocks = TONE_SETTLING + TONE_CLOCKS
    noise_file = folder / f"noise_{seed}.txt"
    noise.write_sequence(noise_file, found["noise_white_a2_per_hz"], found["noise_flicker_a2"], clocks, found["period_s"], seed)
    bits, ranges = simulate.run_detailed(
        binary, parameter_file, noise_file, folder / f"bits_{seed}.txt",
        iin_dc_a=TONE_DC_A, iin_peak_a=TONE_PEAK_A, iin_hz=TONE_HZ, clocks=clocks,
        clock_delay_s=found["period_s"] / 2, release_s=found["period_s"],
    )
    samples = [2 * bit - 1 for bit in bits[TONE_SETTLING:]]
    return sndr.figures(samples, 1 / found["period_s"], TONE_HZ, BAND_HZ), ranges


def tone(folder, header, netlist, vdd):
    parameter_file, found = params.corner_parameters(folder, header, netlist, vdd)
    binary = simulate.compile_model(folder / "verilator")
    results, ranges = [], {}
    for seed in NOISE_SEEDS:
        result, seed_ranges = tone_run(binary, parameter_file, found, folder, seed)
        results.append(result)
        for name, value in seed_ranges.items():
            pick = min if name.endswith("_min_v") else max
            ranges[name] = pick(ranges.get(name, value), value)
    summary = sndr.over_seeds(results)

    lines = [f"seed {seed}: sndr_db = {result['sndr_db']:.3f}, worst harmonic {result.get('worst_harmonic', '-')} "
             f"at {result.get('worst_harmonic_dbc', float('nan')):.2f} dBc" for seed, result in zip(NOISE_SEEDS, results)]
    lines += [f"{name} = {value:.3f}" for name, value in summary.items()]
    (folder / "sndr.txt").write_text("\n".join(lines) + "\n")

    for name, value in ranges.items():
        print(f"{name} = {value:.6g}")
    for seed, result in zip(NOISE_SEEDS, results):
        print(f"sndr_seed{seed}_db = {result['sndr_db']:.4f}")
    print(f"sndr_db = {summary['lowest_db']:.4f}")
    print(f"sndr_mean_db = {summary['mean_db']:.4f}")
    if "harmonic_db" not in summary:
        raise ValueError("no harmonic of the tone falls in the band")
    print(f"harmonic_db = {summary['harmonic_db']:.4f}")


def transistor_density(folder, header, netlist, vdd, iin):
    """Counted density of the whole circuit at one input, from the density testbench."""
    place, _ = params.run(DENSITY_DECK, folder, header, netlist, {"iin": iin}, name=f"density_{iin * 1e6:.1f}ua")
    table = read_table(place / "bits.txt", ["v(rst_n)", "v(clk)", "v(q)"])
    counted = density.bits(table["time"], table["v(rst_n)"], table["v(clk)"], table["v(q)"], vdd)
    return sum(counted) / len(counted)


def model_density(binary, parameter_file, found, folder, iin, clock_delay, release):
    """Counted density of the model at one input, noiseless, over the density testbench's window."""
    clocks = density.SETTLING_CLOCKS + density.COUNTED_CLOCKS
    noise_file = folder / f"quiet_{iin * 1e6:.1f}ua.txt"
    noise_file.write_text("0 0 0\n" * clocks)
    bits = simulate.run_model(
        binary, parameter_file, noise_file, folder / f"bits_{iin * 1e6:.1f}ua.txt",
        iin_dc_a=iin, iin_peak_a=0.0, iin_hz=0.0, clocks=clocks,
        clock_delay_s=clock_delay, release_s=release,
    )
    counted = bits[density.SETTLING_CLOCKS:clocks]
    return sum(counted) / len(counted)


def agreement(folder, header, netlist, vdd):
    clock_delay = deck_value(DENSITY_DECK, "tclock")
    release = deck_value(DENSITY_DECK, "trelease")

    # transistors, one run per input, side by side
    with ThreadPoolExecutor(max_workers=len(AGREEMENT_INPUTS_A)) as pool:
        runs = [pool.submit(transistor_density, folder / "transistors", header, netlist, vdd, iin) for iin in AGREEMENT_INPUTS_A]
        parameter_file, found = params.corner_parameters(folder, header, netlist, vdd)
        circuit = [run.result() for run in runs]

    binary = simulate.compile_model(folder / "verilator")
    worst = 0.0
    for iin, measured in zip(AGREEMENT_INPUTS_A, circuit):
        modelled = model_density(binary, parameter_file, found, folder, iin, clock_delay, release)
        difference = 100 * abs(modelled - measured)
        worst = max(worst, difference)
        label = f"{iin * 1e6:.1f}ua"
        print(f"transistor_density_{label} = {measured:.6f}")
        print(f"model_density_{label} = {modelled:.6f}")
        print(f"difference_{label}_pct = {difference:.4f}")
    print(f"agree_pct = {worst:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", choices=["sndr", "agreement"])
    args = parser.parse_args(argv)
    try:
        folder, header, netlist, vdd = params.environment()
        if args.run == "sndr":
            tone(folder, header, netlist, vdd)
        else:
            agreement(folder, header, netlist, vdd)
    except (params.SimulationError, simulate.ModelError, BadWaveform, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
