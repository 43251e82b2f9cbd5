"""`thalamsize mc`: Monte Carlo of col_array16's flat outputs over the edge peak."""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import sizes, specification, spice, tables
from .equations import EquationError, mismatch

BENCH = "mc"
CONFIG = "signoff/column.toml"
SPEC = "spec/column.toml"
OUT = Path("build/mc")
PNG = OUT / "mc_hist.png"
CORNERS = ("tt", "tt_cold", "tt_hot")
SAMPLES = 500
GROUP_SAMPLES = 40
CONFIDENCE = 0.95
PIXELS = 16

# the four judged figures, each with the row of the limits file that holds it
FIGURES = {
    "flat_dark_over_edge": "mc_flat_dark",
    "flat_bright_over_edge": "mc_flat_bright",
    "flat_dark_over_edge_left": "mc_flat_dark",
    "flat_bright_over_edge_left": "mc_flat_bright",
}
PEAKS = ("edge_peak_right_mv", "edge_peak_left_mv")
DEVIATIONS = tuple(f"dev_{side}_{k}_mv" for side in ("right", "left") for k in range(PIXELS))
READ = tuple(FIGURES) + PEAKS + DEVIATIONS

# histogram panels: each flat pixel with the figure it forms, then the edge peaks
PANELS = (
    ("dark flat pixel", (("dev_right_3_mv", "flat_dark_over_edge", "pixel 3, bright right"),
                         ("dev_left_12_mv", "flat_dark_over_edge_left", "pixel 12, bright left"))),
    ("bright flat pixel", (("dev_right_12_mv", "flat_bright_over_edge", "pixel 12, bright right"),
                           ("dev_left_3_mv", "flat_bright_over_edge_left", "pixel 3, bright left"))),
    ("edge peak", (("edge_peak_right_mv", None, "bright right"),
                   ("edge_peak_left_mv", None, "bright left"))),
)

# kit devices whose instance parameter mm_ok switches their mismatch draws
MISMATCH_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "rhigh", "rppd", "cap_cmim")
# kit devices without a mismatch draw
PLAIN_MODELS = ("dpantenna",)
CELLS = ("col_tile", "col_bias", "col_iv", "col_array16")
# every device off, for the check of the switch against a run without the kit's mismatch sections
NO_GROUP = "none"
# the kit's mismatch resistors keep one sigma of offset at mm_ok=0 (nsmm = gauss(1, 1, 0) with
# sw_mman=1), so every device off is held near the nominal run, not equal to it
NOMINAL_BOUND_MV = 0.05

_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
_FIGURE_LINE = re.compile(r"^[ \t]*([A-Za-z_]\w*)[ \t]*=[ \t]*(\S*)[ \t]*$", re.M)
_SEED = re.compile(r"^[ \t]*\.option\b[^\n]*\bseed[ \t]*=[ \t]*(\d+)", re.M | re.I)
_ERROR = re.compile(r"^[ \t]*(stderr[ \t]+)?error\b[^\n]*", re.M | re.I)
_MISMATCH_LIB = re.compile(r"^([ \t]*\.lib[ \t]+\S+[ \t]+\w+)_mismatch[ \t]*$", re.M | re.I)


class MonteCarloError(RuntimeError):
    """A run, log, cell or configuration that cannot be used; the message names the file."""


@dataclass(frozen=True)
class Sample:
    seed: int
    values: dict[str, float]
    log: Path


# logs

def read_log(path: str | Path, names=READ) -> dict[str, float]:
    """Each named figure of an ngspice log, each printed once as a finite number."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as e:
        raise MonteCarloError(f"{path}: cannot read the run's log ({e.strerror})") from None
    err = _ERROR.search(text)
    if err:
        raise MonteCarloError(f"{path}: ngspice reported an error: {err.group(0).strip()!r}")
    line = spice.op_not_found(text)
    if line is not None:
        raise MonteCarloError(f"{path}: the DC solver found no operating point: {line!r}")
    wanted = {n.lower(): n for n in names}
    found: dict[str, float] = {}
    for m in _FIGURE_LINE.finditer(text):
        key = m.group(1).lower()
        if key not in wanted:
            continue
        name, raw = wanted[key], m.group(2)
        if name in found:
            raise MonteCarloError(f"{path}: {name} is printed more than once")
        if not _NUMBER.fullmatch(raw):
            raise MonteCarloError(f"{path}: {name} = {raw!r} is not a number")
        value = float(raw)
        if not math.isfinite(value):
            raise MonteCarloError(f"{path}: {name} = {raw!r} is not finite")
        found[name] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise MonteCarloError(f"{path}: no {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''} in the log")
    return found


def read_seed(deck: str | Path) -> int:
    deck = Path(deck)
    try:
        m = _SEED.search(deck.read_text(errors="replace"))
    except OSError as e:
        raise MonteCarloError(f"{deck}: cannot read the run's deck ({e.strerror})") from None
    if m is None:
        raise MonteCarloError(f"{deck}: no .option seed in the run's deck")
    return int(m.group(1))


def sample_folder(runs: str | Path, corner: str, k: int) -> Path:
    return Path(runs) / "spec" / BENCH / f"{corner}_sample_{k}"


def read_samples(runs: str | Path, corner: str, count: int) -> list[Sample]:
    """Samples 1 to `count` of one corner under a signoff output folder, every one required."""
    out = []
    for k in range(1, count + 1):
        folder = sample_folder(runs, corner, k)
        if not folder.is_dir():
            raise MonteCarloError(f"{folder}: no run folder for sample {k} at {corner}")
        out.append(Sample(read_seed(folder / "run.sp"), read_log(folder / "run.log"), folder / "run.log"))
    return out


# statistics

def sigma_interval(sigma: float, n: int, confidence: float = CONFIDENCE) -> tuple[float, float]:
    """The chi-square interval of a normal population's sigma, from a sample sigma (ddof=1) of n values."""
    from scipy.stats import chi2

    if n < 2:
        raise MonteCarloError(f"a sigma needs two samples or more, not {n}")
    dof = n - 1
    tail = (1 - confidence) / 2
    return (sigma * math.sqrt(dof / chi2.ppf(1 - tail, dof)), sigma * math.sqrt(dof / chi2.ppf(tail, dof)))


def worst(values, seeds) -> tuple[float, int]:
    """The value of largest magnitude and its seed (the first of equal magnitudes)."""
    values, seeds = list(values), list(seeds)
    if not values or len(values) != len(seeds):
        raise MonteCarloError(f"{len(values)} values against {len(seeds)} seeds")
    i = max(range(len(values)), key=lambda j: (abs(values[j]), -j))
    return values[i], seeds[i]


def statistics(values, seeds, limit: float | None = None) -> dict:
    """Count, mean, sigma (ddof=1) with its interval, the worst sample, and whether sigma is at most `limit`."""
    import numpy as np

    x = np.asarray(list(values), dtype=float)
    if x.size < 2:
        raise MonteCarloError(f"a sigma needs two samples or more, not {x.size}")
    if not np.all(np.isfinite(x)):
        raise MonteCarloError("a sample is not finite")
    sigma = float(np.std(x, ddof=1))
    low, high = sigma_interval(sigma, x.size)
    value, seed = worst(x.tolist(), seeds)
    out = {"n": int(x.size), "mean": float(np.mean(x)), "sigma": sigma, "sigma_low": low, "sigma_high": high,
           "worst": value, "worst_seed": int(seed)}
    if limit is not None:
        out.update(limit=limit, met=bool(sigma <= limit))
    return out


def corner_statistics(samples: list[Sample], limits: dict[str, float]) -> dict:
    seeds = [s.seed for s in samples]
    figures = {f: statistics([s.values[f] for s in samples], seeds, limits[f]) for f in FIGURES}
    peaks = {p: statistics([s.values[p] for s in samples], seeds) for p in PEAKS}
    return {"samples": len(samples), "figures": figures, "edge_peak": peaks}


def read_limits(spec_path: str | Path = SPEC) -> dict[str, float]:
    """Each figure's greatest sigma, from its row of the limits file the specification names."""
    try:
        rows = specification.load(spec_path).rows
    except specification.SpecError as e:
        raise MonteCarloError(str(e)) from None
    out = {}
    for figure, row in FIGURES.items():
        r = rows.get(row)
        if r is None or r.max is None or r.statistic != "sigma":
            raise MonteCarloError(f"{spec_path}: no row {row} with a greatest sigma")
        out[figure] = r.max
    return out


# mismatch switch

def mismatch_off(text: str, keep=(), where: str = "netlist") -> tuple[str, list[str]]:
    """The netlist with mm_ok=0 on every kit device instance that draws mismatch, save those named in
    `keep` (device names without the leading X), and the names kept. A line this cannot read is refused."""
    keep = {k.upper() for k in keep}
    out, kept = [], []
    for n, line in enumerate(text.splitlines(keepends=True), 1):
        s = line.strip()
        low = s.lower()
        if not s or s.startswith("*") or low.startswith((".subckt", ".ends")):
            out.append(line)
            continue
        if s[0] not in "xX" or any(c in s for c in ";$"):
            raise MonteCarloError(f"{where}, line {n}: cannot read {s[:60]!r}")
        tokens = s.split()
        first = next((i for i, t in enumerate(tokens) if "=" in t), len(tokens))
        model = tokens[first - 1].lower() if first >= 2 else ""
        if first < 3 or any(t.startswith("=") or t.endswith("=") for t in tokens[first:]):
            raise MonteCarloError(f"{where}, line {n}: cannot read {s[:60]!r}")
        if model in PLAIN_MODELS or model in CELLS:
            out.append(line)
            continue
        if model not in MISMATCH_MODELS:
            raise MonteCarloError(f"{where}, line {n}: cannot tell whether {model} draws mismatch")
        if any(t.lower().startswith("mm_ok=") for t in tokens[first:]):
            raise MonteCarloError(f"{where}, line {n}: {tokens[0]} sets mm_ok already")
        name = tokens[0][1:].upper()
        if name in keep:
            if name in kept:
                raise MonteCarloError(f"{where}, line {n}: {tokens[0]} is instantiated twice")
            kept.append(name)
            out.append(line)
            continue
        body = line.rstrip("\r\n")
        out.append(body + " mm_ok=0" + line[len(body):])
    missing = keep - set(kept)
    if missing:
        raise MonteCarloError(f"{where}: no device {', '.join(sorted(missing))} to keep")
    return "".join(out), kept


def groups() -> dict[str, tuple[str, tuple[str, ...] | None]]:
    """Each group: the cell it lies in and its device names (None: the whole cell)."""
    out: dict[str, tuple[str, tuple[str, ...] | None]] = {g: ("col_tile", d) for g, d in mismatch.TILE_GROUPS.items()}
    out.update({g: (cell, None) for g, cell in mismatch.CELL_GROUPS.items()})
    return out


def config_cells(config: str | Path) -> tuple[str, dict[str, Path]]:
    """The configuration's text and each cell's schematic; one without the mc bench is refused."""
    config = Path(config)
    try:
        text = config.read_text()
        data = tomllib.loads(text)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise MonteCarloError(f"{config}: cannot read the configuration ({e})") from None
    if not any(b.get("name") == BENCH for b in data.get("bench", [])):
        raise MonteCarloError(f"{config}: no [[bench]] named {BENCH}")
    cells = {c.get("name"): c.get("schematic") for c in data.get("cell", [])}
    missing = [c for c in CELLS if not cells.get(c)]
    if missing:
        raise MonteCarloError(f"{config}: no schematic of {', '.join(missing)}")
    return text, {c: Path(cells[c]) for c in CELLS}


def group_cells(group: str, schematics: dict[str, Path], folder: Path) -> dict[str, Path]:
    """The four cells with the mismatch of every device outside `group` off, written into `folder`."""
    known = groups()
    if group != NO_GROUP and group not in known:
        raise MonteCarloError(f"no device group {group!r}: {', '.join([*known, NO_GROUP])}")
    cell, devices = known.get(group, (None, None))
    folder.mkdir(parents=True, exist_ok=True)
    out = {}
    for name, src in schematics.items():
        try:
            text = src.read_text()
        except OSError as e:
            raise MonteCarloError(f"{src}: cannot read the cell ({e.strerror})") from None
        if name == cell and devices is None:
            edited = text
        else:
            edited, _ = mismatch_off(text, devices if name == cell else (), str(src))
        dst = folder / f"{name}.spice"
        dst.write_text(edited)
        out[name] = dst
    return out


def ungrouped(schematic: Path) -> list[str]:
    """col_tile's devices with mismatch that no tile group names."""
    text, _ = mismatch_off(schematic.read_text(), (), str(schematic))
    named = {d.upper() for ds in mismatch.TILE_GROUPS.values() for d in ds}
    found = re.findall(r"^[ \t]*X(\S+)[^\n]*\bmm_ok=0\b", text, re.M | re.I)
    return [d for d in found if d.upper() not in named]


def group_config(text: str, schematics: dict[str, Path], cells: dict[str, Path]) -> str:
    """The configuration with each cell's schematic replaced by its copy."""
    for name, src in schematics.items():
        quoted = f'"{src.as_posix()}"'
        if text.count(quoted) != 1:
            raise MonteCarloError(f"the configuration names {quoted} {text.count(quoted)} times, not once")
        text = text.replace(quoted, f'"{cells[name].as_posix()}"')
    return text


# runs

def run_signoff(config: str | Path, corners, samples: int, jobs: int, out: Path) -> Path:
    """`signoff sim` of the mc bench on the schematics into `out`, its output in a log beside it. A
    missed row (exit 1) is judged here from the logs; any other failure is refused."""
    exe = shutil.which("signoff")
    if exe is None:
        raise MonteCarloError("signoff is not on PATH")
    cmd = [exe, "sim", str(config), BENCH, "--schematic", "--samples", str(samples),
           "--corner", ",".join(corners), "-j", str(jobs), "--out", str(out)]
    out.parent.mkdir(parents=True, exist_ok=True)
    log = out.parent / f"{out.name}.log"
    env = dict(os.environ, OMP_NUM_THREADS="1", OMP_THREAD_LIMIT="1")
    with open(log, "w") as f:
        f.write(" ".join(cmd) + "\n")
        f.flush()
        p = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=env)
    if p.returncode not in (0, 1):
        raise MonteCarloError(f"signoff sim exited {p.returncode}; see {log}")
    return log


def nominal_run(sample: Path, folder: Path) -> dict[str, float]:
    """A sample's deck and cells run again, with signoff's ngspice set-up, on the kit's sections
    without mismatch."""
    init = sample.parents[2] / "spice" / ".spiceinit"
    try:
        deck = (sample / "run.sp").read_text()
        cells = (sample / "cells.spice").read_text()
        setup = init.read_text()
    except OSError as e:
        raise MonteCarloError(f"{e.filename}: cannot read the run ({e.strerror})") from None
    nominal, count = _MISMATCH_LIB.subn(r"\1", deck)
    if count == 0:
        raise MonteCarloError(f"{sample / 'run.sp'}: no mismatch section of the kit to leave out")
    exe = shutil.which("ngspice")
    if exe is None:
        raise MonteCarloError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    for name, body in ((".spiceinit", setup), ("cells.spice", cells), ("run.sp", nominal)):
        (folder / name).write_text(body)
    env = dict(os.environ, OMP_NUM_THREADS="1", OMP_THREAD_LIMIT="1")
    p = subprocess.run([exe, "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
    (folder / "run.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise MonteCarloError(f"ngspice exited {p.returncode} in {folder}; see {folder / 'run.log'}")
    return read_log(folder / "run.log")


# predictions

def predictions(corners, args) -> tuple[dict, list[str]]:
    """mc.predict at each corner, and a line for each corner it cannot predict."""
    try:
        from .equations import mc
    except ImportError as e:
        return {}, [f"no prediction: thalamsize.equations.mc cannot be imported ({e})"]
    known = specification.load(args.spec).corners
    out, failed = {}, []
    for c in corners:
        try:
            p = mc.predict(known[c], args.sizes, args.spec, args.tables, args.bias_sizes, args.iv_sizes)
        except (EquationError, tables.TableError, sizes.SizesError, specification.SpecError) as e:
            failed.append(f"no prediction at {c}: {e}")
            continue
        bad = [f for f in (*FIGURES, "edge_peak_mv") if not _finite(p.get(f))]
        if bad:
            failed.append(f"no prediction at {c}: mc.predict gave no finite {', '.join(bad)}")
            continue
        out[c] = p
    return out, failed


def _finite(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def _ratio(pred, measured: float):
    return pred / measured if _finite(pred) and measured > 0 else None


# report

def _g(x, digits: int = 4) -> str:
    return "n/a" if x is None else f"{x:.{digits}f}"


def table(report: dict) -> str:
    rows = ["| corner | figure | samples | mean | sigma | 95 % interval of sigma | worst (seed) | limit | "
            "predicted sigma | predicted / measured |", "|---|---|---|---|---|---|---|---|---|---|"]
    peaks = ["| corner | edge peak, bright on the right (mV) | bright on the left (mV) | predicted (mV) |",
             "|---|---|---|---|"]
    for c, r in report["corners"].items():
        for f, s in r["figures"].items():
            verdict = f"{'met' if s['met'] else 'missed'} ({s['limit']:g})"
            rows.append(f"| {c} | {f} | {s['n']} | {s['mean']:.4f} | {s['sigma']:.4f} | "
                        f"{s['sigma_low']:.4f} to {s['sigma_high']:.4f} | {s['worst']:.4f} ({s['worst_seed']}) | "
                        f"{verdict} | {_g(s.get('predicted'))} | {_g(s.get('predicted_over_measured'), 2)} |")
        p = r["edge_peak"]
        peaks.append(f"| {c} | {p['edge_peak_right_mv']['mean']:.2f} (sigma {p['edge_peak_right_mv']['sigma']:.2f}) | "
                     f"{p['edge_peak_left_mv']['mean']:.2f} (sigma {p['edge_peak_left_mv']['sigma']:.2f}) | "
                     f"{_g(r.get('edge_peak_predicted_mv'), 2)} |")
    return "\n".join(rows) + "\n\n" + "\n".join(peaks)


def group_table(report: dict) -> str:
    head = "| group | " + " | ".join(f"{f} sigma (95 %) | predicted" for f in FIGURES) + " |"
    out = []
    for c, r in report["corners"].items():
        out += [f"{c}, {r['samples']} samples a group", "", head, "|---|" + "---|---|" * len(FIGURES)]
        for g, s in r["groups"].items():
            cells = [f"{s[f]['sigma']:.4f} ({s[f]['sigma_low']:.4f} to {s[f]['sigma_high']:.4f}) | "
                     f"{_g(s[f].get('predicted'))}" for f in FIGURES]
            out.append(f"| {g} | " + " | ".join(cells) + " |")
        rss = r["root_sum_square"]
        out.append("| root sum of squares | " + " | ".join(f"{rss[f]['measured']:.4f} | {_g(rss[f]['predicted'])}"
                                                          for f in FIGURES) + " |")
        if "nominal" in r:
            n = r["nominal"]
            out += ["", f"every device off against the run without the kit's mismatch sections: "
                        f"largest difference {n['largest_mv']:.3g} mV ({n['figure']}, seed {n['seed']}); "
                        f"largest difference between two samples {n['between_samples_mv']:.3g} mV"]
        out.append("")
    return "\n".join(out)


def histogram(data: dict[str, list[Sample]], png: str | Path, source: str, dpi: int = 80) -> Path:
    """Per corner, a histogram of each flat pixel of both workloads and of the edge peaks (mV)."""
    import io

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    from PIL import Image, PngImagePlugin

    if not data:
        raise MonteCarloError("no samples to plot")
    png = Path(png)
    fig, axs = plt.subplots(len(data), len(PANELS), figsize=(10, 2.2 * len(data) + 0.3), squeeze=False)
    colours = ("tab:blue", "tab:red")
    for row, (corner, samples) in enumerate(data.items()):
        for col, (title, series) in enumerate(PANELS):
            ax = axs[row][col]
            values = [np.array([s.values[name] for s in samples]) for name, _, _ in series]
            edges = np.histogram_bin_edges(np.concatenate(values), bins=30)
            for v, (_, figure, label), colour in zip(values, series, colours):
                if figure is None:
                    text = f"{label}: mean {np.mean(v):.1f}, sigma {np.std(v, ddof=1):.2f} mV"
                else:
                    ratio = np.std([s.values[figure] for s in samples], ddof=1)
                    text = f"{label}: sigma {np.std(v, ddof=1):.2f} mV, {ratio:.3f} of the peak"
                ax.hist(v, bins=edges, histtype="step", color=colour, lw=1.1, label=text)
            ax.legend(fontsize=6.5, loc="upper left", frameon=False)
            ax.set_ylim(0, ax.get_ylim()[1] * 1.3)
            ax.tick_params(labelsize=7)
            ax.set_title(f"{corner}, {title}, {len(samples)} samples", fontsize=8)
            if row == len(data) - 1:
                ax.set_xlabel("V_OUT - VREF (mV)" if col < 2 else "edge peak (mV)", fontsize=7)
            if col == 0:
                ax.set_ylabel("samples", fontsize=7)
    fig.tight_layout()
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=dpi)
    plt.close(fig)
    # a palette of 64 colours keeps the committed copy small
    image = Image.open(buf).convert("RGB").quantize(colors=64)
    info = PngImagePlugin.PngInfo()
    info.add_text("Description", source)
    png.parent.mkdir(parents=True, exist_ok=True)
    image.save(png, pnginfo=info, optimize=True, dpi=(dpi, dpi))
    return png


# commands

def _jobs() -> int:
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def _parser() -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(prog="thalamsize mc", description="Monte Carlo of col_array16's flat outputs over the edge peak")
    ap.add_argument("--groups", action="store_true", help="one device group's mismatch at a time")
    ap.add_argument("--group", action="append", help="with --groups: this group only, repeatable "
                    f"(default: every group, and {NO_GROUP}, every device off, against a run without the kit's mismatch)")
    ap.add_argument("--samples", type=int, help=f"samples a corner ({SAMPLES}; {GROUP_SAMPLES} with --groups)")
    ap.add_argument("--corner", default=",".join(CORNERS), help="corners, with commas between them")
    ap.add_argument("--jobs", type=int, default=_jobs(), help="cores, one ngspice run each")
    ap.add_argument("--config", default=CONFIG)
    ap.add_argument("--out", default=str(OUT))
    ap.add_argument("--png", default=str(PNG))
    ap.add_argument("--no-run", action="store_true", help="read the runs already under --out")
    ap.add_argument("--sizes", default="design/column.sizes.toml")
    ap.add_argument("--bias-sizes", default="design/bias.sizes.toml")
    ap.add_argument("--iv-sizes", default="design/iv.sizes.toml")
    ap.add_argument("--spec", default=SPEC)
    ap.add_argument("--tables", default="build/tables")
    return ap


def _write(path: Path, report: dict) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, indent=1) + "\n")


def run_all(args, argv) -> int:
    corners = _corners(args)
    samples = args.samples or SAMPLES
    out = Path(args.out)
    limits = read_limits(args.spec)
    config_cells(args.config)
    runs = out / "sim"
    if not args.no_run:
        run_signoff(args.config, corners, samples, args.jobs, runs)
    data = {c: read_samples(runs, c, samples) for c in corners}
    pred, failed = predictions(corners, args)
    command = "thalamsize mc " + " ".join(argv)
    report = {"generated_by": command, "config": str(args.config), "runs": str(runs), "corners": {}}
    for c in corners:
        r = corner_statistics(data[c], limits)
        p = pred.get(c, {})
        for f, s in r["figures"].items():
            s["predicted"] = p.get(f)
            s["predicted_over_measured"] = _ratio(p.get(f), s["sigma"])
        r["edge_peak_predicted_mv"] = p.get("edge_peak_mv")
        report["corners"][c] = r
    report["unpredicted"] = failed
    _write(out / "report.json", report)
    print(table(report))
    source = f"written by `{command}` (thalamsize/montecarlo.py) from {runs}, {samples} samples at each of {', '.join(corners)}"
    png = histogram(data, args.png, source)
    print(f"\nwrote {out / 'report.json'} and {png}")
    for line in failed:
        print(f"thalamsize mc: {line}", file=sys.stderr)
    missed = [f"{c} {f}" for c, r in report["corners"].items() for f, s in r["figures"].items() if not s["met"]]
    if failed:
        return 2
    if missed:
        print(f"thalamsize mc: sigma over the limit at {', '.join(missed)}", file=sys.stderr)
        return 1
    return 0


def run_groups(args, argv) -> int:
    corners = _corners(args)
    samples = args.samples or GROUP_SAMPLES
    names = args.group or [NO_GROUP, *groups()]
    text, schematics = config_cells(args.config)
    left = ungrouped(schematics["col_tile"])
    if left:
        raise MonteCarloError(f"{schematics['col_tile']}: no tile group holds {', '.join(left)}")
    root = Path(args.out) / "groups"
    data = {}
    for g in names:
        folder = root / g
        cells = group_cells(g, schematics, folder)
        config = folder / "column.toml"
        config.write_text(f"# scratch: {args.config} with the mismatch of group {g} alone, written by "
                          f"`thalamsize mc {' '.join(argv)}`\n" + group_config(text, schematics, cells))
        if not args.no_run:
            print(f"group {g}: signoff sim, {samples} samples at {', '.join(corners)}", flush=True)
            run_signoff(config, corners, samples, args.jobs, folder / "sim")
        data[g] = {c: read_samples(folder / "sim", c, samples) for c in corners}
    pred, failed = predictions(corners, args)
    broken: list[str] = []
    report = {"generated_by": "thalamsize mc " + " ".join(argv), "config": str(args.config), "corners": {}}
    for c in corners:
        parts = pred.get(c, {}).get("groups", {})
        r = {"samples": samples, "groups": {}}
        for g in names:
            seeds = [s.seed for s in data[g][c]]
            stats = {f: statistics([s.values[f] for s in data[g][c]], seeds) for f in FIGURES}
            for f in FIGURES:
                stats[f]["predicted"] = parts.get(g, {}).get(f) if g != NO_GROUP else 0.0
            r["groups"][g] = stats
            if pred.get(c) and g != NO_GROUP and not all(_finite(parts.get(g, {}).get(f)) for f in FIGURES):
                failed.append(f"no prediction of group {g} at {c}")
        r["root_sum_square"] = {f: {
            "measured": math.sqrt(sum(r["groups"][g][f]["sigma"] ** 2 for g in names)),
            "predicted": (math.sqrt(sum(r["groups"][g][f]["predicted"] ** 2 for g in names))
                          if all(_finite(r["groups"][g][f]["predicted"]) for g in names) else None)}
            for f in FIGURES}
        if NO_GROUP in names:
            r["nominal"] = _against_nominal(data[NO_GROUP][c], root / NO_GROUP / f"nominal_{c}")
            broken += switch_findings(c, r["nominal"])
        report["corners"][c] = r
    report["unpredicted"] = failed
    report["switch"] = broken
    _write(root / "report.json", report)
    print(group_table(report))
    print(f"wrote {root / 'report.json'}")
    for line in failed + broken:
        print(f"thalamsize mc: {line}", file=sys.stderr)
    return 2 if failed or broken else 0


def _against_nominal(samples: list[Sample], folder: Path) -> dict:
    """The largest difference of a sample with every device off from the run without mismatch, over
    every pixel and edge peak (mV), and the largest between two such samples."""
    nominal = nominal_run(samples[0].log.parent, folder)
    mv = PEAKS + DEVIATIONS
    worst_d, where = -1.0, ("", 0)
    for s in samples:
        for f in mv:
            d = abs(s.values[f] - nominal[f])
            if d > worst_d:
                worst_d, where = d, (f, s.seed)
    between = max(abs(s.values[f] - samples[0].values[f]) for s in samples for f in mv)
    return {"largest_mv": worst_d, "figure": where[0], "seed": where[1], "between_samples_mv": between,
            "nominal": {f: nominal[f] for f in mv}}


def switch_findings(corner: str, nominal: dict) -> list[str]:
    """What the run with every device off says against the switch: samples that differ, or a sample
    further than NOMINAL_BOUND_MV from the run without mismatch."""
    out = []
    if nominal["between_samples_mv"] > 0:
        out.append(f"with every device off, two samples at {corner} differ by {nominal['between_samples_mv']:.3g} mV")
    if nominal["largest_mv"] > NOMINAL_BOUND_MV:
        out.append(f"with every device off, seed {nominal['seed']} at {corner} is {nominal['largest_mv']:.3g} mV "
                   f"from the run without mismatch at {nominal['figure']} (at most {NOMINAL_BOUND_MV:g} mV)")
    return out


def _corners(args) -> list[str]:
    corners = [c.strip() for c in args.corner.split(",") if c.strip()]
    known = specification.load(args.spec).corners
    bad = [c for c in corners if c not in known]
    if not corners or bad:
        raise MonteCarloError(f"corner(s) {', '.join(bad) or '(none)'} not in {args.spec}: {', '.join(known)}")
    return corners


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    args = _parser().parse_args(argv)
    try:
        if args.jobs < 1 or (args.samples is not None and args.samples < 2):
            raise MonteCarloError("--jobs must be at least 1 and --samples at least 2")
        return (run_groups if args.groups else run_all)(args, argv)
    except (MonteCarloError, specification.SpecError) as e:
        print(f"thalamsize mc: {e}", file=sys.stderr)
        return 2
