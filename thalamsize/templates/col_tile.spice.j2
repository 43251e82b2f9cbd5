* col_tile: one retina edge-detection column cell (thalamsize)
* rendered by thalamsize netlist from the sizes file, do not edit
{%- macro mos(name, d, g, s, b) -%}
{%- set x = dev[name] -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ model[schematic[name]] }} w={{ um(x.wf * x.nf) }} l={{ um(x.l) }} ng={{ x.nf }} m=1
{%- endmacro %}
.subckt col_tile VDD VDDPH VSS PD VBP VTRNS VGATE XL XR SEL SELB BUS VREF

* feedback photoreceptor
{{ mos("MF1", "VDDPH", "VC", "PD", "VSS") }}
{{ mos("MA1", "VC", "PD", "VSS", "VSS") }}
{{ mos("MB1", "VC", "VBP", "VDDPH", "VDDPH") }}
* Photodiode capacitance stand-in: dpantenna (p+ at PD in an n-well at VDDPH), reverse-biased.
XDPH PD VDDPH dpantenna w={{ um(dev.DPH.w) }} l={{ um(dev.DPH.l) }}

* Electronic switch: transmission gate MP5/MN5, in-cell inverter MP6/MN7, pull-down MN6 (no header).
{{ mos("MP5", "VGMN3", "VTRNS", "VC", "VDD") }}
{{ mos("MN5", "VGMN3", "VTRNSB", "VC", "VSS") }}
{{ mos("MP6", "VTRNSB", "VTRNS", "VDD", "VDD") }}
{{ mos("MN7", "VTRNSB", "VTRNS", "VSS", "VSS") }}
{{ mos("MN6", "VGMN3", "VTRNS", "VSS", "VSS") }}

* Bipolar-cell mirrors: MN3 into the pMOS diode MPD, copied by MP2 into XS (= XL) and by MP3 into OUT.
{{ mos("MN3", "GP", "VGMN3", "VSS", "VSS") }}
{{ mos("MPD", "GP", "GP", "VDD", "VDD") }}
{{ mos("MP2", "XL", "GP", "VDD", "VDD") }}
{{ mos("MP3", "OUT", "GP", "VDD", "VDD") }}
{{ mos("MN1", "XL", "XL", "VSS", "VSS") }}
{{ mos("MN2", "OUT", "XL", "VSS", "VSS") }}

* horizontal-cell link, its n-well at XM
{{ mos("MP4A", "XM", "VGATE", "XL", "XM") }}
{{ mos("MP4B", "XR", "VGATE", "XM", "XM") }}

* select and park
{{ mos("MSEL", "BUS", "SEL", "OUT", "VSS") }}
{{ mos("MPRK", "VREF", "SELB", "OUT", "VSS") }}
.ends col_tile
