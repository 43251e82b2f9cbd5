* col_bias: photoreceptor bias of one column (thalamsize)
* rendered by thalamsize netlist from the bias sizes file, do not edit
{%- macro mos(name, d, g, s, b) -%}
{%- set x = dev[name] -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ model[schematic[name]] }} w={{ um(x.wf * x.nf) }} l={{ um(x.l) }} ng={{ x.nf }} m=1
{%- endmacro %}
.subckt col_bias VDDPH VSS VBP

* nMOS pair, 1 : 4
{{ mos("MBN1", "NX", "NX", "VSS", "VSS") }}
{{ mos("MBN2", "VBP", "NX", "NR", "VSS") }}

* pMOS mirror and diode
{{ mos("MBP1", "NX", "VBP", "VDDPH", "VDDPH") }}
{{ mos("MBP2", "VBP", "VBP", "VDDPH", "VDDPH") }}

* degeneration resistor
XRB NR VSS VSS rhigh w={{ um(dev.RB.w) }} l={{ um(dev.RB.l) }} b={{ dev.RB.b }} ps={{ um(dev.RB.ps) }} m=1

* start-up
{{ mos("MBS1", "NC", "VBP", "VDDPH", "VDDPH") }}
{{ mos("MBS2", "NX", "NC", "VDDPH", "VDDPH") }}
* CBS, an nMOS capacitor, holds NC at 0 V through the supply ramp until MBS1 charges it.
{{ mos("CBS", "VSS", "NC", "VSS", "VSS") }}
.ends col_bias
