# Lervane model bench

import json
import math
import os
import sys
from pathlib import Path

# Put the project first, because this script's own name would hide the model package.
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import lervane, spice  # noqa: E402
from model.amplifier import db, measured_amplifier_cmrr, speed_terms, wake_terms  # noqa: E402
from model.trim import SAMPLES, SEED  # noqa: E402

import open_loop  # noqa: E402

SETTINGS = ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")


def settings():
    missing = [name for name in SETTINGS if not os.environ.get(name)]
    if missing:
        raise spice.DeckError(f"not set: {', '.join(missing)}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except ValueError as error:
        raise spice.DeckError(f"SIGNOFF_VDD or SIGNOFF_TEMP is not a number: {error}") from None
    return os.environ["SIGNOFF_CORNER"], Path(os.environ["SIGNOFF_DIR"]), vdd, temp


def run():
    corner, folder, vdd, temp = settings()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()

    # fit the blocks at this corner
    fit, figures = lervane.fit_block(header, netlist, folder, vdd, temp, retune=False)
    parts = spice.wake_parts()

    # run the transistor closed loop, its loop gain and its common-mode rejection
    transistor = spice.run_deck("closed_loop", {"header": header, "netlist": netlist, "root": ROOT}, folder)
    loop = spice.run_bench("loop_gain", header, open_loop.write_open(netlist, folder), folder)
    rejection = spice.run_bench("cmrr", header, netlist, folder)

    # wake the transistor front end from power-down
    wake = spice.run_deck("wake", {"header": header, "netlist": netlist, "root": ROOT}, folder)

    # run the amplifier's open loop for its GBW and large steps of the front end for its slew rate
    gbw = spice.run_deck("gbw", {"header": header, "netlist": netlist}, folder)
    slew = spice.run_deck("slew", {"header": header, "netlist": netlist, "root": ROOT}, folder)

    # evaluate the model beside it
    print(f"model: {SAMPLES} mismatch samples at {corner}, seed {SEED}", file=sys.stderr)
    results = lervane.evaluate(fit)
    results["transistor_gain_error_pct"] = transistor["gain_error_pct"]
    results["transistor_noise_nv_rthz"] = transistor["input_nv_rthz"]
    results["transistor_loop_gain_db"] = loop["loop_dc_db"]
    results["transistor_cmrr_db"] = rejection["cmrr_db"]
    results.update(lervane.against_transistors(results, transistor, loop, rejection, figures["amplifier"]))

    # print the amplifier's measured gains beside the equations
    amplifier = figures["amplifier"]
    results["transistor_ad1_db"] = float(db(amplifier["ad1"]))
    results["transistor_amp_cmrr_db"] = float(db(measured_amplifier_cmrr(amplifier)))
    results.update(
        gm1_us=fit["gm1"] * 1e6,
        gm3_us=fit["gm3"] * 1e6,
        gm6_us=fit["gm6"] * 1e6,
        ro24_mohm=fit["ro24"] * 1e-6,
        ro5_mohm=fit["ro5"] * 1e-6,
        ro67_kohm=fit["ro67"] * 1e-3,
        gmb1_us=fit["gmb1"] * 1e6,
        gds1_us=fit["gds1"] * 1e6,
        gds3_us=fit["gds3"] * 1e6,
        dgm12_ns=fit["dgm12"] * 1e9,
        dgmb12_ns=fit["dgmb12"] * 1e9,
        dgds12_ns=fit["dgds12"] * 1e9,
        dgm34_ns=fit["dgm34"] * 1e9,
        gbw_mhz=fit["gbw"] * 1e-6,
        unit_kohm=fit["r2a"] / 16e3,
        r1_kohm=fit["r1a"] * 1e-3,
        ladder_rout_kohm=fit["ladder_rout"] * 1e-3,
        switch_ron_ohm=fit["switch_ron"],
        amp_noise_nv_rthz=fit["amp_noise"] * 1e9,
        vth1_v=fit["vth1"],
        vth5_v=fit["vth5"],
        latch_centre_mv=fit["latch_centre"] * 1e3,
        stage_current_ua=fit["stage_current"] * 1e6,
    )

    # print the wake-up terms beside the transistor wake-up
    terms = wake_terms(fit, parts)
    results.update(
        model_wake_us=terms["wake"] * 1e6,
        transistor_wake_us=wake["wake_us"],
        bias_us=terms["bias"] * 1e6,
        slew_us=terms["slew"] * 1e6,
        settle_us=terms["settle"] * 1e6,
    )

    # print the gain-bandwidth and slew rate beside the transistors
    results.update(lervane.speed_against_transistors(speed_terms(fit, parts), gbw, slew))

    bad = [name for name, value in results.items() if not math.isfinite(value)]
    if bad:
        raise spice.DeckError(f"not a number: {', '.join(bad)}")

    # keep the fit for the records
    document = {"corner": corner, "header": str(header), "netlist": str(netlist), "fit": fit,
                "figures": {**figures, "closed_loop": transistor, "loop_gain": loop, "cmrr": rejection, "wake": wake,
                            "gbw": gbw, "slew": slew},
                "wake_parts": parts, "results": results}
    (folder / "fit.json").write_text(json.dumps(document, indent=2) + "\n")

    for name, value in results.items():
        print(f"{name} = {value:.6g}")


def main():
    try:
        run()
    except spice.DeckError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
