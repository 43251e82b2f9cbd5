"""`thalamsize agree`: each corner's predicted and simulated V_C slope and supply current, as a table.

It reads what a signoff run left (by default build/signoff/column/spec, written by `signoff run
signoff/column.toml` or `make test`): for each corner, the photo and switch benches' ngspice output
(run.log) and the post script's output (post.log, thalamsize.equations.post). Nothing is simulated
or predicted here; the table only sets side by side what those two printed.

Columns: the least and greatest predicted and simulated slope of the judged decades (mV/decade),
the worst decade's error (slope_pred_err_pct), the predicted and simulated supply current with the
switch on (uA) and its error (idd_pred_err_pct). A missing corner folder, log or figure stops it with
the reason (exit 2), never a blank.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .. import specification
from . import SPEC, EquationError, photo, read_corners
from .post import figures as _figures, need as _need

RUNS = "build/signoff/column/spec"


def corner_row(runs: Path, corner: str, decades: list[str]) -> dict[str, float]:
    """One corner's figures from its photo and switch run folders."""
    out: dict[str, float] = {}
    photo_dir, switch_dir = runs / "photo" / corner, runs / "switch" / corner
    sim, pred = _figures(photo_dir / "run.log"), _figures(photo_dir / "post.log")
    sim_s, pred_s = [], []
    for a, b in zip(decades, decades[1:]):
        sim_s.append(1000 * (_need(sim, f"vc_{b}_v", photo_dir / "run.log") - _need(sim, f"vc_{a}_v", photo_dir / "run.log")))
        pred_s.append(_need(pred, f"slope_pred_{a}_mv", photo_dir / "post.log"))
    out.update(slope_pred_min=min(pred_s), slope_pred_max=max(pred_s), slope_sim_min=min(sim_s),
               slope_sim_max=max(sim_s),
               slope_err=_need(pred, "slope_pred_err_pct", photo_dir / "post.log"))
    sim, pred = _figures(switch_dir / "run.log"), _figures(switch_dir / "post.log")
    out.update(idd_pred=_need(pred, "idd_on_pred_ua", switch_dir / "post.log"),
               idd_sim=_need(sim, "idd_on_ua", switch_dir / "run.log"),
               idd_err=_need(pred, "idd_pred_err_pct", switch_dir / "post.log"))
    return out


def table(runs: str | Path = RUNS, spec: str | Path = SPEC) -> str:
    """The markdown table, one row a corner of the specification, in its order."""
    runs = Path(runs)
    cond = specification.load(spec).conditions
    decades = [specification.current_name(i) for i in photo.decades(cond)]
    lines = ["| corner | slope predicted (mV/dec) | slope simulated (mV/dec) | slope_pred_err_pct | "
             "idd_on predicted (uA) | idd_on simulated (uA) | idd_pred_err_pct |",
             "|---|---|---|---|---|---|---|"]
    worst_s = worst_i = (-1.0, "")
    for c in read_corners(spec):
        r = corner_row(runs, c, decades)
        lines.append(f"| {c} | {r['slope_pred_min']:.2f} to {r['slope_pred_max']:.2f} | {r['slope_sim_min']:.2f} to "
                     f"{r['slope_sim_max']:.2f} | {r['slope_err']:.2f} | {r['idd_pred']:.3f} | {r['idd_sim']:.3f} | "
                     f"{r['idd_err']:.2f} |")
        worst_s = max(worst_s, (r["slope_err"], c))
        worst_i = max(worst_i, (r["idd_err"], c))
    lines.append(f"\nWorst: slope_pred_err_pct {worst_s[0]:.2f} % ({worst_s[1]}), idd_pred_err_pct "
                 f"{worst_i[0]:.2f} % ({worst_i[1]}); limit 20 % each (slope_agree, idd_agree).")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="thalamsize agree", description=__doc__.splitlines()[0])
    ap.add_argument("--runs", default=RUNS, help="a signoff run's spec folder (default %(default)s)")
    ap.add_argument("--spec", default=SPEC)
    args = ap.parse_args(argv)
    try:
        print(table(args.runs, args.spec))
    except (EquationError, specification.SpecError) as e:
        print(f"thalamsize agree: {e}", file=sys.stderr)
        return 2
    return 0
