"""Tests of the real-number model and its runner."""

import math
from pathlib import Path

import numpy as np
import pytest

from surcap_meas import model

IDEAL = Path(__file__).parent / "cases" / "model_ideal_params.txt"
LSB = 1.0 / 1024
MID_CODES = [3, 100, 300, 511, 512, 700, 1000, 1020]
LEVELS = [(code + 0.5) * LSB for code in MID_CODES]


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


@pytest.fixture(scope="module")
def ideal(folder):
    return model.Model(folder / "ideal", IDEAL)


def params(folder, name, changes=None, drop=(), extra=""):
    """The ideal parameter file with some values changed or dropped."""
    changes = changes or {}
    lines = []
    for line in IDEAL.read_text().splitlines():
        words = line.split()
        if words and words[0] in drop:
            continue
        if words and words[0] in changes:
            line = f"{words[0]} {changes[words[0]]}"
        lines.append(line)
    path = folder / f"{name}.txt"
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def run_dc(folder, name, path, levels=LEVELS):
    return model.Model(folder / name, path).dc(levels)


def test_ideal_model_gives_the_ideal_codes(folder, ideal):
    levels = [0.0, 0.3 * LSB, 0.0123, 0.29345, 0.5001, 0.77777, 0.99, 1023.9 * LSB, 1.2, -0.1]
    expected = [min(max(math.floor(level * 1024), 0), 1023) for level in levels]
    assert list(ideal.dc(levels)) == expected
    assert list(model.convert_list(None, levels, folder / "defaults")) == expected


@pytest.mark.parametrize("lsb, shift", [(-1, -1), (1, 1), (-2, -2)])
def test_offset_moves_the_codes(folder, lsb, shift):
    path = params(folder, f"offset_{lsb}", {"offset_v": repr(lsb * LSB)})
    codes = run_dc(folder, f"offset_{lsb}", path)
    assert list(codes) == [code + shift for code in MID_CODES]


def test_swapped_weights_drop_the_sndr(folder, ideal):
    swapped = params(folder, "swapped", {"c_bit5": "32e-15", "c_bit4": "64e-15"})
    good = ideal.sine(31, count=1024)
    bad = model.Model(folder / "swapped", swapped).sine(31, count=1024)
    print(f"SNDR {good.sndr_db:.2f} dB ideal, {bad.sndr_db:.2f} dB with bits 5 and 4 swapped")
    assert good.sndr_db == pytest.approx(61.0, abs=1.0)
    assert bad.sndr_db < good.sndr_db - 15


def test_noise_repeats_with_its_seed(folder):
    noisy = {"noise_decision_v": "0.5e-3", "noise_sampled_v": "0.2e-3", "noise_input_v": "0.2e-3"}
    first = run_dc(folder, "seed_a", params(folder, "seed_a", {**noisy, "seed": "7"}))
    again = run_dc(folder, "seed_b", params(folder, "seed_b", {**noisy, "seed": "7"}))
    other = run_dc(folder, "seed_c", params(folder, "seed_c", {**noisy, "seed": "8"}))
    assert list(first) == list(again)
    assert list(first) != list(other)
    assert np.max(np.abs(first - np.array(MID_CODES))) <= 3


RAMP = (256, 0.5 * LSB, 256.5 * LSB)


def test_ideal_ramp_takes_every_code(ideal):
    assert list(ideal.ramp(*RAMP)) == list(range(256))


@pytest.mark.parametrize(
    "name, changes, table, ron_mean",
    [
        ("source", {"tau_source_s": "1.6e-6"}, "", False),
        ("loop", {"tau_loop_s": "1.6e-6"}, "", False),
        ("switch", {"c_switch": "1e-9"}, "ron 0.05 1600\nron 0.2 1600\n", False),
        ("mean", {"c_switch": "1e-9"}, "ron -1 1e6\nron 0.1 1000\nron 0.2 2200\nron 2 1e6\n", True),
    ],
)
def test_input_lag_follows_the_slope(folder, name, changes, table, ron_mean):
    # The ramp climbs 1 LSB a conversion, so a 1.6 us lag takes every sample
    # 0.8 LSB low, from the middle of code n into code n - 1
    drop = ("ron",) if table else ()
    lagged = params(folder, f"lag_{name}", changes, drop, table)
    late = model.Model(folder / f"lag_{name}", lagged, ron_mean).ramp(*RAMP)
    assert list(late) == [0] + list(range(255))


def test_listed_slopes_lag_like_the_ramp(folder):
    # Half an LSB a microsecond for 1.6 us moves each mid-code level 0.8 LSB
    # against its slope, into the next code
    lagged = params(folder, "list_lag", {"tau_loop_s": "1.6e-6"})
    runner = model.Model(folder / "list_lag", lagged)
    slopes = [0.5 * LSB / 1e-6] * len(LEVELS)
    assert list(runner.dc(LEVELS, slopes=slopes)) == [code - 1 for code in MID_CODES]
    assert list(runner.dc(LEVELS, slopes=[-slope for slope in slopes])) == [code + 1 for code in MID_CODES]
    assert list(runner.dc(LEVELS)) == MID_CODES


def test_bad_list_lines_stop_the_run(folder, ideal):
    path = folder / "three_words.list"
    path.write_text("0.5 1e3 2\n")
    with pytest.raises(model.ModelError, match="exit 1"):
        ideal.run("three_words", ["+stimulus=list", f"+list={path}"], 1)
    assert "a level and a slope at most" in (folder / "ideal" / "three_words.log").read_text()
    with pytest.raises(model.ModelError, match="2 slopes for 3 levels"):
        ideal.dc([0.1, 0.2, 0.3], slopes=[0.0, 0.0])


@pytest.mark.parametrize(
    "name, changes, drop, extra, message",
    [
        ("unknown", {}, (), "gain 2.0\n", "unknown name gain"),
        ("missing", {}, ("c_top",), "", "has no c_top"),
        ("no_table", {}, ("ron",), "", "has no ron"),
        ("garbled", {"vref": "1.0V"}, (), "", "expected a name and one number"),
        ("trailing", {"vref": "1.0 2.0"}, (), "", "expected a name and one number"),
        ("table", {}, (), "ron 0.5\n", "expected ron VIN OHM"),
        ("order", {}, (), "ron 0.5 100\n", "must increase"),
        ("seed", {"seed": "1.5"}, (), "", "whole number"),
        ("twice", {}, (), "vref 1.0\n", "vref given twice"),
    ],
)
def test_bad_parameter_files_stop_the_run(folder, name, changes, drop, extra, message):
    path = params(folder, name, changes, drop, extra)
    runner = model.Model(folder / name, path)
    with pytest.raises(model.ModelError, match="exit 1"):
        runner.dc([0.5])
    assert message in (folder / name / "dc.log").read_text()


def test_missing_parameter_file_fails(folder):
    with pytest.raises(model.ModelError, match="no parameter file"):
        model.Model(folder / "absent", folder / "absent.txt")


@pytest.mark.parametrize(
    "text, message",
    [("1\n2\n", "holds 2 codes"), ("1\n2\nx\n", "not a code"), ("1\n\n3\n", "not a code"),
     ("1\n2\n1024\n", "beyond 1023"), ("1\n-2\n3\n", "not a code")],
)
def test_garbled_codes_fail(tmp_path, text, message):
    path = tmp_path / "codes"
    path.write_text(text)
    with pytest.raises(model.ModelError, match=message):
        model.read_codes(path, 3)
    with pytest.raises(model.ModelError, match="no codes file"):
        model.read_codes(tmp_path / "absent", 3)


def test_cli_fails_on_a_bad_run(folder, capsys):
    path = params(folder, "cli_bad", {"settle": "2"})
    status = model.main(["--build", str(folder / "cli"), "--params", str(path), "dc", "0.5"])
    assert status != 0
    assert "=" not in capsys.readouterr().out


def test_replaced_parameters_keep_the_rest(folder):
    path = folder / "replaced.txt"
    model.replace_parameters(IDEAL, path, {"offset_v": 1e-3, "seed": 7}, "two values replaced")
    assert path.read_text().splitlines()[0] == "# two values replaced"
    assert model.read_parameter(path, "offset_v") == 1e-3
    assert model.read_parameter(path, "seed") == 7
    assert model.read_parameter(path, "c_bit9") == model.read_parameter(IDEAL, "c_bit9")


def test_replacing_an_absent_parameter_fails(folder):
    with pytest.raises(model.ModelError, match="gives no nothing_v"):
        model.replace_parameters(IDEAL, folder / "absent.txt", {"nothing_v": 0.0})
