"""DAC1 charge per clock for each pair of previous and present bits.

A window runs from one rising clock edge to the next; its bit is q at the window's
middle, and its charge is the integral of the current into iin. With Q(p, b) the
mean charge of the windows whose previous bit is p and present bit b:

    rise = Q(0, 1) - Q(1, 1)     charge of a run's first clock, beyond a steady one
    fall = Q(1, 0) - Q(0, 0)     charge of the clock after a run, beyond a steady zero
    run  = rise + fall           charge that every run of ones adds to iin

A steady delay from clock edge to DAC change gives rise = -fall and run = 0; a
switch that turns on later than it turns off gives run < 0.

Each testbench has two chains, a small and a large comparator input: dac_charge
holds iin at a copy of vcm, dac_charge_held holds it by the first integrator in
place (--chains ideal or held).
"""

import argparse
import sys
from bisect import bisect_right

from measure.waveform import BadWaveform, crossings, read_table, value_at

PAIRS = ((0, 0), (0, 1), (1, 0), (1, 1))
INPUTS = ("small", "large")

# (q, current into iin) of each input's chain
IDEAL_COLUMNS = {"small": ("v(q_s)", "i(vin_s)"), "large": ("v(q_l)", "i(vin_l)")}
HELD_COLUMNS = {"small": ("v(q_hs)", "i(vhold_s)"), "large": ("v(q_hl)", "i(vhold_l)")}
# each testbench's chains, and the prefix of their figures
CHAINS = {"ideal": (IDEAL_COLUMNS, ""), "held": (HELD_COLUMNS, "held_")}


def integral_at(time, current, cumulative, moment):
    """Integral of the linearly interpolated current from time[0] to moment."""
    if not time[0] <= moment <= time[-1]:
        raise BadWaveform(f"{moment:.6g} s lies outside the record")
    k = min(max(bisect_right(time, moment) - 1, 0), len(time) - 2)
    present = value_at(time, current, moment)
    return cumulative[k] + (current[k] + present) / 2 * (moment - time[k])


def window_charges(time, current, edges):
    """Charge between each pair of consecutive edges, by the trapezoid rule on the time points."""
    cumulative = [0.0]
    for k in range(1, len(time)):
        cumulative.append(cumulative[-1] + (current[k - 1] + current[k]) / 2 * (time[k] - time[k - 1]))
    at = [integral_at(time, current, cumulative, edge) for edge in edges]
    return [later - earlier for earlier, later in zip(at, at[1:])]


def pair_means(time, clock, q, current, half, skip):
    """{(previous bit, present bit): mean charge} over the windows after the first skip ones."""
    edges = crossings(time, clock, half, rising=True)
    if len(edges) < skip + 3:
        raise BadWaveform(f"{len(edges)} rising clock edges, too few after skipping {skip} windows")
    charges = window_charges(time, current, edges)
    bits = [int(value_at(time, q, (start + end) / 2) > half) for start, end in zip(edges, edges[1:])]
    groups = {pair: [] for pair in PAIRS}
    for k in range(skip + 1, len(charges)):
        groups[(bits[k - 1], bits[k])].append(charges[k])
    if missing := [f"{p}{b}" for (p, b), values in groups.items() if not values]:
        raise BadWaveform(f"no window with previous and present bits {', '.join(missing)}")
    return {pair: sum(values) / len(values) for pair, values in groups.items()}


def edge_charges(means):
    """(rise, fall, run) in coulombs from the pair means."""
    rise = means[(0, 1)] - means[(1, 1)]
    fall = means[(1, 0)] - means[(0, 0)]
    return rise, fall, rise + fall


def figures(chains, prefix=""):
    """Printed figures from {input: (rise, fall, run)} of one testbench's chains, in fC.

    run_{prefix}fc is the larger |run| of the inputs; input_{prefix}fc the largest
    change of rise or fall between the small and the large comparator input.
    """
    found = {}
    for name in INPUTS:
        rise, fall, run = chains[name]
        found[f"rise_{prefix}{name}_fc"] = rise * 1e15
        found[f"fall_{prefix}{name}_fc"] = fall * 1e15
        found[f"run_{prefix}{name}_fc"] = run * 1e15
    found[f"run_{prefix}fc"] = max(abs(found[f"run_{prefix}{name}_fc"]) for name in INPUTS)
    found[f"input_{prefix}fc"] = max(
        abs(found[f"{edge}_{prefix}small_fc"] - found[f"{edge}_{prefix}large_fc"]) for edge in ("rise", "fall")
    )
    return found


def chain_records(table, columns, half, skip):
    """{input: (rise, fall, run)} of the chains named by columns."""
    records = {}
    for name, (q, current) in columns.items():
        try:
            means = pair_means(table["time"], table["v(clk)"], table[q], table[current], half, skip)
        except BadWaveform as error:
            raise BadWaveform(f"chain of {q}: {error}") from None
        records[name] = edge_charges(means)
    return records


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table", help="wrdata table: time, v(clk), and q and the current into iin of each chain")
    parser.add_argument("--chains", choices=sorted(CHAINS), required=True,
                        help="ideal: iin held at a copy of vcm (dac_charge); held: by OTA1 (dac_charge_held)")
    parser.add_argument("--vdd", type=float, required=True, help="supply in V; clock and q are judged at half of it")
    parser.add_argument("--skip", type=int, required=True, help="windows of lead-in to leave out")
    args = parser.parse_args(argv)
    columns, prefix = CHAINS[args.chains]
    names = [name for pair in columns.values() for name in pair]
    try:
        if args.vdd <= 0 or args.skip < 0:
            raise BadWaveform("the supply must be positive and the lead-in not negative")
        table = read_table(args.table, ["v(clk)", *names])
        records = chain_records(table, columns, args.vdd / 2, args.skip)
    except BadWaveform as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures(records, prefix).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
