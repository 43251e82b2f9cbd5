* Horizontal link pair alone (the col_tile link: MP4A from XL to XM, MP4B from XM to XR, both pMOS,
* gate at VGATE, one n-well tied to XM), driven by ideal sources at XL and XR (a study deck, not a cell).
* Filled in by tests/test_link_equations.py: {corner} process corner, {temp} temperature (C), {w} total
* width and {ng} fingers of each device, {l} length (um), {vg} link gate, {v} the common XS level and
* {dv} the half-step: XL and XR sit at {v} + {dv} and {v} - {dv}, then the other way round.
* gmin 1e-15 S: at the dark level one finger of the link carries about 30 pA per millivolt at ff 85 C
* (DR-10 of "Design review of the plan").
.lib cornerMOShv.lib mos_{corner}
.option gmin=1e-15
.temp {temp}
Vg g 0 {vg}
Vl l 0 {v}
Vr r 0 {v}
Xa m g l m sg13_hv_pmos w={w}u l={l}u ng={ng} m=1
Xb r g m m sg13_hv_pmos w={w}u l={l}u ng={ng} m=1
.control
set num_threads=1
set numdgt=12
let vhi = {v} + {dv}
let vlo = {v} - {dv}
alter vl dc = $&vhi
alter vr dc = $&vlo
op
* current from the XL source into the link (positive when XL is the higher level)
let i_fwd = -i(Vl)
let v_xm = v(m)
echo "i_fwd = $&i_fwd"
echo "v_xm = $&v_xm"
alter vl dc = $&vlo
alter vr dc = $&vhi
op
let i_rev = -i(Vl)
echo "i_rev = $&i_rev"
* conductance between XL and XR: the change of that current over the change of V(XL) - V(XR),
* 4 {dv}; the first operating point's current is op1's
let g_pair = (op1.i_fwd - i_rev) / (4 * {dv})
echo "g_pair = $&g_pair"
.endc
.end
