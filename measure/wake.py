"""Bias settling after power-down, and the bit density once the loop runs again."""

import argparse
import sys

from measure import density, settle
from measure.waveform import BadWaveform, crossings, read_table, window

# the last clock of the reset window, over which each node's final value is taken
TAIL = 0.025


def wake_time(time, pd, vdd):
    """The last moment pd falls through half the supply."""
    falls = crossings(time, pd, vdd / 2, rising=False)
    if not falls:
        raise BadWaveform("pd never falls")
    return falls[-1]


def release_time(time, rst_n, vdd, woke):
    """The first moment rst_n rises through half the supply after the wake-up."""
    rises = [moment for moment in crossings(time, rst_n, vdd / 2, rising=True) if moment > woke]
    if not rises:
        raise BadWaveform("rst_n never rises after pd falls")
    return rises[0]


def slowest(time, pd, rst_n, vdd, nodes, bands):
    """(name, seconds after pd falls) of the node that settles last while rst_n is still low.

    bands is one band in volts for every node, or {name: band}. A node's final value is
    its mean over the last clock before rst_n rises.
    """
    if not nodes:
        raise BadWaveform("no node to judge")
    woke = wake_time(time, pd, vdd)
    released = release_time(time, rst_n, vdd, woke)
    held, columns = window(time, nodes, woke, released)
    band = bands if isinstance(bands, dict) else dict.fromkeys(nodes, bands)
    times = {name: settle.settled_time(held, values, band[name], tail=TAIL) - woke for name, values in columns.items()}
    name = max(times, key=times.get)
    return name, max(times[name], 0.0)


def counted_bits(time, pd, rst_n, clk, q, vdd):
    """The counted bits after the wake-up, taken as the density testbench takes them after power-up."""
    woke = wake_time(time, pd, vdd)
    after, columns = window(time, {"rst_n": rst_n, "clk": clk, "q": q}, woke, time[-1])
    return density.bits(after, columns["rst_n"], columns["clk"], columns["q"], vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata table with time, v(pd), v(rst_n), v(clk), v(q) and the bias nodes")
    parser.add_argument("--iin", type=float, required=True, help="input current in A")
    parser.add_argument("--vdd", type=float, required=True, help="supply in V")
    parser.add_argument("nodes", nargs="+", help="bias node columns, each as NAME=BAND in V")
    args = parser.parse_args(argv)
    try:
        bands = settle.node_bands(args.nodes)
        table = read_table(args.table, ["v(pd)", "v(rst_n)", "v(clk)", "v(q)", *bands])
        time, pd, rst_n = table["time"], table["v(pd)"], table["v(rst_n)"]
        name, seconds = slowest(time, pd, rst_n, args.vdd, {node: table[node] for node in bands}, bands)
        counted = counted_bits(time, pd, rst_n, table["v(clk)"], table["v(q)"], args.vdd)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    share = sum(counted) / len(counted)
    print(f"slowest node: {name}")
    print(f"settle_us = {seconds * 1e6:.4f}")
    print(f"ones = {sum(counted)}")
    print(f"density = {share:.6f}")
    print(f"error_pct = {density.error_pct(share, args.iin):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
