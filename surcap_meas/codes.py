"""Codes and supply rejection figures."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from surcap_meas import wrdata

BITS = 10
FULL_SCALE = 2**BITS
BIT_NAMES = [f"d{bit}" for bit in range(BITS - 1, -1, -1)]
COLUMNS = ["time", "vin", "top", "vdd", "rstn", "az", "done", *BIT_NAMES]

# A data output sampled between these fractions of vdd is not a logic level
LOGIC_LOW = 0.2
LOGIC_HIGH = 0.8


class MeasurementError(ValueError):
    pass


@dataclass
class Result:
    sample_time: float
    done_time: float
    vin: float
    code: int
    ideal: int

    @property
    def error(self):
        return self.code - self.ideal


def ideal_code(vin, vref):
    return min(max(math.floor(vin * FULL_SCALE / vref), 0), FULL_SCALE - 1)


def crossings(time, signal, threshold, rising):
    offset = signal - threshold
    high = offset > 0
    if rising:
        index = np.nonzero(~high[:-1] & high[1:])[0] + 1
    else:
        index = np.nonzero(high[:-1] & ~high[1:])[0] + 1
    before = offset[index - 1]
    after = offset[index]
    fraction = before / (before - after)
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def microseconds(seconds):
    return f"{seconds * 1e6:.4f} us"


def release_time(table):
    time, rstn, vdd = table["time"], table["rstn"], table["vdd"]
    if rstn[0] > vdd[0] / 2:
        return time[0]
    rises = crossings(time, rstn, vdd / 2, rising=True)
    if rises.size == 0:
        raise MeasurementError(f"{table.path}: rstn never goes high, no conversion can be counted")
    return rises[0]


def done_pulses(table, release):
    time, done, vdd = table["time"], table["done"], table["vdd"]
    rises = crossings(time, done, vdd / 2, rising=True)
    falls = crossings(time, done, vdd / 2, rising=False)
    rises = rises[rises > release]

    # Pair every rise with the first fall after it
    pulses = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            raise MeasurementError(
                f"{table.path}: the done pulse that rises at {microseconds(rise)} is still high "
                f"at the end of the record ({microseconds(time[-1])}), the record is truncated"
            )
        pulses.append((rise, later[0]))
    return pulses


def read_code(table, instant):
    vdd = float(np.interp(instant, table["time"], table["vdd"]))
    if vdd <= 0:
        raise MeasurementError(f"{table.path}: vdd is {vdd:.3f} V at {microseconds(instant)}")
    code = 0
    for name in BIT_NAMES:
        level = float(np.interp(instant, table["time"], table[name])) / vdd
        if LOGIC_LOW < level < LOGIC_HIGH:
            raise MeasurementError(
                f"{table.path}: {name} is at {level:.0%} of vdd at {microseconds(instant)}, "
                "not a valid logic level"
            )
        code = 2 * code + (level >= LOGIC_HIGH)
    return code


def extract(table, vref):
    table.require(COLUMNS)
    time = table["time"]
    if len(table) < 2:
        raise MeasurementError(f"{table.path}: a single row holds no conversion")

    release = release_time(table)
    az_falls = crossings(time, table["az"], table["vdd"] / 2, rising=False)

    results = []
    used = set()
    for number, (rise, fall) in enumerate(done_pulses(table, release), start=1):
        # Find the sampling instant
        earlier = np.nonzero(az_falls < rise)[0]
        if earlier.size == 0:
            raise MeasurementError(
                f"{table.path}: result {number} (done at {microseconds(rise)}) "
                "has no falling edge of az before it"
            )
        if earlier[-1] in used:
            raise MeasurementError(
                f"{table.path}: result {number} (done at {microseconds(rise)}) shares its "
                "sampling edge with the result before it"
            )
        used.add(earlier[-1])
        sample_time = az_falls[earlier[-1]]

        vin = float(np.interp(sample_time, time, table["vin"]))
        code = read_code(table, (rise + fall) / 2)
        results.append(Result(sample_time, rise, vin, code, ideal_code(vin, vref)))
    return results, release


def headroom_mv(table, release):
    after = table["time"] >= release
    top = table["top"][after]
    vdd = table["vdd"][after]
    return 1000 * float(np.min(np.minimum(top, vdd - top)))


def error_max(results):
    return max(abs(result.error) for result in results)


def shift_max(results, group, vref):
    worst = 0
    for start in range(0, len(results), group):
        quiet = results[start]
        for result in results[start + 1:start + group]:
            # A different input in one group means --skip or --group is wrong
            if abs(result.vin - quiet.vin) > 0.05 * vref / FULL_SCALE:
                raise MeasurementError(
                    f"group {start // group + 1} mixes inputs {quiet.vin:.6f} V and "
                    f"{result.vin:.6f} V, check --skip and --group"
                )
            worst = max(worst, abs(result.code - quiet.code))
    return worst


def measure(path, vref, skip, expect, group=None, log=None):
    log = log or (lambda text: None)

    # Read the record
    log(f"reading {path}")
    table = wrdata.read(path)
    log(f"{len(table)} rows from {microseconds(table['time'][0])} to {microseconds(table['time'][-1])}")

    # Extract every result after reset
    results, release = extract(table, vref)
    log(f"rstn high at {microseconds(release)}, {len(results)} results, skipping {skip}")
    counted = results[skip:]
    if len(counted) < expect:
        raise MeasurementError(
            f"{path}: {len(counted)} counted results where {expect} are expected, "
            "the record is truncated"
        )
    if len(counted) > expect:
        raise MeasurementError(
            f"{path}: {len(counted)} counted results where {expect} are expected, "
            "check the done pulses and --skip"
        )
    for number, result in enumerate(counted, start=1):
        log(
            f"result {number}: sampled at {microseconds(result.sample_time)}, vin {result.vin:.6f} V, "
            f"code {result.code}, ideal {result.ideal}, error {result.error:+d}"
        )

    # Work out the figures
    figures = {
        "err_max_lsb": error_max(counted),
        "top_headroom_mv": headroom_mv(table, release),
    }
    if group is not None:
        if len(counted) % group:
            raise MeasurementError(f"{len(counted)} results are not a whole number of groups of {group}")
        figures["shift_max_lsb"] = shift_max(counted, group, vref)
    return counted, figures


def report(counted, figures):
    """Print the codes and figures as the benches' "name = number" lines."""
    for number, result in enumerate(counted, start=1):
        print(f"code_{number} = {result.code}")
        print(f"ideal_{number} = {result.ideal}")
    print(f"err_max_lsb = {figures['err_max_lsb']}")
    print(f"top_headroom_mv = {figures['top_headroom_mv']:.3f}")
    if "shift_max_lsb" in figures:
        print(f"shift_max_lsb = {figures['shift_max_lsb']}")


def positive_count(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a positive count")
    return value


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m surcap_meas.codes",
        description="Read the codes of a converter bench and print its figures.",
    )
    parser.add_argument("file", help="wrdata table written by the bench")
    parser.add_argument("--vref", type=float, default=1.0, help="reference voltage in V (default 1.0)")
    parser.add_argument("--skip", type=int, default=0, help="leading results that are not counted")
    parser.add_argument("--expect", type=positive_count, required=True, help="counted results the run must hold")
    parser.add_argument("--group", type=positive_count, help="results per input for the supply rejection run")
    arguments = parser.parse_args(argv)

    if not math.isfinite(arguments.vref) or arguments.vref <= 0:
        parser.error(f"--vref {arguments.vref} is not a positive voltage")
    if arguments.skip < 0:
        parser.error("--skip cannot be negative")
    if arguments.group is not None:
        if arguments.group < 2:
            parser.error("--group needs a quiet result and at least one more")
        if arguments.expect % arguments.group:
            parser.error(f"--expect {arguments.expect} is not a whole number of groups of {arguments.group}")
    return arguments


def main(argv=None):
    arguments = parse(argv)

    def log(text):
        print(f"codes: {text}", file=sys.stderr)

    try:
        counted, figures = measure(
            arguments.file, arguments.vref, arguments.skip, arguments.expect, arguments.group, log
        )
    except (wrdata.WrdataError, MeasurementError) as error:
        print(f"codes: error: {error}", file=sys.stderr)
        return 1

    # Print the figures only once all of them are measured
    report(counted, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
