photo: col_tile feedback photoreceptor, V_C over the I_PH sweep (thalamsize)
* Rendered by `thalamsize netlist` from thalamsize/templates/benches/photo.sp.j2, the sizes file and
* the [conditions] of the specification table; do not edit the rendered copy. signoff supplies the
* models, the temperature, the options (gmin = 1e-15, DR-10) and the cell; {vdd} is the corner's supply.
*
* Sense: V_C RISES with I_PH here. MF1 is an nMOS follower from VDDPH to PD with its gate at V_C,
* and the inverting stage MA1 (gate PD) holds PD where MA1 carries the bias current, so V_C sits one
* gate-source voltage of MF1 at I_PH above a fixed PD: dV_C/dlog10(I_PH) = +n*kT/q*ln(10) in weak
* inversion. That is the opposite sense of equation (1) of "A Low Power Analog CMOS Vision Chip for Edge Detection Using Electronic Switches"
* (Section II), whose diode-connected pMOS load makes V_C fall as I_PH grows.
*
* I_PH: {{ cond.iph_min }} A to {{ cond.iph_max }} A, {{ sweep.ppd }} points a decade ({{ sweep.points }} operating points), drawn
* from PD to ground by the bench's current source (the photodiode's current); the photodiode's
* capacitance is the dpantenna inside the cell. Switch on (VTRNS = 0), link on (VGATE = 0), the
* tile parked (SEL = 0, SELB = vdd: OUT to VREF), XR tied to XL (array-end style), BUS at VREF.
*
* Prints:
*   vc_slope_min_mv, vc_slope_max_mv  least / greatest |V_C(10^(k+1)) - V_C(10^k)| over the decades
*                                     from {{ cond.slope_from }} A to {{ cond.slope_to }} A (sweep points {{ sweep.first }}..{{ sweep.last }}), mV/decade
*   vc_monotonic                      1 when V_C moves one way at every sweep step of that range, else 0
*   vc_<I>_v                          V_C at each whole decade of I_PH, V
*   idd_ph_na                         current from the VDDPH pin, largest over the sweep, nA
*                                     (I_PH plus MB1's bias current plus leakage)

Vdd vdd 0 {vdd}
Vddph vddph 0 {vdd}

* Photoreceptor bias. The diode-connected pMOS (MB1's size) and its ideal {{ cond.ibias_ph }} A sink stand in for
* the array's bias cell, which is not built yet; the ideal source is the bench's only, never the cell's.
* It has its own supply source so that the VDDPH pin's current is the tile's alone.
Vddb vddb 0 {vdd}
XMBB vbp vbp vddb vddb sg13_hv_pmos w={{ um(dev.MB1.wf * dev.MB1.nf) }} l={{ um(dev.MB1.l) }} ng={{ dev.MB1.nf }} m=1
Ibias vbp 0 {{ cond.ibias_ph }}

* Photodiode current (bench source, PD to ground).
Iph pd 0 {{ cond.iph_min }}

Vtrns vtrns 0 0
Vgate vgate 0 0
Vsel sel 0 0
Vselb selb 0 {vdd}
Vref vref 0 {{ cond.vref }}
Vbus bus 0 {{ cond.vref }}

xdut vdd vddph 0 pd vbp vtrns vgate xs xs sel selb bus vref col_tile

.control
* Every scalar is made here, in the constant plot, so that destroying an operating point's plot keeps it.
let npts = {{ sweep.points }}
let ival = 0
let vc = vector(npts)
let iddph = vector(npts)
let k = 0
while k < npts
  let ival = {{ cond.iph_min }} * 10^(k/{{ sweep.ppd }})
  alter iph dc = $&ival
  op
  let vc[k] = v(xdut.vc)
  let iddph[k] = -i(vddph)
  destroy
  let k = k + 1
end

* Slope of each decade from slope_from to slope_to, mV/decade.
let ndec = ({{ sweep.last }} - {{ sweep.first }}) / {{ sweep.ppd }}
let slope = vector(ndec)
let j = 0
while j < ndec
  let ka = {{ sweep.first }} + j*{{ sweep.ppd }}
  let kb = ka + {{ sweep.ppd }}
  let slope[j] = 1000*abs(vc[kb] - vc[ka])
  let j = j + 1
end
let smin = vecmin(slope)
let smax = vecmax(slope)

* Monotonic: every step of that range moves V_C the same way (a zero step counts as neither way).
let nup = 0
let ndown = 0
let k = {{ sweep.first }}
while k < {{ sweep.last }}
  let dv = vc[k+1] - vc[k]
  if dv > 0
    let nup = nup + 1
  end
  if dv < 0
    let ndown = ndown + 1
  end
  let k = k + 1
end
let nsteps = {{ sweep.last }} - {{ sweep.first }}
let mono = 0
if nup = nsteps
  let mono = 1
end
if ndown = nsteps
  let mono = 1
end
let iddphmax = 1e9*vecmax(iddph)

echo "vc_slope_min_mv = $&smin"
echo "vc_slope_max_mv = $&smax"
echo "vc_monotonic = $&mono"
{%- for k, name in sweep.decades %}
let vdec = vc[{{ k }}]
echo "vc_{{ name }}_v = $&vdec"
{%- endfor %}
echo "idd_ph_na = $&iddphmax"
.endc
.end
