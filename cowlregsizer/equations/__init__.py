"""Design equations of the self-referenced pre-regulator.

Numbers in brackets are the equations of "Modeling and Implementation of a Self-Reference Voltage
Pre-Regulator" (Sections 2 to 4). Every function takes and returns SI units.
"""
import math


def parallel(*resistances):
    return 1.0 / sum(1.0 / resistance for resistance in resistances)


def feedback_factor(r0, r1):
    """beta1 = R1 / (R0 + R1) [3]"""
    return r1 / (r0 + r1)


def ea_gain(gm1, ro2, ro4):
    """A_EA = gm1 (ro2 || ro4) [6, 7]"""
    return gm1 * parallel(ro2, ro4)


def buffer_gain(gm7, ro6, ro7, r3):
    """A_buffer = gm7 (ro6 || ro7 || R3), inverting [8, 9]"""
    return -gm7 * parallel(ro6, ro7, r3)


def follower_resistance(r0, r1, gm_pass):
    """R_out = (R0 + R1) || 1/gm(MN) [10]"""
    return parallel(r0 + r1, 1.0 / gm_pass)


def bias_current(un_cox, aspect_m11, rs, k1):
    """Ib = 2 / (un Cox (W/L)11 Rs^2) (1 - 1/sqrt(K1))^2, the square law [13]"""
    return 2.0 / (un_cox * aspect_m11 * rs ** 2) * (1.0 - 1.0 / math.sqrt(k1)) ** 2


def mirror_ratio(aspect_out, aspect_in):
    """K1 = (W/L)10 / (W/L)11 [14] and K2 = (W/L)14 / (W/L)8 [16]"""
    return aspect_out / aspect_in


def reference_current(k2, ib):
    """Iref = K2 Ib [15]"""
    return k2 * ib


def reference_voltage(r2, iref, v_diode):
    """Vref = R2 Iref + V_D0 [5]"""
    return r2 * iref + v_diode


def output_voltage(gain, beta1, vref):
    """VOUT = A / (1 + A beta1) Vref [2, 12]"""
    return gain / (1.0 + gain * beta1) * vref


def pole(resistance, capacitance):
    """A real pole 1/(R C) in rad/s, as a positive number [18, 19, 20]"""
    return 1.0 / (resistance * capacitance)


def ea_pole(ro2, ro4, c_ea):
    """P_out(EA) = 1 / ((ro2 || ro4) C_P(EA)) [18]"""
    return pole(parallel(ro2, ro4), c_ea)


def buffer_pole(ro6, ro7, r3, c_buffer):
    """P_out(buffer) = 1 / ((ro6 || ro7 || R3) C_P(buffer)) [19]"""
    return pole(parallel(ro6, ro7, r3), c_buffer)


def output_pole(gm_pass, c_out):
    """P_out = gm(MN) / C_P(out) [20]; the paper prints C_P(EA) there, where the output capacitance is meant"""
    return gm_pass / c_out


def miller_ea_pole(ro2, ro4, c_ea, buffer_gain_magnitude, cc):
    """P_out(EA)(Miller) = 1 / ((ro2 || ro4) (C_P(EA) + (1 + |A_buffer|) Cc)) [22]"""
    return pole(parallel(ro2, ro4), c_ea + (1.0 + buffer_gain_magnitude) * cc)


def miller_buffer_pole(gm7, c_buffer):
    """P_out(buffer)(Miller) = gm7 / C_P(buffer) [23]"""
    return gm7 / c_buffer


def crossover(loop_gain_dc, dominant_pole):
    """Unity-gain frequency of a loop dominated by one pole, in rad/s"""
    return loop_gain_dc * dominant_pole


def phase_margin(crossover_frequency, poles, zeros=()):
    """Phase margin in degrees of a loop whose dominant pole lies far below its crossover.

    The dominant pole contributes 90 degrees. Every other left-half-plane pole takes atan(wc/p), and every
    right-half-plane zero (the Miller zero, gm7/Cc) takes atan(wc/z) as well.
    """
    lag = sum(math.degrees(math.atan(crossover_frequency / pole)) for pole in poles)
    lag += sum(math.degrees(math.atan(crossover_frequency / zero)) for zero in zeros)
    return 90.0 - lag


def miller_capacitance(beta1, gm1, follower_gain, poles, zeros_per_cc, target_margin, cc_max=100e-12):
    """Smallest Cc whose crossover beta1 gm1 A_follower / Cc meets a phase margin [22, 23].

    zeros_per_cc is gm7, so that the right-half-plane zero is gm7 / Cc. The margin rises with Cc, so the search
    halves an interval.
    """
    def margin(cc):
        crossover_frequency = beta1 * gm1 * follower_gain / cc
        return phase_margin(crossover_frequency, poles, [zeros_per_cc / cc] if zeros_per_cc else [])

    low, high = 1e-15, cc_max
    if margin(high) < target_margin:
        raise ValueError(f"no Cc up to {cc_max * 1e12:g} pF gives {target_margin:g} degrees")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if margin(middle) >= target_margin:
            high = middle
        else:
            low = middle
    return high


def injection_current(vin, vgs11, rinj):
    """Start-up current into M11 through RINJ while the core current is low: (VIN - VGS11) / RINJ"""
    return (vin - vgs11) / rinj


def detector_threshold(vin, vsg20, rth, share):
    """Core current at which the detector switches: share of (VIN - VSG20) / RTH.

    share is 1 while the core is below (two halves pull up) and 1/2 once it is above, so the detector sets at
    the whole reference current and clears at half of it.
    """
    return share * (vin - vsg20) / rth


def hold_delay(capacitance, vin, v_switch, leak):
    """Time for the leak current to bring the hold node from VIN down to the inverter's switching point"""
    return capacitance * (vin - v_switch) / leak

