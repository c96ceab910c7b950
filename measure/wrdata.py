# ----------------------------------------------------------------------------
# wrdata.py : reader of ngspice wrdata tables
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np


def read_table(path, columns, minimum_rows, error=ValueError):
    """Columns by name of a wrdata table written with wr_singlescale and
    wr_vecnames. Every fault of the file raises error with its reason."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: file not found")
    lines = path.read_text().splitlines()
    if not lines:
        raise error(f"{path}: empty file")

    header = [name.lower() for name in lines[0].split()]
    missing = [name for name in columns if name not in header]
    if missing:
        raise error(f"{path}: missing column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise error(f"{path}, line {number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise error(f"{path}, line {number}: non-numeric data") from None
    if len(rows) < minimum_rows:
        raise error(f"{path}: {len(rows)} rows, at least {minimum_rows} needed")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise error(f"{path}: NaN or infinite value")
    return {name: table[:, header.index(name)] for name in columns}
