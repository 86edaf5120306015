"""Block parameters of the modulator model, from simulations at the corner that signoff sets."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import dac_charge
from measure.waveform import BadWaveform, crossings, read_table, value_at
from model.noise import fit_white_flicker

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
PERIOD_S = 1 / 512e3
PHOTODIODE_SHUNT_OHM = 100e6

# comparator inputs of the dac_charge_held testbench's two chains
EDGE_SMALL_V = 3e-3
EDGE_LARGE_V = 0.15
CHARGE_LEAD_CLOCKS = 8

# an OTA's output range ends where its gain has fallen to this share of its peak
GAIN_SHARE = 0.1

# printed for the datasheet, not read by the model
FIGURES_ONLY = (
    "pole1_hz", "pole2_hz", "ota1_gain_db", "ota2_gain_db",
    "cmp_hysteresis_v", "cmp_preamp_gain", "noise_fit_pa", "noise_data_pa",
)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    """A block simulation failed or printed less than it must."""


def compose(deck, header, netlist, values=None):
    """A run deck: the deck's title and body after the corner's header and netlist.

    The deck's own model libraries, includes of cells that the netlist defines and
    vdd are dropped, because the header and netlist carry the corner's; other
    includes are made absolute. Each of values replaces the deck's own .param line
    of that name.
    """
    values = values or {}
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I))
    title, *body = Path(deck).read_text().splitlines()
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".param {name}={value:.9g}" for name, value in values.items()]
    replaced = ["vdd", *values]
    for line in body:
        words = line.split()
        if words and words[0].lower() == ".lib":
            continue
        if words and words[0].lower() == ".include":
            target = (Path(deck).parent / words[1]).resolve()
            if target.parent.name == "cells" and target.stem in defined:
                continue
            line = f".include {target}"
        match = re.match(r"^\s*\.param\s+(\w+)\s*=", line, re.I)
        if match and match.group(1).lower() in replaced:
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def run(deck, folder, header, netlist, values=None, name=None):
    """Runs a deck in a folder of its own under folder; returns (that folder, ngspice's output)."""
    place = Path(folder) / (name or Path(deck).stem)
    place.mkdir(parents=True, exist_ok=True)
    (place / "run.sp").write_text(compose(deck, header, netlist, values))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (place / "run.log").write_text(output)
    if done.returncode != 0 or re.search(r"^\s*error", output, re.M | re.I):
        raise SimulationError(f"ngspice failed on {Path(deck).name}; see {place / 'run.log'}")
    return place, output


def printed(output, names):
    """{name: value} of 'name = number' lines; the last one of each name counts."""
    found = {}
    for name in names:
        values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", output, re.M | re.I)
        if not values:
            raise SimulationError(f"the simulation printed no {name}")
        found[name] = float(values[-1])
        if not math.isfinite(found[name]):
            raise SimulationError(f"{name} is not finite")
    return found


def fit_admittance(frequency, admittance):
    """(a0, a1, a2) of Y(s) = b / s + a0 + a1 s + a2 s^2 fitted to a complex sweep.

    Each point is weighted by 1 / |Y|, so every frequency counts alike. The b / s term
    takes the testbench's DC servo; a2 takes the OTA's own pole.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if len(frequency) < 8 or len(frequency) != len(admittance) or np.any(frequency <= 0):
        raise BadWaveform("too few or bad points to fit an integrator")
    s = 2j * np.pi * frequency
    basis = np.stack([1 / s, np.ones_like(s), s, s * s], axis=1)
    weight = 1 / np.abs(admittance)
    system = np.concatenate([(basis * weight[:, None]).real, (basis * weight[:, None]).imag])
    target = np.concatenate([(admittance * weight).real, (admittance * weight).imag])
    solution, *_ = np.linalg.lstsq(system, target, rcond=None)
    return float(solution[1]), float(solution[2]), float(solution[3])


def output_range(drive, output, share=GAIN_SHARE):
    """(lowest, highest) output over the sweep where |d output / d drive| is at least share of its peak."""
    drive = np.asarray(drive, dtype=float)
    output = np.asarray(output, dtype=float)
    if len(drive) < 5 or len(drive) != len(output) or np.any(np.diff(drive) <= 0):
        raise BadWaveform("the output sweep is too short or its drive does not rise")
    gain = np.abs(np.diff(output) / np.diff(drive))
    peak = int(np.argmax(gain))
    low = high = peak
    while low > 0 and gain[low - 1] >= share * gain[peak]:
        low -= 1
    while high < len(gain) - 1 and gain[high + 1] >= share * gain[peak]:
        high += 1
    if low == 0 or high == len(gain) - 1:
        raise BadWaveform("the OTA's gain does not fall off within the sweep")
    inside = output[low:high + 2]
    return float(inside.min()), float(inside.max())


def threshold(time, clock, q, signal, half, lead):
    """Input at which the decisions change, from a monotonic ramp.

    Each decision is q at the falling clock edge after a rising one, against the
    input at that rising edge; the first lead decisions are skipped. The threshold is
    midway between the inputs of the last decision before the change and the first
    after it. A ramp whose decisions change not exactly once fails.
    """
    rises = crossings(time, clock, half, rising=True)
    falls = crossings(time, clock, half, rising=False)
    decisions = []
    for edge in rises[lead:]:
        sample = next((moment for moment in falls if moment > edge), None)
        if sample is None:
            break
        decisions.append((value_at(time, signal, edge), int(value_at(time, q, sample) > half)))
    if len(decisions) < 4:
        raise BadWaveform(f"{len(decisions)} decisions, too few for a threshold")
    changes = [k for k in range(1, len(decisions)) if decisions[k][1] != decisions[k - 1][1]]
    if len(changes) != 1:
        raise BadWaveform(f"the decisions change {len(changes)} times along the ramp, not once")
    k = changes[0]
    return (decisions[k - 1][0] + decisions[k][0]) / 2


def dac_currents(folder, header, netlist):
    _, output = run(DECKS / "dac_currents.sp", folder, header, netlist)
    found = printed(output, ["vcm_v", "dac1_q1_a", "dac1_q0_a", "dac2_q1_a", "dac2_q0_a", "centre_q1_a", "centre_q0_a"])
    return {
        "vcm_v": found["vcm_v"],
        "dac1_on_a": found["dac1_q1_a"],
        "dac1_off_a": found["dac1_q0_a"],
        "dac2_on_a": found["dac2_q0_a"],
        "dac2_off_a": found["dac2_q1_a"],
        "centre_q1_a": found["centre_q1_a"],
        "centre_q0_a": found["centre_q0_a"],
    }


def coupling(folder, header, netlist):
    _, output = run(DECKS / "coupling.sp", folder, header, netlist)
    return printed(output, ["r12_ohm"])


def integrators(folder, header, netlist, r12):
    """C1 and G1 from the photocurrent to x1, C2 and G2 from x1 to x2, and both OTAs' gains in place."""
    place, _ = run(DECKS / "integrators.sp", folder, header, netlist)
    nodes = ["x1", "x2", "iin", "vg2", "vcm"]
    table = read_table(place / "integrators.txt", [f"{node}_{part}" for node in nodes for part in ("re", "im")], scale="frequency")
    x1, x2, iin, vg2, vcm = (np.array(table[f"{node}_re"]) + 1j * np.array(table[f"{node}_im"]) for node in nodes)
    g1, c1, d1 = fit_admittance(table["frequency"], -1 / x1)
    a0, a1, a2 = fit_admittance(table["frequency"], -x1 / x2)
    if c1 <= 0 or a1 <= 0:
        raise SimulationError("an integrator fit gives a capacitance that is not positive")
    return {
        "c1_f": c1,
        "g1_s": g1,
        "c2_f": a1 / r12,
        "g2_s": a0 / r12,
        "pole1_hz": c1 / (2 * math.pi * d1) if d1 > 0 else math.inf,
        "pole2_hz": a1 / (2 * math.pi * a2) if a2 > 0 else math.inf,
        "ota1_gain_db": 20 * math.log10(abs(x1[0] / (iin[0] - vcm[0]))),
        "ota2_gain_db": 20 * math.log10(abs(x2[0] / (vg2[0] - vcm[0]))),
    }


def ota_limits(folder, header, netlist):
    place, _ = run(DECKS / "ota_limits.sp", folder, header, netlist)
    table = read_table(place / "ota_limits.txt", ["x1_v", "x2_v"], scale="v-sweep")
    x1_low, x1_high = output_range(table["v-sweep"], table["x1_v"])
    x2_low, x2_high = output_range(table["v-sweep"], table["x2_v"])
    return {"x1_min_v": x1_low, "x1_max_v": x1_high, "x2_min_v": x2_low, "x2_max_v": x2_high}


def comparator(folder, header, netlist, vdd):
    """Offset, hysteresis and preamplifier noise referred to x2."""
    place, _ = run(DECKS / "comparator_threshold.sp", folder, header, netlist)
    table = read_table(place / "threshold.txt", ["v(clk)", "v(q_u)", "in_u", "v(q_d)", "in_d"])
    up = threshold(table["time"], table["v(clk)"], table["v(q_u)"], table["in_u"], vdd / 2, CHARGE_LEAD_CLOCKS)
    down = threshold(table["time"], table["v(clk)"], table["v(q_d)"], table["in_d"], vdd / 2, CHARGE_LEAD_CLOCKS)
    _, output = run(DECKS / "comparator_noise.sp", folder, header, netlist)
    noise = printed(output, ["preamp_gain", "output_noise_v"])
    if noise["preamp_gain"] <= 1:
        raise SimulationError(f"preamplifier gain {noise['preamp_gain']:.3g} is not a gain")
    return {
        "cmp_offset_v": (up + down) / 2,
        "cmp_hysteresis_v": up - down,
        "cmp_noise_v": noise["output_noise_v"] / noise["preamp_gain"],
        "cmp_preamp_gain": noise["preamp_gain"],
    }


def dac1_edges(folder, header, netlist, vdd):
    """DAC1's extra sunk charge at each edge, for a small and a large comparator input, with OTA1 holding iin."""
    place, _ = run(ROOT / "benches" / "dac_charge_held.sp", folder, header, netlist)
    columns = dac_charge.HELD_COLUMNS
    table = read_table(place / "charge.txt", ["v(clk)", *(name for pair in columns.values() for name in pair)])
    found = {"edge_small_v": EDGE_SMALL_V, "edge_large_v": EDGE_LARGE_V}
    for name, (q, current) in columns.items():
        means = dac_charge.pair_means(table["time"], table["v(clk)"], table[q], table[current], vdd / 2, CHARGE_LEAD_CLOCKS)
        rise, fall, _ = dac_charge.edge_charges(means)
        found[f"rise_{name}_c"] = rise
        found[f"fall_{name}_c"] = fall
    return found


def input_noise(folder, header, netlist):
    place, _ = run(DECKS / "input_noise.sp", folder, header, netlist)
    table = read_table(place / "input_noise.txt", ["density"], scale="frequency")
    fit = fit_white_flicker(table["frequency"], table["density"])
    return {
        "noise_white_a2_per_hz": fit.white,
        "noise_flicker_a2": fit.flicker,
        "noise_fit_pa": fit.fit_rms_a * 1e12,
        "noise_data_pa": fit.data_rms_a * 1e12,
    }


def block_parameters(folder, header, netlist, vdd):
    """Every model parameter at this corner, with the figures that go with them."""
    found = {"period_s": PERIOD_S, "vdd_v": vdd, "photodiode_shunt_ohm": PHOTODIODE_SHUNT_OHM}
    found.update(dac_currents(folder, header, netlist))
    found.update(coupling(folder, header, netlist))
    found.update(integrators(folder, header, netlist, found["r12_ohm"]))
    found.update(ota_limits(folder, header, netlist))
    found.update(input_noise(folder, header, netlist))

    # the two transients side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        threshold_run = pool.submit(comparator, folder, header, netlist, vdd)
        edges_run = pool.submit(dac1_edges, folder, header, netlist, vdd)
        found.update(threshold_run.result())
        found.update(edges_run.result())
    return found


def write_params(path, found):
    lines = ["# modulator model parameters, written by model/params.py from block simulations"]
    lines += [f"{name} = {value:.9g}" for name, value in found.items() if name not in FIGURES_ONLY]
    Path(path).write_text("\n".join(lines) + "\n")


def corner_parameters(folder, header, netlist, vdd, out="model.params"):
    """Block parameters at this corner, written to folder/out and printed; returns (that file, the parameters)."""
    found = block_parameters(Path(folder) / "blocks", header, netlist, vdd)
    parameter_file = Path(folder) / out
    write_params(parameter_file, found)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return parameter_file, found


def environment():
    """(folder, header, netlist, vdd) from signoff's variables."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set; run this under signoff") from None
    return folder, header, netlist, vdd


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="model.params", help="parameter file, in the run folder")
    args = parser.parse_args(argv)
    try:
        corner_parameters(*environment(), out=args.out)
    except (SimulationError, BadWaveform, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
