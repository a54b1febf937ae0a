"""Datasheet plots, drawn from the folder of a signoff run."""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from saarl import converter, plot_ramp  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SAMPLES = 30                # mismatch samples of the offset rows
SEARCH_STEPS = 8            # trip-point search of the offset bench
SEARCH_RANGE_MV = 32
DECISION_LIMIT_NS = 1.2
DECISION_STRETCH_NS = 0.8
SIZE = (6.0, 4.0)           # inches at 100 dpi
DPI = 100

FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)$")

# MODEL INPUTS
# The model bench writes two CSV files into its own run folder (spec/model/RUN/). Each has the header
# line below and then one row of two plain numbers per point, with no blank or comment lines.
#   overdrive.csv  overdrive_mv,decision_time_ns
#       Input overdrive of the slice (mV, above 0, magnitude of either sign) and the decision time that
#       the model uses for it (ns, from CLKS to the latch output at mid-supply). Rows in any
#       order, at least two. A point that does not decide within the evaluate phase keeps its modelled
#       time, which is then longer than half a period.
#   spectrum.csv   frequency_mhz,power_dbfs
#       Output spectrum of the model's record, one row per FFT bin from DC to half the sample rate in
#       rising frequency, power in dB relative to a full-scale sine.
OVERDRIVE_FILE = "overdrive.csv"
OVERDRIVE_COLUMNS = ["overdrive_mv", "decision_time_ns"]
SPECTRUM_FILE = "spectrum.csv"
SPECTRUM_COLUMNS = ["frequency_mhz", "power_dbfs"]


class PlotInputError(ValueError):
    """An input of a plot that is missing, cut short or not in the expected form."""


# READERS

def read_log(path, names):
    """Every value that the run log prints as 'name = number', as {name: [values in order]}."""
    path = Path(path)
    if not path.is_file():
        raise PlotInputError(f"{path}: no such file")
    values = {name: [] for name in names}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].split("=")[0] not in values:
            continue
        match = FIGURE_LINE.match(line.strip())
        value = None
        if match and match.group(1) == words[0].split("=")[0]:
            try:
                value = float(match.group(2))
            except ValueError:
                pass
        if value is None or not math.isfinite(value):
            raise PlotInputError(f"{path}, line {number}: not a line 'name = number': {line.strip()!r}")
        values[match.group(1)].append(value)
    return values


def single(values, name, path):
    """The one value printed under name, or None when the run printed none."""
    if len(values[name]) > 1:
        raise PlotInputError(f"{path}: {name} is printed {len(values[name])} times")
    return values[name][0] if values[name] else None


def run_folders(runs, corner, suffix):
    """{key: folder} of the runs under runs named CORNER_SUFFIXKEY, such as tt_sample_3 or tt_vcm_0.825."""
    if not runs.is_dir():
        raise PlotInputError(f"{runs}: no such folder")
    pattern = re.compile(rf"^{re.escape(corner)}_{suffix}_([0-9.]+)$")
    found = {}
    for folder in runs.iterdir():
        match = pattern.match(folder.name)
        if match and folder.is_dir():
            found[match.group(1)] = folder
    return found


def transfer_samples(folder):
    """(VIN at each ramp edge, its code) of the converter bench at tt, 250 MS/s."""
    return converter.ramp_samples(Path(folder) / "spec" / "converter" / "tt" / converter.FILE_NAME)


def offset_samples(folder, corner, samples=SAMPLES):
    """Offsets in mV of one corner at 250 MS/s as {"bottom": [...], "top": [...]}, in sample order.

    A None stands for a search that ended at a bound of its range, where the bench prints no value.
    """
    runs = Path(folder) / "spec" / "offset"
    found = run_folders(runs, corner, "sample")
    expected = [str(n) for n in range(1, samples + 1)]
    missing = [n for n in expected if n not in found]
    if missing:
        raise PlotInputError(f"{runs}: no run of sample {', '.join(missing)} at {corner}")
    extra = sorted(set(found) - set(expected), key=float)
    if extra:
        raise PlotInputError(f"{runs}: {corner} has samples {', '.join(extra)} beyond the {samples} asked for")

    offsets = {"bottom": [], "top": []}
    for n in expected:
        path = found[n] / "run.log"
        values = read_log(path, ["outb", "outt", "offset_bottom_mv", "offset_top_mv"])
        steps = min(len(values["outb"]), len(values["outt"]))
        if steps != SEARCH_STEPS or len(values["outb"]) != len(values["outt"]):
            raise PlotInputError(f"{path}: {len(values['outb'])} and {len(values['outt'])} search steps measured, "
                                 f"not {SEARCH_STEPS} each; the search did not finish")
        for tap in offsets:
            value = single(values, f"offset_{tap}_mv", path)
            if value is not None and abs(value) >= SEARCH_RANGE_MV:
                raise PlotInputError(f"{path}: offset_{tap}_mv = {value:g} lies outside the search range")
            offsets[tap].append(value)
    return offsets


def sigma(values):
    """Sample standard deviation of the values found, None with fewer than two."""
    found = [value for value in values if value is not None]
    return float(np.std(found, ddof=1)) if len(found) > 1 else None


def decision_runs(folder, corners=CORNERS):
    """{(corner, vcm): {"decision_time_ns", "recovery_time_ns"}} at 250 MS/s.

    A time is None where the run printed none (a wrong or missing decision in one of its cycles).
    """
    runs = Path(folder) / "spec" / "decision"
    times = {}
    for corner in corners:
        found = run_folders(runs, corner, "vcm")
        if not found:
            raise PlotInputError(f"{runs}: no decision run at {corner}")
        for vcm in sorted(found, key=float):
            path = found[vcm] / "run.log"
            values = read_log(path, ["decision_time_ns", "recovery_time_ns", "vin_error_mv"])
            if single(values, "vin_error_mv", path) is None:
                raise PlotInputError(f"{path}: no vin_error_mv line; the run did not finish")
            times[corner, vcm] = {name: single(values, name, path) for name in ("decision_time_ns", "recovery_time_ns")}
    return times


def read_columns(path, columns):
    """The two columns of a model CSV file as numpy arrays, checked against its header."""
    path = Path(path)
    if not path.is_file():
        raise PlotInputError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or [word.strip() for word in lines[0].split(",")] != columns:
        raise PlotInputError(f"{path}: the first line must be the header {','.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            row = []
        if len(row) != len(columns) or not all(math.isfinite(value) for value in row):
            raise PlotInputError(f"{path}, line {number}: not {len(columns)} numbers: {line!r}")
        rows.append(row)
    if len(rows) < 2:
        raise PlotInputError(f"{path}: {len(rows)} rows, fewer than two")
    table = np.array(rows)
    return table[:, 0], table[:, 1]


def overdrive_curve(path):
    """(overdrive in mV, decision time in ns) of the model, sorted by overdrive."""
    overdrive, time = read_columns(path, OVERDRIVE_COLUMNS)
    if np.any(overdrive <= 0):
        raise PlotInputError(f"{path}: an overdrive is not above 0 mV")
    if np.any(time <= 0):
        raise PlotInputError(f"{path}: a decision time is not above 0 ns")
    order = np.argsort(overdrive)
    return overdrive[order], time[order]


def spectrum(path):
    """(frequency in MHz, power in dBFS) of the model's output spectrum."""
    frequency, power = read_columns(path, SPECTRUM_COLUMNS)
    if frequency[0] < 0 or np.any(np.diff(frequency) <= 0):
        raise PlotInputError(f"{path}: the frequencies must start at 0 or above and rise row by row")
    return frequency, power


# PLOTS

def new_figure(title):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=9)
    return figure, axes


def save(figure, png):
    figure.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)
    plt.close(figure)


def draw_transfer(data, png):
    vin, codes = data
    figure, axes = new_figure("Transfer curve, 128-cycle ramp, tt, 250 MS/s")
    plot_ramp.draw(axes, vin, codes)
    save(figure, png)


def draw_offset(data, png):
    figure, panels = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, sharey=True)
    bins = np.arange(-SEARCH_RANGE_MV, SEARCH_RANGE_MV + 1, 4)
    for axes, tap, level in zip(panels, ("bottom", "top"), ("0.825 V", "1.175 V")):
        tallest = 0
        for corner, offsets in data.items():
            found = [value for value in offsets[tap] if value is not None]
            deviation = sigma(offsets[tap])
            label = corner if deviation is None else f"{corner}  {deviation:.2f}"
            if len(found) < len(offsets[tap]):
                label += f"  ({len(offsets[tap]) - len(found)} without trip point)"
            counts, _, _ = axes.hist(found, bins=bins, histtype="step", linewidth=1.0, label=label)
            tallest = max(tallest, counts.max(initial=0))
        axes.set_title(f"{tap} tap ({level})", fontsize=9)
        axes.set_xlabel("input-referred offset (mV)")
        axes.set_ylim(0, 1.7 * tallest + 1)
        axes.grid(True, linewidth=0.3)
        axes.legend(title="sigma (mV)", fontsize=7, title_fontsize=7, loc="upper left")
    panels[0].set_ylabel("samples")
    samples = max(len(offsets["bottom"]) for offsets in data.values())
    figure.suptitle(f"Offset, {samples} mismatch samples a corner, 250 MS/s", fontsize=9)
    save(figure, png)


def draw_decision(data, png):
    corners = list(dict.fromkeys(corner for corner, _ in data))
    vcms = sorted({vcm for _, vcm in data}, key=float)
    figure, axes = new_figure("Decision at 2 mV and after full scale, 250 MS/s")
    spread = 0.3 / max(len(vcms), 1)
    longest = max([time for times in data.values() for time in times.values() if time is not None], default=0)
    top = 1.15 * max(DECISION_LIMIT_NS, longest)
    for index, vcm in enumerate(vcms):
        for name, label, fill in (("decision_time_ns", "decision", True), ("recovery_time_ns", "recovery", False)):
            x = np.arange(len(corners)) + (index - (len(vcms) - 1) / 2) * spread + (0.05 if not fill else -0.05)
            y = [data.get((corner, vcm), {}).get(name) for corner in corners]
            shown = [(xi, yi) for xi, yi in zip(x, y) if yi is not None]
            marker = "os^v"[index % 4]
            axes.plot([p[0] for p in shown], [p[1] for p in shown], linestyle="none", marker=marker,
                      color=f"C{index}", markerfacecolor=f"C{index}" if fill else "none",
                      label=f"{label}, vcm {vcm} V")
            for xi, yi in zip(x, y):
                if yi is None:
                    axes.plot(xi, top * 0.97, marker="x", color="tab:red")
                    axes.annotate("none", (xi, top * 0.97), textcoords="offset points", xytext=(0, -12),
                                  ha="center", fontsize=7, color="tab:red")
    axes.axhline(DECISION_LIMIT_NS, color="tab:red", linewidth=0.8, label=f"limit {DECISION_LIMIT_NS} ns")
    axes.axhline(DECISION_STRETCH_NS, color="0.5", linewidth=0.8, linestyle="--",
                 label=f"stretch {DECISION_STRETCH_NS} ns")
    axes.set_xticks(range(len(corners)), corners)
    axes.set_ylim(0, top)
    axes.set_ylabel("time from the CLK pin (ns)")
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower right")
    save(figure, png)


def draw_overdrive(data, png):
    overdrive, time = data
    figure, axes = new_figure("Decision time against overdrive, model")
    axes.semilogx(overdrive, time, marker=".", color="tab:blue")
    axes.axhline(DECISION_LIMIT_NS, color="tab:red", linewidth=0.8)
    axes.axvline(2.0, color="0.5", linewidth=0.8, linestyle="--")
    axes.set_xlabel("input overdrive (mV)")
    axes.set_ylabel("decision time from CLKS (ns)")
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, png)


def draw_spectrum(data, png):
    frequency, power = data
    figure, axes = new_figure("Output spectrum, model")
    # Bins that a coherent record leaves empty sit on the model's floor, far below the view.
    floor = -100.0
    axes.vlines(frequency, floor, np.maximum(power, floor), color="tab:blue", linewidth=0.8)
    axes.set_ylim(floor, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBFS)")
    axes.grid(True, linewidth=0.3)
    save(figure, png)


# SUMMARY

def number(value, digits=3):
    return "none" if value is None else f"{value:.{digits}f}"


def describe_transfer(data):
    vin, codes = data
    return [f"transfer: {len(codes)} conversions from {vin.min():.4f} to {vin.max():.4f} V, "
            f"codes {codes.min()} to {codes.max()}"]


def describe_offset(data):
    lines = []
    for corner, offsets in data.items():
        parts = []
        for tap, values in offsets.items():
            found = [value for value in values if value is not None]
            mean = sum(found) / len(found) if found else None
            parts.append(f"{tap} sigma {number(sigma(values))} mV, mean {number(mean)} mV, "
                         f"{len(found)} of {len(values)} found")
            absent = [str(n + 1) for n, value in enumerate(values) if value is None]
            if absent:
                parts[-1] += f" (none in sample {', '.join(absent)})"
        lines.append(f"offset {corner}: " + "; ".join(parts))
    return lines


def describe_decision(data):
    return [f"decision {corner} vcm {vcm}: " + ", ".join(f"{name} {number(value)}" for name, value in times.items())
            for (corner, vcm), times in data.items()]


def describe_curve(name):
    return lambda data: [f"{name}: {len(data[0])} points from {data[0].min():g} to {data[0].max():g}"]


# name: (reader of the run folder, drawer, describer, file name)
PLOTS = {
    "transfer": (lambda options: transfer_samples(options.folder), draw_transfer, describe_transfer,
                 "datasheet_transfer_tt.png"),
    "offset": (lambda options: {corner: offset_samples(options.folder, corner, options.samples)
                                for corner in options.corners}, draw_offset, describe_offset,
               "datasheet_offset.png"),
    "decision": (lambda options: decision_runs(options.folder, options.corners), draw_decision, describe_decision,
                 "datasheet_decision.png"),
    "overdrive": (lambda options: overdrive_curve(options.folder / "spec" / "model" / options.model_run
                                                  / OVERDRIVE_FILE),
                  draw_overdrive, describe_curve("overdrive"), "datasheet_overdrive.png"),
    "spectrum": (lambda options: spectrum(options.folder / "spec" / "model" / options.model_run / SPECTRUM_FILE),
                 draw_spectrum, describe_curve("spectrum"), "datasheet_spectrum.png"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="signoff run folder, holding spec/")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--plots", nargs="+", choices=list(PLOTS), default=list(PLOTS))
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--model-run", default="tt_sample_1", help="folder of the model run under spec/model/")
    options = parser.parse_args(argv)

    # Every input is read before anything is drawn, so that a failure leaves no partial set.
    data = {}
    for name in options.plots:
        try:
            data[name] = PLOTS[name][0](options)
        except ValueError as error:
            print(f"plot_datasheet: {name}: {error}", file=sys.stderr)
            return 1

    for name, values in data.items():
        _, drawer, describer, file_name = PLOTS[name]
        for line in describer(values):
            print(line)
        drawer(values, options.out / file_name)
        print(f"wrote {options.out / file_name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
