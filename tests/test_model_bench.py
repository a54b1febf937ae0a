import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from saarl import agreement, blocks, model, model_bench, wave

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SEARCH = CASES / "model_search"
STAIRCASE = CASES / "agreement_staircase" / "agreement.dat"
LSB = 0.025

spec = importlib.util.spec_from_file_location("make_model_cases", CASES / "make_model_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)


def setting(folder):
    return blocks.Setting(header=Path("header.spice"), netlist=Path("cells.spice"), folder=Path(folder), vdd=cases.VDD,
                          vrefp=1.2, vrefn=0.8, fclk=cases.FCLK, tedge=1e-10, seed=1)


def read(folder):
    return blocks.read_search(setting(folder), (Path(folder) / "search.log").read_text())


def copy_search(tmp_path):
    target = tmp_path / "search"
    shutil.copytree(SEARCH, target)
    return target


# COMMITTED CASES

def test_committed_search_matches_generator():
    records, log = cases.search()
    assert (SEARCH / "search.log").read_text() == log
    for step, columns in enumerate(records, 1):
        assert (SEARCH / f"search_{step}").read_text() == cases.table(columns)


def test_committed_staircase_matches_generator():
    assert STAIRCASE.read_text() == cases.table(cases.staircase_record(cases.STAIRCASE, cases.staircase_codes()))


# PRINTED VALUES

def test_printed_values():
    log = "Circuit: x\ntap1 = 8.4e-01\n  gain_top = 1.9e+01  \nnoise line = words\ntap1 = 8.5e-01\n"
    assert blocks.printed(log, ["tap1", "gain_top"]) == {"tap1": 0.85, "gain_top": 19.0}


def test_missing_value_fails():
    with pytest.raises(blocks.SimulationError, match="no value printed for tap2"):
        blocks.printed("tap1 = 1\n", ["tap1", "tap2"])


@pytest.mark.parametrize("value", ["1.2.3", "nan", "inf", "-"])
def test_garbled_value_fails(value):
    with pytest.raises(blocks.SimulationError, match="tap1"):
        blocks.printed(f"tap1 = {value}\n", ["tap1"])


def test_setting_needs_signoff():
    with pytest.raises(blocks.SimulationError, match="SIGNOFF_HEADER is not set"):
        blocks.Setting.from_environment({"SIGNOFF_VDD": "1.8"})


def test_setting_without_a_sample_takes_seed_one():
    environment = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_VDD": "1.8", "SIGNOFF_VREFP": "1.2",
                   "SIGNOFF_VREFN": "0.8", "SIGNOFF_FCLK": "3e8", "SIGNOFF_TEDGE": "1e-10", "SIGNOFF_SEED": ""}
    assert blocks.Setting.from_environment(environment).seed == 1
    assert blocks.Setting.from_environment({**environment, "SIGNOFF_SEED": "7"}).seed == 7
    assert blocks.Setting.from_environment(environment).fclk == 3e8


# SEARCH

def test_search_finds_the_trip_points():
    result = read(SEARCH)
    assert np.allclose(result.taps, cases.TAPS)
    # Eight halvings of +-32 mV leave the trip point within 0.125 mV; a sign swap would be off by twice the offset.
    assert np.max(np.abs(result.offsets - cases.OFFSETS)) <= 0.125e-3 + 1e-12


def test_search_takes_the_evaluate_phase_from_both_edges():
    assert read(SEARCH).evaluate == pytest.approx(cases.EVALUATE, abs=1e-15)


def test_search_decision_times_and_signs():
    result = read(SEARCH)
    overdrive = result.levels - cases.OFFSETS[None, :]
    assert np.array_equal(result.decisions, np.where(overdrive > 0, 1, -1))
    expected = cases.T0 + cases.TAU * np.log(1e-3 / np.abs(overdrive))
    assert np.allclose(result.times, expected, atol=1e-15)


def test_decision_law_from_the_search():
    result = read(SEARCH)
    for k in range(15):
        t0, tau = model.fit_decision(result.levels[:, k] - result.offsets[k], result.times[:, k])
        assert t0 == pytest.approx(cases.T0, rel=0.05)
        assert tau == pytest.approx(cases.TAU, rel=0.10)


def test_swapped_outputs_fail(tmp_path):
    folder = copy_search(tmp_path)
    for step in range(1, cases.STEPS + 1):
        path = folder / f"search_{step}"
        path.write_text(path.read_text().replace("v(OUTP4)", "v(SWAP)").replace("v(OUTN4)", "v(OUTP4)")
                        .replace("v(SWAP)", "v(OUTN4)"))
    with pytest.raises(blocks.SimulationError, match="slice 4: the step records give"):
        read(folder)


def test_missing_step_fails(tmp_path):
    folder = copy_search(tmp_path)
    (folder / "search_6").unlink()
    with pytest.raises(wave.WaveformError, match="no such file"):
        read(folder)


def garble(lines):
    return lines[:10] + [lines[10].replace("e", "x", 1)] + lines[11:]


@pytest.mark.parametrize("step, edit, error, message", [
    (3, garble, wave.WaveformError, "could not convert"),
    (2, lambda lines: lines[:-3], blocks.SimulationError, "before the read"),
])
def test_broken_step_fails(tmp_path, step, edit, error, message):
    folder = copy_search(tmp_path)
    path = folder / f"search_{step}"
    path.write_text("".join(edit(path.read_text().splitlines(keepends=True))))
    with pytest.raises(error, match=message):
        read(folder)


def test_missing_clock_fails(tmp_path):
    folder = copy_search(tmp_path)
    records, _ = cases.search()
    columns = records[0]
    columns["v(CLKS)"] = np.full_like(columns["v(CLKS)"], cases.VDD)
    (folder / "search_1").write_text(cases.table(columns))
    with pytest.raises(blocks.SimulationError, match="CLK or CLKS"):
        read(folder)


def test_trip_point_outside_the_range_fails(tmp_path):
    offsets = cases.OFFSETS.copy()
    offsets[9] = 0.040
    cases.write_search(tmp_path, offsets)
    with pytest.raises(blocks.SimulationError, match=r"slices \[10\]: no trip point"):
        read(tmp_path)


def test_printed_bounds_missing_fail(tmp_path):
    folder = copy_search(tmp_path)
    log = folder / "search.log"
    log.write_text(log.read_text().replace("high15 =", "high15:"))
    with pytest.raises(blocks.SimulationError, match="no value printed for high15"):
        read(folder)


# NOISE

def fake_run(log):
    def run(setting, name, title, body):
        return log
    return run


def test_noise_is_output_noise_over_gain(monkeypatch):
    monkeypatch.setattr(blocks, "run", fake_run("gain_bottom = 20\noutput_bottom = 2e-3\ngain_top = 10\noutput_top = 1e-3\n"))
    assert blocks.noise(setting("."), 0.84, 1.16) == pytest.approx((1e-4, 1e-4))


@pytest.mark.parametrize("log, message", [
    ("gain_bottom = 20\noutput_bottom = 2e-3\ngain_top = 10\n", "output_top"),
    ("gain_bottom = 0.5\noutput_bottom = 2e-3\ngain_top = 10\noutput_top = 1e-3\n", "bottom tap"),
    ("gain_bottom = 20\noutput_bottom = 2e-3\ngain_top = 10\noutput_top = x\n", "output_top"),
])
def test_broken_noise_log_fails(monkeypatch, log, message):
    monkeypatch.setattr(blocks, "run", fake_run(log))
    with pytest.raises(blocks.SimulationError, match=message):
        blocks.noise(setting("."), 0.84, 1.16)


def test_noise_deck_keeps_the_sources_quiet():
    deck = blocks.noise_deck(setting("."), 0.84, 1.16)
    assert ".option klu" not in deck
    assert all("noisy=0" in line for line in deck.splitlines() if line.startswith("r") and " 50" in line)


# MODEL FIGURES

def test_figures_of_an_ideal_converter():
    slices = model.ideal(0.8, 1.2)
    details = dict(fits=[(0.6e-9, 75e-12)] * 15, evaluate=1.95e-9, noise=(60e-6, 70e-6))
    values, table, codes = model_bench.figures(slices, details, setting("."))
    values = dict(values)
    assert values["sndr_db"] == pytest.approx(25.59, abs=0.05)
    assert values["enob"] == pytest.approx(3.96, abs=0.01)
    assert values["dnl_lsb"] < 2e-3 and values["inl_lsb"] < 2e-3
    assert values["noise_uv"] == pytest.approx(70)
    assert values["tau_ps"] == pytest.approx(75)
    assert len(table) == 16
    assert len(codes) == model.SAMPLES


def test_curves_for_the_datasheet(tmp_path):
    slices = model.ideal(0.8, 1.2)
    details = dict(fits=[(0.6e-9, 75e-12)] * 14 + [(0.7e-9, 90e-12)], evaluate=1.95e-9, noise=(60e-6, 70e-6))
    _, _, codes = model_bench.figures(slices, details, setting(tmp_path))
    model_bench.write_curves(setting(tmp_path), details, codes)

    overdrive = np.loadtxt(tmp_path / "overdrive.csv", delimiter=",", skiprows=1)
    assert overdrive[0, 1] == pytest.approx(0.7 + 0.09 * np.log(10), abs=1e-4)
    assert np.all(np.diff(overdrive[:, 1]) < 0)

    spectrum = np.loadtxt(tmp_path / "spectrum.csv", delimiter=",", skiprows=1)
    assert spectrum.shape == (model.SAMPLES // 2 + 1, 2)
    peak = int(np.argmax(spectrum[:, 1]))
    assert peak == model.CYCLES
    assert spectrum[peak, 0] == pytest.approx(model.CYCLES * cases.FCLK / model.SAMPLES / 1e6, rel=1e-5)
    assert -1.0 < spectrum[peak, 1] < 0.5


# AGREEMENT

def test_staircase_steps_about_each_transition():
    centres = 0.8 + LSB * np.arange(1, 16)
    levels = agreement.staircase(centres, 0.8, 1.2)
    assert levels[0] == pytest.approx(0.8 - LSB / 2) and levels[-1] == pytest.approx(1.2 + LSB / 2)
    assert np.allclose(levels[1:5], 0.825 + LSB * np.array([-0.15, -0.05, 0.05, 0.15]))
    assert len(levels) == 15 * len(agreement.AROUND) + 2


def test_staircase_out_of_order_fails():
    centres = 0.8 + LSB * np.arange(1, 16)
    centres[[4, 5]] = centres[[5, 4]]
    with pytest.raises(agreement.AgreementError, match="out of order"):
        agreement.staircase(centres, 0.8, 1.2)


def ideal_codes(levels, thresholds):
    return np.searchsorted(np.sort(thresholds), levels, side="right")


def test_agreeing_transitions():
    centres = 0.8 + LSB * np.arange(1, 16)
    levels = agreement.staircase(centres, 0.8, 1.2)
    codes = ideal_codes(levels, centres)
    worst, lines = agreement.compare(levels, codes, codes, LSB)
    assert worst == 0 and len(lines) == 15


@pytest.mark.parametrize("first, second, shift, expected", [
    (3, 11, -0.12, 0.1),
    (11, 3, -0.12, 0.1),
    (2, 13, -0.3, 0.9),     # the second lies between the steps and counts by its bound
    (13, 2, -0.3, 0.9),
])
def test_worst_transition_in_either_order(first, second, shift, expected):
    centres = 0.8 + LSB * np.arange(1, 16)
    levels = agreement.staircase(centres, 0.8, 1.2)
    shifted = centres.copy()
    shifted[first] += 0.07 * LSB
    shifted[second] += shift * LSB
    worst, lines = agreement.compare(levels, ideal_codes(levels, shifted), ideal_codes(levels, centres), LSB)
    assert worst == pytest.approx(expected)
    assert "difference 0.100" in lines[first]


def test_transition_between_windows_counts_by_its_bound():
    # Transition 6 of the transistors lies 0.4 LSB above the model's, beyond its steps.
    centres = 0.8 + LSB * np.arange(1, 16)
    levels = agreement.staircase(centres, 0.8, 1.2)
    shifted = centres.copy()
    shifted[5] += 0.4 * LSB
    worst, lines = agreement.compare(levels, ideal_codes(levels, shifted), ideal_codes(levels, centres), LSB)
    assert worst == pytest.approx(0.85 + 0.05)
    assert "bound" in lines[5]


def test_taps_one_place_low_are_one_lsb_off():
    centres = 0.8 + LSB * np.arange(1, 16)
    levels = agreement.staircase(centres, 0.8, 1.2)
    low = np.concatenate(([0.8], centres[:-1]))
    worst, lines = agreement.compare(levels, ideal_codes(levels, low), ideal_codes(levels, centres), LSB)
    assert worst >= 1.0
    assert "difference 1.000" in lines[7]


def test_transistor_codes_from_the_record():
    codes = agreement.transistor_codes(STAIRCASE, len(cases.STAIRCASE))
    assert list(codes) == list(cases.staircase_codes())


def test_truncated_staircase_record_fails(tmp_path):
    lines = STAIRCASE.read_text().splitlines(keepends=True)
    path = tmp_path / "agreement.dat"
    path.write_text("".join(lines[:-8]))
    with pytest.raises(agreement.AgreementError, match="too few clock edges"):
        agreement.transistor_codes(path, len(cases.STAIRCASE))


def test_staircase_record_without_a_bit_fails(tmp_path):
    path = tmp_path / "agreement.dat"
    path.write_text(STAIRCASE.read_text().replace(" d2 ", " dx "))
    with pytest.raises(wave.WaveformError, match="no vector d2"):
        agreement.transistor_codes(path, len(cases.STAIRCASE))


def test_model_codes_line_up_with_the_record():
    slices = model.ideal(0.8, 1.2)
    codes = agreement.model_codes(cases.STAIRCASE, slices, np.random.default_rng(1))
    assert list(codes) == list(cases.staircase_codes())


def test_cell_subcircuits(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__inv_1 A Y\n.ends\n")
    encoder = tmp_path / "encoder.spice"
    encoder.write_text(".subckt saarl_encoder A Y\nX1 A n VSS VSS VDD VDD sky130_fd_sc_hd__inv_1\n"
                       "X2 n Y VSS VSS VDD VDD sky130_fd_sc_hd__nor2_1\n.ends\n")
    library = tmp_path / "library.spice"
    library.write_text(".subckt sky130_fd_sc_hd__inv_1 A Y\nm1\n.ends\n.subckt sky130_fd_sc_hd__nor2_1 A B Y\nm2\n.ends\n"
                       ".subckt sky130_fd_sc_hd__buf_1 A X\nm3\n.ends\n")
    text = agreement.cell_subcircuits(netlist, encoder, library)
    assert text == ".subckt sky130_fd_sc_hd__nor2_1 A B Y\nm2\n.ends\n"
    library.write_text(".subckt sky130_fd_sc_hd__buf_1 A X\nm3\n.ends\n")
    with pytest.raises(agreement.AgreementError, match="no subcircuit sky130_fd_sc_hd__nor2_1"):
        agreement.cell_subcircuits(netlist, encoder, library)
