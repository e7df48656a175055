# ==========================================================================
# wrdata.py  numeric rows of ngspice wrdata files
# ==========================================================================

import math


def numeric_rows(path, rows, columns, first_line=1):
    """Rows of `columns` finite numbers; the first row is line `first_line`."""
    table = []
    for number, row in enumerate(rows, start=first_line):
        fields = row.split()
        if len(fields) != columns:
            raise ValueError(f"{path} line {number}: {len(fields)} fields, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path} line {number}: not a number in {row.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path} line {number}: non-finite value in {row.strip()!r}")
        table.append(values)
    return table
