"""Surcap codes bench: the eight DC inputs on the transistors and in the model.

The codes, function_typical, top_plate_in_rails and model_agreement rows read
this one run at each corner. The transistor converter converts the inputs of
benches/codes.sp, and the model, with its parameters from block runs on the
same transistors, converts the vin that each transistor conversion sampled.
"""

import sys

import blockruns
from surcap_meas import codes as codes_meas
from surcap_meas import model as model_run

# benches/codes.sp converts an uncounted 0 V and 1.0 V pair first
SKIP = 2
COUNTED = 8


def main():
    env = blockruns.environment()
    blockruns.log(f"codes: corner {env['corner']}, folder {env['dir']}")

    # Measure the parameters on the transistors
    params, table, extras = blockruns.measure(env)

    # Silence the model's noise terms
    # ngspice's devices make no noise in a transient run, so the transistor
    # codes hold none either.
    for name in ("noise_sampled_v", "noise_decision_v", "noise_input_v"):
        params[name] = 0.0
    params_path = env["dir"] / "params.txt"
    blockruns.write_params(params_path, params, table, f"{env['corner']}, from the block runs, noise terms zeroed")

    # Convert the codes inputs on the transistors
    deck = blockruns.assemble(env, "benches/codes.sp", "codes_bench")
    printed = blockruns.simulate(env, deck, ["vin_dip_mv", "vcml_excursion_mv"])
    try:
        results, figures = codes_meas.measure(env["dir"] / "codes.dat", env["vref"], SKIP, COUNTED)
    except (codes_meas.MeasurementError, ValueError) as error:
        raise blockruns.BlockRunError(f"codes_bench: {error}") from None

    # Convert the same inputs in the model
    # The transistor run's own vin at each sampling instant is the model's input.
    inputs = [result.vin for result in results]
    transistor = [result.code for result in results]
    model = model_run.convert_list(params_path, inputs, env["dir"] / "model_agreement")
    if len(model) != len(inputs):
        raise blockruns.BlockRunError(f"model gave {len(model)} codes for {len(inputs)} inputs")

    # Compare the counted conversions
    worst = 0
    for number, (vin, mine, theirs) in enumerate(zip(inputs, model, transistor), start=1):
        blockruns.log(f"input {number}: vin {vin:.6f} V, model {mine}, transistors {theirs}, difference {mine - theirs:+d}")
        worst = max(worst, abs(mine - theirs))

    # Print the figures only once all of them are measured
    codes_meas.report(results, figures)
    print(f"vin_dip_mv = {printed['vin_dip_mv']:.4g}")
    print(f"vcml_excursion_mv = {printed['vcml_excursion_mv']:.4g}")
    print(f"diff_max_lsb = {worst}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blockruns.BlockRunError, model_run.ModelError) as error:
        print(f"codes: {error}", file=sys.stderr)
        sys.exit(1)
