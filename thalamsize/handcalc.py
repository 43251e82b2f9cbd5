"""Hand calculations for col_tile, from the subthreshold law and the square law with stated constants.

These are the sums of the design notes' section "Hand sizing", written once so that a test can hold
them against ngspice (tests/test_hand_sums.py). They are hand sums, not the equation layer: one
operating point each, typical process, and every constant is stated here with where it came from.

Constants of sg13_hv_nmos (typical):
  TOX_N, NSUB_N   the kit's PSP model card for the HV nMOS (parameters TOXO and NSUBO, typical section
                  of the kit's HV MOS corner library, scale factor 1): 7.4256 nm and 1.8552e23 m^-3.
  KP_N, VT_N      square law I_D = KP/2 * (W/L) * (V_GS - V_T)^2 fitted once to ngspice (tt, 27 C,
                  W/L = 0.5/8 um, V_DS = 2 V, V_SB = 0; a straight line through sqrt(I_D) over
                  V_GS = 1.1-1.6 V): 96 uA/V^2 and 0.624 V. KP is the fitted strong-inversion factor,
                  mobility over the slope factor, as the square law uses it.
  KP_P, VT_P      the same for sg13_hv_pmos (tt, 27 C, W/L = 3/3 um, |V_DS| = 2 V, |V_GS| = 1.2-1.8 V):
                  27.2 uA/V^2 and 0.634 V.
Physical constants: CODATA k, q, eps0; relative permittivities 3.9 (SiO2) and 11.7 (Si); intrinsic
carrier density 1.0e16 m^-3 at 300 K.
"""
from __future__ import annotations

import math

K_B = 1.380649e-23
Q = 1.602176634e-19
EPS0 = 8.8541878128e-12
EPS_OX = 3.9 * EPS0
EPS_SI = 11.7 * EPS0
NI_300K = 1.0e16  # m^-3

TOX_N = 7.4256e-9  # m
NSUB_N = 1.8552e23  # m^-3
KP_N = 96e-6  # A/V^2
VT_N = 0.624  # V
KP_P = 27.2e-6  # A/V^2
VT_P = 0.634  # V (magnitude)


class HandCalcError(ValueError):
    """A hand sum asked outside the region where its law holds."""


def thermal_voltage(temp_c: float) -> float:
    """kT/q in V."""
    return K_B * (temp_c + 273.15) / Q


def cox_n() -> float:
    """Gate-oxide capacitance of the HV nMOS, F/m^2 (4.65 fF/um^2)."""
    return EPS_OX / TOX_N


def gamma_n() -> float:
    """Body-effect factor sqrt(2 q eps_si N_sub) / C_ox, sqrt(V) (0.534)."""
    return math.sqrt(2 * Q * EPS_SI * NSUB_N) / cox_n()


def two_phi_f(temp_c: float = 27.0) -> float:
    """2 phi_F = 2 kT/q ln(N_sub / n_i), V (0.866 at 27 C). n_i is held at its 300 K value; only
    the 27 C sums use it."""
    return 2 * thermal_voltage(temp_c) * math.log(NSUB_N / NI_300K)


def slope_factor(vsb: float, temp_c: float = 27.0) -> float:
    """Subthreshold slope factor n = 1 + gamma / (2 sqrt(2 phi_F + V_SB)) of the HV nMOS. The depletion
    charge is taken at the textbook surface potential 2 phi_F; in weak inversion the surface sits a
    little lower, so this n reads a few per cent low."""
    if vsb < 0:
        raise HandCalcError(f"V_SB = {vsb} V: the body-effect sum is for V_SB >= 0")
    return 1 + gamma_n() / (2 * math.sqrt(two_phi_f(temp_c) + vsb))


def body_effect_vt_n(vsb: float, temp_c: float = 27.0) -> float:
    """V_T of the HV nMOS at V_SB: VT_N + gamma (sqrt(2 phi_F + V_SB) - sqrt(2 phi_F))."""
    phi = two_phi_f(temp_c)
    return VT_N + gamma_n() * (math.sqrt(phi + vsb) - math.sqrt(phi))


def ispec_n(w_over_l: float, n: float, temp_c: float = 27.0) -> float:
    """EKV specific current 2 n beta U_T^2 with beta = n KP_N W/L (KP_N is mobility over n), A."""
    return 2 * n * n * KP_N * w_over_l * thermal_voltage(temp_c) ** 2


def vgs_ekv_n(i_d: float, w_over_l: float, vsb: float = 0.0, temp_c: float = 27.0) -> float:
    """Gate-source voltage of the HV nMOS in saturation at any inversion level (EKV interpolation):
    V_GS = V_T(V_SB) + 2 n U_T ln(exp(sqrt(I_D / I_spec)) - 1)."""
    if i_d <= 0:
        raise HandCalcError(f"I_D = {i_d} A must be positive")
    n = slope_factor(vsb, temp_c)
    ic = i_d / ispec_n(w_over_l, n, temp_c)
    return body_effect_vt_n(vsb, temp_c) + 2 * n * thermal_voltage(temp_c) * math.log(math.expm1(math.sqrt(ic)))


def photoreceptor_vpd(ibias: float, ma1_w_over_l: float, temp_c: float = 27.0) -> float:
    """The PD node: MA1 (source at VSS) carries the bias current, so V_PD = V_GS of MA1 at I_bias."""
    return vgs_ekv_n(ibias, ma1_w_over_l, 0.0, temp_c)


def vc_slope_mv_per_decade(vsb_mf1: float, temp_c: float = 27.0) -> float:
    """Signed slope of V_C against log10(I_PH), mV/decade: + n kT/q ln(10).

    Sense: V_C rises with I_PH. MF1 (gate V_C, source PD) carries I_PH in weak inversion while the loop
    holds PD where MA1 carries the bias current, so V_C = V_PD + V_GS(MF1) and each decade of I_PH
    adds n kT/q ln(10) to V_GS(MF1) at its source potential V_SB = V_PD. The sign is +1: the
    opposite of equation (1) of the reference paper (A Low Power Analog CMOS Vision Chip for Edge
    Detection Using Electronic Switches, Section II)."""
    return +1000 * slope_factor(vsb_mf1, temp_c) * thermal_voltage(temp_c) * math.log(10)


def square_law_current_n(vgs: float, w_over_l: float) -> float:
    """Saturation current of the HV nMOS by the square law, A; refused below V_T + 0.1 V, where the
    square law no longer holds."""
    if vgs < VT_N + 0.1:
        raise HandCalcError(f"V_GS = {vgs} V is within 0.1 V of V_T = {VT_N} V: not a square-law point")
    return KP_N / 2 * w_over_l * (vgs - VT_N) ** 2


def w_over_l(dev) -> float:
    """Total W over L of one device from the sizes file (wf * nf / l)."""
    return dev.wf * dev.nf / dev.l


def mirror_copies(devs: dict) -> float:
    """How many times MN3's current flows from VDD: the diode MPD's own plus MP2's and MP3's copies,
    each in the ratio of its W/L to MPD's (3 with equal devices)."""
    ref = w_over_l(devs["MPD"])
    return 1 + w_over_l(devs["MP2"]) / ref + w_over_l(devs["MP3"]) / ref


def mn3_current(vgmn3: float, devs: dict) -> float:
    """MN3's current at gate voltage V_GMN3 (its source at VSS), square law, A."""
    return square_law_current_n(vgmn3, w_over_l(devs["MN3"]))


def supply_current_on(vgmn3: float, devs: dict, leakage: float = 0.0) -> float:
    """Current into VDD with the switch on: MN3's current times the mirror copies, plus leakage, A.
    The inverter MP6/MN7 draws no static current and the select switch only passes the output
    current, which the mirrors already count; leakage is picoamperes at 27 C."""
    return mirror_copies(devs) * mn3_current(vgmn3, devs) + leakage


def vsg_square_law_p(i_d: float, w_over_l_p: float) -> float:
    """|V_GS| of an HV pMOS in saturation by the square law (source at its well), V."""
    return VT_P + math.sqrt(2 * i_d / (KP_P * w_over_l_p))
