link: current through the boundary link of sixteen col_tile, on and off, at the brightest step (thalamsize)
{%- set n = 16 %}
{%- set dark = cond.edge_background %}
{%- set bright = cond.edge_steps | max %}
{%- set cut = n // 2 - 1 %}

* supplies
Vdd vdd 0 {vdd}
Vddph vddph 0 {vdd}

* photoreceptor bias
Vddb vddb 0 {vdd}
xbias vddb 0 vbp col_bias

* switch on, link on, every tile selected onto a bus of its own held at VREF
Vtrns vtrns 0 0
Vgate vgate 0 0
Vref vref 0 {{ cond.vref }}
Von on 0 {vdd}

* tiles, each XR on the next XL, the boundary link's XR through Vcut
{%- for k in range(n) %}
Iph{{ k }} pd{{ k }} 0 {{ dark }}
Vbus{{ k }} bus{{ k }} 0 {{ cond.vref }}
xt{{ k }} vdd vddph 0 pd{{ k }} vbp vtrns vgate xs{{ k }} {{ 'xr' ~ k if k == cut else 'xs' ~ (k + 1 if k + 1 < n else k) }} on 0 bus{{ k }} vref col_tile
{%- endfor %}
Vcut xr{{ cut }} xs{{ cut + 1 }} 0

.control
set num_threads=1
* scalars in the constant plot
let vsup = 0
let worst = 0
let formed = 1
let i_on = 0
let i_off = 0
let step_on = 0
let step_off = 0
op
let vsup = v(vdd)
destroy
{%- for side in ('right', 'left') %}

* {{ level_name(bright) }} on {{ level_name(dark) }}, bright on the {{ side }}
{%- for k in range(n) %}
alter iph{{ k }} dc = {{ bright if (k >= n // 2) == (side == 'right') else dark }}
{%- endfor %}
alter vgate dc = 0
op
let i_on = abs(i(vcut))
let step_on = 1000*(v(xs{{ cut + 1 }}) - v(xs{{ cut }}))
destroy
alter vgate dc = $&vsup
op
let i_off = abs(i(vcut))
let step_off = 1000*(v(xs{{ cut + 1 }}) - v(xs{{ cut }}))
destroy
let on_na = 1e9*i_on
let off_pa = 1e12*i_off
echo "link_on_{{ side }}_na = $&on_na"
echo "link_off_{{ side }}_pa = $&off_pa"
echo "xs_step_on_{{ side }}_mv = $&step_on"
echo "xs_step_off_{{ side }}_mv = $&step_off"
if i_on > 0
  let pct = 100*i_off/i_on
  echo "link_off_{{ side }}_pct = $&pct"
  if pct > worst
    let worst = pct
  end
else
  let formed = 0
end
{%- endfor %}
* the larger direction, only when both have a figure
if formed > 0
  echo "link_off_pct = $&worst"
end
.endc
.end
