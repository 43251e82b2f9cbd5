* The kit's per-instance mismatch draws themselves (tests/test_mismatch.py fills in the fields in
* braces): one sg13_hv_nmos ({wn} um total width, {ln} um long, {ngn} fingers) and one sg13_hv_pmos
* ({wp}, {lp}, {ngp}), the kit's tt mismatch section. Each sample re-reads the deck (`mc_source`),
* which draws new values; the deck reads back each instance's delvto, factuo, w and l from the PSP
* instance and prints their sample means and sigmas (N-1 in the denominator), and the correlation
* of the two instances' delvto. Seed 3, 500 samples: the relative standard error of a sample sigma
* is 1/sqrt(2*(N-1)) = 3.2 %, that of a correlation about 1/sqrt(N) = 0.045; about 3 s on one core.
* The draws need no analysis; one op runs after them, since ngspice's batch mode stops with an error
* when none runs. gmin 1e-15 S as in the device tables' decks.
.lib cornerMOShv.lib mos_tt_mismatch
.option gmin=1e-15
.temp 27
Vg g 0 1
XN g g 0 0 sg13_hv_nmos w={wn}u l={ln}u ng={ngn} m=1
XP 0 0 g g sg13_hv_pmos w={wp}u l={lp}u ng={ngp} m=1
.control
set num_threads=1
setseed 3
let nsamples = 500
let ndv = vector(nsamples)
let nfu = vector(nsamples)
let nw = vector(nsamples)
let nl = vector(nsamples)
let pdv = vector(nsamples)
let pfu = vector(nsamples)
let pw = vector(nsamples)
let pl = vector(nsamples)
let k = 0
dowhile k < nsamples
  mc_source
  let ndv[k] = @n.xn.nsg13_hv_nmos[delvto]
  let nfu[k] = @n.xn.nsg13_hv_nmos[factuo]
  let nw[k] = @n.xn.nsg13_hv_nmos[w]
  let nl[k] = @n.xn.nsg13_hv_nmos[l]
  let pdv[k] = @n.xp.nsg13_hv_pmos[delvto]
  let pfu[k] = @n.xp.nsg13_hv_pmos[factuo]
  let pw[k] = @n.xp.nsg13_hv_pmos[w]
  let pl[k] = @n.xp.nsg13_hv_pmos[l]
  let k = k + 1
end
let samples = k
op
setplot const
let c = nsamples / (nsamples - 1)
let n_delvto_mean = mean(ndv)
let n_delvto_sigma = sqrt(mean((ndv - mean(ndv))^2) * c)
let n_factuo_mean = mean(nfu)
let n_factuo_sigma = sqrt(mean((nfu - mean(nfu))^2) * c)
let n_w_mean = mean(nw)
let n_w_sigma = sqrt(mean((nw - mean(nw))^2) * c)
let n_l_mean = mean(nl)
let n_l_sigma = sqrt(mean((nl - mean(nl))^2) * c)
let p_delvto_mean = mean(pdv)
let p_delvto_sigma = sqrt(mean((pdv - mean(pdv))^2) * c)
let p_factuo_mean = mean(pfu)
let p_factuo_sigma = sqrt(mean((pfu - mean(pfu))^2) * c)
let p_w_mean = mean(pw)
let p_w_sigma = sqrt(mean((pw - mean(pw))^2) * c)
let p_l_mean = mean(pl)
let p_l_sigma = sqrt(mean((pl - mean(pl))^2) * c)
let delvto_corr = mean((ndv - mean(ndv)) * (pdv - mean(pdv))) / sqrt(mean((ndv - mean(ndv))^2) * mean((pdv - mean(pdv))^2))
print samples
print n_delvto_mean
print n_delvto_sigma
print n_factuo_mean
print n_factuo_sigma
print n_w_mean
print n_w_sigma
print n_l_mean
print n_l_sigma
print p_delvto_mean
print p_delvto_sigma
print p_factuo_mean
print p_factuo_sigma
print p_w_mean
print p_w_sigma
print p_l_mean
print p_l_sigma
print delvto_corr
.endc
.end
