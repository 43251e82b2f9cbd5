# Retina column design notes

## Hand sizing

The hand sums below chose the first sizes of col_tile. Since the solver step (section "Solver"), the
sizes of eleven devices are still theirs (design/column.held.toml), the solver starts from the other
eight's, and tests/cases/column.hand.sizes.toml keeps them all for the equation layer's one-point
comparisons. Every figure here is from the schematic with the hand sizes; nothing had been extracted
yet. Runs named here:

| run | command (from the project's root) | what | date |
|---|---|---|---|
| P1 | `python -m thalamsize netlist && signoff sim signoff/column.toml photo --schematic -j 4` | photo bench, all 11 corners | 2026-12-21 |
| S1 | `python -m thalamsize netlist && signoff sim signoff/column.toml switch --schematic -j 4` | switch bench, all 11 corners | 2026-12-21 |
| P0 | as P1, rendered with `--sizes` a copy of the sizes file with MF1 at nf = 1 (W/L = 2/1) | photo bench before the MF1 change | 2026-12-21 |
| T1 | for each level L: `ton_iph = L` in a copy of spec/column.toml, `python -m thalamsize netlist`, then as S1 | t_on against the transient's I_PH | 2026-12-21 |
| Q1 | tests/cases/mos_square_law.sp with process, temp and vdd filled in for each corner, `ngspice -b` in a folder with the kit's .spiceinit (PDK=ihp-sg13g2, gmin 1e-15), straight line through sqrt(I_D) | square-law constants at each corner | 2026-12-21 |

Tools: ngspice 45, signoff 1.6c, the kit's HV MOS corner library (cornerMOShv.lib), gmin 1e-15 S
from signoff's [spice] options (DR-10 of "Design review of the plan"). P0, P1, S1 and T1 ran in a
scratch copy of the source tree so that nothing else rewrote build/ during the runs.

### Constants

From the kit's PSP model card of sg13_hv_nmos (typical): t_ox = 7.43 nm, so C_ox = 4.65 fF/um^2;
N_sub = 1.86e23 m^-3, so gamma = sqrt(2 q eps_si N_sub) / C_ox = 0.534 V^0.5 and
2 phi_F = 0.866 V at 27 C (n_i = 1e16 m^-3). The square law I_D = KP/2 (W/L) (V_GS - V_T)^2 was fitted
to ngspice (run Q1; nMOS 0.5/8 um at V_DS = 2 V over V_GS 1.1-1.6 V; pMOS 3/3 um at |V_DS| = 2 V over
|V_GS| 1.2-1.8 V). thalamsize/handcalc.py holds the tt 27 C values and a test re-fits them.

| corner | V_Tn (V) | KP_n (uA/V^2) | abs(V_Tp) (V) | KP_p (uA/V^2) |
|---|---|---|---|---|
| tt | 0.624 | 96.1 | 0.634 | 27.2 |
| tt_cold | 0.704 | 130.9 | 0.702 | 35.6 |
| tt_hot | 0.549 | 73.8 | 0.563 | 21.8 |
| ss_cold | 0.739 | 119.8 | 0.756 | 34.2 |
| ss_hot | 0.586 | 68.7 | 0.612 | 20.8 |
| ff_cold | 0.667 | 143.5 | 0.647 | 36.9 |
| ff_hot | 0.511 | 79.6 | 0.512 | 22.7 |
| sf_cold | 0.722 | 125.3 | 0.674 | 36.2 |
| sf_hot | 0.568 | 71.2 | 0.538 | 22.2 |
| fs_cold | 0.685 | 137.1 | 0.729 | 34.9 |
| fs_hot | 0.530 | 76.6 | 0.588 | 21.3 |

### Photoreceptor: MF1, MA1, MB1, bias, D_PH

Sense. V_C rises with I_PH: the opposite of equation (1) of "A Low Power Analog CMOS Vision Chip
for Edge Detection Using Electronic Switches" (Section II). MA1 (gate PD, source VSS) carries the bias
current, so the loop holds V_PD at MA1's V_GS at I_bias; MF1 (gate V_C, source PD) carries I_PH, so
V_C = V_PD + V_GS,MF1(I_PH) and, in weak inversion, dV_C/dlog10(I_PH) = +n kT/q ln(10), with n taken
at MF1's V_SB = V_PD.

- MA1, 1/2 um. V_PD by the EKV interpolation at I_bias = 50 nA: I_spec = 2 n^2 KP (W/L) U_T^2 =
  106 nA (n = 1.287 at V_SB = 0), IC = 0.47, V_PD = 0.623 V. L = 2 um for the stage's gain, so that
  PD barely moves while V_C moves 0.3 V over the judged four decades (the simulated slope's agreement
  with n kT/q ln(10), within 4 % at 27 C, bears it out).
- Slope by hand: n = 1 + gamma / (2 sqrt(2 phi_F + V_PD)) = 1.219, so n kT/q ln(10) = +72.6 mV/decade
  at 27 C; with n held, 56.4 mV/decade at -40 C and 86.6 mV/decade at 85 C. Limits: 50 to 110. The
  window's ratio (2.2) is wider than the temperature ratio (358 K / 233 K = 1.54), so the slope fits
  at both ends; the margin at -40 C is the tighter one and no size moves it much (dn/dV_SB =
  -0.07 per volt). Simulated (P1): 56.5 to 58.1 at -40 C, 74.1 to 75.3 at 27 C, 90.0 to 91.5 at 85 C:
  the hand sum reads 0-3 % low at -40 C, 2-4 % low at 27 C and 4-5 % low at 85 C (the depletion
  charge is taken at 2 phi_F, and n is held at its 27 C value).
- MF1, 4/1 um as 2 fingers of 2 um (was 2/1 um, one finger). The judged decades reach 100 nA, where
  MF1 must still be in weak inversion or the top decade's slope grows: I_spec = 2 n^2 KP (W/L) U_T^2
  at n = 1.219 is 0.19 uA a square, so IC(100 nA) = 0.26 at W/L = 2 and 0.13 at W/L = 4. Run P0
  (W/L = 2) gave a top decade 3.6 % steeper than the others at tt and vc_slope_max 93.4 mV/decade
  (ss_hot); at W/L = 4 (P1) it is 1.6 % steeper and vc_slope_max is 91.5 (ss_hot): 17 % under the
  110 limit. The 10-100 pA decade now sets the maximum at 85 C.
- MB1, 0.5/4 um (W/L = 1/8): a long pMOS load for output resistance. The hand sizing biased it from
  a diode-connected pMOS of the same size with an ideal sink; the benches now take VBP from col_bias,
  whose diode MBP2 has MB1's size (section "Photoreceptor bias: col_bias"). V_SG at
  50 nA is about 0.81 V by the square law (overdrive 0.17 V); at the highest V_C (1.56 V, ss_cold,
  2.97 V) MB1 still has 1.4 V across it.
- I_bias = 50 nA in the hand sizing. It sets the pull-up that restores V_C
  after the switch closes (the t_on sum below); t_on holds with a tenfold margin, and idd_ph
  (printed, not a row) is I_bias plus I_PH, 1.05 uA at 1 uA of light.
- D_PH, dpantenna 3 x 3 um (unchanged): the photodiode's capacitance stand-in; its leakage is
  femtoamperes (the architecture's device fact F3).

### MN3 and the column supply: idd_on

idd_on = (1 + 2 copies) x I_MN3 at the highest V_C, the mirrors being 1:1; the inverter draws no
static current and the select switch carries only the output current, which the mirrors count.
V_C is highest at 1 uA (the sense) and at the corner with the highest nMOS V_T: V_C is about two
nMOS gate voltages (MA1's plus MF1's), so MN3's overdrive V_C - V_T is about V_T plus two small
terms, largest at ss and sf, cold.

- MN3, 0.5/8 um. Square law at the simulated highest V_C (P1) with each corner's constants (Q1),
  against the simulated idd_on (S1):

| corner | V_C,max (V) | I_MN3 by hand (uA) | 3 I_MN3 by hand (uA) | idd_on simulated (uA) | hand - sim | V_SG of MPD by hand (V) | V_DS of MN3 (V) | MN3 overdrive (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.342 | 1.547 | 4.64 | 4.65 | -0.2 % | 0.97 | 2.33 | 0.72 |
| tt_cold | 1.454 | 2.300 | 6.90 | 6.91 | -0.2 % | 1.06 | 2.24 | 0.75 |
| tt_hot | 1.224 | 1.052 | 3.16 | 3.16 | -0.3 % | 0.87 | 2.43 | 0.68 |
| ss_cold | 1.562 | 2.539 | 7.62 | 7.66 | -0.6 % | 1.14 | 1.83 | 0.82 |
| ss_hot | 1.331 | 1.193 | 3.58 | 3.58 | +0.1 % | 0.95 | 2.02 | 0.75 |
| ff_cold | 1.341 | 2.038 | 6.12 | 6.12 | -0.1 % | 0.98 | 2.65 | 0.67 |
| ff_hot | 1.113 | 0.902 | 2.71 | 2.74 | -1.3 % | 0.79 | 2.84 | 0.60 |
| sf_cold | 1.507 | 2.412 | 7.24 | 7.28 | -0.6 % | 1.04 | 2.26 | 0.78 |
| sf_hot | 1.277 | 1.117 | 3.35 | 3.36 | -0.4 % | 0.86 | 2.44 | 0.71 |
| fs_cold | 1.399 | 2.182 | 6.55 | 6.53 | +0.2 % | 1.08 | 2.22 | 0.71 |
| fs_hot | 1.170 | 0.980 | 2.94 | 2.96 | -0.6 % | 0.89 | 2.41 | 0.64 |

  The worst corner, ss_cold, draws 7.7 uA against 20 uA: a margin of 2.6. MN3 stays saturated
  everywhere (V_DS = VDD - V_SG,MPD exceeds the overdrive by at least 1 V).
- A wholly hand chain (V_C,max = V_PD + V_GS,MF1(1 uA) by EKV, then the square law) gives 1.45 V and
  6.1 uA at tt against 1.34 V and 4.65 uA simulated: the hand V_C is 8 % high, so that estimate is on
  the safe side.
- L = 8 um leaves room for the planted fault mn3_short_l: by the square law (current as 1/L, not
  run), idd_on passes 20 uA at ss_cold below L = 3.06 um and at every corner below L = 1.1 um, both
  legal (the kit's minimum is 0.45 um). The device tables put the first bound higher, at
  L = 3.71 um, and run F1 bore them out (section "Planted faults"). The area is 4 um^2;
  sigma(V_T) = 7 mV um / sqrt(4 um^2) = 3.5 mV (the architecture's device fact F4).

### Mirrors: MPD, MP2, MP3, MN1, MN2 (unchanged: 3/3 um as 2 fingers of 1.5 um)

DR-6 bounds hold (W per finger 1.5 >= 0.9 um, L 3 um >= 1.35 / 1.20 um, on the 30 nm grid). Headroom
at the largest current (2.54 uA, ss_cold): V_SG,MPD = 0.756 + sqrt(2 x 2.54 uA / 34.2 uA/V^2) =
1.14 V; MP3's V_SD at OUT = VREF (1 V) is 1.97 V and MN2's V_DS is 1 V, against overdrives of 0.39 V
and 0.21 V. Pelgrom (F4): a pair's sigma(Delta V_T) is sqrt(2) x 7 / 3 = 3.3 mV (nMOS) and
sqrt(2) x 4.5 / 3 = 2.1 mV (pMOS); at the overdrives above, about 3 % and 1 % of the current. The
mirrors' size against the Monte Carlo rows is for the array step.

### Link: MP4A, MP4B (unchanged: 10 fingers of 0.5/2 um each)

MP4's V_SG is V_XS = V_GS of MN1 at I_MN3 (its well sits at XM, so no body effect). At the dark
background (1 pA, tt) V_C = 0.878 V (P1) gives I_MN3 = 0.19 uA by the square law and
V_XS = 0.624 + sqrt(2 x 0.19 / 96.1) = 0.69 V: only 0.05 V above abs(V_Tp), so the link works in
moderate inversion at the dark level, and a square-law conductance is not valid there. This is an
open point for the edge bench (array step): lowering MN1's W/L raises V_XS and the link's drive.

### Switch: MP5, MN5, MP6, MN7, MN6; select MSEL, park MPRK (unchanged)

- gate_pass_err. At the hardest point (V_C = 1.56 V, ss_cold, VDD = 2.97 V) MN5's V_GS is 1.41 V
  against V_T(V_SB = 1.56 V) = 0.739 + gamma (sqrt(0.866 + 1.56) - sqrt(0.866)) = 1.07 V, so MN5
  alone conducts about KP (W/L) V_ov = 120 uA/V^2 x 2.2 x 0.33 V = 90 uS, with MP5 in parallel. The
  only DC current through the gate is MN6's off leakage and MN3's gate leakage, picoamperes, so the
  error is microvolts. Simulated (S1): at most 1.5e-5 mV (ff_hot) against 5 mV.
- idd_off. MN6 holds MN3's gate at 0 V: MN3's subthreshold current is I_spec exp(-V_T / (n U_T)),
  I_spec = 2 n^2 KP (W/L) U_T^2 = 1.7e-8 A times exp(-0.511 / (1.35 x 0.0309)), 8e-14 A even at
  ff_hot (n = 1.35 at V_SB = 0). What remains is the off
  leakage of the short devices and the mirrors, picoamperes each. Simulated (S1): at most 0.11 nA
  (ff_hot) against 50 nA.
- MP6/MN7 (1/0.45 and 0.5/0.45 um) drive only MN5's gate; MN6 (0.5/0.45 um) discharges MN3's gate
  (about 19 fF) in nanoseconds. MSEL and MPRK (1/0.45 um) pass at most the output current with
  V_GS = VDD - VREF >= 1.97 V, a few kilo-ohms: millivolts at a microampere.

### t_on

When VTRNS falls, MN3's gate (0 V, about C_ox W L = 19 fF in strong inversion) takes its charge from
the V_C node (MF1's gate, about 19 fF, and the drains, a few fF), so V_C dips by about
C_G / (C_G + C_VC) = 0.44 of itself; MB1 then pulls it back at up to I_bias, with V_C near 1 V:
43 fF x 0.44 V / 50 nA = 0.4 us. The ring that follows decays with the photoreceptor's loop, whose output-node conductance
(a few nS) a hand sum does not pin down; the loop is most underdamped where MF1's transconductance
over the PD capacitance comes near the output node's pole, at mid light. So the transient's I_PH
was chosen by scan (T1), t_on in us:

| corner | 0.1 pA | 1 pA | 10 pA | 20 pA | 30 pA | 50 pA | 70 pA | 100 pA | 1 nA | 100 nA | 1 uA |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.67 | 0.72 | 0.72 | 1.28 | 1.87 | 1.87 | 1.71 | 1.50 | 0.98 | 0.43 | 0.52 |
| tt_cold | 0.67 | 0.69 | 0.68 | 1.22 | 1.57 | 1.53 | 1.40 | 1.24 | 1.09 | 0.65 | 0.53 |
| tt_hot | 0.44 | 0.65 | 0.71 | 0.69 | 1.86 | 2.04 | 1.89 | 1.69 | 1.08 | 0.45 | 0.49 |
| ss_cold | 0.63 | 0.65 | 0.63 | 0.60 | 1.44 | 1.45 | 1.33 | 1.20 | 0.87 | 0.49 | 0.41 |
| ss_hot | 0.62 | 0.71 | 0.71 | 0.69 | 1.87 | 2.04 | 1.87 | 1.66 | 1.04 | 0.34 | 0.38 |
| ff_cold | 0.77 | 0.79 | 0.79 | 1.71 | 1.91 | 1.76 | 1.58 | 1.38 | 1.28 | 0.71 | 0.80 |
| ff_hot | 0.73 | 0.85 | 0.86 | 1.84 | 2.44 | 2.40 | 2.17 | 1.88 | 1.16 | 0.41 | 0.45 |
| sf_cold | 0.65 | 0.68 | 0.66 | 0.64 | 1.51 | 1.49 | 1.38 | 1.22 | 0.96 | 0.46 | 0.56 |
| sf_hot | 0.89 | 0.98 | 0.94 | 2.60 | 2.83 | 2.58 | 2.22 | 1.89 | 1.11 | 0.41 | 0.47 |
| fs_cold | 0.68 | 0.73 | 0.71 | 1.34 | 1.65 | 1.60 | 1.45 | 1.27 | 1.09 | 0.64 | 0.63 |
| fs_hot | 0.79 | 0.89 | 0.62 | 0.61 | 1.38 | 1.90 | 1.84 | 1.66 | 1.08 | 0.43 | 0.52 |

On the schematic the reference paper's darkest level (1 pA, Section III) is not the worst: it
settles in under 1 us; the slowest seen is 2.83 us (sf_hot, 30 pA) against the 26 us row. The steps
in the table (for example 0.69 to 1.86 us at tt_hot from 20 to 30 pA) are a ring's peak crossing
the 5 mV band. After extraction the picture changes (section "t_on after extraction" below), so the
switch bench now runs one transient at each of 1, 10, 20 and 50 pA (spec/column.toml ton_levels)
and judges the slowest.

### Simulated figures, schematic, all corners

Runs P1 (photo) and S1 (switch), 2026-12-21:

| corner | process, VDD, T | vc_slope_min (mV/dec) | vc_slope_max (mV/dec) | vc_monotonic | idd_on (uA) | idd_off (nA) | gate_pass_err (mV) | t_on (us) | idd_ph (nA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | tt 3.3 V 27 C | 74.1 | 75.3 | 1 | 4.65 | 0.0012 | 6.3e-08 | 1.87 | 1053 |
| tt_cold | tt 3.3 V -40 C | 56.7 | 57.7 | 1 | 6.91 | 0.00011 | 3.2e-09 | 1.53 | 1053 |
| tt_hot | tt 3.3 V 85 C | 90.1 | 91.3 | 1 | 3.16 | 0.017 | 3.3e-06 | 2.04 | 1054 |
| ss_cold | ss 2.97 V -40 C | 56.9 | 58.1 | 1 | 7.66 | 1.8e-05 | 6.3e-09 | 1.45 | 1051 |
| ss_hot | ss 2.97 V 85 C | 90.2 | 91.5 | 1 | 3.58 | 0.0045 | 4.8e-07 | 2.04 | 1051 |
| ff_cold | ff 3.63 V -40 C | 56.5 | 57.5 | 1 | 6.12 | 0.0087 | 2.8e-09 | 1.76 | 1059 |
| ff_hot | ff 3.63 V 85 C | 90.0 | 91.3 | 1 | 2.74 | 0.11 | 1.5e-05 | 2.40 | 1062 |
| sf_cold | sf 3.3 V -40 C | 56.8 | 57.9 | 1 | 7.28 | 0.00061 | 3.5e-09 | 1.49 | 1052 |
| sf_hot | sf 3.3 V 85 C | 90.1 | 91.3 | 1 | 3.36 | 0.033 | 1.2e-06 | 2.58 | 1054 |
| fs_cold | fs 3.3 V -40 C | 56.6 | 57.6 | 1 | 6.53 | 2.5e-05 | 3.0e-09 | 1.60 | 1053 |
| fs_hot | fs 3.3 V 85 C | 90.0 | 91.3 | 1 | 2.96 | 0.0093 | 7.7e-06 | 1.90 | 1054 |
| limit | | >= 50 | <= 110 | >= 1 | <= 20 | <= 50 | <= 5 | <= 26 | printed |

Worst against each limit: vc_slope_min 56.5 (ff_cold, 13 % margin), vc_slope_max 91.5 (ss_hot,
17 %), idd_on 7.66 uA (ss_cold, 62 %), idd_off 0.11 nA (ff_hot), gate_pass_err 1.5e-5 mV (ff_hot),
t_on 2.58 us (sf_hot). slope_agree and idd_agree were not measured in these runs: the equation
layer did not exist yet (section "Equation layer" has them).

V_C at each decade of I_PH (run P1, V):

| corner | 0.1 pA | 1 pA | 10 pA | 100 pA | 1 nA | 10 nA | 100 nA | 1 uA |
|---|---|---|---|---|---|---|---|---|
| tt | 0.799 | 0.878 | 0.953 | 1.028 | 1.103 | 1.177 | 1.252 | 1.342 |
| tt_cold | 1.037 | 1.097 | 1.154 | 1.211 | 1.268 | 1.325 | 1.382 | 1.454 |
| tt_hot | 0.568 | 0.662 | 0.755 | 0.846 | 0.936 | 1.026 | 1.118 | 1.224 |
| ss_cold | 1.144 | 1.203 | 1.261 | 1.318 | 1.375 | 1.432 | 1.490 | 1.562 |
| ss_hot | 0.674 | 0.768 | 0.860 | 0.951 | 1.042 | 1.132 | 1.223 | 1.331 |
| ff_cold | 0.926 | 0.986 | 1.043 | 1.100 | 1.157 | 1.213 | 1.271 | 1.341 |
| ff_hot | 0.457 | 0.552 | 0.645 | 0.736 | 0.826 | 0.916 | 1.007 | 1.113 |
| sf_cold | 1.089 | 1.149 | 1.206 | 1.263 | 1.320 | 1.377 | 1.435 | 1.507 |
| sf_hot | 0.619 | 0.714 | 0.806 | 0.897 | 0.988 | 1.078 | 1.169 | 1.277 |
| fs_cold | 0.983 | 1.042 | 1.099 | 1.156 | 1.213 | 1.270 | 1.327 | 1.399 |
| fs_hot | 0.513 | 0.608 | 0.700 | 0.792 | 0.882 | 0.972 | 1.063 | 1.170 |

### Tests of the hand sums

tests/test_hand_sums.py holds the slope (value and sense), MN3's current at the highest V_C and the
supply current against ngspice on the rendered schematic at tt, 27 C, within 25 %, and re-fits the
square-law constants from tests/cases/mos_square_law.sp. tests/test_benches.py holds what signoff
needs of the two bench decks.

## t_on after extraction

The first extracted tile (run X0: `make test`, 2026-12-21, signoff 1.6c) passed t_on at 50 pA with
8.1 us, but a scan of the transient's level on the extracted netlist (`signoff sim
signoff/column.toml switch --corner C` with spec/column.toml's level changed, a scratch copy of the
tree) showed the dark end failing: at tt 36.5 us at 10 pA and no settling within 80 us at 5 pA and
1 pA (ss_cold 39.9 us at 10 pA; ff_hot 58.2 us at 5 pA).

Cause: PD carries picoamperes, and charge that a rising net couples onto it leaves only through
the photocurrent, in about dQ / I_PH. When the switch closes, V_GMN3 rises from 0 V to V_C (about
1 V); the extracted netlist held 0.275 fF of wiring capacitance from PD to V_GMN3 (Cw21), which is
0.27 fC, or 27 us at 10 pA and 270 us at 1 pA. A charge pushed the other way (VTRNS falling) recovers
fast, because the loop then opens MF1, whose current grows exponentially. Second simulation: the
same switch bench run directly in ngspice on the extracted netlist at tt (typical MOS and diode
models, gmin 1e-15) gave t_on = 36.5 us at 10 pA with all wiring capacitance, 5.4 us at 10 pA and
1.1 us at 1 pA with only the PD-V_GMN3 and PD-VTRNS capacitors deleted: the coupling is the whole
effect.

Fix in the layout (thalamsize/layout/col_tile.py, the photocircuit row): MF1, MA1 and the photodiode
stand-in share one row with no switch device; PD runs on one Metal2 line over that row with a VDDPH
shield line above it and the VBP bus below it, and no wire of a switching net passes over those
devices. tests/test_layout_tile.py holds every switching net 2.4 um or more from PD's metal on the
same or an adjacent layer, with a case just past that distance. Extracted coupling from PD after the
fix (run X2's extraction, build/signoff/column/netlists/col_tile.spice): 0.0012 fF to V_GMN3, 0.0014 fF to VTRNSB, 0.0024 fF to VTRNS, 0.013 fF to OUT; 0.22 fF to VC
remains, most of it inside MF1 and MA1 themselves (`signoff run --only drc,lvs,pex` on a copy of the
tile drawn without PD's wiring, 2026-12-21, still extracted 0.17 fF).

The scan after the fix (run X1, same commands, 2026-12-21), t_on in us on the extracted tile:

| level | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.1 pA | 2.32 | 2.42 | 2.18 | 2.00 | 2.58 | 1.94 | 1.77 | 2.07 | 2.30 | 1.93 | 2.01 |
| 1 pA | 2.40 | 2.28 | 2.31 | 2.00 | 2.76 | 1.99 | 2.02 | 2.03 | 2.39 | 1.91 | 2.23 |
| 2 pA | 2.34 | 2.19 | 2.27 | 1.92 | 2.64 | 1.94 | 2.02 | 1.96 | 2.43 | 1.85 | 2.20 |
| 5 pA | 2.18 | 2.03 | 2.18 | 1.79 | 2.42 | 1.84 | 1.96 | 1.83 | 2.32 | 1.74 | 2.11 |
| 10 pA | 5.08 | 3.97 | 5.89 | 3.68 | 6.45 | 3.97 | 5.25 | 3.61 | 5.66 | 3.15 | 5.45 |
| 20 pA | 4.90 | 3.96 | 5.68 | 3.87 | 5.89 | 3.85 | 5.31 | 3.71 | 5.70 | 3.54 | 5.50 |
| 30 pA | 4.24 | 3.48 | 4.87 | 3.46 | 4.95 | 3.34 | 4.62 | 3.24 | 4.89 | 3.15 | 4.76 |
| 100 pA | 3.49 | 3.04 | 3.84 | 3.28 | 4.16 | 2.85 | 2.71 | 2.78 | 3.99 | 2.65 | 3.67 |
| 1 nA | 2.20 | 2.05 | 2.34 | 1.57 | 2.43 | 1.92 | 2.22 | 1.84 | 2.36 | 1.77 | 2.31 |
| 1 uA | 1.27 | 0.59 | 1.23 | 0.65 | 1.28 | 0.83 | 1.04 | 0.63 | 1.19 | 0.89 | 1.11 |

The slowest level moved from 30-50 pA (schematic) to 10-20 pA (extracted: more capacitance on PD
and V_C moves the loop's ringing). The bench therefore runs 1 pA (the workload's background, where
a coupling fault shows first), 10, 20 and 50 pA, and prints the slowest: 6.45 us at ss_hot, 10 pA,
against 26 us.

## Simulated figures, extracted col_tile, all corners

Run X2: `make test` at commit 81325e9, 2026-12-21, signoff 1.6c, ngspice 45, on the netlist that
signoff extracts from build/gds/col_tile.gds (Magic, wiring capacitance). Read from each corner's
run.log under build/signoff/column/spec/.

| corner | vc_slope_min (mV/dec) | vc_slope_max (mV/dec) | vc_monotonic | idd_on (uA) | idd_off (nA) | gate_pass_err (mV) | t_on 1 pA | t_on 10 pA | t_on 20 pA | t_on 50 pA | t_on (us) | idd_ph (nA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 74.1 | 75.3 | 1 | 4.65 | 0.00051 | 6.3e-08 | 2.40 | 5.08 | 4.90 | 3.36 | 5.08 | 1053 |
| tt_cold | 56.7 | 57.7 | 1 | 6.91 | 5.5e-05 | 3.2e-09 | 2.28 | 3.97 | 3.96 | 2.84 | 3.97 | 1053 |
| tt_hot | 90.1 | 91.3 | 1 | 3.16 | 0.012 | 3.3e-06 | 2.31 | 5.89 | 5.68 | 3.85 | 5.89 | 1054 |
| ss_cold | 56.9 | 58.1 | 1 | 7.66 | 2.4e-05 | 6.3e-09 | 2.00 | 3.67 | 3.87 | 2.94 | 3.87 | 1051 |
| ss_hot | 90.2 | 91.5 | 1 | 3.58 | 0.0045 | 4.8e-07 | 2.76 | 6.45 | 5.89 | 3.93 | 6.45 | 1051 |
| ff_cold | 56.5 | 57.5 | 1 | 6.12 | 0.0028 | 2.8e-09 | 1.99 | 3.97 | 3.85 | 2.72 | 3.97 | 1059 |
| ff_hot | 90.0 | 91.3 | 1 | 2.74 | 0.054 | 1.5e-05 | 2.02 | 5.25 | 5.31 | 3.69 | 5.31 | 1062 |
| sf_cold | 56.8 | 57.9 | 1 | 7.28 | 0.00022 | 3.5e-09 | 2.03 | 3.61 | 3.71 | 2.66 | 3.71 | 1052 |
| sf_hot | 90.1 | 91.3 | 1 | 3.36 | 0.02 | 1.2e-06 | 2.39 | 5.66 | 5.70 | 3.87 | 5.70 | 1054 |
| fs_cold | 56.6 | 57.6 | 1 | 6.53 | 2.9e-05 | 3e-09 | 1.91 | 3.15 | 3.54 | 2.61 | 3.54 | 1053 |
| fs_hot | 90.0 | 91.3 | 1 | 2.96 | 0.0084 | 7.7e-06 | 2.23 | 5.45 | 5.50 | 3.79 | 5.50 | 1054 |
| limit | >= 50 | <= 110 | >= 1 | <= 20 | <= 50 | <= 5 | | | | | <= 26 | printed |

Every row these two benches judge is met at all 11 corners after extraction. The photo and supply
figures moved little from the schematic (vc_slope, idd_on equal to three figures); idd_off fell
(0.054 against 0.11 nA at ff_hot) and t_on grew (6.45 against 2.83 us).
slope_agree and idd_agree were not measured in run X2; section "Equation layer" has them (run CI11).

## Layout

col_tile's floorplan is thalamsize/layout/col_tile.py. thalamsize/layout/generate.py draws a
floorplan on the laygo2 grids of thalamsize/layout/tech.py with the modules beside it (rows.py,
rings.py, router.py, assembly.py), and thalamsize/layout/draw_klayout.py instantiates the kit's
SG13_dev PCells. Nets come from the rendered netlist and sizes from the sizes file, so a change in
either is drawn without a change to the floorplan. Top to bottom, the tile holds the pMOS mirror
MPD/MP2/MP3 in two rows (the second the first reversed, one centroid for all three, a dummy at each
row's ends) with MP5 and MP6, in an n-well at VDD; the nMOS mirror MN1/MN2 likewise with MN3 and the
switch devices MN5, MN6, MN7, MSEL, MPRK; the photocircuit row (MF1, MA1, and in an n-well at VDDPH,
MB1 and the photodiode stand-in DPH, MB1 drawn mirrored so that its VDDPH source and not its drain
faces DPH); MP4A and MP4B (ten fingers each, one finger sequence in three rows) in an n-well at XM.
Each n-well sits in its own n+ tie ring (drawn by the generator, 0.36 um wide, without the ntap1
PCell's buried layer, which would force 3.2 um between wells on different nets), and the tile in a
ptap guard ring at VSS. XL leaves on the left edge and XR on the right on one Metal2 track; VDD,
VDDPH, VBP, VTRNS, VGATE, BUS and VREF cross the tile on Metal2.

Size (run X2): 25.7 x 42.7 um between the guard ring's centre lines (the abutment box); the
bounding box that signoff measures is 27.05 x 43.25 um, against the stretch rows' 26 x 25 um (they
gate nothing and are printed as missed). The height goes to three n-wells on three nets with their
spacing, two rows each of 3 um-long mirror fingers, the link's twenty fingers in three rows, and a
routing channel per row.

The generator reads each PCell's shapes from the kit's SG13_dev library itself (pcells.py), one
scratch instance for each parameter set, so a change in the kit's PCells changes the placement and
never shows as a mismatch in the drawing. Parameters stay in the form the PCells take, strings such as
'2u' on the 10 nm grid. The rule values in tech.py are the kit's layout rules in nm. Port labels sit on
the text purpose (datatype 25) of the metal they name, where Magic reads them as ports.

The fingers of a row are oriented for the fewest PCell instances (a dynamic program over each
finger's two orientations, ties to source left), and among the common-centroid orders the one with
the fewest breaks is drawn, the first in sorted order on a tie, so the drawing is deterministic. A
matched group whose fingers cannot be shared evenly over its rows is drawn in one row. assembly.py
places the groups in x, the router gives each net one Metal2 track in a row's channel (left edge
first) and a Metal3 column to a net that joins several channels, a ring or an abutment edge, and
only then are the bands and rings placed in y, top down from the guard ring. A column's Via1 stack
ties into a ring's horizontal Metal1 at least 0.545 um inside the ring's ends (the side's Metal1
0.26 um, M1.b 0.18 um and half the stack's pad).

The placement goes to JSON (format thalamsize-layout-1, in nm: the top cell, the PCell instances with
their parameters, positions and transforms, every rectangle with its layer and net, the labels, pins
and the abutment box). draw_klayout.py imports nothing from thalamsize, so the klayout binary's own
interpreter runs it; where the binary is missing the same script runs under KLayout's Python module,
and tests/test_layout_draw.py draws one JSON both ways and requires an empty XOR on every layer.

Ports (labelled on metal in each top cell):

| cell | port | what it is |
|---|---|---|
| col_tile | VDD | column path supply |
| col_tile | VDDPH | photocircuit supply |
| col_tile | VSS | ground |
| col_tile | PD | photodiode node, where a bench's current source draws I_PH |
| col_tile | VBP | photoreceptor bias, from col_bias |
| col_tile | VTRNS | switch, on when low |
| col_tile | VGATE | link gate, on at 0 V |
| col_tile | XL, XR | this tile's XS node, joined to the left neighbour's link; the right neighbour's XS node |
| col_tile | SEL, SELB | output select, active high and active low |
| col_tile | BUS | column bus |
| col_tile | VREF | park level |
| col_bias | VDDPH, VSS | photocircuit supply, ground |
| col_bias | VBP | gate of the diode MBP2, to the VBP of 16 tiles |

col_tile's inner nets VC and VGMN3 are labelled too, for the benches' probes.

## Layout check (`make check-layout`)

signoff's drc and lvs see neither the guard ring nor the mirror dummies: the kit's rule deck asks
for no ring, and LVS drops a device whose gate, source and drain share a net, so a missing dummy
leaves the extracted netlist as it was. Nor does signoff's drc see a part of an n+ Activ shape
farther than LU.b's 20 um from every substrate tie while the rest of it is nearer: the kit's deck
marks only the shapes that do not touch the ties grown by 20 um, while the rule (SG13G2 layout
rules, section 7.2 Latch-up) is for any part of the n+ Activ. thalamsize/layout/check.py reads the
drawn GDS (what signoff signs, never the generator's JSON). It extracts the MOS fingers and nets
with klayout.db's LayoutToNetlist, using the layer derivations and MOS extraction of the kit's
KLayout LVS rule deck for sg13_hv_nmos and sg13_hv_pmos, with net names from the labels. It then
holds three rules:

- Guard ring: a closed ring of substrate tie (Activ under pSD, outside the n-wells, no gate poly) with
  every Activ shape of the cell inside it. Its Metal1 must be closed over it, and its contacts must run
  along its whole length: closed once each contact is grown by 0.5 um, so no gap between neighbours
  exceeds 1 um. Its Metal1 must be on the net labelled VSS. Where the tie does not close, the message
  says whether Activ alone would close (then pSD leaves the gap).
- Dummies: a current mirror is found by its structure: a diode-connected finger, and every finger of
  its kind on the same gate with a source or drain on the diode's other net (the rail); two fingers at
  least. In each row the mirror is drawn in, the nearest MOS beyond each end finger must be a dummy:
  the mirror's kind, the end finger's W and L, gate, source and drain on the rail, and its gate at most
  1 um from the end finger's (gate edge to gate edge). In the drawn rows a shared strip puts 0.38 um
  between gates and an Activ break 0.93 um. The mirrors found must be the schematic's, read from
  build/cells/col_tile.spice by the same rule. So a drawing that the extraction cannot read as the
  schematic fails, and a check that has found no mirror cannot pass.
- Latch-up: each part of the n+ Activ outside the n-wells (Activ under neither pSD nor nSD_block, as
  the kit's deck derives it) within 20 um of a substrate tie (Activ under pSD outside the n-wells).
  Both are cut into boxes, and the farthest point of each n+ box from the nearest tie box is found by
  halving the box, to within 1 nm (thalamsize/layout/latchup.py); a box past 20 um, or not shown
  within, is a finding with its farthest point and distance. n+ Activ with no tie in the cell is a
  finding, and a shape that is not rectilinear stops the check (exit 2). The clean line gives the
  farthest distance in the cell.

It prints one line per finding and exits 1 on any finding. It exits 2 on a missing or unreadable
GDS, a missing cell, a layer that the extraction needs and the cell lacks, or a missing schematic.
Each cell is checked against its own rendered schematic, build/cells/CELL.spice: `make check-layout`
runs it on col_tile, col_bias (`--cell col_bias`) and col_iv (`--cell col_iv`). The Substrate layer
and the two recognition layers of the kit's LVS deck that the generator never draws (nSD_block 7/21,
Recog_diode 99/31) are taken as empty where a drawing lacks them. Where several closed ptap rings
are found, the one that leaves the fewest Activ shapes outside is judged, the larger on a tie,
whatever the drawing's order. The 1 um dummy limit keeps the end finger in the neighbourhood the
inner fingers have. tests/test_layout_check.py also holds col_bias clean (2 mirrors in 6 rows),
without its four ptap1 PCells, and without the left dummy of its lowest nMOS row, and a copy whose
source sits on a resistor as part of its mirror. `make test` (and so CI) runs it after `make build`
and before `signoff run`.

Run C1: `make check-layout` on the tile of `make build`, 2026-12-22, at commit 2235e34 with this
change's working tree. It was clean and printed: 50 MOS inside one closed ptap ring at VSS, 2 mirrors
in 4 rows, each row with a dummy at both ends. By hand from design/column.sizes.toml:

- The 50 fingers are the 42 of the sized devices plus 8 dummies. The 42 are MP4A and MP4B with 10
  each, 2 each for MF1, MPD, MP2, MP3, MN1 and MN2, and 1 each for the other ten MOS.
- The pMOS mirror has 6 fingers (MPD, MP2, MP3 at nf = 2) and the nMOS mirror 4, each 1.5/3 um.
- On the drawn ring, the contacts close when grown by 0.15 um each side but not by 0.13 um, so the
  widest gap is between 0.26 and 0.3 um (at the corners where the four ptap1 PCells meet).

Run LU1: `make build check-layout` and `signoff run signoff/column.toml --only drc,lvs,pex` on the
working tree of the change that added the latch-up rule and col_iv's strip, 2026-12-24. check-layout
was clean on the three cells and gave the farthest n+ Activ from a substrate tie as 16.340 um in
col_tile, 12.710 um in col_bias and 8.140 um in col_iv; drc, lvs and pex passed on the three. On
col_iv as `make build` drew it at commit 224ff4f, before the strip, the kit's deck found no LU.b
violation, the same day: through `signoff run signoff/column.toml --only drc` (the three cells
passed) and through its run_drc.py, with the table latchup alone and with the full deck. On the
drawn cell with the strip taken out, the latch-up rule finds four n+ boxes of the load past 20 um,
the farthest at 22.037 um, the hand figure of the section "I/V converter: col_iv", part "Layout"
(tests/test_layout_iv.py::test_iv_without_its_strip).

tests/test_layout_check.py holds these figures, and device centres on their gates.

Rule cases on small drawn regions:
- A 1 nm cut in the ring's Activ, in its pSD alone and in its Metal1 alone.
- A contact gap of exactly 1 um (passes) and 1.01 um (fails).
- An Activ shape outside the ring, and a ring on another net.
- Two nested rings drawn in both orders; the outer one is judged.

Dummy cases on device lists:
- A missing dummy at either end.
- A dummy of L 2.99 um against 3 um, and one of W 1.51 um against 1.5 um.
- A dummy gate off the rail.
- A dummy at 1 um (passes) and 1.01 um (fails).
- The nearest device chosen in both list orders, and a dummy in the row below that does not count.

Cases on the drawn tile's GDS:
- With the four ptap1 PCells taken out, and with one side of the ring taken out.
- With the pMOS mirror's upper right dummy taken out: the finding names MP6, the MOS beside that end.
- A missing, garbled or cell-less GDS, a GDS without thick oxide, and a missing schematic: each stops
  the check, with exit status 2.

What it does not check: devices without Activ (poly resistors, MIM capacitors: col_tile has none);
a mirror whose diode is drawn in another cell; dummies of matched groups that are not mirrors (the
link MP4A/MP4B has none, by the floorplan); the n-wells' own n-tap rings (lvs sees their nets).

## Changes from the architecture's reference topology

- The horizontal link is two equal series pMOS, MP4A and MP4B, in one n-well tied to their middle
  node XM, not one pMOS with its well at its left XS terminal: the first link conducts unequally in
  the two directions and, with VGATE at VDD, forward-biases its right junction (tests/test_link_well.py;
  the second review of the plan, case 1). The planted fault link_w_div10 will keep one finger of each.
- Select and park are single nMOS (MSEL, gate SEL; MPRK, gate SELB): OUT sits near VREF = 1 V, where
  an nMOS with VDD on its gate conducts at every corner.
- The mirror's input diode is named MPD.

## Benches

`thalamsize netlist` renders each bench from its template under thalamsize/templates/benches/, the
sizes files and the [conditions] of the specification table. signoff supplies the models, the
temperature, the options (gmin 1e-15 S, DR-10) and the cells, and it replaces {vdd} with the
corner's supply. In the photo and switch benches col_bias gives VBP from a supply source of its own
(Vddb), so the current of the tile's VDDPH pin is the tile's alone. I_PH runs from iph_min to
iph_max at iph_points_per_decade (71 points at 10 a decade), drawn from PD to ground by the bench's
current source. The photodiode's capacitance is the dpantenna inside the cell. XR is tied to XL, as
at the end of an array, and VGATE is at 0 V (link on).

The bias, iv and iv_mc benches are described with their cells (sections "Photoreceptor bias:
col_bias" and "I/V converter: col_iv"), the edge, link and readout benches with the array (section
"Column array: col_array16"). The busload bench measures the tile's side of the iv bench's
bus capacitor: one extracted tile parked and two selected (at 1 pA and at 1 uA), each on a bus of
its own driven by an AC source at VREF, read at 10 MHz. It prints c_parked_ff, c_selected_dark_ff,
c_selected_bright_ff and c_bus_ff, 15 parked tiles plus the larger selected one, which the row
bus_load holds under the specification table's bus_cap.

### Photo bench

The switch is on (VTRNS at 0 V) and the tile is parked (SEL at 0 V, SELB at VDD, so OUT goes to
VREF). BUS is held at VREF. One operating point is solved at each sweep point.

| figure | unit | how it is formed |
|---|---|---|
| vc_slope_min_mv | mV/decade | least abs(V_C(10 I) - V_C(I)) over the whole decades from slope_from to slope_to |
| vc_slope_max_mv | mV/decade | greatest of the same |
| vc_monotonic | 1 = yes | 1 when every sweep step from slope_from to slope_to moves V_C the same way (a step of zero counts as neither way), else 0 |
| vc_<I>_v | V | V_C at each whole decade of I_PH (vc_100fa_v to vc_1ua_v) |
| idd_ph_na | nA | largest current from the VDDPH pin over the sweep (I_PH, MB1's bias current and leakage) |

### Switch bench

The tile is selected (SEL at VDD, SELB at 0 V). The source Vbus holds BUS at VREF, as the I/V
converter's virtual ground does, and VREF is a source of its own. At each sweep point one operating
point is solved with the switch on (VTRNS at 0 V) and one with it off (VTRNS at VDD). idd_on is read
where V_C is highest, so the bench does not assume the sense (the first such point when two are
equal). At each level of ton_levels one transient follows. VTRNS falls at 2 us over 10 ns, and the
run goes on 80 us past the edge (three times the t_on limit) with a largest step of 100 ns, about
850 time points and at least 820. The final value is the switch-on operating point at that I_PH.
V_GMN3 counts as settled only when it stays inside the band for the last 20 us of the run, so it
gives no figure when it leaves the band later than 60 us after the edge (still settling, or ringing
with its last point inside by chance).

The first pixel of a row is selected no sooner than t_on after VTRNS falls. t_on is measured from
the switch's off-state operating point, that is after a long off time. After a row of 260 us on and
1 ms off, t_on at 1 pA is longer than 26 us at tt_cold and ss_cold, as a deck of the tile showed
(not a bench of the project). The bench does not run that case.

| figure | unit | how it is formed |
|---|---|---|
| idd_on_ua | uA | current into the VDD pin with the switch on, at the sweep point of the highest V_C |
| idd_off_na | nA | current into the VDD pin plus abs(I(VREF)) plus abs(I(BUS)) with the switch off, largest over the sweep |
| gate_pass_err_mv | mV | largest abs(V_GMN3 - V_C) with the switch on over the sweep |
| t_on_<I>_us | us | at each level of ton_levels (t_on_1pa_us to t_on_50pa_us), the time from the start of the VTRNS fall until V_GMN3 stays within 5 mV (the gate_pass_err limit) of its final value, interpolated at the last crossing |
| t_on_us | us | greatest of the levels' figures, printed only when every level gave one |

The bias bench is in section "Photoreceptor bias: col_bias".

tests/test_bench_measures.py runs each rendered bench in ngspice as signoff does ({vdd} at 3.3 V, gmin
1e-15 S) on behavioural stand-ins of col_tile and col_bias (tests/cases/standin_photo.spice,
standin_switch.spice and stand-ins in the test itself). They hold only controlled sources, one R and
one C, and no device of the kit, with the inner nets the benches probe, so each case knows by hand
what the bench must print. The cases put a figure just past each limit, give unequal values in both
orders wherever a bench picks a worst, least or greatest, and remove an input so that the run must
fail. A bench whose probed net is missing still echoes figures made from vector()'s initial ramp
(vc_monotonic = 1, slopes of 10000 mV/decade); only ngspice's error line voids such a run, in
thalamsize.spice as under signoff.

## Device tables (build step 1)

`make tables` (thalamsize/tablegen.py) sweeps sg13_hv_nmos and sg13_hv_pmos in ngspice 45 at tt, ss,
ff, sf and fs of the kit's HV MOS corner library and at -40, 27 and 85 C, and writes 30 tables
(2 devices x 15 corner-temperature pairs) to build/tables/, never committed. thalamsize/tables.py
reads them; its module text gives the columns, their units and senses, and what it refuses.

The sweep (architecture section 2.1; DR-4 and DR-9 of "Design review of the plan"):

| axis | values |
|---|---|
| L (um) | nMOS 0.45, 0.6, 0.8, 1, 1.35, 2, 3, 4, 6, 8, 10; pMOS the same with 0.40 and 1.2 for 0.45 and 1.35 (the kit's minimum and the mirrors' DR-6 bound) |
| W, one finger (um) | 0.3, 0.5, 1, 2, 5: the kit's minimum to 5 um; a wider device is more fingers, and a request above 5 um is refused |
| abs(V_GS) (V) | 0 to 3.63 in 55 mV steps (67 points) |
| abs(V_DS) (V) | 0.05, 0.3, 1.0, 1.65, 2.0, 2.5, 2.97, 3.3, 3.63 |
| abs(V_BS) (V) | 0 to 3.3 in 0.3 V steps, 3.465, 3.63 (14 levels, no step over 0.3 V) |

Voltages and currents are source-referred magnitudes for both devices: the pMOS deck puts gate and
drain below the source and the bulk above it, and the table holds abs(I_D). I_D is the drain
terminal current (a 0 V source in each drain), so off-state junction leakage and GIDL are in it;
gm, gds, gmb and V_T are the PSP model's operating-point outputs. cgg/W is the whole gate
capacitance: PSP's own cgg output is the intrinsic part only (5.90 fF of 7.77 fF for an nMOS
2/1 um at abs(V_GS) 1.5 V, abs(V_DS) 1.65 V, abs(V_BS) 0.6 V, tt, 27 C: run TC1, the device alone
in ngspice with `show` of its operating point against the AC gate current of
tests/cases/single_device_op.sp, 2026-12-22), so the deck also saves the gate-source and gate-drain overlap outputs (cgsol,
cgdol, fringe included) and the gate-bulk overlap (lp_cgbov), and the table holds their sum. Where GIDL carries the drain
current (a pMOS with its gate near its source and a large abs(V_BS)), gm/ID is negative: GIDL falls
as abs(V_GS) rises. That is the model's figure, kept as it is.

One deck a table: every (L, W, abs(V_BS)) is an instance of its own (770 in the nMOS deck and in
the pMOS deck), sharing the gate and drain nodes; each V_DS level is a DC sweep of V_GS. The budget,
held in counts by thalamsize/tablegen.py before anything runs: 30 decks of at most 470,000 device
operating points each (the sweep has 464,310). Each deck runs in its own folder under
build/tables/runs/ beside a copy of the kit's .spiceinit, with gmin 1e-15 S stated in the deck
(DR-10), through spicelib's ngspice runner (without spicelib's default compatibility mode), at most
as many at once as the machine has cores. Any deck that fails, a short sweep, a missing trace or a
log line of an ngspice failure fails the whole build, and build/tables/.done is not written.

Findings on the way:

- One thread. ngspice 45 runs its device evaluation on two OpenMP threads unless the variable
  num_threads says otherwise, and OMP_NUM_THREADS=1 does not hold it. Run TH1 (2026-12-22,
  `ngspice -b` timed by the shell on a first form of the nMOS table deck, 858 instances and one DC
  sweep of 122 V_GS points, not committed): 3.4 s wall and 4.6 s of CPU with OMP_NUM_THREADS=1
  alone, and 4.0 s wall and 3.9 s of CPU with `set num_threads=1` in the deck or
  OMP_THREAD_LIMIT=1 in the environment. The table
  decks set num_threads=1; thalamsize.spice.run, the runner of the project's own test decks, now
  sets OMP_THREAD_LIMIT=1 as well.
- Reading the decks' output. Each deck writes ten binary raw files (one operating point for the
  gate-bulk overlap, then one a V_DS level) of up to 6,161 vectors. spicelib's raw-file reader,
  asked for one trace at a time, re-read the file for each and grew to 23 GB (the first build attempt,
  one nMOS deck of 5,149 traces, 2026-12-22, ended at 23 GB); asked for all at once it took 4.2 s
  a deck (cProfile of one deck's conversion, 2026-12-22) (its header is read a character at a time), 2 of the 11 core-minutes of the
  build. ngspice's text output (wrdata) read by pandas was tried next: ngspice took 40 s longer over
  the 30 decks to write it, and the total did not fall (661 against 651 core-seconds).
  thalamsize/rawfile.py reads the binary files with numpy (tests/test_rawfile.py: files that
  ngspice writes, and cut, padded, garbled, complex and two-plot files, which it refuses); the
  conversion of a deck to its CSV table now takes about 2 s, most of it writing the text.

Run times, `make tables` on this machine (8 cores, all 8 decks at once), each deck's ngspice time
and conversion time as thalamsize/tablegen.py prints them:

| run | what | date | wall | ngspice, 30 decks | conversion, 30 decks | core-minutes |
|---|---|---|---|---|---|---|
| TB1 | `make tables`, gate capacitance from PSP's cgg alone (the first build) | 2026-12-22 | 73 s | (not split) | (not split) | 8.8 |
| TB2 | `make tables` with the whole gate capacitance, spicelib's raw reader | 2026-12-22 | 90 s | 491 s | 158 s | 10.9 |
| TB3 | as TB2, ngspice's wrdata text read by pandas | 2026-12-22 | 91 s | 531 s | 129 s | 11.0 |
| TB4 | as TB2, binary raw files read by thalamsize/rawfile.py (the committed generator) | 2026-12-22 | 81 s | 512 s | 67 s | 9.7 |
| CI4 | `.ci/run` on a clean clone, commit fa835f8 | 2026-12-22 | 74 s | 471 s | 61 s | 8.9 |
| CI7 | `.ci/run` on a clean clone, commit d385187 | 2026-12-22 | 85 s | 558 s | 73 s | 10.5 |

The target is under 10 core-minutes; TB4 is the build that `make tables` runs. A deck takes
16 to 18 s of ngspice alone and 15 to 25 s with all eight cores busy (TB4). The same generator in
the clean-clone CI runs took 8.9 core-minutes (run CI4, commit fa835f8) and 10.5 (run CI7, commit
d385187, 631 s: 558 s of ngspice, 73 s of conversion): with eight decks at once the per-deck time
moves with the load on the machine, and the target is met on average, not in every run. A coarser
V_GS step was weighed and not taken: with every other V_GS point dropped (110 mV), the interpolated
tables miss the dropped points by up to 8.9 % in ID/W (nMOS, tt, 27 C, near threshold at a large
abs(V_BS)), so a step much above 55 mV costs accuracy where the equation layer needs it. On a 2-core machine the
build would take about 5 minutes of wall time (an estimate from the same per-deck times, not run).
The tables take 1.2 GB of disk in build/tables; the loader reads one in 0.3 s.

### Interpolation and its errors

The loader interpolates on the grid, never beyond it: linear in 1/W and in V_DS; in ln(L), V_GS
and V_BS the mean of the two quadratics through each interval's nodes and the next node on either
side. ID/W goes in its logarithm, and along V_DS it follows the cubic Hermite curve whose slope at
each node is the table's gds/ID (added with the equation layer; section "Equation layer" says why
and what it moved). The figures below are of the straight-line rule along V_DS, except where that
section gives the new ones. Each choice was held against the device alone in ngspice (tt,
27 C, tests/cases/single_device_op.sp, gm from a +-2 mV central difference of the drain current),
on the tables of run TB1 and then TB4, whose ID/W and gm/ID columns are the same:

- Straight lines along V_BS put the pMOS at L 4 um, W 2 um, abs(V_GS) 1.21 V, abs(V_BS) 1.0 V 4.8 %
  low in ID/W and 3.4 % high in gm/ID, and 5.9 % low at W 3 um, L 5 um; a square-root coordinate
  for V_BS (body-effect style) did worse (5.6 to 6.0 %). The quadratic rule reads 0.5 % and 0.7 %.
- Straight lines along ln(L) put two weak-inversion points between the shortest lengths 10 % and
  11 % high in ID/W (nMOS 0.7/0.7 um at abs(V_GS) 0.35 V; pMOS 0.4/0.5 um at 0.45 V); the quadratic
  rule reads -1.0 % and +3.9 %. A quadratic along W did worse than the straight line (+6.5 % against
  +0.3 % at nMOS W 0.7 um) and is not used.

With the committed rule, at the sixteen points compared (four in strong or moderate inversion with
every coordinate off the grid, eight in weak inversion, four more with L, W or V_GS off the grid)
the ID/W errors lie between -2.8 % and +3.9 % and the gm/ID errors under 2.4 %. tests/test_tables.py
holds one point of each device with V_GS off the grid within 1 % (every column), four all-off-grid
points in moderate and strong inversion within 3 %, and eight weak-inversion points within 3 %; of
those, the pMOS 0.4/0.5 um point (between the two narrowest widths and the two shortest lengths,
ID/W 3.9 % high) fails and stands as a listed miss, miss:tables:weak_inversion_narrow_short in
signoff/pending: in weak inversion 3.9 % of current is 1 mV of V_GS. One off-state point (pMOS
1.5/1.5 um, abs(V_GS) 0.7 V, abs(V_BS) 3.5 V, where GIDL carries 3.7 fA; TB1 tables, linear rule
along L) read 1.4 % off in ID/W and 2.4 % in gm/ID, whose difference quotient is negative there too
(-0.105 /V against the table's -0.108 /V).

DR-9 holds in the tables (run TB4): at L 1 um, abs(V_GS) 1.0 V, abs(V_DS) 1.65 V, V_BS 0, ID/W at W 0.5 um is
1.27 times that at 5 um for the nMOS and 1.19 times for the pMOS.

### Checks against the process specification and a second simulation

Hand calculation (tests/test_tables.py, tt, 27 C). The kit's process specification (SG13G2 process
specification, HV MOS tables, "Sub Threshold Slope", measurement A.e: abs(V_DS) = 0.1 V, V_BS = 0,
between J_SS1 and J_SS2 times W/L) gives 84 mV/decade for the HV nMOS (10 x 0.45 um, 0.5 and 5 nA)
and -92 mV/decade for the HV pMOS (10 x 0.4 um, 0.1 and 1 nA). In weak inversion
gm/ID = 1 / (n kT/q) with n = S / (ln(10) kT/q): n = 1.41 and 1.55, gm/ID = 27.4 /V and 25.0 /V. The
pMOS figure is negative because V_GS falls as abs(I_D) rises; the table holds magnitudes, so its
abs(V_GS) rises with abs(I_D) and its gm/ID is positive, and the test states and checks both senses.
From the tables of run TB4 (W 5 um, one half of the specification's 10 um device; V_DS 0.1 V between
the swept 0.05 and 0.3 V):

| device | slope between the two currents (mV/decade) | specification | gm/ID at their geometric mean (1/V) | hand 1/(n kT/q) | error |
|---|---|---|---|---|---|
| sg13_hv_nmos | 82.3 | 84 | 28.1 | 27.4 | +2.5 % |
| sg13_hv_pmos | -88.5 | -92 | 26.1 | 25.0 | +4.2 % |

The test allows 10 %: a factor of 2 or a swapped sense fails.

The same process specification gives the long-channel threshold (A.a2: abs(V_DS) 0.1 V, extrapolated
from the steepest slope, less V_DS / 2) as 0.69 V (nMOS, 10 x 10 um) and -0.70 V (pMOS), and the
saturation current at abs(V_GS) = abs(V_DS) = 3.3 V (A.b2) as 560 uA/um (nMOS, 10 x 0.45 um) and
-240 uA/um (pMOS, 10 x 0.4 um). The threshold extrapolated the same way from the tables' ID/W and
gm/ID (L 10 um, W 5 um) is 0.696 V and 0.702 V (+0.9 % and +0.3 %; test limit 5 %); the tables'
V_T column, the model's own threshold and not an extrapolated one, reads 0.558 V and 0.686 V there
(-19 % and -2 %; test limit 25 %, which still fails a factor of 2 or a sign); the saturation
current reads 548 and 238 uA/um (-2.2 % and -0.8 %; limit 15 %).

Second simulation: every output at one strong-inversion point of each device (L 1 um, W 2 um nMOS
and 1 um pMOS, abs(V_GS) 1.5 V off the grid, abs(V_DS) 1.65 V, abs(V_BS) 0.6 V) against the device
alone in ngspice (tests/cases/single_device_op.sp): gm, gds and gmb as central differences of the
drain current, the gate capacitance from the AC gate current at 1 MHz. Test limit 1 %; found on the
tables of run TB4 (below):

| device | ID/W | gm/ID | gds/ID | gmb/ID | cgg/W |
|---|---|---|---|---|---|
| sg13_hv_nmos | 31.4 uA/um, -0.001 % | 2.682 /V, +0.001 % | 0.0371 /V, -0.009 % | 0.595 /V, -0.002 % | 3.885 fF/um, 0.000 % |
| sg13_hv_pmos | 5.69 uA/um, -0.001 % | 3.238 /V, +0.001 % | 0.00911 /V, -0.007 % | 1.310 /V, -0.005 % | 3.616 fF/um, 0.000 % |

The plot of gm/ID against ID/W for each L at tt and 27 C (W 1 um, abs(V_DS) 1.65 V, V_BS 0), one
panel a device, is written by `make tables` to build/tables/gmid_tt_27.png; docs/gmid_tt_27.png is a
smaller copy written by `make figures`. The weak-inversion plateau sits at about 28 /V (nMOS) and
25 /V (pMOS), the figures of the hand calculation above.

## Equation layer (build step 2, first half)

thalamsize/equations predicts col_tile's figures at each corner of the specification from the device
tables, the committed sizes, the specification table and the kit's mismatch files; no figure of the
reference paper is used. Runs named here:

| run | command (from the project's root) | what | date |
|---|---|---|---|
| CI11 | `.ci/run` on a clean clone of commit e340252, empty HOME, 8 cores | signoff run whole on the extracted tile, with the benches' post script; `thalamsize agree` read its runs | 2026-12-22 |
| PR1 | `python -m thalamsize predict --jobs 8` in the same clone after CI11 (the tables CI11 built) | every prediction at every corner | 2026-12-22 |
| IN1 | a scratch script at tt, 27 C: the tables under the straight-line and the Hermite rule along V_DS (and the old and new inverse) against the col_tile operating-point deck (tests/cases/col_tile_op.sp, each mirror device's current) and the single-device points of tests/test_tables.py (tests/cases/single_device_op.sp) | the figures of "Two changes to the tables' interpolation" | 2026-12-22 |
| EQ1 | the comparisons of tests/test_equations.py, tests/test_mismatch.py and tests/test_link_equations.py at commit e340252, printed by a scratch script running the same decks with the same inputs | the figures of the comparisons below | 2026-12-22 |

### The equations

- Log law (photo.py). V_C = V_PD + V_GS,MF1(I_PH): V_PD is MA1's V_GS at MB1's current (col_bias's
  diode MBP2, of MB1's size, at the tile's bias, copied by MB1 at its own V_SD = VDD - V_C), V_GS,MF1 is read
  from the tables at I_PH, MF1's L and finger width, V_DS = VDD - V_PD and V_SB = V_PD; a bracketed
  root solve closes the loop (MB1's current and MA1's V_DS depend on V_C). Each decade's slope is the
  difference of two such V_C. The top decade (10 to 100 nA) comes out steeper than the others at every
  corner (75.3 against 74.0 to 74.7 mV/decade at tt, run PR1): MF1's gm/ID falls from 30.6 to 29.2 /V
  there, the approach to moderate inversion.
- Supply (supply.py). MN3 at V_GS = V_C of the top of the sweep (the sweep's highest V_C, checked to
  be above the decade below) and V_DS = VDD - V_SG,MPD(I_MN3), a fixed point; MP2 at V_SD = VDD - V_XS
  with V_XS the diode MN1's voltage at I_MP2 (another fixed point), MP3 at VDD - VREF, MN2 at VREF.
  idd_on = I_MPD + I_MP2 + I_MP3. The flat-field output I_MP3 - I_MN2 is the mirrors' systematic
  error.
- Pelgrom (mismatch.py). The kit's parameter file of the HV MOS mismatch section gives, per device
  kind, the threshold, mobility, width and length terms; the model file applies the first two over
  sqrt(m l w) and the last two as absolute sigmas. The module reads the four numbers at run time and
  refuses a model file whose formulas differ. A device's current sigma is gm/ID x sigma(V_T) with the
  three other terms in quadrature; a mirror's is the output's and the diode's (scaled by the gm/ID
  ratio) in quadrature. A flat pixel's output sigma is MP2's and MP3's own terms and the MN1/MN2
  mirror's: MPD's, MN3's and the photoreceptor's errors move both copies alike and cancel. That
  holds for a pixel alone. In the array the link carries part of each pixel's MP2 current to its
  neighbours, so those errors no longer cancel, and the Monte Carlo rows are predicted through the
  ladder instead (section "Monte Carlo of the flat outputs").
- Link and ladder (link.py). The pair's conductance at V_DS -> 0 is each device's source
  transconductance gm + gmb + gds, read at the tables' V_DS = 0.05 V with the well at XM = V_XS
  (V_BS = 0), the two in series; the method is refused where that sum moves more than 5 % between
  V_DS 0.05 and 0.3 V. The 16-pixel ladder is solved by Newton's method with MP2 and MN1 nonlinear
  at each node and each link linearised at its mean level (a finite step forward-biases the upper
  device's source against the well, which the tables do not hold); a step above 0.1 V across a link
  is refused, because against ngspice the linearised pair read 7.3 % off at 100 mV and up to 2.3
  times off at 200 mV. The edge ratio follows the architecture's figure (section "Figures").
- Bias cell (bias.py). Section "Photoreceptor bias: col_bias".
- `post` (post.py), after each photo, switch and bias run: slope_pred_err_pct (the largest of the four
  judged decades' errors, each decade's predicted signed slope against the run's) and
  idd_pred_err_pct, with the predicted figures; the corner is held to the specification's (name,
  process, supply, temperature) and a missing table, run.log or figure prints no figure and exits 2.
  It computes the prediction for the run's corner itself instead of reading build/sizes/predicted.json
  (the architecture, section "Figures"), so the figure always follows the sizes and the tables of
  the tree that signoff runs in, a planted fault's copy included; `thalamsize predict` writes that
  file for reading. The photo and switch runs are predicted at the bias that col_bias is predicted to
  give at the run's corner. The figures each mode prints:

| mode | figures printed |
|---|---|
| photo | slope_pred_<I>_mv and slope_err_<I>_pct of each judged decade, vc_pred_<I>_v, slope_pred_err_pct |
| switch | idd_on_pred_ua, vc_max_pred_v, i_mn3_pred_ua, mirror_copies_pred, idd_pred_err_pct |
| bias | ibias_pred_na, iref_pred_na, vbp_pred_v, rb_pred_mohm, ibias_pred_err_pct |

### The kit's mismatch as mismatch.py reads it

The kit's high-voltage MOS library draws four local variations per instance when a corner's
`mos_<corner>_mismatch` section of cornerMOShv.lib is used. Its parameter file,
sg13g2_moshv_mismatch.lib, holds for each of nMOS and pMOS sg13g2_hv_<kind>_delvto_mm (threshold
shift, V um), _factuo_mm (mobility factor, um), _dw_mm and _dl_mm (width and length, m). Its model
file, sg13g2_moshv_mod_mismatch.lib, applies them in the subcircuit sg13_hv_<kind> to every
instance:

    delvto = agauss(0, delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))
    factuo = agauss(1, factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))
    w      = agauss(w, dw_mm, (mm_ok != 1 ? 0 : 1))
    l      = agauss(l, dl_mm, (mm_ok != 1 ? 0 : 1))

with w and l in metres (the netlist sets w to the total width, finger width times ng, and every
device has m = 1), so m*l*w*1e12 is the gate area in um^2. ngspice's agauss(nominal, abs_variation,
sigma) is nominal + abs_variation/sigma * N(0, 1) (ngspice's example deck "agauss test": nom +
avar/sig * sgauss(0)), so with mm_ok = 1, the subcircuit's default, each abs_variation is one
standard deviation. 2000 draws of the kit's tt mismatch section, read back from the PSP instances of
an nMOS of 3/3 um, gave sigma(delvto) 2.31 mV against the formula's 7 mV / sqrt(9) = 2.33 mV,
sigma(factuo) 1.67e-3 (1.67e-3), sigma(w) and sigma(l) 2.94 and 2.97 nm (3 nm), and no correlation
with a second instance; that comparison was not recorded as a run, and
tests/test_mismatch.py repeats it with 500 draws of an nMOS and a pMOS. kit_mismatch() reads the
four parameters at run time and refuses a model file whose formulas differ from these four lines,
so a kit that changed its scaling cannot pass silently.

### Link and ladder: the method and its comparisons

In the cell, pixel i's node XS (pin XL) receives MP2's copy of MN3's current and sinks it into the
diode MN1; MN2 (gate XS, drain OUT at VREF) copies MN1's current and MP3 (gate GP) MN3's, so the
pixel's output current is I_MP3 - I_MN2. The link runs from XS_i through MP4A to XM_i and through
MP4B to XS_(i+1) (pin XR), both pMOS with their gate at VGATE = 0 V in one n-well tied to XM_i; in
the array 16 pixels have 15 links.

- Pair conductance (pair_conductance). With XL and XR both at v_xs the well sits at v_xs too, so
  V_SG = v_xs, V_BS = 0 and V_DS -> 0. The tables start at V_DS = 0.05 V, where I_D / V_DS is not
  the conductance (in weak inversion I(0.05 V) / 0.05 V reads about half of it). I_D depends on
  voltage differences only, so the source transconductance is gm + gmb + gds of the source-referred
  tables; in the forward/reverse form I_D = F(V_G, V_S) - F(V_G, V_D) it is F's slope at the source,
  independent of V_D, and the channel's conductance at V_DS = 0 is the same slope at the drain. So
  g_channel(V_DS -> 0) = gm + gmb + gds at V_DS = 0.05 V. The assumption that it does not move with
  V_D is held on the table: the figure at V_DS = 0.3 V must lie within FLAT_LIMIT (5 %) of the one
  at 0.05 V, or the conductance is refused. The pair is the series sum g_A g_B / (g_A + g_B).
  Against the pair alone in ngspice (tests/cases/link_pair.sp, XL and XR at v_xs +- 2 mV in both
  orders) the method read 0.07 % to 0.7 % low at tt 27 C, ss -40 C and ff 85 C at MN1's diode
  voltage at 0.2 and 1 uA, with 10 fingers and with one; gm + gmb at V_DS = 1 V read 0.5 % to
  1.1 % low (tests/test_link_equations.py::test_pair_conductance_against_ngspice holds tt and
  ss_cold).
- Ladder (solve_array). The tables hold V_BS >= 0 only, and a link across a finite step
  forward-biases its upper device's source against the well, so each link is linearised: its
  current is g_pair at the mean of its two XS levels times their difference, g_pair re-evaluated as
  the levels move, with MP2 and MN1 nonlinear at each node. Against the pair in ngspice at v_xs +-
  half a step, at the 11 corners and MN1's diode voltage at 0.2, 1 and 2 uA, the current across a
  step read within 0.4 % of the linearisation at 25 mV, 2 % at 50 mV, 4.1 % at 75 mV and 7.3 % at
  100 mV, except at fs -40 C at 0.64 V (8.2 % and 20 %, weak inversion), and up to 2.3 times off at
  200 mV; so a step above STEP_LIMIT (0.1 V) is refused. The nodes are solved together by Newton's
  method on the tridiagonal Jacobian (ladder_jacobian; the tables' gm and gds and the link
  conductance's slope by a central difference), at most LIMIT steps, each held to MAX_STEP.
- Against the 16-pixel ladder alone in ngspice (tests/cases/ladder16.sp: MP2, MN1, MP3, MN2 and the
  links, each half's GP at the MPD V_SG the tables give for MN3's current at V_C of 1 pA and of
  10 pA, 100 pA or 1 uA), at the 11 corners with 10 link fingers and with one, where the solver did
  not refuse: the edge peak within 4.4 % at 10 and 100 pA and 2 % at 1 uA; the largest flat
  deviation read 1 % to 8 % low at 10 and 100 pA and up to 12 % low at 1 uA, so the edge ratio read
  1 % to 7 % high at 10 and 100 pA and up to 16 % high at 1 uA.

These comparisons were made when the link module was written and were not recorded as runs, except
the one at tt that tests/test_link_equations.py::test_edge_100p_against_ngspice_ladder repeats.

### Two changes to the tables' interpolation

Both were found when the mirrors' flat-field error first came out of the equations twice the
ngspice figure (tt, 1 pA: -10.3 nA predicted, -5.5 nA in the col_tile operating-point deck). The
figures of this subsection are run IN1's.

- `vgs_for` inverted a straight line in ln(ID/W) between the V_GS nodes, while `at` serves the mean
  of two quadratics there: the V_GS it returned gave back a current up to 2 % off in moderate
  inversion (MPD at 0.23 uA), and a mirror's ratio is the ratio of two such currents. It now solves
  the same interpolant that `at` serves (a bracketed root inside the node interval).
  tests/test_tables.py::test_vgs_for_is_the_inverse_of_at fails on the old rule and passes now.
- Along V_DS, ln(ID/W) was a straight line between nodes, across the saturation knee between 0.3
  and 1.0 V where a diode-connected mirror device sits (MPD at 0.75 V, MN1 at 0.61 V at tt, 1 pA). It
  is now the cubic Hermite curve with each node's slope the table's own gds/ID. The flat-field error
  at tt, 1 pA moved from -6.7 nA (straight line, after the first change) to -5.3 nA, against -5.5 nA
  in ngspice; the pMOS copy ratios MP2/MPD and MP3/MPD from 1.0067 and 1.0057 to 1.0059 and 1.0050
  (ngspice 1.0060 and 1.0052). Of the sixteen single-device points of "Interpolation and its
  errors", the two with V_DS off the grid in moderate inversion moved from -2.43 % to -0.10 % (nMOS
  0.7/0.7 um, V_DS 0.7 V) and from -0.89 % to -0.52 % (pMOS); the others by at most 0.11 %.

### Predicted beside simulated on the extracted tile

Run CI11, each corner's photo and switch run on the netlist that signoff extracts, as `thalamsize
agree` prints it:

| corner | slope predicted (mV/dec) | slope simulated (mV/dec) | slope_pred_err_pct | idd_on predicted (uA) | idd_on simulated (uA) | idd_pred_err_pct |
|---|---|---|---|---|---|---|
| tt | 74.02 to 75.29 | 74.14 to 75.29 | 0.16 | 4.654 | 4.652 | 0.05 |
| tt_cold | 56.56 to 57.84 | 56.70 to 57.75 | 0.26 | 6.928 | 6.913 | 0.22 |
| tt_hot | 89.88 to 91.42 | 90.07 to 91.29 | 0.21 | 3.163 | 3.164 | 0.03 |
| ss_cold | 56.66 to 58.25 | 56.89 to 58.07 | 0.41 | 7.685 | 7.664 | 0.27 |
| ss_hot | 90.04 to 91.50 | 90.20 to 91.48 | 0.21 | 3.577 | 3.576 | 0.03 |
| ff_cold | 56.34 to 57.64 | 56.55 to 57.45 | 0.37 | 6.135 | 6.124 | 0.18 |
| ff_hot | 89.84 to 91.41 | 89.99 to 91.34 | 0.16 | 2.738 | 2.741 | 0.13 |
| sf_cold | 56.59 to 58.07 | 56.79 to 57.88 | 0.35 | 7.293 | 7.276 | 0.23 |
| sf_hot | 89.97 to 91.53 | 90.13 to 91.31 | 0.25 | 3.363 | 3.363 | 0.02 |
| fs_cold | 56.58 to 57.67 | 56.63 to 57.63 | 0.09 | 6.536 | 6.530 | 0.09 |
| fs_hot | 89.89 to 91.38 | 90.03 to 91.31 | 0.16 | 2.957 | 2.956 | 0.04 |

Worst: slope_pred_err_pct 0.41 % (ss_cold), idd_pred_err_pct 0.27 % (ss_cold); limit 20 % each (slope_agree, idd_agree).

slope_agree and idd_agree pass at all 11 corners; the worst errors are under half a per cent, against
the 20 % limit and the 5 % aim. Before the two interpolation changes the same post script gave 1.79 %
and 1.55 % on the schematic (signoff sim, all corners).

### ngspice's transient-op fallback

When ngspice 45's DC solver fails (plain Newton, gmin stepping, source stepping) it starts a
transient op on its own, prints two Notes and no Error, and exits 0. thalamsize.spice.run counted
such a run as a success; it now refuses it (tests/cases/transient_op_fallback.sp, a gate with no DC
path). signoff's bench runner judges such a run's figures: in run CI11 the planted fault
no_pulldown's switch run at ss_cold (MN6 gone, so V_GMN3 has no DC path with the switch off) reached
its operating point that way and its idd_off_na = 7181.75 was judged (the fault is caught all the
same). That is the row tool:transient_op of signoff/pending; `make check-op`, after signoff run in
`make test`, reads every clean bench run signoff left and fails on the fallback (22 runs read in
CI11, none with it).

### Comparisons that signoff does not re-simulate

Run EQ1, each a test:

| figure | prediction | second simulation or hand sum | error | test |
|---|---|---|---|---|
| V_C slope, 100 pA to 1 nA, tt | 74.32 mV/decade, rising | n kT/q ln 10 by hand with n at V_SB = V_PD 0.572 V: 72.81 mV/decade | +2.1 % | test_equations.py::test_slope_against_n_ut_ln10_by_hand (10 %) |
| supply current at 1 uA, tt | 4.654 uA | col_tile operating point (tests/cases/col_tile_op.sp): 4.652 uA | +0.05 % | test_equations.py::test_idd_on_against_a_second_simulation (3 %) |
| flat-field output current at 1 pA, tt | -5.32 nA | the same deck, the current into BUS: -5.53 nA | -3.8 % | test_equations.py::test_flat_field_error_against_a_second_simulation (25 %) |
| sigma of I_MN2/I_MN1 at 0.2 uA, tt | 6.045 % | Monte Carlo of the pair (tests/cases/mirror_mc.sp, seed 1, 1000 samples): 6.228 % | -2.9 % | test_mismatch.py (20 %) |
| the same at 1 uA | 3.601 % | 3.668 % | -1.8 % | test_mismatch.py (20 %) |
| sigma of a flat pixel's output at 1 pA, tt | 14.94 nA | Monte Carlo of the whole tile (tests/cases/col_tile_mc.sp, seed 5, 300 samples): 15.19 nA | -1.7 % | test_equations.py::test_flat_sigma_against_a_tile_monte_carlo (20 %) |
| link pair conductance, tt, V_XS 0.603 V (MN1 at 0.2 uA) | 1125.6 nS | the pair alone (tests/cases/link_pair.sp), XL and XR 2 mV apart both ways: 1128.0 nS | -0.21 % | test_link_equations.py (5 %; also 1 uA and ss_cold: -0.13 %, -0.72 %, -0.12 %; one finger the same) |
| edge peak, 100 pA on 1 pA, tt | 57.78 nA | the 16-pixel ladder alone (tests/cases/ladder16.sp): 58.13 nA | -0.6 % | test_link_equations.py (5 %) |
| edge ratio, the same | 6.18 | 5.84 | +5.8 % | test_link_equations.py (20 %) |
| edge ratio, link W/10 | 1.56 | 1.48 | +5.4 % | test_link_equations.py (20 %) |

The ladder deck drives each half's mirror gate from an ideal source at the MPD voltage the tables
give; the photoreceptors and MN3 are not in it. The edge ratio reads high because the largest flat
deviation, a difference of two mirror currents, reads 6 % low (9.35 against 9.95 nA).

### Predictions at every corner (run PR1)

Printed by `thalamsize predict` (flat figures at the 1 pA background; sigma columns at the typical
mismatch of the kit at each corner's bias; mc_flat_* is the flat output's sigma over the 100 pA edge
peak, in the dark and bright halves; the edge ratios with the drawn link and with one finger of each
of MP4A and MP4B):

| corner | slope per decade (mV) | V_C max (V) | idd_on (uA) | copies | flat I_out dark (nA) | flat / I_MN3 | sigma MN1/MN2 dark (%) | sigma MPD/MP3 dark (%) | sigma flat dark (nA) | mc_flat_dark | mc_flat_bright |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 74.7, 74.3, 74.0, 75.3 | 1.342 | 4.654 | 3.008 | -5.32 | -2.34% | 5.83 | 2.68 | 14.94 | 0.26 | 0.45 |
| tt_cold | 56.9, 56.8, 56.6, 57.8 | 1.455 | 6.928 | 3.007 | -10.85 | -1.66% | 4.73 | 2.12 | 34.42 | 0.40 | 0.53 |
| tt_hot | 91.4, 90.6, 89.9, 91.1 | 1.225 | 3.163 | 3.007 | -1.39 | -2.45% | 6.67 | 3.36 | 4.35 | 0.12 | 0.37 |
| ss_cold | 57.0, 56.9, 56.7, 58.2 | 1.564 | 7.685 | 3.005 | -9.46 | -1.17% | 4.28 | 1.89 | 38.38 | 0.42 | 0.55 |
| ss_hot | 91.5, 90.6, 90.0, 91.5 | 1.332 | 3.577 | 3.006 | -2.05 | -2.19% | 6.11 | 2.95 | 6.52 | 0.15 | 0.37 |
| ff_cold | 56.8, 56.6, 56.3, 57.6 | 1.342 | 6.135 | 3.009 | -11.57 | -2.31% | 5.29 | 2.40 | 29.93 | 0.38 | 0.53 |
| ff_hot | 91.4, 90.5, 89.8, 90.9 | 1.113 | 2.738 | 3.009 | -0.78 | -2.71% | 7.21 | 3.80 | 2.43 | 0.09 | 0.38 |
| sf_cold | 57.0, 56.8, 56.6, 58.1 | 1.508 | 7.293 | 3.007 | -10.23 | -1.41% | 4.50 | 2.05 | 36.47 | 0.32 | 0.43 |
| sf_hot | 91.5, 90.6, 90.0, 91.3 | 1.277 | 3.363 | 3.007 | -1.70 | -2.33% | 6.40 | 3.21 | 5.37 | 0.11 | 0.28 |
| fs_cold | 56.8, 56.7, 56.6, 57.7 | 1.399 | 6.536 | 3.007 | -11.35 | -1.97% | 5.00 | 2.20 | 32.12 | 0.63 | 0.86 |
| fs_hot | 91.4, 90.5, 89.9, 91.0 | 1.170 | 2.957 | 3.008 | -1.06 | -2.54% | 6.95 | 3.52 | 3.35 | 0.18 | 0.61 |

| corner | V_XS dark (V) | g link dark (nS) | g MN1 dark (nS) | space constant (px) | edge ratio 10pa | edge ratio 100pa | edge ratio 1ua | 10pa, link W/10 | 100pa, link W/10 | 1ua, link W/10 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.610 | 1284 | 4042 | 0.63 | 3.76 | 6.19 | 15.41 | 1.25 | 1.56 | refused |
| tt_cold | 0.728 | 3185 | 9457 | 0.64 | 3.63 | 6.08 | 12.80 | 1.39 | 1.86 | refused |
| tt_hot | 0.475 | 457 | 1150 | 0.69 | 4.90 | 6.84 | 15.73 | 1.28 | 1.48 | refused |
| ss_cold | 0.791 | 3583 | 10600 | 0.64 | 4.18 | 6.94 | 13.63 | 1.58 | 2.30 | refused |
| ss_hot | 0.545 | 629 | 1742 | 0.66 | 4.99 | 7.54 | 16.22 | 1.35 | 1.67 | refused |
| ff_cold | 0.662 | 2606 | 8165 | 0.63 | 3.05 | 5.13 | 12.55 | 1.24 | 1.53 | refused |
| ff_hot | 0.397 | 275 | 634 | 0.71 | 4.88 | 6.19 | 13.11 | 1.21 | 1.29 | refused |
| sf_cold | 0.759 | 6716 | 10011 | 0.87 | 3.86 | 5.45 | 8.10 | 1.92 | 2.88 | 9.00 |
| sf_hot | 0.510 | 1224 | 1424 | 0.97 | 5.22 | 6.54 | 8.11 | 2.06 | 2.62 | refused |
| fs_cold | 0.695 | 936 | 8828 | 0.41 | 2.15 | 3.55 | 14.02 | 1.04 | 1.15 | refused |
| fs_hot | 0.437 | 140 | 885 | 0.47 | 2.98 | 3.93 | refused | 0.76 | 0.73 | refused |

Refused (the edge ratio is not predicted there):

- tt, 1ua_fault: link 7-8: an XS step of -134.4 mV, over the 100 mV to which the linearised link was measured
- tt_cold, 1ua_fault: link 7-8: an XS step of -101.8 mV, over the 100 mV to which the linearised link was measured
- tt_hot, 1ua_fault: link 7-8: an XS step of -171.7 mV, over the 100 mV to which the linearised link was measured
- ss_cold, 1ua_fault: link 7-8: an XS step of -101.1 mV, over the 100 mV to which the linearised link was measured
- ss_hot, 1ua_fault: link 7-8: an XS step of -168.4 mV, over the 100 mV to which the linearised link was measured
- ff_cold, 1ua_fault: link 7-8: an XS step of -102.9 mV, over the 100 mV to which the linearised link was measured
- ff_hot, 1ua_fault: link 7-8: an XS step of -175.8 mV, over the 100 mV to which the linearised link was measured
- sf_hot, 1ua_fault: link 7-8: an XS step of -157.8 mV, over the 100 mV to which the linearised link was measured
- fs_cold, 1ua_fault: link 7-8: an XS step of -107.2 mV, over the 100 mV to which the linearised link was measured
- fs_hot, 1ua_drawn: link 7-8: an XS step of -114.7 mV, over the 100 mV to which the linearised link was measured
- fs_hot, 1ua_fault: link 7-8: an XS step of -188.7 mV, over the 100 mV to which the linearised link was measured

What the predictions say about the rows of col_array16, which no bench measures yet:

- The flat floor of the edge ratio is the mirrors' systematic offset, not the link's tail. MN1 sits
  at V_DS = V_XS (0.40 to 0.79 V in the dark) and MN2 at VREF = 1 V, so MN2 copies 1.1 to 2.4 %
  more than MN1 carries; the dark flat output is -0.8 to -11.6 nA, -1.2 % to -2.7 % of MN3's current.
- edge_ratio_100p (at least 4) is predicted met at 9 corners and missed at fs_cold (3.55) and
  fs_hot (3.93): at fs the pMOS link is weakest against MN1 (space constant 0.41 and 0.47 pixel
  against 0.63 to 0.97 elsewhere), so the edge peak shrinks while the offset stays. edge_ratio_10p
  (a stretch row) is predicted missed at 6 corners. The solver step has these as inputs.
- DR-5: with the link's W cut by 10 (one finger of each of MP4A and MP4B) the predicted
  edge_ratio_100p is 0.73 to 2.88 at all 11 corners, so the planted fault link_w_div10 would fail
  that row: the offset that sets the floor does not follow the link, which is the case DR-5 names.
  The 1 uA step with one finger is refused at 10 corners (an XS step of 101 to 189 mV across the
  boundary link, over the 100 mV the linearised link was measured to), and with the drawn link at
  fs_hot (115 mV).
- The Monte Carlo rows (at most 0.2, at the typical corner) are predicted missed at tt: the flat
  output's sigma over the 100 pA edge peak is 0.26 in the dark and 0.45 in the bright half, without
  the link's sharing of MN1's error. The MN1/MN2 mirror carries most of it (13.6 of 14.9 nA at tt,
  1 pA). Meeting 0.2 in the bright half asks about five times the mirrors' area or a larger edge
  peak; the solver step sizes for it.

## Solver (build step 2, second half)

`thalamsize size` (`make size`, thalamsize/solver.py) writes the sizes file from the specification
table, the locked limits, the sign-off configuration's own rows and the equation layer; the committed
design/column.sizes.toml is its output, and signoff's [[rebuilt]] holds the two equal in every `make
test`. `make build` still renders from the committed file and never runs the solver (DR-6). Runs named
here:

| run | command (from the project's root) | what | date |
|---|---|---|---|
| SV1 | `python -m thalamsize size --jobs 2`, then `--jobs 8`, in the working tree that became commit c2d4d57 (tables of `make tables`) | the solve; the same file from both | 2026-12-22 |
| SV2 | `make build check-layout && signoff run signoff/column.toml` in a scratch copy of the same tree with the solved sizes committed (no locked specification beside it, so lock was not compared), 8 cores | the solved sizes signed off | 2026-12-22 |
| SW1 | tests/test_switch_equations.py's decks run by a scratch script at tt, 27 C on the solved sizes, and a schematic operating point at ff_hot with the switch off (each device's current printed) | the switch equations against second simulations | 2026-12-22 |
| PR2 | `python -m thalamsize predict --corner ss_cold --sizes FILE` at commit 15f8c47, with design/column.sizes.toml and with tests/cases/column.hand.sizes.toml | V_XS in the dark at ss_cold with each: 1.084 V and 0.791 V | 2026-12-22 |

### What it sizes and what it holds

Four groups, each one size, since a mirror's devices must match: the pMOS mirror MPD, MP2, MP3 (total
width and length), the nMOS mirror MN1, MN2, the link MP4A, MP4B (finger width and length, ten fingers
each, DR-5 and DR-6) and MN3. Fingers: the fewest that keep a finger at most 2 um wide, at least two
and even for a mirror device. The other eleven devices are held at the hand sizes, in
design/column.held.toml: t_on, which no equation predicts, rests on the photoreceptor's loop (MF1, MA1,
MB1, DPH) and on the switch (MP5, MN5, MP6, MN7, MN6), and settle_1us on the select and park devices
(MSEL, MPRK). The rows that rest on them and that the equations predict (the V_C slope window,
gate_pass_err, idd_off) are still predicted and held at every corner; the slope rows rest on held
devices alone, so they are checked first and a miss is refused at once.

### Rows and margins

Each row of the locked limits and of signoff/column.toml that the equation layer predicts, at every
corner; the Monte Carlo rows (samples = 40) at the corners of the typical process (tt, tt_cold,
tt_hot), where signoff's help places a row's samples (`signoff run` itself runs them at tt only:
section "Monte Carlo of the flat outputs"). A predicted figure must lie inside its limit by
the specification table's margin ([margins]): at most max x (1 - m), at least min x (1 + m).

Each tile row is predicted at both ends of the bias window, with the bias diode of MB1's size at
bias_min (15 nA) and at bias_max (120 nA), and held at the worse end, so the tile meets its rows at
any bias that col_bias may give. build/sizes/solve.json names that end for each row and corner
("both" where the two ends predict the same figure).

| row | margin | why |
|---|---|---|
| vc_slope_min, vc_slope_max | 0.05 | slope_agree read at most 0.41 % on the extracted tile (run CI11) |
| vc_monotonic | 0 | a yes/no figure |
| idd_on | 0.2 | idd_agree read at most 0.27 % (run CI11); the rest for mismatch and wiring |
| idd_off | 0.75 | the leakage sum reads low (below): 0.33 of a simulation at tt, 27 C |
| gate_pass_err | 0.5 | microvolts against 5 mV; the prediction within 1 % (below) |
| edge_ratio_100p | 0.25 | the ladder's edge ratio read 5.8 % high against ngspice at tt (run EQ1); section "Link and ladder: the method and its comparisons" gives 1 % to 7 % high at 10 and 100 pA over the 11 corners, from a comparison that was not recorded as a run |
| mc_flat_dark, mc_flat_bright | 0.25 | a 40-sample sigma has a standard error of about 11 % (1/sqrt(2 x 39)); the predicted flat sigma of a tile alone read within 3 % of a 300-sample Monte Carlo of the tile (run EQ1); in the array it reads low (section "Monte Carlo of the flat outputs") |
| bias_min, bias_max | 0.15 | about three sigma of a tile's MB1 against MBP2 at the top of the window (section "Photoreceptor bias: col_bias", run BM1) |

Rows not sized for, each printed by the command: settle_1us and t_on (no equation), slope_agree and
idd_agree (agreement rows), and the stretch rows tile_width, tile_height and edge_ratio_10p.

### The method

The objective is the tile's active area, the sum of W x L of all its devices. SLSQP
(scipy.optimize.minimize) works on the logarithms of the eight sizes, from the hand sizes, with
finite differences of 0.1 % in each size; the corners of each row's eight figures are evaluated in a
pool of processes, which changes nothing but the wall time (SV1 wrote the same file with 2 and 8).
No random draw is made, so no seed enters. Each round has two solves, each at most 40 iterations:
first the least slack over the rows is raised until every row is 4 % inside its margin (the hand
sizes miss the Monte Carlo and edge rows, and SLSQP from an infeasible start stopped without a
feasible point in a first trial), then the area is lowered with every row held 2 % inside its margin,
so that putting the sizes on the grid (10 nm, the mirrors' 30 nm) does not push one out. A round
solves each row at the corners within 0.1 of its worst slack (a row whose worst slack is above 0.5,
at its worst corner only); after it, every row is predicted at every corner on the grid, and a corner
where a row misses joins the next round, at most three.

Refusals, each with exit 2 and nothing written (tests/test_solver.py): a specification or limits file
the specification reader refuses (a limits file of kit nokit among them), a held-devices file that is
missing, garbled, lacks a held device or holds a device the solver sizes, a row sized for without a
margin, a slope window that no held photoreceptor meets (a window of 50 to 60 mV/decade: "no size
meets row vc_slope_max ... the corners spread from 56.34 to 91.53"), and a table whose best sizes
still miss a row, named with its corner and figure.

### Hand sizes against solved sizes

| device | hand | solved (SV1) |
|---|---|---|
| MPD, MP2, MP3 | 2 x 1.5 / 3 um | 2 x 0.9 / 4.35 um |
| MN1, MN2 | 2 x 1.5 / 3 um | 2 x 0.9 / 7.92 um |
| MP4A, MP4B | 10 x 0.5 / 2 um | 10 x 0.3 / 3.32 um |
| MN3 | 0.5 / 8 um | 0.5 / 4.43 um |
| active area | 88.7 um^2 | 93.8 um^2 |

The solver went to long, narrow mirrors: lower gm/ID at the same current lowers the Monte Carlo sigma
(gm/ID times sigma(V_T)) and MN1's diode conductance, which lengthens the ladder's space constant
and raises the edge peak; the shorter MN3 raises the mirrors' current up to idd_on's margin. Each row
at its worst corner, predicted (SV1, the solver's own report; the hand column from the same
equations) and signed off on the extracted tile (hand: run X2, CI11 for the agreement rows; solved:
run SV2):

| row | limit (held to) | hand, predicted | hand, signed off | solved, predicted | solved, signed off |
|---|---|---|---|---|---|
| vc_slope_min | >= 50 (52.5) mV/dec | 56.34 ff_cold | 56.5 ff_cold | 56.34 ff_cold | 56.55 ff_cold |
| vc_slope_max | <= 110 (104.5) | 91.53 sf_hot | 91.5 ss_hot | 91.53 sf_hot | 91.48 ss_hot |
| idd_on | <= 20 (16) uA | 7.68 ss_cold | 7.66 ss_cold | 15.73 ss_cold | 15.68 ss_cold |
| idd_off | <= 50 (12.5) nA | 0.032 ff_hot | 0.054 ff_hot | 0.033 ff_hot | 0.042 ff_hot |
| gate_pass_err | <= 5 (2.5) mV | 1.51e-5 ff_hot | 1.5e-5 ff_hot | 1.51e-5 ff_hot | 1.46e-5 ff_hot |
| edge_ratio_100p | >= 4 (5) | 3.55 fs_cold | no bench yet | 5.11 sf_cold | no bench yet |
| mc_flat_dark | <= 0.2 (0.15) | 0.40 tt_cold | no bench yet | 0.111 tt_cold | no bench yet |
| mc_flat_bright | <= 0.2 (0.15) | 0.53 tt_cold | no bench yet | 0.147 tt_cold | no bench yet |
| slope_agree | <= 20 % | | 0.41 ss_cold | | 0.41 |
| idd_agree | <= 20 % | | 0.27 ss_cold | | 0.27 |
| t_on | <= 26 us | no equation | 6.45 ss_hot | no equation | 17.72 ss_cold |
| tile_width x tile_height (stretch) | 26 x 25 um | | 27.05 x 43.25 | | 44.15 x 39.56 |

SV2 passed drc, lvs, pex, rebuilt and the six planted faults, and every row that the photo and switch
benches judge at all 11 corners; `make check-op` read its 22 bench runs, none through ngspice's
transient-op fallback. Two met rows lost margin:

- idd_on, from 7.66 to 15.68 uA against 20 uA: the solver shortened MN3 to raise the mirrors' current,
  which lowers their gm/ID and so the Monte Carlo rows, until idd_on's 20 % margin bound it. The
  planted fault mn3_short_l now shortens MN3 from 4.43 to 2 um (its patch was made anew against the
  solved file) and still must fail idd_on.
- t_on, from 6.45 us (ss_hot) to 17.72 us (ss_cold) against 26 us, all at the 1 pA level: SV2's t_on
  at 1 pA is 11.4 to 17.7 us at fs_cold, fs_hot, sf_cold, ss_cold, tt, tt_cold (2 to 2.8 us with the
  hand sizes, run X2), while 10 to 50 pA stayed at 1.6 to 5.5 us. SV2's extracted netlist of the
  wider tile couples PD to XL (7.1 aF) and XM (6.1 aF), which the hand tile did not; both rise by
  about V_XS when MN3 turns on, and V_XS is predicted at 1.08 V at ss_cold in the dark (0.79 V with
  the hand sizes; run PR2), since MN1 works in stronger inversion. The charge, about (7.1 + 6.1) aF
  x 1.08 V = 14 aC, leaves PD only through the photocurrent: about 14 us at 1 pA (a hand estimate,
  not run). The layout test holds switching nets' metal at least 2.4 um from PD's; XL's Metal2 track
  is 2.9 um from it, and XM is not among the nets the test holds. A generator that keeps XL and XM
  further from PD is a layout change left for the array step; the row stands with a margin of 1.47.

The tile is 44 um wide (run SV2; 27 um with the hand sizes, run X2): the mirrors' 4.35 and 7.92 um
gates, in rows. The stretch rows were missed before and gate nothing; the objective counts gate
area, not the tile.

### The switch equations against second simulations (run SW1)

signoff's switch bench re-simulates gate_pass_err and idd_off at every corner, and
tests/test_switch_equations.py holds the equations themselves at tt, 27 C: gate_pass_err at the top
of the sweep against tests/cases/col_tile_op.sp, and each leakage term of idd_off against the device
alone in tests/cases/single_device_op.sp.

| figure | prediction | second simulation | ratio | test |
|---|---|---|---|---|
| gate_pass_err at 1 uA, tt | 6.38e-11 V | col_tile operating point: 6.33e-11 V | 1.008 | tests/test_switch_equations.py (20 %) |
| MP6 off, V_DS 3.3 V, tt | 0.266 pA | the device alone: 0.259 pA | 1.026 | (10 %) |
| MN3 off, V_DS 3.3 V, tt | 7.69 fA | the device alone: 7.70 fA | 1.000 | (10 %) |
| idd_off sum at 1 pA, tt | 0.289 pA | col_tile, switch off: 0.880 pA | 0.33 | held between 0.2 and 1 |

The sum reads low because the pMOS drains' junction leakage from their n-wells is not in the tables:
in a schematic operating point at ff_hot with the switch off, MN1 carried 31 pA where MP2's channel
gave 1.9 pA. Against the extracted tile's switch runs with the hand sizes (run X2) the predicted sum
was 0.37 to 0.80 of the simulated figure; the row's limit is 50 nA and the figures tens of picoamperes.

### Cost

SV1: 1051 corner evaluations in two rounds (the second added sf_cold and sf_hot, where the first
round's sizes missed edge_ratio_100p), 49 s wall with 2 processes and 33 s with 8, so at most
49 s x 2 / 1051 = 0.09 s of one core a corner evaluation. The equation layer's tables were made faster first (one
gather and contraction for the tensor product, each interval's weights kept as quadratics, a view of
each device size contracted along L and W once, and the inverse solved along V_GS alone), which took
`thalamsize predict` at one corner from 39 s to 1.2 s and left every figure within 5e-12 of the
old (run PR1's three corners compared).

## Photoreceptor bias: col_bias (build step 3)

col_bias makes the VBP line that every tile's MB1 mirrors. It is a beta multiplier in weak inversion.
MBN1 and MBN2 share their gates at NX, MBN2 has four times MBN1's width and its source sits on the
kit's rhigh resistor RB, and the pMOS pair MBP1 and MBP2 forces equal currents into both. The loop
settles where the nMOS pair's gate-source difference, n U_T ln 4, drops across RB, so the current is
n U_T ln(K) / R. MBP2 is diode-connected and its gate is VBP. It has MB1's size (0.5/4 um, one
finger), so a tile copies it 1:1 at its own V_SD. The loader refuses a bias sizes file whose MBP1 or
MBP2 differs from the tile's MB1, naming both files.

| device | size (um) | terminals (d g s b) | job |
|---|---|---|---|
| MBN1 | 4 x 2/1 | NX NX VSS VSS | the nMOS pair's diode |
| MBN2 | 16 x 2/1 | VBP NX NR VSS | K = 4, source on RB |
| MBP1 | 0.5/4 | NX VBP VDDPH VDDPH | mirrors MBP2 into MBN1 |
| MBP2 | 0.5/4 | VBP VBP VDDPH VDDPH | the diode that is VBP |
| RB | rhigh, w 0.5, 16 segments of l (15 bends), ps 0.18 | NR, VSS, body VSS | sets the current; l is solved |
| MBS1 | 0.5/4 | NC VBP VDDPH VDDPH | start-up: charges NC once the loop runs |
| MBS2 | 0.5/1 | NX NC VDDPH VDDPH | start-up: injects into NX while NC is low |
| CBS | 2 x 2/4, nMOS capacitor | VSS NC VSS VSS | holds NC at 0 V through the supply ramp |

Ports: VDDPH, VSS, VBP. The cell runs from the photocircuit's supply, since VBP is referred to it.

Runs named in this section:

| run | command or deck | what | date |
|---|---|---|---|
| BS0 | a scratch deck: one sg13_hv_pmos of 0.3/10 um, gate at VSS, source at the corner's supply, drain at 0.1 V, at the 11 corners | the current of the weakest always-on pull-up: 1.8 uA (ss_hot) to 5.0 uA (ff_cold) | 2026-12-22 |
| BS1 | a scratch schematic deck of the cell with RB as one straight 315 um stripe, 16 loads of MB1's size on VBP, `op` and a 100 us transient from 0 V with a 10 us supply ramp, at the 11 corners, with the start-up branch and without it | the operating point found, and whether the cell starts | 2026-12-22 |
| RP1 | a scratch project of one cell (an rhigh meander beside an nMOS in a ptap ring) through `signoff run --only drc,lvs,pex` and `signoff extract`, 31 rhigh and 25 rppd parameter sets | which PCell parameters draw clean devices, the extracted line against the schematic's, footprints and spacings | 2026-12-22 |
| BW1 | the switch bench decks of the signoff run on commit 3681b07 (extracted col_tile), their bias sink set to 15, 20, 30, 80 and 120 nA, ngspice at the 11 corners | t_on and idd_on against the bias | 2026-12-22 |
| BW2 | a scratch script: the solver's corner figures (thalamsize.solver.corner_figures) with the solved sizes, the tile's bias at 10 to 200 nA, at the 11 corners | the tile's predicted rows against the bias | 2026-12-22 |
| BM1 | a scratch script: thalamsize.equations.mismatch.mirror_sigma of MB1 against MBP2 at the cell's predicted bias, at the 11 corners | the sigma of the bias a tile copies | 2026-12-22 |
| PR3 | `python -m thalamsize predict --jobs 4` on the working tree of this change | the bias cell and the tile at the cell's predicted bias | 2026-12-22 |

### Choice of topology

A resistor-set mirror, (VDD - V_GS) / R into MB1's diode, needs about 50 Mohm for 50 nA from 2.5 V,
which is 37,000 squares of rhigh. Setting 1 uA and mirroring it down 20:1 still needs 2.5 Mohm and
draws twenty times the bias. The beta multiplier needs only the 35 to 55 mV of n U_T ln 4 across
RB (run PR3), about 0.8 Mohm at tt (16 segments of 15.24 um, 11 x 17 um of rhigh). Its current rises with
temperature, since U_T grows and rhigh's sheet resistance falls (tc1 = -2300 ppm/K), and with the
resistor's corner. The predicted spread over the 11 corners is 29 to 102 nA. The tile accepts that
spread because it is sized for any bias in the window below.

The start-up draws no current once the cell runs. An always-on pull-up would have to be beaten by a
sink mirrored from the running cell, and the smallest one available is far too strong: an
sg13_hv_pmos of 0.3/10 um with its gate at VSS carries 1.8 to 5.0 uA over the corners (run BS0),
18 to 170 times the bias (29 to 102 nA). So CBS holds NC at 0 V while the supply ramps, MBS2 (gate NC)
injects current into NX, and the loop starts. MBS1, a copy of the bias, then charges NC to VDDPH
and MBS2 turns off. In the running state MBS1 has no voltage across it and carries nothing.

Such a start-up relies on the supply's ramp. In a DC solution the state with no current still exists,
although ngspice's operating point found the running state at every corner with and without the
start-up (run BS1). The bias bench therefore counts its operating point only when a ramped
transient from 0 V ends at it. Without the start-up branch, the 10 us ramp leaves the current under
0.1 nA after 100 us at tt_cold, ss_cold, sf_cold and fs_cold (run BS1). There the only seed is MBN2's
off current (48 to 60 fA by the tables at -40 C), and growing from it through VBP's capacitance of
about 85 fF takes far longer than the run (C n U_T / I is tens of milliseconds). At 27 C and 85 C the
cell started within the run all the same, seeded by more leakage and by the ramp's coupling onto VBP.

### The window

The tile must meet every row at every corner for any bias the cell can give. The window is a pair
of the project's own rows on the bias bench's ibias_na: bias_min 15 nA and bias_max 120 nA. The
solver sizes the tile with its rows evaluated at both ends of the window at every corner and holds
the worse end; it sizes RB so that the cell's predicted bias lies inside the window by the margin of
bias_min and bias_max (0.15) at every corner.

The tile's predicted rows against the bias (the equation layer with the solved sizes, worst corner of
each row, run BW2):

| row (held to) | 10 nA | 15 nA | 30 nA | 60 nA | 120 nA | 150 nA | 200 nA |
|---|---|---|---|---|---|---|---|
| idd_on, ss_cold (16 uA) | 12.1 | 12.6 | 13.4 | 14.4 | 15.6 | 16.0 | 16.7 |
| edge_ratio_100p, sf_cold (5) | 5.17 | 5.17 | 5.15 | 5.13 | 5.11 | 5.09 | 5.07 |
| vc_slope_min, ff_cold (52.5 mV/decade) | 56.4 | 56.4 | 56.3 | 56.4 | 56.2 | 56.2 | 56.1 |
| vc_slope_max, ff_hot (104.5 mV/decade) | 92.4 | 92.2 | 91.7 | 91.3 | 90.8 | 90.7 | 90.5 |
| mc_flat_bright, tt_cold (0.15) | 0.147 | 0.147 | 0.147 | 0.147 | 0.147 | 0.147 | 0.147 |
| mc_flat_dark, tt_cold (0.15) | 0.108 | 0.109 | 0.111 | 0.112 | 0.114 | 0.115 | 0.116 |

idd_on sets the top. The rising bias lifts V_PD and with it the highest V_C, and at ss_cold the
current reaches its held 16 uA at 150 nA, so the window stops at 120 nA. No predicted row sets a
bottom above 10 nA. t_on has no equation, so it was simulated against the bias with the switch bench
on the extracted tile of commit 3681b07, its VBP from the old bench diode with an ideal sink at each
current (run BW1; t_on_us, with idd_on_ua in brackets):

| corner | 15 nA | 20 nA | 30 nA | 80 nA | 120 nA |
|---|---|---|---|---|---|
| tt | 12.1 (7.7) | 10.1 (8.0) | 7.2 (8.5) | 14.2 (9.8) | 18.1 (10.5) |
| tt_cold | 10.1 (12.6) | 8.4 (12.9) | 8.3 (13.5) | 18.7 (15.0) | 15.3 (15.9) |
| tt_hot | 13.7 (4.9) | 11.5 (5.1) | 8.3 (5.5) | 6.9 (6.6) | 9.1 (7.2) |
| ss_cold | 9.6 (14.0) | 12.4 (14.3) | 15.2 (14.9) | 19.3 (16.5) | 20.6 (17.3) |
| ss_hot | 12.3 (5.6) | 9.9 (5.9) | 6.6 (6.3) | 11.2 (7.4) | 16.8 (8.0) |
| ff_cold | 9.6 (11.1) | 7.9 (11.4) | 5.5 (12.0) | 4.9 (13.5) | 4.5 (14.2) |
| ff_hot | 12.5 (4.1) | 10.3 (4.4) | 7.1 (4.8) | 13.6 (5.8) | 2.4 (6.3) |
| sf_cold | 8.2 (13.3) | 6.5 (13.6) | 8.6 (14.2) | 14.0 (15.8) | 15.4 (16.6) |
| sf_hot | 13.9 (5.2) | 11.7 (5.5) | 8.5 (5.9) | 3.7 (7.0) | 8.3 (7.6) |
| fs_cold | 7.9 (11.8) | 6.1 (12.2) | 8.2 (12.7) | 13.6 (14.3) | 15.0 (15.1) |
| fs_hot | 13.1 (4.5) | 10.9 (4.8) | 7.5 (5.1) | 3.3 (6.2) | 5.6 (6.8) |

t_on stays under 21 us over 15 to 120 nA, against its 26 us row, and moves with the bias in both
directions because the photoreceptor's loop rings at some biases and not at others. The bottom of
the window is the lowest bias simulated there, 15 nA.

### Equation layer and solver

The resistor is read from the kit's files at run time: the sheet resistance of each corner library
(res_typ 1360, res_bcs 1020, res_wcs 1700 ohm per square, in the kit's resistor corner library), and
from the rhigh subcircuit and its model rmod_rhigh (the kit's resistor models) the effective length
(b + 1) l + (2 w_eff / kappa + ps) b, the width reduction, the temperature coefficients and the head
resistance. The width is reduced twice, by the subcircuit (w - 0.04 um) and by the model's xw
(-0.04 um), so a 0.5 um stripe conducts as 0.42 um. The model's reference temperature is 27 C (the
r3_cmc default; ngspice's tnom does not move it). A one-resistor deck in ngspice holds the module
within 1 % at the typical, best and worst case corners
(tests/test_bias_equations.py::test_resistor_against_a_one_resistor_deck).

The cell is solved from the device tables on one unknown. A trial current through MBP2 and MBN2
fixes V_SG, the drop across RB and V_NX, and brentq closes the loop where MBP1's copy equals MBN1's
diode current. The search starts from a grid of currents from 10 pA upward, so the state with no
current is never taken. tests/test_bias_equations.py compares the solve at tt with the held sizes
(RB of 19.05 um segments), where a tile's MB1 is predicted at 44.66 nA. The hand sum n U_T ln(K) / R,
with n from MBN1's gm/ID in the tables, gives 47.33 nA, 6 % more (it leaves out MBN2's body effect
and the mirrors' V_DS; the test allows 15 %). A schematic deck of the cell alone with 16 loads of
MB1's size (tests/cases/col_bias_op.sp) gives 44.68 nA (the test allows 5 %).

The solver bisects RB's segment length (10 nm grid; w, b, ps and every MOS held in
design/bias.held.toml) for the shortest resistor that keeps the bias under 120 x (1 - 0.15) = 102 nA
at ff_hot, and refuses, naming the corners, a spread that no length fits into the window. The
margin of 0.15 is about three times the sigma of a tile's MB1 against MBP2 at the top of the window,
3.3 % at ff_hot (6.8 % at ss_cold, where the bias is far from either end; run BM1). The mismatch of
the beta multiplier itself (MBN1 against MBN2 over the 35 to 55 mV across RB, and MBP1 against
MBP2) is not in that margin, and no Monte Carlo run of the cell was made. By hand at tt: MBN1 (8 um^2)
and MBN2 (32 um^2) differ by 2.8 mV of V_T (sigma, the kit's 7 mV um), 6 % of the 45 mV across RB;
MBP1 and MBP2 (2 um^2 each) by 4.5 mV, about 4.5 % of current at gm/ID = 10 /V, which moves the
bias by that over ln 4, 3.2 %; together about 7 %.

Predicted at each corner with the solved sizes (run PR3):

| corner | RB (Mohm) | I_ref (nA) | VBP (V) | ibias, a tile's MB1 at 1 pA (nA) | idd_on at that bias (uA) |
|---|---|---|---|---|---|
| tt | 0.823 | 55.12 | 2.507 | 55.33 | 8.22 |
| tt_cold | 0.957 | 38.45 | 2.486 | 38.59 | 12.46 |
| tt_hot | 0.719 | 73.33 | 2.525 | 73.61 | 5.76 |
| ss_cold | 1.197 | 29.22 | 2.122 | 29.30 | 13.37 |
| ss_hot | 0.899 | 56.50 | 2.173 | 56.69 | 6.16 |
| ff_cold | 0.718 | 54.11 | 2.844 | 54.34 | 11.54 |
| ff_hot | 0.539 | 101.56 | 2.866 | 101.99 | 5.39 |
| sf_cold | 0.957 | 38.45 | 2.513 | 38.59 | 13.11 |
| sf_hot | 0.719 | 73.31 | 2.552 | 73.59 | 6.10 |
| fs_cold | 0.957 | 38.55 | 2.459 | 38.69 | 11.78 |
| fs_hot | 0.719 | 73.31 | 2.498 | 73.59 | 5.40 |

### The bias bench

The bench loads VBP with 16 col_tile, each parked with the switch and the link on and its photodiode
at the edge background (1 pA). The cell, tile 0's VDDPH, the other tiles' VDDPH and VDD each have a
source of their own. The operating point gives the figures. A transient of 100 us from 0 V, with every
supply ramped to its value in 10 us (40 ns largest step, at least 2500 time points), gives the
start-up. Its figures:

| figure | unit | how it is formed |
|---|---|---|
| ibias_na | nA | tile 0's VDDPH current at the operating point less its 1 pA photocurrent: the current its MB1 carries. Not printed when the transient ends more than 10 % from it |
| idd_bias_na | nA | the cell's own supply current at the operating point |
| vbp_v | V | VBP at the operating point |
| t_start_us | us | from the start of the ramp until tile 0's VDDPH current stays within 10 % of its operating-point value. Not printed when it is outside the band at the end of the run |
| ibias_pred_na, iref_pred_na, vbp_pred_v, rb_pred_mohm | nA, nA, V, Mohm | the post script's predictions at the run's corner: the tile's MB1 current, MBP2's current, VBP and RB |
| ibias_pred_err_pct | % | 100 x abs(predicted - simulated) / simulated ibias_na |

Rows of signoff/column.toml on the extracted cell: bias_min (ibias_na at least 15 nA), bias_max (at
most 120 nA), bias_start (t_start_us at most 26 us, a tenth of the 260 us row time, as t_on) and
bias_agree (ibias_pred_err_pct at most 20 %).

Simulated on the extracted cell and tiles beside the prediction, with the tile's rows that now run on
col_bias (run CI14):

| corner | ibias_na | predicted (nA) | ibias_pred_err_pct | idd_bias_na | vbp_v | t_start_us | idd_on_ua | t_on_us | vc_slope_min_mv | vc_slope_max_mv |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 55.34 | 55.33 | 0.03 | 110.5 | 2.507 | 11.51 | 8.10 | 12.55 | 74.12 | 75.26 |
| tt_cold | 38.70 | 38.59 | 0.28 | 77.3 | 2.486 | 11.79 | 12.20 | 7.14 | 56.75 | 57.79 |
| tt_hot | 73.66 | 73.61 | 0.07 | 147.0 | 2.525 | 11.26 | 5.69 | 18.55 | 89.86 | 91.02 |
| ss_cold | 29.24 | 29.30 | 0.20 | 58.4 | 2.122 | 12.35 | 13.09 | 9.54 | 56.97 | 58.15 |
| ss_hot | 56.67 | 56.69 | 0.04 | 113.2 | 2.173 | 11.68 | 6.08 | 5.82 | 90.14 | 91.43 |
| ff_cold | 54.75 | 54.34 | 0.73 | 109.3 | 2.843 | 11.27 | 11.31 | 3.32 | 56.53 | 57.44 |
| ff_hot | 102.52 | 101.99 | 0.51 | 204.6 | 2.865 | 10.85 | 5.33 | 2.63 | 89.56 | 90.79 |
| sf_cold | 38.71 | 38.59 | 0.31 | 77.3 | 2.513 | 11.79 | 12.84 | 6.23 | 56.84 | 57.91 |
| sf_hot | 73.69 | 73.59 | 0.14 | 147.1 | 2.552 | 11.26 | 6.03 | 4.05 | 89.93 | 91.12 |
| fs_cold | 38.69 | 38.69 | 0.01 | 77.3 | 2.459 | 11.80 | 11.54 | 4.17 | 56.67 | 57.67 |
| fs_hot | 73.63 | 73.59 | 0.06 | 147.0 | 2.498 | 11.27 | 5.33 | 3.68 | 89.81 | 91.03 |

Every bias row is met at every corner: the bias lies 29.2 to 102.5 nA inside its 15 to 120 nA window,
within 0.73 % of its prediction, and settles 10.9 to 12.4 us after the ramp starts (0.9 to 2.4 us
after the supply reaches its value), against 26 us. The tile's rows stay met with VBP from the
extracted cell: idd_on at most 13.09 uA (ss_cold), t_on at most 18.55 us (tt_hot), the slopes 56.53
to 91.43 mV/decade. idd_agree read 1.06 to 2.13 %, against at most 0.27 % with the bench's ideal bias
(run CI11); the cause was not looked into. The cell draws 58 to 205 nA from VDDPH, twice its bias, for
16 tiles that draw 0.47 to 1.64 uA of bias between them.

The photoreceptors are not ready when the bias is. After a supply ramp PD is left near the supply
with V_C at 0 V, so MF1 is off, and PD falls only through the photocurrent. A dark pixel's output is
still wrong 100 us after power-up, as a deck of the whole column from a supply ramp showed (not a
bench of the project). The time until the outputs are valid is not measured.

### Layout

col_bias is drawn by thalamsize/layout/col_bias.py on the shared generator, 28.02 x 32.53 um
(col_bias.area_um2 911.49, wiring 90.88 fF, run CI14). Top to bottom: an n-well at VDDPH in its own
n+ tie ring holding MBP1 and MBP2 between dummies, and below them MBS1 between dummies and MBS2; CBS;
the nMOS pair in four equal rows of MBN2 MBN2 MBN1 MBN2 MBN2, a dummy at each end of each row, so
MBN1's four fingers are spread among MBN2's sixteen about one centroid; RB at the right of the bottom
row, rising beside the four nMOS rows over the substrate. All sit in a ptap guard ring at VSS. VDDPH
and VBP run on Metal2 and VBP leaves at the left edge for the array. RB's extracted line carries the
schematic's w, l, b and ps (RB is never drawn over an n-well: there the kit's extraction takes its
body terminal from the well, run RP1). At a poly space of 0.4 um or more the rhigh PCell notches its
heads' pSD and EXTBlock (pSD.b, EXTB.b) at any b and draws an even b broken, and with an even b it puts
a head at each end (run RP1), so the generator draws only an odd b, both heads at the bottom, and
refuses a ps of 0.4 um or more. `make check-layout` checks both cells; a mirror there is every
finger of one kind on a diode's gate, so MBN2, whose source is NR, counts with MBN1, and MBS1 counts
with MBP2 and has dummies of its own.

## I/V converter: col_iv (build step 3)

col_iv turns the current of the selected pixel on the column's BUS into V_OUT around VREF. It is a
transimpedance stage: a two-stage Miller OTA with its non-inverting input at VREF and the kit's
rppd RF from OUT back to BUS, with the kit's cap_cmim CF across it. The loop holds BUS at VREF, so
V_OUT = VREF - I_BUS x RF, where I_BUS is the current a tile drives into the bus. The parked tiles
and the selected tile's output node stay at VREF.

| device | size (um) | terminals (d g s b) | job |
|---|---|---|---|
| MI1 | 8 x 0.5/4 | NB VBP VDDPH VDDPH | eight copies of a tile's MB1: the converter's bias from VBP |
| MBD | 2/4 | NB NB VSS VSS | takes MI1's current to a VSS-referred gate |
| MBM | 4 x 2/4 | PB NB VSS VSS | four times MBD, into MBPD |
| MBPD | 5/2 | PB PB VDD VDD | the pMOS diode that biases MTAIL and MSRC |
| MTAIL | 4 x 5/2 | TAIL PB VDD VDD | the pair's tail, four times MBPD |
| MINN, MINP | 12 x 5/2 each | ND INN TAIL VDD, X VREF TAIL VDD | the input pair, gates at INN and VREF |
| MLD, MLM | 2 x 2/10 each | ND ND VSS VSS, X ND VSS VSS | the nMOS mirror load |
| MCS | 2 x 2/2 | OUT X VSS VSS | the output stage |
| MSRC | 13 x 5/2 | OUT PB VDD VDD | the output stage's current source; its fingers are solved |
| CC | cap_cmim, 18 x 18 | OUT Z | Miller capacitor; its side is solved |
| RZ | rppd, w 0.5, l 19.5, b 1, ps 0.18 | Z X | sets the Miller loop's zero |
| RF | rppd, w 0.5, 10 segments of 18.45 (b 9), ps 0.18 | OUT BUS | feedback; its segment length is solved |
| CF | cap_cmim, 18.25 x 18.25 | OUT BUS | feedback capacitor; its side is solved |

Ports: VDD, VDDPH, VSS, VBP, VREF, INN, BUS, OUT. INN is MINN's gate alone; the array joins it to
BUS at the converter. It is a port so that the iv bench can open the loop there (see "The iv bench").
MI1 takes VBP against VDDPH, the supply VBP is referred to, so the converter's bias does not depend
on VDD and VDDPH being one supply. Every other device runs from VDD.

### Choice of topology

The feedback resistor is the OTA's load. A single-stage OTA (a folded cascode, say) drives it from a
high-impedance node, so its gain drops to about gm RF, 40 uS x 100 kohm = 4, and it would need a
buffer. The two-stage Miller OTA drives RF from a common-source stage. RF carries no DC current, since
the bus has no other DC path, so the loop gain at DC is the two stages' full gain, 95.9 to 103.9 dB
by the bench's probe (run CI16), and the transimpedance is RF within 0.012 %.

The input pair is pMOS because of the input level. At VREF = 1 V an nMOS pair's sources would sit at
1 V less its V_GS, 0.80 V at ss_cold by the tables (25 nA/um, L 10 um, V_BS 0.3 V), which leaves
0.2 V for its tail. The pMOS pair's sources sit near 1.8 V and leave its tail about 1 V at 2.97 V.

Two choices come from the kit's mismatch data (threshold sigma 7 mV um for sg13_hv_nmos, 4.5 mV um
for sg13_hv_pmos). The load's contribution to the input offset is its own threshold sigma times
gm_load / gm_in. For a square-law device at a given current this falls as 1 / L and does not depend
on W, so the load runs at the tables' longest L, 10 um. The pair's contribution falls as
1 / sqrt(W L), but its gate capacitance adds to the bus capacitance that the loop must drive. At
L = 10 um a pMOS's cgg is 28.7 fF per um of width (tables, tt 27 C), so a 40/10 um pair device would
add 1.15 pF, five times the bus. At L = 2 um it is 4.7 fF/um, and 12 fingers of 5/2 um give
0.28 pF for 0.58 mV of threshold sigma between the two.

RF is rppd, not rhigh. One segment length of rhigh reads 80 to 178 kohm over the corners (its
sheet resistance moves with the resistor corner and its tc1 is -2300 ppm/K), rppd 46.7 to
58.3 kohm (run RT1). The range is set by the largest resistance and the resolution by the smallest,
so rhigh would cost more than half the signal at the corners where its resistance is least.

### Requirements

Each row of signoff/column.toml below is held at every corner on the extracted cell, its bus loaded
with the bench capacitor bus_cap.

**Bus capacitance.** The busload bench measures, on the extracted tile, the bus capacitance of one
parked tile and of a selected one at 10 MHz, near the loop's crossover. 15 parked tiles and the larger
of a selected tile at 1 pA and at 1 uA read 235.8 to 239.0 fF over the 11 corners (run CB1; a parked
tile 13.2 fF, a selected one 33 to 40.5 fF). The extracted tile's coupling capacitors on BUS sum to
12.7 fF by hand (10.1 fF of it to VREF, which runs beside it), the rest being the select device's
junction. bus_cap, the iv bench's capacitor, is 0.25 pF, and the row bus_load holds the busload
figure under it, so a change of the tile that adds bus capacitance fails there first.

**Range (iv_range).** The 1 uA edge workload cannot be solved by the ladder equations, which
refuse an XS step of more than 100 mV across the boundary's link (103 to 165 mV there, run PR3). Its
largest bus current is bounded instead. A pixel's output current is minus the net lateral current
into its XS node, and every XS level lies between the darkest and the brightest pixels' own levels,
so that current is at most the bright pixels' MP2 current less the dark pixels'. The bound used is a
bright pixel's MP3 current, 1.80 uA (ff_hot) to 4.46 uA (ss_cold) (run PR3, the supply equations at
1 uA). iv_bus_peak, 4.5 uA, is held above it at every corner by the solver. The iv bench sweeps the
bus current over 1.25 times that, +-5.625 uA, and the row iv_range holds the incremental
transimpedance within 1 % of its value at zero over the whole sweep. The low side binds, since V_OUT
falls below VREF = 1 V for a current into the bus and MCS must stay in saturation there.

**Resolution.** RF is made as large as the range allows, because the OTA's offset adds to every
pixel's output alike. With an offset V_os, the edge ratio becomes (V_pk + V_os) / (V_flat + V_os),
where V_pk and V_flat are the edge peak and the largest flat deviation times RF. At the 100 pA
workload V_pk is 7.3 to 23.2 mV and V_flat 0.6 to 4.5 mV for RF = 100 kohm (run PR3).

**Systematic offset (iv_offset).** abs(V_BUS - VREF) at zero bus current is held under 500 uV.
With that offset the predicted edge ratio (run PR3, at the transimpedance the iv bench reads in run
CI16) stays at 4.43 or more at every corner (least at sf_hot, from 5.29), against the locked limit
of 4. The extracted cell's offset is 26 to 102 uV (run CI16).

**Random offset (iv_offset_sigma).** The iv_mc bench's V_BUS - VREF over 40 mismatch samples at tt
has its sigma held under 1 mV. The Monte Carlo rows are judged at tt, where the edge peak at 100 pA is
13.9 mV, so 1 mV adds 0.07 in quadrature to the predicted flat sigmas (0.078 dark and 0.125 bright,
run PR3), giving 0.105 and 0.143 against the limit of 0.2. The extracted cell's 819 uV (run CI16)
gives 0.098 and 0.138. The offset is the same at every pixel of one sample, so the array's mc bench
will count it as it is.

**Speed (iv_settle_fall, iv_settle_rise, iv_pm).** settle_1us allows 1 us after select. The
converter's own 1 % settling, for a step of the bus current from -4.5 to +4.5 uA and back, is held
under 500 ns in each sense, half of that, so that the select switch and the tile's output node have
the rest. The phase margin with bus_cap is held at 50 degrees or more.

**Supply current.** The iv bench prints the converter's current from VDD and VDDPH. It follows
col_bias's bias (29 to 102 nA over the corners, rising with temperature), multiplied 8 times in MI1,
4 times in MBM and then 4 times into the tail and 13 times into MSRC. MSRC is sized for the least
bias (ss_cold), so the converter draws 18.0 uA there and 62.8 uA at ff_hot (run CI16). Against 16
tiles with their switches on (idd_on of run CI14: 209 uA at ss_cold, 85 uA at ff_hot) that is 9 %
and 74 %. The excess at the hot corners is the price of taking the bias from col_bias as it is. A
bias held at the ss_cold level would draw 3.5 times less at ff_hot, the ratio of the two biases.

### Equation layer and solver

thalamsize/equations/iv.py predicts the converter from the device tables, the sizes, col_bias's
predicted V_SG (MI1 is read from the tables at it) and the kit's files. rppd is read like rhigh, from
its corner library (rsh_rppd) and its subcircuit and model card (its width grows by 0.006 um, where
rhigh's shrinks). cap_cmim is 1.5 fF/um^2 times the corner library's cap_carea scaling, plus 40 aF per
um of perimeter, with the model's temperature coefficients. Each branch current and each device's
operating point come from the tables at the device's own V_DS, and from them:

| figure | equation |
|---|---|
| DC gain | a1 = gm_MINN / (gds_MINP + gds_MLM), a2 = gm_MCS / (gds_MCS + gds_MSRC); RF carries no DC current, since the bus has no other DC path |
| loop gain | T(s) = A(s) beta(s): the OTA's dominant pole at gm_MINN / (CC a0), the second pole gm_MCS CC / (C1 C2 + CC (C1 + C2)) with C1 MCS's gate and C2 CF in series with bus_cap plus MINN's gate, RZ's pole and zero, the mirror's pole and its zero at twice it; beta(s) = (1 + s RF CF) / (1 + s RF (CF + C_B)) |
| phase margin, crossover | where abs(T) falls through 1, on a log grid then by bisection |
| settling | a large-signal model of the two steps: the tail's current into CC and MSRC's current less the bus current into CC and CF bound the slew, then the closed loop's poles; the linear figure alone read 35 % fast at ss_cold |
| swing | vout_low is MCS's 2 I_D / gm while it sinks MSRC's current plus iv_bus_peak; the range check is the bound times RF times 1.25 within VREF - vout_low and the high side |
| systematic offset | (V_X - V_ND) / a1, MCS's gate voltage at its current against MLD's diode voltage |
| random offset | Pelgrom from the kit's mismatch parameters: the pair's threshold and current factor, and the load's referred through gm_MLD / gm_MINN |
| supply | the sum of the branch currents from VDD and VDDPH |

Runs named in this section:

| run | command or deck | what | date |
|---|---|---|---|
| IVX1 | a scratch schematic deck of the converter with col_bias's extracted netlist, bench capacitor 0.24 pF, at the 11 corners | the hand design: offset, supply, transimpedance, loop gain (closed-loop method), steps | 2026-12-22 |
| RT1 | a scratch deck of one rhigh (w 0.5, l 7, b 4) and one rppd (w 0.5, l 20, b 4) at 1 V, res_typ, res_wcs and res_bcs at -40, 27 and 85 C | each resistor's spread over the corners | 2026-12-22 |
| CB1 | `signoff sim signoff/column.toml busload` on the extracted col_tile of this change, 11 corners | the bus capacitance of 16 tiles | 2026-12-22 |
| IV-EQ1 | tests/cases/rppd_one.sp and col_iv_cmim_one.sp, typ 27 C, wcs -40 C, bcs 85 C, three geometries each | rppd and cap_cmim against the equations: within 4e-6 and 1.4e-6 | 2026-12-22 |
| IV-EQ2 | tests/cases/col_iv_loop.sp with the hand sizes, VBP at col_bias's predicted value, 11 corners | phase margin 1.6 deg under to 0.6 deg over ngspice's 60.6 to 68.5; crossover within 5.4 %; transimpedance within 0.01 %; supply within 0.5 %; systematic offset within 6 uV; settling 17 % fast to 26 % slow | 2026-12-22 |
| IV-EQ3 | tests/cases/col_iv_mc.sp, 1000 mismatch samples at each typical corner | offset sigma 773, 761 and 777 uV simulated against 750, 733 and 756 uV predicted | 2026-12-22 |
| IV-EQ4 | a trial solve with tighter margins (CC 13.25 um, CF 16 um), col_iv_loop.sp at 11 corners | the phase margin read 5.2 to 5.9 deg high, 49.3 deg in ngspice: MINP's drain adds about 70 % to MCS's gate capacitance at X, and the tables carry no drain capacitance | 2026-12-22 |
| IV-EQ5 | col_iv_loop.sp with the solved sizes, 11 corners | phase margin 1.5 to 3.1 deg high (ngspice 54.5 to 60.1); settling 34.5 % fast to 7.5 % slow (at most 295 ns); offset within 15 uV; supply within 0.5 % | 2026-12-22 |
| FM1 | scratch scripts: the loop of the equations at the 11 corners with CC left out (two poles), and thalamsize.equations.iv with CC at 2.4 um sides, on the final sizes | the hand sums of the planted fault miller_cut | 2026-12-22 |
| IV-LG1, IV-LG2 | the iv bench's closed-loop reading against tests/cases/col_iv_tian.sp (a Tian probe between OUT and RF/CF in a copy of the schematic), hand sizes, tt and ss_cold | the closed loop reads 5.7 and 4.5 deg high | 2026-12-22 |
| IV-LG3, IV-LG4 | tests/test_iv_bench.py's three-way loop gain (the bench's probe at INN, the probe at OUT, the LC break of tests/cases/col_iv_lc_break.sp) on the schematic with the first solve's sizes (CC 15.75 um, CF 16.5 um), tt and ss_cold | the two probes agree to 0.05 deg; the LC break and the closed loop read high | 2026-12-22 |
| IVS1 | `signoff sim signoff/column.toml iv` on the extracted cell with the final sizes, 11 corners | the same figures as CI16 | 2026-12-22 |
| FMS1 | `signoff sim signoff/column.toml iv` on a copy of the tree with tests/faults/miller_cut.patch applied and built, 11 corners | the planted fault measured before the faults check | 2026-12-22 |
| CI16 | `.ci/run` on a clean clone of commit 1b071ea with an empty HOME and the locked specification beside it, 8 cores | signoff run whole: every figure of col_iv's benches and the faults check | 2026-12-22 |

The solver holds design/iv.held.toml and sizes four things. It takes MSRC's fewest
fingers that source iv_bus_peak plus the slewing currents of CC and CF at the least-bias corner (13,
12.7 uA needed at ss_cold), bisects RF's segment length for the range check, and scans CC's and
CF's sides (1 um, then 0.25 um steps from 4 to 40 um) for the least capacitor area that keeps the
phase margin and both settling times inside their rows by their margins at every corner. It repeats
until nothing changes, at most four passes. The margins, in spec/column.toml, come from the errors
measured against ngspice. On iv_pm it is 0.25, since the equations read 10.6 to 11.7 deg above the
bench's Tian probe on the extracted cell (run IVS1). They leave out the drains' and the wiring's
capacitance, which the tables do not carry (MINP's drain alone adds about 70 % to MCS's gate at X,
IV-EQ4). A first solve with 0.15, from the schematic's closed-loop reading, gave CC 15.75 um and CF
16.5 um, which kept only 45.3 to 50.0 deg on the extracted cell. The settling rows take 0.35, since
the large-signal model read up to 35 % fast (ff_cold, run IVS1; 34.5 % in IV-EQ5). iv_range takes
0.05, iv_offset 0.5, and iv_offset_sigma 0.2 (the Pelgrom sum 4 % low, and a 40-sample sigma's
standard error of 11 %). The pair is held, so the predicted sigma, 756 uV at most, sits only 5 %
inside its held 800 uV.

### The iv bench

The bench feeds col_iv from {vdd}, takes VBP from col_bias, holds VREF at 1 V and loads BUS with
bus_cap and a current source. Its Tian probe sits between BUS and INN: a 0 V source carrying an AC
voltage injection, and a current injection into the node, each in an AC run of its own. In the DC
runs and the transient the probe is a plain short, so INN is BUS. Figures:

| figure | unit | how it is formed |
|---|---|---|
| offset_uv, offset_signed_uv | uV | V(BUS) - VREF at zero bus current, its magnitude and its sign |
| idd_iv_ua | uA | the converter's current from VDD and VDDPH at zero bus current (col_bias's own apart) |
| zt_kohm | kohm | -dV_OUT/dI_BUS at zero, by a central difference of the DC sweep |
| zt_droop_pct | % | the largest change of the incremental transimpedance from zt_kohm over the sweep to 1.25 x iv_bus_peak of both signs |
| vout_low_v, vout_high_v, lin_err_pct | V, V, % | V_OUT at the sweep's ends, and the largest deviation from the straight line over +-iv_bus_peak |
| pm_deg, fc_mhz, dc_gain_db | deg, MHz, dB | the loop gain by the Tian probe: 180 deg plus its phase where its magnitude falls through 1, that frequency, and its magnitude at 1 Hz |
| pm_closed_deg, fc_closed_mhz | deg, MHz | the same from the closed loop, T = H / (1 - H) with H = V(BUS) / V(VREF), printed beside only |
| t_fall_ns, t_rise_ns | ns | the bus current stepped from -iv_bus_peak to +iv_bus_peak in 1 ns (V_OUT falls) and back 2 us later: the time from each step until V_OUT stays within 1 % of the step of its value at the end of its hold. Not printed when V_OUT leaves that band in the last 1 us of the hold |
| *_pred_*, *_pred_err_pct | | the post script's predictions at the run's corner (transimpedance, phase margin, crossover, settling, supply, swing) and each one's error against the simulated figure |

The DC sweep runs from zero out to each end and is joined in the control block. A sweep started at
-5.6 uA followed a false solution at ff_cold (V_OUT of -40 V), and an operating point solved at
-iv_bus_peak from nothing took one at tt_cold (V_BUS near 2.5e16 V) with no error from ngspice, after
which the transient stopped with "timestep too small". So the transient starts at zero bus current,
ramps to -iv_bus_peak in 10 ns and holds it for 1 us before the first step. At every schematic corner
V_OUT just before that step equals the DC sweep's value at -iv_bus_peak within 0.01 uV.

The iv_mc bench is the same circuit at zero bus current, INN tied to BUS, with `op` only. It prints
offset_mc_uv, V(BUS) - VREF with its sign, and signoff takes its sigma over 40 mismatch samples at
tt.

**Why a probe and a pin.** The first form of the bench read the loop gain from the closed loop alone,
T = H / (1 - H). That is exact only where the OTA's two inputs see equal and opposite gain. Near the
crossover they do not, since BUS's path runs through the MLD/MLM mirror's pole and VREF's does not,
and the closed loop read 4.5 to 5.7 deg above a Tian probe on a split copy of the schematic (runs
IV-LG1 at tt and IV-LG2 at ss_cold, with the hand sizes). The loop is wholly inside the cell (RF runs
from OUT to BUS inside it), so a bench can open it only at a port, hence INN. On the schematic with
the sizes of the first solve, the bench's probe and a Tian probe that splits OUT from RF and CF in a
copy of the cell agree to 0.05 deg and 0.2 % (runs IV-LG3 at tt and IV-LG4 at ss_cold;
tests/test_iv_bench.py::test_probe_at_bus_against_a_probe_at_out). An LC break at INN, the second
method asked for, reads 3 to 7 deg higher, because it moves MINN's gate capacitance (0.30 pF at tt,
more than bus_cap) off BUS and onto the injection. The closed-loop reading stays printed
as pm_closed_deg, 3 to 8 deg above the probe (::test_closed_loop_reads_above_the_probe,
::test_lc_break_at_inn_reads_above_the_probe). The probe's DC gain agrees with the equations' a0
within 0.2 dB at tt and ss_cold.

Simulated on the extracted cell beside the prediction (run CI16; offset in uV, supply in uA,
transimpedance in kohm, droop in %, phase in deg, crossover in MHz, times in ns):

| corner | offset | idd | zt | zt_pred_err_pct | droop | vout_low_v | pm | predicted | closed loop | fc | dc gain (dB) | t_fall | t_rise | predicted |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 53.9 | 33.94 | 97.14 | 0.010 | 0.005 | 0.454 | 54.48 | 65.52 | 61.05 | 7.64 | 101.2 | 203.8 | 193.5 | 148.8 |
| tt_cold | 29.6 | 24.00 | 96.22 | 0.010 | 0.003 | 0.459 | 51.84 | 63.04 | 58.13 | 7.10 | 103.2 | 191.1 | 198.1 | 204.0 |
| tt_hot | 84.6 | 44.85 | 98.22 | 0.011 | 0.024 | 0.448 | 55.67 | 66.71 | 62.48 | 8.05 | 98.2 | 204.4 | 200.3 | 183.7 |
| ss_cold | 26.1 | 17.96 | 105.8 | 0.010 | 0.004 | 0.405 | 51.79 | 62.52 | 57.16 | 5.57 | 103.9 | 293.9 | 358.0 | 307.5 |
| ss_hot | 74.2 | 34.28 | 108.0 | 0.011 | 0.029 | 0.392 | 56.24 | 66.81 | 62.16 | 6.41 | 99.5 | 244.2 | 235.0 | 202.1 |
| ff_cold | 35.0 | 34.25 | 86.62 | 0.009 | 0.001 | 0.513 | 52.52 | 64.20 | 60.00 | 9.37 | 102.3 | 169.8 | 163.2 | 110.4 |
| ff_hot | 102.4 | 62.77 | 88.41 | 0.010 | 0.025 | 0.503 | 55.62 | 67.09 | 63.55 | 10.45 | 95.9 | 165.1 | 163.5 | 152.0 |
| sf_cold | 29.2 | 24.00 | 96.22 | 0.010 | 0.003 | 0.459 | 51.46 | 62.67 | 57.79 | 7.11 | 103.3 | 191.3 | 198.2 | 205.1 |
| sf_hot | 85.1 | 44.85 | 98.22 | 0.011 | 0.026 | 0.448 | 55.24 | 66.32 | 62.10 | 8.07 | 98.0 | 204.8 | 200.8 | 183.6 |
| fs_cold | 30.2 | 24.01 | 96.22 | 0.010 | 0.003 | 0.459 | 52.23 | 63.43 | 58.48 | 7.08 | 103.2 | 191.0 | 197.9 | 202.9 |
| fs_hot | 84.5 | 44.85 | 98.22 | 0.011 | 0.022 | 0.448 | 56.11 | 67.08 | 62.87 | 8.03 | 98.3 | 203.9 | 199.6 | 183.6 |

Every row of col_iv is met at every corner. The phase margin is the closest: 51.5 deg at sf_cold
against 50, with the equations 10.6 to 11.7 deg high, which the solver's margin of 0.25 covers. The
slowest step is the rising one at ss_cold, 358 ns against 500 ns, where MSRC's current less the bus
current charges CC and CF. The transimpedance agrees with the resistor's prediction within 0.012 %,
and it moves over the corners with rppd's sheet resistance and temperature (86.6 to 108.0 kohm). The
random offset's sigma over 40 samples at tt is 819 uV against 1000 uV (row iv_offset_sigma; the
Pelgrom sum gives 750 uV). The busload bench reads 235.8 to 239.0 fF for 16 tiles (row bus_load,
under bus_cap's 250 fF). The schematic reads about 4.3 deg more phase margin at every corner, most of
it lost to wiring between OUT and PB (12.5 fF, 1.7 deg) and on ND and X (2.2 and 2 deg; a scratch
check with those capacitors removed from the extracted netlist, first solve's sizes).

### Layout

col_iv is drawn by thalamsize/layout/col_iv.py on the shared generator, 56.18 x 70.66 um
(col_iv.area_um2 3969.7, run LU1). Top to bottom: MI1 in two rows in an n-well at VDDPH in its own
n-tap ring, beside the MBD/MBM mirror with dummies; one n-well at VDD in its n-tap ring holding the
MBPD/MTAIL/MSRC mirror in one row (symmetric about MBPD, dummies at both ends) and the input pair
common-centroid in two rows (MINN six, MINP six, then MINP six, MINN six), a dummy at each end of
each row; the MLD/MLM load in two cross-coupled rows with dummies, MCS and a ptap tie in each band;
a ptap strip across the guard ring under the load; and at the bottom CC, RZ and RF (the kit's rppd),
and CF. All sit in one ptap guard ring at VSS. Each capacitor's bottom plate (Metal5) comes down to
Metal1 through the kit's via stack at its left edge, and each top plate (TopMetal1) by a 1.64 um
strap to a landing stack below the plate, 0.6 um clear of the bottom plate. The generator refuses a
capacitor side under 2.4 um (there the kit's PCell draws a top plate 1.26 um wide, under TopMetal1's
1.64 um minimum), an rppd with an even b (a head at each end), and an rppd with b of 2 or more and
ps over 0.36 um (the kit's PCell fails with a NameError in its own code and leaves a pSD notch that
the DRC deck flags at 0.37 and 0.39 um). LU.b (SG13G2 layout rules, section 7.2 Latch-up) holds each
part of the n+ Activ outside the n-wells within 20 um of a substrate tie. Each of the load's two
rows is 42.37 um long, its middle farther than 20 um from both the ring's left side and the tie at
the row's right end: 22.04 um by hand for the upper row (on its top edge, where x =
hypot(43.72 um - x, 3.94 um)), and the kit's deck, which marks a shape only when all of it lies farther, passed it
(run LU1). So the floorplan runs a ptap strip from the ring's left side to its right under the load,
drawn as the ring's bottom side is (the kit's ptap1 between the two sides, the gaps filled, Metal1
joined to theirs), which made the cell 1.64 um taller. The generator finds the farthest part of each
nMOS's n+ Activ from the ring, its strips and the ties to within 1 nm (thalamsize/layout/latchup.py)
and refuses one past 20 um, or one it cannot show within, naming the farthest (LATCH_UP in the
floorplan, on for col_iv alone; on for col_tile it would refuse the tile test case with every device
at its largest, whose MN5/MN6/MN7 group sits 25.8 um away). Without the strip it refuses the
committed sizes, naming the upper row at the hand figure
(tests/test_layout_iv.py::test_load_without_its_strip_is_refused). The extraction carries both kit
devices, the top plate first as the kit's PCell and model have it. `make check-layout` checks the
three cells.

## Column array: col_array16 (build step 3)

col_array16 is the column: sixteen col_tile on one bus, the photoreceptor bias col_bias and the I/V
converter col_iv. It has no devices of its own. Its schematic is rendered by `thalamsize netlist`
from thalamsize/templates/col_array16.spice.j2, with every cell as its own schematic. The array is
not drawn yet, so signoff holds each of its rows on the schematic (the item ROW/schematic, for
example edge_ratio_100p/schematic) and fails the row itself, which stays in signoff/pending until
the layout exists.

| port | connects |
|---|---|
| VDD, VDDPH, VSS | every tile; col_bias takes VDDPH and VSS; col_iv takes all three |
| VTRNS, VGATE | every tile's switch and link gate |
| VREF | every tile's park level and col_iv's non-inverting input |
| OUT | col_iv's output |
| PD0 to PD15 | tile k's photodiode node, where a bench draws I_PH |
| SEL0 to SEL15, SELB0 to SELB15 | tile k's select pair |

Inside, col_bias's VBP biases every tile and col_iv, and every tile's BUS is col_iv's BUS and INN,
so the converter's loop closes at the array. Tile k's XR is tile k+1's XL, the net XSk+1, so the
link between pixels k and k+1 is tile k's MP4A and MP4B. An unselected tile parks its output node at
VREF through MPRK, and the selected one drives BUS through MSEL.

### Terminations

Pixel 0 has its own XS0 and no link to its left. Tile 15's XR is tied to its own XL, so its link
has both ends at XS15 and carries nothing, and pixel 15 also sees one neighbour. Both ends are then
free, as in the reference paper's network and in the equation layer's ladder (16 pixels, 15 links).
A fixed level at an end (VREF, say) would feed a current into the end pixel that no light makes and
show a false edge there, and a ring (pixel 15's XR on XS0) would couple the two halves of the
workload. Left open, tile 15's XR and the n-well of its link (XM15) would float whenever VGATE is
high. The end pixels are outside the edge figures (neither a boundary pixel nor flat).

### The edge bench

The bench (thalamsize/templates/benches/edge.sp.j2) feeds the array from {vdd}, holds VREF at 1 V
and VTRNS at 0 V (switch on), and draws I_PH from each PD pin by a current source. It runs eight
workloads: 10 pA, 100 pA and 1 uA on the 1 pA background with the bright half on the right (pixels
8 to 15) and then on the left, and 1 uA on 1 pA with VGATE at VDD (link off) in both directions.
Each workload is one DC sweep of a source idx from 0 to 15, and B-sources drive SELk high and SELBk
low at idx = k, so each sweep point is the operating point with pixel k selected, continued from the
one before. That is 128 operating points a run and one before them to read VDD, with no transient.
On the array at tt the sweep agrees with 16 separate operating points within 12.6 nV of V_OUT
(tests/test_edge_bench.py::test_sweep_agrees_with_separate_operating_points), and it is about seven
times faster. A run takes 8 to 10 s of one core.

| figure | unit | how it is formed |
|---|---|---|
| dev_NAME_k_mv | mV | V_OUT - VREF with pixel k selected, each pixel of each workload |
| xs_step_NAME_mv | mV | V(XS8) - V(XS7), across the boundary link, with pixel 0 selected |
| edge_peak_NAME_mv | mV | the larger magnitude of pixels 7 and 8 |
| edge_ratio_NAME | | edge_peak over the largest magnitude among pixels 1 to 5 and 10 to 14; not printed when that is zero |
| edge_ratio_10p, edge_ratio_100p, edge_ratio_1u | | the lower of the two directions, printed only when both are |
| *_pred, *_pred_err_pct, dev_pred_* | | the post script's predictions (below) |

NAME is the workload: 10p_right, 10p_left, 100p_right, 100p_left, 1u_right, 1u_left, 1u_off_right and
1u_off_left. The locked row edge_ratio_100p and the stretch row edge_ratio_10p read the worse
direction. The deviation from VREF holds col_iv's offset, as every pixel's output does.

After each run the post script (`python -m thalamsize.equations.post edge`) predicts each step's
outputs. The ladder of the equation layer (link.solve_array at the bias col_bias is predicted to
give) gives each pixel's output current, and the converter's predicted transimpedance and signed
systematic offset turn it into V_OUT = VREF + V_os - zt x I_out. The predicted edge ratio is formed
from these 16 outputs as the bench forms its own, offset included, and its error is taken against
the worse direction. The left workload is the right one mirrored, which holds for the ladder within
1e-6 (tests/test_edge_post.py::test_ladder_with_its_halves_swapped_is_the_mirror_image). The XS step
across the boundary link is predicted from the ladder's levels. With the link off each half sits at
its own flat-field output and XS level (supply.flat_error), so the predicted edge ratio is 1 by
construction and the step is the two levels' difference. A step the ladder refuses gets no
prediction, and the post script names the refusal on its standard error.

### Edge figures at every corner (run ED1)

| corner | 10p | predicted | 100p | predicted | error (%) | 1u | link off, right and left | XS step at 1u, on and off (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 5.72 | 5.98 | 6.29 | 6.43 | 2.3 | 6.52 | 1.0001, 1.0000 | 137 / 338 |
| tt_cold | 5.94 | 6.00 | 6.04 | 6.05 | 0.1 | 6.02 | 1.0001, 1.0000 | 109 / 264 |
| tt_hot | 5.66 | 5.78 | 6.54 | 6.60 | 0.9 | 6.85 | 1.0000, 1.0001 | 155 / 413 |
| ss_cold | 5.63 | 5.61 | 5.75 | 5.75 | 0.1 | 5.88 | 1.0002, 1.0000 | 110 / 263 |
| ss_hot | 5.91 | 6.05 | 6.66 | 6.74 | 1.2 | 6.69 | 1.0003, 1.0000 | 158 / 411 |
| ff_cold | 5.51 | 5.76 | 5.88 | 6.02 | 2.5 | 6.22 | 1.0001, 1.0000 | 109 / 265 |
| ff_hot | 5.40 | 5.43 | 6.49 | 6.51 | 0.4 | 6.90 | 1.0000, 1.0005 | 152 / 416 |
| sf_cold | 5.10 | 5.11 | 5.16 | 5.17 | 0.1 | 5.39 | 1.0001, 1.0000 | 103 / 264 |
| sf_hot | 4.56 | 4.62 | 5.05 | 5.09 | 0.7 | 5.60 | 1.0000, 1.0002 | 146 / 411 |
| fs_cold | 6.97 | 7.21 | 7.39 | 7.53 | 1.8 | 6.94 | 1.0001, 1.0000 | 117 / 265 |
| fs_hot | 7.65 | 7.93 | 10.22 | 10.40 | 1.8 | 8.66 | 1.0000, 1.0001 | 166 / 416 |

Run ED1 is `signoff sim signoff/column.toml edge --schematic` at all 11 corners on the working tree
of this change (2026-12-23, signoff 1.6c, ngspice 45). The whole signoff run of the change gives the
same figures on the same schematic.

edge_ratio_100p is met on the schematic at every corner, least at sf_hot (5.05 against 4). The two
directions agree within 1e-5 of the ratio at every corner, since the drawn link is symmetric and
the ends, where the array is not, are outside the figures. The prediction with the converter's
offset reads 0.1 % to 2.5 % high at 100 pA and 0.1 % to 4.6 % at 10 pA. The stretch row
edge_ratio_10p is met too (4.56 at sf_hot). At tt the prediction, the 16-pixel ladder deck of the
equation layer's tests (tests/cases/ladder16.sp, with the MPD V_SG of the prediction) and the array
read 6.43, 6.42 and 6.29 (tests/test_edge_post.py::test_edge_100p_three_ways_at_tt, which holds them
within 15 % of each other and the sense of pixels 7 and 8). In the same test the predicted XS step
across the boundary link reads 49.36 mV against the array's 49.24 mV at 100 pA, and 339.2 mV against
338.4 mV with the link off at 1 uA.

The 1 uA edge reads 5.39 to 8.66 and has no prediction. The ladder refuses an XS step over 100 mV
across a link, the range over which its linearised link was measured against ngspice, and the
boundary step at 1 uA is 103 to 166 mV. A large-signal link needs the tables at a forward-biased
source-to-well junction, which they do not sweep. The refusal is a listed miss,
miss:equations:edge_large_step, held by tests/test_edge_post.py::test_every_edge_step_is_predicted.

### Link off

With VGATE at VDD the array's outputs show no edge at 1 uA: the edge ratio is 1.0000 to 1.0005 in
both directions, every pixel's output being its own mirror error. Each XS level is then its pixel's
own, and the step across the boundary link is 263 to 416 mV.

The own row link_off holds the current that the off link passes. The second review's case 1 is why.
The first link (one pMOS with its n-well at XL) passes 200 nA with its gate at VDD when XR sits
0.6 V above XL at tt, 85 C (tests/test_link_well.py), through the forward-biased junction of its p+
drain at XR. The drawn link has one n-well for both devices at their middle node XM, so with the
link off XM floats to the higher side and the lower side's junction is reverse-biased.

The link bench (thalamsize/templates/benches/link.sp.j2) chains 16 extracted col_tile as the array
does, with VBP from the extracted col_bias and every tile selected onto a bus source of its own at
VREF, and puts a 0 V source in series with the boundary link (between tile 7's XR and tile 8's XL).
At the brightest step on the background it reads that link's current with VGATE at 0 V and at VDD,
in both directions (four operating points), and prints link_off_pct, 100 x off over on, the larger
of the two directions, only when both are formed.

The limit, 0.01 %, is derived from the junction of case 1. At the 85 C corners the step across the
off boundary link is 0.41 V (run ED1). A junction passes exp(-0.19 V / U_T) of its 0.6 V current at
0.41 V, U_T being 30.9 mV at 85 C (ideality 1), which is 1/470, or 0.43 nA. The on link carries 647
to 923 nA at the hot corners, so a forward-biased junction of that kind passes about 0.05 % of it.
The row's limit is a fifth of that. At the array's output, 0.01 % of the on current is 65 to 92 pA,
6.5 to 9 uV through RF.

| corner | on, right and left (nA) | off, right and left (pA) | link_off_pct | first link off, right and left (pA) | first link's link_off_pct |
|---|---|---|---|---|---|
| tt | 1030 / 1030 | 0.00286 / 0.00286 | 2.8e-07 | 0.103 / 0.00459 | 9.4e-06 |
| tt_cold | 1361 / 1361 | 0.00133 / 0.00133 | 9.8e-08 | 0.000173 / 0.000235 | 1.8e-08 |
| tt_hot | 789 / 789 | 0.156 / 0.156 | 2e-05 | 481 / 0.238 | 0.056 |
| ss_cold | 1399 / 1399 | 0.00131 / 0.00131 | 9.4e-08 | 0.000137 / 0.000132 | 9.7e-09 |
| ss_hot | 826 / 826 | 0.13 / 0.13 | 1.6e-05 | 446 / 0.152 | 0.05 |
| ff_cold | 1306 / 1306 | 0.00706 / 0.00706 | 5.4e-07 | 0.0269 / 0.0571 | 4.5e-06 |
| ff_hot | 748 / 748 | 0.494 / 0.494 | 6.6e-05 | 515 / 1.91 | 0.063 |
| sf_cold | 1526 / 1526 | 0.00141 / 0.00141 | 9.3e-08 | 0.00049 / 0.00122 | 8.2e-08 |
| sf_hot | 923 / 923 | 0.195 / 0.195 | 2.1e-05 | 453 / 0.406 | 0.046 |
| fs_cold | 1180 / 1180 | 0.00132 / 0.00132 | 1.1e-07 | 0.000139 / 0.000135 | 1.2e-08 |
| fs_hot | 647 / 647 | 0.139 / 0.139 | 2.1e-05 | 520 / 0.172 | 0.072 |

The drawn link (run LK1: `signoff sim signoff/column.toml link`, the extracted tile, 2026-12-23)
passes 0.0013 to 0.49 pA off, at most 6.6e-5 % of its on current (ff_hot), the same in both
directions. The first link (run LK2: the same bench on the schematic, with both link devices' n-well
moved from XM to XL in the rendered col_tile) passes 446 to 520 pA at the 85 C corners in the
direction that forward-biases its junction (0.046 % to 0.072 %) and fails the row there, by the
mechanism the derivation assumed (0.43 nA by hand against 0.45 to 0.52 nA simulated). At -40 C both
links pass femtoamperes. tests/test_link_bench.py runs both at tt_hot against the row's limit as
signoff/column.toml gives it (::test_drawn_link_off_under_the_row, ::test_first_link_off_past_the_row).

The row is on col_tile, which is drawn, and the bench holds col_tile alone. On the array (cell
col_array16, not drawn) signoff would fail the row for the missing layout, and the locked pending
list admits no new row of that kind.

### The readout bench

The decoder selects one pixel a 2 us slot (slot_us), and V_OUT must be within 1 % of its final
value 1 us after select (the row settle_1us). The readout bench (thalamsize/templates/benches/readout.sp.j2)
feeds the array as the edge bench does, with the switch and the link on, and drives each SEL and
SELB pair from a PWL source with 1 ns edges, one pixel high at a time. It simulates only the slots
around the edge. Pixel 6 is selected at the operating point, and slots 7, 8, 9 and 10 follow, the
first 100 ns after the start, for 8.1 us in all. Slots 7 to 9 enter or leave an edge pixel (7 or 8)
and slot 10 is the nearest of the others. The bench starts from the switch-on operating point,
since the first pixel of a row is selected no sooner than t_on after VTRNS falls (section "Switch
bench"). Four workloads each run one transient: the 100 pA and the 1 uA step on the 1 pA background
(readout_steps), bright on the right (pixels 8 to 15) and then on the left.

Each slot is judged against its own step, the change of V_OUT from the end of the slot before to
the end of its own. The worst over every slot of every workload is settle_err_pct, and the bench
names the slot and workload it came from. The figure of the slots that neither enter nor leave an
edge pixel is printed beside it as settle_err_others_pct.

| figure | unit | how it is formed |
|---|---|---|
| dev_NAME_k_mv | mV | V_OUT - VREF at the end of pixel k's slot; for pixel 6, at the end of the 100 ns lead |
| step_NAME_k_mv | mV | dev_NAME_k_mv less the slot before's |
| settle_err_NAME_k_pct | % | 100 x abs(V_OUT(select + 1 us) - V_OUT(end of slot)) / abs(step), only for a step of settle_floor_mv or more |
| t_settle_NAME_k_ns | ns | from select to the last time V_OUT lies outside 1 % of the step around its end value, interpolated between points; 0 when it never does |
| settle_err_pct, settle_worst_slot | %, | the largest settle_err over all slots and workloads, and its slot |
| settle_err_others_pct | % | the largest over slot 10, which leaves pixel 9 and enters pixel 10 |
| lead_drift_NAME_uv, points_NAME | uV, | V_OUT's change over the lead, and the transient's time points |
| t_settle_pred_*, tau_pred_*, t_settle_pred_err_* | ns, ns, % | the post script's predictions (below) |

NAME is the workload: 100p_right, 100p_left, 1u_right and 1u_left. A step under settle_floor_mv is
not divided; the bench prints its step and a line naming the slot and workload. A workload whose
transient takes more than four times tstop over the 20 ns maximum step (1620 points), or stops
before its end, withholds settle_err_pct, and the slots of one that stopped early print nothing.
The transient takes about 470 to 480 points a workload, so a run takes about 25 s of one core on the
schematic, and the post script about 7 s.

The transient uses Gear integration. With the trapezoidal rule at a 20 ns maximum step the settled
V_OUT wobbled by up to 11 uV at ss_hot, which is 1 % of a 1 mV step. With Gear at 20 ns it settles
within 1e-9 V. A trapezoidal run at a 2 ns maximum step (about 4100 points a workload) at tt and
ss_hot was taken as the reference. Against it the bench's dev_ and step_ agree within 0.1 uV, its
settle_err within 0.002 % of the step, and its 1 % times read 5 % to 7 % short (200 against 214 ns
at tt, 250 against 263 ns at ss_hot; run RO-REF1).

**The floor.** The output's rms noise is 0.53 mV at tt and 0.52 mV at ss_hot (run NS1, ngspice's
noise analysis of the array from 1 kHz to 1 GHz, pixel 7 selected, the 100 pA workload), so
settle_floor_mv is 1 mV, about twice the noise. A smaller step cannot be told from noise at the
output. The bench's own resolution, 0.002 % of the step, is far below. In run RO3 every slot's step
is over the floor, the least being 1.38 mV (slot 10 of 100p_right at fs_hot).

**The start from an operating point.** Slot 7 starts from the operating point with pixel 6
selected, where the whole readout would reach it after six slots. One comparison run (RO-SEQ1)
rendered the same template with the whole sequence (pixel 15 selected at the operating point, then
slots 0 to 15, 32 us) at tt and ran all four workloads. Over slots 7 to 10 it gave V_OUT at every
slot's end within 20 nV of the window's, every step within 0.1 uV and every 1 % time the same to
0.01 ns, since each slot before settles far inside its 2 us. The lead drift, V_OUT's change over
the first 100 ns, is under 2 pV at every corner (run RO3).

**Prediction beside.** After each run the post script (`python -m thalamsize.equations.post
readout`) predicts each judged slot's 1 % settling time and the closed loop's slowest time constant.
The bus currents come from the bench's levels through the converter's predicted transimpedance and
systematic offset (I = (V_os - dev) / zt). The closed loop's poles at the slot's final current
(iv.closed_loop with the specification table's bus_cap) give both, and col_iv's large-signal model
takes over where the step's swing at the converter's slew rate would take more than a quarter of
the linear 1 % time. No clean step needs it. The model leaves out the select switch's charge on the
bus. At one slot it is held against a single-pole hand calculation, tests/test_readout_post.py::test_slot_8_of_100p_right_by_hand.
A transimpedance stage whose loop is far faster than its feedback settles with tau = RF CF, and
reaches 1 % in RF CF ln(100). At tt, RF CF is 48.8 ns, and the model gives tau 37.3 ns and a 1 %
time of 186.8 ns for an 18 mV fall, 0.76 and 0.83 of the hand values. The loop's crossover (8 MHz)
is not far above the feedback pole (3.3 MHz), so the slowest pole is faster than 1 / (RF CF). The
test holds both within 35 %, which a factor of 2 breaks.

### Readout figures at every corner (run RO3)

| corner | settle_err_pct | from | steps over the floor (mV) | under the floor | t_settle (ns) | predicted (ns) | tau predicted (ns) | worst prediction error (%) | points |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4.8e-06 | slot 7 of 100p_right | 3.2 to 123.3 | 0 | 199 to 201 | 187 to 187 | 37.3 to 37.4 | 7.1 | 478 to 480 |
| tt_cold | 8.8e-06 | slot 7 of 100p_right | 4.8 to 158.3 | 0 | 200 to 203 | 181 to 183 | 37.1 to 37.3 | 10.8 | 478 to 480 |
| tt_hot | 3.5e-06 | slot 7 of 100p_left | 2.0 to 96.0 | 0 | 200 to 205 | 193 to 193 | 38.3 to 38.4 | 5.8 | 469 to 470 |
| ss_cold | 9.5e-06 | slot 7 of 100p_right | 5.5 to 179.3 | 0 | 248 to 250 | 217 to 220 | 44.4 to 44.9 | 13.0 | 477 to 478 |
| ss_hot | 4.5e-06 | slot 7 of 100p_right | 2.4 to 110.6 | 0 | 249 to 252 | 234 to 234 | 46.1 to 46.1 | 7.3 | 469 to 469 |
| ff_cold | 5.2e-06 | slot 7 of 100p_left | 4.0 to 137.0 | 0 | 146 to 160 | 147 to 148 | 30.1 to 30.2 | 8.0 | 470 to 472 |
| ff_hot | 6.2e-06 | slot 10 of 100p_right | 1.6 to 82.2 | 0 | 154 to 156 | 156 to 156 | 31.2 to 31.2 | 1.4 | 480 to 481 |
| sf_cold | 8.5e-06 | slot 9 of 100p_left | 5.3 to 169.8 | 0 | 200 to 203 | 180 to 182 | 37.0 to 37.2 | 11.1 | 477 to 480 |
| sf_hot | 2.5e-06 | slot 7 of 100p_left | 2.5 to 106.0 | 0 | 200 to 204 | 193 to 193 | 38.4 to 38.4 | 5.6 | 469 to 483 |
| fs_cold | 5.2e-06 | slot 9 of 100p_left | 4.0 to 144.7 | 0 | 199 to 203 | 181 to 183 | 37.1 to 37.3 | 10.8 | 478 to 479 |
| fs_hot | 2.8e-06 | slot 10 of 100p_left | 1.4 to 84.6 | 0 | 199 to 206 | 192 to 193 | 38.2 to 38.3 | 6.4 | 469 to 470 |

Run RO3 is `signoff sim signoff/column.toml readout --schematic` at all 11 corners on the working tree
of this change (2026-12-23). On the schematic, slots 7 to 10 meet settle_1us at every corner by a
wide margin. Each of them settles to 1 % in 146 to 252 ns, within 14 ns of the other slots at its
corner for steps of 1.4 to 179 mV, so the steps stay linear, and at 1 us the error is under 1e-5 %
of the step. The predicted 1 % times lie within 1.4 % (ff_hot) to 13 % (ss_cold) of the bench's,
short at every corner but ff_hot and two slots at ff_cold. The model leaves out the select switch's
charge and the drains' capacitance, as col_iv's own predictions do, and the bench's own times read
5 % to 7 % short of the trapezoidal reference.

With the extracted col_tile in the array the row fails. SEL's wiring capacitance onto V_GMN3 leaves
a slow tail on V_OUT after each select, and slot 11 of the 100 pA edge (a small step above the
floor) is outside 1 % at 1 us at tt and ss_cold. Each select edge steps V_GMN3 of the pixel being
selected and of the one being released, the photoreceptor's loop at 100 pA removes the step only
over microseconds, and MN3's current carries it to V_OUT. The tail does not grow with the step, so a
large step stays inside 1 % and a small one above the floor does not. This was seen in a deck of the
whole readout (pixels 0 to 15) on the extracted tile, not in a bench of the project, and none of its
figures is kept here. The readout bench judges slots 7 to 10 on the schematic only, where SEL does
not couple onto V_GMN3.

Runs named in this section and with the planted fault iv_source_div4:

| run | command or deck | what | date |
|---|---|---|---|
| RO1 | `signoff sim signoff/column.toml readout --schematic`, 11 corners, before the post script | the bench's levels and steps, the need of the 1 uA edge | 2026-12-23 |
| RO-SEQ1 | the readout template rendered with slots 0 to 15 (pixel 15 at the operating point), run in ngspice at tt | the whole sequence against the window | 2026-12-23 |
| RO-REF1 | the bench deck at tt and ss_hot with the trapezoidal rule at a 2 ns maximum step | the reference for Gear at 20 ns | 2026-12-23 |
| NS1 | the array at tt and ss_hot, pixel 7 selected, the 100 pA workload, `noise v(out) vref dec 20 1k 1g` | the output's rms noise, for the floor | 2026-12-23 |
| RO3 | `signoff sim signoff/column.toml readout --schematic`, 11 corners, with the post script | the figures above | 2026-12-23 |
| IVF1, IVF2 | thalamsize.equations.iv with MSRC at 3 fingers: iv.predict, then the loop at zero current | the sums of iv_source_div4 | 2026-12-23 |
| FR1 | RO3's command on a copy of the tree with tests/faults/iv_source_div4.patch applied and built | the planted fault measured before the faults check | 2026-12-23 |

## Monte Carlo of the flat outputs (build step 4)

The rows mc_flat_dark and mc_flat_bright hold the sigma of a flat pixel's output over the 100 pA
edge peak to 0.2 at most, on 40 samples (the architecture, section "Figures": pixel 3 in the dark
half and pixel 12 in the bright half, the edge bright on the right). The array is not drawn, so
signoff holds them on col_array16's schematic (items mc_flat_dark/schematic and
mc_flat_bright/schematic) and the rows stay in signoff/pending. signoff runs a row's samples at tt
only; the other typical corners are run by `make mc` and by hand (runs MC1 and MC500 below).

The solver sized the mirrors against mismatch.flat_sigma, which takes a pixel alone: MPD's, MN3's
and the photoreceptor's errors move MP2 and MP3 alike and cancel in I_MP3 - I_MN2 (section
"Equation layer"). In the array the link carries part of each pixel's MP2 current to its
neighbours, so a pixel whose front is off shows a false edge of its own, filtered by the network as
light is. At tt flat_sigma reads 0.08 and 0.12 (run FP1: the mc_flat columns of `thalamsize
predict --corner tt` before this change, 2026-12-23) where 500 samples of the bench read 0.129 and
0.197 (run MC500).

### The prediction through the ladder

thalamsize/equations/mc.py, printed by `thalamsize predict` (table mc_array, by device group) and by
the mc bench's post script at the first sample of each corner:

- Front: at each pixel's photocurrent, MB1's V_SG at the bias col_bias is predicted to give, each
  of MF1, MA1, MB1, MN3 and MPD has its one-sigma current error at its own bias
  (mismatch.device_sigma), carried to MPD's V_SG by a central difference of 1 % of that device's
  current through photo.state and supply.mn3.
- Ladder: link.solve_array at the workload (the 1 pA background, the 100 pA step on one half), and
  the inverse of its node equations' Jacobian (link.ladder_jacobian), so that a current error at any
  node moves every XS node and so every pixel's MN2 current. MPD's V_SG enters through MP2's gm at
  the node and MP3's gm at the output; MP2's and MN1's current errors at the node; MP3's and MN2's
  at the output; each link's conductance error across its step, MP4A's and MP4B's each weighted by
  the other's share of the pair's series conductance.
- Converter and bias: col_iv's offset sigma (iv.predict) on every output, through its predicted
  transimpedance; the sigma of MBP2's V_SG from col_bias's four MOS devices, common to every pixel
  (RB's own mismatch is not in it; 7.0 mV at tt, 6.7 mV at tt_cold and 7.4 mV at tt_hot in run PR5's build/sizes/predicted.json).
- The figure: a flat pixel's deviation over the same sample's peak (the larger of pixels 7 and 8),
  to first order d(dev_k / peak) = (d dev_k - dev_k / peak x d peak) / peak; each cause's part is
  summed in quadrature within its group, and the groups in quadrature.

tests/test_mc_equations.py holds it against a hand sum of two pixels and one link, the nonlinear
ladder solved again with one device moved, and the groups' root sum of squares.

Run PR5: `thalamsize predict --corner tt --corner tt_cold --corner tt_hot` on the committed sizes,
2026-12-23, run again at commit 22282e0 with the switch group (15 s wall for the three corners,
51 s of CPU). The sigma of each figure by device group, dark / bright (the edge
bright on the right):

| group | tt | tt_cold | tt_hot |
|---|---|---|---|
| photoreceptor (MF1, MA1, MB1) | 0.084 / 0.131 | 0.125 / 0.160 | 0.055 / 0.119 |
| mn3 | 0.059 / 0.095 | 0.089 / 0.119 | 0.037 / 0.084 |
| mpd | 0.019 / 0.031 | 0.029 / 0.037 | 0.012 / 0.028 |
| mp2 | 0.017 / 0.026 | 0.023 / 0.030 | 0.011 / 0.024 |
| mp3 | 0.032 / 0.050 | 0.046 / 0.059 | 0.021 / 0.046 |
| mn1 | 0.023 / 0.037 | 0.032 / 0.043 | 0.015 / 0.033 |
| mn2 | 0.045 / 0.072 | 0.064 / 0.086 | 0.029 / 0.064 |
| link (MP4A, MP4B) | 0.000 / 0.000 | 0.000 / 0.000 | 0.000 / 0.000 |
| converter (col_iv) | 0.052 / 0.055 | 0.037 / 0.035 | 0.080 / 0.083 |
| switch (MP5, MN5, MP6, MN7, MN6, MSEL, MPRK) | 0 | 0 | 0 |
| bias (col_bias) | 0.000 / 0.001 | 0.000 / 0.000 | 0.000 / 0.001 |
| all | 0.132 / 0.200 | 0.183 / 0.236 | 0.112 / 0.191 |

The photoreceptor and MN3 give most of it, as the review's run with mismatch on those devices alone
found; the link's own mismatch and the shared bias move the edge and the flat pixels alike and
nearly vanish from the ratio. The predicted 100 pA edge peak is 13.95 mV at tt (run PR5).

### The mc bench

thalamsize/templates/benches/mc.sp.j2 on col_array16's schematic: one operating point a pixel (a DC
sweep of the select index, 0 to 15, each pixel selected in turn), for the 100 pA step on the 1 pA
background bright on the right and then bright on the left. One mismatch sample a run.

| figure | unit | how it is formed |
|---|---|---|
| dev_right_k_mv, dev_left_k_mv | mV | V_OUT - VREF with pixel k selected, k = 0 to 15, each workload |
| edge_peak_right_mv, edge_peak_left_mv | mV | the larger magnitude of pixels 7 and 8 |
| flat_dark_over_edge | ratio | pixel 3's deviation over the peak, bright on the right (row mc_flat_dark) |
| flat_bright_over_edge | ratio | pixel 12's, bright on the right (row mc_flat_bright) |
| flat_dark_over_edge_left | ratio | pixel 12's, bright on the left (stretch row mc_flat_dark_left) |
| flat_bright_over_edge_left | ratio | pixel 3's, bright on the left (stretch row mc_flat_bright_left) |
| FIGURE_sigma_pred, FIGURE_sigma_pred_GROUP, edge_peak_pred_mv | ratio, mV | the post script's prediction of each figure and each group's part, at sample 1 of a corner only |

One sample takes 3.7 to 4.2 s of ngspice on one core (55 MB) and its post script 0.7 s of CPU; the
post script at sample 1, which predicts, 12.5 s (run ST1: MC500's tt sample 7 run again three times
and sample 1's post script once, each held to one idle core by taskset, 2026-12-23, beside a CI run
on two other cores). With numpy's default of one OpenBLAS thread a core, the same post script of
sample 7 took 1.9 to 2.0 s of CPU, against 0.7 s with one thread (run ST1, twice each, eight cores
seen), so every post script of signoff/column.toml runs with OPENBLAS_NUM_THREADS=1. On the nominal
array the two workloads' outputs are mirror images of each other:
tests/test_mc_bench.py::test_nominal_run_on_the_array_is_symmetric.

The mirrored workload's figures are held by the stretch rows mc_flat_dark_left and
mc_flat_bright_left (40 samples, sigma at most 0.2). As binding rows of the project's own, signoff
failed both ("col_array16 has no layout yet; met on the schematic"), and the locked pending list
takes no new row (`signoff lock` refused a row todo:spec:mc_left), so they are printed only until
the array is drawn; the row todo:cell:col_array16 in signoff/pending says so.

### 40 and 500 samples beside the prediction (runs MC1 and MC500)

Run MC1: `signoff sim signoff/column.toml mc --schematic --samples 40 --corner tt,tt_cold,tt_hot -j
2 --out build/runs/mc1`, 2026-12-23, 3 min 9 s wall, 5 min 57 s of user CPU. Run MC500: `make mc
MC_JOBS=6` (`thalamsize mc --jobs 6 --png docs/mc_hist.png`, which runs `signoff sim ... --samples
500` at the three corners into build/mc/sim and writes build/mc/report.json), on the committed sizes
at commit 11ba802, 2026-12-23, 30 min 20 s wall and 168 core-minutes on six cores while pytest and a
CI run held the other two. signoff seeds sample k with k, so MC1's samples are MC500's first 40. The
interval is the chi-square 95 % interval of a normal population's sigma; the worst sample is the
largest magnitude.

| corner | figure | predicted (PR5) | 40 samples (MC1) | 500 samples (MC500) | 95 % interval | predicted / MC500 | worst sample (seed) |
|---|---|---|---|---|---|---|---|
| tt | flat_dark_over_edge | 0.132 | 0.116 | 0.129 | 0.121 to 0.137 | 1.02 | -0.441 (272) |
| tt | flat_bright_over_edge | 0.200 | 0.165 | 0.197 | 0.186 to 0.210 | 1.01 | -0.630 (188) |
| tt | flat_dark_over_edge_left | 0.132 | 0.109 | 0.131 | 0.123 to 0.140 | 1.01 | -0.440 (42) |
| tt | flat_bright_over_edge_left | 0.200 | 0.166 | 0.190 | 0.179 to 0.203 | 1.05 | -0.606 (226) |
| tt_cold | flat_dark_over_edge | 0.183 | 0.151 | 0.175 | 0.164 to 0.186 | 1.05 | -0.719 (272) |
| tt_cold | flat_bright_over_edge | 0.236 | 0.198 | 0.229 | 0.216 to 0.244 | 1.03 | -0.735 (188) |
| tt_cold | flat_dark_over_edge_left | 0.183 | 0.151 | 0.176 | 0.166 to 0.188 | 1.04 | -0.697 (389) |
| tt_cold | flat_bright_over_edge_left | 0.236 | 0.187 | 0.220 | 0.207 to 0.235 | 1.07 | -0.877 (226) |
| tt_hot | flat_dark_over_edge | 0.112 | 0.106 | 0.111 | 0.105 to 0.119 | 1.00 | 0.354 (470) |
| tt_hot | flat_bright_over_edge | 0.191 | 0.156 | 0.193 | 0.182 to 0.206 | 0.99 | -0.604 (423) |
| tt_hot | flat_dark_over_edge_left | 0.112 | 0.093 | 0.113 | 0.106 to 0.120 | 0.99 | 0.363 (41) |
| tt_hot | flat_bright_over_edge_left | 0.191 | 0.167 | 0.185 | 0.174 to 0.197 | 1.03 | -0.493 (399) |

The mean 100 pA edge peak, bright on the right, is 14.59 mV at tt (sigma 1.95 mV), 21.62 at
tt_cold and 9.36 at tt_hot, against 13.95, 20.22 and 9.14 predicted (4 % to 7 % low).

The prediction is within 7 % of 500 samples at every figure and corner, inside a 40-sample sigma's
standard error of about 11 %. MC1's 40 samples read 4 % to 21 % below both; they are the 40 that
signoff runs at tt, and they read low by chance. The sigma of flat_bright_over_edge at tt over each
block of 40 of MC500's samples (seeds 1 to 40, 41 to 80 and so on to 480):

| block | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sigma | 0.165 | 0.200 | 0.205 | 0.233 | 0.228 | 0.184 | 0.193 | 0.226 | 0.163 | 0.183 | 0.210 | 0.165 |

So the item mc_flat_bright/schematic passes at tt on seeds 1 to 40 while the bright row's sigma at
tt is 0.197, and six of the twelve blocks read over 0.2 (the sixth just, at 0.2002). At tt_cold 500
samples put flat_bright_over_edge at 0.229 and its mirror at 0.220, past the limit with the whole
interval, as predicted (0.236); that row is not met at the typical corners, and the next change
resizes the photoreceptor and MN3 against the prediction through the ladder
(the row column:spec:mc_flat_bright in signoff/pending). The dark rows are met with their intervals
inside 0.2 at all three corners.

![Monte Carlo histograms](mc_hist.png)

docs/mc_hist.png is written by `make mc` (thalamsize/montecarlo.py, its PNG metadata names the
command, run MC500): each row a corner, the two flat pixels of both workloads and the two edge
peaks.

`thalamsize mc` reads every sample it asked for and refuses, with exit 2, a missing run folder,
deck seed or figure, a figure printed twice, garbled or not finite, a log in which ngspice reported
an error or its DC solver found no operating point, a corner not in the specification table, and a
corner the equation layer cannot predict. It exits 1 when a sigma is past its limit, as MC500 did
for flat_bright_over_edge and its mirror at tt_cold.

### Group by group (run MG1)

Run MG1: `make mc-groups MC_JOBS=6` at commit 11ba802, 2026-12-23, 30 min 43 s wall and 169
core-minutes on six cores beside a CI run on the other two; its report was written again by
`thalamsize mc --groups --no-run` from the same runs once the equation layer gave the switch group
its part (zero). For each device group, `thalamsize mc --groups` writes scratch copies of the four
cells with mm_ok=0 on every kit device outside the group (thalamsize/montecarlo.py, mismatch_off; a
line it cannot read is refused) and runs 40 samples of the mc bench at tt, tt_cold and tt_hot with
signoff. The group none, every device off, is held against a run of the same deck on the kit's
sections without mismatch: it differed by at most 0.0064 mV on any pixel and no two of its samples
differed at all. (With mm_ok=0 the kit's mismatch resistors keep nsmm = gauss(1, 1, 0) = 1 with
sw_mman=1, one sigma off their nominal section, so the check holds them within 0.05 mV, not at
zero.)

Measured sigma over 40 samples, the prediction through the ladder in brackets, the edge bright on
the right (dark is pixel 3, bright pixel 12):

| group | tt dark | tt bright | tt_cold dark | tt_cold bright | tt_hot dark | tt_hot bright |
|---|---|---|---|---|---|---|
| photoreceptor | 0.083 (0.084) | 0.104 (0.131) | 0.118 (0.125) | 0.123 (0.160) | 0.057 (0.055) | 0.098 (0.119) |
| mn3 | 0.059 (0.059) | 0.084 (0.095) | 0.086 (0.089) | 0.102 (0.119) | 0.040 (0.037) | 0.076 (0.084) |
| mpd | 0.022 (0.019) | 0.032 (0.031) | 0.032 (0.029) | 0.038 (0.037) | 0.014 (0.012) | 0.029 (0.028) |
| mp2 | 0.017 (0.017) | 0.028 (0.026) | 0.023 (0.023) | 0.032 (0.030) | 0.012 (0.011) | 0.026 (0.024) |
| mp3 | 0.035 (0.032) | 0.054 (0.050) | 0.048 (0.046) | 0.063 (0.059) | 0.023 (0.021) | 0.049 (0.046) |
| mn1 | 0.024 (0.023) | 0.040 (0.037) | 0.032 (0.032) | 0.046 (0.043) | 0.016 (0.015) | 0.036 (0.033) |
| mn2 | 0.047 (0.045) | 0.074 (0.072) | 0.066 (0.064) | 0.086 (0.086) | 0.032 (0.029) | 0.068 (0.064) |
| link | 0.000 (0.000) | 0.000 (0.000) | 0.000 (0.000) | 0.000 (0.000) | 0.000 (0.000) | 0.000 (0.000) |
| switch | 0.000 (0.000) | 0.000 (0.000) | 0.000 (0.000) | 0.000 (0.000) | 0.000 (0.000) | 0.000 (0.000) |
| converter | 0.050 (0.052) | 0.051 (0.055) | 0.035 (0.037) | 0.035 (0.035) | 0.075 (0.080) | 0.075 (0.083) |
| bias | 0.000 (0.000) | 0.000 (0.001) | 0.000 (0.000) | 0.000 (0.000) | 0.000 (0.000) | 0.000 (0.001) |
| root sum of squares | 0.132 (0.132) | 0.180 (0.200) | 0.178 (0.183) | 0.207 (0.236) | 0.112 (0.112) | 0.176 (0.191) |

The mirrored workload, the two groups that carry most:

| group | tt dark (pixel 12) | tt bright (pixel 3) | tt_cold dark | tt_cold bright | tt_hot dark | tt_hot bright |
|---|---|---|---|---|---|---|
| photoreceptor | 0.067 (0.084) | 0.130 (0.131) | 0.097 (0.125) | 0.156 (0.160) | 0.046 (0.055) | 0.122 (0.119) |
| mn3 | 0.049 (0.059) | 0.093 (0.095) | 0.072 (0.089) | 0.112 (0.119) | 0.033 (0.037) | 0.085 (0.084) |

Of the 96 figures over 0.005 (four figures, eight groups, three corners), 82 lie within 11 % of the
prediction and 94 inside their 95 % interval. The 14 past 11 % are the photoreceptor's and MN3's
parts at pixel 12 (the prediction high by 13 % to 29 %, in both workloads, since they are the same
samples) and three small parts at tt_hot (MPD and MP3, the prediction 11 % to 14 % low). The two
outside their interval are the photoreceptor's part at pixel 12 at tt_cold, 0.123 and 0.097 against
0.160 and 0.125. At pixel 3 both groups agree within 8 % at every corner. Pixel 3 and pixel 12 see
mirror-image networks, and the prediction is the same for both. Run MG2 (`thalamsize mc --groups
--group photoreceptor --samples 200 --corner tt_cold --jobs 6 --out build/mc/mg2`, 4 min 20 s wall,
24 core-minutes, seeds 1 to 200, so MG1's 40 among them) reads the photoreceptor's part at pixel 12
as 0.163 (95 % interval 0.148 to 0.180) bright on the right and 0.124 (0.113 to 0.138) on the left,
against 0.160 and 0.125 predicted, and at pixel 3 as 0.122 and 0.157 against 0.125 and 0.160. So
MG1's 40 samples read pixel 12 low by chance, and the groups agree with the prediction. Every part
that matters is the front's (photoreceptor and MN3) or the output mirrors' (MP3, MN2) or the
converter's; the link's own mismatch, the switch's and the shared bias's are under 0.001.

## Planted faults

Each fault is a patch under tests/faults/ (its first lines say it is a deliberate test bug) listed as
a [[fault]] in signoff/column.toml with `build = "make build"`: signoff applies it to a copy of the
project, rebuilds the netlists, the layout and the GDS there from the patched sizes and sources, and
runs the named check, which must go from pass to fail. tests/test_faults.py holds, for every patch,
that it says so, that it applies to the tree, that every sizes file it leaves loads (DR-6: a fault
fails its row, not the loader), and that `python -m thalamsize netlist` and `layout` succeed in a
patched copy of the sources and build something other than the clean copy does.

The figure by which each of the four spec and signoff-check faults below should fail was written here
before any run of the faulted design (hand sums; the device tables of build step 1 where stated). What signoff then
measured follows each, from run F1: `signoff run signoff/column.toml --only faults`, 2026-12-22, at
commit 2235e34 with the working tree's changes (these faults, their tests, the refusal of a sized
device that the schematic lacks, and the widest-finger bound), signoff 1.6c, ngspice 45, 8 cores;
read from build/signoff/column/report.json and each fault's logs under build/signoff/column/faults/.
All six faults listed then were caught, the two of the project's layout check (no_guard_ring,
no_dummy) among them.

### mn3_short_l: MN3 0.5/2 um instead of 0.5/8 um; fails = "spec:idd_on"

L = 2.0 um is legal (kit minimum 0.45 um, 10 nm grid) and leaves everything else as it is; V_C does
not depend on MN3 (its gate draws no DC current), so V_C,max stays at run P1's figures.

- Square law, current as 1/L from the extracted idd_on of run X2: four times, so 30.6 uA at
  ss_cold (7.66 x 8 / 2), 29.1 at sf_cold, 27.6 at tt_cold, 26.1 at fs_cold, 24.5 at ff_cold and
  18.6 uA at tt; 11.0 to 14.3 uA at the hot corners.
- The device tables (build step 1, sg13_hv_nmos W 0.5 um at V_GS = V_C,max, with V_DS = VDD - V_SG of
  MPD found from the pMOS table at the new current) give more: at L = 2 um the nMOS carries 4.8 to
  6.4 times its L = 8 um current, not 4 (the tables at L = 8 um give the simulated idd_on within
  0.5 % at every corner). Predicted idd_on: ss_cold 46.2 uA, sf_cold 45.0, tt_cold 43.1, fs_cold 41.1,
  ff_cold 39.1, tt 24.5; ss_hot 17.1, sf_hot 16.3, tt_hot 15.3, fs_hot 14.4, ff_hot 13.4 uA.
- Against 20 uA: the five cold corners fail by either sum (ss_cold by 2.3 times by the tables, 1.5
  times by the square law), tt by the tables only; the hot corners pass.
- MN3 stays saturated: at ss_cold MPD's V_SG at 15.4 uA is 1.71 V (pMOS table; 1.53 V by the square
  law at 10.2 uA), so MN3's V_DS = 2.97 - 1.71 = 1.26 V against an overdrive of 1.562 - 0.694 = 0.87 V
  (the table's V_T at L = 2 um). MP3 (V_SD 1.97 V at OUT = VREF) and MP2 (V_SD about 1.8 V) stay
  saturated too, so the supply current is three times MN3's.

Measured (run F1): caught, "spec:idd_on: 46.3823 uA (at most 20) at ss_cold; 11 values from 13.478 to
46.382, 6 outside". Per corner (each corner's run.log), idd_on in uA:

| | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tables (predicted) | 24.5 | 43.1 | 15.3 | 46.2 | 17.1 | 39.1 | 13.4 | 45.0 | 16.3 | 41.1 | 14.4 |
| square law, 1/L (predicted) | 18.6 | 27.6 | 12.6 | 30.6 | 14.3 | 24.5 | 11.0 | 29.1 | 13.4 | 26.1 | 11.8 |
| measured, extracted | 24.54 | 43.11 | 15.37 | 46.38 | 17.12 | 39.20 | 13.48 | 44.99 | 16.28 | 41.07 | 14.39 |

The tables' sum is within 0.6 % at every corner and names the same six failing corners; the square
law with current as 1/L reads 34 % low at ss_cold (the HV nMOS at 2 um carries six times its 8 um
current at the cold corners, not four) and would have missed tt. The bound in section "MN3 and the
column supply: idd_on" (idd_on passes 20 uA at ss_cold below L = 3.06 um, by the same square law) is
therefore on the unsafe side: by the same table sum idd_on reaches 20 uA at ss_cold at L = 3.71 um
(26.3 uA at 3.06 um).

With the solver's sizes and col_bias (this change), MN3 is 0.43/4.49 um and the patch cuts its L to
2.0 um. The tables' sum at the bias col_bias is predicted to give at each corner (the equation
layer's idd_on on the patched sizes file, run F2P, written before the fault's run), idd_on in uA:

| | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|
| clean sizes | 8.22 | 12.46 | 5.76 | 13.37 | 6.16 | 11.54 | 5.39 | 13.11 | 6.10 | 11.78 | 5.40 |
| patched, predicted | 21.36 | 35.62 | 14.28 | 37.66 | 15.08 | 33.64 | 13.49 | 37.23 | 15.09 | 33.87 | 13.42 |

The five cold corners and tt are predicted over 20 uA, so the fault should still be caught.
Measured (run CI15), idd_on in uA: tt 21.17, tt_cold 35.31, tt_hot 14.15, ss_cold 36.58, ss_hot 14.94,
ff_cold 33.37, ff_hot 13.39, sf_cold 36.88, sf_hot 14.96, fs_cold 33.59, fs_hot 13.29. Caught at the
same six corners, each within 2.1 % of the table sum.

### no_startup: col_bias's start-up branch left out; fails = "spec:bias_start"

The patch takes MBS1, MBS2 and CBS out of col_bias's schematic and sizes file; the generator draws only
the schematic's devices, so layout and schematic still agree. The sum before the run: without the
start-up the only seed out of the state with no current is leakage, mostly MBN2's off current
pulling VBP down (the tables at V_GS = 0: 48 to 60 fA at the four -40 C corners, 0.41 pA at tt and
22 to 62 pA at 85 C). Growing from a current I through VBP's capacitance C (about 85 fF with 16 tiles)
takes of the order of C n U_T / I, tens of milliseconds at -40 C against the bench's 100 us. So
t_start_us should be missing, and bias_start fail, at the five -40 C corners. At 27 C and 85 C the
sum gives 0.1 to 7 ms, yet the schematic deck of run BS1 (RB as one straight stripe) started within
the run at every warm corner, and at ff_cold too, while it stayed off at tt_cold, ss_cold, sf_cold
and fs_cold. The supply ramp couples VBP down through MBP2's capacitance, which the sum leaves out.
The fault is expected to be caught at those four corners at least.
Measured (run CI15), t_start_us: ss_cold none (the bench withheld ibias_na and t_start_us, the cell
still off after 100 us), fs_cold 47.66, tt_cold 39.10 and sf_cold 31.50, all over 26; ff_cold 13.39,
tt 15.55, ss_hot 17.52, and 10.48 to 12.18 at the other hot corners, all under. Caught, at four of the
five -40 C corners that the sum named; ff_cold started in time, as in run BS1. In the first faults
check (run CI14) the post script exited 2 at ss_cold, where the bench had withheld ibias_na, which
voided that run, and signoff counted no catch. The post script now prints the predictions alone when
the bench says it withheld ibias_na, so bias_start and bias_agree fail there by the missing figures
(tests/test_bias_equations.py::test_post_bias_when_the_bench_withholds_ibias_na).

### miller_cut: col_iv's CC at 2.4 um sides; fails = "spec:iv_pm"

The patch cuts the Miller capacitor CC from 18 um to 2.4 um sides, the smallest the generator draws:
9 fF instead of 0.49 pF, so the compensation is in effect left out while schematic, sizes and layout
still agree. The sums before the run (run FM1): with CC left out, each stage has its own pole, the
first stage's at gm_MINN / (a1 C_X) and the output's at (gds_MCS + gds_MSRC) / C_out, between 0.22
and 0.56 MHz and between 0.37 and 1.16 MHz over the 11 corners. The loop's gain of about 100 dB
carries it through unity near 55 to 85 MHz, where both have turned 90 deg each and the mirror and the
feedback network add the rest, so the phase margin is about -9 deg at every corner. The equation
layer with CC at 9 fF gives -4.7 (ss_cold) to -10.0 deg (ff_hot). Since the equations read about
11 deg high on the extracted cell, the bench should read lower still, and iv_pm (at least 50 deg)
fail at all 11 corners. The loop oscillates, so the settling figures should be withheld too.
Measured with `signoff sim signoff/column.toml iv` on the patched copy (run FMS1, extracted, 11
corners): pm_deg -19.8 (ss_cold) to -21.7 deg (ff_hot), t_fall_ns and t_rise_ns withheld at every
corner, and the DC figures unchanged (the operating point still exists). In the first such run the
post script exited 2 because the settling prediction refused an unstable closed loop, which voided
the run's figures; the equation layer now leaves the settling prediction out with its reason
(tests/test_iv_equations.py::test_a_step_that_does_not_settle_has_no_settling_figure) and the post
script says so and prints the rest. In the faults check of run CI16 it was caught by spec:iv_pm at
all 11 corners, -19.8 to -21.7 deg, as in run FMS1.

### link_w_div10: MP4A and MP4B at one finger of ten; fails = "spec:edge_ratio_100p/schematic"

The patch gives each link device one finger (0.3/3.49 um) instead of ten in the col_tile template.
The sizes file keeps ten, since the loader holds the link at ten equal fingers (DR-6), and the layout
is unchanged, since the row this fault must fail is held on col_array16's schematic, which uses the
col_tile schematic. When the array is drawn the patch must cut the drawn fingers as well. The
fault names the item edge_ratio_100p/schematic, because signoff fails the row edge_ratio_100p itself
while col_array16 has no layout, with or without the fault; against that row it answered
"spec:edge_ratio_100p fails without the fault too, so it can catch nothing" (run FS1: `signoff run
signoff/column.toml --only faults -j 4` on a copy of the working tree whose configuration held this
fault alone, 2026-12-23, 258 s; with the item, the same run answered "no item of
spec:edge_ratio_100p/schematic went from pass to fail" in 266 s).

The prediction before the run (`thalamsize predict` on the working tree, run PR4, 2026-12-23; the
ladder with one finger of each link device, at the bias col_bias is predicted to give, without the
converter's offset) and the result on the array's schematic with col_iv (run FW1: `signoff sim
signoff/column.toml edge --schematic` on a patched copy, 11 corners; both directions agree):

| corner | predicted | FW1 | drawn link, ED1 | 10 pA, FW1 | 1 uA, FW1 |
|---|---|---|---|---|---|
| tt | 26.45 | 15.78 | 6.29 | 8.00 | 35.77 |
| tt_cold | 28.27 | 34.87 | 6.04 | 26.90 | 19.68 |
| tt_hot | refused | 8.95 | 6.54 | 4.58 | 47.14 |
| ss_cold | 14.29 | 15.60 | 5.75 | 13.30 | 15.01 |
| ss_hot | refused | 12.79 | 6.66 | 5.97 | 46.68 |
| ff_cold | 34.48 | 20.65 | 5.88 | 11.07 | 28.24 |
| ff_hot | refused | 6.39 | 6.49 | 3.47 | 42.30 |
| sf_cold | 19.63 | 22.15 | 5.16 | 22.97 | 18.32 |
| sf_hot | refused | 13.18 | 5.05 | 6.47 | 42.03 |
| fs_cold | 43.52 | 25.67 | 7.39 | 13.29 | 21.37 |
| fs_hot | refused | 5.41 | 10.22 | 2.87 | 47.75 |

The fault escapes at every corner, as predicted: the 100 pA edge ratio stays at 5.41 (fs_hot) or
more against the limit of 4, and at all but ff_hot and fs_hot it rises above the drawn link's. A
link at a tenth lowers the edge peak, but the edge's tail across the flat pixels falls faster, and
with the solver's long mirrors the flat error that does not follow the link is small (DR-5). The
prediction and FW1 differ by up to 1.7 times where the step across the weaker link nears the 100 mV
to which the linearised link was measured (69 to 126 mV in FW1), and the ladder refuses the five hot
corners, where it passes 100 mV. The stretch row edge_ratio_10p does fail at ff_hot and fs_hot
(3.47 and 2.87), but a stretch row gates nothing. The fault stays planted and listed
(column:faults:link_w_div10 in signoff/pending), and the catch the plan gives for this case is
link_w_div10_mc on mc_flat_dark, with the Monte Carlo bench, planted and caught (below).

### iv_source_div4: col_iv's MSRC at 3 of its 13 fingers; fails = "spec:settle_1us/schematic"

The patch gives MSRC, the current source of col_iv's output stage, 3 of its 13 fingers in
design/iv.sizes.toml, about a quarter of its bias current rounded down to whole fingers. `make build`
renders and draws from the sizes, so schematic and layout agree. The row it must fail, settle_1us,
is held on col_array16's schematic, hence the item settle_1us/schematic.

The sums before the run (run IVF1: thalamsize.equations.iv with the patched sizes, 11 corners) put
MSRC's current at 2.96 (ss_cold) to 10.2 uA (ff_hot), against 12.8 to 44.3 uA with 13 fingers. That
is under the iv bench's 5.6 uA peak at seven corners, where the equation layer refuses the
converter's figures, and at the four hot corners where it solves them, the phase margin falls from
66.3 to 67.1 deg to 37.9 to 40.7 deg. The expectation was a failure at the cold corners, where the
stage has least current. The readout's own need was summed after the run: the output sources at
most 0.87 uA in it (the 1 uA edge's highest V_OUT, 72 to 89 mV above VREF at the cold corners, over
RF, run RO1), so no slot is short of current at DC.

The result (run FR1: `signoff sim signoff/column.toml readout --schematic` on a patched copy, 11
corners) fails at tt_cold (589 %), ss_cold (122 %) and sf_cold (60 %), each in slot 8 of 1u_left,
the rising step of 158 to 179 mV from the bright pixel 7 to the dark pixel 8. The mechanism is not
slewing but a large-signal oscillation. At tt_cold V_OUT swings between about 0.82 and 1.62 V for
the whole slot and ends it 159 mV below VREF instead of 78 mV above (an ngspice run of that workload
alone with the converter's nodes written out). fs_cold settles (0.0014 %), and at the seven other
corners every error stays under 1e-4 %. The loop at zero current with the patch (run IVF2) has a
phase margin of 30.6 to 40.7 deg against 62.5 to 67.1 deg, lowest at the three corners that fail
(30.6, 31.8 and 32.4 deg), and fs_cold, at 33.1 deg, is the next. The post script's model predicts
these slots to settle in 205 to 319 ns and refuses ss_cold's, so the catch is beyond the equation
layer, which has no large-signal instability.

### no_pulldown: MN6 left out; fails = "spec:idd_off"

MN6 leaves the schematic template, the generator's floorplan and the sizes file alike, so layout and
schematic still agree (lvs passes) and only the switch-off state changes: with VTRNS at VDD the
transmission gate MP5/MN5 is off and nothing drives V_GMN3. What holds it:

- Towards V_C: PSP 103 (the kit's model) puts a fixed conductance of 1e-15 S between each
  transistor's inner drain and source, so the off gate is 2e-15 S from V_C (MN5 and MP5, one finger
  each); MN5's subthreshold current adds while V_GMN3 is below V_C and vanishes above it (its gate is
  at 0 V, so its V_GS is -V_GMN3: nothing from about 0.3 V up).
- Down: MN5's n+ drain at V_GMN3 to the substrate. JUNCAP2 of the kit's HV nMOS card: generation
  current CSRHBOT = 100 A/m^3 over about 0.1 um of depletion and MN5's 0.34 um^2 drain, about 3e-18 A
  at 21 C (the diffusion part, IDSATRBOT = 5.4e-8 A/m^2, is 100 times less); n_i rises about
  fifty-fold to 85 C, so about 1.5e-16 A there. The HV nMOS card turns GIDL off (SWGIDL = 0); MN3's
  gate has no leakage term (IGINV and IGOV 0).
- Up: MP5's p+ drain at V_GMN3 in the n-well at VDD: its junction leakage, and GIDL (on in the HV
  pMOS card) with its gate at VDD about 2 V above that drain.
- So V_GMN3 settles where the off gate's 2e-15 S carries the difference of the two junctions: at
  most 1.5e-16 A / 2e-15 S = 0.08 V below V_C at 85 C, within a millivolt of it at -40 C, and above
  V_C where MP5's leakage wins. MN3 is then on about as with the switch on: idd_off = 3 I_MN3 at
  V_GS near V_C, worst at the top of the I_PH sweep. Predicted idd_off: about the idd_on of run X2
  at the cold corners (ss_cold 7.7 uA, sf_cold 7.3, tt_cold 6.9 uA) and no less than about 0.7 of it
  at the hot ones (ff_hot: 2.74 uA x (0.52 / 0.60)^2 = 2.1 uA): from about 2 uA to 7.7 uA against
  50 nA, a failure by 40 times or more at every corner.

Measured (run F1): caught, "spec:idd_off: 54925.5 nA (at most 50) at ff_hot; 11 values from 5249.5 to
54926, 11 outside". Per corner, idd_off against the same run's idd_on (switch bench, run.log):

| | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|
| idd_off (uA) | 5.25 | 6.49 | 40.3 | 7.18 | 28.7 | 20.1 | 54.9 | 7.31 | 38.3 | 6.11 | 42.4 |
| idd_on (uA) | 4.65 | 6.91 | 3.16 | 7.66 | 3.58 | 6.12 | 2.74 | 7.28 | 3.36 | 6.53 | 2.96 |

Every corner fails, as predicted, but the hand sum sized only the cold corners (idd_off 0.94 to 1.13
times idd_on at tt, tt_cold, ss_cold, sf_cold and fs_cold). At the hot corners and at ff_cold the side
that pulls V_GMN3 up (MP5's p+ drain in its VDD well) outweighs the off gate's return path by far
more than the hand sum allowed for, and V_GMN3 rises well above V_C: run D1 (ngspice 45 alone on
signoff's decks of run F1 for this fault, build/signoff/column/faults/no_pulldown/run/spec/switch/
CORNER/run.sp, with the control block replaced by switch-off operating points at I_PH = 1 uA and
0.1 pA that print V_C and V_GMN3; 2026-12-22) gives at 1 uA V_GMN3 = 3.40 V against V_C = 1.11 V at
ff_hot (VDD 3.63 V), 1.87 against 1.34 V at ff_cold, 1.385 against 1.342 V at tt and 1.536 against
1.563 V at ss_cold. So MN3 is driven harder than with the switch on, and idd_off reaches 20 times
idd_on at ff_hot. The sizes of those leakages (fA) are not pinned down by this hand sum; the catch
does not depend on them, since either side leaves MN3 on.

### vc_short_vdd: V_C joined to VDD in the layout; fails = "lvs"

The patched generator carries V_C's Metal3 column (x = 20.91 um) from its top track in band 1 on up
to the VDD bus's Metal2 track in band 0 (y = -4.51 um) and puts a Via2 there; the schematic is
unchanged. The added metal is drawn to the same widths and on the same grid as the router's own
(Metal3 0.2 um, in V_C's own column, so no other column comes nearer than before) and should leave
drc clean. Predicted: lvs fails, the layout's V_C (MF1's gate, MA1's and MB1's drains, MP5's and
MN5's sources) being one net with VDD, 18 nets in the layout against the schematic's 19, with the
labels VC and VDD on that one net.

Measured (run F1): caught, "lvs:col_tile: 18 nets in the layout, 19 in the schematic; in the layout,
port VDD also has 1 sg13_hv_nmos gate, 2 sg13_hv_nmos source/drain, 2 sg13_hv_pmos source/drain;
unmatched nets of the schematic: vc (1 sg13_hv_nmos gate, 2 sg13_hv_nmos source/drain, 2 sg13_hv_pmos
source/drain)". This fault changes thalamsize/layout/generate.py alone, so the catch also shows that
signoff's copy drew with the patched generator (below).

### mirror_spacing: 150 nm of Activ space in a mirror row; fails = "drc"

In the first MN1/MN2 mirror row (band 2) the patched MosGroup leaves 150 nm between the Activ of its
two instances instead of CHUNK_GAP (250 nm); the second instance and everything right of it in the
row moves 100 nm left. The facing Activ edges (the first instance's XL strip, the second's OUT strip)
are 1.5 um long (the mirror's finger width). Predicted: one Act.b error (Activ space 0.15 um
against 0.21 um) over those 1.5 um. Nothing else comes below its rule: the two strips' Metal1 and
contacts (0.16 um wide, 0.07 um inside the Activ) are 0.29 um apart (M1.b 0.18, Cnt.b 0.18), and the
gates and their contacts are at least 0.34 um further in. The two Activ areas stay apart, so lvs
still passes.

Measured (run F1): caught, "drc:col_tile/Act.b: KLayout: 2 of '5.5. Act.b : Min. Activ space or
notch: 0.21 um.' at (7.685, -12.38), (7.685, -12.907)". The kit's deck wrote three edge pairs, all
between x = 7.61 and 7.76 um (0.15 um) on the same two Activ edges: one over their whole 1.5 um and
two over parts of it (the Activ of an instance is more than one shape there); no other rule. So one
spacing error, as predicted, reported at two places.

### no_guard_ring and no_dummy: the project's layout check; command = "make check-layout"

no_guard_ring: the generator leaves out the ptap guard ring (its four ptap1 PCells and their fills).
no_dummy: the first MN1/MN2 row loses its right-hand dummy. Each entry gives the line the check must
print (`says`), set before either fault was run:
- no_guard_ring: "guard ring: no closed ptap ring". With no ring at all, nothing of Activ under pSD
  outside the n-wells closes.
- no_dummy: "has no dummy at its right end". The nearest MOS right of that row's last mirror finger
  is then MN3, beside the row in band 2, so the finding names it.

Measured, first in a trial run of these two entries alone (`signoff run --only faults` on a copy of
this configuration, 2026-12-22) and again in run F1: both caught, the command exiting non-zero and
printing the expected line. In F1 the no_dummy copy printed one finding: "nmos mirror (gate XL, rail
VSS), row at y = -12.38 um has no dummy at its right end: the MOS beside it at (16.68, -12.88) um is a
nmos with gate VGMN3, source VSS, drain $23". The no_guard_ring copy printed the ring finding and a
second one: with the ring gone, the nMOS sources no longer reach the VSS label, which sits on the
ring's Metal1, so the nMOS mirror's rail is an unnamed net. The check reports that the drawing's
mirrors ({('nmos', '$14'): [4], ...}) are not the schematic's ({('nmos', 'VSS'): [4], ...}).

### mirror_area_div9: each mirror device at a third of its W and L; fails = "spec:mc_flat_dark/schematic"

The patch is of design/column.sizes.toml: MPD, MP2, MP3, MN1 and MN2 keep their two fingers at a
third of their width and length, so each gate's area falls by 9. The sizes are legal for the kit
and on its 10 nm grid, so the loader accepts them, while check_solved refuses them (DR-6's bounds
are the solver's; section "Inputs and their bounds"); schematic, layout and prediction all read the
patched file. The fault names the item, not the row, because signoff fails mc_flat_dark itself while
col_array16 has no layout.

The prediction before the run, through the ladder on the patched sizes (run FP2: `thalamsize predict
--sizes` the patched file at tt, tt_cold and tt_hot), reads 0.267 / 0.410 at tt, 0.417 / 0.537 at
tt_cold and 0.181 / 0.361 at tt_hot (dark / bright). A hand sum from run PR5's groups at tt (dark),
written with these notes after the run: a ninth of the area gives three times each mirror group's
part, 0.019, 0.017, 0.032, 0.023 and 0.045 becoming 0.057, 0.051, 0.096, 0.069 and 0.135; with the
photoreceptor's 0.084, MN3's 0.059 and the converter's 0.052 unchanged, the root sum of squares is
0.23, past 0.2, below FP2's 0.267 because it keeps each device's gm/ID and its share through the
ladder as they were. Built in a patched copy of the working tree by `make build` (11 to 12 s, run
FB1), with drc, lvs and `make check-layout` clean there (run FB2, 2026-12-23), and run on 40 samples
at tt (run FMC1: `signoff sim signoff/column.toml mc --schematic --corner tt -j 2` in the patched
copy, 2026-12-23, about 64 s wall and 120 s of user CPU): 0.239 dark and 0.354 bright (0.262 and
0.440 for the mirrored workload) against 0.116 and 0.165 without the fault, so caught.

### link_w_div10_mc: MP4A and MP4B at one finger of ten; fails = "spec:mc_flat_dark/schematic"

The same cut as link_w_div10, made in the sizes file, so the schematic, the layout and the equation
layer all see a link of a tenth of its width. The prediction before the run through the ladder (run
FP2) reads 0.324 / 0.471 at tt and 0.401 / 0.518 at tt_cold, and refuses tt_hot, where the step
across a link reaches 119.6 mV, past the 100 mV to which the linearised link was measured. Built,
checked and run as mirror_area_div9 (runs FB1 and FB2). A hand sum, written with these notes after
the run: the link's own mismatch stays small against the rest, but the 100 pA edge peak falls from
13.81 to 4.00 mV at tt (run FE1, the edge bench at tt on the patched copy), so a flat sigma of the
clean design's 1.6 mV (0.116 x 13.8 mV) gives about 0.40 over the lower peak. Run FMC1, as above:
0.295 dark and 0.397 bright (0.277 and 0.537 mirrored), so caught, and the catch the plan gave for
link_w_div10 (DR-5) is made.

### The faults check: copies, the virtual environment, time

- Each fault runs in a copy of the whole project under /var/tmp (under 3 GB, so every file is copied,
  build/tables' 1.2 GB included; about 14 s from the start of the run to the first patch). signoff sets PYTHONPATH to the copy's root and rewrites the copied
  virtual environment's editable-install finder to point at the copy; `python -m thalamsize` from the
  copy's root also puts the copy first on sys.path. Two faults that change only the layout generator
  (vc_short_vdd, thalamsize/layout/generate.py; mirror_spacing, then thalamsize/layout/cellgen.py and
  now rows.py) were caught by lvs and drc at the place each patch draws, so the copies drew with their
  patched sources.
  tests/test_faults.py holds the same for the project's own copies (the imported package is the
  copy's, and each patched copy builds a netlist or layout other than the clean copy's).
- The virtual environment is not rebuilt: signoff copies .venv with hard links, keeping .venv/.done
  and its time, so make's venv target is up to date and each fault's build log starts at
  `python -m thalamsize netlist`. A fault's `make build` took 7 s.
- Run F1 took 3 min 30 s wall (209 s in the check; /usr/bin/time: 355 s user and 38 s system CPU in
  all) on 8 cores (`nproc`). signoff gives each check 8 // 6 = 1 core (-j 1). After the copies, lvs ran in 1 to 2 s, drc in 18 s, the two faulted spec runs (one row each, 11
  corners) about 85 s each, and then the clean spec check, run in the project's root on one core
  for every row, 102 s more; that last step is most of the wall time. The clean checks judge the
  project's own build/, so it must be current: `make build` ran just before run F1.

## Inputs and their bounds

Every file a designer types is checked where it is read, and a refusal names the file, the key and
the bound; the command exits 2 and writes nothing. The specification table and the limits file it
names are read in one place, thalamsize/specification.py, by every command that reads either
(`thalamsize netlist`, `predict`, `agree`, the benches' post script, the equation layer), so the
limits file's kit is checked wherever the table is read. The sizes file is read by
thalamsize/sizes.py, which `thalamsize netlist`, `thalamsize layout` and the equation layer call
with the col_tile schematic's device table (thalamsize/netlist.py, COL_TILE_DEVICES: each device
and its kind; the template renders each device's model from it).

Specification table (bounds beyond "a finite number"):

| key | bound | why |
|---|---|---|
| (top level), [conditions] | only the keys listed in specification.py | a misspelt key (vreff) would be ignored and the default used without a word |
| limits | a file that exists, kit = "ihp-sg13g2", each corner a name (once), a process of the device tables (tt, ss, ff, sf, fs), vdd above 0 V and a temperature | the corners are where every bench and prediction runs; another kit's limits have no tables or models here |
| vref | above 0 V and below the lowest corner supply (2.97 V, ss_cold and ss_hot) | the I/V converter holds the bus there and idle tiles park there; it cannot sit at or over a rail |
| iph_min, iph_max | at least 1 fA; below 1 A; whole decades apart, with slope_from and slope_to between | the figure names (vc_100fa_v, ...) are decade currents from 1 fA up |
| iph_points_per_decade | a whole number from 1 to 20 | the photo and switch benches solve one operating point a sweep point: 71 at 10 a decade, and the plan's budget gives a run 15 s of one core; 20 a decade doubles that |
| ibias_ph | refused as an unknown key | the bias window of the sign-off configuration (rows bias_min and bias_max) replaces it |
| signoff | a sign-off configuration that exists and includes the same limits file, each row named once over both files | its own rows (gate_pass_err, t_on and the bias cell's) bind the solver too |
| res (each corner) | typ, bcs or wcs of the kit's resistor corner library, typ where a corner names none | the resistor library that RB is predicted and run with |
| bias_min, bias_max (rows) | a min and a max of bias.ibias_na in nA, 0 < bias_min < bias_max <= 20 uA | a bias over the column's whole supply limit (idd_on, 20 uA) is a slip of unit |
| row_time_us, slot_us | above 0 us; 16 slots (col_array16's readout) within a row time | the reference paper reads its column in 2 us slots within a 260 us row |
| ton_levels | one to six rising currents within the sweep, each a whole number of fA, pA, nA or uA | each names a figure (t_on_1pa_us) |
| edge_background, edge_steps | within the sweep; the steps rising, above the background, each a whole number of fA, pA, nA or uA | the photoreceptor is predicted and benched over the sweep only; a step names its figures (edge_ratio_100p) |
| mc_step | one of edge_steps | the Monte Carlo rows are judged at an edge that the edge bench has |

The sizes loader holds what the kit can draw and the device tables cover: the kit's minimums, the
10 nm grid and the upper bounds below. DR-6's bounds on the mirrors (a finger of at least 0.9 um, a
gate of at least 1.35 um nMOS or 1.20 um pMOS, both on a 30 nm grid) and on the link (ten equal
fingers) are the solver's. thalamsize/sizes.py's check_solved holds them on every tile sizes file the
solver writes, before it is written, and tests/test_sizes.py holds the committed
design/column.sizes.toml to them, which signoff's [[rebuilt]] keeps equal to the solver's. So a
planted fault's patch of the sizes file (mirror_area_div9 at a third of each mirror's W and L,
link_w_div10_mc at one link finger) loads, renders, draws and is predicted, and a sizes file the
solver writes cannot break DR-6.

Sizes file, upper bounds (the lower ones are the kit's minimums, in the hand sizing):

| key | bound | why |
|---|---|---|
| kind | the schematic's kind of that device | an nMOS given as a pMOS would render and draw as a pMOS, another circuit than the one sized |
| wf | 5 um | the widest finger of the device tables (thalamsize/tablegen.py, W_UM); the equation layer reads nothing beyond the tables, so a wider finger has no table behind it; a wider device takes more fingers |
| l | 10 um (nMOS and pMOS) | the longest gate of the device tables (L_UM), for the same reason |
| nf | 20 | twice the link's ten. At the kit's shortest gate a finger adds 0.83 um to its row as drawn (MN5 to MN7's row, `make build` at 92058ce: one finger 1.13 um, two 1.96 um), so 20 fingers take about 17 um of the about 23 um inside the guard ring of a tile at the specification's tile_width of 26 um. It also bounds the layout generator's work: it places and routes each finger, and with MF1 at 100000 fingers it ran over 600 s and was stopped (main at 92058ce, before the bound) |
| DPH w, l | 25 um | the smaller side of the tile outline of the specification's stretch rows (tile_width 26 um, tile_height 25 um) |

With every device at its largest accepted size but MA1 (5 um fingers, 10 um gates, 20 fingers, the
diode 25 um square), the generator places and routes a tile 1271 um wide and 92.7 um tall in 2.3 s
(the sizes of tests/test_layout_tile.py::test_accepted_sizes_are_drawn[largest_but_ma1], the
generator alone, 2026-12-23, beside other runs). With MA1 also at its largest, and with MA1's
finger at 1.9 or 2 um beside MF1's 2 um, the generator stops with "PD: the row route ... misses the
Metal1" in under a second: PD's row route runs at one height over the photocircuit's row, and MA1's
gate, contacted from above, does not reach it. MA1 at 0.5, 1.1 and 1.5 um is drawn, and so is MA1 at
2 um beside MF1 at 4 um (the generator alone, 2026-12-22). It stays a listed miss
(miss:layout:pd_route_wide_ma1) until the generator joins each terminal to the row route.

The bias sizes file (col_bias's resistor RB, the kit's rhigh PCell bounds from its technology file
sg13g2_tech.json):

| key | bound | why |
|---|---|---|
| w | 0.5 um to 1 mm | rhigh_minW (the DRC deck's Rhi.a, GatPoly width 0.50 um) and rhigh_maxW |
| l | 0.96 um to 1 mm | rhigh_minL and rhigh_maxL |
| ps | 0.18 um to 0.39 um | rhigh_minPS (Gat.b, GatPoly space 0.18 um). From 0.4 um the PCell draws broken meanders (section "Photoreceptor bias: col_bias", run RP1) |
| b | 0 to 32 | 33 stripes at the kit's least width and space (0.68 um a stripe, 22.6 um with the pSD enclosure) fit within the about 23 um inside a column's guard ring at tile_width 26 um (a sum, not a run) |
| MBP1, MBP2 | the tile's MB1 (kind, wf, l, nf) | each tile's MB1 copies the bias 1:1 only at the same size; `thalamsize netlist`, `size` and the post script refuse other sizes, naming both files |

The eleven inputs that were accepted before these bounds, and their tests, are listed in the review
table, section "Garbled inputs".

## Run times

With the mc bench and its two faults (run CI22: `.ci/run` on a clean clone of commit 11ba802 with an
empty HOME and the locked specification beside it, held to two cores by `taskset -c 0,1`, while
`make mc` and `make mc-groups` ran on the machine's six other cores, 2026-12-23): 4425 s wall
(1:13:45 by `time`) and 142.8 core-minutes (8316 s user and 253 s system CPU), under CI's 120
minutes and the 80 planned for, with SIGNOFF OPEN on the pending rows alone and `make check-op`
clean (168 bench runs). pytest took 326 s and 356 s as its two processes (1272 passed, 7 listed
misses), the spec check 1286 s (1035 s in CI21) and the faults check 1746 s (1339 s in CI21), where
mirror_area_div9 took 339 s and link_w_div10_mc 304 s, each with its build on one core. The change
adds 160 mc runs to a whole run: 40 samples at tt in the spec check, 40 in each of the two faults
and 40 in the faults check's clean run of the item they name; a sample takes 3.7 to 4.2 s of
ngspice and 0.7 s of post script, and sample 1's post script, which predicts, 12.5 s (run ST1),
about 13 core-minutes in all. The rest of the 30 core-minutes over CI21 was not broken down; CI22
shared the machine with `make mc`'s six ngspice processes, and CI21 ran on a machine otherwise
nearly idle.

With the readout bench (run CI20: `.ci/run` on a clean clone of commit c192518 with an empty HOME and
the locked specification beside it, held to two cores by `taskset -c 0,1`, the machine otherwise
idle but for two ngspice runs of 12 and 17 s on another core, 2026-12-23): 3614 s wall (1:00:14 by `time`) and 106.5 core-minutes, over the CI's 60 minutes,
with SIGNOFF OPEN on the pending rows alone and `make check-op` clean. `make tables` took 500 s,
pytest 386 s (1085 passed, 7 listed misses), `make size` about 300 s, the spec check 875 s and the
faults check 1480 s (ten faults). The change adds 22 bench runs: 11 readout runs in the spec check
and 11 in iv_source_div4. A readout run takes 16.5 to 23 s of one core and its post script about
5 s, so iv_source_div4 took 448 s with its build. signoff started the faults in the order of
signoff/column.toml, two at a time, and iv_source_div4, last in that order, ran alone for its last
6.7 minutes, while pytest left one core idle for six.

Two changes followed. The faults are now listed longest first, and pytest runs as two processes at
once (the Makefile's pytest-first and pytest-rest). Run CI21 (the same on commit b6066e9) took 3475 s
wall (57:54 by `time`) and 112.6 core-minutes: pytest 262 s (1085 passed, 7 listed misses), the
spec check 1035 s and the faults check 1339 s. The spec check ran 160 s longer than in CI20 on the
same benches, which is this machine's spread from run to run. The 60 minutes are kept by 2 minutes
only. Running the solver beside the two pytest processes was tried after CI21 and saved nothing (616 s
for the three at once on two cores, against 262 s for pytest and then about 300 s for the solver in
CI21), so it was not kept.

With col_array16 on the schematic (run CI19: `.ci/run` on a clean clone of commit 4008286 with an
empty HOME and the locked specification beside it, held to two cores by `taskset -c 0,1`,
2026-12-23): 3300 s wall and 102 core-minutes of CPU time, with SIGNOFF OPEN on the pending rows
alone and `make check-op` clean. `make tables` took 503 s against 268 s in run CI17 and pytest 321 s
against 183 s (1005 passed, 5 listed misses). Other runs kept the machine's six other cores busy
during CI19, but run CI20, with the machine otherwise idle, took 500 s for the tables as well, so the
machine itself ran slower than on the day of CI17. In `signoff run` the spec check took 874 s and the
faults check 1239 s (nine faults, two at a time). The change adds 44 bench runs
to a whole run: 11 edge and 11 link runs in the spec check, 11 edge runs in link_w_div10 and 11 in
the faults check's clean run of that row. An edge run takes 8 to 10 s of one core (run ED1: 11 runs
in 18.5 s wall on 8 cores, 111 s of CPU time) and a link run about 5 s, about 5 core-minutes in all.

With col_iv (run CI17: `.ci/run` on a clean clone of commit 1b071ea with an empty HOME and the
locked specification beside it, held to two cores by `taskset -c 0,1`, 2026-12-22): 1698 s wall, at
most 57 core-minutes. `make tables` 268 s, pytest 183 s (929 passed, 3 listed misses), and in `signoff
run` the spec check 351 s and the faults check 680 s (eight faults, two at a time). The change adds 73
bench runs to a whole run: 11 iv, 40 iv_mc and 11 busload runs in the spec check and 11 iv runs in
miller_cut. They are short (the 11 iv runs of run IVS1 took 14 s wall on 8 cores, with their post
script), and the spec and faults checks grew by 33 s and -11 s
against run CI15's; the faults check varies with which faults share the two cores. `make size` solves the converter after the tile and the bias cell, in three passes here. On
8 cores the same run took 786 s wall (run CI16): pytest 149 s, the spec check 90 s and the faults
check 346 s.

With col_bias (run CI15: `.ci/run` on a clean clone of commit 3540813 with an empty HOME and the
locked specification beside it, held to two cores by `taskset -c 0,1`, so nproc read 2, 2026-12-22):
1597 s wall, at most 53 core-minutes. `make tables` 302 s, pytest 139 s (773 passed, 3 listed misses),
and in `signoff run` the spec check 318 s and the faults check 691 s (seven faults, two at a time). The
bias bench is the slow run: 16 extracted tiles and a 100 us transient of at least 2500 time points
took about 30 s of one core (31 s at tt in the no_startup fault), where the plan's budget gives a
bench run 15 s; each
spec fault's 11 runs go one after another, so no_startup alone took about 6.5 minutes. The change adds
33 bench runs to a whole run (11 bias runs in the spec check, 11 in no_startup, and col_bias's
instance in every photo and switch run). The whole run on 8 cores in the working tree before the
commit (run CI14: `make test` with the tables already built, 2026-12-22) took 857 s wall and
42.3 core-minutes of user time: pytest 140 s, the spec check 138 s and the faults check 500 s.

With the solver (run CI13: `.ci/run` on a clean clone of commit c2d4d57 with an empty HOME and the
locked specification beside it, 2026-12-22, 8 cores): 340 s wall; `make tables` 86 s, pytest 72 s
(635 passed, 3 listed misses; 144 s in run CI12, before the tables' faster interpolation), `make
size` 27 s (1051 corner evaluations in 8 processes, at most 27 s x 8 = 3.6 core-minutes), and in
`signoff run` the spec check 19 s and the faults check 100 s. On the 2 cores of the budget the solve
took 49 s (run SV1); it adds no bench run.

`make` from a clean tree (run MK2: a clean clone of commit c2d4d57 with an empty HOME and the locked
specification beside it, 2026-12-22, 8 cores): 240 s wall from the virtual environment to SIGNOFF
OPEN (the tables 73 s, the solve 20 s), rebuilt and lock passed.

With the specification reader and the sizes bounds (run CI12: `.ci/run` on a clean clone of
commit d61ca06 with an empty HOME and the locked specification beside it, 2026-12-22, 8 cores): 476 s
wall; pytest 144 s (575 passed, 3 listed misses: the tables' weak-inversion point and the two cases
of miss:layout:pd_route_wide_ma1), and in `signoff run` the spec check 35 s and the faults check
166 s. The change adds no bench run; its tests add a few seconds of pytest (the layout generator
at the largest accepted sizes about 2 s, and `make -n` on a copy of the sources).

With the equation layer (run CI11: `.ci/run` on a clean clone of commit e340252 with an empty HOME,
2026-12-22, 8 cores): 543 s wall. `make tables` 106 s, pytest 164 s (500 passed, one listed miss; the
equation layer's tests run two Monte Carlo decks, the 16-pixel ladder and one corner of `thalamsize
predict`), and in `signoff run` the spec check 43 s (17 s before: each photo and switch run now
ends with the post script, about 5 to 10 s of one core, most of it the log law's root solves over
the tables) and the faults check 187 s. `thalamsize predict` at all 11 corners (run PR1) took 82 s
wall on 8 cores (7.4 core-minutes); it is not part of `make test`.

With the planted faults and the layout check (run CI10: `.ci/run` on a clean clone of commit b808582
with an empty HOME, 2026-12-22, 8 cores): 298 s wall. Of that, `make tables` took 102 s (30 decks, 8
at once), pytest 41 s (312 passed, one listed miss), `make check-layout` under a second, and in
`signoff run` the faults check 102 s (six faults, one core each, each in a copy of the whole
project), the spec check 17 s and drc 6 s. The faults check is the largest part of `signoff run`
now. On the 2 cores the budget is set for, signoff gives each fault one core: the two spec faults run
11 corners each, one after another within the fault. They also run beside the four layout faults,
so the check should take two to three times as long. That was not run here.

With the device tables (run CI4: `.ci/run` on a clean clone of commit fa835f8 with an empty HOME,
2026-12-22, 8 cores): 156 s wall, of which `make tables` 74 s (30 decks, 8.9 core-minutes: 471 s of
ngspice and 61 s of conversion), pytest 33 s (248 tests, one listed miss), and the rest the virtual
environment, the build and `signoff run`. Before the tables:

On this machine (8 cores): `make test` 29 s wall (pytest 11 s, netlists and layout 3 s, `signoff run`
whole 15 s: drc 5 s, the 22 bench runs 13 s on the cores signoff uses); `.ci/run` on a fresh clone
with an empty HOME, the virtual environment included, 54 s wall (2026-12-21, 8 cores).
Each bench run takes under 2 s of one core (the switch bench: 71 operating-point pairs and four
transients of about 850 time points).

The faults check alone (run F1: `signoff run signoff/column.toml --only faults`, 2026-12-22, commit
2235e34 with the working tree's changes, six faults): 3 min 30 s wall on 8 cores, most of it the
spec runs on one core each (section "Planted faults").
