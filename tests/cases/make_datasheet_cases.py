"""Writes the run folder tests/cases/datasheet_run that tests/test_plot_datasheet.py reads."""

from pathlib import Path

HERE = Path(__file__).resolve().parent
RUN = HERE / "datasheet_run"

# OFFSET SAMPLES
# None leaves the line out, as the bench does when its search ends at a bound.
OFFSETS = {
    "tt": {"bottom": [1.0, 2.0, 3.0], "top": [-4.0, 0.0, 4.0]},
    "ss_cold": {"bottom": [-2.5, 0.5, 3.5], "top": [5.0, None, 7.0]},
}
FAST_CLOCK_OFFSET = 15.0    # in a tt run at 300 MS/s, which must not be read as tt

# DECISION RUNS
DECISIONS = {
    ("tt", "0.825"): {"decision_time_ns": 0.7, "recovery_time_ns": 0.8},
    ("tt", "1.175"): {"decision_time_ns": 0.75, "recovery_time_ns": 0.85},
    ("ss_cold", "0.825"): {"decision_time_ns": 1.1, "recovery_time_ns": None},
    ("ss_cold", "1.175"): {"decision_time_ns": 1.0, "recovery_time_ns": 1.3},
}
VIN_ERROR_MV = 1.3

# MODEL CURVES
OVERDRIVE = [(10.0, 0.5), (0.5, 1.4), (2.0, 0.9)]
SPECTRUM = [(0.0, -80.0), (10.01, -1.0), (20.02, -60.0), (125.0, -75.0)]


def meas(name, value):
    return f"{name:<20}=  {value:.6e}"


def printed(name, value):
    return f"{name} = {value:.10e}"


def offset_log(bottom, top, steps=8):
    lines = ["Circuit: * run at tt, 1.8 v, 27 c", "", "Node                                   Voltage",
             "outpb                                      1.8", "outpt                                      1.8"]
    for _ in range(steps):
        lines += [meas("supply", 1.8), meas("trise", 2.255795e-09), meas("outb", 1.8), meas("outt", 0.0)]
    for name, value in (("offset_bottom_mv", bottom), ("offset_top_mv", top)):
        if value is not None:
            lines.append(printed(name, value))
    lines.append("Note: Simulation executed from .control section ")
    return "\n".join(lines) + "\n"


def decision_log(decision, recovery):
    lines = [meas("supply", 1.8), meas("edgerise", 2.0518e-09), "winner              =  1.796267e+00 from=  2.05e-09 to=  4.05e-09"]
    if recovery is None:
        lines.append("Error: measure  loser  when(WHEN) : out of interval")
    lines += [printed("vin_error_mv", VIN_ERROR_MV), printed("preamp_held_mv", 7.0)]
    if decision is not None:
        lines.append(printed("decision_time_ns", decision))
    if recovery is not None:
        lines.append(printed("recovery_time_ns", recovery))
    lines.append("Note: Simulation executed from .control section ")
    return "\n".join(lines) + "\n"


def files():
    """{path under datasheet_run: text}."""
    texts = {}
    for corner, taps in OFFSETS.items():
        for n, (bottom, top) in enumerate(zip(taps["bottom"], taps["top"]), 1):
            texts[f"spec/offset/{corner}_sample_{n}/run.log"] = offset_log(bottom, top)
    texts["spec/offset/tt_fclk_300000000.0_sample_1/run.log"] = offset_log(FAST_CLOCK_OFFSET, FAST_CLOCK_OFFSET)

    for (corner, vcm), times in DECISIONS.items():
        texts[f"spec/decision/{corner}_vcm_{vcm}/run.log"] = decision_log(times["decision_time_ns"],
                                                                        times["recovery_time_ns"])
    texts["spec/decision/tt_fclk_300000000.0_vcm_0.825/run.log"] = decision_log(None, None)

    texts["spec/model/tt_sample_1/overdrive.csv"] = "overdrive_mv,decision_time_ns\n" + "".join(
        f"{a},{b}\n" for a, b in OVERDRIVE)
    texts["spec/model/tt_sample_1/spectrum.csv"] = "frequency_mhz,power_dbfs\n" + "".join(
        f"{a},{b}\n" for a, b in SPECTRUM)
    return texts


def main():
    for name, text in files().items():
        path = RUN / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


if __name__ == "__main__":
    main()
