import math
import re
from pathlib import Path

import numpy as np


class SpiceOutputError(ValueError):
    """Raised when ngspice output is missing, incomplete or cannot be parsed."""


def read_wrdata(path, names, complex_values=False):
    """Read a table written by ngspice's wrdata with wr_singlescale and wr_vecnames set.

    Returns a dict with the scale under its header name (time, frequency) and
    every vector in names under the name as given. With complex_values, each
    vector must occupy a real and an imaginary column, as AC results do.
    ngspice writes a transient point twice at a breakpoint: a row whose time
    equals that of the row before replaces it. A scale that falls is an error.
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names:
        raise SpiceOutputError(f"{path}: no vector names requested")

    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SpiceOutputError(f"{path}: file not found (did wrdata run?)") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise SpiceOutputError(f"{path}: file is empty")

    header_line, header = lines[0]
    if _is_number(header[0]):
        raise SpiceOutputError(f"{path}: no header of vector names (set wr_vecnames)")
    header = [name.lower() for name in header]
    scale = header[0]
    if scale in header[1:]:
        raise SpiceOutputError(f"{path}: scale '{scale}' repeats (set wr_singlescale)")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise SpiceOutputError(
                f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise SpiceOutputError(f"{path}:{number}: non-numeric value") from None
        if not all(math.isfinite(value) for value in row):
            raise SpiceOutputError(f"{path}:{number}: value is not finite")
        if rows and row[0] < rows[-1][0]:
            raise SpiceOutputError(f"{path}:{number}: {scale} falls from {rows[-1][0]:g} to {row[0]:g}")
        if rows and row[0] == rows[-1][0]:
            if scale != "time":
                raise SpiceOutputError(f"{path}:{number}: {scale} {row[0]:g} repeats")
            rows[-1] = row
            continue
        rows.append(row)
    if not rows:
        raise SpiceOutputError(f"{path}: header but no data rows")
    table = np.array(rows)

    result = {scale: table[:, 0]}
    for name in names:
        columns = [index for index, column in enumerate(header) if column == name.lower()]
        if not columns:
            raise SpiceOutputError(f"{path}: no vector '{name}' (columns: {' '.join(header)})")
        if complex_values:
            if len(columns) != 2 or columns[1] != columns[0] + 1:
                raise SpiceOutputError(
                    f"{path}: vector '{name}' is not a real/imaginary column pair")
            result[name] = table[:, columns[0]] + 1j * table[:, columns[1]]
        else:
            # an AC vector read as real would silently lose its phase
            if len(columns) != 1:
                raise SpiceOutputError(
                    f"{path}: vector '{name}' has {len(columns)} columns (complex data?)")
            result[name] = table[:, columns[0]]
    return result


_NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
_ASSIGNMENT = re.compile(r"^\s*([A-Za-z_][\w.()\[\],#]*)\s*=(.*)$")
_VALUE = re.compile(rf"^\s*({_NUMBER})(?:\s.*)?$")
_FAILED_MEASURE = re.compile(r"^\s*\.?meas(?:ure)?\s+\S+\s+(\S+).*\bfailed!?\s*$", re.IGNORECASE)
_MEASURE_ERROR = re.compile(r"^\s*error:\s*measure\s+(\S+)", re.IGNORECASE)
_ABORTED = re.compile(r"simulation\(s\) aborted|timestep too small", re.IGNORECASE)


def read_measures(text, names=None):
    """Parse the "name = value" lines that .meas, print and echo leave in an ngspice log.

    Raises SpiceOutputError when any measure is reported as failed, when an
    analysis was aborted, when a value cannot be read, when one name carries
    two different values, or when a name in names is missing. Every value found
    is returned, not only those in names.
    """
    if not isinstance(text, str):
        raise SpiceOutputError("log text must be a string")
    if not text.strip():
        raise SpiceOutputError("log is empty")

    values = {}
    failed = []
    for number, line in enumerate(text.splitlines(), 1):
        if _ABORTED.search(line):
            raise SpiceOutputError(f"log line {number}: analysis aborted: {line.strip()}")

        match = _FAILED_MEASURE.match(line) or _MEASURE_ERROR.match(line)
        if match:
            failed.append(match.group(1))
            continue

        match = _ASSIGNMENT.match(line)
        if not match:
            continue
        name, rest = match.group(1), match.group(2)
        if not rest.strip() or rest.split()[0].lower() == "failed":
            failed.append(name)
            continue
        value = _VALUE.match(rest)
        if not value:
            raise SpiceOutputError(f"log line {number}: cannot read value of '{name}': {line.strip()}")
        value = float(value.group(1))

        # a measure prints once from .meas and again from print or echo
        if name in values and not math.isclose(values[name], value, rel_tol=1e-5, abs_tol=1e-30):
            raise SpiceOutputError(
                f"log line {number}: '{name}' is {value:g} here and {values[name]:g} before")
        values[name] = value

    if failed:
        raise SpiceOutputError(f"failed measures: {', '.join(sorted(set(failed)))}")
    if names is not None:
        if isinstance(names, str):
            names = [names]
        missing = [name for name in names if name not in values]
        if missing:
            raise SpiceOutputError(f"missing from log: {', '.join(missing)}")
    return values


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True
