# Lervane trim and mismatch

import math

import numpy as np

from model.amplifier import GAIN, SOURCE_OHM, fitted_amplifier_cmrr, front_end_cmrr, legs, output_coefficients

BITS = 6
SAMPLES = 1000
SEED = 1
TRIM_LIMIT_V = 1.5e-3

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

# StrongARM latch offset sigma at its input, from the latch testbench's 30 samples at tt on the
# extracted latch. It is the tt figure at every corner. Its centre is fitted at each corner.
LATCH_SIGMA_V = 1.73e-3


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
