"""Phase margin of the bias cell's gate-helper loop, from a loop broken at the follower's gate."""

import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from measure.waveform import BadWaveform, read_table

BREAK = "follower_gate"


def open_loop(netlist):
    """The bias subcircuit renamed bias_open, with the follower's gate (drain vdd, gate iref, source pgate) on a new last pin."""
    match = re.search(r"^\.subckt\s+bias\s+(.*?)$(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise BadWaveform("the netlist holds no subcircuit bias")
    pins, body = match.group(1).split(), match.group(2).splitlines()
    followers = [k for k, line in enumerate(body) if line.split()[1:4] == ["vdd", "iref", "pgate"]]
    if len(followers) != 1:
        raise BadWaveform(f"expected one follower from iref to pgate in bias, found {len(followers)}")
    words = body[followers[0]].split()
    words[2] = BREAK
    body[followers[0]] = " ".join(words)
    pins.insert(pins.index("iref") + 1, BREAK)
    return "\n".join([f".subckt bias_open {' '.join(pins)}", *body, ".ends bias_open", ""])


def phase_margin(frequency, loop):
    """Phase margin in degrees and crossover in Hz, at the last falling 0 dB crossing of a complex loop gain.

    The loop gain must be positive at the lowest frequency (negative feedback); the phase
    is unwrapped from there.
    """
    if len(frequency) < 2 or len(frequency) != len(loop):
        raise BadWaveform("no loop-gain sweep")
    if loop[0].real <= 0 or abs(cmath.phase(loop[0])) > math.pi / 4:
        raise BadWaveform(f"loop gain at {frequency[0]:.3g} Hz is {loop[0]:.3g}, not a negative-feedback loop")
    phase = [cmath.phase(loop[0])]
    for before, after in zip(loop, loop[1:]):
        step = cmath.phase(after) - cmath.phase(before)
        phase.append(phase[-1] + (step + math.pi) % (2 * math.pi) - math.pi)
    crossing = None
    for k in range(1, len(loop)):
        above, below = abs(loop[k - 1]), abs(loop[k])
        if above >= 1 > below:
            fraction = math.log(above) / (math.log(above) - math.log(below))
            crossing = k - 1, fraction
    if crossing is None:
        raise BadWaveform("the loop gain never falls through 0 dB")
    k, fraction = crossing
    at_crossing = phase[k] + fraction * (phase[k + 1] - phase[k])
    ugf = math.exp(math.log(frequency[k]) + fraction * (math.log(frequency[k + 1]) - math.log(frequency[k])))
    return 180 + math.degrees(at_crossing), ugf


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="deck body: everything after its title goes into the run")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"error: {missing} is not set; run this under signoff", file=sys.stderr)
        return 1
    try:
        (folder / "bias_open.spice").write_text(open_loop(netlist.read_text()))
        title, *body = Path(args.deck).read_text().splitlines()
        cref = os.environ.get("SIGNOFF_CREF")
        run = [f"* {title}", f".include {header}", f".include {netlist}", ".include bias_open.spice", *body]
        if cref:
            run.insert(4, f".param cref={cref}")
        (folder / "run.sp").write_text("\n".join(run) + "\n")
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "run.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or re.search(r"^\s*error", done.stdout + done.stderr, re.M | re.I):
            raise BadWaveform(f"ngspice failed; see {folder / 'run.log'}")
        table = read_table(folder / "loop.txt", ["loop_re", "loop_im"], scale="frequency")
        loop = [complex(re_, im) for re_, im in zip(table["loop_re"], table["loop_im"])]
        margin, ugf = phase_margin(table["frequency"], loop)
    except (BadWaveform, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"ugf_khz = {ugf / 1e3:.4f}")
    print(f"pm_deg = {margin:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
