# Lervane behavioural model

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from model import spice

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15
GAIN = 16.0
BITS = 6
LOAD_OHM = 100e3
SAMPLES = 1000
SEED = 1
TRIM_LIMIT_V = 1.5e-3

# Each bridge pin sees 2k || 2k. These are bench resistors, so they keep their value at every corner.
SOURCE_OHM = 1e3

# rppd matching
# SG13G2 Process Specification, Rev. 1.2, 2.8 Rppd, Matching Coefficient MATRPPD: 15 nm, fitted as
# sigma(dR/R) = k/sqrt(A) over resistor pairs (Attachment A: Measurement Conditions, A.ac). The kit's rppd
# mismatch model gives each resistor the same 1.5 %um (smm_rsh), and so does this model.
RPPD_MATCHING_UM = 0.015
# The same section recommends 2 um or wider for precision resistors. The units are 0.6 um wide, so the
# edge term of the kit's rppd mismatch model (smm_w, 0.01 um over the square root of the length) is added.
# Its length term (smm_l) is about 0.01 % for these units and is left out.
RPPD_EDGE_UM = 0.01
UNIT_WIDTH_UM = 0.6
UNIT_LENGTH_UM = 119.77
INPUT_LENGTH_UM = 117.42
LADDER_UNITS = 22

# HV MOS matching
# The process specification's HV-NMOS and HV-PMOS tables (2.4 and 2.5) have no matching row, only the
# method (Attachment A: Measurement Conditions, A.am). These figures are one sigma for each device from
# the kit's ngspice HV MOS mismatch parameters (sg13g2_hv_nmos_delvto_mm, _factuo_mm, _dw_mm and _dl_mm,
# and their PMOS rows).
NMOS_VT_MV_UM = 7.0
PMOS_VT_MV_UM = 4.5
NMOS_BETA_PCT_UM = 0.5
PMOS_BETA_PCT_UM = 0.4
EDGE_SIGMA_UM = 0.003

# width, length and fingers of M1 (and M2) and of M3 (and M4), in um
INPUT_DEVICE = (300.0, 3.0, 12)
LOAD_DEVICE = (100.0, 2.0, 4)

# Wake-up
# The gate oxide is toxo and epsroxo of the kit's sg13_hv_nmos model card, and the MIM densities are
# cap_carea and CJSW of its cap_cmim model, both at the typical corner. The kit's corners scale toxo by
# up to 4 % and cap_carea by 10 %, which the wake-up terms do not follow.
VACUUM_PERMITTIVITY = 8.8541878128e-12
OXIDE_PERMITTIVITY = 3.9
HV_NMOS_OXIDE_M = 7.4256e-9
MIM_AREA_F_M2 = 1.5e-3
MIM_EDGE_F_M = 40e-12
# Vd of the powerdown testbench and the wake deck, and the settling band of both
WAKE_VD = -40e-3
WAKE_ACCURACY = 1e-3

# StrongARM latch offset sigma at its input, from the latch testbench's 30 samples at tt on the
# extracted latch. It is the tt figure at every corner. Its centre is fitted at each corner.
LATCH_SIGMA_V = 1.73e-3

# fit parameters of the amplifier's own CMRR
AMPLIFIER_CMRR_TERMS = ("gm1", "gm3", "gmb1", "gds1", "gds3", "ro5", "dgm12", "dgmb12", "dgds12", "dgm34")


def parallel(*resistances):
    """Resistances in parallel. An infinite one drops out."""
    return 1.0 / sum(1.0 / np.asarray(resistance, dtype=float) for resistance in resistances)


def db(ratio):
    return 20.0 * np.log10(np.abs(ratio))


# Fit


def fit_parameters(figures, vdd, temp_c):
    """Model parameters from the figures of the fit decks.

    The small-signal parameters come from the devices' own operating points, never from the gains
    that the model is compared with.
    """
    decks = ("amplifier", "devices", "array", "trim_parts", "latch")
    missing = [name for name in decks if name not in figures]
    if missing:
        raise spice.DeckError(f"no figures of the {', '.join(missing)} deck")
    amplifier, devices, array, trim_parts, latch = (figures[name] for name in decks)
    absent = [name for name in spice.EXPECTED["devices"] if name not in devices]
    if absent:
        raise spice.DeckError(f"the devices deck gave no {', '.join(absent)}")
    for name in ("gm1", "gm3", "gm6", "gmb1", "gds1", "gds2", "gds3", "gds4", "gds5", "gds6", "gds7"):
        if devices[name] <= 0:
            raise spice.DeckError(f"{name} of {devices[name]:.4g} S is not positive")

    # find the dominant pole from the gain at 1 kHz
    drop = (amplifier["a0"] / amplifier["a_1k"]) ** 2 - 1
    if drop <= 0:
        raise spice.DeckError("the open-loop gain does not fall between 1 Hz and 1 kHz")
    pole = 1e3 / math.sqrt(drop)

    return {
        "vdd": vdd,
        "temp_c": temp_c,
        "gm1": devices["gm1"],
        "gm3": devices["gm3"],
        "gm6": devices["gm6"],
        "ro24": 1 / (devices["gds2"] + devices["gds4"]),
        "ro5": 1 / devices["gds5"],
        "ro67": 1 / (devices["gds6"] + devices["gds7"]),
        "gmb1": devices["gmb1"],
        "gds1": devices["gds1"],
        "gds3": devices["gds3"],
        "dgm12": devices["dgm12"],
        "dgmb12": devices["dgmb12"],
        "dgds12": devices["dgds12"],
        "dgm34": devices["dgm34"],
        "gbw": amplifier["a0"] * pole,
        "offset": amplifier["offset_mv"] * 1e-3,
        "drain_current": amplifier["tail_ua"] * 1e-6 / 2,
        "amp_noise": amplifier["input_nv_rthz"] * 1e-9,
        "vgs1": amplifier["vp_v"] - amplifier["tail_v"],
        "vsg3": vdd - amplifier["mirror_v"],
        "vgs5": amplifier["nbias_v"],
        "vth1": devices["vth1_v"],
        "vth5": devices["vth5_v"],
        "r1a": array["r1a"],
        "r1b": array["r1b"],
        "r2a": array["r2a"],
        "r2b": array["r2b"],
        "ladder_rout": trim_parts["ladder_rout"],
        "switch_ron": trim_parts["switch_ron"],
        "code0_v": trim_parts["code0_v"],
        "code32_v": trim_parts["code32_v"],
        "code32_half_v": trim_parts["code32_half_v"],
        "code63_v": trim_parts["code63_v"],
        "latch_centre": latch["latch_centre_mv"] * 1e-3,
    }


def fit_block(header, netlist, folder, vdd, temp_c, retune=True):
    """Run the fit decks and return (parameters, figures of each deck)."""
    figures = spice.fit_decks(header, netlist, folder, temp_c, retune)
    return fit_parameters(figures, vdd, temp_c), figures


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


# Mismatch


def rppd_sigma(length_um, units=1, width_um=UNIT_WIDTH_UM):
    """Relative sigma of units rppd stripes in series."""
    area = width_um * length_um
    one = math.sqrt(RPPD_MATCHING_UM**2 / area + (RPPD_EDGE_UM / (width_um * math.sqrt(length_um))) ** 2)
    return one / math.sqrt(units)


def device_sigmas(width_um, length_um, fingers, vt_mv_um, beta_pct_um):
    """Threshold sigma in V and current-factor sigma of one device.

    Each extracted finger draws its own length and width, so those terms shrink with the fingers.
    """
    area = width_um * length_um
    threshold = vt_mv_um * 1e-3 / math.sqrt(area)
    length = EDGE_SIGMA_UM / length_um
    width = EDGE_SIGMA_UM * fingers / width_um
    factor = math.sqrt((beta_pct_um * 1e-2) ** 2 / area + (length**2 + width**2) / fingers)
    return threshold, factor


def offset_terms(gm1, gm3, drain_current):
    """Input-referred sigmas of the pair's thresholds, the mirror's thresholds and all current factors."""
    vt1, factor1 = device_sigmas(*INPUT_DEVICE, NMOS_VT_MV_UM, NMOS_BETA_PCT_UM)
    vt3, factor3 = device_sigmas(*LOAD_DEVICE, PMOS_VT_MV_UM, PMOS_BETA_PCT_UM)
    pair = math.sqrt(2) * vt1
    mirror = math.sqrt(2) * vt3 * gm3 / gm1
    factors = math.sqrt(2) * math.hypot(factor1, factor3) * drain_current / gm1
    return pair, mirror, factors


def offset_sigma(gm1, gm3, drain_current):
    return math.sqrt(sum(term**2 for term in offset_terms(gm1, gm3, drain_current)))


# Trim ladder and search


def ladder_thevenin(code, half, errors=None):
    """Open-circuit REF as a fraction of VREFH - VREFL, and the output resistance in units.

    The ladder is built from the termination up. errors holds the relative error of each of the
    22 units: two in each leg and one in each series arm, bit 0 first, then the half-step leg and
    the termination. The pass gates scale with the units, so they are left out.
    """
    code = np.asarray(code)
    half = np.asarray(half)

    def unit(index):
        return 1.0 if errors is None else 1.0 + errors[..., index]

    half_leg = unit(18) + unit(19)
    termination = unit(20) + unit(21)
    voltage = half * termination / (half_leg + termination)
    resistance = half_leg * termination / (half_leg + termination)
    for bit in range(BITS):
        leg = unit(3 * bit) + unit(3 * bit + 1)
        arm = unit(3 * bit + 2) + resistance
        level = (code >> bit) & 1
        voltage = (voltage * leg + level * arm) / (leg + arm)
        resistance = leg * arm / (leg + arm)
    return voltage, resistance


def ladder_fractions(code, half, errors=None):
    return ladder_thevenin(code, half, errors)[0]


def ladder_voltage(fit, code, half, errors=None):
    """REF against VMID with REF open, scaled to the measured end codes."""
    span = (fit["code63_v"] - fit["code0_v"]) * 64 / 63
    return fit["code0_v"] + span * ladder_fractions(code, half, errors)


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


def trim_noise_gain(r1, r2a, ron):
    """Offset gain with the test switch closed, 1 + R2a / (R1 + Ron/2)."""
    return 1 + r2a / (r1 + ron / 2)


def returned_share(r1, r2a, ron, source=SOURCE_OHM):
    """Share of the trimmed offset that comes back when the switch opens."""
    return 1 - (1 + r2a / (r1 + source)) / trim_noise_gain(r1, r2a, ron)


def imbalance_leak(ron, source=SOURCE_OHM):
    """Share of a bridge imbalance left across the closed switch, Ron / (Ron + 2 Rs)."""
    return ron / (ron + 2 * source)


def sar_search(out_at, latch_offset):
    """Keep each bit, MSB first, unless the latch finds OUT above VMID."""
    code = np.zeros(np.shape(latch_offset), dtype=int)
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        code = np.where(out_at(trial) > latch_offset, code, trial)
    return code


def trim(fit, offset, latch_offset, imbalance=0.0, resistors=None, ladder_errors=None):
    """Residue (OUT - VMID)/16 after the search and release, less the bridge imbalance, and the code.

    offset is the amplifier's own at the VP gate and imbalance the bridge's Vd during trim.
    """
    r1a, r1b, r2a, r2b = resistors or legs(fit, source=0.0)

    # search with the test switch closed
    during = output_coefficients(r1a, r1b, r2a, r2b, fit["switch_ron"])

    def out_during(code):
        reference = ladder_voltage(fit, code, 0, ladder_errors)
        return during[0] * offset + during[1] * imbalance + during[2] * reference

    code = sar_search(out_during, np.broadcast_to(latch_offset, np.shape(during[0] * offset)))

    # release with the half step on
    return released(fit, offset, code, 1, imbalance, (r1a, r1b, r2a, r2b), ladder_errors), code


def released(fit, offset, code, half=1, imbalance=0.0, resistors=None, ladder_errors=None):
    """(OUT - VMID)/16 with the test switch open and the code held, less the bridge imbalance."""
    after = output_coefficients(*(resistors or legs(fit, source=0.0)))
    reference = ladder_voltage(fit, code, half, ladder_errors)
    out = after[0] * offset + after[1] * imbalance + after[2] * reference
    return (out - GAIN * imbalance) / GAIN


def untrimmed(fit, offset):
    """(OUT - VMID)/16 at code 32 before the search."""
    return released(fit, offset, 32, half=0)


def worst_magnitude(values):
    """Largest |value|, wherever it sits."""
    return float(np.max(np.abs(values)))


def lowest(values):
    return float(np.min(values))


def share_within(values, limit):
    """Percentage of values with |value| <= limit."""
    return float(np.mean(np.abs(np.asarray(values)) <= limit) * 100)


# Monte Carlo


def draws(samples=SAMPLES, seed=SEED):
    """Unit normal draws of every mismatch the model holds, fixed by the seed."""
    rng = np.random.default_rng(seed)
    return {
        "pair": rng.standard_normal(samples),
        "mirror": rng.standard_normal(samples),
        "factors": rng.standard_normal(samples),
        "latch": rng.standard_normal(samples),
        "resistors": rng.standard_normal((samples, 4)),
        "ladder": rng.standard_normal((samples, LADDER_UNITS)),
    }


def sampled_offset(fit, normal):
    pair, mirror, factors = offset_terms(fit["gm1"], fit["gm3"], fit["drain_current"])
    return fit["offset"] + pair * normal["pair"] + mirror * normal["mirror"] + factors * normal["factors"]


def sampled_ladder_errors(normal):
    """Relative error of each ladder unit."""
    return rppd_sigma(UNIT_LENGTH_UM) * normal["ladder"]


def sampled_resistors(fit, normal):
    """r1a, r1b, r2a and r2b with the ladder, each with its own error."""
    sigmas = (rppd_sigma(INPUT_LENGTH_UM), rppd_sigma(INPUT_LENGTH_UM), rppd_sigma(UNIT_LENGTH_UM, 16),
              rppd_sigma(UNIT_LENGTH_UM, 15))
    values = (fit["r1a"], fit["r1b"], fit["r2a"], fit["r2b"])
    r1a, r1b, r2a, r2b = (
        value * (1 + sigma * normal["resistors"][:, index]) for index, (value, sigma) in enumerate(zip(values, sigmas))
    )
    _, ladder = ladder_thevenin(0, 0, sampled_ladder_errors(normal))
    return r1a, r1b, r2a, r2b + fit["ladder_rout"] * ladder


def monte_carlo(fit, samples=SAMPLES, seed=SEED, imbalance=0.0):
    """Trim residue, code, amplifier offset and front-end CMRR of each mismatch sample."""
    normal = draws(samples, seed)
    offset = sampled_offset(fit, normal)
    latch = fit["latch_centre"] + LATCH_SIGMA_V * normal["latch"]
    resistors = sampled_resistors(fit, normal)
    residue, code = trim(fit, offset, latch, imbalance, resistors, sampled_ladder_errors(normal))

    r1a, r1b, r2a, r2b = resistors
    amplifier = fitted_amplifier_cmrr(fit)
    cmrr = front_end_cmrr(r1a + SOURCE_OHM, r1b + SOURCE_OHM, r2a, r2b, amplifier)
    return {"residue": residue, "code": code, "offset": offset, "cmrr": cmrr}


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
    bad = [name for name, value in inputs.items() if not (math.isfinite(value) and value > 0)]
    if bad:
        raise spice.DeckError(f"wake-up terms need positive {', '.join(bad)}")

    step = settled_output(fit, vd) - asleep_output(fit, vd)
    bias = bias_time(gate_capacitance(parts["nbias_gate_area"]), fit["vgs5"], parts["iref"])
    slew = slew_time(mim_capacitance(parts["cc_width"], parts["cc_length"]), step, 2 * fit["drain_current"])
    settle = settle_time(feedback_factor(ra, r2a), fit["gbw"])
    return {"bias": bias, "slew": slew, "settle": settle, "wake": bias + slew + settle}


# Whole evaluation


def evaluate(fit, samples=SAMPLES, seed=SEED):
    """Every figure the model gives at the fit's corner."""
    ra, rb, r2a, r2b = legs(fit)
    gain = model_gain(fit)
    amplifier = fitted_amplifier_cmrr(fit)
    runs = monte_carlo(fit, samples, seed)
    low, high = cm_window(fit["vdd"], fit["vgs1"], fit["vsg3"], fit["vgs5"], fit["vth1"], fit["vth5"])
    during = output_coefficients(*legs(fit, source=0.0), fit["switch_ron"])
    after = output_coefficients(*legs(fit, source=0.0))
    return {
        "model_gain_error_pct": float(gain_error_pct(gain)),
        "trim_yield_pct": share_within(runs["residue"], TRIM_LIMIT_V),
        "trimmed_offset_sigma_mv": float(np.std(runs["residue"]) * 1e3),
        "trimmed_offset_worst_mv": worst_magnitude(runs["residue"]) * 1e3,
        "amp_offset_mv": fit["offset"] * 1e3,
        "amp_offset_sigma_mv": offset_sigma(fit["gm1"], fit["gm3"], fit["drain_current"]) * 1e3,
        "model_cmrr_db": float(db(front_end_cmrr(ra, rb, r2a, r2b, amplifier))),
        "model_cmrr_mismatch_db": float(db(lowest(runs["cmrr"]))),
        "model_cmrr_median_db": float(db(np.median(runs["cmrr"]))),
        "amp_cmrr_db": float(db(amplifier)),
        "model_noise_nv_rthz": float(input_noise(fit["amp_noise"], ra, rb, r2a, r2b, fit["temp_c"]) * 1e9),
        "cm_low_formula_v": low,
        "cm_high_formula_v": high,
        "ad1_db": float(db(pair_gain(fit["gm1"], fit["ro24"]))),
        "stage_gain_db": float(db(stage_gain(fit["gm6"], fit["ro67"], parallel(LOAD_OHM, r2a + ra)))),
        "loop_gain_db": float(db(loop_gain(fit))),
        "trim_noise_gain": float(during[0]),
        "noise_gain": float(after[0]),
        "returned_pct": float((1 - after[0] / during[0]) * 100),
        "leak_pct": float(during[1] / after[1] * 100),
        "reference_gain": float(after[2]),
    }


def against_transistors(model, closed_loop, loop, rejection, amplifier):
    """The model's gain error, DC loop gain and both CMRRs beside the transistor runs of the same corner.

    The gain error and loop gain differences are magnitudes. The CMRR differences keep their sign,
    model minus transistors, so that their rows can bound each side apart.
    """
    return {
        "gain_error_delta_pp": abs(model["model_gain_error_pct"] - closed_loop["gain_error_pct"]),
        "loop_gain_delta_db": abs(model["loop_gain_db"] - loop["loop_dc_db"]),
        "cmrr_delta_db": model["model_cmrr_db"] - rejection["cmrr_db"],
        "amp_cmrr_delta_db": model["amp_cmrr_db"] - float(db(measured_amplifier_cmrr(amplifier))),
    }


# Records outside the sign-off


def load_fit(path):
    try:
        document = json.loads(Path(path).read_text())
        return document, document["fit"]
    except (OSError, ValueError, KeyError) as error:
        raise SystemExit(f"model: cannot read the fit in {path}: {error}")


def residue_record(arguments):
    document, fit = load_fit(arguments.fit)
    forced = arguments.offset_mv * 1e-3
    offset = fit["offset"] + forced
    latch = fit["latch_centre"] if arguments.latch_mv is None else arguments.latch_mv * 1e-3
    residue, code = trim(fit, offset, latch, arguments.imbalance_mv * 1e-3)
    code = int(code)
    end = {0: "the lowest code", 63: "the highest code"}.get(code, "")
    print(f"model: forced offset {arguments.offset_mv:+.3f} mV at {document['corner']}, amplifier's own "
          f"{fit['offset'] * 1e3:+.4f} mV, latch {latch * 1e3:+.3f} mV")
    print(f"forced_offset_mv = {arguments.offset_mv:.6g}")
    print(f"start_mv = {float(untrimmed(fit, offset)) * 1e3:.6g}")
    print(f"code = {code}")
    print(f"residual_mv = {float(residue) * 1e3:.6g}")
    if end:
        print(f"model: the search ended on {end}")


def drift_record(arguments):
    document, fit27 = load_fit(arguments.fit)
    out = Path(arguments.out)
    temperatures = [float(value) for value in arguments.temps.split(",")]
    normal = draws(arguments.samples, SEED)

    # trim every sample at the fit's temperature
    offset = sampled_offset(fit27, normal)
    latch = fit27["latch_centre"] + LATCH_SIGMA_V * normal["latch"]
    errors = sampled_ladder_errors(normal)
    _, code = trim(fit27, offset, latch, 0.0, sampled_resistors(fit27, normal), errors)
    _, code_systematic = trim(fit27, fit27["offset"], fit27["latch_centre"])
    print(f"model: {arguments.samples} samples trimmed at {fit27['temp_c']:g} C, {document['corner']}, on codes "
          f"{int(np.min(code))} to {int(np.max(code))}, the nominal amplifier on code {int(code_systematic)}")
    print(f"{'temp_c':>8} {'own_mv':>9} {'systematic_mv':>14} {'mean_mv':>9} {'sigma_mv':>9} {'worst_mv':>9}")

    # hold each code over temperature
    for temp in temperatures:
        fit, _ = fit_block(document["header"], document["netlist"], out / f"t{temp:+.0f}", fit27["vdd"], temp)
        residue = released(fit, sampled_offset(fit, normal), code, 1, 0.0, sampled_resistors(fit, normal), errors)
        systematic = released(fit, fit["offset"], code_systematic)
        print(f"{temp:8.0f} {fit['offset'] * 1e3:9.4f} {float(systematic) * 1e3:14.4f} {np.mean(residue) * 1e3:9.4f} "
              f"{np.std(residue) * 1e3:9.4f} {worst_magnitude(residue) * 1e3:9.4f}")


def spectrum_record(arguments):
    document, fit = load_fit(arguments.fit)
    out = Path(arguments.out)
    frequency, amplifier, transistor = spice.noise_spectra(document["header"], document["netlist"], out)
    ra, rb, r2a, r2b = legs(fit)
    model = input_noise(amplifier, ra, rb, r2a, r2b, fit["temp_c"])
    print(f"model: input-referred noise against Vd at {document['corner']}, model and transistor .noise")
    print(f"{'hz':>12} {'amplifier_nv':>13} {'model_nv':>10} {'transistor_nv':>14}")
    for point in range(len(frequency)):
        print(f"{frequency[point]:12.4g} {amplifier[point] * 1e9:13.2f} {model[point] * 1e9:10.2f} "
              f"{transistor[point] * 1e9:14.2f}")


def common_mode_record(arguments):
    document, _ = load_fit(arguments.fit)
    out = Path(arguments.out)
    levels = [float(value) for value in arguments.levels.split(",")]
    paths = {"header": document["header"], "netlist": document["netlist"]}
    print(f"model: pair gain against the input common mode at {document['corner']}, amplifier deck, OUT held at VDD/2")
    print(f"{'common_mode_v':>14} {'ad1':>8} {'ad1_db':>7} {'rout1_mohm':>11} {'tail_v':>7} {'a0_db':>6}")

    # rerun the amplifier deck at each common mode
    for level in levels:
        figures = spice.run_deck("amplifier", {**paths, "common_mode": f"{level:g}"}, out / f"cm{level:g}")
        print(f"{level:14.3f} {figures['ad1']:8.1f} {float(db(figures['ad1'])):7.2f} {figures['rout1'] * 1e-6:11.3f} "
              f"{figures['tail_v']:7.3f} {float(db(figures['a0'])):6.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.lervane", description="Lervane model records")
    commands = parser.add_subparsers(dest="command", required=True)

    residue = commands.add_parser("residue", help="trimmed residue for a forced amplifier offset")
    residue.add_argument("--fit", required=True, help="fit.json of a model bench run")
    residue.add_argument("--offset-mv", type=float, required=True, help="offset forced at the VP gate")
    residue.add_argument("--imbalance-mv", type=float, default=0.0, help="bridge Vd during trim")
    residue.add_argument("--latch-mv", type=float, help="latch offset, default its measured centre")
    residue.set_defaults(handler=residue_record)

    drift = commands.add_parser("drift", help="trimmed offset over temperature after a trim at the fit's")
    drift.add_argument("--fit", required=True)
    drift.add_argument("--out", required=True, help="folder for the decks and logs")
    drift.add_argument("--temps", default="-40,-15,0,27,50,85")
    drift.add_argument("--samples", type=int, default=SAMPLES)
    drift.set_defaults(handler=drift_record)

    spectrum = commands.add_parser("spectrum", help="input-referred noise spectrum, model and transistor")
    spectrum.add_argument("--fit", required=True)
    spectrum.add_argument("--out", required=True, help="folder for the decks and logs")
    spectrum.set_defaults(handler=spectrum_record)

    common_mode = commands.add_parser("common-mode", help="pair gain against the input common mode")
    common_mode.add_argument("--fit", required=True)
    common_mode.add_argument("--out", required=True, help="folder for the decks and logs")
    common_mode.add_argument("--levels", required=True, help="common-mode voltages, comma separated")
    common_mode.set_defaults(handler=common_mode_record)

    arguments = parser.parse_args(argv)
    try:
        arguments.handler(arguments)
    except spice.DeckError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
