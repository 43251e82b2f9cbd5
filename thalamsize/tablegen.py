"""Build step 1: sweep sg13_hv_nmos and sg13_hv_pmos in ngspice 45 and write the device tables.

`make tables` (python -m thalamsize tables --out build/tables) writes one table a device, process
corner and temperature: 2 devices x 5 corners (tt, ss, ff, sf, fs of the kit's cornerMOShv.lib) x
3 temperatures (-40, 27, 85 C) = 30 CSV files, each read by thalamsize.tables. Nothing here is
committed: the tables are rebuilt from this file and the kit.

One deck a table: every (L, W, |V_BS|) of the sweep is an instance of its own in that deck, with a
0 V source in its drain so that the drain terminal current is measured; all instances share the gate
and drain nodes, and each |V_BS| level has a bulk node of its own. The deck runs one DC sweep of V_GS
at each V_DS. Voltages and currents are source-referred magnitudes: the pMOS deck puts gate and drain
below the source and the bulk above it, and stores |I_D|. The PSP model's operating-point outputs
gm, gds, gmb, cgg and vth are type-normalised (positive for the pMOS too), read as they are. The
table's gate capacitance is the whole of it: PSP's cgg is the intrinsic part only, so the gate-source
and gate-drain overlap outputs (cgsol, cgdol, fringe included) and the gate-bulk overlap (the
instance's lp_cgbov) are added; an AC gate current of the device alone agrees (tests/test_tables.py).

The budget is a count, held by `check_budget` before anything runs: DECKS decks of at most
POINTS_PER_DECK device operating points each (instances x V_DS levels x V_GS points).
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import rawfile, spice, tables

# The sweep (build step 1, architecture section 2.1; DR-4 and DR-9 of "Design review of the plan").
L_UM = {
    "sg13_hv_nmos": (0.45, 0.6, 0.8, 1.0, 1.35, 2.0, 3.0, 4.0, 6.0, 8.0, 10.0),
    "sg13_hv_pmos": (0.40, 0.6, 0.8, 1.0, 1.2, 2.0, 3.0, 4.0, 6.0, 8.0, 10.0),
}
# Finger widths the solver may use, from the kit's minimum (0.30 um) to 5 um (the model is valid to
# 10 um; a wider device takes more fingers); the loader interpolates between them in 1/W.
W_UM = (0.3, 0.5, 1.0, 2.0, 5.0)
VGS_STEP = 0.055
VGS_STOP = 3.63
VGS_V = tuple(round(VGS_STEP * k, 6) for k in range(round(VGS_STOP / VGS_STEP) + 1))
VDS_V = (0.05, 0.3, 1.0, 1.65, 2.0, 2.5, 2.97, 3.3, 3.63)
VBS_V = (0.0, 0.3, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 2.7, 3.0, 3.3, 3.465, 3.63)  # steps of at most 0.3 V
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS_C = (-40, 27, 85)
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
INNER = {"sg13_hv_nmos": "nsg13_hv_nmos", "sg13_hv_pmos": "nsg13_hv_pmos"}
OPVARS = ("gm", "gds", "gmb", "cgg", "cgsol", "cgdol", "vth")
# Bias-independent: read once, from an operating point before the sweeps (each saved output costs
# the DC sweeps time at every point).
CONSTVARS = ("lp_cgbov",)
CONST_OUT = "const.raw"

# Budget, in counts: decks, and device operating points per deck.
DECKS = 30
POINTS_PER_DECK = 470_000
GMIN = 1e-15


class TableGenError(RuntimeError):
    """A sweep that cannot run or whose output cannot be read; the message names the deck."""


@dataclass(frozen=True)
class Deck:
    device: str
    corner: str
    temp: int

    @property
    def name(self) -> str:
        return tables.table_name(self.device, self.corner, self.temp)

    @property
    def pmos(self) -> bool:
        return self.device == "sg13_hv_pmos"


def plan() -> list[Deck]:
    return [Deck(d, c, t) for d in DEVICES for c in CORNERS for t in TEMPS_C]


def instances(device: str) -> list[tuple[float, float, float]]:
    """(L, W, |V_BS|) of each instance of a deck, in the order of their numbers."""
    return [(l, w, b) for l in L_UM[device] for w in W_UM for b in VBS_V]


def points_per_deck(device: str) -> int:
    return len(instances(device)) * len(VDS_V) * len(VGS_V)


def check_budget(decks: list[Deck]) -> None:
    if len(decks) > DECKS:
        raise TableGenError(f"{len(decks)} decks: over the budget of {DECKS}")
    for d in DEVICES:
        n = points_per_deck(d)
        if n > POINTS_PER_DECK:
            raise TableGenError(f"{d}: {n} operating points a deck, over the budget of {POINTS_PER_DECK}")


def sweep_header() -> dict[str, str]:
    return {"sweep.VGS": " ".join(f"{v:g}" for v in VGS_V),
            "sweep.VDS": " ".join(f"{v:g}" for v in VDS_V),
            "sweep.VBS": " ".join(f"{v:g}" for v in VBS_V),
            "sweep.W": " ".join(f"{v:g}" for v in W_UM)}


def _out_name(i: int) -> str:
    return f"vds{i}.raw"


def deck_text(deck: Deck) -> str:
    """The ngspice deck of one table."""
    s = -1 if deck.pmos else 1  # sign of gate and drain against the source; the bulk goes the other way
    inner = INNER[deck.device]
    lines = [
        f"* thalamsize device table: {deck.device}, corner {deck.corner}, {deck.temp} C "
        "(written by thalamsize/tablegen.py, `make tables`)",
        f"* {len(instances(deck.device))} instances (L x W x |V_BS|), a DC sweep of V_GS at each of "
        f"{len(VDS_V)} V_DS levels; source at 0 V, {'gate and drain below it, bulk above' if deck.pmos else 'gate and drain above it, bulk below'}.",
        f".lib cornerMOShv.lib mos_{deck.corner}",
        "* gmin 1e-15 S: the default 1e-12 S reads as picoamperes at the low end of the sweep (DR-10).",
        f".option gmin={GMIN:g}",
        f".temp {deck.temp}",
        "Vg g 0 0",
        f"Vd d 0 {s * VDS_V[0]:g}",
    ]
    for j, vbs in enumerate(VBS_V):
        lines.append(f"Vb{j} b{j} 0 {-s * vbs:g}")
    saves, consts = [], []
    for k, (l, w, vbs) in enumerate(instances(deck.device)):
        j = VBS_V.index(vbs)
        lines.append(f"Vm{k} d d{k} 0")
        lines.append(f"X{k} d{k} g 0 b{j} {deck.device} w={w:g}u l={l:g}u ng=1")
        saves.append(f"i(vm{k})")
        saves.extend(f"@n.x{k}.{inner}[{p}]" for p in OPVARS)
        consts.extend(f"@n.x{k}.{inner}[{p}]" for p in CONSTVARS)
    lines += [".control", "* one thread: ngspice's own thread count, not OMP_NUM_THREADS, sets it",
              "set num_threads=1", "set filetype=binary"]
    for i in range(0, len(consts), 24):
        lines.append("save " + " ".join(consts[i:i + 24]))
    lines += ["op", f"write {CONST_OUT}", "destroy all", "* `delete all` empties the save list",
              "delete all"]
    for i in range(0, len(saves), 24):
        lines.append("save " + " ".join(saves[i:i + 24]))
    for i, vds in enumerate(VDS_V):
        lines += [f"alter vd dc = {s * vds:g}",
                  f"dc vg 0 {s * VGS_STOP:g} {s * VGS_STEP:g}",
                  f"write {_out_name(i)}",
                  "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def kit_spiceinit() -> Path:
    """The kit's .spiceinit (found by thalamsize.spice, the project's one place for it)."""
    try:
        return spice.kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    except spice.SpiceError as e:
        raise TableGenError(str(e)) from None


def ngspice_version() -> str:
    exe = shutil.which("ngspice")
    if exe is None:
        raise TableGenError("ngspice is not on PATH")
    p = subprocess.run([exe, "-v"], capture_output=True, text=True)
    m = re.search(r"ngspice-(\d+)", p.stdout + p.stderr)
    if p.returncode != 0 or m is None:
        raise TableGenError(f"`ngspice -v` printed no version (exit {p.returncode})")
    return f"ngspice-{m.group(1)}"


_LOG_FAULTS = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|"
                         r"no convergence|iteration limit|singular matrix|gmin stepping failed|"
                         r"source stepping failed|transient op", re.I | re.M)


def run_deck(deck: Deck, out: Path, version: str) -> Path:
    """Run one deck in its own folder and write its table; returns the table's path."""
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    class KitNgspice(NGspiceSimulator):
        # Plain ngspice as the kit's .spiceinit expects it, without spicelib's default
        # compatibility mode (ngbehavior), which changes how model files are read.
        _compatibility_mode = None

    folder = (out / "runs" / deck.name).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit_spiceinit(), folder / ".spiceinit")
    netlist = folder / "deck.sp"
    netlist.write_text(deck_text(deck))
    t_start = time.monotonic()
    env_keep = dict(os.environ)
    os.environ.update(PDK="ihp-sg13g2", OMP_NUM_THREADS="1", OMP_THREAD_LIMIT="1")
    try:
        rc = KitNgspice.run(netlist, [], None, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL,
                            cwd=folder, exe_log=True)
    finally:
        os.environ.clear()
        os.environ.update(env_keep)
    log = folder / "deck.log"
    text = (log.read_text(errors="replace") if log.is_file() else "") + \
        ((folder / "deck.exe.log").read_text(errors="replace") if (folder / "deck.exe.log").is_file() else "")
    if rc != 0:
        raise TableGenError(f"{deck.name}: ngspice exited {rc}; see {folder}")
    t_sim = time.monotonic() - t_start
    m = _LOG_FAULTS.search(text)
    if m:
        raise TableGenError(f"{deck.name}: ngspice reported {m.group(0).strip()!r}; see {folder}")

    inst = instances(deck.device)
    n_l, n_w, n_b = len(L_UM[deck.device]), len(W_UM), len(VBS_V)
    shape = (n_l, n_w, n_b, len(VDS_V), len(VGS_V))
    arrays = {k: np.empty(shape) for k in ("ID", *OPVARS, *CONSTVARS)}
    sign = -1.0 if deck.pmos else 1.0
    inner = INNER[deck.device]

    def read(path: Path) -> dict[str, np.ndarray]:
        try:
            return rawfile.read(path)
        except rawfile.RawFileError as e:
            raise TableGenError(f"{deck.name}: {e}") from None

    def pick(cols, path, name, n):
        if name not in cols:
            raise TableGenError(f"{deck.name}: {path.name} has no vector {name}")
        v = cols[name]
        if len(v) != n:
            raise TableGenError(f"{deck.name}: {path.name} holds {len(v)} points of {name}, not {n}")
        return v

    path_c = folder / CONST_OUT
    cols = read(path_c)
    for k in range(len(inst)):
        il, iw, ib = k // (n_w * n_b), (k // n_b) % n_w, k % n_b
        for p in CONSTVARS:
            arrays[p][il, iw, ib, :, :] = pick(cols, path_c, f"@n.x{k}.{inner}[{p}]", 1)[0]
    for i, vds in enumerate(VDS_V):
        path_i = folder / _out_name(i)
        cols = read(path_i)
        if "v(v-sweep)" not in cols:
            raise TableGenError(f"{deck.name}: {path_i.name} has no sweep vector v(v-sweep)")
        scale = np.abs(cols["v(v-sweep)"])
        if len(scale) != len(VGS_V) or not np.allclose(scale, VGS_V, atol=1e-6):
            raise TableGenError(f"{deck.name}: {path_i.name} holds {len(scale)} V_GS points, not the "
                                f"{len(VGS_V)} of the sweep 0 to {VGS_STOP} V; see {folder}")
        n = len(VGS_V)
        for k in range(len(inst)):
            il, iw, ib = k // (n_w * n_b), (k // n_b) % n_w, k % n_b
            arrays["ID"][il, iw, ib, i, :] = sign * pick(cols, path_i, f"i(vm{k})", n)
            for p in OPVARS:
                arrays[p][il, iw, ib, i, :] = pick(cols, path_i, f"@n.x{k}.{inner}[{p}]", n)
    for key, a in arrays.items():
        if not np.all(np.isfinite(a)):
            raise TableGenError(f"{deck.name}: {key} holds a value that is not finite")
    if np.any(arrays["ID"] <= 0):
        raise TableGenError(f"{deck.name}: a drain current of zero or the wrong sign in the sweep")

    w_of = np.array(W_UM)[None, :, None, None, None]
    grid = np.meshgrid(np.array(L_UM[deck.device]), np.array(W_UM), np.array(VBS_V), np.array(VDS_V),
                       np.array(VGS_V), indexing="ij")
    cols = {
        "L": grid[0], "W": grid[1], "VGS": grid[4], "VDS": grid[3], "VBS": grid[2],
        "ID/W": arrays["ID"] / w_of,
        "gm/ID": arrays["gm"] / arrays["ID"],
        "gds/ID": arrays["gds"] / arrays["ID"],
        "gmb/ID": arrays["gmb"] / arrays["ID"],
        "cgg/W": (arrays["cgg"] + arrays["cgsol"] + arrays["cgdol"] + arrays["lp_cgbov"]) / w_of,
        "V_T": arrays["vth"],
    }
    header = {
        "kit": "ihp-sg13g2",
        "device": deck.device,
        "corner": deck.corner,
        "temp": str(deck.temp),
        "ngspice": version,
        "models": f"cornerMOShv.lib mos_{deck.corner}, gmin {GMIN:g} S",
        "sweep.L": " ".join(f"{v:g}" for v in L_UM[deck.device]),
        **sweep_header(),
    }
    path = out / f"{deck.name}.csv"
    tables.write(path, header, {k: v.ravel() for k, v in cols.items()})
    for i in range(len(VDS_V)):  # the table holds all of it
        (folder / _out_name(i)).unlink()
    (folder / CONST_OUT).unlink()
    (folder / "times.txt").write_text(f"ngspice {t_sim:.1f} s, table {time.monotonic() - t_start - t_sim:.1f} s\n")
    return path


def _job(args):
    deck, out, version = args
    t0 = time.monotonic()
    path = run_deck(deck, Path(out), version)
    times = (Path(out).resolve() / "runs" / deck.name / "times.txt").read_text().strip()
    return deck.name, path, time.monotonic() - t0, times


def cores() -> int:
    return len(os.sched_getaffinity(0))


def build(out: str | Path, jobs: int | None = None, log=print) -> list[Path]:
    """Run every deck, at most `jobs` (default: the machine's core count) at once, and write the
    tables, then the plot. Any failing deck fails the whole build; nothing is marked done."""
    out = Path(out)
    decks = plan()
    check_budget(decks)
    kit_spiceinit()  # a missing kit fails before anything runs
    version = ngspice_version()
    if version != "ngspice-45":
        raise TableGenError(f"this is {version}; the tables are made with ngspice-45")
    jobs = min(jobs or cores(), cores())
    out.mkdir(parents=True, exist_ok=True)
    stamp = out / ".done"
    stamp.unlink(missing_ok=True)
    t0 = time.monotonic()
    paths, failed = [], []
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        futures = {ex.submit(_job, (d, str(out), version)): d for d in decks}
        for fut, d in futures.items():
            try:
                name, path, secs, times = fut.result()
                paths.append(path)
                log(f"table {name}: {secs:.1f} s ({times})")
            except Exception as e:  # every failure is reported, and fails the build below
                msg = str(e) or type(e).__name__
                failed.append(msg if msg.startswith(d.name) else f"{d.name}: {type(e).__name__}: {msg}")
    if failed:
        raise TableGenError("decks failed:\n  " + "\n  ".join(failed))
    from . import tableplot
    paths += tableplot.plot_all(out)
    wall = time.monotonic() - t0
    summary = (f"{len(decks)} decks, {points_per_deck(DEVICES[0])} and {points_per_deck(DEVICES[1])} "
               f"operating points a deck, {jobs} at once on {cores()} cores: {wall:.0f} s wall")
    (out / "summary.txt").write_text(summary + "\n")
    log(summary)
    stamp.write_text(summary + "\n")
    return paths
