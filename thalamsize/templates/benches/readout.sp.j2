readout: col_array16 output over the decoder's sequence around the edge, both edge directions (thalamsize)
{%- set n = 16 %}
{%- set dark = cond.edge_background %}
{%- set slot = cond.slot_us * 1000 %}
{%- set run = {'lead_ns': 100, 'edge_ns': 1, 'step_ns': 20, 'points_per_step': 4, 'band': 0.01} %}
{%- set first = n // 2 - 1 if first is undefined else first %}
{%- set last = n // 2 + 2 if last is undefined else last %}
{%- set pixels = range(first, last + 1) | list %}
{%- set stop = run.lead_ns + slot * (pixels | length) %}
{%- set most = (run.points_per_step * stop / run.step_ns) | int %}
{%- set loads = [] %}
{%- for s in cond.readout_steps %}
{%- for side in ('right', 'left') %}
{%- set _ = loads.append((level_name(s)[:-1] ~ '_' ~ side, s, side)) %}
{%- endfor %}
{%- endfor %}
{%- macro at(name, t) %}
  let k = vecmax((time lt {{ t }}e-9) * ix)
  let kn = k + 1
  if kn > nt - 1
    let kn = nt - 1
    let k = nt - 2
  end
  let {{ name }} = vo[k] + (vo[kn] - vo[k]) * ({{ t }}e-9 - time[k]) / (time[kn] - time[k])
{%- endmacro %}

* Gear integration: trapezoidal steps of 10 to 20 ns leave a numerical wobble of up to 11 uV on
* the settled output at the hot corners, 1 % of a 1 mV step.
.options method=gear noinit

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

* decoder: pixel {{ (first - 1) % n }} selected at the operating point, then {{ first }} to {{ last }}, a slot each
{%- for k in range(n) %}
{%- set wave = [(0, 1), (run.lead_ns, 1), (run.lead_ns + run.edge_ns, 0)] if k == (first - 1) % n else [(0, 0)] %}
{%- if k in pixels %}
{%- set t0 = run.lead_ns + slot * (k - first) %}
{%- set wave = wave + [(t0, 0), (t0 + run.edge_ns, 1)] + ([(t0 + slot, 1), (t0 + slot + run.edge_ns, 0)] if k != last else []) %}
{%- endif %}
Vsel{{ k }} sel{{ k }} 0 pwl({% for t, on in wave %}{{ t }}n {{ '{vdd}' if on else 0 }}{{ ' ' if not loop.last }}{% endfor %})
Vselb{{ k }} selb{{ k }} 0 pwl({% for t, on in wave %}{{ t }}n {{ 0 if on else '{vdd}' }}{{ ' ' if not loop.last }}{% endfor %})
{%- endfor %}

xdut vdd vddph 0 vtrns vgate vref out{% for k in range(n) %} pd{{ k }}{% endfor %}{% for k in range(n) %} sel{{ k }}{% endfor %}{% for k in range(n) %} selb{{ k }}{% endfor %} col_array16

.control
set num_threads=1
* scalars in the constant plot
let worst = -1
let worst_slot = -1
let worst_load = -1
let others = -1
let formed = 1
{%- for name, step, side in loads %}
{%- set w = loop.index0 %}

* {{ level_name(step) }} on {{ level_name(dark) }}, bright on the {{ side }}
{%- for k in range(n) %}
alter iph{{ k }} dc = {{ step if (k >= n // 2) == (side == 'right') else dark }}
{%- endfor %}
tran {{ run.edge_ns }}n {{ stop }}n 0 {{ run.step_ns }}n
let vo = v(out)
let nt = length(time)
let ix = vector(nt)
echo "points_{{ name }} = $&nt"
if nt > {{ most }}
  let formed = 0
  echo "readout bench: {{ name }} took $&nt time points, over the bound of {{ most }}, no settle_err_pct"
end
* a run that stops short of the last slot's end prints nothing of its slots
let whole = 1
if time[nt - 1] < {{ stop - 0.001 }}e-9
  let formed = 0
  let whole = 0
  echo "readout bench: {{ name }} stopped before {{ stop }} ns, no settle_err_pct"
end
if whole > 0
{{- at("vlead", run.lead_ns) }}
  let drift = 1e6*(vlead - vo[0])
  echo "lead_drift_{{ name }}_uv = $&drift"
  let dev = 1000*(vlead - {{ cond.vref }})
  echo "dev_{{ name }}_{{ (first - 1) % n }}_mv = $&dev"
{%- for p in pixels %}
{%- set t0 = run.lead_ns + slot * (p - first) %}
{%- set edge = p in (n // 2 - 1, n // 2) or (p - 1) % n in (n // 2 - 1, n // 2) %}

  * slot {{ p }}{{ ', next to the edge' if edge }}
{{- at("vbefore", t0) }}
{{- at("vmid", t0 + 1000) }}
{{- at("vend", t0 + slot) }}
  let dev = 1000*(vend - {{ cond.vref }})
  echo "dev_{{ name }}_{{ p }}_mv = $&dev"
  let step_mv = 1000*(vend - vbefore)
  echo "step_{{ name }}_{{ p }}_mv = $&step_mv"
  if abs(step_mv) < {{ cond.settle_floor_mv }}
    echo "readout bench: slot {{ p }} of {{ name }}, a step of $&step_mv mV, is under the floor of {{ cond.settle_floor_mv }} mV and is not divided"
  else
    let err = 100*abs(vmid - vend)/abs(vend - vbefore)
    echo "settle_err_{{ name }}_{{ p }}_pct = $&err"
    let band = {{ run.band }}*abs(vend - vbefore)
    let outside = (abs(vo - vend) gt band) * (time gt {{ t0 }}e-9) * (time le {{ t0 + slot }}e-9)
    let klast = vecmax(outside * ix)
    let tsettle = 0
    if klast > 0
      let kn = klast + 1
      let gap = abs(vo[klast] - vend) - abs(vo[kn] - vend)
      let tsettle = 1e9*(time[klast] + (time[kn] - time[klast]) * (abs(vo[klast] - vend) - band) / gap) - {{ t0 }}
    end
    echo "t_settle_{{ name }}_{{ p }}_ns = $&tsettle"
    if err > worst
      let worst = err
      let worst_slot = {{ p }}
      let worst_load = {{ w }}
    end
{%- if not edge %}
    if err > others
      let others = err
    end
{%- endif %}
  end
{%- endfor %}
end
destroy
{%- endfor %}

* the worst slot
if formed > 0
  if worst >= 0
    echo "settle_err_pct = $&worst"
    echo "settle_worst_slot = $&worst_slot"
{%- for name, step, side in loads %}
    if worst_load = {{ loop.index0 }}
      echo "readout bench: settle_err_pct comes from slot $&worst_slot of {{ name }}"
    end
{%- endfor %}
  else
    echo "readout bench: no step reaches the floor, no settle_err_pct"
  end
  if others >= 0
    echo "settle_err_others_pct = $&others"
  end
end

.endc
.end
