"""ngspice raw file reader"""

import argparse
import os
from pathlib import Path

import numpy as np


class RawError(Exception):
    """A raw file that is missing, cut short or not what ngspice writes."""


def read(path):
    """The first plot of an ngspice raw file, binary or ASCII, as {name: array}.

    Names are lower case as ngspice writes them (time, v(out_ip), i(vdda)). Complex plots give complex arrays.
    """
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    data = path.read_bytes()
    header, names, flags, points, start, binary = _header(path, data)
    complex_values = "complex" in flags
    count = len(names)
    if binary:
        width = 16 if complex_values else 8
        need = points * count * width
        body = data[start:start + need]
        if len(body) < need:
            raise RawError(f"{path}: {points} points of {count} variables need {need} bytes, found {len(body)}")
        values = np.frombuffer(body, dtype="<f8").copy()
        if complex_values:
            values = values[0::2] + 1j * values[1::2]
        table = values.reshape(points, count)
    else:
        table = _ascii_values(path, data[start:].decode("ascii", "replace"), points, count, complex_values)
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: holds values that are not finite numbers")
    return {name: table[:, index] for index, name in enumerate(names)}


def _header(path, data):
    """Parse the header up to 'Binary:' or 'Values:'."""
    for marker, binary in ((b"Binary:\n", True), (b"Values:\n", False)):
        end = data.find(marker)
        if end >= 0:
            start = end + len(marker)
            break
    else:
        raise RawError(f"{path}: no 'Binary:' or 'Values:' line, so this is not an ngspice raw file")
    try:
        lines = data[:end].decode("ascii").split("\n")
    except UnicodeDecodeError:
        raise RawError(f"{path}: the header is not text") from None
    fields, names, flags, points, count = {}, [], "", None, None
    reading_variables = False
    for line in lines:
        if reading_variables and line.startswith(("\t", " ")) and line.strip():
            words = line.split()
            if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                raise RawError(f"{path}: variable line {line.strip()!r} can't be read")
            names.append(words[1].lower())
            continue
        reading_variables = False
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            reading_variables = True
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
        flags = fields.get("flags", "real").lower()
    except (KeyError, ValueError):
        raise RawError(f"{path}: the header lacks a readable 'No. Variables' or 'No. Points'") from None
    if count != len(names) or count == 0:
        raise RawError(f"{path}: the header names {len(names)} variables but says {count}")
    if points <= 0:
        raise RawError(f"{path}: the plot holds no points")
    return fields, names, flags, points, start, binary


def _ascii_values(path, text, points, count, complex_values):
    numbers = []
    for word in text.split():
        if complex_values and "," in word:
            real, imaginary = word.split(",", 1)
            numbers.append(complex(float(real), float(imaginary)))
            continue
        try:
            numbers.append(float(word))
        except ValueError:
            raise RawError(f"{path}: {word!r} is not a number") from None
    # Each point starts with its index, which is dropped
    width = count + 1
    if len(numbers) < points * width:
        raise RawError(f"{path}: {points} points of {count} variables need {points * width} numbers, found {len(numbers)}")
    table = np.array(numbers[:points * width], dtype=complex if complex_values else float).reshape(points, width)
    return table[:, 1:]


def trace(plot, name, path="raw file"):
    """One named vector, with an error that names what is there."""
    key = name.lower()
    if key not in plot:
        raise RawError(f"{path}: has no vector {name} (it has {', '.join(sorted(plot))})")
    return plot[key].real


def raw_argument(description, name, argv=None):
    """The raw file named on a post script's command line, or NAME in $SIGNOFF_DIR."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("raw", nargs="?", help=f"raw file (default: {name} in $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    return Path(arguments.raw or Path(os.environ.get("SIGNOFF_DIR", ".")) / name)
