* Behavioural stand-in for col_tile in the switch bench (tests/test_bench_measures.py): controlled
* sources, one resistor and one capacitor, no device of the kit, so that every figure the bench prints
* has a hand value. It is a test fixture and never a cell: nothing here is signed off.
* The test fills in each name in braces on the cards below (x = log10(I_PH / 0.1 pA) = sweep index / 10;
* off = v(VTRNS) / v(VDD): 0 with the switch on, 1 with it off):
*   vc_pwl    V_C against x, pwl pairs "x0, v0, x1, v1, ..."
*   err_pwl   V_GMN3 - V_C with the switch on against x, V, pwl pairs
*   idd_on    current into the VDD pin with the switch on, A, an expression of v(x)
*   idd_off   current into the VDD pin with the switch off, A, an expression of v(x)
*   iref      current the cell sinks from the VREF pin, A, an expression of v(x)
*   ibus      current the cell sources into the BUS pin, A, an expression of v(x)
*   rg_pwl    MN3's gate follows its target through a resistance (ohm) against x, pwl pairs, into cg
*   cg        (F): tau = rg * cg at the transient's I_PH, so that each light level settles at its own rate
*   vg_off    MN3's gate target with the switch off, V
*   vg_extra  a term added to V_GMN3 after the RC, V (0; a function of time for a gate that never settles)
.subckt col_tile VDD VDDPH VSS PD VBP VTRNS VGATE XL XR SEL SELB BUS VREF
Vpd VDDPH PD 0
Hpd ipd VSS Vpd 1
Bx x VSS V = log10(max(v(ipd), 1e-20)) + 13
Boff off VSS V = v(VTRNS) / v(VDD)
Bvc vc VSS V = pwl(v(x), {vc_pwl})
Bdd VDD VSS I = ({idd_on}) * (1 - v(off)) + ({idd_off}) * v(off)
Bref VREF VSS I = {iref}
Bbus VSS BUS I = {ibus}
Btg tg VSS V = (v(vc) + pwl(v(x), {err_pwl})) * (1 - v(off)) + {vg_off} * v(off)
Brg tg gi I = (v(tg) - v(gi)) / pwl(v(x), {rg_pwl})
Cg gi VSS {cg}
Bg vgmn3 VSS V = v(gi) + {vg_extra}
* XL and XR meet only here in a single-tile bench; a DC path keeps them defined
Rxl XL VSS 1G
Rxr XR VSS 1G
.ends col_tile
