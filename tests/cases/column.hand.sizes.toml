# The hand sizes of col_tile (the design notes, section "Hand sizing"): the design point that the
# equation layer's comparisons with hand sums and second simulations were written at (run EQ1 of the
# design notes, section "Equation layer"). An input of the tests (tests/test_equations.py,
# tests/test_mismatch.py, tests/test_link_equations.py, tests/test_hand_sums.py), written here; the
# design itself is design/column.sizes.toml, the solver's.
# Units: um. wf is the width of one finger, nf the number of fingers, l the gate length.

[device.MF1]
kind = "nmos"
wf = 2.0
l = 1.0
nf = 2

[device.MA1]
kind = "nmos"
wf = 1.0
l = 2.0
nf = 1

[device.MB1]
kind = "pmos"
wf = 0.5
l = 4.0
nf = 1

[device.DPH]
kind = "dpantenna"
w = 3.0
l = 3.0

[device.MP5]
kind = "pmos"
wf = 1.0
l = 0.45
nf = 1

[device.MN5]
kind = "nmos"
wf = 1.0
l = 0.45
nf = 1

[device.MP6]
kind = "pmos"
wf = 1.0
l = 0.45
nf = 1

[device.MN7]
kind = "nmos"
wf = 0.5
l = 0.45
nf = 1

[device.MN6]
kind = "nmos"
wf = 0.5
l = 0.45
nf = 1

[device.MN3]
kind = "nmos"
wf = 0.5
l = 8.0
nf = 1

[device.MPD]
kind = "pmos"
wf = 1.5
l = 3.0
nf = 2

[device.MP2]
kind = "pmos"
wf = 1.5
l = 3.0
nf = 2

[device.MP3]
kind = "pmos"
wf = 1.5
l = 3.0
nf = 2

[device.MN1]
kind = "nmos"
wf = 1.5
l = 3.0
nf = 2

[device.MN2]
kind = "nmos"
wf = 1.5
l = 3.0
nf = 2

[device.MP4A]
kind = "pmos"
wf = 0.5
l = 2.0
nf = 10

[device.MP4B]
kind = "pmos"
wf = 0.5
l = 2.0
nf = 10

[device.MSEL]
kind = "nmos"
wf = 1.0
l = 0.45
nf = 1

[device.MPRK]
kind = "nmos"
wf = 1.0
l = 0.45
nf = 1
