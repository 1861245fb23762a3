"""Transitions at the major carries, bisected on the whole converter."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from surcap_meas import codes

ROOT = Path.cwd()
DECK = ROOT / "benches" / "transitions.sp"

# Transitions k-1/k, seven a run, low and high inputs taken in turn
GROUPS = [
    [32, 992, 256, 768, 511, 896, 64],
    [16, 960, 384, 640, 128, 767, 512],
]
STEPS = 8
UNCOUNTED = 2
CONVERSION_NS = 2000
FIRST_STEP_NS = 2480
TAIL_NS = 220
WINDOW_LSB = 2.0
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def log(text):
    print(f"transitions: {text}", file=sys.stderr, flush=True)


def flatten(path, seen=()):
    """Inline the deck's own includes, as signoff does for a plain deck."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and (ROOT / match.group(1)).is_file():
            included = ROOT / match.group(1)
            if included in seen:
                raise RuntimeError(f"{included} includes itself")
            lines.extend(flatten(included, seen + (included,)))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def write_deck(folder, header, netlist, inputs_v, vref):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    body = flatten(DECK)
    title, rest = body[0], body[1:]
    deck = [title, f".include {header}", f".include {netlist}", *rest]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")

    # Step the source 20 ns ahead of each conversion, after the uncounted pair
    levels = [0.0, vref, *inputs_v]
    points = [f"0 {levels[0]:.9f}"]
    for index in range(1, len(levels)):
        step = FIRST_STEP_NS + CONVERSION_NS * (index - 1)
        points.append(f"{step}n {levels[index - 1]:.9f} {step + 1}n {levels[index]:.9f}")
    stop = FIRST_STEP_NS + CONVERSION_NS * (len(levels) - 1) + TAIL_NS
    lines = [f"vin_src vin_src 0 pwl({points[0]}"]
    lines += [f"+ {point}" for point in points[1:]]
    lines[-1] += ")"
    lines.append(f".tran 5n {stop}n")
    (folder / "inputs.sp").write_text("\n".join(lines) + "\n")


def run_group(folder, header, netlist, inputs_v, vref):
    write_deck(folder, header, netlist, inputs_v, vref)
    with open(folder / "run.log", "w") as output:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder} (exit {result.returncode})")
    counted, _ = codes.measure(str(folder / "codes.dat"), vref, skip=UNCOUNTED, expect=len(inputs_v))
    return [result.code for result in counted]


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    out = Path(os.environ["SIGNOFF_DIR"])
    vref = float(os.environ["SIGNOFF_VREF"])
    lsb = vref / codes.FULL_SCALE

    # Bisect every transition, one run a group at each step
    low = {code: code - WINDOW_LSB for group in GROUPS for code in group}
    high = {code: code + WINDOW_LSB for group in GROUPS for code in group}
    with ThreadPoolExecutor(max_workers=len(GROUPS)) as pool:
        for step in range(STEPS):
            jobs = []
            for number, group in enumerate(GROUPS, start=1):
                middle = [(low[code] + high[code]) / 2 for code in group]
                folder = out / f"step{step + 1}" / f"group{number}"
                jobs.append((group, middle, pool.submit(run_group, folder, header, netlist,
                                                        [value * lsb for value in middle], vref)))
            for group, middle, job in jobs:
                for code, value, result in zip(group, middle, job.result()):
                    if result >= code:
                        high[code] = value
                    else:
                        low[code] = value
                    log(f"step {step + 1}: input {value:.4f} LSB gave {result} (transition {code - 1}/{code})")

    # Report each transition's error from ideal
    worst = 0.0
    for code in sorted(low):
        error = (low[code] + high[code]) / 2 - code
        if WINDOW_LSB - abs(error) < 0.05:
            log(f"transition {code - 1}/{code} lies at the edge of the +-{WINDOW_LSB} LSB window")
        worst = max(worst, abs(error))
        print(f"err_{code}_lsb = {error:.4f}")
    print(f"err_max_lsb = {worst:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, KeyError, codes.MeasurementError, codes.wrdata.WrdataError) as error:
        log(f"error: {error}")
        sys.exit(1)
