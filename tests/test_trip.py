from pathlib import Path

import numpy as np
import pytest

from saarl import trip, wave

CASES = Path(__file__).parent / "cases"


def test_hysteresis_of_a_known_case():
    assert trip.hysteresis_mv(CASES / "triangle_hysteresis_2mv.txt") == pytest.approx(2.0, abs=0.01)


def test_trip_points_keep_their_direction():
    data = wave.read(CASES / "triangle_hysteresis_2mv.txt")
    up, down = trip.trip_points(data["time"], data["vdiff"], data["vout"])
    assert up == pytest.approx(1e-3, abs=1e-5)
    assert down == pytest.approx(-1e-3, abs=1e-5)


def test_falling_input_first_gives_the_same_hysteresis():
    assert trip.hysteresis_mv(CASES / "triangle_falling_first.txt") == pytest.approx(2.0, abs=0.01)


def test_clean_amplifier_has_none():
    assert trip.hysteresis_mv(CASES / "triangle_clean.txt") == pytest.approx(0.0, abs=1e-6)


def test_output_that_never_crosses_fails():
    with pytest.raises(trip.TripError):
        trip.hysteresis_mv(CASES / "triangle_no_crossing.txt")


def test_two_crossings_on_one_ramp_fail():
    time = np.linspace(0, 2e-6, 201)
    vdiff = np.linspace(-10e-3, 10e-3, 201)
    vout = np.sin(2 * np.pi * time / 1e-6) + 0.01
    with pytest.raises(trip.TripError):
        trip.trip_points(time, vdiff, vout)


def test_garbled_record_fails():
    with pytest.raises(wave.WaveformError):
        trip.hysteresis_mv(CASES / "triangle_garbled.txt")


def test_missing_record_fails(tmp_path):
    assert trip.main(["trip", str(tmp_path)]) == 1


def test_main_prints_the_figure(tmp_path, capsys):
    (tmp_path / "triangle.txt").write_text((CASES / "triangle_hysteresis_2mv.txt").read_text())
    assert trip.main(["trip", str(tmp_path)]) == 0
    name, value = capsys.readouterr().out.split("=")
    assert name.strip() == "hysteresis_mv"
    assert float(value) == pytest.approx(2.0, abs=0.01)
