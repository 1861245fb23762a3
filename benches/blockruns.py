"""Block runs that give the model its parameters."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
BITS = 10

# Units on one input switch of each bit, as in design/spice/surcap_adc.sp
SWITCH_LOAD = {9: 64, 8: 64, 7: 64, 6: 64, 5: 32, 4: 16, 3: 8, 2: 4, 1: 2, 0: 1, "d": 1}

# Converter values that the block runs do not cover
SOURCE_OHM = 500
VIN_WIRE_F = 60e-15
DECISION_S = 20e-9
SETTLE_WINDOW_S = 55e-9

# Ramp of the loop-lag run, about the rms slope of the 0.9 full-scale sine
# at 200 kHz, 0.3 to 0.7 V and back
LOOP_RAMP_V_PER_S = 0.4e6
LOOP_LOW_V = 0.3
LOOP_HIGH_V = 0.7

# The comparator fixture and the cells around it
FIXTURE_INCLUDES = """.include benches/comp_fixture.sp
.include design/spice/comp_core.sp
.include design/spice/ctlgen.sp
.include design/spice/drivers.sp
.include design/spice/vcmhold.sp
.include design/spice/cdac.sp
"""

FIGURE = re.compile(r"^(?:[a-z]+[0-9]*\.)?([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class BlockRunError(RuntimeError):
    pass


def log(text):
    print(text, flush=True)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VREF", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockRunError(f"not run by signoff: {', '.join(missing)} unset")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]).resolve(),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
        "dir": Path(os.environ["SIGNOFF_DIR"]).resolve(),
        "vref": float(os.environ["SIGNOFF_VREF"]),
        "temp_c": float(os.environ["SIGNOFF_TEMP"]),
        "corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
        "seed": int(os.environ.get("SIGNOFF_SEED") or 0),
    }


def subcircuits(path):
    names = set()
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if match:
            names.add(match.group(1).lower())
    return names


def assemble(env, bench, name, extra=()):
    """Write a bench deck that takes the models and cells from signoff.

    The deck's includes point into the project, and a file that defines a cell
    of the netlist is left out, as signoff leaves out a deck's own copies.
    """
    cells = subcircuits(env["netlist"])
    lines = (ROOT / bench).read_text().splitlines()
    out = [
        lines[0],
        f".include {env['header']}",
        *extra,
        f".include {env['netlist']}",
    ]
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            target = ROOT / match.group(1)
            if subcircuits(target) & cells:
                out.append(f"* {match.group(1)}: its cells come from the netlist")
                continue
            if "$ROOT" in Path(target).read_text():
                target = rooted_copy(env, Path(target))
            line = f".include {target}"
        out.append(line.replace("$ROOT", "./root"))
    path = env["dir"] / f"{name}.sp"
    path.write_text("\n".join(out) + "\n")
    return path


def rooted_copy(env, path):
    """Copy an include that names $ROOT, pointing it at a link to the project.

    d_cosim takes its paths from the run's folder, as signoff's own runs do.
    """
    link = env["dir"] / "root"
    if not link.exists():
        link.symlink_to(ROOT)
    copy = env["dir"] / path.name
    copy.write_text(path.read_text().replace("$ROOT", "./root"))
    return copy


def simulate(env, deck, expect):
    """Run one deck and return the figures that it prints."""
    name = deck.stem
    log_path = env["dir"] / f"{name}.log"
    log(f"{name}: running {deck.name}")
    with open(log_path, "w") as handle:
        status = subprocess.run(
            ["ngspice", "-b", str(deck)], cwd=env["dir"], stdout=handle, stderr=subprocess.STDOUT
        ).returncode
    text = log_path.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if status != 0 or errors:
        detail = errors[0] if errors else f"exit {status}"
        raise BlockRunError(f"{name}: ngspice failed ({detail}), log in {log_path}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [key for key in expect if key not in figures]
    if missing:
        raise BlockRunError(f"{name}: no {', '.join(missing)} in {log_path}")
    bad = [key for key in expect if not math.isfinite(figures[key])]
    if bad:
        raise BlockRunError(f"{name}: {', '.join(bad)} is not a number in {log_path}")
    if expect:
        log(f"{name}: " + ", ".join(f"{key} {figures[key]:.6g}" for key in expect))
    return figures


def array_deck(env):
    sources = "\n".join(f"vb{bit} b{bit} 0 0" for bit in (*range(BITS - 1, -1, -1), "d"))
    measures = "\n".join(
        f"let c_bit{bit}_ff = mag(i(vb{bit}))/(2*pi*1e6)*1e15" for bit in range(BITS - 1, -1, -1)
    )
    names = " ".join(f"c_bit{bit}_ff" for bit in range(BITS - 1, -1, -1))
    text = f"""surcap model: array bit capacitances, this sample's mismatch
.include design/spice/cdac.sp

* Drive the top plate and read each bottom plate's current
vtop top 0 dc 0 ac 1
{sources}
xdac top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd 0 cdac

.control
set num_threads=1
ac lin 1 1meg 1meg
{measures}
let c_dummy_ff = mag(i(vbd))/(2*pi*1e6)*1e15
print {names} c_dummy_ff
.endc
.end
"""
    path = env["dir"] / "array_source.sp"
    path.write_text(text)
    return assemble(env, path, "array_bench")


def top_deck(env):
    text = f"""surcap model: top-plate capacitance besides the array
{FIXTURE_INCLUDES}
* Converter state during the bit trials: az open, bottom plates on vss
vsup vdd 0 {{vdd}}
.include benches/ports.sp
vclk clk 0 0
vaz az 0 0
vtrk track 0 0
vdhi dac_hi 0 0
vdlo dac_lo 0 0
vstb strobe 0 0
vin_src vin 0 {{vref/2}}
xfix vdd 0 vin vref vcm ibias clk az track dac_hi dac_lo strobe comp top comp_fixture
ccomp comp 0 5f

* Hold the floating top plate near its auto-zero level in DC only
rtop top top_dc 1g noisy=0
vtop_dc top_dc 0 {{vcm}}
itop 0 top dc 0 ac 1u

* One unit capacitor without mismatch, for the switch loads
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1

* A second array without mismatch, for the switched share of the node
* The current into its joined bottom plates holds the units and the wiring
* between bottom plates and top, and leaves out the top's own parasitic.
varray array_top 0 dc 0 ac 1
vbottom array_bottom 0 0
xarray array_top array_bottom array_bottom array_bottom array_bottom array_bottom array_bottom
+ array_bottom array_bottom array_bottom array_bottom array_bottom 0 cdac

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_node_ff = 1u/(2*pi*1e6*mag(v(top)))*1e15
let c_unit_ff = mag(i(vunit))/(2*pi*1e6)*1e15
let c_array_ff = mag(i(vbottom))/(2*pi*1e6)*1e15
let c_top_ff = c_node_ff - c_array_ff
print c_node_ff c_unit_ff c_array_ff c_top_ff
.endc
.end
"""
    path = env["dir"] / "top_source.sp"
    path.write_text(text)
    return assemble(env, path, "top_bench", extra=(".param sw_mm_cmim=0",))


def loop_deck(env):
    ramp_ns = (LOOP_HIGH_V - LOOP_LOW_V) / LOOP_RAMP_V_PER_S * 1e9
    up, high = 600, 600 + ramp_ns
    down, low = high + 1000, high + 1000 + ramp_ns
    text = f"""surcap model: reset loop's lag, az closed, the bottom plates on a ramp
{FIXTURE_INCLUDES}
* Converter state while tracking: az closed, every bottom plate on vin
vsup vdd 0 {{vdd}}
.include benches/ports.sp
vclk clk 0 0
vaz az 0 {{vdd}}
vtrk track 0 {{vdd}}
vdhi dac_hi 0 0
vdlo dac_lo 0 0
vstb strobe 0 0
xfix vdd 0 vin vref vcm ibias clk az track dac_hi dac_lo strobe comp top comp_fixture
ccomp comp 0 5f

* Ramp vin up and back down, from an ideal source
vin_src vin 0 pwl(0 {LOOP_LOW_V} {up}n {LOOP_LOW_V} {high:.1f}n {LOOP_HIGH_V}
+ {down:.1f}n {LOOP_HIGH_V} {low:.1f}n {LOOP_LOW_V} {low + 400:.1f}n {LOOP_LOW_V})

.options klu
.tran 1n {low + 400:.1f}n

.control
set num_threads=1
run

* Average the top plate at rest and over the second half of each ramp
meas tran top_low avg v(top) from={up - 200}n to={up}n
meas tran top_high avg v(top) from={down - 200:.1f}n to={down:.1f}n
meas tran top_rise avg v(top) from={up + ramp_ns / 2:.1f}n to={high:.1f}n
meas tran top_fall avg v(top) from={down + ramp_ns / 2:.1f}n to={low:.1f}n
let rise_mv = 1000*(top_rise - (top_low + top_high)/2)
let fall_mv = 1000*((top_low + top_high)/2 - top_fall)
let rest_step_mv = 1000*(top_high - top_low)
print rise_mv fall_mv rest_step_mv
.endc
.end
"""
    path = env["dir"] / "loop_source.sp"
    path.write_text(text)
    return assemble(env, path, "loop_bench")


def measure(env):
    """Run every block bench and return the model's parameters."""
    array = simulate(env, array_deck(env), [f"c_bit{bit}_ff" for bit in range(BITS)] + ["c_dummy_ff"])
    top = simulate(env, top_deck(env), ["c_node_ff", "c_unit_ff", "c_array_ff", "c_top_ff"])
    loop = simulate(env, loop_deck(env), ["rise_mv", "fall_mv", "rest_step_mv"])

    # Offset with an array free of mismatch, so that it is not counted twice
    offset_deck = assemble(env, "benches/offset.sp", "offset_bench", extra=(".param sw_mm_cmim=0",))
    offset = simulate(env, offset_deck, ["offset_mv", "repeat_uv"])
    noise = simulate(
        env,
        assemble(env, "benches/noise.sp", "noise_bench"),
        ["sampled_mv_rms", "input_network_mv_rms", "decision_mv_rms", "noise_mv_rms"],
    )
    ron = simulate(
        env,
        assemble(env, "benches/ron_sweep.sp", "ron_bench"),
        ["ron_tg_max_ohm", "ron_tg_min_ohm", "ron_vref_ohm", "ron_vss_ohm", "c_unit_ff"],
    )
    table = read_ron(env["dir"] / "ron_tg.dat")

    # Work out the model's terms
    bits = {bit: array[f"c_bit{bit}_ff"] * 1e-15 for bit in range(BITS)}
    dummy = array["c_dummy_ff"] * 1e-15
    total = sum(bits.values()) + dummy
    c_top = top["c_top_ff"] * 1e-15
    if c_top <= 0:
        raise BlockRunError(f"top-plate capacitance besides the array is {c_top:.3g} F")

    # The fixture's array is exactly half MSB, so its trip sits offset_mv
    # above vref/2, and the top plate then moves by -offset x Ctot/(Ctot+Cp).
    fixture_total = top["c_array_ff"] * 1e-15
    offset_v = -offset["offset_mv"] * 1e-3 * fixture_total / (fixture_total + c_top)

    # Charge-weighted load of one input switch, in the converter's grouping
    unit = top["c_unit_ff"] * 1e-15
    loads = {**bits, "d": dummy}
    c_switch = sum(loads[key] * SWITCH_LOAD[key] * unit for key in loads) / total

    # Lag of the reset loop
    # On a ramp the loop holds the top plate off its rest level, and az stores
    # that standoff on the array and c_top alike. The array then holds vin as
    # it was standoff x C_node / (C_array x slope) earlier.
    node = top["c_node_ff"] * 1e-15
    loop_lag = {edge: loop[f"{edge}_mv"] * 1e-3 / LOOP_RAMP_V_PER_S * node / (node - c_top)
                for edge in ("rise", "fall")}
    tau_loop = (loop_lag["rise"] + loop_lag["fall"]) / 2

    # Settling of one bit's step through the slower reference path
    tau_dac = max(ron["ron_vref_ohm"], ron["ron_vss_ohm"]) * SWITCH_LOAD[9] * unit
    settle = math.exp(-SETTLE_WINDOW_S / tau_dac)

    params = {
        "vref": env["vref"],
        "temp_c": env["temp_c"],
        **{f"c_bit{bit}": bits[bit] for bit in range(BITS - 1, -1, -1)},
        "c_dummy": dummy,
        "c_top": c_top,
        "offset_v": offset_v,
        "noise_sampled_v": noise["sampled_mv_rms"] * 1e-3,
        "noise_decision_v": noise["decision_mv_rms"] * 1e-3,
        "noise_input_v": noise["input_network_mv_rms"] * 1e-3,
        "tau_source_s": SOURCE_OHM * (total + VIN_WIRE_F),
        "tau_loop_s": tau_loop,
        "c_switch": c_switch,
        "decision_s": DECISION_S,
        "settle": settle,
        "seed": env["seed"] or 1,
    }
    extras = {
        "ktc_mv_rms": 1e3 * math.sqrt(BOLTZMANN * (env["temp_c"] + 273.15) / (total + c_top)),
        "comparator_offset_mv": offset["offset_mv"],
        "tau_dac_ps": tau_dac * 1e12,
        "loop_rise_ns": loop_lag["rise"] * 1e9,
        "loop_fall_ns": loop_lag["fall"] * 1e9,
    }
    return params, table, extras


def read_ron(path):
    table = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            vin, ohm = float(fields[0]), float(fields[1])
        except (IndexError, ValueError):
            raise BlockRunError(f"{path}:{number}: unparsed line {line!r}") from None
        if not (math.isfinite(ohm) and ohm > 0):
            raise BlockRunError(f"{path}:{number}: on-resistance {ohm} is not positive")
        table.append((vin, ohm))
    if len(table) < 11:
        raise BlockRunError(f"{path}: {len(table)} points, the sweep is cut short")
    return table


def write_params(path, params, table, note):
    lines = [f"# {note}"]
    for name, value in params.items():
        lines.append(f"{name} {value:.9g}" if isinstance(value, float) else f"{name} {value}")
    for vin, ohm in table:
        lines.append(f"ron {vin:.6g} {ohm:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")
    log(f"wrote {path}")


def print_params(params, table, extras):
    """Print the parameters as figures, in the units of the tables."""
    for bit in range(BITS - 1, -1, -1):
        print(f"c_bit{bit}_ff = {params[f'c_bit{bit}'] * 1e15:.6g}")
    print(f"c_dummy_ff = {params['c_dummy'] * 1e15:.6g}")
    print(f"c_top_ff = {params['c_top'] * 1e15:.6g}")
    print(f"offset_top_mv = {params['offset_v'] * 1e3:.6g}")
    print(f"comparator_offset_mv = {extras['comparator_offset_mv']:.6g}")
    print(f"noise_sampled_mv = {params['noise_sampled_v'] * 1e3:.6g}")
    print(f"noise_decision_mv = {params['noise_decision_v'] * 1e3:.6g}")
    print(f"noise_input_mv = {params['noise_input_v'] * 1e3:.6g}")
    print(f"ktc_mv = {extras['ktc_mv_rms']:.6g}")
    print(f"tau_source_ns = {params['tau_source_s'] * 1e9:.6g}")
    print(f"tau_loop_ns = {params['tau_loop_s'] * 1e9:.6g}")
    print(f"loop_rise_ns = {extras['loop_rise_ns']:.6g}")
    print(f"loop_fall_ns = {extras['loop_fall_ns']:.6g}")
    print(f"c_switch_ff = {params['c_switch'] * 1e15:.6g}")
    print(f"ron_min_ohm = {min(ohm for _, ohm in table):.6g}")
    print(f"ron_max_ohm = {max(ohm for _, ohm in table):.6g}")
    print(f"tau_dac_ps = {extras['tau_dac_ps']:.6g}")
    print(f"settle_fraction = {params['settle']:.6g}")
    sys.stdout.flush()
