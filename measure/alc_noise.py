"""Excess input-referred noise of the ALC at code 31 over code 0, from two .noise runs."""

import argparse
import math
import sys

from measure.noise_share import read_raw, shares
from measure.waveform import BadWaveform

# the ALC's own devices: the array, and the bias cell's copy and reference units
OWN = ("xalc.", "xbias.xpa", "xbias.xmr", "xbias.xkr")


def excess(code0, code31):
    """sqrt(code31^2 - code0^2), in A rms; code 31 must be the noisier."""
    if code31 < code0:
        raise BadWaveform(f"code 31 reads {code31:.4g} A, less than code 0 at {code0:.4g} A")
    return math.sqrt(code31 ** 2 - code0 ** 2)


def own_share(devices):
    """Root-sum-square of the ALC's own devices, in A rms."""
    return math.sqrt(sum(value ** 2 for name, value in devices.items() if name.startswith(OWN)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("code0", help="integrated noise at code 0 (ASCII rawfile)")
    parser.add_argument("code31", help="integrated noise at code 31 (ASCII rawfile)")
    args = parser.parse_args(argv)
    try:
        total0, _, _, _ = shares(read_raw(args.code0))
        total31, devices, _, _ = shares(read_raw(args.code31))
        figure = excess(total0, total31)
    except BadWaveform as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"code0_pa = {total0 * 1e12:.4f}")
    print(f"code31_pa = {total31 * 1e12:.4f}")
    print(f"own_pa = {own_share(devices) * 1e12:.4f}")
    print(f"excess_pa = {figure * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
