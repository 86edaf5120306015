"""Bias settling time after power-up."""

import argparse
import sys

from measure.waveform import BadWaveform, read_table

LEAST_SUPPLY = 1.08


def supply_time(time, supply, least=LEAST_SUPPLY):
    """First moment the supply comes within 1 mV of the lowest specified level."""
    target = least - 1e-3
    for moment, value in zip(time, supply):
        if value >= target:
            return moment
    raise BadWaveform("the supply never reaches its level")


def settled_time(time, values, band, tail=0.05):
    """Last moment a node lies outside +-band of its final value (the mean of the last tail of the record)."""
    start = time[-1] - tail * (time[-1] - time[0])
    last = [value for moment, value in zip(time, values) if moment >= start]
    final = sum(last) / len(last)
    outside = [moment for moment, value in zip(time, values) if abs(value - final) > band]
    if outside and outside[-1] >= start:
        raise BadWaveform("the node is still moving at the end of the record")
    return outside[-1] if outside else time[0]


def slowest(time, supply, nodes, bands):
    """(name, seconds after the supply reached its level) of the node that settles last.

    bands is one band in volts for every node, or {name: band}.
    """
    if not nodes:
        raise BadWaveform("no node to judge")
    reached = supply_time(time, supply)
    band = bands if isinstance(bands, dict) else dict.fromkeys(nodes, bands)
    times = {name: settled_time(time, values, band[name]) - reached for name, values in nodes.items()}
    name = max(times, key=times.get)
    return name, max(times[name], 0.0)


def node_bands(words, default=None):
    """{column: band in V} from words NAME=BAND, or NAME alone when default gives the band."""
    bands = {}
    for word in words:
        name, _, band = word.partition("=")
        if not band and default is None:
            raise BadWaveform(f"node {name} has no band")
        bands[name.lower()] = float(band) if band else default
    return bands


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata table with time, the supply and the bias nodes")
    parser.add_argument("--supply", default="v(vdd)", help="supply column")
    parser.add_argument("--band", type=float, default=2e-3, help="settling band in V, for nodes given without one")
    parser.add_argument("nodes", nargs="+", help="bias node columns, each as NAME or NAME=BAND")
    args = parser.parse_args(argv)
    try:
        bands = node_bands(args.nodes, args.band)
        table = read_table(args.table, [args.supply, *bands])
        name, seconds = slowest(table["time"], table[args.supply.lower()], {node: table[node] for node in bands}, bands)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"slowest node: {name}")
    print(f"settle_us = {seconds * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
