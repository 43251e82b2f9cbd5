* col_tile at one operating point, for the hand-sum tests (tests/test_hand_sums.py) and the
* equation layer's tests (tests/test_equations.py, tests/test_switch_equations.py), tt 27 C.
* The test fills in each name in braces below: cell (the rendered col_tile subcircuit), vdd (the
* supply), iph (I_PH), ibias (the photoreceptor bias), vref (the output level), wb, lb and ngb (the
* bias diode's size, MB1's), vtrns (0 V: the switch on; the supply: off). The bias diode and its ideal sink stand in for the array's bias cell (test deck only).
* gmin 1e-15 S: ngspice's default would add picoamperes to the photodiode node (DR-10).
.lib cornerMOShv.lib mos_tt
.lib cornerDIO.lib dio_tt
.option gmin=1e-15
.temp 27
{cell}
Vdd vdd 0 {vdd}
Vddph vddph 0 {vdd}
Vddb vddb 0 {vdd}
XMBB vbp vbp vddb vddb sg13_hv_pmos w={wb}u l={lb}u ng={ngb} m=1
Ibias vbp 0 {ibias}
Iph pd 0 {iph}
Vtrns vtrns 0 {vtrns}
Vgate vgate 0 0
Vsel sel 0 {vdd}
Vselb selb 0 0
Vref vref 0 {vref}
Vbus bus 0 {vref}
xdut vdd vddph 0 pd vbp vtrns vgate xs xs sel selb bus vref col_tile
.control
op
let vc = v(xdut.vc)
let vgmn3 = v(xdut.vgmn3)
let i_mn3 = @n.xdut.xmn3.nsg13_hv_nmos[ids]
let idd = -i(vdd)
* the output current into BUS (held at VREF): positive when the tile sources current into the bus
let iout = i(vbus)
* the switch bench's idd_off sum (the current into VDD plus the magnitudes into VREF and BUS), and
* the transmission gate's error
let idd_sum = -i(vdd) + abs(i(vref)) + abs(i(vbus))
let gperr = abs(v(xdut.vgmn3) - v(xdut.vc))
echo "vc = $&vc"
echo "vgmn3 = $&vgmn3"
echo "i_mn3 = $&i_mn3"
echo "idd = $&idd"
echo "iout = $&iout"
echo "idd_sum = $&idd_sum"
echo "gperr = $&gperr"
.endc
.end
