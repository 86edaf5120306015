"""Highest iin during an input overload, and the bit density once the loop has recovered."""

import argparse
import sys

from measure import density
from measure.waveform import BadWaveform, crossings, read_table

SETTLING_CLOCKS = 20
OVERLOAD_CLOCKS = 100
RECOVERY_CLOCKS = 50
COUNTED_CLOCKS = 300


def overload(time, rst_n, clk, q, iin, vdd):
    """Figures of one run: iin's peak through the overload and the window, and the bits.

    Returns (highest iin, ones in a row from the first clock after the input returns,
    counted bits). The input steps up just before the 21st rising clock edge after
    reset, so iin is watched from the 20th edge to the last counted one. The counted
    window opens 50 clocks after the input returns.
    """
    returned = SETTLING_CLOCKS + OVERLOAD_CLOCKS
    opened = returned + RECOVERY_CLOCKS
    every = density.bits(time, rst_n, clk, q, vdd, settling=0, counted=opened + COUNTED_CLOCKS)

    half = vdd / 2
    released = crossings(time, rst_n, half, rising=True)[0]
    rises = [moment for moment in crossings(time, clk, half, rising=True) if moment > released]
    start, end = rises[SETTLING_CLOCKS - 1], rises[opened + COUNTED_CLOCKS - 1]
    during = [level for moment, level in zip(time, iin) if start <= moment <= end]
    if not during:
        raise BadWaveform("no iin sample between the overload and the end of the window")

    stuck = 0
    for bit in every[returned:]:
        if not bit:
            break
        stuck += 1
    return max(during), stuck, every[opened:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata table with time, v(rst_n), v(clk), v(q) and v(iin)")
    parser.add_argument("--vdd", type=float, required=True, help="supply in V")
    parser.add_argument("--iin", type=float, default=1e-6, help="input current after the overload in A")
    args = parser.parse_args(argv)
    try:
        table = read_table(args.table, ["v(rst_n)", "v(clk)", "v(q)", "v(iin)"])
        peak, stuck, counted = overload(
            table["time"], table["v(rst_n)"], table["v(clk)"], table["v(q)"], table["v(iin)"], args.vdd
        )
    except BadWaveform as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    share = sum(counted) / len(counted)
    print(f"iin_peak_v = {peak:.6f}")
    print(f"iin_above_vdd_v = {peak - args.vdd:.6f}")
    print(f"stuck_clocks = {stuck}")
    print(f"density = {share:.6f}")
    print(f"error_pct = {density.error_pct(share, args.iin):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
