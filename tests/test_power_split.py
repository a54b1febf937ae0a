import numpy as np
import pytest

from saarl import power_split

TOP = """* typed out
.subckt saarl_adc VDD VSS VIN IBIAS CLK
xladder VREFP VREFN VSS T1 saarl_ladder
xbias VDD VSS IBIAS PD EN PBIAS saarl_bias
xclock VDD VSS CLK PD CLKS CLKR EQS saarl_clkdrv
xslice1 VDD VSS VIN T1 IBIAS PBIAS EN CLKS EQS OUTP1 OUTN1 saarl_slice
xslice2 VDD VSS VIN T2 IBIAS PBIAS EN CLKS EQS OUTP2 OUTN2 saarl_slice
xsr1 VDD VSS OUTP1 OUTN1 Q1 saarl_srlatch
xencoder VDD VSS CLKR RST_N Q1 D0 saarl_encoder
cwire_q1 Q1 VSS 6f
.ends saarl_adc
"""

FCLK = 250e6


def record(currents, cycles=34, vdd=1.8):
    period = 1 / FCLK
    time = np.linspace(0, cycles * period, cycles * 400 + 1)
    clk = np.where((time % period) < period / 2, 0.0, vdd)
    data = {"time": time, "clk": clk, "vdd": np.full_like(time, vdd)}
    for name, _ in power_split.BLOCKS:
        data[name] = np.full_like(time, currents.get(name, 1e-6))
    return data


# TOP LEVEL
def test_each_block_gets_its_own_supply_pin():
    text = power_split.split_top(TOP)
    lines = text.splitlines()
    assert lines[0].split()[2:7] == ["VDD_SLICES", "VDD_SR_LATCHES", "VDD_CLOCK", "VDD_BIAS", "VDD_ENCODER"]
    assert "VDD" not in lines[0].split()
    assert "xslice2 VDD_SLICES VSS VIN T2" in text
    assert "xsr1 VDD_SR_LATCHES VSS" in text
    assert "xclock VDD_CLOCK VSS" in text
    assert "xencoder VDD_ENCODER VSS" in text
    assert "xladder VREFP VREFN VSS T1 saarl_ladder" in text
    assert " VDD " not in text.replace("\n", " \n ")


def test_an_instance_of_no_block_fails():
    with pytest.raises(power_split.SplitError, match="xbuffer"):
        power_split.split_top(TOP.replace("cwire_q1", "xbuffer VDD VSS Q1 QB inv\ncwire_q1"))


def test_a_missing_block_fails():
    with pytest.raises(power_split.SplitError, match="clock"):
        power_split.split_top(TOP.replace("xclock VDD", "xclk VSS"))


def test_no_top_level_fails():
    with pytest.raises(power_split.SplitError):
        power_split.split_top(TOP.replace("saarl_adc", "other"))


# FIGURES
def test_known_currents_give_their_power():
    powers = power_split.split(record({"slices": 3e-3, "clock": 0.5e-3}), FCLK)
    assert powers["slices"] == pytest.approx(5.4e-3, rel=1e-6)
    assert powers["clock"] == pytest.approx(0.9e-3, rel=1e-6)
    values = dict(power_split.figures(powers))
    assert values["slice_mw"] == pytest.approx(5.4 / 15, rel=1e-6)
    assert values["total_mw"] == pytest.approx(5.4 + 0.9 + 3 * 1.8e-3, rel=1e-6)


def test_current_during_reset_is_left_out():
    data = record({"slices": 2e-3})
    data["slices"] = np.where(data["time"] < 1.5 / FCLK, 50e-3, 2e-3)
    assert power_split.split(data, FCLK)["slices"] == pytest.approx(3.6e-3, rel=1e-6)


def test_a_short_record_fails():
    with pytest.raises(power_split.SplitError, match="whole periods"):
        power_split.split(record({}, cycles=8), FCLK)


def test_a_missing_current_fails():
    data = record({})
    del data["bias"]
    with pytest.raises(power_split.SplitError, match="bias"):
        power_split.split(data, FCLK)


def test_a_reversed_current_fails():
    with pytest.raises(power_split.SplitError, match="encoder"):
        power_split.split(record({"encoder": -1e-6}), FCLK)
