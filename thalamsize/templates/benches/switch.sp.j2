switch: col_tile electronic switch and column supply current over the I_PH sweep (thalamsize)
{%- set ton = {'band_mv': 5, 'edge_us': 2, 'fall_ns': 10, 'stop_us': 80, 'hold_us': 20, 'step_ns': 100} %}
{%- set levels = [] %}{% for i in cond.ton_levels %}{% set _ = levels.append((i, level_name(i))) %}{% endfor %}
* Rendered by `thalamsize netlist` from thalamsize/templates/benches/switch.sp.j2, the sizes file and
* the [conditions] of the specification table; do not edit the rendered copy. signoff supplies the
* models, the temperature, the options (gmin = 1e-15, DR-10) and the cell; {vdd} is the corner's supply.
*
* Sense: V_C rises with I_PH (feedback photoreceptor; the opposite of equation (1) of "A Low Power Analog CMOS Vision Chip for Edge Detection Using Electronic Switches",
* Section II), so the highest V_C, and MN3's largest current, is expected at the bright end. The
* bench does not assume it: idd_on is read at the sweep point where V_C is highest.
*
* I_PH: {{ cond.iph_min }} A to {{ cond.iph_max }} A, {{ sweep.ppd }} points a decade ({{ sweep.points }} points), drawn from PD to ground by the
* bench's current source; at each point one operating point with the switch on (VTRNS = 0) and one
* with it off (VTRNS = vdd). The output is held at VREF: the tile is selected (SEL = vdd, SELB = 0)
* and the bench's source Vbus holds BUS at VREF, as the I/V converter's virtual ground does; VREF
* is a source of its own. XR is tied to XL (array-end style) and VGATE = 0 (link on).
*
* Prints:
*   idd_on_ua        current into the VDD pin, switch on, at the sweep point of the highest V_C, uA
*   idd_off_na       current into the VDD pin plus |I(VREF)| plus |I(BUS)|, switch off, largest over
*                    the sweep, nA
*   gate_pass_err_mv largest |V_GMN3 - V_C| with the switch on over the sweep, mV
*   t_on_<I>_us      one VTRNS off-to-on transient at each level of I_PH in ton_levels ({% for i, n in levels %}{{ n }}{{ ", " if not loop.last }}{% endfor %}):
*                    time from the start of the VTRNS fall ({{ ton.fall_ns }} ns long, at {{ ton.edge_us }} us) until V_GMN3 stays
*                    within {{ ton.band_mv }} mV (the gate_pass_err limit) of its final value, the switch-on operating point
*                    at that I_PH, us
*   t_on_us          the greatest of them; nothing when any level gave no figure.
*                    Why these levels. When the switch closes, MN3's gate takes its charge from the V_C
*                    node and V_C dips; the photoreceptor's loop restores it. At mid light the loop is
*                    underdamped (MF1's transconductance over the PD capacitance comes near the output
*                    node's own pole) and V_C rings longest: at 30-50 pA on the schematic and 10-20 pA
*                    on the extracted tile (scans in the design notes, section "t_on"). In the dark
*                    the loop is slow in another way: charge that the switch's rising nets (V_GMN3,
*                    VTRNSB) couple onto PD through wiring capacitance leaves only through the
*                    photocurrent, in about dQ / I_PH; 1 pA is the background of the reference paper's
*                    workload (Fig. 7, Section III).
*                    Each transient runs {{ ton.stop_us }} us past the edge, three times the t_on limit, with a largest step
*                    of {{ ton.step_ns }} ns (about 850 time points; at least {{ ((ton.edge_us + ton.stop_us) * 1000 / ton.step_ns) | int }}). Settled means inside the band for
*                    the last {{ ton.hold_us }} us of the run at least: no figure when V_GMN3 leaves the band later than
*                    {{ ton.stop_us - ton.hold_us }} us after the edge (still settling, or ringing with its last point by chance inside).

Vdd vdd 0 {vdd}
Vddph vddph 0 {vdd}

* Photoreceptor bias. The diode-connected pMOS (MB1's size) and its ideal {{ cond.ibias_ph }} A sink stand in for
* the array's bias cell, which is not built yet; the ideal source is the bench's only, never the cell's.
Vddb vddb 0 {vdd}
XMBB vbp vbp vddb vddb sg13_hv_pmos w={{ um(dev.MB1.wf * dev.MB1.nf) }} l={{ um(dev.MB1.l) }} ng={{ dev.MB1.nf }} m=1
Ibias vbp 0 {{ cond.ibias_ph }}

* Photodiode current (bench source, PD to ground).
Iph pd 0 {{ cond.iph_min }}

* VTRNS: the operating points set its dc value; the transient starts off (vdd) and falls at {{ ton.edge_us }} us.
Vtrns vtrns 0 dc 0 pwl(0 {vdd} {{ ton.edge_us }}u {vdd} {{ ton.edge_us + ton.fall_ns / 1000 }}u 0)
Vgate vgate 0 0
Vsel sel 0 {vdd}
Vselb selb 0 0
Vref vref 0 {{ cond.vref }}
Vbus bus 0 {{ cond.vref }}

xdut vdd vddph 0 pd vbp vtrns vgate xs xs sel selb bus vref col_tile

.control
* Every scalar is made here, in the constant plot, so that destroying an operating point's plot keeps it.
let npts = {{ sweep.points }}
let vsup = 0
let ival = 0
let vfin = 0
let ton = -1
{%- for iph, name in levels %}
let ton{{ loop.index }} = -1
{%- endfor %}
let vcon = vector(npts)
let vgon = vector(npts)
let iddon = vector(npts)
let iddoff = vector(npts)
op
let vsup = v(vdd)
destroy
let k = 0
while k < npts
  let ival = {{ cond.iph_min }} * 10^(k/{{ sweep.ppd }})
  alter iph dc = $&ival
  alter vtrns dc = 0
  op
  let vcon[k] = v(xdut.vc)
  let vgon[k] = v(xdut.vgmn3)
  let iddon[k] = -i(vdd)
  destroy
  alter vtrns dc = $&vsup
  op
  let iddoff[k] = -i(vdd) + abs(i(vref)) + abs(i(vbus))
  destroy
  let k = k + 1
end

* idd_on at the sweep point of the highest V_C (the first such point, should two be equal).
let kmax = 0
let k = 1
while k < npts
  if vcon[k] > vcon[kmax]
    let kmax = k
  end
  let k = k + 1
end
let iddonmax = 1e6*iddon[kmax]
let iddoffmax = 1e9*vecmax(iddoff)
let gperr = 1000*vecmax(abs(vgon - vcon))

{%- for iph, name in levels %}

* Switch-on transient at I_PH = {{ iph }} A; the final value is the switch-on operating point there.
alter iph dc = {{ iph }}
alter vtrns dc = 0
op
let vfin = v(xdut.vgmn3)
destroy
tran {{ ton.step_ns / 5 }}n {{ ton.edge_us + ton.stop_us }}u 0 {{ ton.step_ns }}n
let vgt = v(xdut.vgmn3)
let err = abs(vgt - vfin)
let nt = length(time)
let ix = vector(nt)
* Only points from the edge on count; klast is the last of them outside the band (0: none is).
let outside = (err gt {{ ton.band_mv / 1000 }}) * (time ge {{ ton.edge_us }}e-6)
let klast = vecmax(outside * ix)
if klast = 0
  let ton{{ loop.index }} = 0
end
if klast > 0
  if time[klast] <= {{ ton.edge_us + ton.stop_us - ton.hold_us }}e-6
    let ka = klast
    let kb = klast + 1
    let tcross = time[ka] + (time[kb] - time[ka]) * (err[ka] - {{ ton.band_mv / 1000 }}) / (err[ka] - err[kb])
    let ton{{ loop.index }} = 1e6*(tcross - {{ ton.edge_us }}e-6)
  end
end
destroy
{%- endfor %}

echo "idd_on_ua = $&iddonmax"
echo "idd_off_na = $&iddoffmax"
echo "gate_pass_err_mv = $&gperr"
{%- for iph, name in levels %}
if ton{{ loop.index }} >= 0
  echo "t_on_{{ name }}_us = $&ton{{ loop.index }}"
else
  echo "switch bench: at {{ iph }} A, V_GMN3 not within {{ ton.band_mv }} mV of its final value for the last {{ ton.hold_us }} us of the transient, no t_on"
end
{%- endfor %}
* The greatest of the levels' figures, only when every level gave one.
let tonok = 1
{%- for iph, name in levels %}
if ton{{ loop.index }} < 0
  let tonok = 0
end
if ton{{ loop.index }} > ton
  let ton = ton{{ loop.index }}
end
{%- endfor %}
if tonok = 1
  echo "t_on_us = $&ton"
else
  echo "switch bench: no t_on"
end
.endc
.end
