* col_iv's loop gain by an LC break at INN (tests/test_iv_bench.py)
.lib cornerMOShv.lib {mos}
.lib cornerRES.lib {res}
.lib cornerCAP.lib {cap}
.option gmin=1e-15
.temp {temp}
.include {cells}

* supplies
Vdd vdd 0 {vdd}
Vddph vddph 0 {vdd}

* photoreceptor bias
Vddb vddb 0 {vdd}
xbias vddb 0 vbp col_bias

* reference, bus capacitance
Vref vref 0 {vref}
Cbus bus 0 {bus_cap}

* break: BUS to INN shorted in DC and open in AC, the AC driven into INN
Lbreak bus inn 1e9
Cinject drive inn 1
Vinject drive 0 dc 0 ac 1

xdut vdd vddph 0 vbp vref inn bus out col_iv

.control
ac dec 20 1 1g
let t = -v(bus)/v(inn)
let mag = abs(t)
let phase = 180/pi*cph(t)
let f = real(frequency)
let nf = length(f)
let ix = vector(nf)
let dcgain = db(t)[0]
* first point below unity gain
let under = mag lt 1
let kc = vecmin(under * ix + (1 - under) * nf)
if kc > 0
  if kc < nf
    let ka = kc - 1
    let w = (log10(mag[ka])) / (log10(mag[ka]) - log10(mag[kc]))
    let fc = 10^(log10(f[ka]) + w * (log10(f[kc]) - log10(f[ka])))/1e6
    let pm = 180 + phase[ka] + w * (phase[kc] - phase[ka])
    echo "pm_lc_deg = $&pm"
    echo "fc_lc_mhz = $&fc"
  end
end
echo "dc_gain_lc_db = $&dcgain"
.endc
.end
