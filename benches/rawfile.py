"""Reading an ngspice ASCII rawfile."""
from pathlib import Path

import numpy as np

from ngspice import SimulationError


def read_ascii_raw(path):
    """Vectors of one plot of an ASCII rawfile, as a dict of numpy arrays."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError("no rawfile %s" % path)
    lines = path.read_text().splitlines()
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        complex_values = "complex" in header.get("Flags", "")
    except (KeyError, ValueError) as error:
        raise SimulationError("rawfile %s has no readable header" % path) from error
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2:
            raise SimulationError("garbled variable line in %s: %r" % (path, line))
        names.append(fields[1])
    values_at = index + 1 + count
    if len(names) != count or values_at >= len(lines) or not lines[values_at].startswith("Values:"):
        raise SimulationError("rawfile %s has %d of %d variables" % (path, len(names), count))
    numbers = []
    for line in lines[values_at + 1:]:
        fields = line.split()
        if not fields:
            continue
        numbers.append(fields[-1])
    if len(numbers) != count * points:
        raise SimulationError("rawfile %s has %d values, expected %d" % (path, len(numbers), count * points))
    try:
        if complex_values:
            parsed = [complex(*map(float, text.split(","))) for text in numbers]
        else:
            parsed = [float(text) for text in numbers]
    except (TypeError, ValueError) as error:
        raise SimulationError("garbled value in %s" % path) from error
    table = np.array(parsed).reshape(points, count)
    return {name: table[:, column] for column, name in enumerate(names)}


def bare(name):
    """A vector name without the v( ) or i( ) that a rawfile wraps it in."""
    if len(name) > 3 and name[1] == "(" and name.endswith(")") and name[0] in "vi":
        return name[2:-1]
    return name
