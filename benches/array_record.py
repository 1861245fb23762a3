"""Extracted array against the schematic array."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from surcap_meas import linearity, model  # noqa: E402

BITS = 10
UNITS = 1024
PORTS = ["top", *(f"b{bit}" for bit in range(BITS - 1, -1, -1)), "bd", "vss"]
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# Ramp with four times the histogram's usual hits, so that a code's width
# reads to about 1/80 LSB with the noise terms zeroed
RAMP_REPEAT = 4


def log(text):
    print(f"array_record: {text}", file=sys.stderr, flush=True)


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)", text.lower())
    if not match:
        raise ValueError(f"capacitance {text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def wiring(netlist):
    """Units on each port and the wiring capacitance between nets of an extracted array."""
    units = {}
    coupling = {}
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0][0] in "xX" and any("cap_mim_m3_1" in field for field in fields):
            plate = fields[1].lower()
            bottom = fields[2].lower()
            key = plate if plate == bottom else bottom
            units[key] = units.get(key, 0) + 1
        elif fields[0][0] in "cC" and len(fields) >= 4:
            pair = tuple(sorted((fields[1].lower(), fields[2].lower())))
            coupling[pair] = coupling.get(pair, 0.0) + value(fields[3])
    if not units:
        raise ValueError(f"{netlist} holds no MIM unit")
    return units, coupling


def bits(params):
    values = {bit: model.read_parameter(params, f"c_bit{bit}") for bit in range(BITS)}
    values["d"] = model.read_parameter(params, "c_dummy")
    values["top"] = model.read_parameter(params, "c_top")
    return values


def ratio_errors(caps):
    """Each bit's error against its binary share of the switched array."""
    total = sum(caps[bit] for bit in range(BITS)) + caps["d"]
    unit = total / UNITS
    return {bit: caps[bit] / (2 ** bit * unit) - 1 for bit in range(BITS)}


def ramp(params, folder):
    folder.mkdir(parents=True, exist_ok=True)
    quiet = folder / "params.txt"
    model.replace_parameters(params, quiet, {name: 0.0 for name in model.NOISE_TERMS}, "noise terms zeroed")
    count, start, stop = linearity.ramp_span(model.read_parameter(params, "vref"))
    codes = model.Model(folder, quiet).ramp(RAMP_REPEAT * count, start, stop)
    return linearity.ramp_linearity(codes)


def main():
    parser = argparse.ArgumentParser(description="Compare the extracted array with the schematic array.")
    parser.add_argument("netlist", help="extracted array, from signoff extract")
    parser.add_argument("schematic", help="model parameters without mismatch, schematic array")
    parser.add_argument("extracted", help="model parameters without mismatch, extracted array")
    parser.add_argument("build", help="folder for the model's runs")
    parser.add_argument("--jobs", type=int, default=2, help="ramps at a time")
    parser.add_argument("--sample", nargs=3, action="append", default=[],
                        metavar=("NAME", "SCHEMATIC", "EXTRACTED"),
                        help="parameter files of one mismatch sample, schematic and extracted array")
    args = parser.parse_args()
    build = Path(args.build)

    # Read the extraction
    units, coupling = wiring(args.netlist)
    print("Units on each port")
    print(" ".join(f"{port}={units.get(port, 0)}" for port in PORTS[1:]))
    print("Wiring capacitance of top (fF)")
    others = sorted({net for pair in coupling if "top" in pair for net in pair} - set(PORTS))
    for port in PORTS[1:] + others:
        farads = coupling.get(tuple(sorted(("top", port))), 0.0)
        print(f"top-{port} {farads * 1e15:.3f}")
    print(f"wiring total {sum(coupling.values()) * 1e15:.1f} fF in {len(coupling)} pairs")

    # Compare the bit capacitances without mismatch
    schematic = bits(args.schematic)
    extracted = bits(args.extracted)
    errors = {"schematic": ratio_errors(schematic), "extracted": ratio_errors(extracted)}
    print("bit schematic_ff extracted_ff schematic_ratio_pct extracted_ratio_pct")
    for bit in range(BITS - 1, -1, -1):
        print(f"{bit} {schematic[bit] * 1e15:.3f} {extracted[bit] * 1e15:.3f} "
              f"{100 * errors['schematic'][bit]:+.4f} {100 * errors['extracted'][bit]:+.4f}")
    print(f"d {schematic['d'] * 1e15:.3f} {extracted['d'] * 1e15:.3f}")
    print(f"c_top {schematic['top'] * 1e15:.3f} {extracted['top'] * 1e15:.3f}")

    # Convert a slow ramp on each parameter file
    cases = [("nominal", args.schematic, args.extracted)] + [tuple(sample) for sample in args.sample]
    runs = [(name, array, params) for name, *files in cases
            for array, params in zip(("schematic", "extracted"), files)]
    log(f"{len(runs)} ramps, {args.jobs} at a time")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        found = list(pool.map(lambda run: ramp(run[2], build / run[0] / run[1]), runs))
    print("case array dnl_min dnl_max inl_min inl_max")
    for (name, array, _), result in zip(runs, found):
        print(f"{name} {array} {result.dnl_min:+.3f} {result.dnl_max:+.3f} "
              f"{result.inl_min:+.3f} {result.inl_max:+.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model.ModelError, linearity.LinearityError, OSError, ValueError) as error:
        log(f"error: {error}")
        sys.exit(1)
