"""Code against input from a converter run, as a small PNG."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from saarl import converter  # noqa: E402

TAPS = 0.8 + 0.025 * np.arange(1, 16)


def draw(axes, vin, codes):
    """Codes against VIN with the ideal quantizer dashed behind them."""
    axes.step(vin, codes, where="post", color="tab:blue", label="transistors")
    ideal = np.searchsorted(TAPS, vin, side="right")
    axes.plot(vin, ideal, color="0.6", linewidth=0.8, linestyle="--", label="ideal")
    axes.set_xlabel("VIN sampled (V)")
    axes.set_ylabel("output code")
    axes.set_yticks(range(0, 16, 3))
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="run folder holding converter.dat")
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", default="Saarl ramp, schematic")
    options = parser.parse_args(argv)

    vin, codes = converter.ramp_samples(options.folder / "converter.dat")
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    draw(axes, vin, codes)
    axes.set_title(options.title, fontsize=9)
    figure.tight_layout()
    options.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(options.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
