"""Reader for ngspice ASCII raw files."""

import math


class RawFileError(Exception):
    pass


def _number(text, path):
    try:
        return float(text.split(",")[0])
    except ValueError:
        raise RawFileError(f"{path}: cannot read '{text}' as a number") from None


def _plain_name(name):
    """ngspice writes a let vector that shares a node's name as v(name) or i(name)."""
    name = name.lower()
    if len(name) > 3 and name[1] == "(" and name[0] in "vi" and name.endswith(")"):
        return name[2:-1]
    return name


def read_raw(path):
    """Return {name: list of floats} for the last plot in an ASCII raw file.

    A missing file, a header without the point count, a value that does not parse or
    fewer points than the header declares is an error: a run that was cut short must
    never look like a short sweep.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RawFileError(f"{path}: {error.strerror}") from None

    plots = []
    index = 0
    while index < len(lines):
        if lines[index].startswith("Title:"):
            plots.append(index)
        index += 1
    if not plots:
        raise RawFileError(f"{path}: no plot in file")
    return _read_plot(lines, plots[-1], path)


def _read_plot(lines, start, path):
    header = {}
    index = start
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    if index == len(lines):
        raise RawFileError(f"{path}: no variable list")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header lacks the variable or point count") from None
    if "complex" in header.get("Flags", ""):
        raise RawFileError(f"{path}: complex data needs read_raw_complex")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2:
            raise RawFileError(f"{path}: garbled variable line '{line}'")
        names.append(_plain_name(fields[1]))
    if len(names) != count:
        raise RawFileError(f"{path}: variable list is cut short")
    index += 1 + count
    if index >= len(lines) or not lines[index].startswith("Values:"):
        raise RawFileError(f"{path}: no values section")

    values = []
    for line in lines[index + 1:]:
        if line.startswith("Title:"):
            break
        fields = line.split()
        if not fields:
            continue
        values.append(fields[-1])
    if len(values) < count * points:
        got = len(values) // max(count, 1)
        raise RawFileError(f"{path}: {got} of {points} points, file is truncated")

    columns = {name: [] for name in names}
    for point in range(points):
        for column, name in enumerate(names):
            number = _number(values[point * count + column], path)
            if math.isnan(number):
                raise RawFileError(f"{path}: {name} is nan at point {point}")
            columns[name].append(number)
    return columns


def column(data, name, path="raw file"):
    try:
        return data[name.lower()]
    except KeyError:
        raise RawFileError(f"{path}: no vector '{name}' in {sorted(data)}") from None
