* the kit's rhigh alone at a low bias (tests/test_bias_equations.py)
.lib cornerRES.lib {res}
.temp {temp}
XRB a 0 0 rhigh w={w}u l={l}u b={b} ps={ps}u m=1
Va a 0 {v}
.control
op
let r = {v} / -i(va)
echo "r = $&r"
.endc
.end
