"""Full scale and smallest step of the ALC DAC from its current at every code."""

import argparse
import sys

from measure.waveform import BadWaveform, read_table

CODES = 32


def currents(path):
    """The sunk current in uA at codes 0 to 31, from the alc testbench's table."""
    table = read_table(path, ["sink_ua"], scale="code")
    codes, sink = table["code"], table["sink_ua"]
    if codes != [float(code) for code in range(CODES)]:
        raise BadWaveform(f"{path} does not hold codes 0 to {CODES - 1} in order")
    return sink


def figures(sink):
    """Full scale (code 31), the smallest and largest step between neighbouring codes, and code 0 in pA."""
    if len(sink) != CODES:
        raise BadWaveform(f"{len(sink)} codes, not {CODES}")
    steps = [later - earlier for earlier, later in zip(sink, sink[1:])]
    return {
        "full_scale_ua": sink[-1],
        "min_step_ua": min(steps),
        "max_step_ua": max(steps),
        "zero_pa": 1e6 * sink[0],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="the alc testbench's table: code, then the current sunk from iin in uA")
    args = parser.parse_args(argv)
    try:
        values = figures(currents(args.table))
    except BadWaveform as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
