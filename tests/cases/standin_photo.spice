* Behavioural stand-in for col_tile in the photo bench (tests/test_bench_measures.py): controlled
* sources only, no device of the kit, so that every figure the bench prints has a hand value. It is a
* test fixture and never a cell: nothing here is signed off.
* The test fills in each name in braces on the cards below:
*   vc_pwl     V_C against x = log10(I_PH / 0.1 pA), as pwl pairs "x0, v0, x1, v1, ..." (x = sweep index / 10)
*   iph_extra  the VDDPH pin's current beside I_PH, A, an expression of v(x)
* PD is held at VDDPH through a 0 V sense source, so I_PH itself comes from the VDDPH pin; the node
* ipd carries I_PH as a voltage (1 V per A) and x is its decade position in the sweep.
.subckt col_tile VDD VDDPH VSS PD VBP VTRNS VGATE XL XR SEL SELB BUS VREF
Vpd VDDPH PD 0
Hpd ipd VSS Vpd 1
Bx x VSS V = log10(max(v(ipd), 1e-20)) + 13
Bvc vc VSS V = pwl(v(x), {vc_pwl})
Bph VDDPH VSS I = {iph_extra}
* XL and XR meet only here in a single-tile bench; a DC path keeps them defined
Rxl XL VSS 1G
Rxr XR VSS 1G
.ends col_tile
