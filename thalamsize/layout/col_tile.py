"""col_tile's floorplan, drawn by generate.py."""
from .. import netlist

SCHEMATIC = netlist.COL_TILE_DEVICES

CELL = "col_tile"
SUBSTRATE = "VSS"
PROBED = ("VC", "VGMN3")            # inner nets labelled in the top cell for the benches
# bands, top to bottom
FLOORPLAN = [
    [("mirror", ("MPD", "MP2", "MP3"), "nw_vdd", 0, 2), ("row", ("MP6",), "nw_vdd", 0, 1)],
    [("mirror", ("MPD", "MP2", "MP3"), "nw_vdd", 1, 2), ("row", ("MP5",), "nw_vdd", 0, 1)],
    [("mirror", ("MN1", "MN2"), None, 0, 2), ("row", ("MN3",), None, 0, 1)],
    [("mirror", ("MN1", "MN2"), None, 1, 2), ("row", ("MN5", "MN6", "MN7"), None, 0, 1),
     ("row", ("MSEL", "MPRK"), None, 0, 1)],
    [("row", ("MB1",), "nw_ph", 0, 1), ("diode", ("DPH",), "nw_ph", 0, 1), ("row", ("MF1", "MA1"), None, 0, 1)],
    [("row", ("MP4A", "MP4B"), "nw_xm", 0, 3)],
    [("row", ("MP4A", "MP4B"), "nw_xm", 1, 3)],
    [("row", ("MP4A", "MP4B"), "nw_xm", 2, 3)],
]
# island -> the device whose body is its well's net
ISLAND_OF = {"nw_vdd": "MPD", "nw_ph": "MB1", "nw_xm": "MP4A"}
BUSES = ("VDD", "VDDPH", "VBP", "VTRNS", "VGATE", "BUS", "VREF")
EDGES = {"XL": "left", "XR": "right"}
EDGE_DEVICE = "MP4B"                 # the abutment track runs in this device's channel
# PD carries picoamperes: charge coupled onto it at switch-on leaves only through the photocurrent.
# Its wires stay in one band, beside these nets only (supplies and biases, which do not swing).
SENSITIVE = {"PD": ("VSS", "VDD", "VDDPH", "VBP", "VREF")}
FLIP = {"MB1"}                       # drawn mirrored: its source (VDDPH), not its drain (VC), faces DPH
