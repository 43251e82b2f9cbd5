* Horizontal link at tt, 85 C: the drawn link (two equal series pMOS in one n-well tied to their
* middle node) beside the architecture's first link (one pMOS of the same W and L, its n-well tied
* to its left terminal XL). Each is driven by ideal sources at XL and XR (a study deck, not a cell).
* Filled in by tests/test_link_well.py: {w} total width, {l} length, {ng} fingers, {vg} link gate,
* {vl} and {vr} the two XS levels. gmin 1e-15 S: the currents of interest reach below a picoampere.
.lib cornerMOShv.lib mos_tt
.option gmin=1e-15
Vg g 0 {vg}
Vl1 l1 0 {vl}
Vr1 r1 0 {vr}
Xold r1 g l1 l1 sg13_hv_pmos w={w}u l={l}u ng={ng} m=1
Vl2 l2 0 {vl}
Vr2 r2 0 {vr}
Xa m g l2 m sg13_hv_pmos w={w}u l={l}u ng={ng} m=1
Xb r2 g m m sg13_hv_pmos w={w}u l={l}u ng={ng} m=1
.control
set temp = 85
op
* current from the XR source into the link (positive when XR is the higher level)
let i_old = -i(Vr1)
let i_new = -i(Vr2)
echo "i_old = $&i_old"
echo "i_new = $&i_new"
.endc
.end
