import math
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


def read_raw(path):
    """Read an ngspice ASCII raw file into {lower-case vector name: array}."""
    return read_raw_with_types(path)[0]


def read_raw_with_types(path):
    """Return the vectors and a second mapping of name to type (voltage, current, time)."""
    path = Path(path)

    def fail(message):
        raise RawFileError(f"{path}: {message}")

    try:
        data = path.read_bytes()
    except OSError as error:
        fail(f"cannot read the file ({error.strerror})")
    if not data.strip():
        fail("the file is empty")

    # Latin-1 decodes any byte, so binary data reaches the header check below
    # instead of stopping in the decoder.
    lines = data.decode("latin-1").splitlines()

    # HEADER
    header = {}
    names = []
    types = {}
    number = 0
    while True:
        if number >= len(lines):
            fail("no Values: line, the data is missing")
        line = lines[number]
        number += 1
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            fail(f"line {number}: not a header field: {line.strip()[:60]!r}")
        if key == "binary":
            fail("binary data, the deck must set filetype=ascii before write")
        if key == "values":
            break
        if key != "variables":
            header[key] = value.strip()
            continue

        for field in ("flags", "no. variables", "no. points"):
            if field not in header:
                fail(f"header field {field!r} is missing")
        flags = header["flags"].lower().split()
        if "complex" in flags or "real" not in flags:
            fail(f"flags are {header['flags']!r}, only real data is accepted")
        try:
            count = int(header["no. variables"])
            points = int(header["no. points"])
        except ValueError:
            fail("No. Variables or No. Points is not an integer")
        if count < 1 or points < 1:
            fail(f"header gives {count} variables and {points} points, nothing to read")

        for index in range(count):
            if number >= len(lines):
                fail(f"the variable list ends after {index} of {count} entries")
            fields = lines[number].split()
            number += 1
            if len(fields) < 3 or fields[0] != str(index):
                fail(f"line {number}: variable {index} expected, found {lines[number - 1].strip()!r}")
            name = fields[1].lower()
            if name in types:
                fail(f"vector {name} is listed twice")
            names.append(name)
            types[name] = fields[2].lower()

    if not names:
        fail("no Variables: list before Values:")

    # VALUES
    rows = []
    for number in range(number + 1, len(lines) + 1):
        fields = lines[number - 1].split()
        if not fields:
            continue
        if len(fields) == 2:
            if rows and len(rows[-1]) != len(names):
                fail(f"point {len(rows) - 1} holds {len(rows[-1])} of {len(names)} values")
            if fields[0] != str(len(rows)):
                fail(f"line {number}: point {len(rows)} expected, found index {fields[0]!r}")
            rows.append([])
            fields = fields[1:]
        elif len(fields) != 1 or not rows:
            fail(f"line {number}: cannot parse {lines[number - 1].strip()[:60]!r}")
        try:
            value = float(fields[0])
        except ValueError:
            fail(f"line {number}: {fields[0]!r} is not a number")
        if not math.isfinite(value):
            fail(f"line {number}: value {fields[0]!r} is not finite")
        rows[-1].append(value)

    if not rows:
        fail("no values after Values:")
    if len(rows[-1]) != len(names):
        fail(f"point {len(rows) - 1} holds {len(rows[-1])} of {len(names)} values")
    if len(rows) != points:
        fail(f"{len(rows)} points read, header says {points}")

    table = np.array(rows, dtype=float)
    vectors = {name: table[:, column].copy() for column, name in enumerate(names)}
    return vectors, types
