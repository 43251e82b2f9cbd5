* col_iv's offset over mismatch samples of the kit's tt mismatch section (tests/test_iv_equations.py)
* The test fills in each name in braces: cell (the rendered col_iv subcircuit), temp, vdd, vbp
* (col_bias's predicted VBP, a source here: test deck only), vref and samples. mc_source re-reads
* the deck and draws each instance's mismatch anew once a sample; setseed fixes the sequence.
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.option gmin=1e-15
.temp {temp}
{cell}
* supplies, bias and reference
Vdd vdd 0 {vdd}
Vddph vddph 0 {vdd}
Vbp vbp 0 {vbp}
Vref vref 0 {vref}
* the bus at zero current
Cbus bus 0 1p
xdut vdd vddph 0 vbp vref bus bus out col_iv
.control
set num_threads=1
setseed 1
let nsamples = {samples}
set curplot = new
set scratch = $curplot
let off = vector(nsamples)
let k = 0
dowhile k < nsamples
  mc_source
  op
  let o = v(bus) - v(vref)
  set found = $&o
  set dt = $curplot
  setplot $scratch
  let off[k] = $found
  destroy $dt
  let k = k + 1
end
let mean_off = mean(off)
let sigma_off = sqrt(mean((off - mean_off)^2) * nsamples / (nsamples - 1))
echo "samples = $&k"
echo "mean_off = $&mean_off"
echo "sigma_off = $&sigma_off"
.endc
.end
