* 16-pixel ladder of col_array16 without photoreceptors, a study deck filled in by tests/conftest.py
* ideal gate sources stand in for MN3 and MPD; each OUT is held at VREF by its own source
* gmin 1e-15 S: the flat pixels' output currents are nanoamperes and their differences smaller (DR-10)
.lib cornerMOShv.lib mos_{corner}
.option gmin=1e-15
.temp {temp}
.subckt pixel xs gp out vdd
XMP2 xs gp vdd vdd sg13_hv_pmos w={w_MP2}u l={l_MP2}u ng={ng_MP2} m=1
XMN1 xs xs 0 0 sg13_hv_nmos w={w_MN1}u l={l_MN1}u ng={ng_MN1} m=1
XMP3 out gp vdd vdd sg13_hv_pmos w={w_MP3}u l={l_MP3}u ng={ng_MP3} m=1
XMN2 out xs 0 0 sg13_hv_nmos w={w_MN2}u l={l_MN2}u ng={ng_MN2} m=1
.ends pixel
.subckt link xl xr g
XMP4A xm g xl xm sg13_hv_pmos w={w_MP4A}u l={l_MP4A}u ng={ng_MP4A} m=1
XMP4B xr g xm xm sg13_hv_pmos w={w_MP4B}u l={l_MP4B}u ng={ng_MP4B} m=1
.ends link
Vdd vdd 0 {vdd}
Vgate vgate 0 0
Vgpd gpd 0 {vgp_dark}
Vgpb gpb 0 {vgp_bright}
Xp0 xs0 gpd out0 vdd pixel
Vo0 out0 0 {vref}
Xp1 xs1 gpd out1 vdd pixel
Vo1 out1 0 {vref}
Xp2 xs2 gpd out2 vdd pixel
Vo2 out2 0 {vref}
Xp3 xs3 gpd out3 vdd pixel
Vo3 out3 0 {vref}
Xp4 xs4 gpd out4 vdd pixel
Vo4 out4 0 {vref}
Xp5 xs5 gpd out5 vdd pixel
Vo5 out5 0 {vref}
Xp6 xs6 gpd out6 vdd pixel
Vo6 out6 0 {vref}
Xp7 xs7 gpd out7 vdd pixel
Vo7 out7 0 {vref}
Xp8 xs8 gpb out8 vdd pixel
Vo8 out8 0 {vref}
Xp9 xs9 gpb out9 vdd pixel
Vo9 out9 0 {vref}
Xp10 xs10 gpb out10 vdd pixel
Vo10 out10 0 {vref}
Xp11 xs11 gpb out11 vdd pixel
Vo11 out11 0 {vref}
Xp12 xs12 gpb out12 vdd pixel
Vo12 out12 0 {vref}
Xp13 xs13 gpb out13 vdd pixel
Vo13 out13 0 {vref}
Xp14 xs14 gpb out14 vdd pixel
Vo14 out14 0 {vref}
Xp15 xs15 gpb out15 vdd pixel
Vo15 out15 0 {vref}
Xl0 xs0 xs1 vgate link
Xl1 xs1 xs2 vgate link
Xl2 xs2 xs3 vgate link
Xl3 xs3 xs4 vgate link
Xl4 xs4 xs5 vgate link
Xl5 xs5 xs6 vgate link
Xl6 xs6 xs7 vgate link
Xl7 xs7 xs8 vgate link
Xl8 xs8 xs9 vgate link
Xl9 xs9 xs10 vgate link
Xl10 xs10 xs11 vgate link
Xl11 xs11 xs12 vgate link
Xl12 xs12 xs13 vgate link
Xl13 xs13 xs14 vgate link
Xl14 xs14 xs15 vgate link
.control
set num_threads=1
set numdgt=12
op
* i(VoK): the current from OUT_K into its source, I_MP3 - I_MN2
let io0 = i(Vo0)
echo "io0 = $&io0"
let io1 = i(Vo1)
echo "io1 = $&io1"
let io2 = i(Vo2)
echo "io2 = $&io2"
let io3 = i(Vo3)
echo "io3 = $&io3"
let io4 = i(Vo4)
echo "io4 = $&io4"
let io5 = i(Vo5)
echo "io5 = $&io5"
let io6 = i(Vo6)
echo "io6 = $&io6"
let io7 = i(Vo7)
echo "io7 = $&io7"
let io8 = i(Vo8)
echo "io8 = $&io8"
let io9 = i(Vo9)
echo "io9 = $&io9"
let io10 = i(Vo10)
echo "io10 = $&io10"
let io11 = i(Vo11)
echo "io11 = $&io11"
let io12 = i(Vo12)
echo "io12 = $&io12"
let io13 = i(Vo13)
echo "io13 = $&io13"
let io14 = i(Vo14)
echo "io14 = $&io14"
let io15 = i(Vo15)
echo "io15 = $&io15"
let vxs0 = v(xs0)
echo "vxs0 = $&vxs0"
let vxs1 = v(xs1)
echo "vxs1 = $&vxs1"
let vxs2 = v(xs2)
echo "vxs2 = $&vxs2"
let vxs3 = v(xs3)
echo "vxs3 = $&vxs3"
let vxs4 = v(xs4)
echo "vxs4 = $&vxs4"
let vxs5 = v(xs5)
echo "vxs5 = $&vxs5"
let vxs6 = v(xs6)
echo "vxs6 = $&vxs6"
let vxs7 = v(xs7)
echo "vxs7 = $&vxs7"
let vxs8 = v(xs8)
echo "vxs8 = $&vxs8"
let vxs9 = v(xs9)
echo "vxs9 = $&vxs9"
let vxs10 = v(xs10)
echo "vxs10 = $&vxs10"
let vxs11 = v(xs11)
echo "vxs11 = $&vxs11"
let vxs12 = v(xs12)
echo "vxs12 = $&vxs12"
let vxs13 = v(xs13)
echo "vxs13 = $&vxs13"
let vxs14 = v(xs14)
echo "vxs14 = $&vxs14"
let vxs15 = v(xs15)
echo "vxs15 = $&vxs15"
.endc
.end
