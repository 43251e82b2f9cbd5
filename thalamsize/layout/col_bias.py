"""col_bias's floorplan, drawn by generate.py."""
from .. import netlist

SCHEMATIC = netlist.COL_BIAS_DEVICES

CELL = "col_bias"
SUBSTRATE = "VSS"
# bands, top to bottom
FLOORPLAN = [
    [("mirror", ("MBP1", "MBP2"), "nw_ph", 0, 1)],
    [("mirror", ("MBS1",), "nw_ph", 0, 1), ("row", ("MBS2",), "nw_ph", 0, 1)],
    [("row", ("CBS",), None, 0, 1)],
    [("mirror", ("MBN1", "MBN2"), None, 0, 4)],
    [("mirror", ("MBN1", "MBN2"), None, 1, 4)],
    [("mirror", ("MBN1", "MBN2"), None, 2, 4)],
    [("mirror", ("MBN1", "MBN2"), None, 3, 4), ("resistor", ("RB",), None, 0, 1)],
]
# island -> the device whose body is its well's net
ISLAND_OF = {"nw_ph": "MBP2"}
RISE = {"RB"}                        # up beside the nMOS rows, into the room they leave
EDGES = {"VBP": "left"}              # the array's tiles take VBP here
EDGE_DEVICE = "MBP2"
