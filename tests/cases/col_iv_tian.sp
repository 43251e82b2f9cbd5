* col_iv's loop gain by a Tian probe between the OTA's output OUT and RF/CF's OUTF, INN joined to BUS (tests/test_iv_bench.py)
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

* probe: voltage injection from OUT to OUTF, current injection into OUT
xdut vdd vddph 0 vbp vref bus bus out outf col_iv_tian
Vprobe outf out dc 0 ac 1
Iprobe 0 out dc 0 ac 0

.control
* voltage injection
ac dec 20 1 1g
let tv = -v(out)/v(outf)
* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 1g
let ti = -(1 + i(vprobe))/i(vprobe)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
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
    echo "pm_tian_deg = $&pm"
    echo "fc_tian_mhz = $&fc"
  end
end
echo "dc_gain_tian_db = $&dcgain"
.endc
.end
