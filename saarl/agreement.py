"""Transition levels of the converter on transistors against those of the model, on one staircase."""

import os
import sys
from pathlib import Path

import numpy as np

from saarl import blocks, converter, model, model_bench, wave

ROOT = Path(__file__).resolve().parent.parent
ENCODER = ROOT / "build" / "encoder" / "saarl_encoder.spice"
TOP = ROOT / "cells" / "saarl_adc.spice"
CELL_LIBRARY = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

# STAIRCASE
# Levels about each transition that the model expects, in LSB. Steps of 0.1 LSB place a transition
# within 0.05 LSB. One level half an LSB outside each ladder end brackets a transition that has left
# the range.
AROUND = (-0.15, -0.05, 0.05, 0.15)
PLACEMENT = 0.05            # LSB, half the widest gap that still places a transition
RESET_CYCLES = 2            # RST_N low, as in every bench

COLUMNS = ["time", "clk", "vin", "d0", "d1", "d2", "d3", "vdd"]
FILE_NAME = "agreement.dat"


class AgreementError(ValueError):
    """A run from which the comparison cannot be made."""


def staircase(centres, vrefn, vrefp, around=AROUND):
    """Input levels in rising order: a few steps about each expected transition, and one beyond each end."""
    lsb = (vrefp - vrefn) / model.CODES
    centres = np.asarray(centres, dtype=float)
    inner = (centres[:, None] + lsb * np.asarray(around)[None, :]).ravel()
    levels = np.concatenate(([vrefn - lsb / 2], inner, [vrefp + lsb / 2]))
    if np.any(np.diff(levels) <= 0):
        raise AgreementError("the steps about two transitions overlap; the expected transitions are out of order")
    return levels


# TRANSISTOR RUN
def cell_subcircuits(netlist, encoder, library):
    """Subcircuits of the standard cells that the encoder uses and the netlist does not define."""
    defined = {line.split()[1].lower() for line in Path(netlist).read_text().splitlines()
               if line.lower().startswith(".subckt")}
    used = {line.split()[-1].lower() for line in Path(encoder).read_text().splitlines()
            if line[:1].lower() == "x"}
    wanted = {name for name in used if name.startswith("sky130_fd_sc_hd__") and name not in defined}
    found, lines, keep = set(), [], False
    for line in Path(library).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            keep = words[1].lower() in wanted
            if keep:
                found.add(words[1].lower())
        if keep:
            lines.append(line)
        if words and words[0].lower() == ".ends":
            keep = False
    missing = wanted - found
    if missing:
        raise AgreementError(f"{library}: no subcircuit {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


# Each code bit drives about 10 fF of routing and the next stage's input.
OUTPUT_LOADS = "cload0 d0 0 10f\ncload1 d1 0 10f\ncload2 d2 0 10f\ncload3 d3 0 10f\n"


def controls(setting):
    """CLK, PD held low and RST_N released a quarter period before the first ramp edge, all through 50 ohm."""
    period = 1 / setting.fclk
    release = RESET_CYCLES * period - period / 4
    return f"""vclk clk_source 0 pulse(0 {setting.vdd} 0 {setting.tedge} {setting.tedge} {period / 2 - setting.tedge} {period})
rclk clk_source clk 50
vpd pd_source 0 0
rpd pd_source pd 50
vrst rst_source 0 pwl(0 0 {release} 0 {release + setting.tedge} {setting.vdd})
rrst rst_source rst_n 50
"""


def converter_deck(setting, levels, cells):
    """saarl_adc with each level held through one conversion. Level i is applied at the falling CLK
    edge before rising edge i + 1 and held until the falling edge after it, so it is converted at edge
    i + 1 and read after edge i + 2."""
    period = 1 / setting.fclk
    points = [f"0 {levels[0]:.7f}"]
    for index, level in enumerate(levels[1:], 1):
        moment = (index + 0.5) * period
        points.append(f"{moment:.6e} {levels[index - 1]:.7f} {moment + setting.tedge:.6e} {level:.7f}")
    stop = (len(levels) + 2) * period
    return f"""
.include {cells}
.include {ENCODER}
.include {TOP}

* SUPPLIES
vdd vdd 0 {setting.vdd}
{blocks.references(setting, "vrefp", "vrefn")}vbias_supply bias_supply 0 {setting.vdd}
ibias bias_supply ibias 20u

* STIMULUS
vin_source vin_source 0 pwl({' '.join(points)})
rin vin_source vin 50
{controls(setting)}
* CONVERTER
xadc vdd 0 vin vrefp vrefn ibias clk pd rst_n d0 d1 d2 d3 saarl_adc
{OUTPUT_LOADS}
.option klu
.tran 100p {stop}
.save v(clk) v(vin) v(d0) v(d1) v(d2) v(d3) v(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let clk = v(clk)
let vin = v(vin)
let d0 = v(d0)
let d1 = v(d1)
let d2 = v(d2)
let d3 = v(d3)
let vdd = v(vdd)
wrdata {FILE_NAME} clk vin d0 d1 d2 d3 vdd
.endc"""


def transistor_codes(path, count):
    """Codes of the conversions at edges 1 to count, read after edges 2 to count + 1."""
    data = wave.read(path, COLUMNS)
    try:
        record = converter.Record(data)
        return np.array([record.code(edge + 1, "staircase") for edge in range(1, count + 1)])
    except converter.MeasurementError as error:
        raise AgreementError(f"{path}: {error}") from None


def model_codes(levels, slices, rng):
    """Codes of the model's register for the same conversions: the input at edge n is level n - 1
    (level 0 at edge 0 as well), and the register shows the code of edge n after edge n + 1."""
    at_edges = np.concatenate(([levels[0]], levels, [levels[-1]]))
    outputs = model.register(at_edges, slices, rng)
    return outputs[2:len(levels) + 2]


# COMPARISON
def compare(levels, transistors, modelled, lsb):
    """Worst difference of the fifteen transition levels in LSB, and a line for each transition.

    A transition placed within PLACEMENT on both sides counts by its midpoints. One that falls
    between the steps about two transitions counts by the farthest that the bounds allow.
    """
    t_low, t_high = model.transitions(levels, transistors)
    m_low, m_high = model.transitions(levels, modelled)
    worst, lines = 0.0, []
    for k in range(model.SLICES):
        placed = max(t_high[k] - t_low[k], m_high[k] - m_low[k]) <= 2 * PLACEMENT * lsb * (1 + 1e-6)
        if placed:
            error = abs((t_low[k] + t_high[k]) / 2 - (m_low[k] + m_high[k]) / 2) / lsb
        else:
            error = max(abs(t_high[k] - m_low[k]), abs(m_high[k] - t_low[k])) / lsb
        worst = max(worst, error)
        lines.append(f"transition {k + 1:2d}: transistors {1e3 * t_low[k]:9.3f} to {1e3 * t_high[k]:9.3f} mV, "
                     f"model {1e3 * m_low[k]:9.3f} to {1e3 * m_high[k]:9.3f} mV, "
                     f"{'difference' if placed else 'bound'} {error:.3f} LSB")
    return worst, lines


def main():
    try:
        setting = blocks.Setting.from_environment()
        slices, _ = model_bench.parameters(setting)
        lsb = (setting.vrefp - setting.vrefn) / model.CODES
        centres = model.static_transitions(slices, setting.vrefn, setting.vrefp)
        levels = staircase(centres, setting.vrefn, setting.vrefp)

        cells = setting.folder / "standard_cells.spice"
        library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CELL_LIBRARY
        cells.write_text(cell_subcircuits(setting.netlist, ENCODER, library))
        blocks.run(setting, "agreement", "Saarl agreement: converter on a staircase held through each conversion",
                   converter_deck(setting, levels, cells))
        transistors = transistor_codes(setting.folder / FILE_NAME, len(levels))
        modelled = model_codes(levels, slices, np.random.default_rng(setting.seed))
        worst, lines = compare(levels, transistors, modelled, lsb)
    except (blocks.SimulationError, model.ModelError, AgreementError, wave.WaveformError, OSError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    print(f"transition_error_lsb = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
