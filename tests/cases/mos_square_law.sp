* Square-law constants of the hand sums (thalamsize/handcalc.py): I_D against V_GS of an
* sg13_hv_nmos 0.5/8 um (MN3's size) at V_DS = 2 V and an sg13_hv_pmos 3/3 um (the mirrors' size) at
* |V_DS| = 2 V, sources at their bulk. The test fills in process (tt, ss, ff, sf, fs), temp, vdd and
* vdd_less_2 (vdd - 2 V), each named in braces below, and fits a straight line through sqrt(I_D).
.lib cornerMOShv.lib mos_{process}
.option gmin=1e-15
.temp {temp}
Vdn dn 0 2.0
Vsp sp 0 {vdd}
Vdp dp 0 {vdd_less_2}
Vg g 0 1
Vgp gp 0 1
XMN dn g 0 0 sg13_hv_nmos w=0.5u l=8u ng=1 m=1
XMP dp gp sp sp sg13_hv_pmos w=3u l=3u ng=2 m=1
.control
* V_GS from 1.0 to 1.8 V in 20 mV steps; one line 'sq V_GS I_Dn |I_Dp|' a point
let k = 0
let vn = 0
let vp = 0
let idn = 0
let idp = 0
let vsup = 0
op
let vsup = v(sp)
destroy
while k < 41
  let vn = 1.0 + 0.02*k
  let vp = vsup - vn
  alter vg dc = $&vn
  alter vgp dc = $&vp
  op
  let idn = -i(vdn)
  let idp = i(vdp)
  echo "sq $&vn $&idn $&idp"
  destroy
  let k = k + 1
end
.endc
.end
