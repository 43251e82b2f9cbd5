iv_mc: col_iv offset at zero bus current, one mismatch sample a run (thalamsize)

* supplies
Vdd vdd 0 {vdd}
Vddph vddph 0 {vdd}

* photoreceptor bias
Vddb vddb 0 {vdd}
xbias vddb 0 vbp col_bias

* reference, the bus capacitance of 16 tiles, no bus current
Vref vref 0 {{ cond.vref }}
Cbus bus 0 {{ cond.bus_cap }}

* the converter, INN joined to BUS as in the array
xdut vdd vddph 0 vbp vref bus bus out col_iv

.control
op
let offset = 1e6*(v(bus) - v(vref))
echo "offset_mc_uv = $&offset"
.endc
.end
