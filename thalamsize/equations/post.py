"""The benches' post script: each prediction of the equation layer beside the run's simulated figure."""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from .. import sizes, specification, spice, tables
from . import SIZES, SPEC, TABLES, EquationError, Tile, bias, corner_from_env, link, photo, supply


IV_SIZES = "design/iv.sizes.toml"


class PostError(EquationError):
    pass


def log_text(path: Path) -> str:
    if not path.is_file():
        raise PostError(f"{path}: no such file")
    return path.read_text(errors="replace")


def figures(path: Path) -> dict[str, float]:
    """The `name = number` lines of a log (a run's run.log or post.log)."""
    return spice.values(log_text(path))


def simulated(run_dir: str | Path | None) -> tuple[dict[str, float], str]:
    """The `name = number` lines of the run's ngspice output (run.log in the run's folder), and its text."""
    if not run_dir:
        raise PostError("SIGNOFF_DIR is not set: no run to read")
    text = log_text(Path(run_dir) / "run.log")
    return spice.values(text), text


def need(sim: dict[str, float], name: str, where: str | Path = "the run") -> float:
    """A figure that must be there and be a finite number; `where` names the log in the error."""
    if name not in sim:
        raise PostError(f"{where} printed no '{name} = number' line")
    v = sim[name]
    if not math.isfinite(v):
        raise PostError(f"{where}: {name} = {v} is not a finite number")
    return v


def err_pct(pred: float, sim: float, what: str) -> float:
    """100 |pred - sim| / |sim|; a zero or non-finite simulated figure is refused."""
    if not (math.isfinite(pred) and math.isfinite(sim)):
        raise PostError(f"{what}: predicted {pred} or simulated {sim} is not a finite number")
    if sim == 0:
        raise PostError(f"{what}: the simulated figure is zero, so no relative error can be formed")
    return 100 * abs(pred - sim) / abs(sim)


def worst(errors: dict[str, float]) -> tuple[str, float]:
    """The largest error and its name (the first of equal ones); an empty set is refused."""
    if not errors:
        raise PostError("no decade to judge")
    name = max(errors, key=lambda k: errors[k])
    return name, errors[name]


def photo_lines(tile: Tile, sim: dict[str, float], pred: dict | None = None) -> list[tuple[str, float]]:
    """The photo bench's lines; `pred` is photo.slopes(tile), made here unless given."""
    pred = photo.slopes(tile) if pred is None else pred
    names = [specification.current_name(i) for i in pred["iph"]]
    sim_vc = [need(sim, f"vc_{n}_v") for n in names]
    out: list[tuple[str, float]] = []
    errors: dict[str, float] = {}
    for k, s in enumerate(pred["slope_mv"]):
        sim_s = 1000 * (sim_vc[k + 1] - sim_vc[k])
        errors[names[k]] = err_pct(s, sim_s, f"slope of the decade from {names[k]}")
        out.append((f"slope_pred_{names[k]}_mv", s))
        out.append((f"slope_err_{names[k]}_pct", errors[names[k]]))
    for n, v in zip(names, pred["vc"]):
        out.append((f"vc_pred_{n}_v", v))
    _, e = worst(errors)
    out.append(("slope_pred_err_pct", e))
    return out


def switch_lines(tile: Tile, sim: dict[str, float], pred: dict | None = None) -> list[tuple[str, float]]:
    """The switch bench's lines; `pred` is supply.idd_on(tile), made here unless given."""
    sim_idd = need(sim, "idd_on_ua")
    p = supply.idd_on(tile) if pred is None else pred
    pred_ua = 1e6 * p["idd"]
    return [("idd_on_pred_ua", pred_ua), ("vc_max_pred_v", p["vc"]), ("i_mn3_pred_ua", 1e6 * p["i_mn3"]),
            ("mirror_copies_pred", p["copies"]),
            ("idd_pred_err_pct", err_pct(pred_ua, sim_idd, "idd_on"))]


# the bias bench's own line when it withholds ibias_na: its powered-up transient did not end at the
# operating point, so the run stands with that figure missing and the rows on it fail
WITHHELD = "no ibias_na"


def bias_lines(op: dict, sim: dict[str, float], withheld: bool = False) -> list[tuple[str, float]]:
    """The bias bench's lines; `op` is bias.tile_bias at the run's corner. With `withheld` (the bench
    said it withheld ibias_na) the predictions alone, with no error figure."""
    pred = 1e9 * op["i_mb1"]
    lines = [("ibias_pred_na", pred), ("iref_pred_na", 1e9 * op["i_ref"]), ("vbp_pred_v", op["vbp"]),
             ("rb_pred_mohm", op["r"] / 1e6)]
    if withheld and "ibias_na" not in sim:
        return lines
    return lines + [("ibias_pred_err_pct", err_pct(pred, need(sim, "ibias_na"), "ibias"))]


# the iv bench's own lines for the figures it withholds, by the simulated figure each voids; pm_deg
# and fc_mhz are the Tian probe's, and the closed-loop reading's line ("no closed-loop pm or fc")
# voids neither
IV_WITHHELD = {"zt_kohm": "no zt,", "pm_deg": "no pm or fc", "fc_mhz": "no pm or fc", "t_fall_ns": "no t_fall",
               "t_rise_ns": "no t_rise"}
# the prediction keys the iv lines read
IV_KEYS = ("zt", "pm_deg", "fc_hz", "t_settle_ns", "idd_a", "vout_low_v")


def iv_optional(sim: dict[str, float], log: str, name: str) -> float | None:
    """A figure of the iv bench, or None where the bench said it withheld it; missing without that
    line, or not a finite number, is refused."""
    if name not in sim and name in IV_WITHHELD and IV_WITHHELD[name] in log:
        return None
    return need(sim, name)


def iv_lines(pred: dict, sim: dict[str, float], log: str = "") -> list[tuple[str, float]]:
    """The iv bench's lines; `pred` is iv.predict at the run's corner (SI units) and `log` the run's
    text, which says which figures the bench withheld."""
    for key in IV_KEYS:
        if key not in pred:
            raise PostError(f"the prediction has no '{key}'")
        if key == "t_settle_ns" and pred[key] is None and pred.get("settle_refused"):
            continue
        if isinstance(pred[key], bool) or not isinstance(pred[key], (int, float)) or not math.isfinite(pred[key]):
            raise PostError(f"the prediction's {key} = {pred[key]} is not a finite number")
    if pred["zt"] <= 0:
        raise PostError(f"the predicted transimpedance {pred['zt']} ohm is not above zero")
    idd = need(sim, "idd_iv_ua")
    zt = iv_optional(sim, log, "zt_kohm")
    pm = iv_optional(sim, log, "pm_deg")
    fc = iv_optional(sim, log, "fc_mhz")
    fall = iv_optional(sim, log, "t_fall_ns")
    rise = iv_optional(sim, log, "t_rise_ns")
    settle = pred["t_settle_ns"]
    lines = [("zt_pred_kohm", pred["zt"] / 1e3), ("pm_pred_deg", pred["pm_deg"]), ("fc_pred_mhz", pred["fc_hz"] / 1e6)]
    if settle is not None:
        lines.append(("t_settle_pred_ns", settle))
    lines += [("idd_pred_ua", 1e6 * pred["idd_a"]), ("vout_low_pred_v", pred["vout_low_v"])]
    if zt is not None:
        lines.append(("zt_pred_err_pct", 100 * abs(zt * 1e3 - pred["zt"]) / pred["zt"]))
    if pm is not None:
        lines.append(("pm_pred_err_pct", err_pct(pred["pm_deg"], pm, "pm")))
    if fc is not None:
        lines.append(("fc_pred_err_pct", err_pct(pred["fc_hz"] / 1e6, fc, "fc")))
    # the slower step against the one prediction
    if fall is not None and rise is not None and settle is not None:
        lines.append(("t_settle_pred_err_pct", err_pct(pred["t_settle_ns"], max(fall, rise), "t_settle")))
    lines.append(("idd_pred_err_pct", err_pct(1e6 * pred["idd_a"], idd, "idd_iv")))
    return lines


def iv_prediction(corner, args) -> dict:
    """iv.predict at the corner from the converter's, the tile's and the bias cell's sizes."""
    try:
        from . import iv
    except ImportError as e:
        raise PostError(f"the equation layer has no I/V converter ({e})") from None
    return iv.predict(corner, sizes_path=args.iv_sizes, spec_path=args.spec, tables_dir=args.tables,
                      bias_sizes=args.bias_sizes, tile_sizes=args.sizes)


def edge_name(step: float) -> str:
    """The edge bench's name of a step: 1e-10 -> '100p'."""
    return specification.level_name(step)[:-1]


def edge_predictions(tile: Tile) -> dict[str, dict]:
    """link.edge_prediction of each edge step on the background, by edge_name, and under
    edge_name + "_off" the brightest step with the link off (each half at its own flat-field
    output); a step whose prediction the link model refuses holds {"refused": reason}."""
    background, steps = tile.cond["edge_background"], tile.cond["edge_steps"]
    flat = supply.flat_error(tile, background)
    out = {}
    for s in steps:
        m_b = supply.mn3(tile, photo.vc(tile, s))
        try:
            out[edge_name(s)] = link.edge_prediction(tile, flat["i_mn3"], flat["v_sg"], m_b["i"], m_b["v_sg"])
        except EquationError as e:
            out[edge_name(s)] = {"refused": str(e)}
    bright = supply.flat_error(tile, max(steps))
    half = link.N_PIXELS // 2
    out[edge_name(max(steps)) + "_off"] = {"i_out": [flat["i_out"]] * half + [bright["i_out"]] * half,
                                           "v_xs": [flat["v_xs"]] * half + [bright["v_xs"]] * half}
    return out


def edge_vout(i_out, vref: float, zt: float, offset: float) -> list[float]:
    """Each pixel's V_OUT (V) from the current it sends into the bus (A), through the converter's
    transimpedance zt (ohm) from VREF plus its offset (V_BUS - VREF, V)."""
    return [vref + offset - zt * i for i in i_out]


def converter_gain(iv_pred: dict) -> tuple[float, float]:
    """The converter's predicted zt (ohm, above zero) and offset_sys_v (V), each a finite number."""
    for key in ("zt", "offset_sys_v"):
        v = iv_pred.get(key)
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise PostError(f"the converter's prediction has no finite '{key}' ({v!r})")
    if iv_pred["zt"] <= 0:
        raise PostError(f"the predicted transimpedance {iv_pred['zt']} ohm is not above zero")
    return iv_pred["zt"], iv_pred["offset_sys_v"]


def edge_lines(tile: Tile, iv_pred: dict, sim: dict[str, float],
               pred: dict | None = None) -> list[tuple[str, float]]:
    """The edge bench's lines; `iv_pred` is iv.predict at the run's corner (zt and offset_sys_v read),
    `pred` edge_predictions(tile), made here unless given. A refused step prints nothing. The error is
    against the run's edge ratio of the step, which must be the lower of its two directions."""
    pred = edge_predictions(tile) if pred is None else pred
    converter_gain(iv_pred)
    vref = tile.cond["vref"]
    half = link.N_PIXELS // 2
    lines: list[tuple[str, float]] = []
    bases = [edge_name(s) for s in tile.cond["edge_steps"]]
    for base in bases + [edge_name(max(tile.cond["edge_steps"])) + "_off"]:
        if base not in pred:
            raise PostError(f"no edge prediction for {base}")
        p = pred[base]
        if "refused" in p:
            continue
        right = edge_vout(p["i_out"], vref, iv_pred["zt"], iv_pred["offset_sys_v"])
        ratio = link.edge_ratio([v - vref for v in right])
        lines.append((f"edge_ratio_{base}_pred", ratio))
        # the bench's figure is the lower of its two directions; with the link off it prints none
        if base in bases:
            sim_r = need(sim, f"edge_ratio_{base}_right")
            sim_l = need(sim, f"edge_ratio_{base}_left")
            worse = need(sim, f"edge_ratio_{base}")
            if not math.isclose(worse, min(sim_r, sim_l), rel_tol=1e-6):
                raise PostError(f"the run's edge_ratio_{base} = {worse:g} is not the lower of edge_ratio_{base}_right "
                                f"= {sim_r:g} and edge_ratio_{base}_left = {sim_l:g}")
            lines.append((f"edge_ratio_{base}_pred_err_pct", err_pct(ratio, worse, f"edge_ratio_{base}")))
        lines.append((f"xs_step_pred_{base}_mv", 1000 * (p["v_xs"][half] - p["v_xs"][half - 1])))
        # left is the mirror image
        for side, vout in (("right", right), ("left", right[::-1])):
            lines += [(f"dev_pred_{base}_{side}_{k}_mv", 1000 * (v - vref)) for k, v in enumerate(vout)]
    return lines


# a slew under this share of the linear settling time leaves the step linear
SLEW_SHARE = 0.25


def readout_loads(cond: dict) -> list[str]:
    """The readout bench's workloads: each readout step bright on the right half, then on the left."""
    return [f"{edge_name(s)}_{side}" for s in cond["readout_steps"] for side in ("right", "left")]


def readout_slots(log: str, load: str) -> list[int]:
    """The slots of a workload that the run named in a step line, read from the text so that a
    garbled line still counts; a workload with none is refused."""
    found = sorted({int(p) for p in re.findall(rf"^\s*step_{load}_(\d+)_mv\s*=", log, re.M | re.I)})
    if not found:
        raise PostError(f"the run printed no step_{load}_N_mv line")
    return found


def bus_current(dev_mv: float, zt: float, offset: float) -> float:
    """The bus current (A) that holds V_OUT dev_mv (mV) from VREF, edge_vout turned round."""
    return (offset - 1e-3 * dev_mv) / zt


def slowest_tau(poles) -> float:
    """The time constant (s) of the pole nearest the imaginary axis, 1 / the least |real part|."""
    return float(1 / np.min(np.abs(np.real(poles))))


def readout_converter(corner, args):
    """col_iv at the corner (iv.IVCell) and its transimpedance and systematic offset at zero bus
    current, as iv.figures gives them. Only these are read, so that a converter whose output stage
    cannot carry the iv bench's peak current still has its readout steps predicted."""
    from . import iv
    cell = iv.IVCell.load(corner, args.iv_sizes, args.spec, args.tables, args.bias_sizes, args.sizes)
    zero = iv.operating_point(cell, 0.0)
    return cell, {"zt": zero["r_f"] / (1 + 1 / zero["a0"]), "offset_sys_v": zero["offset_sys"]}


def readout_step(cell, i_from: float, i_to: float) -> tuple[float, float]:
    """The 1 % settling time (s) of V_OUT after the bus current steps from i_from to i_to (A), and the
    closed loop's slowest time constant (s) at i_to. The closed loop's poles give both where the
    step's swing at the converter's slew rate takes under SLEW_SHARE of that time; a longer slew, or
    a stage that cannot slew at all, takes col_iv's large-signal model. EquationError where the model
    refuses the step or does not settle in its hold.

    The model's bus is the spec's bus_cap and the pair's gate with no select switch, so the charge
    the switch kicks onto the bus at each select is left out."""
    from . import iv
    gain = iv.loop(cell, iv.operating_point(cell, i_to))
    tau = slowest_tau(iv.closed_loop(gain)["poles"])
    t = iv.linear_settle(gain)
    key = ("readout.slew", tuple(sorted(cell.dev.items())), cell.v_sg_bias)
    if key not in cell.cache:
        rates = iv.slew_rates(cell, iv.operating_point(cell, 0.0))
        cell.cache[key] = float(min(rates["rise"], rates["fall"]))
    slew = cell.cache[key]
    if slew <= 0 or abs(i_to - i_from) * gain["rf"] / slew > SLEW_SHARE * t:
        t = float(iv.step_settle(iv.large_signal(cell), cell.capacitance("CC"), cell.capacitance("CF"), i_from, i_to)[0])
        if not math.isfinite(t):
            raise EquationError(f"V_OUT does not settle within the model's hold of {1e6 * iv.HOLD_S:g} us")
    return t, tau


def readout_lines(cell, iv_pred: dict, sim: dict[str, float], log: str) -> tuple[list[tuple[str, float]], list[str]]:
    """The readout bench's lines and the slots the model refused, each with its reason. A slot is
    predicted where the run printed its t_settle, from the previous slot's level to its own; a slot
    the bench called under the floor is passed over, and one with neither is refused."""
    zt, offset = converter_gain(iv_pred)
    lines: list[tuple[str, float]] = []
    errors: dict[str, float] = {}
    refused: list[str] = []
    for load in readout_loads(cell.cond):
        for p in readout_slots(log, load):
            name = f"{load}_{p}"
            need(sim, f"step_{name}_mv")
            printed = re.search(rf"^\s*t_settle_{name}_ns\s*=", log, re.M | re.I) is not None
            floor = re.search(rf"^\s*readout bench: slot {p} of {load}, .* under the floor", log, re.M) is not None
            if printed and floor:
                raise PostError(f"the run printed t_settle_{name}_ns and also called slot {p} of {load} "
                                "under the floor")
            if floor:
                continue
            if not printed:
                raise PostError(f"the run printed neither t_settle_{name}_ns nor that slot {p} of {load} "
                                "is under the floor")
            sim_t = need(sim, f"t_settle_{name}_ns")
            before = need(sim, f"dev_{load}_{(p - 1) % link.N_PIXELS}_mv")
            after = need(sim, f"dev_{name}_mv")
            try:
                t, tau = readout_step(cell, bus_current(before, zt, offset), bus_current(after, zt, offset))
            except EquationError as e:
                refused.append(f"slot {p} of {load}: {e}")
                continue
            errors[name] = err_pct(1e9 * t, sim_t, f"t_settle_{name}")
            lines += [(f"t_settle_pred_{name}_ns", 1e9 * t), (f"tau_pred_{name}_ns", 1e9 * tau),
                      (f"t_settle_pred_err_{name}_pct", errors[name])]
    if errors:
        lines.append(("t_settle_pred_err_pct", worst(errors)[1]))
    return lines, refused


# the mc bench's figures, each formed once a sample
MC_FIGURES = ("flat_dark_over_edge", "flat_bright_over_edge", "flat_dark_over_edge_left", "flat_bright_over_edge_left")
# the sample whose run prints the prediction, which is the same at every sample of a corner
MC_PREDICTED_SEED = "1"


def mc_figures(sim: dict[str, float]) -> dict[str, float]:
    """The four figures of an mc run, each required and finite."""
    return {name: need(sim, name) for name in MC_FIGURES}


def mc_prediction(corner, args) -> dict:
    """mc.predict at the corner from the tile's, the bias cell's and the converter's sizes."""
    try:
        from . import mc
    except ImportError as e:
        raise PostError(f"the equation layer has no Monte Carlo prediction ({e})") from None
    return mc.predict(corner, sizes_path=args.sizes, spec_path=args.spec, tables_dir=args.tables,
                      bias_sizes=args.bias_sizes, iv_sizes=args.iv_sizes)


def finite_sigma(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise PostError(f"the prediction's {what} = {value!r} is not a finite number at or above zero")
    return float(value)


def mc_lines(pred: dict) -> tuple[list[tuple[str, float]], list[str]]:
    """The mc bench's prediction lines from mc.predict's result, and the known groups it gives no
    part for. A figure or part missing, not finite or below zero, or a group of another name, is
    refused."""
    from .mismatch import CELL_GROUPS, TILE_GROUPS
    known = list(TILE_GROUPS) + list(CELL_GROUPS)
    lines = [(f"{name}_sigma_pred", finite_sigma(pred.get(name), name)) for name in MC_FIGURES]
    peak = pred.get("edge_peak_mv")
    if isinstance(peak, bool) or not isinstance(peak, (int, float)) or not math.isfinite(peak) or peak <= 0:
        raise PostError(f"the prediction's edge_peak_mv = {peak!r} is not a finite number above zero")
    lines.append(("edge_peak_pred_mv", float(peak)))
    groups = pred.get("groups")
    if not isinstance(groups, dict):
        raise PostError(f"the prediction has no groups ({groups!r})")
    unknown = sorted(set(groups) - set(known))
    if unknown:
        raise PostError(f"the prediction names groups {', '.join(map(str, unknown))}, not among {', '.join(known)}")
    for name in MC_FIGURES:
        for group in known:
            if group in groups:
                parts = groups[group]
                part = parts.get(name) if isinstance(parts, dict) else None
                lines.append((f"{name}_sigma_pred_{group}", finite_sigma(part, f"{group} part of {name}")))
    return lines, [group for group in known if group not in groups]


def predicted_tile(corner, sizes_path, spec_path, tables_dir, bias_sizes) -> tuple[Tile, dict]:
    """The tile at the corner with the bias the bias cell is predicted to give there (Tile.bias, the
    current through MBP2), and that prediction (bias.tile_bias)."""
    sizes.check_bias_mirror(bias_sizes, sizes_path)
    tile = Tile.load(corner, sizes_path, spec_path, tables_dir)
    op = bias.tile_bias(bias.BiasCell.load(corner, bias_sizes, tables_dir), tile)
    tile.bias = op["i_ref"]
    return tile, op


def lines_for(bench: str, tile: Tile, op: dict, sim: dict[str, float],
              withheld: bool = False) -> list[tuple[str, float]]:
    if bench == "bias":
        return bias_lines(op, sim, withheld)
    return {"photo": photo_lines, "switch": switch_lines}[bench](tile, sim)


BENCHES = ("bias", "edge", "iv", "mc", "photo", "readout", "switch")


def main(argv=None, env=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m thalamsize.equations.post",
                                 description="print the equation layer's predictions beside a bench run's figures")
    ap.add_argument("bench", choices=BENCHES)
    ap.add_argument("--sizes", default=SIZES)
    ap.add_argument("--bias-sizes", default=bias.SIZES)
    ap.add_argument("--iv-sizes", default=IV_SIZES)
    ap.add_argument("--spec", default=SPEC)
    ap.add_argument("--tables", default=TABLES)
    args = ap.parse_args(argv)
    env = os.environ if env is None else env
    try:
        if args.bench == "mc":
            mc_figures(simulated(env.get("SIGNOFF_DIR"))[0])
            seed = env.get("SIGNOFF_SEED")
            if seed != MC_PREDICTED_SEED:
                which = f"sample {seed}" if seed else "a run with no SIGNOFF_SEED"
                print(f"post mc: {which}: the prediction is printed at sample {MC_PREDICTED_SEED} only",
                      file=sys.stderr)
                return 0
        corner = corner_from_env(env, args.spec)
        sim, log = simulated(env.get("SIGNOFF_DIR"))
        if args.bench == "mc":
            lines, absent = mc_lines(mc_prediction(corner, args))
            for group in absent:
                print(f"post mc: the prediction gives no part for group {group}", file=sys.stderr)
        elif args.bench == "iv":
            pred = iv_prediction(corner, args)
            lines = iv_lines(pred, sim, log)
            if pred.get("settle_refused"):
                print(f"post iv: no settling prediction: {pred['settle_refused']}", file=sys.stderr)
        elif args.bench == "edge":
            tile, _ = predicted_tile(corner, args.sizes, args.spec, args.tables, args.bias_sizes)
            iv_pred = iv_prediction(corner, args)
            pred = edge_predictions(tile)
            lines = edge_lines(tile, iv_pred, sim, pred)
            for base, p in pred.items():
                if "refused" in p:
                    print(f"post edge: no prediction for {base}: {p['refused']}", file=sys.stderr)
        elif args.bench == "readout":
            cell, iv_pred = readout_converter(corner, args)
            lines, refused = readout_lines(cell, iv_pred, sim, log)
            for reason in refused:
                print(f"post readout: no prediction for {reason}", file=sys.stderr)
        else:
            tile, op = predicted_tile(corner, args.sizes, args.spec, args.tables, args.bias_sizes)
            lines = lines_for(args.bench, tile, op, sim, WITHHELD in log)
    except (EquationError, tables.TableError, sizes.SizesError, specification.SpecError) as e:
        print(f"post {args.bench}: no prediction figures: {e}", file=sys.stderr)
        return 2
    for name, v in lines:
        print(f"{name} = {v:.6g}")
    if args.bench == "bias" and not any(name == "ibias_pred_err_pct" for name, _ in lines):
        print("post bias: the bench withheld ibias_na, so no ibias_pred_err_pct", file=sys.stderr)
    if args.bench == "iv" and not any(name == "zt_pred_err_pct" for name, _ in lines):
        print("post iv: the bench withheld zt_kohm, so no zt_pred_err_pct", file=sys.stderr)
    if args.bench == "readout" and not any(name == "t_settle_pred_err_pct" for name, _ in lines):
        print("post readout: no slot was predicted, so no t_settle_pred_err_pct", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
