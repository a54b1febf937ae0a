import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from saarl import model

ROOT = Path(__file__).resolve().parent.parent
VREFN, VREFP = 0.8, 1.2
LSB = 0.025


def slices(offsets=None, taps=None, noise=0.0, metastable=0.0):
    base = model.ideal(VREFN, VREFP)
    return model.Slices(taps=base.taps if taps is None else taps,
                        offsets=np.zeros(15) if offsets is None else offsets,
                        noise=np.full(15, noise), metastable=np.full(15, metastable))


def thermometer(code):
    return np.arange(1, 16) <= code


# ENCODER

def test_clean_thermometer_gives_its_count():
    bits = np.array([thermometer(code) for code in range(16)])
    assert list(model.encode(bits)) == list(range(16))


@pytest.mark.parametrize("code, flipped, expected", [
    (9, 3, 9),      # far bubble below the step
    (4, 12, 4),     # far bubble above the step
    (9, 9, 8),      # last one lost: the neighbour code
    (9, 10, 10),    # first zero set: the neighbour code
    (0, 1, 1),      # tap 1 set alone: the padded 1 below makes it the step
    (15, 15, 14),
])
def test_single_bubble(code, flipped, expected):
    bits = thermometer(code)
    bits[flipped - 1] = ~bits[flipped - 1]
    assert model.encode(bits[None, :])[0] == expected


def test_encoder_matches_the_rtl_for_every_pattern(tmp_path):
    # Every one of the 32768 thermometer patterns goes through rtl/saarl_encoder.sv in Icarus.
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    bench = tmp_path / "every_pattern.sv"
    bench.write_text("""`timescale 1ns / 1ps
module every_pattern;
    logic clk = 0, rst_n = 0;
    logic [15:1] t = 0;
    logic [3:0] d;
    saarl_encoder dut (.CLK(clk), .RST_N(rst_n), .T(t), .D(d));
    initial begin
        #1 rst_n = 1;
        for (int p = 0; p < 32768; p++) begin
            t = p[14:0];
            #1 clk = 1;
            #1 $display("%0d %0d", p, d);
            clk = 0;
        end
        $finish;
    end
endmodule
""")
    build = tmp_path / "every_pattern.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(build), str(bench), str(ROOT / "rtl" / "saarl_encoder.sv")],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(build)], check=True, capture_output=True, text=True)
    rtl = {int(p): int(d) for p, d in (line.split() for line in result.stdout.splitlines() if line[:1].isdigit())}
    assert len(rtl) == 32768
    patterns = np.arange(32768)
    bits = (patterns[:, None] >> np.arange(15)[None, :]) & 1
    assert list(model.encode(bits.astype(bool))) == [rtl[p] for p in patterns]


def test_encoder_refuses_a_short_thermometer():
    with pytest.raises(model.ModelError, match="15 bits"):
        model.encode(np.ones((3, 14), bool))


# THRESHOLDS

def test_ideal_converter_codes():
    vin = VREFN + LSB * np.array([0.5, 1.5, 7.9, 8.1, 15.5])
    assert list(model.convert(vin, slices())) == [0, 1, 7, 8, 15]


def test_positive_offset_raises_the_transition():
    # The trip point is the tap plus the offset, so +10 mV on slice 8 moves transition 8 up by 0.4 LSB.
    offsets = np.zeros(15)
    offsets[7] = 0.010
    levels = model.static_transitions(slices(offsets), VREFN, VREFP)
    assert levels[7] == pytest.approx(1.010, abs=1e-4)
    assert levels[6] == pytest.approx(0.975, abs=1e-4)


def test_sign_swapped_offset_is_seen():
    offsets = np.zeros(15)
    offsets[7] = 0.010
    right = model.static_transitions(slices(offsets), VREFN, VREFP)
    swapped = model.static_transitions(slices(-offsets), VREFN, VREFP)
    assert right[7] - swapped[7] == pytest.approx(0.020, abs=2e-4)


def test_noise_needs_a_generator():
    with pytest.raises(model.ModelError, match="seeded generator"):
        model.convert(np.array([1.0]), slices(noise=1e-3))


def test_noise_spreads_the_transition():
    rng = np.random.default_rng(3)
    vin = np.full(20000, 1.000 + 0.001)
    codes = model.convert(vin, slices(noise=0.001), rng)
    # 1 mV above the tap with 1 mV rms: 84% of the samples read 8.
    assert np.mean(codes == 8) == pytest.approx(0.841, abs=0.01)
    assert set(codes) == {7, 8}


def test_metastable_window_gives_random_bits():
    rng = np.random.default_rng(5)
    inside = model.convert(np.full(4000, 1.000 + 0.5e-3), slices(metastable=1e-3), rng)
    outside = model.convert(np.full(4000, 1.000 + 2e-3), slices(metastable=1e-3), rng)
    assert np.mean(inside == 8) == pytest.approx(0.5, abs=0.04)
    assert set(outside) == {8}


def test_register_latency_is_one_edge():
    vin = VREFN + LSB * np.array([3.5, 9.5, 12.5, 1.5])
    assert list(model.register(vin, slices())) == [0, 3, 9, 12]


def test_wrong_parameter_count_fails():
    with pytest.raises(model.ModelError, match="14 values"):
        model.Slices(taps=np.zeros(14), offsets=np.zeros(15), noise=np.zeros(15), metastable=np.zeros(15))


# SPECTRUM

def test_ideal_four_bit_sndr():
    codes = model.convert(model.sine(VREFN, VREFP), slices())
    sndr = model.sndr_db(codes)
    assert sndr == pytest.approx(6.02 * 4 + 1.76, abs=0.5)
    assert model.enob(sndr) == pytest.approx(4.0, abs=0.1)


def test_ideal_eight_bit_sndr():
    fine = np.arange(1, 256) / 256 * 0.4 + VREFN
    codes = np.searchsorted(fine, model.sine(VREFN, VREFP), side="right")
    assert model.sndr_db(codes) == pytest.approx(6.02 * 8 + 1.76, abs=0.5)


@pytest.mark.parametrize("harmonic", [0.1, 0.01])
def test_sndr_of_a_known_harmonic(harmonic):
    # A sine with one harmonic and nothing else: SNDR is exactly the amplitude ratio.
    n = np.arange(model.SAMPLES)
    record = np.sin(2 * np.pi * 41 * n / 1024) + harmonic * np.sin(2 * np.pi * 123 * n / 1024 + 0.3)
    assert model.sndr_db(record) == pytest.approx(-20 * np.log10(harmonic), abs=1e-6)


def test_sndr_counts_the_nyquist_bin_once():
    n = np.arange(model.SAMPLES)
    record = np.sin(2 * np.pi * 41 * n / 1024) + 0.1 * np.cos(np.pi * n)
    # The Nyquist tone of amplitude 0.1 has the power of a 0.1 sine times two.
    assert model.sndr_db(record) == pytest.approx(10 * np.log10(0.5 / 0.01), abs=1e-6)


def test_truncated_record_fails():
    codes = model.convert(model.sine(VREFN, VREFP), slices())
    with pytest.raises(model.ModelError, match="1000 samples"):
        model.sndr_db(codes[:1000])


def test_record_without_signal_fails():
    with pytest.raises(model.ModelError, match="no signal"):
        model.sndr_db(np.full(model.SAMPLES, 7))


def test_compressed_ladder_costs_sndr():
    taps = 0.818 + 0.02275 * np.arange(1, 16)
    ideal = model.sndr_db(model.convert(model.sine(VREFN, VREFP), slices()))
    compressed = model.sndr_db(model.convert(model.sine(VREFN, VREFP), slices(taps=taps)))
    assert ideal - compressed > 2


# TRANSITIONS AND LINEARITY

def test_transitions_in_either_order():
    levels = np.arange(0, 16.5, 0.5) * LSB + VREFN - LSB / 4
    codes = np.clip(np.floor((levels - VREFN) / LSB), 0, 15).astype(int)
    low, high = model.transitions(levels, codes)
    low_reversed, high_reversed = model.transitions(levels[::-1], codes[::-1])
    assert np.allclose(low, low_reversed) and np.allclose(high, high_reversed)
    assert np.allclose((low + high) / 2, VREFN + LSB * np.arange(1, 16))


def test_non_monotonic_codes_widen_the_bounds():
    levels = np.array([0.80, 0.81, 0.82, 0.83, 0.84, 0.85, 1.3])
    codes = np.array([0, 1, 0, 1, 1, 1, 15])
    low, high = model.transitions(levels, codes)
    assert (low[0], high[0]) == (0.81, 0.82)


def test_uncrossed_transition_fails():
    levels = np.linspace(0.8, 1.1, 14)
    with pytest.raises(model.ModelError, match="transition 14 is not crossed"):
        model.transitions(levels, np.arange(14))


def test_ideal_linearity_is_zero():
    dnl, inl = model.linearity(model.static_transitions(slices(), VREFN, VREFP))
    assert np.max(np.abs(dnl)) < 2e-3
    assert np.max(np.abs(inl)) < 2e-3


def test_one_moved_transition():
    levels = VREFN + LSB * np.arange(1, 16)
    levels[5] += 0.5 * LSB
    dnl, inl = model.linearity(levels)
    assert dnl[4] == pytest.approx(0.5) and dnl[5] == pytest.approx(-0.5)
    assert inl[5] == pytest.approx(0.5)
    assert np.max(np.abs(np.delete(inl, 5))) == pytest.approx(0, abs=1e-12)


def test_linearity_is_terminal_based():
    # A gain error alone leaves no DNL or INL.
    dnl, inl = model.linearity(0.81 + 0.9 * LSB * np.arange(1, 16))
    assert np.allclose(dnl, 0) and np.allclose(inl, 0)


def test_static_transitions_follow_the_offsets():
    offsets = 1e-3 * np.linspace(-6, 6, 15)
    levels = model.static_transitions(slices(offsets), VREFN, VREFP)
    assert np.allclose(levels, VREFN + LSB * np.arange(1, 16) + offsets, atol=LSB * 2e-3)


# DECISION TIME

def test_decision_fit_recovers_the_law():
    overdrives = np.array([0.5, -1, 2, -4, 8, 0.1, 16]) * 1e-3
    times = 0.6e-9 + 80e-12 * np.log(1e-3 / np.abs(overdrives))
    t0, tau = model.fit_decision(overdrives, times)
    assert t0 == pytest.approx(0.6e-9, rel=1e-6)
    assert tau == pytest.approx(80e-12, rel=1e-6)


def test_decision_fit_skips_undecided_points():
    overdrives = np.array([0.5, 1, 2, 4]) * 1e-3
    times = 0.6e-9 + 80e-12 * np.log(1e-3 / overdrives)
    times[1] = np.nan
    assert model.fit_decision(overdrives, times)[1] == pytest.approx(80e-12, rel=1e-6)


def test_decision_fit_needs_points():
    with pytest.raises(model.ModelError, match="fewer than"):
        model.fit_decision([1e-3, 2e-3, 0.1e-3], [0.6e-9, 0.55e-9, 0.8e-9])


def test_metastable_window():
    # 1 ns of evaluate phase left after 0.6 ns at 1 mV, with tau 100 ps: 1 mV times e^-4.
    assert model.metastable_window(0.6e-9, 100e-12, 1.0e-9) == pytest.approx(1e-3 * np.exp(-4))
