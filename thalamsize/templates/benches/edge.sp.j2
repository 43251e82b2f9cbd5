edge: col_array16 output of each pixel over the step workload, in both directions and with the link off (thalamsize)
{%- set n = 16 %}
{%- set dark = cond.edge_background %}
{%- set bright_off = cond.edge_steps | max %}
{%- set loads = [] %}
{%- for s in cond.edge_steps %}
{%- for side in ('right', 'left') %}
{%- set _ = loads.append((level_name(s)[:-1] ~ '_' ~ side, s, side, 0)) %}
{%- endfor %}
{%- endfor %}
{%- for side in ('right', 'left') %}
{%- set _ = loads.append((level_name(bright_off)[:-1] ~ '_off_' ~ side, bright_off, side, 1)) %}
{%- endfor %}
{%- set flat = [1, 2, 3, 4, 5, 10, 11, 12, 13, 14] %}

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
* scalars in the constant plot
let vsup = 0
let flat = vector({{ n }})*0
{%- for k in flat %}
let flat[{{ k }}] = 1
{%- endfor %}
{%- for name, step, side, off in loads %}
let vo_{{ name }} = vector({{ n }})
let ratio_{{ name }} = -1
{%- endfor %}
op
let vsup = v(vdd)
destroy
{%- for name, step, side, off in loads %}

* {{ level_name(step) }} on {{ level_name(dark) }}, bright on the {{ side }}, link {{ 'off' if off else 'on' }}
{%- for k in range(n) %}
alter iph{{ k }} dc = {{ step if (k >= n // 2) == (side == 'right') else dark }}
{%- endfor %}
alter vgate dc = {{ '$&vsup' if off else 0 }}
* a DC sweep: one operating point a selected pixel, each from the one before
dc vidx 0 {{ n - 1 }} 1
let vo_{{ name }} = v(out)
let step_mv = 1000*(v(xdut.xs{{ n // 2 }})[0] - v(xdut.xs{{ n // 2 - 1 }})[0])
echo "xs_step_{{ name }}_mv = $&step_mv"
destroy
{%- endfor %}

* each pixel's output as its deviation from VREF
{%- for name, step, side, off in loads %}
let k = 0
while k < {{ n }}
  let v = 1000*(vo_{{ name }}[k] - {{ cond.vref }})
  echo "dev_{{ name }}_{$&k}_mv = $&v"
  let k = k + 1
end
{%- endfor %}

* edge peak over the largest interior flat deviation
{%- for name, step, side, off in loads %}
let dev = abs(vo_{{ name }} - {{ cond.vref }})
let peak = dev[{{ n // 2 - 1 }}]
if dev[{{ n // 2 }}] > peak
  let peak = dev[{{ n // 2 }}]
end
let worst = vecmax(dev * flat)
let peak_mv = 1000*peak
echo "edge_peak_{{ name }}_mv = $&peak_mv"
if worst > 0
  let ratio_{{ name }} = peak/worst
  echo "edge_ratio_{{ name }} = $&ratio_{{ name }}"
end
{%- endfor %}

* the worse direction
{%- for s in cond.edge_steps %}
{%- set base = level_name(s)[:-1] %}
if ratio_{{ base }}_right >= 0
  if ratio_{{ base }}_left >= 0
    let ratio = ratio_{{ base }}_right
    if ratio_{{ base }}_left < ratio
      let ratio = ratio_{{ base }}_left
    end
    echo "edge_ratio_{{ base }} = $&ratio"
  end
end
{%- endfor %}

.endc
.end
