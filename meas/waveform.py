# ----------------------------------------------------------------------------
# waveform.py    wrdata tables, crossings and the read schedule
# ----------------------------------------------------------------------------

import os
import pathlib
import sys


class MeasurementError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return pathlib.Path(folder)


def read_table(path, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The scale column (time, or v-sweep for a DC sweep) must increase.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two rows of data")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    steps = columns.get(scale)
    if steps is None:
        raise MeasurementError(f"{path}: no {scale} column")
    if any(later <= earlier for earlier, later in zip(steps, steps[1:])):
        raise MeasurementError(f"{path}: {scale} does not increase")
    return columns


def column(table, name):
    key = name.lower()
    if key not in table:
        raise MeasurementError(f"no column {name}")
    return table[key]


def crossings(time, values, level, start, stop):
    """Times in [start, stop) where values cross level, each as (time, rising)."""
    found = []
    for index in range(1, len(time)):
        t0, t1 = time[index - 1], time[index]
        if t1 < start or t0 >= stop:
            continue
        v0, v1 = values[index - 1] - level, values[index] - level
        if (v0 < 0) != (v1 < 0):
            when = t0 + (t1 - t0) * v0 / (v0 - v1)
            if start <= when < stop:
                found.append((when, v1 > v0))
    return found


def value_at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise MeasurementError(f"time {when:g} lies outside the waveform")
    for index in range(1, len(time)):
        if time[index] >= when:
            t0, t1 = time[index - 1], time[index]
            share = (when - t0) / (t1 - t0)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def read_schedule(path):
    """The generated list of cycles: (cycle, rise_ns, kind, address, value, timed)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    schedule = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 6 or fields[2] not in ("N", "R", "T", "W"):
            raise MeasurementError(f"{path}:{number}: garbled line")
        try:
            schedule.append((int(fields[0]), float(fields[1]), fields[2], int(fields[3]),
                             int(fields[4]), fields[5] == "1"))
        except ValueError:
            raise MeasurementError(f"{path}:{number}: garbled line") from None
    if not schedule:
        raise MeasurementError(f"{path}: no cycles")
    return schedule


def main_guard(function):
    try:
        function()
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)


def read_ascii_raw(path):
    """Vectors of an ngspice ascii raw file (one real plot), keyed by lower-case name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    try:
        variables = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise MeasurementError(f"{path}: not an ascii raw file") from None
    names = []
    for line in lines[names_at:names_at + variables]:
        fields = line.split()
        if len(fields) < 3:
            raise MeasurementError(f"{path}: garbled variable line")
        names.append(fields[1].lower())
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise MeasurementError(f"{path}: garbled value line") from None
    if points < 1 or len(numbers) != points * variables:
        raise MeasurementError(f"{path}: {len(numbers)} values for {points} points of {variables} vectors")
    return {name: numbers[index::variables] for index, name in enumerate(names)}
