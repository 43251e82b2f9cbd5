"""The horizontal link's well (DR-1 and the second review's case 1), at tt and 85 C.

The architecture's first link, one pMOS with its n-well at its left terminal, conducts unequally in
the two directions and, with its gate at VDD (link off), still passes current through the p+/n-well
junction at its right terminal once XR sits 0.6 V above XL. The drawn link (two equal pMOS in
series, one n-well at their middle node) must be symmetric and off when VGATE is high."""
import pytest

from thalamsize import sizes, spice

from conftest import ROOT, SIZES

CASE = (ROOT / "tests" / "cases" / "link_well.sp").read_text()


def link(tmp_path, vg, vl, vr):
    d = sizes.load(SIZES)["MP4A"]
    deck = CASE
    for k, v in dict(w=f"{d.w_total:g}", l=f"{d.l:g}", ng=d.nf, vg=vg, vl=vl, vr=vr).items():
        deck = deck.replace("{" + k + "}", str(v))
    out = spice.values(spice.run(deck, tmp_path / f"g{vg}_{vl}_{vr}"))
    if "i_old" not in out or "i_new" not in out:
        raise AssertionError("the link deck printed no currents")
    return out["i_old"], out["i_new"]


@pytest.mark.parametrize("lo,hi", [(1.0, 1.1), (0.9, 1.5)])
def test_link_is_symmetric_in_the_edge_direction(tmp_path, lo, hi):
    old_lr, new_lr = link(tmp_path, 0, lo, hi)   # XR higher: current from XR into the link
    old_rl, new_rl = link(tmp_path, 0, hi, lo)   # the mirrored scene
    assert new_rl < 0 < new_lr                   # sense: current leaves the higher XS
    assert abs(new_lr + new_rl) <= 0.01 * abs(new_lr)
    # the first link's asymmetry, which the drawn one removes (it held for the plan: 14 % at 0.1 V)
    assert abs(abs(old_lr) - abs(old_rl)) > 0.05 * abs(old_lr)


def test_link_off_blocks_0p6_volt(tmp_path):
    old, new = link(tmp_path, 3.3, 0.9, 1.5)
    assert abs(new) < 1e-9          # off: the drawn link passes under a nanoampere
    assert abs(old) > 1e-8          # the first link's forward-biased junction passes far more
