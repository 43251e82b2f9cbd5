* Monte Carlo of the nMOS mirror MN1/MN2 alone (tests/test_mismatch.py fills in the fields in braces):
* MN1 a diode fed by the current source Iin, MN2 at MN1's gate with its drain held at {vref} V by
* Vout (the readout's VREF), both sources at VSS = 0 V. The test fills in the two devices' sizes from
* design/column.sizes.toml ({w1} {l1} {ng1}, {w2} {l2} {ng2}: total width and L in um, finger count),
* the two input currents {i_lo} and {i_hi} (A) and {vref}. The kit's tt mismatch section draws
* delvto, factuo, w and l per instance (agauss); `mc_source` re-reads this deck, and with it draws
* new values, once per sample; `setseed` before the loop fixes the sequence (two runs with the same
* seed print the same samples, another seed different ones: tests/test_mismatch.py). `op` and
* `alter` alone draw nothing new (a probe deck printed an instance's delvto unchanged over three
* op runs), so both currents of a sample see the same draw.
* Seed 1, 1000 samples, each at both currents: the relative standard error of a sample sigma is
* 1/sqrt(2*(N-1)) = 2.2 % at N = 1000, against the test's 20 % tolerance; 11 s to 13 s on one core.
* gmin 1e-15 S, as in the device tables' decks (the project's rule for decks that work at pA; this
* one works at 0.2 to 1 uA and keeps it so that its solver settings are the tables').
* Prints, per current (lo, hi): the mean and sigma (N-1 in the denominator) of I_MN2/I_MN1 over the
* samples, and the first three samples (s0_lo ... s2_hi) for the repeatability check.
.lib cornerMOShv.lib mos_tt_mismatch
.option gmin=1e-15
.temp 27
Iin 0 xl dc {i_lo}
Vm1 xl d1 0
XMN1 d1 xl 0 0 sg13_hv_nmos w={w1}u l={l1}u ng={ng1} m=1
Vout out 0 dc {vref}
XMN2 out xl 0 0 sg13_hv_nmos w={w2}u l={l2}u ng={ng2} m=1
.control
set num_threads=1
setseed 1
let nsamples = 1000
set curplot = new
set scratch = $curplot
let rlo = vector(nsamples)
let rhi = vector(nsamples)
let k = 0
dowhile k < nsamples
  mc_source
  alter iin dc = {i_lo}
  op
  set dt = $curplot
  setplot $scratch
  let rlo[k] = -{$dt}.i(vout) / {$dt}.i(vm1)
  destroy $dt
  alter iin dc = {i_hi}
  op
  set dt = $curplot
  setplot $scratch
  let rhi[k] = -{$dt}.i(vout) / {$dt}.i(vm1)
  destroy $dt
  let k = k + 1
end
let samples = k
let mean_lo = mean(rlo)
let sigma_lo = sqrt(mean((rlo - mean_lo)^2) * nsamples / (nsamples - 1))
let mean_hi = mean(rhi)
let sigma_hi = sqrt(mean((rhi - mean_hi)^2) * nsamples / (nsamples - 1))
let s0_lo = rlo[0]
let s1_lo = rlo[1]
let s2_lo = rlo[2]
let s0_hi = rhi[0]
let s1_hi = rhi[1]
let s2_hi = rhi[2]
print samples
print mean_lo
print sigma_lo
print mean_hi
print sigma_hi
print s0_lo
print s1_lo
print s2_lo
print s0_hi
print s1_hi
print s2_hi
.endc
.end
