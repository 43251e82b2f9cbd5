switch: col_tile electronic switch and column supply current over the I_PH sweep (thalamsize)
{%- set ton = {'band_mv': 5, 'edge_us': 2, 'fall_ns': 10, 'stop_us': 80, 'hold_us': 20, 'step_ns': 100} %}
{%- set levels = [] %}{% for i in cond.ton_levels %}{% set _ = levels.append((i, level_name(i))) %}{% endfor %}

* supplies
Vdd vdd 0 {vdd}
Vddph vddph 0 {vdd}

* photoreceptor bias
Vddb vddb 0 {vdd}
xbias vddb 0 vbp col_bias

* photocurrent
Iph pd 0 {{ cond.iph_min }}

* switch, link on, tile selected
Vtrns vtrns 0 dc 0 pwl(0 {vdd} {{ ton.edge_us }}u {vdd} {{ ton.edge_us + ton.fall_ns / 1000 }}u 0)
Vgate vgate 0 0
Vsel sel 0 {vdd}
Vselb selb 0 0
Vref vref 0 {{ cond.vref }}
Vbus bus 0 {{ cond.vref }}

xdut vdd vddph 0 pd vbp vtrns vgate xs xs sel selb bus vref col_tile

.control
* scalars in the constant plot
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
* switch on and off at each sweep point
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

* idd_on at the highest V_C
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

* t_on at {{ name }}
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
* last point outside the band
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

* figures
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
* slowest level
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
