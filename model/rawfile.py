"""Reader for ngspice's ASCII raw files (set filetype=ascii; write FILE)."""

from pathlib import Path

import numpy as np


def read_ascii_raw(path):
    """Return (names, array of shape (points, variables)) from an ASCII raw file of one real plot."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no raw file {path}")
    lines = path.read_text(errors="replace").splitlines()
    n_vars = n_points = None
    names = []
    i = 0
    while i < len(lines):
        line = lines[i]
        low = line.lower()
        if low.startswith("flags:") and "complex" in low:
            raise ValueError(f"{path}: complex data is not read here")
        if low.startswith("no. variables:"):
            n_vars = int(line.split(":")[1])
        elif low.startswith("no. points:"):
            n_points = int(line.split(":")[1])
        elif low.startswith("variables:"):
            if n_vars is None:
                raise ValueError(f"{path}: variables before their count")
            for k in range(n_vars):
                parts = lines[i + 1 + k].split()
                names.append(parts[1])
            i += n_vars
        elif low.startswith("values:"):
            break
        i += 1
    else:
        raise ValueError(f"{path}: no Values section")
    if not n_vars or n_points is None or len(names) != n_vars:
        raise ValueError(f"{path}: incomplete header")
    tokens = " ".join(lines[i + 1:]).split()
    expected = n_points * (n_vars + 1)
    if len(tokens) < expected:
        raise ValueError(f"{path}: {len(tokens)} numbers, expected {expected}")
    data = np.array(tokens[:expected], dtype=float).reshape(n_points, n_vars + 1)[:, 1:]
    return names, data
