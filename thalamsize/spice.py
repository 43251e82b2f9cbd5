"""Run one ngspice deck in a folder of its own, the way the kit expects, and read `name = value` lines.

The run is a plain subprocess, not spicelib's NGspiceSimulator (which the device tables' runner in
thalamsize/tablegen.py uses): its run() takes no environment, so PDK and OMP_THREAD_LIMIT would have
to be set in the whole process's os.environ, and it returns only the exit code, so the output would
be read back from the log files it writes; it also picks its executable once at import from a fixed
list before PATH, and its fixed `-r deck.raw` makes ngspice run the circuit's analysis a second time
after a .control section (ngspice 45, spicelib as pinned in requirements.lock, tried on this machine).
"""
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


# ngspice 45's lines for an operating point that its DC solver (plain Newton, then gmin stepping,
# then source stepping) did not find. After those fail it starts a transient op on its own, with no
# optran command in the deck or in the kit's .spiceinit. When that succeeds it prints only Notes
# ("Note: Transient op started", "Note: Transient op finished successfully") and exits 0; when it
# fails it prints "Error: Transient op failed, ...". With the fallback off (optran with a step of 0)
# it prints the second line below. These are the lines of tests/cases/transient_op_fallback.sp and
# of the decks in tests/test_spice.py as run on this machine. On a deck with a floating node,
# ".option noopiter" only skipped the plain Newton try; the fallback still ran and succeeded.
_OP_NOT_FOUND = re.compile(r"^[ \t]*(?:Note: Transient op started|"
                           r"Error: The operating point could not be simulated successfully)[^\n]*",
                           re.M | re.I)


def op_not_found(out: str) -> str | None:
    """The first line of an ngspice output that says its DC solver did not find an operating point
    (a transient op started in its place, or no operating point at all), or None. Gmin and source
    stepping are the DC solver's own and pass."""
    m = _OP_NOT_FOUND.search(out)
    return None if m is None else m.group(0).strip()


def run(deck: str, folder: str | Path) -> str:
    """Write `deck` to folder/deck.sp beside a copy of the kit's .spiceinit, run ngspice -b on one
    thread with PDK=ihp-sg13g2, and return its standard output. A missing ngspice, an operating point
    that the DC solver did not find (op_not_found), a non-zero exit or an ngspice error line raises
    SpiceError."""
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
    line = op_not_found(out)
    if line is not None:
        how = " and fell back to a transient op" if "transient op" in line.lower() else ""
        raise SpiceError(f"ngspice failed in {folder} (exit {p.returncode}): its DC solver found no "
                         f"operating point{how} (ngspice printed {line!r}); see {folder / 'ngspice.out'}")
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


def check_runs(folder: str | Path) -> tuple[int, list[str]]:
    """The count of bench runs that signoff left under `folder` (BENCH/CORNER/run.log) and the
    findings over them: one line for each run whose operating point ngspice's DC solver did not find (op_not_found). A
    folder with no run.log at all raises SpiceError: nothing read is no pass.

    This stands in for what signoff's own runner does not do: it judges the figures of a run whose
    operating point came from ngspice's transient-op fallback (signoff/pending, the row
    tool:transient_op)."""
    logs = sorted(Path(folder).glob("*/*/run.log"))
    if not logs:
        raise SpiceError(f"{folder}: no BENCH/CORNER/run.log to read (run `signoff run` first)")
    found = []
    for log in logs:
        line = op_not_found(log.read_text(errors="replace"))
        if line is not None:
            found.append(f"{log}: the DC solver found no operating point: {line}")
    return len(logs), found
