"""MN3, the bipolar-cell mirrors and the column supply current from the device tables.

With the switch on, MN3's gate sits at V_C (the transmission gate passes it: gate_pass_err is
microvolts, design notes, section "Simulated figures"), its source at VSS and its drain at GP, the
pMOS diode MPD's gate: V_DS,MN3 = VDD - V_SG,MPD(I_MN3). MPD's gate drives two copies, each at its
own drain voltage:

    MP2 into XS (the link node), sunk by the diode MN1:   V_SD,MP2 = VDD - V_GS,MN1(I_MP2)
    MP3 into OUT, held at VREF by the readout:           V_SD,MP3 = VDD - VREF

and MN2 (gate XS) copies MN1's current into OUT with V_DS = VREF. The supply current with the switch
on is I_MPD + I_MP2 + I_MP3 (the inverter MP6/MN7 and the select switch draw no static current of
their own; their leakage is picoamperes). The switch bench holds XR at XL, so the link carries
nothing there. The flat-field output current I_MP3 - I_MN2 is the mirrors' systematic error: MP2 and
MP3 see different V_SD, and MN1 and MN2 different V_DS.
"""
from __future__ import annotations

import math

from . import EquationError, Tile
from . import photo

MAXITER = 60
TOL = 1e-7  # V


def mn3(tile: Tile, vc: float) -> dict[str, float]:
    """MN3 at V_GS = vc: its current i (A), MPD's V_SG and MN3's V_DS, solved together (a fixed
    point on V_DS, at most MAXITER steps)."""
    vdd = tile.vdd
    vds = vdd / 2
    for _ in range(MAXITER):
        i = tile.current("MN3", vc, vds, 0.0)
        vsg = tile.diode_vgs("MPD", i)
        nxt = vdd - vsg
        if abs(nxt - vds) < TOL:
            return {"i": tile.current("MN3", vc, nxt, 0.0), "v_sg": vsg, "vds": nxt}
        vds = nxt
    raise EquationError(f"{tile.corner.name}: MN3 at V_GS = {vc:g} V did not settle within {MAXITER} steps")


def copies(tile: Tile, i_mpd: float, v_sg: float) -> dict[str, float]:
    """The mirrors' copies of MPD's current at V_SG = v_sg with each device's own V_DS: I_MP2, V_XS
    (MN1's diode voltage at I_MP2), I_MP3, I_MN2, and the ratios to I_MPD."""
    vdd, vref = tile.vdd, tile.cond["vref"]
    vxs = tile.diode_vgs("MN1", i_mpd)
    for _ in range(MAXITER):
        i_mp2 = tile.current("MP2", v_sg, vdd - vxs, 0.0)
        nxt = tile.diode_vgs("MN1", i_mp2)
        if abs(nxt - vxs) < TOL:
            break
        vxs = nxt
    else:
        raise EquationError(f"{tile.corner.name}: V_XS at {i_mpd:g} A did not settle within {MAXITER} steps")
    vxs = nxt
    i_mp2 = tile.current("MP2", v_sg, vdd - vxs, 0.0)
    i_mp3 = tile.current("MP3", v_sg, vdd - vref, 0.0)
    i_mn2 = tile.current("MN2", vxs, vref, 0.0)
    return {"i_mp2": i_mp2, "v_xs": vxs, "i_mp3": i_mp3, "i_mn2": i_mn2,
            "r_mp2": i_mp2 / i_mpd, "r_mp3": i_mp3 / i_mpd, "r_mn2": i_mn2 / i_mp2,
            "i_out": i_mp3 - i_mn2}


def idd_on(tile: Tile) -> dict[str, float]:
    """The supply current with the switch on at the highest V_C of the I_PH sweep (A), and its parts.

    V_C rises with I_PH, so the highest V_C of the sweep is at its top, iph_max; that is checked at
    the decade below it rather than assumed."""
    c = tile.cond
    top = photo.state(tile, c["iph_max"])["vc"]
    below = photo.state(tile, c["iph_max"] / 10)["vc"]
    if not top > below:
        raise EquationError(f"{tile.corner.name}: V_C at iph_max ({top:.4f} V) is not above V_C a decade "
                            f"lower ({below:.4f} V): the highest V_C is not at the sweep's top")
    m = mn3(tile, top)
    cp = copies(tile, m["i"], m["v_sg"])
    total = m["i"] + cp["i_mp2"] + cp["i_mp3"]
    return {"idd": total, "vc": top, "i_mn3": m["i"], "v_sg_mpd": m["v_sg"], "vds_mn3": m["vds"], **cp,
            "copies": total / m["i"]}


def flat_error(tile: Tile, iph: float) -> dict[str, float]:
    """The mirrors' systematic output current in a flat field at photocurrent `iph` (no link current):
    I_MP3 - I_MN2 (A) and its fraction of MN3's current, with MN3's current and MPD's V_SG there."""
    vc = photo.vc(tile, iph)
    m = mn3(tile, vc)
    cp = copies(tile, m["i"], m["v_sg"])
    if not math.isfinite(cp["i_out"]):
        raise EquationError(f"{tile.corner.name}: no flat-field output at {iph:g} A")
    return {"vc": vc, "i_mn3": m["i"], "v_sg": m["v_sg"], **cp, "frac": cp["i_out"] / m["i"]}
