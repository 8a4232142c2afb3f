import pathlib

import numpy

from dahlia.files import complete_text


def read_columns(path, columns=None, min_columns=2):
    """Rows of a wrdata file written with wr_singlescale and wr_vecnames, as (names, rows)."""
    path = pathlib.Path(path)
    text = complete_text(path)
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: expected a header line and at least two rows")

    names = lines[0].split()
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise ValueError(f"{path}: first line is not a header of vector names")
    if columns is not None and len(names) != columns:
        raise ValueError(f"{path}: {len(names)} columns, expected {columns}")
    if len(names) < min_columns:
        raise ValueError(f"{path}: {len(names)} columns, expected at least {min_columns}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} values, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from error
    rows = numpy.array(rows)

    if not numpy.all(numpy.isfinite(rows)):
        raise ValueError(f"{path}: values are not finite")
    time = rows[:, 0]
    if numpy.any(numpy.diff(time) < 0) or time[-1] <= time[0]:
        raise ValueError(f"{path}: first column is not an increasing time")
    return names, rows
