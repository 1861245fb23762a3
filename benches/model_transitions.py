"""Transitions of the model, beside those of the transistor converter."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from surcap_meas import model  # noqa: E402

TRANSITIONS = [16, 32, 64, 128, 256, 384, 511, 512, 640, 767, 768, 896, 960, 992]
WINDOW_LSB = 2.0
STEPS_A_LSB = 128
TRANSISTOR_ERROR = re.compile(r"^err_(\d+)_lsb = ([-+0-9.]+)$")


def log(text):
    print(f"model_transitions: {text}", file=sys.stderr, flush=True)


def transistor_errors(path):
    errors = {}
    for line in Path(path).read_text().splitlines():
        match = TRANSISTOR_ERROR.match(line.strip())
        if match:
            errors[int(match.group(1))] = float(match.group(2))
    if not errors:
        raise model.ModelError(f"{path} holds no err_K_lsb line")
    return errors


def main():
    parser = argparse.ArgumentParser(description="Find the model's transitions at the major carries.")
    parser.add_argument("params", help="parameter file of the corner, nominal")
    parser.add_argument("build", help="folder for the compiled model and its run")
    parser.add_argument("--transistors", help="log of the transistor bench, for the differences")
    args = parser.parse_args()

    # Sweep each transition's window in fine steps, noise off
    build = Path(args.build)
    build.mkdir(parents=True, exist_ok=True)
    params = build / "params_quiet.txt"
    model.replace_parameters(args.params, params, {name: 0.0 for name in model.NOISE_TERMS})
    lsb = model.read_parameter(params, "vref") / model.FULL_SCALE
    offsets = np.arange(-WINDOW_LSB * STEPS_A_LSB, WINDOW_LSB * STEPS_A_LSB + 1) / STEPS_A_LSB
    levels = [(code + offset) * lsb for code in TRANSITIONS for offset in offsets]
    log(f"{len(levels)} levels, {len(offsets)} a transition, 1/{STEPS_A_LSB} LSB apart")
    codes = model.Model(build, params).dc(levels).reshape(len(TRANSITIONS), len(offsets))

    # Take the first level that gives the upper code
    found = {}
    for code, row in zip(TRANSITIONS, codes):
        if not np.all(np.diff(row) >= 0):
            log(f"transition {code - 1}/{code}: codes are not monotonic in the window")
        above = np.nonzero(row >= code)[0]
        if above.size == 0 or above[0] == 0:
            raise model.ModelError(f"transition {code - 1}/{code} lies outside the +-{WINDOW_LSB} LSB window")
        found[code] = (offsets[above[0] - 1] + offsets[above[0]]) / 2

    # Print the model's errors and the differences from the transistors
    measured = transistor_errors(args.transistors) if args.transistors else {}
    worst = 0.0
    for code in TRANSITIONS:
        print(f"model_err_{code}_lsb = {found[code]:.4f}")
        if code in measured:
            difference = measured[code] - found[code]
            worst = max(worst, abs(difference))
            print(f"diff_{code}_lsb = {difference:.4f}")
    if measured:
        print(f"diff_max_lsb = {worst:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model.ModelError, OSError) as error:
        log(f"error: {error}")
        sys.exit(1)
