bias: col_bias driving the VBP of 16 col_tile, its current, supply current and start-up (thalamsize)
{%- set tiles = 16 %}
{%- set run = {'ramp_us': 10, 'stop_us': 100, 'step_ns': 40, 'band': 0.1} %}

* supplies, ramped for the start-up
Vddb vddb 0 dc {vdd} pwl(0 0 {{ run.ramp_us }}u {vdd})
Vddph0 vddph0 0 dc {vdd} pwl(0 0 {{ run.ramp_us }}u {vdd})
Vddph vddph 0 dc {vdd} pwl(0 0 {{ run.ramp_us }}u {vdd})
Vdd vdd 0 dc {vdd} pwl(0 0 {{ run.ramp_us }}u {vdd})
Vselb selb 0 dc {vdd} pwl(0 0 {{ run.ramp_us }}u {vdd})

* switch on, link on, tiles parked
Vtrns vtrns 0 0
Vgate vgate 0 0
Vsel sel 0 0
Vref vref 0 {{ cond.vref }}
Vbus bus 0 {{ cond.vref }}

* bias cell
xbias vddb 0 vbp col_bias

* tiles at the edge background
{%- for k in range(tiles) %}
Iph{{ k }} pd{{ k }} 0 {{ cond.edge_background }}
xt{{ k }} vdd {{ "vddph0" if k == 0 else "vddph" }} 0 pd{{ k }} vbp vtrns vgate xs{{ k }} xs{{ k }} sel selb bus vref col_tile
{%- endfor %}

.control
* scalars in the constant plot
let iop = 0
let ibias = 0
let iddb = 0
let vbias = 0
let band = 0
let tstart = -1
let iagree = 0

* operating point
op
let iop = -i(vddph0)
let ibias = 1e9*(iop - {{ cond.edge_background }})
let iddb = -1e9*i(vddb)
let vbias = v(vbp)
let band = {{ run.band }}*iop
destroy

* start-up from 0 V
tran {{ run.step_ns // 5 }}n {{ run.stop_us }}u 0 {{ run.step_ns }}n uic
let idd = -i(vddph0)
let err = abs(idd - iop)
let nt = length(time)
let ix = vector(nt)
let outside = err gt band
let klast = vecmax(outside * ix)
if klast < nt - 1
  let tstart = 0
  if outside[klast] > 0
    let kb = klast + 1
    let tcross = time[klast] + (time[kb] - time[klast]) * (err[klast] - band) / (err[klast] - err[kb])
    let tstart = 1e6*tcross
  end
end
let iagree = abs(idd[nt - 1] - iop) le band
destroy

* figures
if iagree > 0
  echo "ibias_na = $&ibias"
else
  echo "bias bench: the transient ends more than {{ (run.band * 100) | int }} % from the operating point, no ibias_na"
end
echo "idd_bias_na = $&iddb"
echo "vbp_v = $&vbias"
if tstart >= 0
  echo "t_start_us = $&tstart"
else
  echo "bias bench: tile 0's VDDPH current not within {{ (run.band * 100) | int }} % of its operating point at the end of the run, no t_start"
end
.endc
.end
