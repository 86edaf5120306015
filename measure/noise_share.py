"""Input-referred noise of the noise testbench, shared out by MOS device and by block."""

import argparse
import math
import re
import sys
from pathlib import Path

from measure.waveform import BadWaveform

DEVICE = re.compile(r"inoise_total_n\.(x[^.]+)\.(.+)\.nsg13_lv_[np]mos")


def read_raw(path):
    """Variables of a one-point ASCII rawfile (ngspice write with filetype=ascii), as {name: value}."""
    path = Path(path)
    if not path.is_file():
        raise BadWaveform(f"{path} does not exist")
    text = path.read_text(errors="replace")
    match = re.search(r"^No\. Variables:\s*(\d+)\s*$.*?^No\. Points:\s*(\d+)\s*$.*?^Variables:\s*$(.*?)^Values:\s*$(.*)",
                      text, re.M | re.S)
    if not match:
        raise BadWaveform(f"{path} is not an ASCII rawfile")
    count, points = int(match.group(1)), int(match.group(2))
    if points != 1:
        raise BadWaveform(f"{path} holds {points} points, not one")
    names = [line.split()[1] for line in match.group(3).strip().splitlines()]
    words = match.group(4).split()
    if len(names) != count or len(words) != count + 1 or words[0] != "0":
        raise BadWaveform(f"{path} holds {len(names)} names and {len(words) - 1} values, not {count}")
    values = {}
    for name, word in zip(names, words[1:]):
        try:
            value = float(word)
        except ValueError:
            raise BadWaveform(f"{path}: {word} is not a number") from None
        if not math.isfinite(value):
            raise BadWaveform(f"{path}: {name} is not finite")
        values.setdefault(re.sub(r"^[iv]\((.*)\)$", r"\1", name).lower(), value)
    return values


def shares(values):
    """Total, per-device and per-block input-referred noise (A rms), and the rest that no MOS device explains."""
    if "inoise_total" not in values:
        raise BadWaveform("no inoise_total in the noise results")
    total = values["inoise_total"]
    devices, blocks = {}, {}
    for name, value in values.items():
        if match := DEVICE.fullmatch(name):
            devices[f"{match.group(1)}.{match.group(2)}"] = value
            blocks[match.group(1)] = blocks.get(match.group(1), 0.0) + value ** 2
    if not devices:
        raise BadWaveform("the noise results name no MOS device")
    explained = sum(value ** 2 for value in devices.values())
    if explained > total ** 2 * 1.0001:
        raise BadWaveform(f"the devices add up to {math.sqrt(explained):.4g} A, more than the total {total:.4g} A")
    blocks = {block: math.sqrt(power) for block, power in blocks.items()}
    return total, devices, blocks, math.sqrt(max(total ** 2 - explained, 0.0))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="integrated noise written by the noise testbench")
    parser.add_argument("--top", type=int, default=10, help="devices to list")
    args = parser.parse_args(argv)
    try:
        total, devices, blocks, rest = shares(read_raw(args.raw))
    except BadWaveform as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for device, value in sorted(devices.items(), key=lambda item: -item[1])[:args.top]:
        print(f"device {device}: {value * 1e12:.2f} pA, {100 * value ** 2 / total ** 2:.1f} % of the power")
    for block, value in sorted(blocks.items(), key=lambda item: -item[1]):
        print(f"{block}_pa = {value * 1e12:.3f}")
    print(f"other_pa = {rest * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
