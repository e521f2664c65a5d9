# -----------------------------------------------------------------------------
# model.py  Read-error and access-time model of the macro
# -----------------------------------------------------------------------------
"""Read errors and access time from device currents and node charge.

The log of a subthreshold current is Gaussian in threshold voltage, with a
spread of sigma_Vth / (n U_T). A bit fails when the current that should win
at the output NAND2's trip level loses to the current against it. The access
time is the sum of each stage's charge over its driving network's effective
current.
"""

import math

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
KELVIN = 273.15


class ModelError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Mismatch
# -----------------------------------------------------------------------------
def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / ELECTRON


def sigma_vth(coefficient_v_um, width_um, length_um):
    """Pelgrom's law, sigma_Vth = A_VT / sqrt(W L)."""
    if not coefficient_v_um > 0:
        raise ModelError(f"threshold mismatch coefficient {coefficient_v_um} V um: the spread would be zero")
    if not (width_um > 0 and length_um > 0):
        raise ModelError(f"device {width_um} x {length_um} um has no area")
    return coefficient_v_um / math.sqrt(width_um * length_um)


def log_sigma(sigma_vth_v, slope_factor, temp_c):
    """Spread of ln I for a device in subthreshold."""
    if not sigma_vth_v > 0:
        raise ModelError("threshold spread is zero, so every failure probability would be zero")
    if not slope_factor >= 1:
        raise ModelError(f"subthreshold slope factor {slope_factor} is below 1")
    return sigma_vth_v / (slope_factor * thermal_voltage(temp_c))


# -----------------------------------------------------------------------------
# Lognormal sums
# -----------------------------------------------------------------------------
def lognormal_sum(mus, sigmas):
    """Fenton-Wilkinson: the sum of independent lognormals as one lognormal
    with the same mean and variance. Returns (mu, sigma) of its log."""
    if not mus or len(mus) != len(sigmas):
        raise ModelError("a lognormal sum needs one sigma per term")
    mean = sum(math.exp(mu + sigma ** 2 / 2) for mu, sigma in zip(mus, sigmas))
    variance = sum((math.exp(sigma ** 2) - 1) * math.exp(2 * mu + sigma ** 2) for mu, sigma in zip(mus, sigmas))
    sigma_sum = math.sqrt(math.log(1 + variance / mean ** 2))
    return math.log(mean) - sigma_sum ** 2 / 2, sigma_sum


def log10_upper_tail(z):
    """log10 of P(X > z) for a standard normal X, kept finite far out in the
    tail, where erfc underflows."""
    if z < 30:
        return math.log10(0.5 * math.erfc(z / math.sqrt(2)))
    # asymptotic series of Mills' ratio
    return (-z * z / 2 - math.log(z * math.sqrt(2 * math.pi)) + math.log1p(-1 / z ** 2)) / math.log(10)


def tail_sigma(log10_probability):
    """The z at which a standard normal's upper tail is 10**log10_probability,
    that is the margin to failure in standard deviations of ln I."""
    if not -1e6 < log10_probability < math.log10(0.5) + 1e-12:
        raise ModelError(f"log10 probability {log10_probability} is not that of a tail beyond the mean")
    low, high = 0.0, 2000.0
    for _ in range(200):
        middle = (low + high) / 2
        if log10_upper_tail(middle) > log10_probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def log10_loss_probability(mu_good, sigma_good, mu_bad, sigma_bad):
    """log10 of P(I_bad > I_good) for lognormal currents."""
    spread = math.hypot(sigma_good, sigma_bad)
    if not spread > 0:
        raise ModelError("both currents have zero spread")
    return log10_upper_tail((mu_good - mu_bad) / spread)


# -----------------------------------------------------------------------------
# Subthreshold law
# -----------------------------------------------------------------------------
def subthreshold_current(i0, vgs, vds, slope_factor, dibl, temp_c):
    """I = I0 exp((Vgs + eta Vds) / (n U_T)) (1 - exp(-Vds / U_T))."""
    ut = thermal_voltage(temp_c)
    return i0 * math.exp((vgs + dibl * vds) / (slope_factor * ut)) * (1 - math.exp(-vds / ut))


def slope_factor(vgs, current, temp_c):
    """n from the steepest rise of ln I against Vgs, which is in subthreshold."""
    ut = thermal_voltage(temp_c)
    steepest = 0.0
    for (v1, i1), (v2, i2) in zip(zip(vgs, current), zip(vgs[1:], current[1:])):
        if i1 > 0 and i2 > 0 and v2 > v1:
            steepest = max(steepest, math.log(i2 / i1) / (v2 - v1))
    if not steepest > 0:
        raise ModelError("the current does not rise with Vgs")
    return 1 / (steepest * ut)


def dibl(vds_low, current_low, vds_high, current_high, slope, temp_c):
    """eta from the off-current at two drain voltages, both well above U_T."""
    ut = thermal_voltage(temp_c)
    if not (current_low > 0 and current_high > 0 and vds_high > vds_low):
        raise ModelError("DIBL needs two positive currents at rising Vds")
    saturation = (1 - math.exp(-vds_high / ut)) / (1 - math.exp(-vds_low / ut))
    return slope * ut * math.log(current_high / current_low / saturation) / (vds_high - vds_low)


def off_current_law(i_ref, vds_ref, slope, eta, temp_c):
    """Off-current against Vds at Vgs = 0, anchored at one measured point."""
    i0 = i_ref / subthreshold_current(1.0, 0.0, vds_ref, slope, eta, temp_c)
    return lambda vds: subthreshold_current(i0, 0.0, vds, slope, eta, temp_c)


# -----------------------------------------------------------------------------
# Read errors
# -----------------------------------------------------------------------------
def stack_log_current(i_stack, devices, sigma):
    """ln I of a series stack whose devices conduct like resistors that each
    scale as exp(dVth / n U_T): I = I_nom N / sum(exp(X_j))."""
    mu_sum, sigma_sum = lognormal_sum([0.0] * devices, [sigma] * devices)
    return math.log(i_stack * devices) - mu_sum, sigma_sum


def summed_log_current(i_device, devices, sigma):
    """ln of the summed current of identical devices with independent spread."""
    return lognormal_sum([math.log(i_device)] * devices, [sigma] * devices)


def log10_zero_failure(i_stack, stack_devices, sigma_stack, i_pull_up_off, pull_ups, sigma_pull_up):
    """A 0 fails when the summed pull-up leakage at the trip level beats the
    stack's on-current there."""
    good = stack_log_current(i_stack, stack_devices, sigma_stack)
    bad = summed_log_current(i_pull_up_off, pull_ups, sigma_pull_up)
    return log10_loss_probability(*good, *bad)


def log10_one_failure(i_pull_up_on, sigma_pull_up, i_stack_off, sigma_stack):
    """A 1 fails when the one off NMOS of the stack leaks more at the trip
    level than the one selected pull-up delivers there."""
    return log10_loss_probability(math.log(i_pull_up_on), sigma_pull_up, math.log(i_stack_off), sigma_stack)


# -----------------------------------------------------------------------------
# Access time
# -----------------------------------------------------------------------------
def effective_current(current_high, current_low):
    """I_eff = (I_H + I_L) / 2, with I_H at full gate drive and half drain
    swing and I_L at half gate drive and full drain swing."""
    if not (current_high > 0 and current_low > 0):
        raise ModelError("a stage's driving network carries no current")
    return (current_high + current_low) / 2


def integrated_charge(levels, capacitances):
    """Charge moved along a voltage path, the trapezoid sum of C(V) dV."""
    if len(levels) < 2 or len(levels) != len(capacitances):
        raise ModelError("charge needs at least two levels with one capacitance each")
    total = 0.0
    for v1, c1, v2, c2 in zip(levels, capacitances, levels[1:], capacitances[1:]):
        total += (c1 + c2) / 2 * (v2 - v1)
    return abs(total)


def elmore_charge(charges, depths, devices):
    """Stack-node charge weighted by the share of the stack below each node.
    A node k devices above vss is emptied through k of the N devices, not all
    N, so its charge counts k / N against the full stack's current."""
    if len(charges) != len(depths):
        raise ModelError("one depth per node charge")
    if any(not 0 <= depth <= devices for depth in depths):
        raise ModelError(f"a node depth lies outside a stack of {devices}")
    return sum(charge * depth / devices for charge, depth in zip(charges, depths))


def stage_delay(charge, current_high, current_low):
    return charge / effective_current(current_high, current_low)


def access_time(stage_delays):
    if not stage_delays:
        raise ModelError("an access has at least one stage")
    return sum(stage_delays)
