* Monte Carlo of col_tile's flat-field output current at one light level, tt, 27 C, switch on, the
* link carrying nothing (XR tied to XL, as the tile benches). tests/test_equations.py fills in each
* name in braces: cell (the rendered col_tile subcircuit), vdd, iph (I_PH), ibias (the photoreceptor
* bias), vref (the output level, also BUS's), wb, lb and ngb (the bias diode's size, MB1's). The
* bias diode and its ideal sink stand in for the array's bias cell (test deck only); the diode is a
* kit device and draws its own mismatch, which moves V_C and cancels in the output to first order.
* The kit's tt mismatch section draws delvto, factuo, w and l for every instance; `mc_source`
* re-reads this deck, and with it draws new values, once a sample; `setseed 5` fixes the sequence.
* 300 samples: the relative standard error of the sample sigma is 1/sqrt(2*299) = 4.1 %.
* gmin 1e-15 S: the photodiode node works at picoamperes (DR-10).
* Prints the mean and sigma (N-1 in the denominator) of the output current into BUS (A) over the
* samples, and the sample count.
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerDIO.lib dio_tt
.option gmin=1e-15
.temp 27
{cell}
Vdd vdd 0 {vdd}
Vddph vddph 0 {vdd}
Vddb vddb 0 {vdd}
XMBB vbp vbp vddb vddb sg13_hv_pmos w={wb}u l={lb}u ng={ngb} m=1
Ibias vbp 0 {ibias}
Iph pd 0 {iph}
Vtrns vtrns 0 0
Vgate vgate 0 0
Vsel sel 0 {vdd}
Vselb selb 0 0
Vref vref 0 {vref}
Vbus bus 0 {vref}
xdut vdd vddph 0 pd vbp vtrns vgate xs xs sel selb bus vref col_tile
.control
set num_threads=1
setseed 5
let nsamples = 300
set curplot = new
set scratch = $curplot
let iout = vector(nsamples)
let k = 0
dowhile k < nsamples
  mc_source
  op
  set dt = $curplot
  setplot $scratch
  let iout[k] = {$dt}.i(vbus)
  destroy $dt
  let k = k + 1
end
let samples = k
let mean_iout = mean(iout)
let sigma_iout = sqrt(mean((iout - mean_iout)^2) * nsamples / (nsamples - 1))
echo "samples = $&samples"
echo "mean_iout = $&mean_iout"
echo "sigma_iout = $&sigma_iout"
.endc
.end
