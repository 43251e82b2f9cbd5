"""col_iv's floorplan, drawn by generate.py."""
from .. import netlist

SCHEMATIC = netlist.COL_IV_DEVICES

CELL = "col_iv"
SUBSTRATE = "VSS"
# bands, top to bottom
FLOORPLAN = [
    [("row", ("MI1",), "nw_ph", 0, 2), ("mirror", ("MBD", "MBM"), None, 0, 1)],
    [("row", ("MI1",), "nw_ph", 1, 2)],
    [("mirror", ("MBPD", "MTAIL", "MSRC"), "nw_vdd", 0, 1)],
    [("mirror", ("MINN", "MINP"), "nw_vdd", 0, 2)],
    [("mirror", ("MINN", "MINP"), "nw_vdd", 1, 2)],
    [("mirror", ("MLD", "MLM"), None, 0, 2), ("row", ("MCS",), None, 0, 1), ("tie", (), None, 0, 1)],
    [("mirror", ("MLD", "MLM"), None, 1, 2), ("tie", (), None, 0, 1)],
    [("strip", (), None, 0, 1)],
    [("capacitor", ("CC",), None, 0, 1), ("resistor", ("RZ", "RF"), None, 0, 1), ("capacitor", ("CF",), None, 0, 1)],
]
# island -> the device whose body is its well's net
ISLAND_OF = {"nw_ph": "MI1", "nw_vdd": "MBPD"}
# the load's rows are longer than twice LU.b's 20 um: the strip under them reaches their middle, and
# n+ Activ with a part farther than LU.b from the ring, the strip and the ties is refused
LATCH_UP = True
