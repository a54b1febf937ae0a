"""Supply power of the converter by block, from a short ramp on transistors at one corner."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from saarl import agreement, blocks, converter, wave

# BLOCKS
# Each instance of saarl_adc draws from the supply of the block that its name starts with.
BLOCKS = (
    ("slices", "xslice"),
    ("sr_latches", "xsr"),
    ("clock", "xclock"),
    ("bias", "xbias"),
    ("encoder", "xencoder"),
)
SLICES = 15

# STIMULUS
RESET_CYCLES = 2
RAMP_CYCLES = 32            # 0.79 to 1.21 V, every code about twice
RAMP_LOW, RAMP_HIGH = 0.79, 1.21

FILE_NAME = "power.dat"


class SplitError(ValueError):
    """A top level or a record from which the split cannot be made."""


def supply(name):
    return f"vdd_{name}"


def split_top(text):
    """saarl_adc as saarl_adc_split, with each block's VDD pin on a port of its own.

    The ports are the supplies in the order of BLOCKS, then those of saarl_adc without VDD. Every
    instance must belong to one block or have no VDD pin (the ladder), so nothing is left unmeasured.
    """
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt saarl_adc ")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or not ends or ends[-1] < starts[0]:
        raise SplitError("no single saarl_adc subcircuit in the top level")
    start, end = starts[0], min(i for i in ends if i > starts[0])
    ports = lines[start].split()[2:]
    if "VDD" not in ports:
        raise SplitError("saarl_adc has no VDD port")
    body, found = [], set()
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[0][0].lower() == "x" and "VDD" in words[1:]:
            owner = [name for name, prefix in BLOCKS if re.fullmatch(rf"{prefix}\d*", words[0], re.I)]
            if len(owner) != 1:
                raise SplitError(f"instance {words[0]} draws from VDD but belongs to no block")
            words = [supply(owner[0]).upper() if word == "VDD" else word for word in words]
            found.add(owner[0])
            line = " ".join(words)
        body.append(line)
    missing = [name for name, _ in BLOCKS if name not in found]
    if missing:
        raise SplitError(f"no instance of {', '.join(missing)} in saarl_adc")
    new_ports = [supply(name).upper() for name, _ in BLOCKS] + [port for port in ports if port != "VDD"]
    return "\n".join([f".subckt saarl_adc_split {' '.join(new_ports)}", *body, ".ends saarl_adc_split"]) + "\n"


def deck(setting, top, cells):
    period = 1 / setting.fclk
    ramp_start = RESET_CYCLES * period
    stop = (RESET_CYCLES + RAMP_CYCLES) * period
    sources = "\n".join(f"v{name} {supply(name)} 0 {setting.vdd}" for name, _ in BLOCKS)
    pins = " ".join(supply(name) for name, _ in BLOCKS)
    currents = " ".join(f"i(v{name})" for name, _ in BLOCKS)
    lets = "\n".join(f"let {name} = -i(v{name})" for name, _ in BLOCKS)
    names = " ".join(name for name, _ in BLOCKS)
    return f"""
.include {cells}
.include {agreement.ENCODER}
.include {top}

* SUPPLIES
* Each block has a supply source of its own. Zero-volt ammeters in series with one source made
* the run ten times slower under KLU.
vdd vdd 0 {setting.vdd}
{sources}
{blocks.references(setting, "vrefp", "vrefn")}vbias_supply bias_supply 0 {setting.vdd}
ibias bias_supply ibias 20u

* STIMULUS
vin_source vin_source 0 pwl(0 {RAMP_LOW} {ramp_start} {RAMP_LOW} {stop} {RAMP_HIGH})
rin vin_source vin 50
{agreement.controls(setting)}
* CONVERTER
xadc {pins} 0 vin vrefp vrefn ibias clk pd rst_n d0 d1 d2 d3 saarl_adc_split
{agreement.OUTPUT_LOADS}
.option klu
.tran 100p {stop}
.save v(clk) v(vdd) {currents}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let clk = v(clk)
let vdd = v(vdd)
{lets}
wrdata {FILE_NAME} clk vdd {names}
.endc"""


# FIGURES
def split(data, fclk):
    """Mean power of each block in W over the ramp, from the first rising CLK edge after reset to
    the last whole period. Each current is the one that the block's own supply delivers."""
    time, vdd = data["time"], data["vdd"]
    edges = wave.crossings(time, data["clk"], 0.5 * float(np.median(vdd)), +1)
    period = 1 / fclk
    start = edges[edges > (RESET_CYCLES - 0.5) * period]
    if start.size < 2:
        raise SplitError("fewer than two rising CLK edges after reset")
    begin = start[0]
    whole = int((time[-1] - begin) / period)
    if whole < RAMP_CYCLES // 2:
        raise SplitError(f"the record holds {whole} whole periods after reset, fewer than {RAMP_CYCLES // 2}")
    end = begin + whole * period
    powers = {}
    for name, _ in BLOCKS:
        if name not in data:
            raise SplitError(f"no current of {name} in the record")
        powers[name] = converter.mean_over(time, data[name] * vdd, begin, end)
        if powers[name] <= 0:
            raise SplitError(f"{name} draws {powers[name] * 1e3:.4g} mW; a block's mean power must be positive")
    return powers


def figures(powers):
    values = [(f"{name}_mw", 1e3 * power) for name, power in powers.items()]
    values.append(("slice_mw", 1e3 * powers["slices"] / SLICES))
    values.append(("total_mw", 1e3 * sum(powers.values())))
    return values


def main():
    try:
        setting = blocks.Setting.from_environment()
        top = setting.folder / "saarl_adc_split.spice"
        top.write_text(split_top(agreement.TOP.read_text()))
        cells = setting.folder / "standard_cells.spice"
        library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / agreement.CELL_LIBRARY
        cells.write_text(agreement.cell_subcircuits(setting.netlist, agreement.ENCODER, library))
        blocks.run(setting, "power", "Saarl supply power by block: short ramp", deck(setting, top, cells))
        data = wave.read(setting.folder / FILE_NAME, ["clk", "vdd"] + [name for name, _ in BLOCKS])
        values = figures(split(data, setting.fclk))
    except (blocks.SimulationError, agreement.AgreementError, SplitError, converter.MeasurementError,
            wave.WaveformError, OSError) as error:
        print(f"power_split: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
