import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from saarl import converter

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("make_converter_cases", CASES / "make_converter_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)


def run(folder):
    return subprocess.run([sys.executable, "-m", "saarl.converter", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def printed(result):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in result.stdout.splitlines() if "=" in line)}


def measure(**options):
    return converter.measure(cases.record(**options))


def fails(tmp_path, text, message):
    (tmp_path / "converter.dat").write_text(text)
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# COMMITTED CASES

@pytest.mark.parametrize("name", sorted(cases.CASES))
def test_committed_cases_match_generator(name):
    assert (CASES / name / "converter.dat").read_text() == cases.text(cases.record(**cases.CASES[name]))


def test_ideal_record():
    result = run(CASES / "converter_ideal")
    assert result.returncode == 0, result.stderr
    assert printed(result) == pytest.approx({
        "distinct_codes": 16,
        "code_reversals": 0,
        "supply_power_mw": 2.7,
        "pd_current_ua": 2.0,
        "pbias_wake_v": 0.955,
        "pbias_wake_error_mv": 5.0,
        "wake_cycles": 1,
    }, rel=1e-6)


def test_swapped_bit_order_reverses_seven_times():
    result = run(CASES / "converter_swapped_bits")
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert figures["distinct_codes"] == 16
    assert figures["code_reversals"] == 7


def test_late_wake_counts_from_last_wrong_code():
    result = run(CASES / "converter_late_wake")
    assert result.returncode == 0, result.stderr
    assert printed(result)["wake_cycles"] == 8


# CODES

def test_single_dip_is_one_reversal():
    ideal = cases.output_codes()
    ramp = [ideal[cases.RAMP_START + 1 + n] for n in range(cases.RAMP)]
    dip = next(n for n in range(1, cases.RAMP - 1) if ramp[n - 1] == ramp[n] == ramp[n + 1] == 7)
    figures = measure(ramp_changes={dip: 6})
    assert figures["code_reversals"] == 1
    assert figures["distinct_codes"] == 16


def test_missing_code_is_counted():
    ideal = cases.output_codes()
    changes = {n: 4 for n in range(cases.RAMP) if ideal[cases.RAMP_START + 1 + n] == 5}
    figures = measure(ramp_changes=changes)
    assert figures["distinct_codes"] == 15
    assert figures["code_reversals"] == 0


def test_first_ramp_sample_is_one_cycle_after_release():
    # A code placed on the first conversion of the ramp, and one on the last, must both be seen.
    figures = measure(ramp_changes={0: 12, cases.RAMP - 1: 3})
    assert figures["code_reversals"] == 2


# POWER

def test_power_scales_with_current():
    figures = measure(current_scale=2.0)
    assert figures["supply_power_mw"] == pytest.approx(2 * cases.IDEAL_POWER_MW, rel=1e-6)
    assert figures["pd_current_ua"] == pytest.approx(2 * cases.IDEAL_PD_CURRENT_UA, rel=1e-6)


def test_power_takes_vdd_from_the_record():
    columns = cases.record()
    columns["vdd"] = columns["vdd"] * 1.1
    assert converter.measure(columns)["supply_power_mw"] == pytest.approx(1.1 * cases.IDEAL_POWER_MW, rel=1e-6)


def test_current_of_wrong_sign_fails():
    columns = cases.record()
    columns["ivdd"] = -columns["ivdd"]
    with pytest.raises(converter.MeasurementError, match="positive when drawn"):
        converter.measure(columns)


def test_pd_current_takes_only_the_last_cycles():
    # The first three power-down cycles draw 10 uA and the rest 2 uA, so any earlier window reads high.
    assert measure()["pd_current_ua"] == pytest.approx(cases.IDEAL_PD_CURRENT_UA, rel=1e-6)


# WAKE-UP

@pytest.mark.parametrize("wake_codes, expected", [
    ([3, 8, 8, 5] + [8] * 8, 5),
    ([8, 8, 5, 3] + [8] * 8, 5),
    ([8, 8, 8, 8] + [8] * 8, 1),
    ([0] * 9 + [8] * 3, 10),
])
def test_wake_cycles(wake_codes, expected):
    assert measure(wake_codes=wake_codes)["wake_cycles"] == expected


def test_reference_is_the_last_reference_code():
    assert measure(reference_codes=[8] * 7 + [9], wake_codes=[9] * 12)["wake_cycles"] == 1
    assert measure(reference_codes=[9] * 7 + [8], wake_codes=[9] * 12)["wake_cycles"] is None


def test_wake_never_settling_fails_after_the_other_figures(tmp_path):
    cases.write(tmp_path, cases.record(wake_codes=[8] * 11 + [7]))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "wake_cycles" not in result.stdout
    assert printed(result)["distinct_codes"] == 16
    assert "never returns" in result.stderr


# PBIAS

@pytest.mark.parametrize("excess, expected", [(0.08, 10.0), (-0.04, -5.0), (0.0, 0.0)])
def test_pbias_is_read_at_the_fourth_edge_after_pd_falls(excess, expected):
    figures = measure(pbias_wake_excess=excess)
    assert figures["pbias_wake_error_mv"] == pytest.approx(expected, abs=1e-9)
    assert figures["pbias_wake_v"] == pytest.approx(cases.PBIAS_OPERATING + expected / 1e3, abs=1e-12)


def test_pbias_reference_is_the_last_edge_before_pd_rises():
    columns = cases.record(pbias_wake_excess=0.0)
    assert converter.measure(columns)["pbias_wake_error_mv"] == pytest.approx(0.0, abs=1e-9)
    earlier = columns["time"] < (cases.PD_START - 1.5) * cases.PERIOD
    columns["pbias"][earlier] += 0.01
    assert converter.measure(columns)["pbias_wake_error_mv"] == pytest.approx(0.0, abs=1e-9)


def test_pbias_wake_from_a_constant_line_is_zero():
    columns = cases.record()
    columns["pbias"] = np.full_like(columns["pbias"], 0.9)
    figures = converter.measure(columns)
    assert figures["pbias_wake_v"] == pytest.approx(0.9)
    assert figures["pbias_wake_error_mv"] == pytest.approx(0.0, abs=1e-9)


def test_record_ending_before_the_fourth_wake_edge_fails(tmp_path):
    lines = cases.text(cases.record()).splitlines(keepends=True)
    cut = 1 + round((cases.WAKE_START + 2) * cases.PERIOD / cases.STEP) + 2
    fails(tmp_path, "".join(lines[:cut]), "too few clock edges")


def test_garbled_pbias_fails(tmp_path):
    lines = cases.text(cases.record()).splitlines(keepends=True)
    fields = lines[600].split()
    fields[-1] = "0.9x"
    lines[600] = " ".join(fields) + "\n"
    fails(tmp_path, "".join(lines), "could not convert")


def test_ramp_samples_need_no_pbias(tmp_path):
    columns = cases.record()
    del columns["pbias"]
    cases.write(tmp_path, columns)
    vin, codes = converter.ramp_samples(tmp_path / "converter.dat")
    assert len(vin) == len(codes) == cases.RAMP


# BROKEN INPUT

def test_missing_file_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such file" in result.stderr


@pytest.mark.parametrize("column", ["clk", "pd", "rst_n", "d2", "ivdd", "vdd", "pbias"])
def test_missing_column_fails(tmp_path, column):
    columns = cases.record()
    del columns[column]
    fails(tmp_path, cases.text(columns), f"no vector {column}")


def test_garbled_line_fails(tmp_path):
    lines = cases.text(cases.record()).splitlines(keepends=True)
    fields = lines[300].split()
    fields[1] = "1.2.3e-9"
    lines[300] = " ".join(fields) + "\n"
    fails(tmp_path, "".join(lines), "could not convert")


def test_cut_line_fails(tmp_path):
    text = cases.text(cases.record())
    fails(tmp_path, text[:text.index("\n", len(text) // 2) + 5], "columns of its header")


def test_truncated_record_fails(tmp_path):
    lines = cases.text(cases.record()).splitlines(keepends=True)
    fails(tmp_path, "".join(lines[:len(lines) * 3 // 4]), "too few clock edges")


def test_record_ending_inside_wake_section_fails(tmp_path):
    lines = cases.text(cases.record()).splitlines(keepends=True)
    fails(tmp_path, "".join(lines[:-12]), "wake-up section holds")


def test_no_clock_fails():
    columns = cases.record()
    columns["clk"] = np.zeros_like(columns["clk"])
    with pytest.raises(converter.MeasurementError, match="too few clock edges"):
        converter.measure(columns)


def test_reset_absent_fails():
    columns = cases.record()
    columns["rst_n"] = np.full_like(columns["rst_n"], cases.VDD)
    with pytest.raises(converter.MeasurementError, match="no reset section"):
        converter.measure(columns)


def test_reset_never_released_fails():
    columns = cases.record()
    columns["rst_n"] = np.zeros_like(columns["rst_n"])
    with pytest.raises(converter.MeasurementError, match="no ramp section"):
        converter.measure(columns)


def test_power_down_absent_fails():
    columns = cases.record()
    columns["pd"] = np.zeros_like(columns["pd"])
    with pytest.raises(converter.MeasurementError, match="no power-down section"):
        converter.measure(columns)


def test_power_down_during_ramp_fails():
    columns = cases.record()
    columns["pd"][200:204] = cases.VDD
    with pytest.raises(converter.MeasurementError, match="during the ramp or reference section"):
        converter.measure(columns)


def test_bit_between_levels_fails():
    columns = cases.record()
    sample = 40 * cases.PERIOD + 3.5e-9
    inside = np.abs(columns["time"] - sample) < cases.STEP
    columns["d1"][inside] = 0.5 * cases.VDD
    with pytest.raises(converter.MeasurementError, match="not at a logic level"):
        converter.measure(columns)


def test_bit_near_its_level_is_read():
    columns = cases.record()
    columns["d1"] = np.where(columns["d1"] > 0, 0.85, 0.15) * cases.VDD
    assert converter.measure(columns)["distinct_codes"] == 16

