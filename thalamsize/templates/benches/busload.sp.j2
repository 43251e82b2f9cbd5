busload: the bus capacitance col_tile puts on the column's I/V converter, parked and selected (thalamsize)
{%- set freq = 1e7 %}
{%- set tiles = 16 %}
{%- set loads = [('parked', cond.edge_background, 0), ('dark', cond.edge_background, 1), ('bright', cond.iph_max, 1)] %}

* supplies
Vdd vdd 0 {vdd}
Vddph vddph 0 {vdd}

* photoreceptor bias
Vddb vddb 0 {vdd}
xbias vddb 0 vbp col_bias

* switch on, link on
Vtrns vtrns 0 0
Vgate vgate 0 0
Vref vref 0 {{ cond.vref }}
Von on 0 {vdd}

* one tile parked, two selected, each on a bus of its own driven at VREF
{%- for name, iph, selected in loads %}
Iph{{ loop.index }} pd{{ loop.index }} 0 {{ iph }}
Vbus{{ loop.index }} bus{{ loop.index }} 0 dc {{ cond.vref }} ac 1
xt{{ loop.index }} vdd vddph 0 pd{{ loop.index }} vbp vtrns vgate xs{{ loop.index }} xs{{ loop.index }} {{ "on 0" if selected else "0 on" }} bus{{ loop.index }} vref col_tile
{%- endfor %}

.control
* the crossover of the converter's loop lies near {{ (freq / 1e6) | int }} MHz
ac lin 1 {{ freq }} {{ freq }}
{%- for name, iph, selected in loads %}
let c_{{ name }} = -1e15*imag(i(vbus{{ loop.index }}))/(2*pi*{{ freq }})
{%- endfor %}
let c_sel = c_dark
if c_bright > c_dark
  let c_sel = c_bright
end
let c_bus = {{ tiles - 1 }}*c_parked + c_sel
echo "c_parked_ff = $&c_parked"
echo "c_selected_dark_ff = $&c_dark"
echo "c_selected_bright_ff = $&c_bright"
echo "c_bus_ff = $&c_bus"
.endc
.end
