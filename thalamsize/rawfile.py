"""Read an ngspice binary raw file of real data (one plot), as `write` in a control section makes it.

The device-table decks (thalamsize/tablegen.py) write files of about 6,200 vectors of 67 points.
spicelib's raw reader took 4.2 s a deck on them (its header is read a character at a time, and each
trace is a Python object of its own), about a fifth of `make tables`; this reads the same file in a
few tens of milliseconds. Anything it does not expect (complex data, several plots, a header line it
cannot parse, fewer bytes than the header promises) is an error naming the file, never a guess.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """A raw file that cannot be read; the message names the file and the fault."""


def read(path: str | Path) -> dict[str, np.ndarray]:
    """The vectors of a real, single-plot binary raw file by name (lower case). ngspice writes an
    output whose unit is a voltage as v(@...): that name is given without the v( )."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    blob = path.read_bytes()
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise RawFileError(f"{path}: no 'Binary:' line (not a binary raw file)")
    try:
        head = blob[:mark].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: the header is not text") from None
    fields = {}
    var_at = None
    for i, line in enumerate(head):
        if line.startswith("Variables:"):
            var_at = i + 1
            break
        m = re.match(r"([A-Za-z. ]+):\s*(.*)$", line)
        if not m:
            raise RawFileError(f"{path}: header line {i + 1} {line!r} is not 'Key: value'")
        fields[m.group(1).strip()] = m.group(2).strip()
    if var_at is None:
        raise RawFileError(f"{path}: no 'Variables:' line")
    if fields.get("Flags", "").lower() != "real":
        raise RawFileError(f"{path}: Flags = {fields.get('Flags')!r}; only real data is read")
    try:
        n_var = int(fields["No. Variables"])
        n_pts = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: the header has no readable 'No. Variables' and 'No. Points'") from None
    names = head[var_at:]
    if len(names) != n_var:
        raise RawFileError(f"{path}: {len(names)} variable lines, the header says {n_var}")
    out_names = []
    for k, line in enumerate(names):
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(k):
            raise RawFileError(f"{path}: variable line {line!r} is not 'index name unit'")
        name = parts[1].lower()
        if name.startswith("v(@") and name.endswith(")"):
            name = name[2:-1]
        out_names.append(name)
    body = blob[mark + len(b"Binary:\n"):]
    want = n_var * n_pts * 8
    if len(body) != want:
        raise RawFileError(f"{path}: {len(body)} bytes of data, the header promises {want} "
                           f"({n_pts} points of {n_var} real vectors): a second plot or a cut file")
    data = np.frombuffer(body, dtype="<f8").reshape(n_pts, n_var)
    out: dict[str, np.ndarray] = {}
    for k, name in enumerate(out_names):
        out.setdefault(name, data[:, k].copy())
    return out
