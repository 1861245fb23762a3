"""Model SNDR and linearity against the array's unit mismatch."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from surcap_meas import linearity, model  # noqa: E402

BITS = 10
LOW_BIN = 31
HIGH_BIN = 2039
COUNT = 4096
AMPLITUDE = 0.45
CENTER = 0.5
ROW_DB = 56.0


def log(text):
    print(f"unit_mismatch: {text}", file=sys.stderr, flush=True)


def draw_array(nominal, sigma, rng):
    """Bit capacitances built from units that each draw sigma of relative error.

    A bit of n units then has a relative sigma of sigma / sqrt(n), and the
    nominal values keep the array's own wiring and perimeter.
    """
    drawn = {}
    for bit in range(BITS):
        units = 2 ** bit
        drawn[f"c_bit{bit}"] = nominal[f"c_bit{bit}"] * (1 + sigma / math.sqrt(units) * rng.standard_normal())
    drawn["c_dummy"] = nominal["c_dummy"] * (1 + sigma * rng.standard_normal())
    return drawn


def run_case(source, nominal, sigma, array, folder, ramp):
    rng = np.random.default_rng([int(round(sigma * 1e5)), array])
    values = draw_array(nominal, sigma, rng)
    values["seed"] = 1000 + array
    folder.mkdir(parents=True, exist_ok=True)
    params = folder / "params.txt"
    model.replace_parameters(source, params, values, f"unit sigma {sigma:.4f}, array {array}")

    converter = model.Model(folder, params)
    sndr = min(converter.sine(signal_bin, COUNT, AMPLITUDE, CENTER).sndr_db for signal_bin in (LOW_BIN, HIGH_BIN))
    result = {"sigma": sigma, "array": array, "sndr_db": sndr}
    if ramp:
        codes = converter.ramp(*linearity.ramp_span(nominal["vref"]))
        found = linearity.ramp_linearity(codes)
        result["dnl"] = max(abs(found.dnl_min), abs(found.dnl_max))
        result["inl"] = max(abs(found.inl_min), abs(found.inl_max))
    log(f"sigma {100 * sigma:.2f} %, array {array}: SNDR {sndr:.2f} dB"
        + (f", DNL {result['dnl']:.3f}, INL {result['inl']:.3f} LSB" if ramp else ""))
    return result


def main():
    parser = argparse.ArgumentParser(description="Sweep the array's unit mismatch in the model.")
    parser.add_argument("params", help="nominal parameter file of the corner, without mismatch")
    parser.add_argument("build", help="folder for the runs")
    parser.add_argument("--sigma", type=float, action="append", required=True,
                        help="unit sigma in percent, can be given more than once")
    parser.add_argument("--arrays", type=int, default=10, help="random arrays a sigma")
    parser.add_argument("--ramps", type=int, default=3, help="arrays a sigma that also convert a ramp")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    nominal = {name: model.read_parameter(args.params, name)
               for name in ["vref", "c_dummy", *(f"c_bit{bit}" for bit in range(BITS))]}
    build = Path(args.build)

    # Convert every array of every sigma
    cases = [(sigma / 100, array) for sigma in args.sigma for array in range(1, args.arrays + 1)]
    log(f"{len(cases)} arrays from {args.params}, {args.jobs} at a time")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = [pool.submit(run_case, args.params, nominal, sigma, array,
                            build / f"sigma{100 * sigma:.2f}" / f"array{array}", array <= args.ramps)
                for sigma, array in cases]
        results = [job.result() for job in jobs]

    # Report each sigma
    print("sigma_pct arrays sndr_min_db sndr_median_db below_56db dnl_max_lsb inl_max_lsb")
    for sigma in args.sigma:
        group = [result for result in results if abs(result["sigma"] - sigma / 100) < 1e-12]
        sndr = np.array([result["sndr_db"] for result in group])
        dnl = [result["dnl"] for result in group if "dnl" in result]
        inl = [result["inl"] for result in group if "inl" in result]
        print(f"{sigma:.2f} {len(group)} {sndr.min():.2f} {np.median(sndr):.2f} {int(np.sum(sndr < ROW_DB))} "
              f"{max(dnl):.3f} {max(inl):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model.ModelError, linearity.LinearityError, OSError) as error:
        log(f"error: {error}")
        sys.exit(1)
