"""The electronic switch from the device tables: the supply current with the switch off (idd_off) and
the transmission gate's error (gate_pass_err).

Switch off (VTRNS at VDD): the inverter MP6/MN7 holds VTRNSB at 0 V, so MP5 and MN5 are off and the
pull-down MN6 holds MN3's gate at 0 V. What the supply then carries is leakage of devices off at
V_GS = 0:

    MN3 at V_GS = 0 and V_DS = VDD (its drain GP can rise no higher), copied by MPD into MP2 and MP3:
        3 x I_MN3,off (the mirrors copy it 1:1, as with the switch on);
    MP6, the inverter's pMOS, off with VDD across it: I_MP6,off.

    idd_off = 3 I_MN3,off + I_MP6,off

Each is taken at V_DS = VDD, the most its drain can see. The drains' junction leakage is not in the
tables and is left out (the kit's diodes leak femtoamperes, the architecture's device fact F3), and so
is the mirrors' gain at leakage levels (MPD's V_SD is a fraction of a volt there, MP2's and MP3's
near VDD). So the sum reads low: 0.33 of the col_tile operating point with the switch off at tt,
27 C, and 0.37 to 0.80 of the extracted tile's switch runs at the 11 corners with the hand sizes (the
design notes, section "Solver"); the row's limit is 50 nA and the figure picoamperes. The switch
bench adds |I(VREF)| and |I(BUS)| to the current into VDD; with OUT held at VREF those carry the same
mirrored current.

gate_pass_err (switch on, VTRNS at 0 V): MN3's gate V_GMN3 is joined to V_C by MP5 (gate 0 V, bulk
VDD) and MN5 (gate VTRNSB = VDD, bulk VSS) in parallel. The only DC current through them is MN6's
off current (gate VTRNS = 0 V, drain at V_GMN3 = V_C): MN3's gate draws none in the tables' model.
So the error is that current over the gate's conductance at V_DS -> 0, read as each device's source
transconductance gm + gmb + gds at the tables' V_DS = 0.05 V (the link's method, thalamsize.
equations.link):

    MN5: V_GS = VDD - V_C, V_BS = V_C          MP5: V_SG = V_C, V_BS = VDD - V_C
    gate_pass_err = I_MN6,off(V_DS = V_C) / (g_MN5 + g_MP5)

taken at each decade of I_PH from slope_from to iph_max and the largest kept. Below slope_from the
hot corners put MF1 under V_GS = 0, outside the tables, so V_C is not predicted there; the error
falls with V_C in any case (MN6's drain is lower and MN5's V_GS higher), so the top of the sweep is
where it is largest.
"""
from __future__ import annotations

import math

from . import EquationError, Tile
from . import photo
from .link import VDS_LIN


def off_current(tile: Tile, name: str, vds: float) -> float:
    """|I_D| (A) of device `name` at V_GS = 0, |V_DS| = vds, V_BS = 0."""
    return tile.current(name, 0.0, vds, 0.0)


def idd_off(tile: Tile) -> dict[str, float]:
    """The supply current with the switch off (A) and its two parts (the module's text)."""
    vdd = tile.vdd
    i_mn3 = off_current(tile, "MN3", vdd)
    i_mp6 = off_current(tile, "MP6", vdd)
    return {"idd": 3 * i_mn3 + i_mp6, "i_mn3_off": i_mn3, "i_mp6_off": i_mp6}


def gate_conductance(tile: Tile, vc: float) -> float:
    """g_MN5 + g_MP5 (S) at V_C = vc with the switch on."""
    vdd = tile.vdd
    if not 0 < vc < vdd:
        raise EquationError(f"{tile.corner.name}: V_C = {vc!r} V is not between 0 V and VDD {vdd:g} V")
    n = tile.op("MN5", vdd - vc, VDS_LIN, vc)
    p = tile.op("MP5", vc, VDS_LIN, vdd - vc)
    return float(n["gm"] + n["gmb"] + n["gds"] + p["gm"] + p["gmb"] + p["gds"])


def gate_pass_err(tile: Tile, vcs: list[float] | None = None) -> dict:
    """The largest |V_GMN3 - V_C| (V) with the switch on over V_C at each decade of I_PH from
    slope_from to iph_max (or the given V_C levels), with the level where it falls, MN6's current and the gate's conductance
    there."""
    c = tile.cond
    if vcs is None:
        n = round(math.log10(c["iph_max"] / c["slope_from"]))
        vcs = [photo.vc(tile, c["slope_from"] * 10 ** k) for k in range(n + 1)]
    worst = None
    for vc in vcs:
        i6 = off_current(tile, "MN6", vc)
        g = gate_conductance(tile, vc)
        e = {"err": i6 / g, "vc": vc, "i_mn6_off": i6, "g_gate": g}
        if worst is None or e["err"] > worst["err"]:
            worst = e
    if worst is None:
        raise EquationError(f"{tile.corner.name}: no V_C level to judge gate_pass_err at")
    return worst
