"""Compile the real-number modulator model under Verilator and run it."""

import argparse
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "dsm_model.sv", ROOT / "model" / "dsm_harness.sv"]
TOP = "dsm_harness"

# clock start and reset release of benches/density.sp
CLOCK_DELAY_S = 15e-6
RELEASE_S = 90e-6

RANGE_LINE = re.compile(r"^dsm_model (\w+) = (\S+)$", re.M)
RANGE_NAMES = ("v1_min_v", "v1_max_v", "v2_min_v", "v2_max_v", "substeps", "clipped_substeps")
PARAMETER_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class ModelError(RuntimeError):
    """The model failed to compile or run, or left a bits file that cannot be used."""


def tail(text, lines=20):
    return "\n".join(text.strip().splitlines()[-lines:])


def compile_model(build_dir):
    """Verilate the harness and model into build_dir; returns the executable."""
    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    command = [
        "verilator", "--binary", "--timing", "-O2", "-j", "1",
        "--top-module", TOP, "-Mdir", str(build_dir), *map(str, SOURCES),
    ]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"cannot start verilator: {error}") from error
    (build_dir / "verilator.log").write_text(result.stdout + result.stderr)
    executable = build_dir / f"V{TOP}"
    if result.returncode != 0 or not executable.is_file():
        raise ModelError(f"verilator failed (exit status {result.returncode}):\n{tail(result.stdout + result.stderr)}")
    return executable


def read_bits(path, clocks):
    """The bits file as a list of 0 and 1; exactly clocks lines of one character each."""
    lines = Path(path).read_text().splitlines()
    if len(lines) != clocks:
        raise ModelError(f"{path} holds {len(lines)} bits, {clocks} were asked for")
    for number, line in enumerate(lines, 1):
        if line not in ("0", "1"):
            raise ModelError(f"{path} line {number} is {line!r}, not 0 or 1")
    return [int(line) for line in lines]


def read_ranges(text):
    """State ranges and sub-step counts that the model prints at the end of a run."""
    found = {name: float(value) for name, value in RANGE_LINE.findall(text)}
    if missing := [name for name in RANGE_NAMES if name not in found]:
        raise ModelError(f"the model printed no {', '.join(missing)}")
    return found


def read_params(path):
    """{name: value} of a model parameter file: 'name = value' lines, # comments, every value a finite number."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0]
        if not line.strip():
            continue
        match = PARAMETER_LINE.match(line)
        if not match:
            raise ModelError(f"{path} line {number} is not 'name = value'")
        name, text = match.groups()
        if name in values:
            raise ModelError(f"{path} line {number}: {name} is given twice")
        try:
            values[name] = float(text)
        except ValueError as error:
            raise ModelError(f"{path} line {number}: {text!r} is not a number") from error
        if not math.isfinite(values[name]):
            raise ModelError(f"{path} line {number}: {text!r} is not a finite number")
    return values


def plusargs(params, **inputs):
    """The model's plusargs: one for each entry of the parameter file and each input, every one a finite number."""
    values = read_params(params)
    for name, value in inputs.items():
        value = float(value)
        if not math.isfinite(value):
            raise ModelError(f"{name} is {value}, not a number")
        values[name] = value
    return [f"+{name}={value!r}" for name, value in values.items()]


def run_detailed(executable, params, noise, bits_path, iin_dc_a, iin_peak_a=0.0, iin_hz=0.0,
                 clocks=320, clock_delay_s=CLOCK_DELAY_S, release_s=RELEASE_S):
    """Run the model; returns (bits, ranges), one bit per rising edge after reset release."""
    bits_path = Path(bits_path)
    bits_path.unlink(missing_ok=True)
    command = [
        str(executable),
        *plusargs(params, iin_dc_a=iin_dc_a, iin_peak_a=iin_peak_a, iin_hz=iin_hz,
                  clock_delay_s=clock_delay_s, release_s=release_s),
        f"+noise={noise}",
        f"+clocks={int(clocks)}",
        f"+bits={bits_path}",
    ]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"cannot start the model: {error}") from error
    bits_path.with_suffix(".log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"the model failed (exit status {result.returncode}):\n{tail(result.stdout + result.stderr)}")
    if not bits_path.is_file():
        raise ModelError(f"the model wrote no {bits_path}")
    return read_bits(bits_path, clocks), read_ranges(result.stdout)


def run_model(executable, params, noise, bits_path, **options):
    """Run the model; returns its bits (see run_detailed for the options)."""
    return run_detailed(executable, params, noise, bits_path, **options)[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="model parameter file")
    parser.add_argument("--noise", required=True, help="noise file, one line per clock after reset release")
    parser.add_argument("--iin-dc", type=float, required=True, help="photocurrent in A")
    parser.add_argument("--iin-peak", type=float, default=0.0, help="tone amplitude in A")
    parser.add_argument("--iin-hz", type=float, default=0.0, help="tone frequency in Hz")
    parser.add_argument("--clocks", type=int, required=True, help="rising edges after reset release")
    parser.add_argument("--clock-delay", type=float, default=CLOCK_DELAY_S, help="first rising clock edge in s")
    parser.add_argument("--release", type=float, default=RELEASE_S, help="reset release in s")
    parser.add_argument("--build", help="build folder (default: a temporary one)")
    parser.add_argument("--bits", help="bits file to keep (default: in the build folder)")
    args = parser.parse_args(argv)
    with tempfile.TemporaryDirectory(prefix="dsm_model_") as scratch:
        build = Path(args.build) if args.build else Path(scratch)
        try:
            executable = compile_model(build)
            bits, ranges = run_detailed(
                executable, args.params, args.noise, args.bits or build / "bits.txt",
                iin_dc_a=args.iin_dc, iin_peak_a=args.iin_peak, iin_hz=args.iin_hz, clocks=args.clocks,
                clock_delay_s=args.clock_delay, release_s=args.release,
            )
        except (ModelError, OSError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    print(f"ones = {sum(bits)}")
    print(f"density = {sum(bits) / len(bits):.6f}")
    for name, value in ranges.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
