* the kit's rppd alone at a low bias (tests/test_iv_equations.py)
.lib cornerRES.lib {res}
.temp {temp}
XRF a 0 0 rppd w={w}u l={l}u b={b} ps={ps}u m=1
Va a 0 {v}
.control
op
let r = {v} / -i(va)
echo "r = $&r"
.endc
.end
