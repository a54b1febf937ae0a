"""Writes the triangle cases of tests/test_trip.py in the form of ngspice's wrdata."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
GAIN = 17.0
TRIP = 1e-3


def write(name, time, vdiff, vout):
    lines = [" time            vdiff           vout           "]
    lines += [f" {a:.8e} {b:.8e} {c:.8e} " for a, b, c in zip(time, vdiff, vout)]
    (HERE / name).write_text("\n".join(lines) + "\n")


def main():
    time = np.linspace(0, 4e-6, 401)
    first = time <= 2e-6
    triangle = np.where(first, -10e-3 + 20e-3 * time / 2e-6, 10e-3 - 20e-3 * (time - 2e-6) / 2e-6)

    # HYSTERETIC, UP TRIP +1 mV AND DOWN TRIP -1 mV
    write("triangle_hysteresis_2mv.txt", time, triangle,
          np.where(first, GAIN * (triangle - TRIP), GAIN * (triangle + TRIP)))
    write("triangle_falling_first.txt", time, -triangle,
          np.where(first, GAIN * (-triangle + TRIP), GAIN * (-triangle - TRIP)))

    # NO HYSTERESIS
    write("triangle_clean.txt", time, triangle, GAIN * triangle)

    # OUTPUT STUCK ABOVE ZERO
    write("triangle_no_crossing.txt", time, triangle, np.full_like(time, 0.2))

    # A VALUE THAT IS NOT A NUMBER
    write("triangle_garbled.txt", time, triangle, GAIN * triangle)
    text = (HERE / "triangle_garbled.txt").read_text().splitlines()
    text[120] = " 1.19000000e-06 -1.20000000e-03 garbled"
    (HERE / "triangle_garbled.txt").write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
