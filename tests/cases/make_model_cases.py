"""Writes the records of the model's block search and of the agreement bench that tests/test_model_bench.py reads.

Run from the project root as python3 tests/cases/make_model_cases.py. Every edge is a straight ramp through
mid-supply at a chosen time, so the crossings, trip points and decision times have exact answers.
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 1.8
SLICES = 15
RAMP = 20e-12               # half the width of every edge

# SEARCH
FCLK = 250e6
STEPS = 8
RANGE = 0.032
TAPS = 0.8 + 0.025 * np.arange(1, SLICES + 1)
OFFSETS = 1e-3 * np.array([4.1, -2.3, 0.6, -11.7, 7.9, -0.35, 2.2, -5.6, 13.3, -8.8, 0.15, 3.05, -1.1, 9.4, -6.2])
CLK_FALL, CLK_RISE = 0.15e-9, 2.15e-9
CLKS_FALL, CLKS_RISE = 0.35e-9, 2.40e-9
EVALUATE = 0.5 / FCLK - (CLKS_RISE - CLK_RISE) + (CLKS_FALL - CLK_FALL)
READ = CLKS_RISE + 1.3e-9
END = READ + 0.1e-9
T0, TAU = 0.6e-9, 75e-12    # decision time t0 + tau ln(1 mV / |overdrive|)

# AGREEMENT
PERIOD = 4e-9
GRID = 1e-9


def signal(times, start, events):
    """Breakpoints of a signal that starts at start and ramps to each (time, level) through mid-way."""
    points = [(0.0, start)]
    level = start
    for moment, target in events:
        points += [(moment - RAMP, level), (moment + RAMP, target)]
        level = target
    points.append((END, level))
    moments, values = zip(*points)
    return np.interp(times, moments, values)


def decision_time(overdrive):
    return T0 + TAU * np.log(1e-3 / abs(overdrive))


def search(offsets=OFFSETS):
    """Step records and the printed log of the binary search for the given trip points."""
    low, high = np.full(SLICES, -RANGE), np.full(SLICES, RANGE)
    records = []
    for _ in range(STEPS):
        mid = (low + high) / 2
        above = mid - offsets > 0
        crossings = [CLK_FALL, CLK_RISE, CLKS_FALL, CLKS_FALL + 0.05e-9, CLKS_RISE]
        falls = CLKS_RISE + np.array([decision_time(v) for v in mid - offsets])
        times = np.unique(np.concatenate([[0.0, END], *[[t - RAMP, t + RAMP] for t in crossings + list(falls)]]))
        columns = {"time": times,
                   "v(CLK)": signal(times, VDD, [(CLK_FALL, 0.0), (CLK_RISE, VDD)]),
                   "v(CLKS)": signal(times, VDD, [(CLKS_FALL, 0.0), (CLKS_RISE, VDD)])}
        for k in range(SLICES):
            # At the operating point the latch holds some old decision, which the reset clears.
            loser = [(CLKS_RISE + decision_time(mid[k] - offsets[k]), 0.0)]
            columns[f"v(OUTP{k + 1})"] = signal(times, 0.0, [(CLKS_FALL + 0.05e-9, VDD)] + (loser if above[k] else []))
            columns[f"v(OUTN{k + 1})"] = signal(times, VDD, [] if above[k] else loser)
        records.append(columns)
        high = np.where(above, mid, high)
        low = np.where(above, low, mid)

    log = ["Circuit: synthetic search", ""]
    log += [f"tap{k + 1} = {tap:.10e}" for k, tap in enumerate(TAPS)]
    log += ["", "No. of Data Rows : 40"]
    log += [line for k in range(SLICES) for line in (f"low{k + 1} = {low[k]:.10e}", f"high{k + 1} = {high[k]:.10e}")]
    return records, "\n".join(log) + "\n"


def table(columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    return " ".join(f"{name:>17}" for name in names) + "\n" + "".join(
        " ".join(f"{value:17.10e}" for value in row) + "\n" for row in rows)


def write_search(folder, offsets=OFFSETS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    records, log = search(offsets)
    for step, columns in enumerate(records, 1):
        (folder / f"search_{step}").write_text(table(columns))
    (folder / "search.log").write_text(log)


def staircase_record(levels, codes):
    """Converter record in which level i is converted at edge i + 1 and its code shows after edge i + 2.

    Edge n rises between grid points n * PERIOD and n * PERIOD + GRID, and the outputs change on the
    grid step after it, as in the converter bench's cases.
    """
    cycles = len(levels) + 3
    time = np.arange(round(cycles * PERIOD / GRID) + 1) * GRID
    cycle, phase = np.divmod(np.rint(time / GRID).astype(int), round(PERIOD / GRID))
    held = np.where(phase == 0, cycle - 1, cycle)
    after_edge = np.zeros(cycles, dtype=int)
    after_edge[2:len(codes) + 2] = codes
    code = after_edge[np.clip(held, 0, cycles - 1)]
    columns = {"time": time, "clk": np.where((phase == 1) | (phase == 2), VDD, 0.0),
               "vin": np.asarray(levels)[np.clip(held - 1, 0, len(levels) - 1)]}
    columns.update({f"d{bit}": np.where((code >> bit) & 1, VDD, 0.0) for bit in range(4)})
    columns["vdd"] = np.full_like(time, VDD)
    return columns


STAIRCASE = 0.803 + 0.0125 * np.arange(1, 34)    # clear of every tap


def staircase_codes():
    return np.searchsorted(TAPS, STAIRCASE, side="right")


def main():
    write_search(HERE / "model_search")
    folder = HERE / "agreement_staircase"
    folder.mkdir(exist_ok=True)
    (folder / "agreement.dat").write_text(table(staircase_record(STAIRCASE, staircase_codes())))


if __name__ == "__main__":
    main()
