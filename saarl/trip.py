"""Trip points of a slow input triangle and the hysteresis between them."""

import sys
from pathlib import Path

import numpy as np

from saarl import wave


class TripError(ValueError):
    """A triangle run whose output does not cross zero exactly once each way."""


def trip_points(time, vdiff, vout):
    """Input levels at which vout crosses zero while the input rises and while it falls.

    Returns (up, down) in volts. Each direction must hold exactly one crossing.
    """
    times = wave.crossings(time, vout, 0.0)
    if times.size == 0:
        raise TripError("the output never crosses zero")
    levels = wave.sample(time, vdiff, times)
    slope = np.gradient(vdiff, time)
    rising = wave.sample(time, slope, times) > 0
    up, down = levels[rising], levels[~rising]
    if up.size != 1 or down.size != 1:
        raise TripError(f"{up.size} crossings on the rising input and {down.size} on the falling one, not one each")
    return float(up[0]), float(down[0])


def hysteresis_mv(path):
    """Up trip minus down trip, in mV, from a wrdata file holding vdiff and vout."""
    data = wave.read(path, ["time", "vdiff", "vout"])
    up, down = trip_points(data["time"], data["vdiff"], data["vout"])
    return 1e3 * (up - down)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m saarl.trip RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        value = hysteresis_mv(Path(argv[1]) / "triangle.txt")
    except ValueError as error:
        print(f"saarl.trip: {error}", file=sys.stderr)
        return 1
    print(f"hysteresis_mv = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
