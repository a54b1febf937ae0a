"""Model figures at one corner and sample, with every parameter from block simulations of that run."""

import sys

import numpy as np

from saarl import blocks, model, wave


def parameters(setting):
    """The slices as the model sees them, and the decision-time figures behind their metastable windows."""
    search = blocks.search(setting)
    bottom, top = blocks.noise(setting, search.taps[0], search.taps[-1])
    noise = np.interp(np.arange(model.SLICES), [0, model.SLICES - 1], [bottom, top])

    # Every search step is a decision at a known overdrive, once the trip point is known.
    fits = [model.fit_decision(search.levels[:, k] - search.offsets[k], search.times[:, k]) for k in range(model.SLICES)]
    windows = np.array([model.metastable_window(t0, tau, search.evaluate) for t0, tau in fits])
    slices = model.Slices(taps=search.taps, offsets=search.offsets, noise=noise, metastable=windows)
    return slices, dict(fits=fits, evaluate=search.evaluate, noise=(bottom, top))


def figures(slices, details, setting):
    """Printed figures in order, and a table of the slices."""
    rng = np.random.default_rng(setting.seed)
    codes = model.convert(model.sine(setting.vrefn, setting.vrefp), slices, rng)
    sndr = model.sndr_db(codes)
    dnl, inl = model.linearity(model.static_transitions(slices, setting.vrefn, setting.vrefp))
    taus = [tau for _, tau in details["fits"]]
    values = [
        ("sndr_db", sndr),
        ("enob", model.enob(sndr)),
        ("dnl_lsb", float(np.max(np.abs(dnl)))),
        ("inl_lsb", float(np.max(np.abs(inl)))),
        ("noise_uv", 1e6 * max(details["noise"])),
        ("offset_rms_mv", 1e3 * float(np.sqrt(np.mean(slices.offsets ** 2)))),
        ("tau_ps", 1e12 * max(taus)),
        ("evaluate_ns", 1e9 * details["evaluate"]),
    ]
    table = ["slice  tap (mV)  offset (mV)  noise (uV)  t0 (ns)  tau (ps)  window (V)"]
    for k in range(model.SLICES):
        t0, tau = details["fits"][k]
        table.append(f"{k + 1:5d}  {1e3 * slices.taps[k]:8.3f}  {1e3 * slices.offsets[k]:11.4f}  "
                     f"{1e6 * slices.noise[k]:10.1f}  {1e9 * t0:7.3f}  {1e12 * tau:8.1f}  {slices.metastable[k]:10.3g}")
    return values, table, codes


def write_curves(setting, details, codes):
    """overdrive.csv and spectrum.csv in the run folder, for the datasheet's plots."""
    # DECISION TIME
    # The slowest slice's fit, from CLKS rising to the losing output at mid-supply.
    slowest = max(details["fits"], key=lambda fit: fit[0] + fit[1] * np.log(model.V_REFERENCE / 0.5e-3))
    t0, tau = slowest
    overdrive = np.geomspace(0.1e-3, 100e-3, 31)
    time = t0 + tau * np.log(model.V_REFERENCE / overdrive)
    rows = [f"{1e3 * v:.6g},{1e9 * t:.6g}" for v, t in zip(overdrive, time)]
    (setting.folder / "overdrive.csv").write_text("overdrive_mv,decision_time_ns\n" + "\n".join(rows) + "\n")

    # SPECTRUM
    # A sine of 2^N codes peak to peak is 0 dBFS. Empty bins are floored at -200 dBFS.
    codes = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:(codes.size + 1) // 2] *= 2
    full_scale = 2 * (codes.size * model.CODES / 4) ** 2
    dbfs = 10 * np.log10(np.maximum(power / full_scale, 1e-20))
    frequency = np.arange(power.size) * setting.fclk / codes.size
    rows = [f"{f / 1e6:.6g},{p:.6g}" for f, p in zip(frequency, dbfs)]
    (setting.folder / "spectrum.csv").write_text("frequency_mhz,power_dbfs\n" + "\n".join(rows) + "\n")


def main():
    try:
        setting = blocks.Setting.from_environment()
        slices, details = parameters(setting)
        values, table, codes = figures(slices, details, setting)
        write_curves(setting, details, codes)
    except (blocks.SimulationError, model.ModelError, wave.WaveformError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for line in table:
        print(line)
    print("The noise is an estimate from .noise of the preamplifier, because ngspice has no periodic noise analysis.")
    for name, value in values:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
