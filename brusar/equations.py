import math

from scipy import integrate, special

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


def regeneration_tau_for(t_decision, t_int, gain, v_in, v_swing):
    """The largest regeneration time constant that still decides v_in within t_decision."""
    if t_decision <= t_int:
        raise ValueError(f"the integration alone ({t_int:.3g} s) takes the whole decision time")
    return (t_decision - t_int) / math.log(v_swing / (gain * abs(v_in)))


def reset_width(ron_um, c, t_reset, level):
    """Width in um of a reset device of ron_um ohm um that charges c to level of VDD within t_reset."""
    return settling_width(ron_um, c, math.log(1 / (1 - level)), t_reset)


def settling_width(ron_um, c, taus, t):
    """Width in um of a device of ron_um ohm um through which c settles for taus time constants within t."""
    return ron_um * c * taus / t


def decision_time(t_int, tau, gain, v_in, v_swing):
    """Integration, then regeneration of gain * v_in up to v_swing."""
    return t_int + tau * math.log(v_swing / (gain * abs(v_in)))


# CDAC

def transfer(v_in, code, vref, a, bits=8):
    """VTOPP - VTOPN for trial code c: only the DAC steps are divided by 1 + Cp/Cs."""
    half = 2 ** (bits - 1)
    return v_in - a * vref * (code - half) / half


def attenuation(cs, cp):
    return cs / (cs + cp)


def cs_for_ktc(noise_v, temp_c):
    """Capacitance per side that holds the differential kT/C noise to noise_v."""
    return 2 * BOLTZMANN * kelvin(temp_c) / noise_v ** 2


def cs_for_parasitic(cp, fraction):
    """Capacitance per side that keeps a fixed top-plate parasitic within fraction of Cs."""
    return cp / fraction


def dnl_sigma_carry(sigma_unit, bits=8, arrays=2):
    """Sigma of the DNL at the major carry in LSB.

    The width of code 2^(b-1) - 1 is C_msb minus all lower bits, 2^b - 1 independent units;
    the differential step averages the two arrays.
    """
    return math.sqrt(2 ** bits - 1) * sigma_unit / math.sqrt(arrays)


def carry_errors(coupling):
    """|coupling of bit k - coupling of all lower bits| for k = 1 .. b-1, coupling[k] in units."""
    return [abs(coupling[k] - sum(coupling[:k])) for k in range(1, len(coupling))]


def carry_budget_met(coupling, budget):
    """Every carry error within budget, both in units."""
    return max(carry_errors(coupling)) <= budget


def switch_array(caps, cp, bottoms, v_top, new_bottoms):
    """One switching event of a floating top plate.

    caps are the bottom-plate groups (F), bottoms their voltages before and new_bottoms
    after, cp the top plate's parasitic to ground. Returns the new top-plate voltage and
    the charge that each group's bottom-plate source delivers.
    """
    total = sum(caps) + cp
    new_top = v_top + sum(c * (after - before) for c, before, after in zip(caps, bottoms, new_bottoms)) / total
    delivered = [c * ((after - new_top) - (before - v_top)) for c, before, after in zip(caps, bottoms, new_bottoms)]
    return new_top, delivered


def trial_codes(v_diff, vref, a, bits=8):
    """The trial codes of one conversion and its result, with an ideal comparator."""
    word, trials = 0, []
    for bit in range(bits - 1, -1, -1):
        trial = word | (1 << bit)
        trials.append(trial)
        if transfer(v_diff, trial, vref, a, bits) > 0:
            word = trial
    return trials, word


def conversion_charge(code, units, cu, cp, vref, bits=8):
    """Charge from VREFP in one conversion of an input at the centre of code, both arrays.

    units[k] is the unit count of bit k, and one terminating unit stays at VREFN. The
    input is held, so the conversion starts from its own last trial code. The array holds
    mid-scale while the top plates track the input; P-side bottom plates take the
    complement of the trial code and N-side the code.
    """
    half = 2 ** (bits - 1)
    caps = [n * cu for n in units] + [cu]
    a = attenuation(sum(caps), cp)
    v_diff = a * vref * (code + 0.5 - half) / half
    trials, _ = trial_codes(v_diff, vref, a, bits)
    charge = 0.0
    for invert, v_in in ((1, (vref + v_diff) / 2), (0, (vref - v_diff) / 2)):
        def levels(c):
            return [vref * (((c >> k) & 1) ^ invert) for k in range(bits)] + [0.0]

        # sampling, with the top plate held at the input
        bottoms = levels(half)
        charge += sum(c * (after - before) for c, before, after in zip(caps, levels(trials[-1]), bottoms)
                      if after == vref)

        # conversion, with the top plate floating
        v_top = v_in
        for trial in trials[1:]:
            new_bottoms = levels(trial)
            v_top, delivered = switch_array(caps, cp, bottoms, v_top, new_bottoms)
            charge += sum(q for q, level in zip(delivered, new_bottoms) if level == vref)
            bottoms = new_bottoms
    return charge


def reference_charge(units, cu, cp, vref, bits=8):
    """Charge from VREFP per conversion, averaged over inputs at every code centre."""
    return sum(conversion_charge(code, units, cu, cp, vref, bits) for code in range(2 ** bits)) / 2 ** bits


def pair_offset(avt_mv_um, abeta_pct_um, w, l, gm_id):
    """Sigma of a differential pair's input offset in mV from its Pelgrom coefficients.

    The current-factor term is referred to the input through ID/gm.
    """
    area = math.sqrt(w * l)
    threshold = avt_mv_um / area
    factor = 1e3 * (abeta_pct_um / 100 / area) / gm_id
    return math.hypot(threshold, factor)


# OFFSET

def comparator_offset(avt_mv_um, abeta_pct_um, pair_w, pair_l, gm_id, latch_w, latch_l, dv):
    """Sigma in mV of a StrongARM's input offset: the pair's, and the latch NMOS pair's threshold
    mismatch referred to the input through the integration's gain (gm/ID) dV.

    The latch PMOS pair turns on only once op and on have fallen by a threshold, when the
    imbalance has grown further, so it is left out.
    """
    latch = avt_mv_um / math.sqrt(latch_w * latch_l) / integration_gain(gm_id, dv)
    return math.hypot(pair_offset(avt_mv_um, abeta_pct_um, pair_w, pair_l, gm_id), latch)


def pair_area_for_offset(avt_mv_um, abeta_pct_um, gm_id, sigma_mv):
    """Gate area in um2 a side that holds a pair's offset sigma to sigma_mv; the inverse of pair_offset."""
    return (avt_mv_um ** 2 + (10 * abeta_pct_um / gm_id) ** 2) / sigma_mv ** 2


def expected_largest(n):
    """Expected largest |x| of n samples of a standard normal x."""
    value, _ = integrate.quad(lambda x: 1 - special.erf(x / math.sqrt(2)) ** n, 0, math.inf)
    return value


# SAMPLING SWITCH AND DRIVERS

def settling_taus(step, error):
    """Time constants for a first-order step of step volts to come within error volts."""
    if not 0 < error < step:
        raise ValueError(f"an error of {error:.3g} V does not lie between 0 and the step of {step:.3g} V")
    return math.log(step / error)


def boosted_fraction(c_boot, c_gate):
    """The part of VDD that the bootstrap capacitor holds across the switch's gate and source."""
    return c_boot / (c_boot + c_gate)


def boot_capacitance(c_gate, fraction):
    """The bootstrap capacitance that keeps fraction of VDD on a gate node of c_gate."""
    if not 0 < fraction < 1:
        raise ValueError(f"a boosted fraction of {fraction:g} does not lie between 0 and 1")
    return c_gate * fraction / (1 - fraction)


def group_load(units, bit_units, opposite_units, cu, total):
    """A bit-line group's bottom plates as its driver sees them.

    The top plate floats. The groups of the group's own bit step with it and lift the top
    plate along, and in a SAR step the bit above steps the other way at the same moment
    and pushes the top plate against it.
    """
    return units * cu * (total - bit_units + opposite_units) / total


def driver_width(c, swing, isat_um, ron_um, band, t):
    """Width in um of a driver that moves c through swing and settles within band in t.

    The first half of the swing goes at the saturation current isat_um per um, and the
    rest settles as a first-order step through the on-resistance ron_um.
    """
    if not 0 < band < swing / 2:
        raise ValueError(f"a band of {band:.3g} V does not lie between 0 and half the swing of {swing:.3g} V")
    return c * (swing / 2 / isat_um + ron_um * math.log(swing / 2 / band)) / t
