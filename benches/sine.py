"""Surcap sine bench."""

import math
import sys

import numpy as np

import blockruns
from surcap_meas import codes as codes_meas
from surcap_meas import model as model_run
from surcap_meas import sinefit

RATE = 500e3
RECORD = 32
SKIP = 2
CENTER = 0.5
AMPLITUDE = 0.45

# Odd bins of the 32-sample record, 171.9 to 234.4 kHz across the corners
BINS = {"tt": 13, "ss_cold": 11, "ff_hot": 15}
DEFAULT_BIN = 13

# The first counted conversion samples at its c5 rise, 5.125 us, plus the
# logic's 3 ns. Its phase sits 0.3 of a sample step off the grid, so that no
# sample lands on the 511/512 transition at mid-scale.
FIRST_SAMPLE_S = 5.125e-6
FIRST_PHASE = 2 * math.pi * 0.3 / RECORD

# The recorded source must match its formula this closely at every instant
SOURCE_TOLERANCE_LSB = 0.01

def source_phase(frequency):
    """The source's phase at t = 0, in radians."""
    return sinefit.wrap(FIRST_PHASE - 2 * math.pi * frequency * FIRST_SAMPLE_S)


def source(times, frequency):
    return CENTER + AMPLITUDE * np.sin(2 * math.pi * frequency * np.asarray(times) + source_phase(frequency))


def source_slope(times, frequency):
    omega = 2 * math.pi * frequency
    return AMPLITUDE * omega * np.cos(omega * np.asarray(times) + source_phase(frequency))


def convert(env, frequency):
    """Run the sine deck on the transistors and return its counted results."""
    phase_deg = math.degrees(source_phase(frequency))
    stimulus = f".param sine_freq={frequency!r} sine_phase={phase_deg!r}"
    deck = blockruns.assemble(env, "benches/sine.sp", "sine_bench", extra=(stimulus,))
    blockruns.simulate(env, deck, [])
    try:
        return codes_meas.measure(env["dir"] / "sine.dat", env["vref"], SKIP, RECORD,
                                  log=lambda text: blockruns.log(f"sine: {text}"))
    except (codes_meas.MeasurementError, codes_meas.wrdata.WrdataError) as error:
        raise blockruns.BlockRunError(f"sine_bench: {error}") from None


def write_model_params(env):
    """Measure the model's parameters, and write them with and without the loop's lag.

    ngspice's devices make no noise in a transient run, so the noise terms
    are zeroed to match the transistor codes.
    """
    params, table, extras = blockruns.measure(env)
    for name in model_run.NOISE_TERMS:
        params[name] = 0.0
    lagged = env["dir"] / "params.txt"
    plain = env["dir"] / "params_no_loop.txt"
    note = f"{env['corner']}, from the block runs, noise terms zeroed"
    blockruns.write_params(lagged, params, table, note)
    blockruns.write_params(plain, {**params, "tau_loop_s": 0.0}, table, f"{note}, no loop lag")
    return params, extras, {"no_loop": plain, "loop": lagged}


def main():
    env = blockruns.environment()
    signal_bin = BINS.get(env["corner"], DEFAULT_BIN)
    frequency = signal_bin * RATE / RECORD
    lsb = env["vref"] / codes_meas.FULL_SCALE
    blockruns.log(f"sine: corner {env['corner']}, bin {signal_bin} of {RECORD}, "
                  f"{frequency / 1e3:.3f} kHz, folder {env['dir']}")

    # Measure the model's parameters on the transistors
    params, extras, parameter_files = write_model_params(env)

    # Convert the sine on the transistors
    results, figures = convert(env, frequency)
    instants = np.array([result.sample_time for result in results])
    transistor = np.array([result.code for result in results])

    # Check the recorded source against its formula
    recorded = np.array([result.vin for result in results])
    vin = source(instants, frequency)
    slope = source_slope(instants, frequency)
    mismatch = float(np.max(np.abs(recorded - vin))) / lsb
    if mismatch > SOURCE_TOLERANCE_LSB:
        raise blockruns.BlockRunError(f"sine: the recorded source is {mismatch:.3f} LSB off its formula")

    # Fit the codes, then an ideal quantizer at the same instants
    ideal = np.array([codes_meas.ideal_code(level, env["vref"]) for level in vin])
    try:
        fitted = sinefit.fit(instants, transistor, frequency)
        yardstick = sinefit.fit(instants, ideal, frequency)
    except sinefit.FitError as error:
        raise blockruns.BlockRunError(f"sine: {error}") from None
    phase = source_phase(frequency)
    delay = sinefit.delay(fitted.phase, phase, frequency)
    ideal_delay = sinefit.delay(yardstick.phase, phase, frequency)

    # Quantize the source once more, moved by the fitted delay
    # What is left between these codes and the transistors' is not timing.
    shifted = np.array([codes_meas.ideal_code(level, env["vref"]) for level in source(instants - delay, frequency)])
    shifted_difference = shifted - transistor

    # Convert the same samples in the model, without and with the loop's lag
    # Each sample is held at the source's value and slope at its az fall.
    models = {}
    for name, path in parameter_files.items():
        converter = model_run.Model(env["dir"] / f"model_{name}", path)
        converted = converter.dc(vin, skip=SKIP, slopes=slope, name="sine")
        try:
            model_fit = sinefit.fit(instants, converted, frequency)
        except sinefit.FitError as error:
            raise blockruns.BlockRunError(f"sine: model_{name}: {error}") from None
        models[name] = (converted, sinefit.delay(model_fit.phase, phase, frequency))

    # Record every sample, the model's codes as differences from the transistors'
    rows = ["# the last four columns less code: the ideal quantizer at the az fall and at the",
            "# fitted delay, the model without and with tau_loop_s",
            "# sample az_fall_us vin_v slope_v_per_us code residual_lsb ideal shifted_ideal "
            "model_no_loop model_loop"]
    for number in range(RECORD):
        rows.append(f"{number + 1:3d} {instants[number] * 1e6:10.6f} {vin[number]:.6f} "
                    f"{slope[number] * 1e-6:+.5f} {transistor[number]:4d} {fitted.residual[number]:+.3f} "
                    f"{ideal[number] - transistor[number]:+3d} {shifted_difference[number]:+3d} "
                    f"{models['no_loop'][0][number] - transistor[number]:+3d} "
                    f"{models['loop'][0][number] - transistor[number]:+3d}")
    (env["dir"] / "samples.txt").write_text("\n".join(rows) + "\n")
    blockruns.log(f"sine: samples in {env['dir'] / 'samples.txt'}")

    print(f"sine_bin = {signal_bin}")
    print(f"frequency_khz = {frequency / 1e3:.4f}")
    print(f"amplitude_lsb = {fitted.amplitude:.3f}")
    print(f"offset_lsb = {fitted.offset:.3f}")
    print(f"residual_lsb = {fitted.residual_rms:.4f}")
    print(f"ideal_residual_lsb = {yardstick.residual_rms:.4f}")
    print(f"sinad_db = {fitted.sinad_db:.2f}")
    print(f"ideal_sinad_db = {yardstick.sinad_db:.2f}")
    print(f"delay_ns = {delay * 1e9:.3f}")
    print(f"ideal_delay_ns = {ideal_delay * 1e9:.3f}")
    print(f"shifted_ideal_diff_max_lsb = {int(np.max(np.abs(shifted_difference)))}")
    print(f"shifted_ideal_differing = {int(np.count_nonzero(shifted_difference))}")
    print(f"top_headroom_mv = {figures['top_headroom_mv']:.3f}")
    print(f"tau_source_ns = {params['tau_source_s'] * 1e9:.4f}")
    print(f"tau_loop_ns = {params['tau_loop_s'] * 1e9:.4f}")
    print(f"loop_rise_ns = {extras['loop_rise_ns']:.4f}")
    print(f"loop_fall_ns = {extras['loop_fall_ns']:.4f}")
    for name, (converted, model_delay) in models.items():
        difference = converted - transistor
        print(f"model_{name}_delay_ns = {model_delay * 1e9:.3f}")
        print(f"model_{name}_diff_max_lsb = {int(np.max(np.abs(difference)))}")
        print(f"model_{name}_diff_rms_lsb = {float(np.sqrt(np.mean(difference**2))):.3f}")
        print(f"model_{name}_differing = {int(np.count_nonzero(difference))}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blockruns.BlockRunError, model_run.ModelError) as error:
        print(f"sine: {error}", file=sys.stderr)
        sys.exit(1)
