* the kit's cap_cmim alone, its capacitance from the current at one frequency (tests/test_iv_equations.py)
.lib cornerCAP.lib {cap}
.temp {temp}
XC a 0 cap_cmim w={w}u l={l}u m=1
Va a 0 dc 0 ac 1
.control
ac lin 1 {f} {f}
let c = -imag(i(va)) / (2 * pi * {f})
echo "c = $&c"
.endc
.end
