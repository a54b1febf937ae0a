"""Figures of the converter bench, read from the converter.dat record in its run folder."""

import sys
from pathlib import Path

import numpy as np

from saarl import wave

# STIMULUS
RAMP_CYCLES = 128           # starts at the first rising CLK edge after RST_N rises
REFERENCE_CYCLES = 8        # VIN held at mid-code 8, PD low
POWER_DOWN_CYCLES = 8       # PD high
WAKE_CYCLES = 12            # PD low again, VIN still held

# SAMPLING
LATENCY = 1                 # the code of the conversion at edge n is read after edge n + 1
SAMPLE_PHASE = 0.75         # of a period after the rising CLK edge
LOGIC_LOW = 0.2             # of vdd
LOGIC_HIGH = 0.8
COINCIDENT = 0.25           # of a period: an edge this close before an event counts as after it
PERIOD_SPREAD = 0.05        # largest relative departure of a CLK period from the median
POWER_DOWN_AVERAGE = 4      # cycles averaged at the end of the power-down section
PBIAS_WAKE_EDGE = 4         # PBIAS is read at this rising CLK edge after PD falls

RAMP_COLUMNS = ["time", "clk", "pd", "rst_n", "d0", "d1", "d2", "d3", "ivdd", "vdd"]
COLUMNS = RAMP_COLUMNS + ["pbias"]
FILE_NAME = "converter.dat"


class MeasurementError(ValueError):
    """A record from which a figure cannot be taken."""


def mean_over(time, values, start, stop):
    """Time average of a piecewise-linear signal over [start, stop]."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate((wave.sample(time, values, start), values[inside], wave.sample(time, values, stop)))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def first_after(edges, moment, period):
    """Index of the first edge after moment, an edge up to COINCIDENT periods earlier included."""
    return int(np.searchsorted(edges, moment - COINCIDENT * period, side="right"))


class Record:
    def __init__(self, data):
        self.time = data["time"]
        self.data = data
        self.vdd = data["vdd"]
        if np.any(self.vdd <= 0):
            raise MeasurementError("vdd is not positive throughout the record")
        self.edges = self.rising("clk")
        if len(self.edges) < 3:
            raise MeasurementError(f"CLK has {len(self.edges)} rising edges; too few clock edges for any section")
        spacing = np.diff(self.edges)
        self.period = float(np.median(spacing))
        worst = float(np.max(np.abs(spacing / self.period - 1)))
        if worst > PERIOD_SPREAD:
            raise MeasurementError(f"CLK period varies by {worst:.0%} of its median {self.period * 1e9:.3f} ns")

    def rising(self, name):
        return wave.crossings(self.time, self.data[name] - self.vdd / 2, 0.0, +1)

    def falling(self, name):
        return wave.crossings(self.time, self.data[name] - self.vdd / 2, 0.0, -1)

    def edge(self, index, what):
        if index >= len(self.edges) or self.sample_time(index) > self.time[-1]:
            raise MeasurementError(f"too few clock edges: the record ends at {self.time[-1] * 1e9:.2f} ns, "
                                   f"before the {what} (rising edge {index} and its sample)")
        return self.edges[index]

    def sample_time(self, index):
        return self.edges[index] + SAMPLE_PHASE * self.period

    def code(self, index, what):
        """Output code read SAMPLE_PHASE after rising edge index, each bit checked for a logic level."""
        self.edge(index, what)
        at = self.sample_time(index)
        supply = float(wave.sample(self.time, self.vdd, at)[0])
        value = 0
        for bit in range(4):
            level = float(wave.sample(self.time, self.data[f"d{bit}"], at)[0])
            if LOGIC_LOW * supply < level < LOGIC_HIGH * supply:
                raise MeasurementError(f"d{bit} is at {level:.3f} V ({level / supply:.0%} of vdd) at {at * 1e9:.3f} ns "
                                       f"in the {what}, not at a logic level")
            value |= (level > supply / 2) << bit
        return value


def measure(data):
    """Figures of one record, in print order. wake_cycles is None when the code never returns."""
    record = Record(data)
    period, edges, time = record.period, record.edges, record.time

    # RESET
    if data["rst_n"][0] >= data["vdd"][0] / 2:
        raise MeasurementError("RST_N is not low at the start of the record; no reset section")
    releases = record.rising("rst_n")
    if not len(releases):
        raise MeasurementError("RST_N never rises; no ramp section")
    start = first_after(edges, releases[0], period)

    # RAMP
    ramp = [record.code(start + LATENCY + n, "ramp section") for n in range(RAMP_CYCLES)]
    ramp_begin, ramp_end = record.edge(start, "ramp section"), record.edge(start + RAMP_CYCLES, "ramp section")
    power = mean_over(time, data["ivdd"] * data["vdd"], ramp_begin, ramp_end)
    if power <= 0:
        raise MeasurementError(f"mean supply power over the ramp is {power * 1e3:.4g} mW; "
                               "ivdd must be the current drawn from VDD, positive when drawn")

    # REFERENCE
    reference_end = start + RAMP_CYCLES + REFERENCE_CYCLES
    reference = record.code(reference_end - 1 + LATENCY, "reference section")
    low_until = record.edge(reference_end, "reference section") - COINCIDENT * period
    window = (time >= releases[0]) & (time <= low_until)
    if np.any(data["pd"][window] >= data["vdd"][window] / 2):
        raise MeasurementError(f"PD is high before {low_until * 1e9:.2f} ns, during the ramp or reference section")

    # POWER-DOWN
    rises = record.rising("pd")
    rises = rises[rises > low_until]
    if not len(rises):
        raise MeasurementError("PD never rises after the reference section; no power-down section")
    falls = record.falling("pd")
    falls = falls[falls > rises[0]]
    if not len(falls):
        raise MeasurementError("PD never falls after it rises; no wake-up section")
    pd_on, pd_off = rises[0], falls[0]
    cycles_down = first_after(edges, pd_off, period) - first_after(edges, pd_on, period)
    if cycles_down < POWER_DOWN_CYCLES:
        raise MeasurementError(f"the power-down section holds {cycles_down} rising CLK edges, fewer than {POWER_DOWN_CYCLES}")

    # The window ends a quarter period before PD falls, so that none of the wake-up current is in it.
    pd_stop = pd_off - COINCIDENT * period
    pd_start = pd_stop - POWER_DOWN_AVERAGE * period
    pd_current = mean_over(time, data["ivdd"], pd_start, pd_stop)

    # PBIAS
    # Both samples are taken at a rising CLK edge, so the line's clock ripple is the same in each.
    last_before = first_after(edges, pd_on, period) - 1
    pbias_before = float(wave.sample(time, data["pbias"], record.edge(last_before, "reference section"))[0])
    wake_edge = first_after(edges, pd_off, period) + PBIAS_WAKE_EDGE - 1
    pbias_wake = float(wave.sample(time, data["pbias"], record.edge(wake_edge, "wake-up section"))[0])

    # WAKE-UP
    first_wake = first_after(edges, pd_off, period)
    available = int(np.sum(edges[first_wake:] + SAMPLE_PHASE * period <= time[-1]))
    if available < WAKE_CYCLES:
        raise MeasurementError(f"too few clock edges: the wake-up section holds {available} sampled cycles, "
                               f"fewer than {WAKE_CYCLES}")
    wake = [record.code(first_wake + n, "wake-up section") for n in range(available)]
    wake_cycles = None
    if wake[-1] == reference:
        wrong = [n for n, code in enumerate(wake) if code != reference]
        wake_cycles = wrong[-1] + 2 if wrong else 1

    return {
        "distinct_codes": len(set(ramp)),
        "code_reversals": int(np.sum(np.diff(ramp) < 0)),
        "supply_power_mw": power * 1e3,
        "pd_current_ua": pd_current * 1e6,
        "pbias_wake_v": pbias_wake,
        "pbias_wake_error_mv": (pbias_wake - pbias_before) * 1e3,
        "wake_cycles": wake_cycles,
        "reference_code": reference,
        "wake_codes": wake,
    }


def ramp_samples(path):
    """(VIN at each ramp edge, the code that edge converted), for plots."""
    data = wave.read(path, RAMP_COLUMNS + ["vin"])
    record = Record(data)
    releases = record.rising("rst_n")
    if not len(releases):
        raise MeasurementError("RST_N never rises; no ramp section")
    start = first_after(record.edges, releases[0], record.period)
    edges = [start + n for n in range(RAMP_CYCLES)]
    vin = wave.sample(record.time, data["vin"], [record.edge(index, "ramp section") for index in edges])
    codes = np.array([record.code(index + LATENCY, "ramp section") for index in edges])
    return vin, codes


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        sys.exit("usage: python3 -m saarl.converter FOLDER")
    path = Path(argv[0]) / FILE_NAME
    try:
        figures = measure(wave.read(path, COLUMNS))
    except (wave.WaveformError, MeasurementError) as error:
        sys.exit(f"converter: {path}: {error}")

    for name in ("distinct_codes", "code_reversals", "supply_power_mw", "pd_current_ua", "pbias_wake_v",
                 "pbias_wake_error_mv", "wake_cycles"):
        if figures[name] is not None:
            print(f"{name} = {figures[name]:.6g}")
    if figures["wake_cycles"] is None:
        sys.exit(f"converter: {path}: the code never returns to the reference code {figures['reference_code']} "
                 f"and stays there after PD falls (codes after PD falls: {' '.join(map(str, figures['wake_codes']))})")


if __name__ == "__main__":
    main()
