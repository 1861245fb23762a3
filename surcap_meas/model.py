"""Real-number model runs."""

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from surcap_meas import spectrum

FULL_SCALE = 1024

# Terms that a transient on the transistors has no counterpart for
NOISE_TERMS = ("noise_sampled_v", "noise_decision_v", "noise_input_v")

# vvp can report a runtime error and still exit 0
RUNTIME_ERROR = re.compile(r"^(VVP ERROR|ERROR:|FATAL|%\S+ error)")
ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / name for name in ("model_top.sv", "surcap_model.sv", "sar_ctrl.sv")]


class ModelError(RuntimeError):
    pass


@dataclass
class SineResult:
    signal_bin: int
    codes: np.ndarray
    sndr_db: float
    sfdr_db: float


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def read_codes(path, count):
    """Codes from a run's output file, one integer a line, exactly count of them."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"the run wrote no codes file {path}")
    lines = path.read_text().splitlines()
    if len(lines) != count:
        raise ModelError(f"{path} holds {len(lines)} codes, {count} were expected")
    codes = np.empty(count, dtype=int)
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text.isdigit():
            raise ModelError(f"{path} line {number}: {line!r} is not a code")
        codes[number - 1] = int(text)
        if codes[number - 1] >= FULL_SCALE:
            raise ModelError(f"{path} line {number}: code {text} is beyond {FULL_SCALE - 1}")
    return codes


class Model:
    """The converter model, compiled once into folder.

    Without params the model runs with its ideal defaults. With ron_mean the
    input switch's on-resistance is held at its mean over the stimulus range.
    """

    def __init__(self, folder, params=None, ron_mean=False):
        self.folder = Path(folder).resolve()
        self.params = None if params is None else Path(params).resolve()
        self.ron_mean = ron_mean
        if self.params is not None and not self.params.is_file():
            raise ModelError(f"no parameter file {self.params}")
        self.binary = self.folder / "model_top.vvp"
        self._compile()

    def _compile(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        for source in SOURCES:
            if not source.is_file():
                raise ModelError(f"missing source {source}")
        command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "model_top",
                   "-o", str(self.binary), *map(str, SOURCES)]
        progress(f"compiling into {self.folder}")
        self.binary.unlink(missing_ok=True)
        try:
            result = subprocess.run(command, capture_output=True, text=True)
        except FileNotFoundError:
            raise ModelError("iverilog is not installed") from None
        if result.stdout or result.stderr:
            sys.stderr.write(result.stdout + result.stderr)
        if result.returncode != 0 or not self.binary.is_file():
            raise ModelError(f"iverilog failed with exit {result.returncode}")

    def run(self, name, plusargs, count):
        """Run the model with the stimulus plusargs and return count codes."""
        out = self.folder / f"{name}.codes"
        log = self.folder / f"{name}.log"
        out.unlink(missing_ok=True)
        command = ["vvp", "-n", str(self.binary), *plusargs, f"+out={out}"]
        if self.params is not None:
            command.append(f"+params={self.params}")
        if self.ron_mean:
            command.append("+ron_mean")

        # Pass the simulator's lines on as progress
        progress(f"running {name}, log in {log}")
        try:
            process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                       text=True, cwd=self.folder)
        except FileNotFoundError:
            raise ModelError("vvp is not installed") from None
        errors = 0
        with open(log, "w") as log_file:
            for line in process.stdout:
                log_file.write(line)
                sys.stderr.write(f"  {line}")
                errors += bool(RUNTIME_ERROR.match(line))
        status = process.wait()
        if status != 0:
            raise ModelError(f"the {name} run failed with exit {status}, see {log}")
        if errors:
            raise ModelError(f"the {name} run reported {errors} errors, see {log}")
        return read_codes(out, count)

    def sine(self, signal_bin, count=4096, amplitude=0.45, center=0.5, skip=2):
        plusargs = ["+stimulus=sine", f"+bin={int(signal_bin)}", f"+count={int(count)}",
                    f"+amplitude={float(amplitude)!r}", f"+center={float(center)!r}", f"+skip={int(skip)}"]
        codes = self.run(f"sine_{int(signal_bin)}", plusargs, count)
        return SineResult(
            signal_bin=int(signal_bin),
            codes=codes,
            sndr_db=spectrum.sndr_db(codes, signal_bin),
            sfdr_db=spectrum.sfdr_db(codes, signal_bin),
        )

    def dc(self, levels, skip=2, slopes=None, name="dc"):
        """Convert each level once, held with its slope in V/s if slopes are given."""
        levels = [float(level) for level in levels]
        if not levels:
            raise ModelError("no DC level to convert")
        if not all(np.isfinite(levels)):
            raise ModelError("a DC level is not a finite number")
        if slopes is None:
            lines = [f"{level!r}\n" for level in levels]
        else:
            slopes = [float(slope) for slope in slopes]
            if len(slopes) != len(levels):
                raise ModelError(f"{len(slopes)} slopes for {len(levels)} levels")
            if not all(np.isfinite(slopes)):
                raise ModelError("a slope is not a finite number")
            lines = [f"{level!r} {slope!r}\n" for level, slope in zip(levels, slopes)]
        path = self.folder / f"{name}.list"
        path.write_text("".join(lines))
        return self.run(name, ["+stimulus=list", f"+list={path}", f"+skip={int(skip)}"], len(levels))

    def ramp(self, count, start, stop, skip=2):
        plusargs = ["+stimulus=ramp", f"+count={int(count)}", f"+from={float(start)!r}",
                    f"+to={float(stop)!r}", f"+skip={int(skip)}"]
        return self.run("ramp", plusargs, count)


def convert_sine(params, signal_bin, folder, count=4096, amplitude=0.45, center=0.5, skip=2, ron_mean=False):
    """Convert a coherent sine and return its codes, SNDR and SFDR."""
    return Model(folder, params, ron_mean).sine(signal_bin, count, amplitude, center, skip)


def convert_list(params, levels, folder, skip=2, ron_mean=False):
    """Convert each DC level once, in order, and return the codes."""
    return Model(folder, params, ron_mean).dc(levels, skip)


def convert_ramp(params, count, start, stop, folder, skip=2, ron_mean=False):
    """Convert a slow ramp over count conversions and return the codes."""
    return Model(folder, params, ron_mean).ramp(count, start, stop, skip)


def read_parameter(path, name):
    """One plain value from a parameter file, as the model reads it."""
    values = []
    for line in Path(path).read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if words and words[0] == name:
            if len(words) != 2:
                raise ModelError(f"{path}: {line!r} is not a name and one value")
            values.append(words[1])
    if len(values) != 1:
        raise ModelError(f"{path} gives {name} {len(values)} times, it must give it once")
    try:
        return float(values[0])
    except ValueError:
        raise ModelError(f"{path}: {name} {values[0]!r} is not a number") from None


def replace_parameters(source, path, values, note=None):
    """Copy a parameter file with the named plain values replaced.

    A name that the source does not give is an error, so that a value is
    never silently left at the source's.
    """
    lines = [] if note is None else [f"# {note}"]
    replaced = set()
    for line in Path(source).read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if words and words[0] in values:
            line = f"{words[0]} {values[words[0]]:.9g}"
            replaced.add(words[0])
        lines.append(line)
    missing = sorted(set(values) - replaced)
    if missing:
        raise ModelError(f"{source} gives no {', '.join(missing)}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_levels(path):
    levels = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        try:
            levels.append(float(text))
        except ValueError:
            raise ModelError(f"{path} line {number}: {line!r} is not a level") from None
    return levels


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m surcap_meas.model",
                                     description="Convert with the Surcap real-number model.")
    parser.add_argument("--build", default="build/model", help="folder for the compiled model and its runs")
    parser.add_argument("--params", help="parameter file, ideal defaults without it")
    parser.add_argument("--ron-mean", action="store_true",
                        help="hold the input switch's R_on at its mean over the stimulus range")
    parser.add_argument("--skip", type=int, default=2, help="uncounted conversions first")
    commands = parser.add_subparsers(dest="command", required=True)

    sine = commands.add_parser("sine", help="coherent sine, prints sndr_db and sfdr_db, the worst over the bins")
    sine.add_argument("--bin", type=int, action="append", required=True, dest="bins",
                      help="signal bin, can be given more than once")
    sine.add_argument("--count", type=int, default=4096)
    sine.add_argument("--amplitude", type=float, default=0.45)
    sine.add_argument("--center", type=float, default=0.5)
    sine.add_argument("--codes", help="folder to copy each bin's codes to")

    dc = commands.add_parser("dc", help="convert DC levels, prints one vin and code a line")
    dc.add_argument("levels", type=float, nargs="*")
    dc.add_argument("--list", help="file of levels, one a line")

    ramp = commands.add_parser("ramp", help="convert a slow ramp and write its codes")
    ramp.add_argument("--count", type=int, required=True)
    ramp.add_argument("--from", type=float, required=True, dest="start")
    ramp.add_argument("--to", type=float, required=True, dest="stop")
    ramp.add_argument("--out", required=True, help="codes file, one code a line")

    args = parser.parse_args(argv)
    try:
        model = Model(args.build, args.params, args.ron_mean)

        if args.command == "sine":
            results = [model.sine(signal_bin, args.count, args.amplitude, args.center, args.skip)
                       for signal_bin in args.bins]
            for result in results:
                print(f"bin {result.signal_bin}: SNDR {result.sndr_db:.2f} dB, SFDR {result.sfdr_db:.2f} dB")
                if args.codes:
                    folder = Path(args.codes)
                    folder.mkdir(parents=True, exist_ok=True)
                    np.savetxt(folder / f"sine_{result.signal_bin}.codes", result.codes, fmt="%d")
            print(f"sndr_db = {min(result.sndr_db for result in results):.3f}")
            print(f"sfdr_db = {min(result.sfdr_db for result in results):.3f}")

        elif args.command == "dc":
            levels = list(args.levels)
            if args.list:
                levels += read_levels(args.list)
            codes = model.dc(levels, args.skip)
            for level, code in zip(levels, codes):
                print(f"vin {level:.6f} V: code {code}")

        else:
            codes = model.ramp(args.count, args.start, args.stop, args.skip)
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            np.savetxt(args.out, codes, fmt="%d")
            print(f"{len(codes)} ramp codes in {args.out}")

    except (ModelError, spectrum.SpectrumError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
