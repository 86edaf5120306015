"""ALC gain: the bit density at two photocurrents with the ALC at one code, each after its own reset."""

import argparse
import sys

from measure import density
from measure.waveform import BadWaveform, crossings, read_table, window

# clocks counted after each reset, behind the density testbench's 20 settling clocks
COUNTED_CLOCKS = 200


def densities(time, rst_n, clk, q, vdd):
    """The density counted after each of the two releases of rst_n, in order."""
    released = crossings(time, rst_n, vdd / 2, rising=True)
    if len(released) != 2:
        raise BadWaveform(f"rst_n rises {len(released)} times, not twice")
    found = []
    for moment in released:
        after, columns = window(time, {"rst_n": rst_n, "clk": clk, "q": q}, moment - 1e-9, time[-1])
        counted = density.bits(after, columns["rst_n"], columns["clk"], columns["q"], vdd, counted=COUNTED_CLOCKS)
        found.append(sum(counted) / len(counted))
    return found


def gain_error_pct(low, high, iin_low, iin_high):
    """|(high - low) - (iin_high - iin_low) / 2 uA| in percent of full scale."""
    return abs((high - low) - (iin_high - iin_low) / density.FULL_SCALE) * 100


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata table with time, v(rst_n), v(clk) and v(q)")
    parser.add_argument("--low", type=float, required=True, help="photocurrent of the first count, A")
    parser.add_argument("--high", type=float, required=True, help="photocurrent of the second count, A")
    parser.add_argument("--vdd", type=float, required=True, help="supply in V")
    args = parser.parse_args(argv)
    try:
        table = read_table(args.table, ["v(rst_n)", "v(clk)", "v(q)"])
        low, high = densities(table["time"], table["v(rst_n)"], table["v(clk)"], table["v(q)"], args.vdd)
    except BadWaveform as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"density_low = {low:.6f}")
    print(f"density_high = {high:.6f}")
    print(f"gain = {(high - low) / ((args.high - args.low) / density.FULL_SCALE):.6f}")
    print(f"gain_error_pct = {gain_error_pct(low, high, args.low, args.high):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
