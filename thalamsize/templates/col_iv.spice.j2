* col_iv: I/V converter of one column (thalamsize)
* rendered by thalamsize netlist from the I/V converter's sizes file, do not edit
{%- macro mos(name, d, g, s, b) -%}
{%- set x = dev[name] -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ model[schematic[name]] }} w={{ um(x.wf * x.nf) }} l={{ um(x.l) }} ng={{ x.nf }} m=1
{%- endmacro %}
{%- macro res(name, a, b) -%}
{%- set x = dev[name] -%}
X{{ name }} {{ a }} {{ b }} VSS {{ schematic[name] }} w={{ um(x.w) }} l={{ um(x.l) }} b={{ x.b }} ps={{ um(x.ps) }} m=1
{%- endmacro %}
{%- macro cap(name, top, bottom) -%}
{%- set x = dev[name] -%}
X{{ name }} {{ top }} {{ bottom }} cap_cmim w={{ um(x.w) }} l={{ um(x.l) }} m=1
{%- endmacro %}
.subckt col_iv VDD VDDPH VSS VBP VREF INN BUS OUT

* bias from VBP
{{ mos("MI1", "NB", "VBP", "VDDPH", "VDDPH") }}
{{ mos("MBD", "NB", "NB", "VSS", "VSS") }}
{{ mos("MBM", "PB", "NB", "VSS", "VSS") }}
{{ mos("MBPD", "PB", "PB", "VDD", "VDD") }}

* input pair and its load
{{ mos("MTAIL", "TAIL", "PB", "VDD", "VDD") }}
{{ mos("MINN", "ND", "INN", "TAIL", "VDD") }}
{{ mos("MINP", "X", "VREF", "TAIL", "VDD") }}
{{ mos("MLD", "ND", "ND", "VSS", "VSS") }}
{{ mos("MLM", "X", "ND", "VSS", "VSS") }}

* output stage and Miller compensation
{{ mos("MCS", "OUT", "X", "VSS", "VSS") }}
{{ mos("MSRC", "OUT", "PB", "VDD", "VDD") }}
{{ cap("CC", "OUT", "Z") }}
{{ res("RZ", "Z", "X") }}

* feedback
{{ res("RF", "OUT", "BUS") }}
{{ cap("CF", "OUT", "BUS") }}
.ends col_iv
