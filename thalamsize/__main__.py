"""Command line: python -m thalamsize COMMAND (see --help)."""
from __future__ import annotations

import argparse
import sys

from . import netlist, sizes, specification


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="thalamsize")
    sub = ap.add_subparsers(dest="cmd", required=True)
    n = sub.add_parser("netlist", help="render build/cells and build/benches from the sizes and the specification")
    n.add_argument("--sizes", default="design/column.sizes.toml")
    n.add_argument("--bias-sizes", default="design/bias.sizes.toml")
    n.add_argument("--iv-sizes", default="design/iv.sizes.toml")
    n.add_argument("--spec", default="spec/column.toml")
    n.add_argument("--out", default="build")
    lay = sub.add_parser("layout", help="place a cell (col_tile) with laygo2 and write its JSON placement")
    lay.add_argument("--sizes", default="design/column.sizes.toml")
    lay.add_argument("--out", default="build/layout")
    lay.add_argument("--cell", default="col_tile", help="a floorplan in thalamsize/layout/CELL.py; reads build/cells/CELL.spice")
    tab = sub.add_parser("tables", help="sweep sg13_hv_nmos and sg13_hv_pmos in ngspice and write build/tables")
    tab.add_argument("--out", default="build/tables")
    tab.add_argument("--jobs", type=int, default=None, help="decks at once (at most the core count)")
    ops = sub.add_parser("check-op", help="every bench run that signoff left: its operating point found by "
                         "ngspice's DC solver, not its transient-op fallback")
    ops.add_argument("runs", nargs="?", default="build/signoff/column/spec")
    sub.add_parser("predict", add_help=False,
                   help="every figure of the equation layer at every corner (tables, build/sizes/predicted.json)")
    sub.add_parser("agree", add_help=False,
                   help="each corner's predicted and simulated V_C slope and supply current, from a signoff run")
    sub.add_parser("size", add_help=False,
                   help="the sizes of the column's devices from the specification table (scipy; build/sizes)")
    sub.add_parser("check-layout", add_help=False,
                   help="the project's own layout check of the drawn GDS (guard ring, mirror dummies)")
    sub.add_parser("mc", add_help=False,
                   help="Monte Carlo of col_array16's flat outputs over the edge peak (build/mc), or by device group")
    if argv is None:
        argv = sys.argv[1:]
    if argv[:1] == ["predict"]:
        from .equations import report
        return report.main(argv[1:])
    if argv[:1] == ["agree"]:
        from .equations import agree
        return agree.main(argv[1:])
    if argv[:1] == ["size"]:
        from . import solver
        return solver.main(argv[1:])
    if argv[:1] == ["check-layout"]:
        from .layout import check
        return check.main(argv[1:])
    if argv[:1] == ["mc"]:
        from . import montecarlo
        return montecarlo.main(argv[1:])
    args = ap.parse_args(argv)
    if args.cmd == "tables":
        from . import tablegen, tables
        try:
            for p in tablegen.build(args.out, args.jobs):
                print(f"wrote {p}")
        except (tablegen.TableGenError, tables.TableError) as e:
            print(f"thalamsize tables: {e}", file=sys.stderr)
            return 2
        return 0
    if args.cmd == "check-op":
        from . import spice
        try:
            n, found = spice.check_runs(args.runs)
        except spice.SpiceError as e:
            print(f"check-op: {e}", file=sys.stderr)
            return 2
        for line in found:
            print(f"check-op: {line}")
        if found:
            return 1
        print(f"check-op: {n} bench runs read under {args.runs}; each found its operating point by the DC solver")
        return 0
    try:
        if args.cmd == "netlist":
            for p in netlist.render_all(args.sizes, args.spec, args.out, bias_sizes=args.bias_sizes,
                                          iv_sizes=args.iv_sizes):
                print(f"wrote {p}")
        elif args.cmd == "layout":
            from .layout import builder, export, generate, pcells
            try:
                for p in generate.main(args.sizes, args.out, cell=args.cell):
                    print(f"wrote {p}")
            except (builder.LayoutError, export.ExportError, pcells.KitError) as e:
                print(f"thalamsize layout: {e}", file=sys.stderr)
                return 2
    except (sizes.SizesError, specification.SpecError) as e:
        print(f"thalamsize: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
