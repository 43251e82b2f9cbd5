* A deck whose operating point ngspice 45's DC solver cannot find (tests/test_spice.py runs it as it
* stands; nothing in it is filled in). The gate net of one sg13_hv_nmos reaches nothing but a
* coupling capacitor, so it has no DC path and the DC matrix is singular at the gate node: plain
* Newton, dynamic and true gmin stepping and source stepping all fail, and ngspice 45 falls back to a
* transient op ("Note: Transient op started", then "Note: Transient op finished successfully"),
* prints no Error line and exits 0. The gate voltage that fallback leaves (2.53 V on this machine,
* 184 uA drawn) is no DC solution: the gate has none.
* The deck works at hundreds of microamperes, not picoamperes, so it keeps ngspice's default gmin.
.lib cornerMOShv.lib mos_tt
.temp 27
Vdd d 0 3.3
C1 g d 10f
X1 d g 0 0 sg13_hv_nmos w=1u l=1u ng=1
.control
op
echo "vg_v = $&v(g)"
echo "idd_ua = $&i(Vdd)"
.endc
.end
