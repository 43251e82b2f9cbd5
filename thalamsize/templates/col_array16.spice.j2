* col_array16: sixteen column tiles on one bus, with the photoreceptor bias and the I/V converter (thalamsize)
* rendered by thalamsize netlist, do not edit
{%- set n = 16 %}
.subckt col_array16 VDD VDDPH VSS VTRNS VGATE VREF OUT{% for k in range(n) %} PD{{ k }}{% endfor %}{% for k in range(n) %} SEL{{ k }}{% endfor %}{% for k in range(n) %} SELB{{ k }}{% endfor %}

* photoreceptor bias
Xbias VDDPH VSS VBP col_bias

* I/V converter, its inverting input on the bus
Xiv VDD VDDPH VSS VBP VREF BUS BUS OUT col_iv

* tiles, each XR on the next XL
* The last tile's XR is tied to its own XL, so its link carries nothing and pixel 15 sees one
* neighbour, as pixel 0 does. A floating XR would leave that link's well and drain undriven.
{%- for k in range(n) %}
Xt{{ k }} VDD VDDPH VSS PD{{ k }} VBP VTRNS VGATE XS{{ k }} XS{{ k + 1 if k + 1 < n else k }} SEL{{ k }} SELB{{ k }} BUS VREF col_tile
{%- endfor %}
.ends col_array16
