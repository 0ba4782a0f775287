"""ngspice raw files"""

from pathlib import Path

import numpy


class RawError(ValueError):
    pass


def read(path):
    """Vector name to values of a binary real raw file with one plot, and the header's fields."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()

    # Read the header's fields, then the variable list
    fields, names = {}, []
    listing = False
    for line in header:
        if listing:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise RawError(f"{path}: unreadable variable line {line!r}")
            names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            listing = True
        else:
            fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no variable or point count in the header") from None
    if fields.get("Flags", "").split() != ["real"]:
        raise RawError(f"{path}: only real data is read, not {fields.get('Flags')!r}")
    if count != len(names):
        raise RawError(f"{path}: the header lists {len(names)} variables but counts {count}")

    # Check the length before taking the values
    body = memoryview(data)[marker + len(b"Binary:\n"):]
    expected = count * points * 8
    if len(body) != expected:
        raise RawError(f"{path}: {len(body)} bytes of data where {points} points of {count} variables need {expected}")
    values = numpy.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: values[:, index].copy() for index, name in enumerate(names)}, fields
