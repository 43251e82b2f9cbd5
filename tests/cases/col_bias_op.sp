* col_bias alone at one operating point with 16 loads of MB1 (tests/test_bias_equations.py)
.lib cornerMOShv.lib {mos}
.lib cornerRES.lib {res}
.option gmin=1e-15
.temp {temp}
Vddph vddph 0 {vdd}
* nMOS pair and resistor
XMBN1 nx nx 0 0 sg13_hv_nmos w={w_mbn1}u l={l_mbn1}u ng={ng_mbn1} m=1
XMBN2 vbp nx nr 0 sg13_hv_nmos w={w_mbn2}u l={l_mbn2}u ng={ng_mbn2} m=1
XRB nr 0 0 rhigh w={rb_w}u l={rb_l}u b={rb_b} ps={rb_ps}u m=1
* pMOS mirror and diode
XMBP1 nx vbp vddph vddph sg13_hv_pmos w={w_mbp1}u l={l_mbp1}u ng={ng_mbp1} m=1
XMBP2 vbp vbp vddph vddph sg13_hv_pmos w={w_mbp2}u l={l_mbp2}u ng={ng_mbp2} m=1
* start-up
XMBS1 nc vbp vddph vddph sg13_hv_pmos w={w_mbs1}u l={l_mbs1}u ng={ng_mbs1} m=1
XMBS2 nx nc vddph vddph sg13_hv_pmos w={w_mbs2}u l={l_mbs2}u ng={ng_mbs2} m=1
XCBS 0 nc 0 0 sg13_hv_nmos w={w_cbs}u l={l_cbs}u ng={ng_cbs} m=1
* sixteen tiles' MB1
XML vc vbp vddph vddph sg13_hv_pmos w={w_mb1}u l={l_mb1}u ng={ng_mb1} m=16
Vvc vc 0 {vc}
.control
op
let ibias = i(vvc) / 16
let iref = @n.xmbp2.nsg13_hv_pmos[ids]
let vbp = v(vbp)
let vnx = v(nx)
let vnr = v(nr)
let vnc = v(nc)
echo "ibias = $&ibias"
echo "iref = $&iref"
echo "vbp = $&vbp"
echo "vnx = $&vnx"
echo "vnr = $&vnr"
echo "vnc = $&vnc"
.endc
.end
