photo: col_tile feedback photoreceptor, V_C over the I_PH sweep (thalamsize)

* supplies
Vdd vdd 0 {vdd}
Vddph vddph 0 {vdd}

* photoreceptor bias
Vddb vddb 0 {vdd}
xbias vddb 0 vbp col_bias

* photocurrent
Iph pd 0 {{ cond.iph_min }}

* switch on, link on, tile parked
Vtrns vtrns 0 0
Vgate vgate 0 0
Vsel sel 0 0
Vselb selb 0 {vdd}
Vref vref 0 {{ cond.vref }}
Vbus bus 0 {{ cond.vref }}

xdut vdd vddph 0 pd vbp vtrns vgate xs xs sel selb bus vref col_tile

.control
* scalars in the constant plot
let npts = {{ sweep.points }}
let ival = 0
let vc = vector(npts)
let iddph = vector(npts)
* operating point at each sweep point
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

* slope of each judged decade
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

* monotonic over the judged range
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

* figures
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
