#!/usr/bin/env python3
"""Model against transistors: HR3 of the whole channel and of the model at three codes."""

import sys

import channel_post
import model_params
from floor import TRIM_STEP
from hr import MeasureError, decibels, split_pair

# Codes far enough from the null that the transistor HR3 lies between 30 and
# 45 dBc at every corner: each side path alone, then both.
CODES = ((52, 32), (32, 8), (10, 54))

# The codes' HR3 lies under 45 dBc, and this control's H3 vector lies 65 to
# 80 dB under the fundamental from that of reltol 1e-4 with trtol 1.
STEP_CONTROL = {"pair_reltol": 1e-3, "pair_trtol": 7}

# That distance in trim steps of a side path, the worst of tt, ss and ff at
# each fLO. A printed vector is good to about this much and judges nothing.
FLOOR_STEPS = {40e6: 0.43, 120e6: 0.92}


def transistor_runs(folder, flo, header, netlist, vdd, codes):
    """The channel bench's H3 pair at each code, one after another, from the operating point."""
    result = {}
    for c0, c90 in codes:
        deck = model_params.compose(model_params.ROOT / "benches" / "channel.sp", header, netlist, flo,
                                    overrides=dict(STEP_CONTROL, c0=c0, c90=c90, ramp=0))
        run = folder / f"channel_{c0}_{c90}"
        model_params.simulate(deck, run)
        measured = channel_post.lo_frequency(str(run / "plus.txt"), vdd)
        if abs(measured / flo - 1) > 0.01:
            raise MeasureError(f"{run}: the LO runs at {measured / 1e6:.2f} MHz")
        figures = dict(channel_post.pair_figures(str(run), measured, vdd))
        fund, third = split_pair(str(run / "plus.txt"), str(run / "minus.txt"), "v(ifp)", "v(ifn)",
                                 channel_post.IF_HZ, channel_post.WINDOWS)
        figures["ratio"] = third[-1] / fund[-1]
        result[(c0, c90)] = figures
    return result


def floor_steps(flo):
    """The recorded floor of the step control at the nearer fLO."""
    return FLOOR_STEPS[min(FLOOR_STEPS, key=lambda known: abs(known - flo))]


def vector_residuals(model_ratios, transistor_ratios):
    """|H3/H1| of transistors minus model at each code, in trim steps, after
    the one rotation that brings the model's vectors nearest the transistors'
    (the LO's start phase against the tones is arbitrary in both)."""
    if len(model_ratios) != len(transistor_ratios) or len(model_ratios) < 2:
        raise MeasureError("the vector residual needs the same two or more codes from both")
    turn = sum(t * m.conjugate() for t, m in zip(transistor_ratios, model_ratios))
    if turn == 0:
        raise MeasureError("the model's and the transistors' vectors are orthogonal")
    turn /= abs(turn)
    return [abs(t - turn * m) / TRIM_STEP for t, m in zip(transistor_ratios, model_ratios)]


def agreement(model_db, transistor_db):
    """Largest model error, and the lowest and highest transistor HR3, over the codes."""
    if len(model_db) != len(transistor_db) or not model_db:
        raise MeasureError("the model and the transistors need the same codes")
    return [("err_db", max(abs(a - b) for a, b in zip(model_db, transistor_db))),
            ("hr3_min_db", min(transistor_db)),
            ("hr3_max_db", max(transistor_db))]


def main():
    try:
        header, netlist, folder, vdd, flo = model_params.environment()
        nominal = model_params.run_blocks(folder / "nominal", flo, header, netlist, vdd)
        # The comparison is noise-free, so the noise estimate is not run here.
        nominal["noise_v"] = 0.0
        parameter_file = folder / "nominal.txt"
        model_params.write(nominal, parameter_file, "nominal die from benches/model_params.sp; tools/model_agree.py")
        model = model_params.evaluate(parameter_file, CODES, folder / "model")
        transistors = transistor_runs(folder, flo, header, netlist, vdd, CODES)
    except MeasureError as error:
        print(f"model_agree: {error}", file=sys.stderr)
        return 1

    for code in CODES:
        predicted = model_params.rejection_db(model[code])
        measured = transistors[code]["hr3_db"]
        tag = f"{code[0]}_{code[1]}"
        ratio = transistors[code]["ratio"]
        model_ratio = model[code][1] / model[code][0]
        print(f"hr3_transistor_{tag}_db = {measured:.4f}")
        print(f"hr3_model_{tag}_db = {predicted:.4f}")
        print(f"hr3_window_{tag}_db = {transistors[code]['hr3_window_db']:.4f}")
        print(f"# {tag}: transistor H3/H1 {ratio.real:+.6f}{ratio.imag:+.6f}j, model {model_ratio.real:+.6f}"
              f"{model_ratio.imag:+.6f}j, step-control floor {floor_steps(flo):.2f} trim steps")
    # The far codes measure the step scale more than the null, so this judges nothing.
    residuals = vector_residuals([model[code][1] / model[code][0] for code in CODES],
                                 [transistors[code]["ratio"] for code in CODES])
    for code, residual in zip(CODES, residuals):
        print(f"# {code[0]}_{code[1]}: vector residual after the common rotation {residual:.2f} trim steps,"
              f" step-control floor {floor_steps(flo):.2f}")
    figures = agreement([model_params.rejection_db(model[code]) for code in CODES],
                        [transistors[code]["hr3_db"] for code in CODES])
    for name, figure in figures:
        print(f"{name} = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
