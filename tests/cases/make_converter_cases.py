"""Writes the converter records tests/cases/converter_*/converter.dat that tests/test_converter.py reads.

Run from the project root as python3 tests/cases/make_converter_cases.py. The records are ideal bench
records on a coarse 1 ns grid, so that every figure has an exact answer.
"""

from pathlib import Path

import numpy as np

PERIOD = 4e-9
STEP = 1e-9
VDD = 1.8
COLUMNS = ["time", "clk", "pd", "rst_n", "vin", "d0", "d1", "d2", "d3", "ivdd", "vdd", "pbias"]

# CYCLES
# Edge n rises between n * PERIOD and n * PERIOD + STEP. RST_N and PD switch on the same grid steps as
# the clock, so their crossings coincide with edges 2, 138 and 146.
RESET = 2
RAMP = 128
REFERENCE = 8
POWER_DOWN = 8
WAKE = 12
CYCLES = RESET + RAMP + REFERENCE + POWER_DOWN + WAKE
RAMP_START = RESET
REFERENCE_START = RAMP_START + RAMP
PD_START = REFERENCE_START + REFERENCE
WAKE_START = PD_START + POWER_DOWN

# CURRENTS
BASE_CURRENT = 1e-3         # plus a 2 mA triangle 2 ns wide after each edge: 1.5 mA mean
PEAK_CURRENT = 2e-3
REFERENCE_CURRENT = 3e-3
EARLY_PD_CURRENT = 10e-6    # first three power-down cycles
PD_CURRENT = 2e-6

# PBIAS
# One level a cycle, held from half a period before its rising edge to half a period after, so the
# level read at edge n is exactly pbias_level(n). It creeps by 0.1 mV a cycle before power-down and
# its excess halves every cycle after, so a read one edge off gives another answer.
PBIAS_OPERATING = 0.95      # at the last edge before PD rises
PBIAS_CREEP = 1e-4
PBIAS_DOWN = 1.3
PBIAS_WAKE_EXCESS = 0.04    # at the first edge after PD falls
PBIAS_WAKE_ERROR_MV = 5.0   # at the fourth

IDEAL_POWER_MW = (BASE_CURRENT + PEAK_CURRENT * STEP / PERIOD) * VDD * 1e3
IDEAL_PD_CURRENT_UA = PD_CURRENT * 1e6


def ramp_input(moment):
    fraction = (moment - RAMP_START * PERIOD) / (RAMP * PERIOD)
    return 0.79 + 0.42 * np.clip(fraction, 0.0, 1.0)


def ideal_code(vin):
    taps = 0.8 + 0.025 * np.arange(1, 16)
    return int(np.sum(vin > taps))


def output_codes(reference_codes=None, wake_codes=None, ramp_changes=None):
    """Code held after each rising edge, for edges 0 to CYCLES - 1."""
    reference_codes = list(reference_codes or [ideal_code(1.0125)] * REFERENCE)
    conversions = {}
    for edge in range(RAMP_START, REFERENCE_START):
        conversions[edge] = ideal_code(ramp_input(edge * PERIOD + STEP / 2))
    for edge, code in (ramp_changes or {}).items():
        conversions[RAMP_START + edge] = code
    for n, code in enumerate(reference_codes):
        conversions[REFERENCE_START + n] = code

    codes = []
    for edge in range(CYCLES):
        if edge <= RESET:
            codes.append(0)
        elif edge <= PD_START:
            codes.append(conversions[edge - 1])
        elif edge < WAKE_START:
            codes.append(codes[-1])
        else:
            codes.append(codes[-1] if wake_codes is None else wake_codes[edge - WAKE_START])
    return codes


def pbias_level(edge, wake_excess=PBIAS_WAKE_EXCESS):
    if edge < PD_START:
        return PBIAS_OPERATING + PBIAS_CREEP * (edge - PD_START + 1)
    if edge < WAKE_START:
        return PBIAS_DOWN
    return PBIAS_OPERATING + wake_excess / 2 ** (edge - WAKE_START)


def supply_current(moment):
    phase = round(moment / STEP) % round(PERIOD / STEP)
    if moment <= REFERENCE_START * PERIOD + 2 * STEP or moment >= WAKE_START * PERIOD + STEP:
        return BASE_CURRENT + (PEAK_CURRENT if phase == 1 else 0.0)
    if moment <= PD_START * PERIOD:
        return REFERENCE_CURRENT
    if moment <= (PD_START + 3) * PERIOD:
        return EARLY_PD_CURRENT
    return PD_CURRENT


def record(swap_bits=False, current_scale=1.0, pbias_wake_excess=PBIAS_WAKE_EXCESS, **codes):
    """Columns of one record, as {name: array}."""
    time = np.arange(round(CYCLES * PERIOD / STEP) + 1) * STEP
    steps = np.rint(time / STEP).astype(int)
    per_cycle = round(PERIOD / STEP)
    cycle, phase = np.divmod(steps, per_cycle)

    # Levels switch between two grid points, so each crossing lies half a step after a multiple of the period.
    held = np.where(phase == 0, cycle - 1, cycle)
    clk = np.where((phase == 1) | (phase == 2), VDD, 0.0)
    rst_n = np.where(held >= RESET, VDD, 0.0)
    pd = np.where((held >= PD_START) & (held < WAKE_START), VDD, 0.0)
    vin = np.where(held < REFERENCE_START, ramp_input(time), 1.0125)

    after_edge = output_codes(**codes)
    code = np.array([after_edge[n] if n >= 0 else 0 for n in held])
    order = [3, 1, 2, 0] if swap_bits else [0, 1, 2, 3]
    bits = {f"d{bit}": np.where((code >> source) & 1, VDD, 0.0) for bit, source in enumerate(order)}

    ivdd = current_scale * np.array([supply_current(moment) for moment in time])
    nearest_edge = np.floor((time + PERIOD / 2) / PERIOD).astype(int)
    pbias = np.array([pbias_level(edge, pbias_wake_excess) for edge in nearest_edge])
    return {"time": time, "clk": clk, "pd": pd, "rst_n": rst_n, "vin": vin, **bits, "ivdd": ivdd,
            "vdd": np.full_like(time, VDD), "pbias": pbias}


def text(columns):
    names = [name for name in COLUMNS if name in columns] + [name for name in columns if name not in COLUMNS]
    rows = zip(*(columns[name] for name in names))
    return " ".join(names) + "\n" + "".join(" ".join(f"{value:.6g}" for value in row) + "\n" for row in rows)


def write(folder, columns):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "converter.dat").write_text(text(columns))


CASES = {
    "converter_ideal": {},
    "converter_swapped_bits": {"swap_bits": True},
    "converter_late_wake": {"wake_codes": [0, 15, 0, 8, 8, 8, 5] + [8] * (WAKE - 7)},
}


def main():
    here = Path(__file__).resolve().parent
    for name, options in CASES.items():
        write(here / name, record(**options))


if __name__ == "__main__":
    main()
