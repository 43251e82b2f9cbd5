"""Command line: python -m thalamsize COMMAND (see --help)."""
from __future__ import annotations

import argparse
import sys

from . import netlist, sizes


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="thalamsize")
    sub = ap.add_subparsers(dest="cmd", required=True)
    n = sub.add_parser("netlist", help="render build/cells and build/benches from the sizes and the specification")
    n.add_argument("--sizes", default="design/column.sizes.toml")
    n.add_argument("--spec", default="spec/column.toml")
    n.add_argument("--out", default="build")
    lay = sub.add_parser("layout", help="place col_tile with laygo2 and write its JSON placement")
    lay.add_argument("--sizes", default="design/column.sizes.toml")
    lay.add_argument("--out", default="build/layout")
    tab = sub.add_parser("tables", help="sweep sg13_hv_nmos and sg13_hv_pmos in ngspice and write build/tables")
    tab.add_argument("--out", default="build/tables")
    tab.add_argument("--jobs", type=int, default=None, help="decks at once (at most the core count)")
    sub.add_parser("check-layout", add_help=False,
                   help="the project's own layout check of the drawn GDS (guard ring, mirror dummies)")
    if argv is None:
        argv = sys.argv[1:]
    if argv[:1] == ["check-layout"]:
        from .layout import check
        return check.main(argv[1:])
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
    try:
        if args.cmd == "netlist":
            for p in netlist.render_all(args.sizes, args.spec, args.out):
                print(f"wrote {p}")
        elif args.cmd == "layout":
            from .layout import cellgen, export, generate, pcells
            try:
                for p in generate.main(args.sizes, args.out):
                    print(f"wrote {p}")
            except (cellgen.LayoutError, export.ExportError, pcells.KitError) as e:
                print(f"thalamsize layout: {e}", file=sys.stderr)
                return 2
    except (sizes.SizesError, netlist.SpecError) as e:
        print(f"thalamsize: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
