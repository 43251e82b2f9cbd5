"""Run one ngspice deck in a folder of its own, the way the kit expects, and read `name = value` lines."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path


class SpiceError(RuntimeError):
    pass


def kit_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not (root / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise SpiceError(f"the kit's ngspice set-up is missing under {root}")
    return root


def run(deck: str, folder: str | Path) -> str:
    """Write `deck` to folder/deck.sp beside a copy of the kit's .spiceinit, run ngspice -b on one
    thread with PDK=ihp-sg13g2, and return its standard output. A missing ngspice, a non-zero exit
    or an ngspice error line raises SpiceError."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    # One thread: ngspice 45 sets its OpenMP thread count itself (two unless num_threads is set), so
    # OMP_NUM_THREADS alone does not hold it; OMP_THREAD_LIMIT does.
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1", OMP_THREAD_LIMIT="1")
    p = subprocess.run([exe, "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
    out = p.stdout + p.stderr
    (folder / "ngspice.out").write_text(out)
    if p.returncode != 0 or re.search(r"^\s*Error", out, re.M | re.I):
        raise SpiceError(f"ngspice failed in {folder} (exit {p.returncode}); see {folder / 'ngspice.out'}")
    return out


def values(out: str) -> dict[str, float]:
    """Every `name = number` line of an ngspice output (the last one of a name wins)."""
    found = {}
    for m in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", out, re.M):
        try:
            found[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            continue
    return found
