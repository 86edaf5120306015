"""Reading ngspice wrdata tables and finding threshold crossings."""

import math
from pathlib import Path


class BadWaveform(ValueError):
    """The table is missing, garbled, or lacks what the measurement needs."""


def read_table(path, names, scale="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as {name: [floats]}.

    Names are compared in lower case. Every name asked for must be present, the scale
    column (time, or frequency for an AC sweep) must come first and rise, and every
    field must be a finite number.
    """
    path = Path(path)
    if not path.is_file():
        raise BadWaveform(f"{path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BadWaveform(f"{path} holds no waveform")
    header = [word.lower() for word in lines[0]]
    if header[0] != scale:
        raise BadWaveform(f"{path} does not start with a {scale} column")
    wanted = [scale, *(name.lower() for name in names)]
    if missing := [name for name in wanted if name not in header]:
        raise BadWaveform(f"{path} has no column {', '.join(missing)}")
    columns = {name: [] for name in wanted}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise BadWaveform(f"{path} line {number} has {len(words)} fields, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BadWaveform(f"{path} line {number} is not numeric") from None
        if not all(map(math.isfinite, values)):
            raise BadWaveform(f"{path} line {number} holds a value that is not finite")
        for name in wanted:
            columns[name].append(values[header.index(name)])
    steps = columns[scale]
    if any(later < earlier for earlier, later in zip(steps, steps[1:])):
        raise BadWaveform(f"{path}: {scale} runs backwards")
    return columns


def crossings(time, values, level, rising):
    """Times at which values pass level upwards (rising) or downwards, linearly interpolated."""
    found = []
    for k in range(1, len(time)):
        before, after = values[k - 1] - level, values[k] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            span = values[k] - values[k - 1]
            fraction = 0.0 if span == 0 else (level - values[k - 1]) / span
            found.append(time[k - 1] + fraction * (time[k] - time[k - 1]))
    return found


def value_at(time, values, moment):
    """The waveform at one moment, linearly interpolated."""
    if not time[0] <= moment <= time[-1]:
        raise BadWaveform(f"{moment:.6g} s lies outside the record ({time[0]:.6g} to {time[-1]:.6g} s)")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    fraction = 0.0 if span == 0 else (moment - time[low]) / span
    return values[low] + fraction * (values[high] - values[low])


def window(time, columns, start, end):
    """(time, {name: values}) of the samples from start to end."""
    keep = [k for k, moment in enumerate(time) if start <= moment <= end]
    if len(keep) < 3:
        raise BadWaveform(f"fewer than three samples between {start:.6g} and {end:.6g} s")
    return [time[k] for k in keep], {name: [values[k] for k in keep] for name, values in columns.items()}
