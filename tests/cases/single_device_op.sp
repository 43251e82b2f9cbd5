* Second simulation of a table point (tests/test_tables.py): one sg13_hv_nmos or sg13_hv_pmos alone,
* source at 0 V, at the table's corner and temperature. The test fills in corner, temp, device, w, l,
* the signed node voltages vg, vd, vb (for the pMOS gate and drain below the source, bulk above) and
* the signs sg (gate and drain: 1 nMOS, -1 pMOS) and sb (bulk: -1 nMOS, 1 pMOS).
* It prints the drain terminal current at the point (id0), with abs(V_GS) 2 mV lower and higher
* (idglo, idghi), abs(V_DS) 20 mV lower and higher (iddlo, iddhi) and abs(V_BS) 20 mV lower and higher
* (idblo, idbhi), from which the test forms gm, gds and gmb by central differences, and the
* imaginary part of the gate current at 1 MHz with 1 V of AC on the gate (igim), from which it forms
* the gate capacitance: none of these is the model's own operating-point output that the table holds.
* gmin 1e-15 S, as in the table decks (DR-10 of "Design review of the plan").
.lib cornerMOShv.lib mos_{corner}
.option gmin=1e-15
.temp {temp}
Vg g 0 dc {vg} ac 1
Vd d 0 {vd}
Vb b 0 {vb}
Vm d dk 0
X1 dk g 0 b {device} w={w}u l={l}u ng=1
.control
set num_threads=1
set numdgt=12
op
let id0 = i(vm)
print id0
let v = {vg} - 0.002 * {sg}
alter vg dc = $&v
op
let idglo = i(vm)
print idglo
let v = {vg} + 0.002 * {sg}
alter vg dc = $&v
op
let idghi = i(vm)
print idghi
alter vg dc = {vg}
let v = {vd} - 0.02 * {sg}
alter vd dc = $&v
op
let iddlo = i(vm)
print iddlo
let v = {vd} + 0.02 * {sg}
alter vd dc = $&v
op
let iddhi = i(vm)
print iddhi
alter vd dc = {vd}
let v = {vb} - 0.02 * {sb}
alter vb dc = $&v
op
let idblo = i(vm)
print idblo
let v = {vb} + 0.02 * {sb}
alter vb dc = $&v
op
let idbhi = i(vm)
print idbhi
alter vb dc = {vb}
ac lin 1 1meg 1meg
let igim = imag(i(vg))
print igim
.endc
.end
