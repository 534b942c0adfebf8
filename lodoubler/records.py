"""Reading of ngspice wrdata records."""

import pathlib

import numpy


class RecordError(Exception):
    """A record that is missing, empty, truncated or garbled."""


def read_record(path, vectors):
    """Return the scale and the list of vectors of a wrdata file holding `vectors` vectors."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    rows = []
    with path.open() as stream:
        for number, line in enumerate(stream, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * vectors:
                raise RecordError(f"{path}:{number}: {len(fields)} columns, expected {2 * vectors}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise RecordError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not rows:
        raise RecordError(f"{path}: empty record")
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise RecordError(f"{path}: NaN or infinite value")
    scale = data[:, 0]
    for column in range(2, 2 * vectors, 2):
        if not numpy.array_equal(data[:, column], scale):
            raise RecordError(f"{path}: scale of vector {column // 2 + 1} differs from the first")
    values = [data[:, column] for column in range(1, 2 * vectors, 2)]

    # ngspice repeats a time point at breakpoints; keep the later one
    steps = numpy.diff(scale)
    if numpy.any(steps < 0):
        line = int(numpy.argmax(steps < 0)) + 2
        raise RecordError(f"{path}: scale decreases at data row {line}")
    keep = numpy.append(steps > 0, True)
    return scale[keep], [value[keep] for value in values]
