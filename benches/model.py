"""Surcap model bench."""

import sys

import numpy as np

import blockruns
from surcap_meas import model as model_run

LOW_BIN = 31
HIGH_BIN = 2039
COUNT = 4096
AMPLITUDE = 0.45
CENTER = 0.5


def main():
    env = blockruns.environment()
    blockruns.log(f"model: corner {env['corner']}, seed {env['seed']}, folder {env['dir']}")

    # Measure the parameters on the transistors
    params, table, extras = blockruns.measure(env)
    params_path = env["dir"] / "params.txt"
    blockruns.write_params(params_path, params, table, f"{env['corner']} seed {env['seed']}, from the block runs")

    blockruns.print_params(params, table, extras)

    # Convert a low and a near-Nyquist sine
    folder = env["dir"] / "model_run"
    converter = model_run.Model(folder, params_path)
    results = {}
    for name, signal_bin in (("low", LOW_BIN), ("high", HIGH_BIN)):
        result = converter.sine(signal_bin, COUNT, AMPLITUDE, CENTER)
        np.savetxt(env["dir"] / f"codes_{name}.txt", result.codes, fmt="%d")
        blockruns.log(f"bin {signal_bin}: SNDR {result.sndr_db:.2f} dB, SFDR {result.sfdr_db:.2f} dB")
        results[name] = result

    # Convert the near-Nyquist sine again with R_on held at its mean
    # The SNDR lost to the TG's R_on(vin) is the case for a boosted gate.
    held = model_run.Model(env["dir"] / "model_ron_mean", params_path, ron_mean=True).sine(
        HIGH_BIN, COUNT, AMPLITUDE, CENTER
    )
    blockruns.log(f"bin {HIGH_BIN}, R_on held at its mean: SNDR {held.sndr_db:.2f} dB")

    print(f"sndr_low_db = {results['low'].sndr_db:.4f}")
    print(f"sndr_high_db = {results['high'].sndr_db:.4f}")
    print(f"sfdr_low_db = {results['low'].sfdr_db:.4f}")
    print(f"sfdr_high_db = {results['high'].sfdr_db:.4f}")
    print(f"sndr_high_ron_mean_db = {held.sndr_db:.4f}")
    print(f"ron_loss_db = {held.sndr_db - results['high'].sndr_db:.4f}")
    print(f"sndr_db = {min(result.sndr_db for result in results.values()):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blockruns.BlockRunError, model_run.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
