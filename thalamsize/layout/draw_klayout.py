"""Draw a layout exported by thalamsize.layout.export (JSON) into GDS with the kit's SG13_dev PCells.
It imports nothing from thalamsize, so that the klayout binary's own interpreter can run it."""
import json as jsonlib
import os
import sys

import pya

LIBRARY = "SG13_dev"
TRANSFORMS = {"R0": pya.Trans.R0, "MX": pya.Trans.M0, "MY": pya.Trans.M90, "R180": pya.Trans.R180}


def load_library():
    """Register SG13_dev unless KLayout's start-up (the kit's autorun macro) already did."""
    if pya.Library.library_by_name(LIBRARY) is not None:
        return
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set and the SG13_dev PCell library is not loaded")
    kit = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "python")
    for p in (kit, os.path.join(kit, "pycell4klayout-api", "source", "python")):
        if p not in sys.path:
            sys.path.append(p)
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    if pya.Library.library_by_name(LIBRARY) is None:
        raise RuntimeError("the kit's PCell library SG13_dev did not register")


def draw(src, dst):
    """Read the JSON at src and write the GDS at dst; returns the top cell's name."""
    with open(src) as f:
        data = jsonlib.load(f)
    if data.get("format") != "thalamsize-layout-1":
        raise RuntimeError(f"{src}: not a thalamsize layout export")
    load_library()
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    top = ly.create_cell(data["cell"])
    variants = {}
    for inst in data["instances"]:
        key = (inst["library"], inst["cell"], tuple(sorted(inst["params"].items())))
        if key not in variants:
            pc = ly.create_cell(inst["cell"], inst["library"], dict(inst["params"]))
            if pc is None:
                raise RuntimeError(f"{inst['library']} has no PCell {inst['cell']} (instance {inst['name']})")
            variants[key] = pc
        t = pya.Trans(TRANSFORMS[inst["transform"]], inst["xy"][0], inst["xy"][1])
        top.insert(pya.CellInstArray(variants[key].cell_index(), t))
    for r in data["rects"]:
        top.shapes(ly.layer(*r["gds"])).insert(pya.Box(*r["box"]))
    for p in data["pins"]:
        top.shapes(ly.layer(*p["gds"])).insert(pya.Box(*p["box"]))
    for t in data["labels"]:
        top.shapes(ly.layer(*t["gds"])).insert(pya.Text(t["text"], pya.Trans(t["xy"][0], t["xy"][1])))
    d = os.path.dirname(os.path.abspath(dst))
    os.makedirs(d, exist_ok=True)
    opts = pya.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.gds2_write_timestamps = False  # the same drawing gives the same bytes
    ly.write(dst, opts)
    return top.name


def _given(*names):
    """A path passed with klayout's -rd NAME=VALUE."""
    g = globals()
    return next((g[n] for n in names if isinstance(g.get(n), str)), None)


def _main():
    src, dst = _given("input", "json"), _given("output", "gds")
    if src is None and len(sys.argv) == 3:
        src, dst = sys.argv[1], sys.argv[2]
    if src is None:
        raise SystemExit("usage: klayout -zz -r draw_klayout.py -rd input=IN.json -rd output=OUT.gds, "
                         "or python draw_klayout.py IN.json OUT.gds")
    if not dst:
        raise SystemExit("draw_klayout.py: no output given (-rd output=OUT.gds)")
    name = draw(src, dst)
    print(f"wrote {dst} (top cell {name})")


if __name__ == "__main__" or _given("input", "json") is not None:
    _main()
