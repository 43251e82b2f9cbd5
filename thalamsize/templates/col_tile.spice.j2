* col_tile: one retina edge-detection column cell (thalamsize).
* Rendered by `thalamsize netlist` from thalamsize/templates/col_tile.spice.j2 and
* design/column.sizes.toml; do not edit the rendered copy.
*
* Pins: VDD (column path), VDDPH (photocircuit supply), VSS, PD (photodiode node: a bench's current
* source draws I_PH here), VBP (photoreceptor bias), VTRNS (switch: low = on), VGATE (link gate:
* 0 V = on), XL (this cell's XS node, joined to the left neighbour's link), XR (the right
* neighbour's XS node), SEL / SELB (output select, active high / low), BUS (column bus),
* VREF (park level). Inner nets labelled for probes: VC, VGMN3.
{%- macro mos(name, d, g, s, b) -%}
{%- set x = dev[name] -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ model[schematic[name]] }} w={{ um(x.wf * x.nf) }} l={{ um(x.l) }} ng={{ x.nf }} m=1
{%- endmacro %}
.subckt col_tile VDD VDDPH VSS PD VBP VTRNS VGATE XL XR SEL SELB BUS VREF

* Feedback logarithmic photoreceptor (V_C rises with I_PH).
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

* Horizontal-cell link: two equal pMOS in series, XL to XR, in one n-well of their own tied to
* their middle node XM (symmetric in the edge's direction).
{{ mos("MP4A", "XM", "VGATE", "XL", "XM") }}
{{ mos("MP4B", "XR", "VGATE", "XM", "XM") }}

* Select (OUT to BUS while SEL is high) and park (OUT to VREF while SELB is high).
{{ mos("MSEL", "BUS", "SEL", "OUT", "VSS") }}
{{ mos("MPRK", "VREF", "SELB", "OUT", "VSS") }}
.ends col_tile
