# Lervane model fit and records

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from model import spice
from model.amplifier import (
    LOAD_OHM, cm_window, db, fitted_amplifier_cmrr, front_end_cmrr, gain_error_pct, input_noise, legs, loop_gain,
    measured_amplifier_cmrr, measured_gbw, model_gain, output_coefficients, pair_gain, parallel, stage_gain,
)
from model.trim import (
    LATCH_SIGMA_V, SAMPLES, SEED, TRIM_LIMIT_V, draws, lowest, monte_carlo, offset_sigma, released,
    sampled_ladder_errors, sampled_offset, sampled_resistors, share_within, trim, untrimmed, worst_magnitude,
)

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
        "stage_current": devices["id7_ua"] * 1e-6,
    }


def fit_block(header, netlist, folder, vdd, temp_c, retune=True):
    """Run the fit decks and return (parameters, figures of each deck)."""
    figures = spice.fit_decks(header, netlist, folder, temp_c, retune)
    return fit_parameters(figures, vdd, temp_c), figures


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


def speed_against_transistors(terms, gbw, slew):
    """The model's GBW and slew rate beside the gbw and slew decks, with their differences in percent.

    terms is what speed_terms gives. I_tail / Cc bounds both edges, so when it is the smaller term the
    slower transistor edge is compared. I_stage / C_out bounds only the falling edge.
    """
    transistor_gbw = measured_gbw(gbw)
    rise, fall = slew["slew_rise_v_per_us"], slew["slew_fall_v_per_us"]
    if not (rise > 0 and fall > 0):
        raise spice.DeckError(f"the slew deck's edges of {rise:.4g} and {fall:.4g} V/us are not both positive")
    edge = min(rise, fall) if terms["tail_slew"] <= terms["stage_slew"] else fall
    model_slew = terms["slew"] * 1e-6
    return {
        "model_gbw_mhz": terms["gbw"] * 1e-6,
        "transistor_gbw_mhz": transistor_gbw * 1e-6,
        "gbw_delta_pct": (terms["gbw"] / transistor_gbw - 1) * 100,
        "model_slew_v_per_us": model_slew,
        "transistor_slew_v_per_us": edge,
        "slew_delta_pct": (model_slew / edge - 1) * 100,
        "model_tail_slew_v_per_us": terms["tail_slew"] * 1e-6,
        "model_stage_slew_v_per_us": terms["stage_slew"] * 1e-6,
        "transistor_slew_rise_v_per_us": rise,
        "transistor_slew_fall_v_per_us": fall,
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
