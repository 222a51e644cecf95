"""Reader of ngspice wrdata tables"""
import os

import numpy as np


def read(path):
    """Return {name: numpy array}, complex where the name stands twice in the header."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such table")
    with open(path) as f:
        header = f.readline().split()
        rows = []
        for n, line in enumerate(f, start=2):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != len(header):
                raise ValueError(f"{path}:{n}: {len(fields)} columns, header has {len(header)}")
            try:
                rows.append([float(x) for x in fields])
            except ValueError:
                raise ValueError(f"{path}:{n}: not a number in {line.strip()!r}") from None
    if not header:
        raise ValueError(f"{path}: empty table")
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    out = {}
    i = 0
    while i < len(header):
        name = header[i]
        if name in out:
            raise ValueError(f"{path}: vector {name} appears again at column {i + 1}")
        if i + 1 < len(header) and header[i + 1] == name:
            out[name] = data[:, i] + 1j * data[:, i + 1]
            i += 2
        else:
            out[name] = data[:, i]
            i += 1
    return out


def table_path(argv, default_name):
    """The table named on the command line, else default_name in the run folder ($SIGNOFF_DIR)."""
    return argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), default_name)


def need(table, names, path="table"):
    """The named vectors, or ValueError naming the first one missing."""
    missing = [n for n in names if n not in table]
    if missing:
        raise ValueError(f"{path}: missing vector(s) {', '.join(missing)}")
    return [table[n] for n in names]
