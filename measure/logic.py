"""Logic testbenches of dsm_ctrl under Icarus: the self-checking testbench and the reset test."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from model import noise, simulate

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests" / "cases" / "model_nominal.params"
BENCH_SOURCES = [ROOT / "model" / "dsm_model.sv", ROOT / "rtl" / "dsm_ctrl.sv", ROOT / "rtl" / "gated_clock_probe.sv",
                 ROOT / "rtl" / "dsm_ctrl_tb.sv"]
RESET_SOURCES = [ROOT / "rtl" / "dsm_ctrl.sv", ROOT / "rtl" / "gated_clock_probe.sv", ROOT / "rtl" / "dsm_ctrl_reset_tb.sv"]

# the kit's Verilog models of its standard cells (dsm_ctrl holds its clock-gating cell)
KIT_CELLS = ("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v",
             "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v")

# A tone as input, so that q has runs of both values.
TONE = {"iin_dc_a": 1e-6, "iin_peak_a": 0.9e-6, "iin_hz": 2000.0}
NOISE_LINES = 1000
NOISE_SEED = 1

# fewer checks than this means a testbench stopped early
BENCH_MIN_CHECKS = 2000
RESET_MIN_CHECKS = 120

TOOL_ERROR = re.compile(r"VVP ERROR|FATAL|%Fatal", re.I)
REPORTED = re.compile(r"^(failure|error) at .*$", re.M)


class LogicError(RuntimeError):
    """A testbench could not be compiled or run, or printed less than it must."""


def write_noise(path, params_path, lines, seed):
    """The model's noise file at the parameters' circuit noise, with unit normals for shot and comparator noise."""
    try:
        levels = noise.read_params(params_path)
        noise.write_sequence(path, levels["noise_white_a2_per_hz"], levels["noise_flicker_a2"], lines, levels["period_s"], seed)
    except ValueError as error:
        raise LogicError(str(error)) from error
    return path


def kit_cells():
    """The kit's cell models, which must all be there."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LogicError("PDK_ROOT is not set, so the kit's cell models can't be found")
    paths = [Path(root) / name for name in KIT_CELLS]
    for path in paths:
        if not path.is_file():
            raise LogicError(f"the kit's cell models are missing: {path}")
    return paths


def icarus(sources, work, name, plusargs=()):
    """Compile and run one testbench, whose top module is name; returns what it printed."""
    compiled = work / f"{name}.vvp"
    libraries = [argument for path in kit_cells() for argument in ("-l", str(path))]
    steps = [
        ["iverilog", "-g2012", "-s", name, "-o", str(compiled), *map(str, sources), *libraries],
        ["vvp", "-n", str(compiled), *plusargs],
    ]
    printed = ""
    with open(work / f"{name}.log", "w") as log:
        for command in steps:
            log.write("$ " + " ".join(command) + "\n")
            try:
                result = subprocess.run(command, capture_output=True, text=True, cwd=work)
            except OSError as error:
                raise LogicError(f"cannot start {command[0]}: {error}") from error
            log.write(result.stdout + result.stderr)
            if result.returncode != 0:
                raise LogicError(f"{command[0]} failed on {name} (exit status {result.returncode}):\n"
                                 + "\n".join((result.stdout + result.stderr).strip().splitlines()[-10:]))
            if TOOL_ERROR.search(result.stdout + result.stderr):
                raise LogicError(f"{command[0]} reported an error on {name}, see {work / f'{name}.log'}")
            printed = result.stdout
    return printed


def count(printed, name, source):
    """The one 'name = N' line of a testbench."""
    found = re.findall(rf"^{name} = (\d+)$", printed, re.M)
    if len(found) != 1:
        raise LogicError(f"{source} printed {len(found)} lines '{name} = N', not one")
    return int(found[0])


def run(work):
    """(failures, unknown_outputs, pd_clock_edges) of the two testbenches, built in work."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    noise = write_noise(work / "noise.txt", PARAMS, NOISE_LINES, NOISE_SEED)
    try:
        plusargs = [*simulate.plusargs(PARAMS, **TONE), f"+noise={noise}"]
    except simulate.ModelError as error:
        raise LogicError(str(error)) from error

    bench = icarus(BENCH_SOURCES, work, "dsm_ctrl_tb", plusargs)
    reset = icarus(RESET_SOURCES, work, "dsm_ctrl_reset_tb")
    for printed in (bench, reset):
        for match in REPORTED.finditer(printed):
            print(match.group(0), file=sys.stderr)

    if (checks := count(bench, "checks", "dsm_ctrl_tb")) < BENCH_MIN_CHECKS:
        raise LogicError(f"dsm_ctrl_tb made {checks} checks, at least {BENCH_MIN_CHECKS} are expected")
    if (checks := count(reset, "checks", "dsm_ctrl_reset_tb")) < RESET_MIN_CHECKS:
        raise LogicError(f"dsm_ctrl_reset_tb made {checks} checks, at least {RESET_MIN_CHECKS} are expected")
    pd_clock_edges = count(bench, "pd_clock_edges", "dsm_ctrl_tb") + count(reset, "pd_clock_edges", "dsm_ctrl_reset_tb")
    return count(bench, "failures", "dsm_ctrl_tb"), count(reset, "unknown_outputs", "dsm_ctrl_reset_tb"), pd_clock_edges


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="build folder (default: $SIGNOFF_DIR, else a temporary folder)")
    args = parser.parse_args(argv)
    with tempfile.TemporaryDirectory(prefix="dsm_logic_") as scratch:
        work = args.work or os.environ.get("SIGNOFF_DIR") or scratch
        try:
            failures, unknown_outputs, pd_clock_edges = run(work)
        except (LogicError, OSError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    print(f"pd_clock_edges = {pd_clock_edges}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
