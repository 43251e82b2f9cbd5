* col_iv alone on the bus capacitance, against its equations (tests/test_iv_equations.py)
* The test fills in each name in braces: cell (the rendered col_iv subcircuit), mos, res and cap (the
* kit's libraries of the corner), temp, vdd, vbp (col_bias's predicted VBP, a source here: test deck
* only), vref, bus_cap, peak (iv_bus_peak) and dstep (the DC sweep's step).
.lib cornerMOShv.lib {mos}
.lib cornerRES.lib {res}
.lib cornerCAP.lib {cap}
.option gmin=1e-15
.temp {temp}
{cell}
* supplies and bias
Vdd vdd 0 {vdd}
Vddph vddph 0 {vdd}
Vbp vbp 0 {vbp}
* reference with the loop-gain run's input
Vref vref 0 dc {vref} ac 1
* bus capacitance and the bus current: from its DC value 0 to -peak in 10 ns, since the transient's
* operating point takes the DC value; +peak at 1 us and -peak again at 3 us
Cbus bus 0 {bus_cap}
Ibus 0 bus dc 0 pwl(0 0 10n {npeak} 1000n {npeak} 1001n {peak} 3000n {peak} 3001n {npeak})
xdut vdd vddph 0 vbp vref bus bus out col_iv
.control
* operating point at zero bus current
op
let offset = v(bus) - v(vref)
let idd = -(i(vdd) + i(vddph))
let vx = v(xdut.x)
let vnd = v(xdut.nd)
let vtail = v(xdut.tail)
let vpb = v(xdut.pb)
let itail = @n.xdut.xmtail.nsg13_hv_pmos[ids]
let imsrc = @n.xdut.xmsrc.nsg13_hv_pmos[ids]
let gmin = @n.xdut.xminn.nsg13_hv_pmos[gm]
let gmcs = @n.xdut.xmcs.nsg13_hv_nmos[gm]
let vdss_msrc = @n.xdut.xmsrc.nsg13_hv_pmos[vdss]
echo "offset = $&offset"
echo "idd = $&idd"
echo "vx = $&vx"
echo "vnd = $&vnd"
echo "vtail = $&vtail"
echo "vpb = $&vpb"
echo "itail = $&itail"
echo "imsrc = $&imsrc"
echo "gmin = $&gmin"
echo "gmcs = $&gmcs"
echo "vdss_msrc = $&vdss_msrc"
destroy
* transimpedance at zero
dc ibus -{dstep} {dstep} {dstep}
let vo = v(out)
let zt = (vo[0] - vo[2]) / (2 * {dstep})
echo "zt = $&zt"
destroy
* loop gain from the closed loop, T = H / (1 - H)
ac dec 40 1 1e9
let h = v(bus) / v(vref)
let t = h / (1 - h)
let mag = abs(t)
let ph = 180 / pi * cph(t)
meas ac fc when mag=1 fall=1
meas ac phc find ph when mag=1 fall=1
let pm = 180 + phc
let a0 = db(t)[0]
echo "fc = $&fc"
echo "pm = $&pm"
echo "a0_db = $&a0"
destroy
* steps of the bus current: 1 % of the step, last time outside
tran 0.2n 5000n 0 1n
let vo = v(out)
let nt = length(time)
let ix = vector(nt)
let kb = vecmax((time le 1000e-9) * ix)
let ke = vecmax((time le 3000e-9) * ix)
let band = 0.01 * abs(vo[ke] - vo[kb])
let outside = (abs(vo - vo[ke]) gt band) * (time gt 1000e-9) * (time le 3000e-9)
let klast = vecmax(outside * ix)
let tfall = 1e9 * time[klast] - 1000
let kb = ke
let ke = nt - 1
let band = 0.01 * abs(vo[ke] - vo[kb])
let outside = (abs(vo - vo[ke]) gt band) * (time gt 3000e-9)
let klast = vecmax(outside * ix)
let trise = 1e9 * time[klast] - 3000
echo "tfall = $&tfall"
echo "trise = $&trise"
destroy
* MCS sinking MSRC's current and the peak, last: after an alter of its DC value the source keeps it
alter ibus dc = {peak}
op
let vdss_mcs = @n.xdut.xmcs.nsg13_hv_nmos[vdss]
echo "vdss_mcs = $&vdss_mcs"
.endc
.end
