"""Rows of numbers from simulator output files"""

import math
import pathlib

import numpy as np


def read_rows(path, error, width, least=1, comments=False):
    """Every row of a whitespace-separated file of finite numbers, as an array of rows.

    error is the exception class that the caller's module raises. Blank lines
    are skipped, and lines starting with # too when comments is set.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or (comments and text.startswith("#")):
            continue
        try:
            values = [float(word) for word in text.split()]
        except ValueError:
            raise error(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != width:
            raise error(f"{path}:{number}: {len(values)} numbers, expected {width}")
        if not all(map(math.isfinite, values)):
            raise error(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < least:
        raise error(f"{path}: {len(rows)} rows, too few")
    return np.array(rows).reshape(len(rows), width)
