#!/usr/bin/env python3
"""HR3 on transistors at the codes that the model's search picks for one mismatch seed.

The seed's own values come from benches/model_params.sp run with the very
header of the transistor run, so with the same seed and mismatch on. That
deck places the divider, the array, the mixer, the TIA and the bias in the
order of druhm_i and adds no device with mismatch ahead of them, so the kit
draws the same mismatch for each of those blocks as in the whole channel.
"""

import os
import subprocess
import sys

import channel_post
import model_params
from hr import MeasureError

NOISE_SEED = 7
# A calibrated seed's H3 lies 20 dB or more under the nominal one. At
# reltol 1e-3 it wandered by 0.4 dB from one IF period to the next, and at
# 3e-4 by up to 0.52 dB, so the pair runs at reltol 1e-4. With 0.1 us of
# settling its windows differed by 1.4 to 2 dB at 40 MHz, so it settles 0.2 us.
STEP_CONTROL = {"pair_reltol": 1e-4, "pair_trtol": 7, "settle": 0.2e-6}


def pick_codes(parameter_file, folder):
    """The calibration logic's search on the model of this die."""
    listing = folder / "dies.txt"
    listing.write_text(f"{parameter_file}\n")
    result = subprocess.run(["bash", str(model_params.ROOT / "tools" / "model_cal_tb.sh"), f"+list={listing}",
                             f"+seed={NOISE_SEED}"], cwd=model_params.ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    (folder / "search.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"the search bench exited with {result.returncode}")
    lines = [line.split() for line in result.stdout.splitlines() if line.startswith("seed ")]
    if len(lines) != 1 or len(lines[0]) != 8:
        raise MeasureError("the search bench did not report exactly one die")
    try:
        c0, c90 = int(lines[0][2]), int(lines[0][3])
        predicted = float(lines[0][4])
    except ValueError:
        raise MeasureError(f"garbled search line: {' '.join(lines[0])}") from None
    if not (0 <= c0 <= 63 and 0 <= c90 <= 63):
        raise MeasureError(f"codes {c0}, {c90} out of range")
    return c0, c90, predicted


def main():
    try:
        header, netlist, folder, vdd, flo = model_params.environment()
        if not os.environ.get("SIGNOFF_SEED"):
            raise MeasureError("no mismatch seed: seed_cal runs under a row with samples")
        die = model_params.run_blocks(folder / "blocks", flo, header, netlist, vdd)
        die["noise_v"] = model_params.run_noise(folder / "noise", flo, header, netlist)
        parameter_file = folder / "die.txt"
        model_params.write(die, parameter_file, f"die of mismatch seed {os.environ['SIGNOFF_SEED']},"
                           " from benches/model_params.sp with the channel's header; tools/seed_cal.py")
        c0, c90, predicted = pick_codes(parameter_file, folder)
        nominal = model_params.rejection_db(model_params.evaluate(parameter_file, [(32, 32)], folder / "model")[(32, 32)])

        deck = model_params.compose(model_params.ROOT / "benches" / "channel.sp", header, netlist, flo,
                                    overrides=dict(STEP_CONTROL, c0=c0, c90=c90, ramp=0))
        run = folder / "channel"
        model_params.simulate(deck, run)
        measured = channel_post.lo_frequency(str(run / "plus.txt"), vdd)
        if abs(measured / flo - 1) > 0.01:
            raise MeasureError(f"{run}: the LO runs at {measured / 1e6:.2f} MHz")
        figures = dict(channel_post.pair_figures(str(run), measured, vdd))
    except MeasureError as error:
        print(f"seed_cal: {error}", file=sys.stderr)
        return 1
    print(f"c0 = {c0}")
    print(f"c90 = {c90}")
    print(f"hr3_db = {figures['hr3_db']:.4f}")
    print(f"hr3_window_db = {figures['hr3_window_db']:.4f}")
    print(f"hr3_model_db = {predicted:.4f}")
    print(f"hr3_model_nominal_db = {nominal:.4f}")
    print(f"gain_db = {figures['gain_db']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
