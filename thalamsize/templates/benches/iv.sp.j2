iv: col_iv offset, supply, transimpedance over the bus current, loop gain and step response on the bus capacitance (thalamsize)
{%- set peak = cond.iv_bus_peak %}
{%- set per_peak = 40 %}
{%- set half = (per_peak * (1 + cond.iv_headroom)) | round(6) | round(0, 'ceil') | int %}
{%- set dstep = peak / per_peak %}
{%- set loop_gain = {'start_hz': 1, 'stop_hz': 1e9, 'per_decade': 20} %}
{%- set run = {'ramp_ns': 10, 'lead_ns': 1000, 'hold_ns': 2000, 'guard_ns': 1000, 'edge_ns': 1, 'step_ns': 1, 'band': 0.01} %}
{%- set fall_at = run.lead_ns %}
{%- set rise_at = fall_at + run.hold_ns %}
{%- set stop = rise_at + run.hold_ns %}
{%- macro crossing(crossed, pm, fc) %}
let mag = abs(t)
let phase = 180/pi*cph(t)
let f = real(frequency)
let nf = length(f)
let ix = vector(nf)
* first point below unity gain
let under = mag lt 1
let kc = vecmin(under * ix + (1 - under) * nf)
if kc > 0
  if kc < nf
    let {{ crossed }} = 1
    let ka = kc - 1
    let w = (log10(mag[ka])) / (log10(mag[ka]) - log10(mag[kc]))
    let {{ pm }} = 180 + phase[ka] + w * (phase[kc] - phase[ka])
    let {{ fc }} = 10^(log10(f[ka]) + w * (log10(f[kc]) - log10(f[ka])))/1e6
  end
end
{%- endmacro %}
{%- macro settle(name, sense, start, end) %}
* {{ sense }} step: last point outside the band
let kb = vecmax((time le {{ start }}e-9) * ix)
let ke = vecmax((time le {{ end }}e-9) * ix)
let vbefore = vo[kb]
let vfinal = vo[ke]
let band = {{ run.band }}*abs(vfinal - vbefore)
let err = abs(vo - vfinal)
let outside = (err gt band) * (time gt {{ start }}e-9) * (time le {{ end }}e-9)
let klast = vecmax(outside * ix)
if klast = 0
  let {{ name }} = 0
else
  if time[klast] <= {{ end - run.guard_ns }}e-9
    let kn = klast + 1
    let tcross = time[klast] + (time[kn] - time[klast]) * (err[klast] - band) / (err[klast] - err[kn])
    let {{ name }} = 1e9*tcross - {{ start }}
  end
end
{%- endmacro %}

* supplies
Vdd vdd 0 {vdd}
Vddph vddph 0 {vdd}

* photoreceptor bias
Vddb vddb 0 {vdd}
xbias vddb 0 vbp col_bias

* reference, the input of the closed-loop run
Vref vref 0 dc {{ cond.vref }} ac 1

* bus capacitance of 16 tiles and the bus current
* The transient starts at zero current and ramps to -iv_bus_peak 1 us before the first step. An
* operating point at -iv_bus_peak solved from nothing is a false one at tt_cold (V_BUS near 1e16 V).
Cbus bus 0 {{ cond.bus_cap }}
Ibus 0 bus dc 0 pwl(0 0 {{ run.ramp_ns }}n {{ -peak }} {{ fall_at }}n {{ -peak }} {{ fall_at + run.edge_ns }}n {{ peak }} {{ rise_at }}n {{ peak }} {{ rise_at + run.edge_ns }}n {{ -peak }})

* Tian probe between BUS and INN, zero but in its own AC runs
Vprobe inn bus dc 0 ac 0
Iprobe 0 bus dc 0 ac 0

xdut vdd vddph 0 vbp vref inn bus out col_iv

.control
* scalars in the constant plot
let offset = 0
let idd = 0
let swept = 0
let zt = 0
let droop = 0
let vlow = 0
let vhigh = 0
let linerr = 0
let crossed = 0
let pm = 0
let fc = 0
let crossedclosed = 0
let pmclosed = 0
let fcclosed = 0
let dcgain = 0
let tfall = -1
let trise = -1
* vectors one analysis leaves for the next
let below = 0
let tv = 0

* operating point at zero bus current
op
let offset = 1e6*(v(bus) - v(vref))
let idd = -1e6*(i(vdd) + i(vddph))
destroy

* bus current from 0 out to -{{ half }} and to +{{ half }} steps of iv_bus_peak / {{ per_peak }}
* Each sweep starts at zero current. A sweep started at -{{ half }} steps lands on a false solution at
* ff_cold (V_BUS near 1e16 V) and follows it to the end.
dc ibus 0 {{ '%.9g' | format(-half * dstep) }} {{ '%.9g' | format(-dstep) }}
let below = v(out)
destroy
dc ibus 0 {{ '%.9g' | format(half * dstep) }} {{ '%.9g' | format(dstep) }}
let above = v(out)
let points = length(above) + length(below)
if points = {{ 2 * half + 2 }}
  let vo = vector({{ 2 * half + 1 }})
  let k = 0
  repeat {{ half + 1 }}
    let vo[{{ half }} - k] = below[k]
    let vo[{{ half }} + k] = above[k]
    let k = k + 1
  end
  let swept = 1
  let slope = -(vo[1,{{ 2 * half }}] - vo[0,{{ 2 * half - 1 }}])/{{ '%.9g' | format(dstep) }}
  let zt = (vo[{{ half - 1 }}] - vo[{{ half + 1 }}])/{{ '%.9g' | format(2 * dstep) }}
  let droop = 100*vecmax(abs(slope - zt))/abs(zt)
  let zt = zt/1000
  let vlow = vo[{{ 2 * half }}]
  let vhigh = vo[0]
  let ka = {{ half - per_peak }}
  let kz = {{ half + per_peak }}
  let ix = vector({{ 2 * half + 1 }})
  let line = vo[ka] + (vo[kz] - vo[ka]) * (ix - ka) / (kz - ka)
  let inpeak = (ix ge ka) * (ix le kz)
  let linerr = 100*vecmax(abs(vo - line) * inpeak)/abs(vo[kz] - vo[ka])
end
destroy

* loop gain from the closed loop, T = H / (1 - H), which reads high: the OTA's two inputs do not see
* equal and opposite gains near the crossover
ac dec {{ loop_gain.per_decade }} {{ '%g' | format(loop_gain.start_hz) }} {{ '%g' | format(loop_gain.stop_hz) }}
let h = v(bus)/v(vref)
let t = h/(1 - h)
{{- crossing("crossedclosed", "pmclosed", "fcclosed") }}
destroy

* loop gain by the Tian probe between BUS and INN: voltage, then current injection
alter @vref[acmag] = 0
alter @vprobe[acmag] = 1
ac dec {{ loop_gain.per_decade }} {{ '%g' | format(loop_gain.start_hz) }} {{ '%g' | format(loop_gain.stop_hz) }}
let tv = -v(bus)/v(inn)
destroy
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec {{ loop_gain.per_decade }} {{ '%g' | format(loop_gain.start_hz) }} {{ '%g' | format(loop_gain.stop_hz) }}
let ti = -(1 + i(vprobe))/i(vprobe)
let t = (tv*ti - 1)/(tv + ti + 2)
let dcgain = db(t)[0]
{{- crossing("crossed", "pm", "fc") }}
destroy
alter @iprobe[acmag] = 0

* steps of the bus current, settled at -iv_bus_peak first
tran {{ run.step_ns / 5 }}n {{ stop }}n 0 {{ run.step_ns }}n
let vo = v(out)
let nt = length(time)
let ix = vector(nt)
{{- settle("tfall", "falling", fall_at, rise_at) }}
{{- settle("trise", "rising", rise_at, stop) }}
destroy

* figures
echo "offset_signed_uv = $&offset"
let offsetabs = abs(offset)
echo "offset_uv = $&offsetabs"
echo "idd_iv_ua = $&idd"
if swept > 0
  echo "zt_kohm = $&zt"
  echo "zt_droop_pct = $&droop"
  echo "vout_low_v = $&vlow"
  echo "vout_high_v = $&vhigh"
  echo "lin_err_pct = $&linerr"
else
  echo "iv bench: the DC sweep did not give {{ 2 * half + 1 }} points, no zt, droop, swing or linearity"
end
if crossed > 0
  echo "pm_deg = $&pm"
  echo "fc_mhz = $&fc"
else
  echo "iv bench: the loop gain does not fall through unity between {{ '%g' | format(loop_gain.start_hz) }} Hz and {{ '%g' | format(loop_gain.stop_hz) }} Hz, no pm or fc"
end
if crossedclosed > 0
  echo "pm_closed_deg = $&pmclosed"
  echo "fc_closed_mhz = $&fcclosed"
else
  echo "iv bench: the closed-loop reading of the loop gain does not fall through unity, no closed-loop pm or fc"
end
echo "dc_gain_db = $&dcgain"
if tfall >= 0
  echo "t_fall_ns = $&tfall"
else
  echo "iv bench: V_OUT not within {{ (run.band * 100) | int }} % of the falling step of its final value for the last {{ run.guard_ns }} ns of the hold, no t_fall"
end
if trise >= 0
  echo "t_rise_ns = $&trise"
else
  echo "iv bench: V_OUT not within {{ (run.band * 100) | int }} % of the rising step of its final value for the last {{ run.guard_ns }} ns of the hold, no t_rise"
end
.endc
.end
