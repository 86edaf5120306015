"""Output-bit density of the modulator over the counted clocks after reset."""

import argparse
import sys

from measure.waveform import BadWaveform, crossings, read_table, value_at

FULL_SCALE = 2e-6
SETTLING_CLOCKS = 20
COUNTED_CLOCKS = 300


def bits(time, rst_n, clk, q, vdd, settling=SETTLING_CLOCKS, counted=COUNTED_CLOCKS):
    """The counted bits, each q sampled at the falling clock edge after a rising one.

    The first rising clock edge after rst_n rises opens the settling clocks. A q that
    lies between 20 % and 80 % of the supply when sampled is an undecided bit and
    fails the run.
    """
    half = vdd / 2
    released = crossings(time, rst_n, half, rising=True)
    if not released:
        raise BadWaveform("rst_n never rises")
    rises = [moment for moment in crossings(time, clk, half, rising=True) if moment > released[0]]
    falls = crossings(time, clk, half, rising=False)
    if len(rises) < settling + counted:
        raise BadWaveform(f"only {len(rises)} rising clock edges after reset, {settling + counted} needed")
    result = []
    for edge in rises[settling:settling + counted]:
        sample = next((moment for moment in falls if moment > edge), None)
        if sample is None:
            raise BadWaveform(f"no falling clock edge after {edge:.6g} s")
        level = value_at(time, q, sample)
        if abs(level - half) < 0.3 * vdd:
            raise BadWaveform(f"q is {level:.3f} V at {sample:.6g} s, neither 0 nor 1")
        result.append(int(level > half))
    return result


def error_pct(density, iin):
    """|density - Iin / 2 uA| in percent of full scale."""
    return abs(density - iin / FULL_SCALE) * 100


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata table with time, v(rst_n), v(clk) and v(q)")
    parser.add_argument("--iin", type=float, required=True, help="input current in A")
    parser.add_argument("--vdd", type=float, required=True, help="supply in V")
    args = parser.parse_args(argv)
    try:
        table = read_table(args.table, ["v(rst_n)", "v(clk)", "v(q)"])
        counted = bits(table["time"], table["v(rst_n)"], table["v(clk)"], table["v(q)"], args.vdd)
    except BadWaveform as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    density = sum(counted) / len(counted)
    print(f"ones = {sum(counted)}")
    print(f"density = {density:.6f}")
    print(f"error_pct = {error_pct(density, args.iin):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
