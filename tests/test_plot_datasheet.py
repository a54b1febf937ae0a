import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib.image
import numpy as np
import pytest

from saarl import plot_datasheet

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cases = load("make_datasheet_cases")
converter_cases = load("make_converter_cases")


def copy_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(cases.RUN, run)
    return run


def run_script(*arguments):
    return subprocess.run([sys.executable, "-m", "saarl.plot_datasheet", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def test_committed_case_matches_generator():
    for name, text in cases.files().items():
        assert (cases.RUN / name).read_text() == text, name


# OFFSET

def test_offsets_keep_tap_sign_and_order():
    tt = plot_datasheet.offset_samples(cases.RUN, "tt", samples=3)
    assert tt == {"bottom": [1.0, 2.0, 3.0], "top": [-4.0, 0.0, 4.0]}
    assert plot_datasheet.sigma(tt["bottom"]) == pytest.approx(1.0)
    assert plot_datasheet.sigma(tt["top"]) == pytest.approx(4.0)


def test_search_without_trip_point_is_kept_as_none():
    ss_cold = plot_datasheet.offset_samples(cases.RUN, "ss_cold", samples=3)
    assert ss_cold["top"] == [5.0, None, 7.0]
    assert plot_datasheet.sigma(ss_cold["top"]) == pytest.approx(np.std([5.0, 7.0], ddof=1))
    assert plot_datasheet.sigma(ss_cold["bottom"]) == pytest.approx(3.0)


def test_missing_sample_fails(tmp_path):
    run = copy_run(tmp_path)
    shutil.rmtree(run / "spec/offset/tt_sample_2")
    with pytest.raises(plot_datasheet.PlotInputError, match="no run of sample 2 at tt"):
        plot_datasheet.offset_samples(run, "tt", samples=3)


def test_samples_beyond_those_asked_for_fail():
    with pytest.raises(plot_datasheet.PlotInputError, match="beyond the 2"):
        plot_datasheet.offset_samples(cases.RUN, "tt", samples=2)


def test_missing_log_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "spec/offset/tt_sample_3/run.log").unlink()
    with pytest.raises(plot_datasheet.PlotInputError, match="no such file"):
        plot_datasheet.offset_samples(run, "tt", samples=3)


@pytest.mark.parametrize("line, replacement, message", [
    ("offset_top_mv = 0.0000000000e+00", "offset_top_mv = 0.0.1", "line 39: .*offset_top_mv = 0.0.1"),
    ("offset_bottom_mv = 1.0000000000e+00", "offset_bottom_mv =", "not a line"),
    ("offset_bottom_mv = 1.0000000000e+00", "offset_bottom_mv 1.0", "not a line"),
    ("offset_top_mv = -4.0000000000e+00", "offset_top_mv = -4.0\noffset_top_mv = 5.0", "printed 2 times"),
    ("offset_top_mv = -4.0000000000e+00", "offset_top_mv = -32.0", "outside the search range"),
])
def test_broken_offset_line_fails(tmp_path, line, replacement, message):
    run = copy_run(tmp_path)
    logs = [run / f"spec/offset/tt_sample_{n}/run.log" for n in (1, 2, 3)]
    log = next(path for path in logs if line in path.read_text())
    log.write_text(log.read_text().replace(line, replacement))
    with pytest.raises(plot_datasheet.PlotInputError, match=message):
        plot_datasheet.offset_samples(run, "tt", samples=3)


def test_unfinished_search_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "spec/offset/tt_sample_1/run.log").write_text(cases.offset_log(1.0, -4.0, steps=5))
    with pytest.raises(plot_datasheet.PlotInputError, match="search did not finish"):
        plot_datasheet.offset_samples(run, "tt", samples=3)


# DECISION

def test_decision_times_by_corner_and_vcm():
    times = plot_datasheet.decision_runs(cases.RUN, ["tt", "ss_cold"])
    assert list(times) == [("tt", "0.825"), ("tt", "1.175"), ("ss_cold", "0.825"), ("ss_cold", "1.175")]
    for key, expected in cases.DECISIONS.items():
        assert times[key]["decision_time_ns"] == expected["decision_time_ns"]
        assert times[key]["recovery_time_ns"] == expected["recovery_time_ns"]
        assert set(times[key]) == {"decision_time_ns", "recovery_time_ns"}


def test_missing_corner_fails():
    with pytest.raises(plot_datasheet.PlotInputError, match="no decision run at ff_hot"):
        plot_datasheet.decision_runs(cases.RUN, ["tt", "ff_hot"])


def test_unfinished_decision_run_fails(tmp_path):
    run = copy_run(tmp_path)
    log = run / "spec/decision/tt_vcm_1.175/run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True) if not line.startswith("vin_error_mv")))
    with pytest.raises(plot_datasheet.PlotInputError, match="did not finish"):
        plot_datasheet.decision_runs(run, ["tt"])


def test_garbled_decision_line_fails(tmp_path):
    run = copy_run(tmp_path)
    log = run / "spec/decision/tt_vcm_0.825/run.log"
    log.write_text(log.read_text().replace("decision_time_ns = 7.0000000000e-01", "decision_time_ns = nan"))
    with pytest.raises(plot_datasheet.PlotInputError, match="decision_time_ns = nan"):
        plot_datasheet.decision_runs(run, ["tt"])


# TRANSFER

def test_transfer_of_an_ideal_record_follows_the_taps(tmp_path):
    converter_cases.write(tmp_path / "spec/converter/tt", converter_cases.record())
    vin, codes = plot_datasheet.transfer_samples(tmp_path)
    assert len(codes) == 128
    assert list(codes) == [int(np.sum(level > plot_datasheet.plot_ramp.TAPS)) for level in vin]


def test_transfer_with_swapped_bits_does_not(tmp_path):
    converter_cases.write(tmp_path / "spec/converter/tt", converter_cases.record(swap_bits=True))
    vin, codes = plot_datasheet.transfer_samples(tmp_path)
    assert list(codes) != [int(np.sum(level > plot_datasheet.plot_ramp.TAPS)) for level in vin]


def test_missing_converter_record_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        plot_datasheet.transfer_samples(tmp_path)


# MODEL CURVES

def test_overdrive_curve_is_sorted_by_overdrive():
    overdrive, time = plot_datasheet.overdrive_curve(cases.RUN / "spec/model/tt_sample_1/overdrive.csv")
    assert list(overdrive) == [0.5, 2.0, 10.0]
    assert list(time) == [1.4, 0.9, 0.5]


def test_spectrum_reads_both_columns():
    frequency, power = plot_datasheet.spectrum(cases.RUN / "spec/model/tt_sample_1/spectrum.csv")
    assert list(frequency) == [a for a, _ in cases.SPECTRUM]
    assert list(power) == [b for _, b in cases.SPECTRUM]


@pytest.mark.parametrize("text, message", [
    ("overdrive_mv,decision_time_ns\n2.0,0.9\n1.0;1.1\n", "line 3"),
    ("overdrive_mv,decision_time_ns\n2.0,0.9\n1.0,1.1,3\n", "line 3"),
    ("overdrive_mv,decision_time_ns\n2.0,0.9\n\n", "line 3"),
    ("decision_time_ns,overdrive_mv\n0.9,2.0\n1.1,1.0\n", "header"),
    ("overdrive_mv,decision_time_ns\n2.0,0.9\n", "fewer than two"),
    ("overdrive_mv,decision_time_ns\n2.0,0.9\n-1.0,1.1\n", "overdrive is not above 0"),
])
def test_broken_overdrive_file_fails(tmp_path, text, message):
    path = tmp_path / "overdrive.csv"
    path.write_text(text)
    with pytest.raises(plot_datasheet.PlotInputError, match=message):
        plot_datasheet.overdrive_curve(path)


def test_spectrum_out_of_order_fails(tmp_path):
    path = tmp_path / "spectrum.csv"
    path.write_text("frequency_mhz,power_dbfs\n0,-80\n20,-60\n10,-1\n")
    with pytest.raises(plot_datasheet.PlotInputError, match="rise row by row"):
        plot_datasheet.spectrum(path)


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(plot_datasheet.PlotInputError, match="no such file"):
        plot_datasheet.spectrum(tmp_path / "spectrum.csv")


# COMMAND

def test_every_plot_is_drawn_at_its_size(tmp_path):
    run = copy_run(tmp_path)
    converter_cases.write(run / "spec/converter/tt", converter_cases.record())
    result = run_script(run, tmp_path / "png", "--corners", "tt", "ss_cold", "--samples", "3")
    assert result.returncode == 0, result.stderr
    assert "offset ss_cold: bottom sigma 3.000 mV" in result.stdout
    assert "none in sample 2" in result.stdout
    for _, _, _, name in plot_datasheet.PLOTS.values():
        height, width = matplotlib.image.imread(tmp_path / "png" / name).shape[:2]
        assert (width, height) == (600, 400)


def test_missing_input_fails_before_any_plot_is_drawn(tmp_path):
    run = copy_run(tmp_path)
    result = run_script(run, tmp_path / "png", "--corners", "tt", "ss_cold", "--samples", "3")
    assert result.returncode == 1
    assert "transfer" in result.stderr and "no such file" in result.stderr
    assert not (tmp_path / "png").exists()


def test_plots_left_out_are_not_read(tmp_path):
    run = copy_run(tmp_path)
    shutil.rmtree(run / "spec/model")
    result = run_script(run, tmp_path / "png", "--plots", "offset", "decision", "--corners", "tt", "--samples", "3")
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in (tmp_path / "png").iterdir()) == ["datasheet_decision.png",
                                                                          "datasheet_offset.png"]
