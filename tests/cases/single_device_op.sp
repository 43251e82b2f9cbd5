* Second simulation of a table point (tests/test_tables.py): one sg13_hv_nmos or sg13_hv_pmos alone,
* source at 0 V, at the table's corner and temperature. The test fills in corner, temp, device, w, l,
* and the signed node voltages vg, vd, vb (for the pMOS gate and drain below the source, bulk above).
* It prints the drain terminal current at V_GS and at V_GS -+ 2 mV: the test forms gm by the
* central difference, not from the model's gm output that the table holds.
* gmin 1e-15 S, as in the table decks (DR-10 of "Design review of the plan").
.lib cornerMOShv.lib mos_{corner}
.option gmin=1e-15
.temp {temp}
Vg g 0 {vg}
Vd d 0 {vd}
Vb b 0 {vb}
Vm d dk 0
X1 dk g 0 b {device} w={w}u l={l}u ng=1
.control
set num_threads=1
let vgl = {vg} - 0.002
let vgh = {vg} + 0.002
op
let i0 = i(vm)
echo "id0 = $&i0"
alter vg dc = $&vgl
op
let il = i(vm)
echo "idlo = $&il"
alter vg dc = $&vgh
op
let ih = i(vm)
echo "idhi = $&ih"
.endc
.end
