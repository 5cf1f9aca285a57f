import math

BOLTZMANN = 1.380649e-23
ZERO_C = 273.15


def kelvin(temp_c):
    return temp_c + ZERO_C


def lsb(vref, bits=8):
    """One LSB of a differential converter whose full scale is plus and minus VREF."""
    return 2 * vref / 2 ** bits


def quantisation_noise(step):
    return step / math.sqrt(12)


def ktc_noise(c, temp_c, differential=True):
    """Sampled kT/C noise in volts rms; a differential pair of equal capacitors doubles the power."""
    return math.sqrt((2 if differential else 1) * BOLTZMANN * kelvin(temp_c) / c)


def strongarm_noise_v(gm_over_id, c_int, dv, temp_c, gamma=1.0):
    """Input-referred rms noise of a StrongARM latch, differential, in volts.

    The integration phase sees 4 k T gamma / gm on each side over a noise bandwidth of
    1 / (2 T_int), with T_int = C_int dV / ID, so both sides together give
    4 k T gamma / ((gm/ID) C_int dV). C_int is one integration node's capacitance.
    """
    return math.sqrt(4 * BOLTZMANN * kelvin(temp_c) * gamma / (gm_over_id * c_int * dv))


def integration_time(c_int, dv, id_pair):
    """Time for one integration node to fall by dV under one input device's drain current."""
    return c_int * dv / id_pair


def integration_gain(gm_over_id, dv):
    """Differential gain of the integration phase, gm T_int / C_int."""
    return gm_over_id * dv


def regeneration_tau(c_out, gm_latch):
    return c_out / gm_latch


def decision_time(t_int, tau, gain, v_in, v_swing):
    """Integration, then regeneration of gain * v_in up to v_swing."""
    return t_int + tau * math.log(v_swing / (gain * abs(v_in)))
