# ----------------------------------------------------------------------------
# rawfile.py  Reader for ngspice raw files
# ----------------------------------------------------------------------------
import pathlib

import numpy as np


class RawFileError(ValueError):
    pass


_HEADER_LIMIT = 1 << 20


def read(path, names=None):
    """Vectors of the first plot in an ngspice raw file, by lower-case name.

    Binary and ascii files of real data are read. With names, only those
    vectors (and time, when the plot has it) are returned, and a name that
    the file does not hold raises RawFileError.
    """
    path = pathlib.Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from error
    if not data:
        raise RawFileError(f"{path}: empty file")

    header, body, kind = _split(path, data)
    fields, variables = _parse_header(path, header)
    count = fields["points"]
    width = len(variables)

    if kind == "binary":
        values = _binary_values(path, body, count, width)
    else:
        values = _ascii_values(path, body, count, width)

    vectors = {name: values[:, index].copy() for index, name in enumerate(variables)}
    if names is None:
        return vectors
    return _select(path, vectors, names)


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------

def _split(path, data):
    for marker, kind in ((b"Binary:\n", "binary"), (b"Values:\n", "ascii")):
        position = data.find(marker, 0, _HEADER_LIMIT)
        if position >= 0:
            return data[:position], data[position + len(marker):], kind
    raise RawFileError(f"{path}: no 'Binary:' or 'Values:' section, not an ngspice raw file")


def _parse_header(path, header):
    try:
        text = header.decode("ascii")
    except UnicodeDecodeError as error:
        raise RawFileError(f"{path}: header is not plain text") from error

    lines = text.splitlines()
    if not lines or not lines[0].startswith("Title:"):
        raise RawFileError(f"{path}: header does not start with 'Title:'")

    fields = {}
    variables = []
    listing = False
    for line in lines[1:]:
        if listing:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(variables):
                raise RawFileError(f"{path}: garbled variable line {line!r}")
            variables.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        key = key.strip().lower()
        value = value.strip()
        if key == "flags":
            fields["flags"] = value.lower().split()
        elif key == "no. variables":
            fields["variables"] = _count(path, key, value)
        elif key == "no. points":
            fields["points"] = _count(path, key, value)
        elif key == "variables":
            listing = True

    for key in ("flags", "variables", "points"):
        if key not in fields:
            raise RawFileError(f"{path}: header has no '{key}' line")
    if "complex" in fields["flags"]:
        raise RawFileError(f"{path}: complex data is not supported")
    if "real" not in fields["flags"]:
        raise RawFileError(f"{path}: unknown data flags {fields['flags']}")
    if len(variables) != fields["variables"] or not variables:
        raise RawFileError(f"{path}: header lists {len(variables)} variables, "
                           f"expected {fields['variables']}")
    if fields["points"] < 1:
        raise RawFileError(f"{path}: header reports no points")
    return fields, variables


def _count(path, key, value):
    try:
        return int(value)
    except ValueError as error:
        raise RawFileError(f"{path}: '{key}' is not a number ({value!r})") from error


# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

def _binary_values(path, body, count, width):
    needed = count * width * 8
    if len(body) < needed:
        raise RawFileError(f"{path}: truncated, {len(body) // (8 * width)} of {count} points")
    values = np.frombuffer(body[:needed], dtype="<f8").reshape(count, width)
    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: values are not finite")
    return values


def _ascii_values(path, body, count, width):
    try:
        tokens = body.decode("ascii").split()
    except UnicodeDecodeError as error:
        raise RawFileError(f"{path}: ascii values are not plain text") from error

    values = np.empty((count, width))
    position = 0
    for point in range(count):
        if position + width + 1 > len(tokens):
            raise RawFileError(f"{path}: truncated, {point} of {count} points")
        if tokens[position] != str(point):
            raise RawFileError(f"{path}: garbled values at point {point}")
        try:
            values[point] = [float(token) for token in tokens[position + 1:position + 1 + width]]
        except ValueError as error:
            raise RawFileError(f"{path}: garbled value at point {point}") from error
        position += width + 1
    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: values are not finite")
    return values


def _select(path, vectors, names):
    wanted = [name.lower() for name in names]
    missing = [name for name in wanted if name not in vectors]
    if missing:
        raise RawFileError(f"{path}: no vector {', '.join(missing)}; "
                           f"the file holds {', '.join(vectors)}")
    chosen = {name: vectors[name] for name in wanted}
    if "time" in vectors:
        chosen["time"] = vectors["time"]
    return chosen
