"""Novrip's gain error, offset, ripple and noise from its block parameters."""

import math

F_CHOP = 50e3
NOMINAL_GAIN = 100.0
BOLTZMANN = 1.380649e-23
TRIANGLE_FUNDAMENTAL = 8 / math.pi**2


# Main loop

def closed_loop_gain(gm1, gm2, beta, loop_gain):
    """Gain of the closed loop, (gm1/gm2)/beta, lowered by the finite DC loop gain."""
    return (gm1 / gm2) / beta * loop_gain / (1 + loop_gain)


def gain_error(gm1, gm2, beta, loop_gain):
    """Relative error of the closed-loop gain against 100."""
    return closed_loop_gain(gm1, gm2, beta, loop_gain) / NOMINAL_GAIN - 1


def shaping_x(beta, gm2, cm, f=F_CHOP):
    """x = beta*gm2 / (4*f*Cm): a half chopping period over twice the main loop's time constant."""
    return beta * gm2 / (4 * f * cm)


def shrink_k(x):
    """k = tanh(x)/x, by which the closed main loop shrinks a triangle's peak."""
    return math.tanh(x) / x if x > 0 else 1.0


# Ripple with the ripple loop held

def triangle_peak(ios, cm, f=F_CHOP):
    """Peak of the output triangle that a square-wave current of amplitude Ios leaves on Cm with no loop."""
    return ios / (4 * f * cm)


def held_ripple_out(ios, beta, gm2, cm, f=F_CHOP):
    """Amplitude of the chopping fundamental of the differential output, ripple loop held.

    The square wave's fundamental, 4/pi of Ios, drives the closed main loop,
    whose transimpedance is 1/(beta*gm2 + j*2*pi*f*Cm), and pi/(2x) is the
    frequency over the loop's bandwidth. With no loop left (x to 0) this is
    8/pi^2 of the triangle Ios/(4*f*Cm).
    """
    x = shaping_x(beta, gm2, cm, f)
    return 4 / math.pi * abs(ios) / (beta * gm2) / math.hypot(1, math.pi / (2 * x))


def held_ripple(ios, beta, gm2, cm, gain, f=F_CHOP):
    """The chop bench's ripple with the ripple loop held: the output fundamental over the gain."""
    return held_ripple_out(ios, beta, gm2, cm, f) / gain


# Ripple loop

def rrl_loop_gain(gm5, a_int, cm, k, f=F_CHOP):
    """L = k*gm5*A_int / (4*f*Cm)."""
    return k * gm5 * a_int / (4 * f * cm)


def rrl_time_constant(c_int, cs, gm5, cm, k):
    """tau = Cint*Cm / (k*Cs*gm5)."""
    return c_int * cm / (k * cs * gm5)


def rrl_settling(tau):
    """Settling from a held start, 7.7*tau plus 0.15 ms for bias and main loop (the plan's budget form)."""
    return 7.7 * tau + 0.15e-3


def ripple_decay(tau, held_ripple, tolerance):
    """Time for the held ripple, released into the running loop, to fall to the settling tolerance: tau*ln(held/tolerance)."""
    return tau * math.log(held_ripple / tolerance) if held_ripple > tolerance else 0.0


def integrator_ripple(vos_int, gain, k):
    """Input ripple left by the integrator's offset.

    CH4 flips Vos_int across Cs at every edge, so the loop settles with a triangle
    of peak Vos_int where Cs sees it. The output triangle is larger by 1/k, and
    its fundamental is 8/pi^2 of its peak.
    """
    return TRIANGLE_FUNDAMENTAL * abs(vos_int) / (gain * k)


def summing_offset(current, cs, f=F_CHOP):
    """A DC current into the summing nodes (into sum_p less into sum_n) as an offset added to Vos_int.

    Over a period CH4 moves 4*Cs*Vos_int of charge between the summing nodes, and the
    loop must bring the same charge through Cs for a steady integrator.
    """
    return current / (4 * f * cs)


def running_ripple(vos_int, ios, beta, gm2, cm, gain, loop, f=F_CHOP):
    """Ripple with the loop running: the integrator's term plus the held ripple over L, both at their worst phase."""
    k = shrink_k(shaping_x(beta, gm2, cm, f))
    return integrator_ripple(vos_int, gain, k) + held_ripple(ios, beta, gm2, cm, gain, f) / loop


# Residual offset

def unchopped_offset(ios_mean, gm1):
    """The mean of the two held phases' offset currents, which no chopper moves: the output stage's offset over the first stage's gain."""
    return ios_mean / gm1


def gap_offset(q_gap, gm1, f=F_CHOP):
    """Charge left at the floating input gates in each of the two gaps a period, as a DC current over gm1."""
    return 2 * f * q_gap / gm1


def branch_offset(c_mismatch, swing, gm1, f=F_CHOP):
    """CH3 recharges the branch drains' capacitance mismatch by the op-on swing at every edge."""
    return 2 * f * c_mismatch * swing / gm1


def suppressed_current_offset(ios, loop, gm1, duty_error):
    """What is left of Ios over L is a square wave; only the phases' duty error turns it into DC."""
    return abs(ios) / loop * duty_error / gm1


def integrator_offset(vos_int, gain, k, duty_error):
    """The integrator's ripple, averaged over phases of unequal length."""
    return integrator_ripple(vos_int, gain, k) * duty_error


def residual_offset(terms):
    """Sum of the offset terms' magnitudes, a worst case."""
    return sum(abs(value) for value in terms.values())


# Noise

def pair_noise(gm, kelvin, gamma):
    """Input-referred thermal noise density of a differential pair of two devices, each of transconductance gm."""
    return math.sqrt(2 * 4 * BOLTZMANN * kelvin * gamma / gm)


def noise_estimate(terms, folding=1.2):
    """1.2 times the root sum of squares of the thermal terms, for the chopper's folded noise."""
    return folding * math.sqrt(sum(value**2 for value in terms.values()))
