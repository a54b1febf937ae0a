"""Block simulations that give the converter model its parameters at one corner and sample."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from saarl import wave

SLICES = 15
VALUE = re.compile(r"^\s*([A-Za-z_][\w.()\[\],]*)\s*=\s*(\S+)\s*$")

# TRIP-POINT SEARCH
# Eight halvings of +-32 mV leave the trip point within 0.125 mV (0.005 LSB). The range is about
# five sigma of the worst-corner slice offset, so a search that ends at a bound means a broken slice.
SEARCH_RANGE = 0.032
SEARCH_STEPS = 8
TRAN_STEP = 100e-12         # largest step; edges still get short ones from the truncation-error control
CLOCK_FALL = 0.1e-9         # CLK falls this long into each step and rises half a period later
CLOCK_DELAY = 0.4e-9        # allowed from CLK to CLKS rising; 0.19 ns at ss_cold
READ_DELAY = 1.3e-9         # outputs read this long after CLKS rises, as in the offset bench
RECORD_AFTER_READ = 0.1e-9

# NOISE
NOISE_STOP = 100e9          # well past the preamplifier's bandwidth
NOISE_POINTS = 10           # a decade


class SimulationError(RuntimeError):
    """A block simulation that failed or left out a value."""


@dataclass
class Setting:
    """Where the runs go and the corner values that signoff sets."""
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    vrefp: float
    vrefn: float
    fclk: float
    tedge: float
    seed: int                   # the sample's seed; a run without mismatch has none and takes 1

    @classmethod
    def from_environment(cls, environment=None):
        environment = os.environ if environment is None else environment
        try:
            return cls(header=Path(environment["SIGNOFF_HEADER"]), netlist=Path(environment["SIGNOFF_NETLIST"]),
                       folder=Path(environment.get("SIGNOFF_DIR", ".")), vdd=float(environment["SIGNOFF_VDD"]),
                       vrefp=float(environment["SIGNOFF_VREFP"]), vrefn=float(environment["SIGNOFF_VREFN"]),
                       fclk=float(environment["SIGNOFF_FCLK"]), tedge=float(environment["SIGNOFF_TEDGE"]),
                       seed=int(environment.get("SIGNOFF_SEED") or 1))
        except KeyError as error:
            raise SimulationError(f"{error.args[0]} is not set; run this bench through signoff") from None
        except ValueError as error:
            raise SimulationError(f"a SIGNOFF_ value is not a number: {error}") from None


# NGSPICE
def printed(text, names):
    """{name: value} of the "name = value" lines of an ngspice log, for the names wanted.

    Names are matched in lower case. A wanted name that is missing, or whose value is not a finite
    number, is an error. A name printed twice keeps its last value.
    """
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1).lower()] = match.group(2)
    result = {}
    for name in names:
        if name.lower() not in values:
            raise SimulationError(f"no value printed for {name}")
        try:
            result[name] = float(values[name.lower()])
        except ValueError:
            raise SimulationError(f"{name} is printed as {values[name.lower()]!r}, not a number") from None
        if not np.isfinite(result[name]):
            raise SimulationError(f"{name} is printed as {values[name.lower()]}")
    return result


def run(setting, name, title, body):
    """Run one deck in the run folder and return its log. An ngspice error is a failure."""
    deck = setting.folder / f"{name}.sp"
    deck.write_text(f"{title}\n.include {setting.header}\n.include {setting.netlist}\n{body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=setting.folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (setting.folder / f"{name}.log").write_text(log)
    failure = re.search(r"^\s*(Error|.*simulation interrupted|.*aborted|.*timestep too small).*$", log, re.M | re.I)
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {result.returncode}"
        raise SimulationError(f"{deck}: {reason} (log in {deck.with_suffix('.log').name})")
    return log


def references(setting, plus="VREFP", minus="VREFN"):
    """The converter bench's reference source: each ladder end forced through 10 ohm and sensed at
    the pin by an integrating loop, so the string's current drops nothing at DC."""
    lines = []
    for end, node, level in (("p", plus, setting.vrefp), ("n", minus, setting.vrefn)):
        lines += [f"vref{end}_target ref{end}_target 0 {level}",
                  f"gref{end}_sense 0 ref{end}_loop ref{end}_target {node} 1m",
                  f"cref{end}_loop ref{end}_loop 0 1n",
                  f"rref{end}_loop ref{end}_loop 0 1g",
                  f"eref{end} ref{end}_source 0 ref{end}_loop 0 1",
                  f"rref{end} ref{end}_source {node} 10"]
    return "\n".join(lines) + "\n"


def supplies(setting):
    return f"""
* SUPPLY, REFERENCES AND BIAS
vdd VDD 0 {setting.vdd}
{references(setting)}ibias VDD NBIAS 20u
vpd PD 0 0
xbias VDD 0 NBIAS PD EN PBIAS VCLAMP saarl_bias
cwire_nbias NBIAS 0 80f
cwire_en EN 0 80f
"""


# TAPS AND TRIP POINTS
def search_deck(setting):
    """Ladder operating point, then a binary search of every slice's trip point on its own tap.

    Each step restarts from an operating point with CLK high. CLK falls, the clock driver makes the
    corner's equalizing pulse, CLK rises half a period later, and the outputs are read READ_DELAY
    after CLKS rises, as in the offset bench. Every slice keeps its own tap and gets its own input
    through 50 ohm, so all fifteen searches run in the same transients.
    """
    taps = " ".join(f"T{k}" for k in range(1, SLICES + 1))
    rise = CLOCK_FALL + 0.5 / setting.fclk
    stop = rise + setting.tedge + CLOCK_DELAY + READ_DELAY + RECORD_AFTER_READ
    lines = [supplies(setting), f"xladder VREFP VREFN 0 {taps} saarl_ladder", "",
             "* CLOCK DRIVER",
             f"vclk clk_source 0 pwl(0 {setting.vdd} {CLOCK_FALL} {setting.vdd} {CLOCK_FALL + setting.tedge} 0 "
             f"{rise} 0 {rise + setting.tedge} {setting.vdd})",
             "rclk clk_source CLK 50",
             "xclock VDD 0 CLK PD CLKS CLKR EQS saarl_clkdrv",
             "cwire_clks CLKS 0 80f",
             "cwire_eqs EQS 0 80f",
             "* The output register's four clock pins and their wire.",
             "cregister CLKR 0 27f", "",
             "* SLICES",
             "* Each SR latch output carries the encoder's gate load and its wire, as in the offset bench."]
    for k in range(1, SLICES + 1):
        lines += [f"vin{k} in{k}_source 0 dc {setting.vrefn}",
                  f"rin{k} in{k}_source IN{k} 50",
                  f"xslice{k} VDD 0 IN{k} T{k} NBIAS PBIAS EN CLKS EQS VCLAMP OUTP{k} OUTN{k} saarl_slice",
                  f"xsr{k} VDD 0 OUTP{k} OUTN{k} Q{k} saarl_srlatch",
                  f"cq{k} Q{k} 0 24f",
                  f"cwire_t{k} T{k} 0 8f"]
    lines += ["", ".option klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    outputs = " ".join(f"v(OUTP{k}) v(OUTN{k})" for k in range(1, SLICES + 1))

    # LADDER
    lines += ["", "* LADDER TAPS"]
    lines += [f"let tap{k} = 0" for k in range(1, SLICES + 1)]
    lines += ["op"]
    lines += [f"let tap{k} = v(T{k})" for k in range(1, SLICES + 1)]
    lines += ["print " + " ".join(f"tap{k}" for k in range(1, SLICES + 1)), "destroy all"]
    lines += [f"save v(CLK) v(CLKS) {outputs}"]

    # SEARCH
    lines += ["", "* BINARY SEARCH", "* OUTP low at the read means the input was above the trip point."]
    lines += [f"let low{k} = {-SEARCH_RANGE}\nlet high{k} = {SEARCH_RANGE}" for k in range(1, SLICES + 1)]
    lines += ["let half = 0", "let step = 0", f"repeat {SEARCH_STEPS}", "  let step = step + 1"]
    for k in range(1, SLICES + 1):
        lines += [f"  let mid{k} = (low{k}+high{k})/2", f"  let level{k} = tap{k}+mid{k}", f"  alter vin{k} $&level{k}"]
    lines += [f"  tran {TRAN_STEP} {stop}",
              f"  let half = {setting.vdd / 2}",
              "  meas tran trise when v(CLKS)=half rise=1",
              f"  let tread = trise+{READ_DELAY}"]
    for k in range(1, SLICES + 1):
        lines += [f"  meas tran out{k} find v(OUTP{k}) at=$&tread",
                  f"  if out{k} < half\n    let high{k} = mid{k}\n  else\n    let low{k} = mid{k}\n  end"]
    lines += [f"  wrdata search_$&step v(CLK) v(CLKS) {outputs}", "  destroy all", "end", ""]
    lines += ["print " + " ".join(f"low{k} high{k}" for k in range(1, SLICES + 1))]
    lines += [".endc"]
    return "\n".join(lines)


@dataclass
class Search:
    """Taps and trip points of the fifteen slices, and the decisions of every step."""
    taps: np.ndarray            # V, ladder operating point
    offsets: np.ndarray         # V, trip point minus tap
    levels: np.ndarray          # V, (step, slice) input minus tap
    decisions: np.ndarray       # (step, slice): +1 when the slice took its input as above, -1 below
    times: np.ndarray           # s, (step, slice) from CLKS rising to the losing output at mid-supply; nan if none
    evaluate: float             # s, CLKS high time at mid-supply


def step_record(path, vdd, fclk):
    """Decisions, decision times and the evaluate time of one search step's record."""
    names = ["time", "v(clk)", "v(clks)"] + [f"v({side}{k})" for k in range(1, SLICES + 1) for side in ("outp", "outn")]
    data = wave.read(path, names)
    time, half = data["time"], vdd / 2

    # CLOCK EDGES
    clk_fall = wave.crossings(time, data["v(clk)"], half, -1)
    clk_rise = wave.crossings(time, data["v(clk)"], half, +1)
    clks_fall = wave.crossings(time, data["v(clks)"], half, -1)
    clks_rise = wave.crossings(time, data["v(clks)"], half, +1)
    if not (len(clk_fall) and len(clk_rise) and len(clks_fall) and len(clks_rise)):
        raise SimulationError(f"{path}: CLK or CLKS does not both fall and rise")
    start = clks_rise[0]
    read = start + READ_DELAY
    if read > time[-1]:
        raise SimulationError(f"{path}: the record ends {1e9 * (read - time[-1]):.3f} ns before the read")
    # CLKS falls after CLK falls by its own delay, so the evaluate phase is half a period less the
    # rising delay plus the falling delay, both taken at this step's edges.
    evaluate = 0.5 / fclk - (clks_rise[0] - clk_rise[0]) + (clks_fall[0] - clk_fall[0])

    # DECISIONS
    decisions = np.zeros(SLICES, dtype=int)
    times = np.full(SLICES, np.nan)
    for k in range(SLICES):
        outp, outn = data[f"v(outp{k + 1})"], data[f"v(outn{k + 1})"]
        decisions[k] = +1 if wave.sample(time, outp, read)[0] < half else -1
        after = time >= start
        p_fall = wave.crossings(time[after], outp[after], half, -1)
        n_fall = wave.crossings(time[after], outn[after], half, -1)
        if len(p_fall) and not len(n_fall):
            times[k] = p_fall[0] - start
        elif len(n_fall) and not len(p_fall):
            times[k] = n_fall[0] - start
    return decisions, times, evaluate


def read_search(setting, log):
    """Taps from the log, and the search replayed from the step records."""
    names = [f"tap{k}" for k in range(1, SLICES + 1)]
    names += [f"{bound}{k}" for k in range(1, SLICES + 1) for bound in ("low", "high")]
    values = printed(log, names)
    taps = np.array([values[f"tap{k}"] for k in range(1, SLICES + 1)])

    low = np.full(SLICES, -SEARCH_RANGE)
    high = np.full(SLICES, SEARCH_RANGE)
    levels, decisions, times, evaluates = [], [], [], []
    for step in range(1, SEARCH_STEPS + 1):
        mid = (low + high) / 2
        decided, taken, evaluate = step_record(setting.folder / f"search_{step}", setting.vdd, setting.fclk)
        levels.append(mid)
        decisions.append(decided)
        times.append(taken)
        evaluates.append(evaluate)
        high = np.where(decided > 0, mid, high)
        low = np.where(decided > 0, low, mid)

    # The replay must end where ngspice's own search did.
    for k in range(SLICES):
        for bound, mine in (("low", low[k]), ("high", high[k])):
            if abs(values[f"{bound}{k + 1}"] - mine) > 1e-9:
                raise SimulationError(f"slice {k + 1}: the step records give {bound} = {mine:.6g} V, "
                                      f"ngspice printed {values[f'{bound}{k + 1}']:.6g} V")
    edge = SEARCH_RANGE * (1 - 1e-6)
    stuck = [k + 1 for k in range(SLICES) if low[k] <= -edge or high[k] >= edge]
    if stuck:
        raise SimulationError(f"slices {stuck}: no trip point inside +-{1e3 * SEARCH_RANGE:g} mV of the tap")
    return Search(taps=taps, offsets=(low + high) / 2, levels=np.array(levels), decisions=np.array(decisions),
                  times=np.array(times), evaluate=float(np.median(evaluates)))


def search(setting):
    log = run(setting, "search", "Saarl model blocks: ladder taps and the trip point of every slice on its tap",
              search_deck(setting))
    return read_search(setting, log)


# NOISE
def noise_deck(setting, bottom, top):
    """.noise of the preamplifier at the two end taps, each in a slice held in reset.

    CLK and EQ are low, so the latch loads the preamplifier as in the reset phase and the equalizer is
    open. The 50 ohm sources are made noiseless, because their noise is the bench's, not the converter's.
    """
    fmin = setting.fclk / 1024
    lines = [supplies(setting),
             "vclk clk_source 0 0", "rclk clk_source CLK 50 noisy=0",
             "veq eq_source 0 0", "req eq_source EQ 50 noisy=0", ""]
    for name, tap in (("bottom", bottom), ("top", top)):
        lines += [f"* {name.upper()} TAP",
                  f"vin{name} in{name}_source 0 dc {tap} ac 1",
                  f"rin{name} in{name}_source IN{name} 50 noisy=0",
                  f"vtap{name} tap{name}_source 0 dc {tap}",
                  f"rtap{name} tap{name}_source TAP{name} 50 noisy=0",
                  f"x{name} VDD 0 IN{name} TAP{name} NBIAS PBIAS EN CLK EQ VCLAMP OUTP{name} OUTN{name} saarl_slice",
                  f"xsr{name} VDD 0 OUTP{name} OUTN{name} Q{name} saarl_srlatch",
                  f"cq{name} Q{name} 0 24f", ""]
    lines += [".control", "set num_threads=1"]
    for name in ("bottom", "top"):
        lines += [f"noise v(x{name}.prep, x{name}.pren) vin{name} dec {NOISE_POINTS} {fmin:.6g} {NOISE_STOP:.6g}",
                  "setplot previous",
                  f"let gain_{name} = onoise_spectrum[0]/inoise_spectrum[0]",
                  f"print gain_{name}",
                  "setplot next",
                  f"let output_{name} = onoise_total",
                  f"print output_{name}",
                  "destroy all"]
    lines += [".endc"]
    return "\n".join(lines)


def noise(setting, bottom, top):
    """Input-referred rms noise at the bottom and top taps, in V: output noise over the low-frequency gain."""
    log = run(setting, "noise", "Saarl model blocks: preamplifier noise at the end taps", noise_deck(setting, bottom, top))
    values = printed(log, ["gain_bottom", "output_bottom", "gain_top", "output_top"])
    result = []
    for name in ("bottom", "top"):
        gain, output = values[f"gain_{name}"], values[f"output_{name}"]
        if gain <= 1 or output <= 0:
            raise SimulationError(f"noise at the {name} tap: gain {gain:.4g}, output {output:.4g} V")
        result.append(output / gain)
    return tuple(result)
