mc: col_array16 flat outputs over the edge peak at the Monte Carlo edge, one mismatch sample a run (thalamsize)
{%- set n = 16 %}
{%- set dark = cond.edge_background %}
{%- set step = cond.mc_step %}
{%- set dark_pixel, bright_pixel = 3, 12 %}

* supplies
Vdd vdd 0 {vdd}
Vddph vddph 0 {vdd}

* switch on, link on
Vtrns vtrns 0 0
Vgate vgate 0 0
Vref vref 0 {{ cond.vref }}

* photocurrents
{%- for k in range(n) %}
Iph{{ k }} pd{{ k }} 0 {{ dark }}
{%- endfor %}

* one pixel selected, the one whose number the swept source idx gives
Vidx idx 0 0
{%- for k in range(n) %}
Bsel{{ k }} sel{{ k }} 0 v = abs(v(idx) - {{ k }}) < 0.5 ? v(vdd) : 0
Bselb{{ k }} selb{{ k }} 0 v = abs(v(idx) - {{ k }}) < 0.5 ? 0 : v(vdd)
{%- endfor %}

xdut vdd vddph 0 vtrns vgate vref out{% for k in range(n) %} pd{{ k }}{% endfor %}{% for k in range(n) %} sel{{ k }}{% endfor %}{% for k in range(n) %} selb{{ k }}{% endfor %} col_array16

.control
set num_threads=1
{%- for side in ('right', 'left') %}
let vo_{{ side }} = vector({{ n }})
{%- endfor %}
{%- for side in ('right', 'left') %}

* {{ level_name(step) }} on {{ level_name(dark) }}, bright on the {{ side }}
{%- for k in range(n) %}
alter iph{{ k }} dc = {{ step if (k >= n // 2) == (side == 'right') else dark }}
{%- endfor %}
dc vidx 0 {{ n - 1 }} 1
let vo_{{ side }} = v(out)
destroy
{%- endfor %}

* each pixel's deviation from VREF
{%- for side in ('right', 'left') %}
let k = 0
while k < {{ n }}
  let v = 1000*(vo_{{ side }}[k] - {{ cond.vref }})
  echo "dev_{{ side }}_{$&k}_mv = $&v"
  let k = k + 1
end
{%- endfor %}

* pixel 3 and pixel 12 over the edge peak
{%- for side in ('right', 'left') %}
{%- set dark_at, bright_at = (dark_pixel, bright_pixel) if side == 'right' else (bright_pixel, dark_pixel) %}
{%- set suffix = '' if side == 'right' else '_left' %}
let dev = vo_{{ side }} - {{ cond.vref }}
let peak = abs(dev[{{ n // 2 - 1 }}])
if abs(dev[{{ n // 2 }}]) > peak
  let peak = abs(dev[{{ n // 2 }}])
end
let peak_mv = 1000*peak
echo "edge_peak_{{ side }}_mv = $&peak_mv"
if peak > 0
  let r_dark = dev[{{ dark_at }}]/peak
  let r_bright = dev[{{ bright_at }}]/peak
  echo "flat_dark_over_edge{{ suffix }} = $&r_dark"
  echo "flat_bright_over_edge{{ suffix }} = $&r_bright"
end
{%- endfor %}

.endc
.end
