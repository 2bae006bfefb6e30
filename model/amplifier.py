# Lervane amplifier and feedback array

import math

import numpy as np

from model import spice

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15
GAIN = 16.0
LOAD_OHM = 100e3
LOAD_F = 10e-12

# Each bridge pin sees 2k || 2k. These are bench resistors, so they keep their value at every corner.
SOURCE_OHM = 1e3

# Gate and MIM capacitances
# The gate oxide is toxo and epsroxo of the kit's sg13_hv_nmos model card, and the MIM densities are
# cap_carea and CJSW of its cap_cmim model, both at the typical corner. The kit's corners scale toxo by
# up to 4 % and cap_carea by 10 %, which the wake-up terms, the gain-bandwidth and the slew rate do not follow.
VACUUM_PERMITTIVITY = 8.8541878128e-12
OXIDE_PERMITTIVITY = 3.9
HV_NMOS_OXIDE_M = 7.4256e-9
MIM_AREA_F_M2 = 1.5e-3
MIM_EDGE_F_M = 40e-12
# Vd of the powerdown testbench and the wake deck, and the settling band of both
WAKE_VD = -40e-3
WAKE_ACCURACY = 1e-3

# fit parameters of the amplifier's own CMRR
AMPLIFIER_CMRR_TERMS = ("gm1", "gm3", "gmb1", "gds1", "gds3", "ro5", "dgm12", "dgmb12", "dgds12", "dgm34")



def require_positive(inputs, what):
    """Refuse any input that is not a positive finite number, naming it."""
    bad = [name for name, value in inputs.items() if not (math.isfinite(value) and value > 0)]
    if bad:
        raise spice.DeckError(f"{what} need positive {', '.join(bad)}")

def parallel(*resistances):
    """Resistances in parallel. An infinite one drops out."""
    return 1.0 / sum(1.0 / np.asarray(resistance, dtype=float) for resistance in resistances)


def db(ratio):
    return 20.0 * np.log10(np.abs(ratio))


# Amplifier


def pair_gain(gm1, ro24):
    """Ad1 = gm1 (ro2 || ro4), with ro24 already the parallel pair."""
    return gm1 * ro24


def stage_gain(gm6, ro67, load):
    """A2 = gm6 (ro6 || ro7 || load)."""
    return gm6 * parallel(ro67, load)


def open_loop_gain(ad1, a2, frequency=0.0, gbw=math.inf):
    """Ad1 A2 with one dominant pole at gbw / (Ad1 A2)."""
    dc = ad1 * a2
    return dc / (1 + 1j * frequency * dc / gbw)


# Feedback array


def feedback_factor(ra, r2a):
    return ra / (ra + r2a)


def closed_loop_gain(ra, rb, r2a, r2b, loop_gain=math.inf):
    """OUT against the bridge's open-circuit Vd, half of Vd on each pin.

    ra and rb are the input legs with the bridge's source resistance, r2b the reference string
    with the ladder's output resistance.
    """
    beta = feedback_factor(ra, r2a)
    ideal = 0.5 * r2b / (rb + r2b) / beta + 0.5 * r2a / ra
    return ideal / (1 + 1 / loop_gain)


def gain_error_pct(gain):
    """Signed error of |G| against 16."""
    return (np.abs(gain) / GAIN - 1) * 100


def legs(fit, source=SOURCE_OHM):
    """ra, rb, r2a and r2b of the fitted array, ladder included."""
    return fit["r1a"] + source, fit["r1b"] + source, fit["r2a"], fit["r2b"] + fit["ladder_rout"]


def loop_gain(fit, frequency=0.0):
    """Loop gain with the array as feedback and load, 100 kOhm on OUT."""
    ra, rb, r2a, r2b = legs(fit)
    a2 = stage_gain(fit["gm6"], fit["ro67"], parallel(LOAD_OHM, r2a + ra))
    amplifier = open_loop_gain(pair_gain(fit["gm1"], fit["ro24"]), a2, frequency, fit["gbw"])
    return amplifier * feedback_factor(ra, r2a)


def model_gain(fit, frequency=100.0):
    ra, rb, r2a, r2b = legs(fit)
    return closed_loop_gain(ra, rb, r2a, r2b, loop_gain(fit, frequency))


def output_coefficients(r1a, r1b, r2a, r2b, ron=math.inf, source=SOURCE_OHM):
    """dOUT/dVa, dOUT/dVd and dOUT/dVL with an ideal amplifier, from KCL at BRP, BRN, VP and VN.

    Va sits in series with the VP gate, Vd is the bridge's open-circuit signal with half on each
    pin, and VL is the ladder's open-circuit voltage behind r2b. The test switch is open when
    ron is infinite. The unknowns are BRP, BRN, VP and OUT, and VN = VP + Va.
    """
    r1a, r1b, r2a, r2b = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (r1a, r1b, r2a, r2b)))
    shape = r1a.shape
    g_source = np.full(shape, 1 / source)
    g_switch = np.full(shape, 0.0 if math.isinf(ron) else 1 / ron)
    g1a, g1b, g2a, g2b = 1 / r1a, 1 / r1b, 1 / r2a, 1 / r2b
    zero = np.zeros(shape)

    # one KCL row for each node
    matrix = np.stack(
        [
            np.stack([-(g_source + g_switch + g1b), g_switch, g1b, zero], axis=-1),
            np.stack([g_switch, -(g_source + g_switch + g1a), g1a, zero], axis=-1),
            np.stack([g1b, zero, -(g1b + g2b), zero], axis=-1),
            np.stack([zero, g1a, -(g1a + g2a), g2a], axis=-1),
        ],
        axis=-2,
    )

    # one column for each excitation: Va, Vd and VL
    excitation = np.stack(
        [
            np.stack([zero, -g1a, zero, g1a + g2a], axis=-1),
            np.stack([-g_source / 2, g_source / 2, zero, zero], axis=-1),
            np.stack([zero, zero, -g2b, zero], axis=-1),
        ],
        axis=-1,
    )
    out = np.linalg.solve(matrix, excitation)[..., 3, :]
    return out[..., 0], out[..., 1], out[..., 2]



# Common-mode rejection


def amplifier_cmrr(gm1, gm3, gmb1, gds1, gds3, ro5, dgm12, dgmb12, dgds12, dgm34):
    """CMRR = gm1 / |mirror (gds1 + gds3 - dgm34) - dgm12 (1 - tail) + (dgmb12 + dgds12) tail|.

    tail and mirror are the swings of those nodes per volt of common mode. Each d term is the right
    half less the left (M2 less M1, M4 less M3), every device at its own operating point. OUT1 sits
    below the mirror node and the offset tilts the pair, and these small differences outweigh the
    matched term, so the short formula 2 gm1 gm3 ro5 (ro2 || ro4) reads 10 to 15 dB low. Ad1 and
    the common-mode gain share ro2 || ro4 and the second stage's gain, so neither enters.
    """
    # follow the inputs at the tail
    tail = gm1 / (gm1 + gmb1 + gds1 + 1 / (2 * ro5))

    # pass half the tail current through the mirror's diode
    mirror = -tail / (2 * ro5 * (gm3 + gds3))

    # sum the current left over at OUT1
    unbalance = mirror * (gds1 + gds3 - dgm34) - dgm12 * (1 - tail) + (dgmb12 + dgds12) * tail
    return gm1 / abs(unbalance)


def fitted_amplifier_cmrr(fit):
    return amplifier_cmrr(**{name: fit[name] for name in AMPLIFIER_CMRR_TERMS})


def measured_amplifier_cmrr(amplifier):
    """Ad1 over the common-mode gain, both at OUT1 in the amplifier deck."""
    for name in ("ad1", "cm_out1"):
        if not amplifier[name] > 0:
            raise spice.DeckError(f"{name} of the amplifier deck is {amplifier[name]:.4g}, not a positive gain")
    return amplifier["ad1"] / amplifier["cm_out1"]


def ratio_cm_gain(ra, rb, r2a, r2b):
    """Common-mode gain of the array with an ideal amplifier, (k2 - k1) / (1 + k2)."""
    k1 = r2a / ra
    k2 = r2b / rb
    return (k2 - k1) / (1 + k2)


def front_end_cmrr(ra, rb, r2a, r2b, amplifier):
    """Gain against Vd over the common-mode gain.

    The model has no sign for the amplifier's own common-mode error, so it is added to the
    array's at full size.
    """
    beta = feedback_factor(ra, r2a)
    common = np.abs(ratio_cm_gain(ra, rb, r2a, r2b)) + (1 - beta) / (beta * amplifier)
    return np.abs(closed_loop_gain(ra, rb, r2a, r2b)) / common


# Gain-bandwidth and slew rate


def gain_bandwidth(gm1, cc):
    """GBW = gm1 / (2 pi Cc), in Hz."""
    return gm1 / (2 * math.pi * cc)


def output_capacitance(cc, load=LOAD_F):
    """C_out = C_L + Cc.

    When the second stage limits, OUT1 hardly moves, so Cc hangs on OUT as a grounded capacitor.
    The drain junctions of M6 and M7, the R2a string and the latch's input add a few tenths of a pF
    and are left out.
    """
    return load + cc


def slew_rate(i_tail, cc, i_stage, c_out):
    """SR = min(I_tail / Cc, I_stage / C_out), in V/s.

    I_tail / Cc bounds either edge. I_stage / C_out bounds only a falling OUT, which M7 pulls down with
    its fixed current, because M6 can source far more than its own. The 100 kOhm load helps the
    falling edge and is left out.
    """
    return min(i_tail / cc, i_stage / c_out)


def speed_terms(fit, parts):
    """GBW, both slew terms and SR from the fit and the size of Cc, in Hz and V/s."""
    inputs = {
        "gm1": fit["gm1"],
        "drain_current": fit["drain_current"],
        "stage_current": fit["stage_current"],
        "cc_width": parts["cc_width"],
        "cc_length": parts["cc_length"],
    }
    require_positive(inputs, "gain-bandwidth and slew rate")

    cc = mim_capacitance(parts["cc_width"], parts["cc_length"])
    tail = 2 * fit["drain_current"]
    c_out = output_capacitance(cc)
    return {
        "gbw": gain_bandwidth(fit["gm1"], cc),
        "tail_slew": tail / cc,
        "stage_slew": fit["stage_current"] / c_out,
        "slew": slew_rate(tail, cc, fit["stage_current"], c_out),
    }


def measured_gbw(figures):
    """GBW of the gbw deck in Hz, once its two gains show a single pole's roll-off."""
    if not figures["gbw_mhz"] > 0:
        raise spice.DeckError(f"the gbw deck's GBW of {figures['gbw_mhz']:.4g} MHz is not positive")
    if not 19 <= figures["rolloff_db"] <= 21:
        raise spice.DeckError(f"the open-loop gain falls {figures['rolloff_db']:.4g} dB in the gbw deck's decade, "
                              "not 20 dB")
    return figures["gbw_mhz"] * 1e6


# Noise


def input_noise(amplifier_density, ra, rb, r2a, r2b, temp_c):
    """Noise density against Vd: 4kTR of each leg and the amplifier's own, in V/rtHz.

    ra and rb hold the bridge's source resistance and r2b the ladder's, each at its own share.
    """
    beta = feedback_factor(ra, r2a)
    four_kt = 4 * BOLTZMANN * (temp_c + CELSIUS)
    reference = rb / (rb + r2b)
    resistors = ra * (r2a / ra) ** 2 + r2a + rb * ((1 - reference) / beta) ** 2 + r2b * (reference / beta) ** 2
    out = np.sqrt((np.asarray(amplifier_density) / beta) ** 2 + four_kt * resistors)
    return out / np.abs(closed_loop_gain(ra, rb, r2a, r2b))


# Input common-mode window


def cm_window(vdd, vgs1, vsg3, vgs5, vth1, vth5):
    """Vgs(M1) + Vov(M5) up to VDD - Vsg(M3) + Vth(M1)."""
    return vgs1 + (vgs5 - vth5), vdd - vsg3 + vth1


# Wake-up from power-down


def gate_capacitance(area):
    """Cox W L of an sg13_hv_nmos gate area in m2."""
    return OXIDE_PERMITTIVITY * VACUUM_PERMITTIVITY / HV_NMOS_OXIDE_M * area


def mim_capacitance(width, length):
    return MIM_AREA_F_M2 * width * length + MIM_EDGE_F_M * 2 * (width + length)


def bias_time(c_nbias, v_nbias, i_ref):
    """t_bias = C_nbias V_nbias / I_ref, NBIAS charged from VSS by the reference alone."""
    return c_nbias * v_nbias / i_ref


def slew_time(cc, step, i_tail):
    """t_slew = Cc dV_out / I_tail, for a step of either sign."""
    return cc * abs(step) / i_tail


def settle_time(beta, gbw, accuracy=WAKE_ACCURACY):
    """t_settle = ln(1/accuracy) / (2 pi beta GBW), the loop as one pole at beta GBW."""
    return math.log(1 / accuracy) / (2 * math.pi * beta * gbw)


def asleep_output(fit, vd):
    """OUT with the amplifier off, BRN seen through R1a and R2a by the 100 kOhm load."""
    ra, _, r2a, _ = legs(fit)
    return (fit["vdd"] / 2 - vd / 2) * LOAD_OHM / (LOAD_OHM + ra + r2a)


def settled_output(fit, vd):
    """OUT awake at code 32 with no half step, against VSS."""
    offset_gain, signal_gain, reference_gain = output_coefficients(*legs(fit, source=0.0))
    return float(fit["vdd"] / 2 + offset_gain * fit["offset"] + signal_gain * vd + reference_gain * fit["code32_v"])


def wake_terms(fit, parts, vd=WAKE_VD):
    """t_bias, t_slew and t_settle of a wake from power-down, and their sum as wake, in s.

    parts holds the gate area on NBIAS, the width and length of Cc and IREF, as spice.wake_parts reads them.
    """
    ra, _, r2a, _ = legs(fit)
    inputs = {
        "nbias_gate_area": parts["nbias_gate_area"],
        "cc_width": parts["cc_width"],
        "cc_length": parts["cc_length"],
        "iref": parts["iref"],
        "vgs5": fit["vgs5"],
        "drain_current": fit["drain_current"],
        "gbw": fit["gbw"],
    }
    require_positive(inputs, "wake-up terms")

    step = settled_output(fit, vd) - asleep_output(fit, vd)
    bias = bias_time(gate_capacitance(parts["nbias_gate_area"]), fit["vgs5"], parts["iref"])
    slew = slew_time(mim_capacitance(parts["cc_width"], parts["cc_length"]), step, 2 * fit["drain_current"])
    settle = settle_time(feedback_factor(ra, r2a), fit["gbw"])
    return {"bias": bias, "slew": slew, "settle": settle, "wake": bias + slew + settle}
