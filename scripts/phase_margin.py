#!/usr/bin/env python3
# ============================================================================
# phase_margin.py     Phase margin from loop-gain sweeps
# ============================================================================
"""Each loop-gain file holds the columns frequency, real and imaginary part of
T(f), written by ngspice's wrdata.  T is taken with the sign that makes it
positive at low frequency in a negative-feedback loop."""

import argparse
import cmath
import math
import os
import pathlib
import sys


class LoopError(Exception):
    pass


class ShapeError(LoopError):
    """The sweep was read, but no phase margin can be taken from it."""


def read_loop(path):
    points = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) not in (3, 4):
                raise LoopError(f"{path}:{number}: expected frequency, real, imaginary")
            try:
                values = [float(field) for field in fields]
            except ValueError as error:
                raise LoopError(f"{path}:{number}: {error}") from None
            if len(values) == 4:
                # wrdata repeats the scale before the imaginary part
                if values[2] != values[0]:
                    raise LoopError(f"{path}:{number}: scale columns differ")
                values = [values[0], values[1], values[3]]
            frequency, real, imaginary = values
            if not all(math.isfinite(value) for value in values):
                raise LoopError(f"{path}:{number}: value is not finite")
            points.append((frequency, complex(real, imaginary)))
    if len(points) < 3:
        raise LoopError(f"{path}: fewer than three points")
    frequencies = [point[0] for point in points]
    if any(low >= high for low, high in zip(frequencies, frequencies[1:])):
        raise LoopError(f"{path}: frequencies do not rise")
    return points


def wrapped(degrees):
    """An angle in degrees brought into (-180, 180]."""
    value = (degrees + 180.0) % 360.0 - 180.0
    return 180.0 if value == -180.0 else value


def phase_margin(points):
    """Worst phase margin in degrees over every unity crossing of |T|.

    A loop whose gain dips below 1 and peaks above it again crosses unity
    more than once, and the last crossing can have the least margin, so
    every crossing counts. Returns the margin and its frequency."""
    first = points[0][1]
    if abs(first) <= 1:
        raise ShapeError("loop gain is below 1 at the lowest frequency")
    if first.real <= 0:
        raise ShapeError("loop gain is not positive at the lowest frequency (positive feedback or wrong sign)")

    phase = [cmath.phase(first)]
    for _, value in points[1:]:
        step = cmath.phase(value) - phase[-1]
        step -= 2 * math.pi * round(step / (2 * math.pi))
        phase.append(phase[-1] + step)

    crossings = []
    for index in range(1, len(points)):
        low, high = abs(points[index - 1][1]), abs(points[index][1])
        if (low > 1) != (high > 1):
            # interpolate on log magnitude against log frequency
            f_low, f_high = points[index - 1][0], points[index][0]
            share = math.log(low) / (math.log(low) - math.log(high))
            crossing_phase = phase[index - 1] + share * (phase[index] - phase[index - 1])
            crossing = math.exp(math.log(f_low) + share * (math.log(f_high) - math.log(f_low)))
            crossings.append((wrapped(180.0 + math.degrees(crossing_phase)), crossing))
    if not crossings:
        raise ShapeError("no unity-gain crossing in the sweep")
    return min(crossings)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("loops", nargs="+",
                        help="FIGURE=FILE[,FILE...]; the figure is the worst of its files")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)

    # A loop whose sweep cannot give a margin leaves its figure out, so that
    # its row fails as not measured while the other loops of the run still
    # print. A missing or garbled file fails the whole run.
    status = 0
    for item in args.loops:
        figure, _, files = item.partition("=")
        if not figure or not files:
            print(f"phase_margin: bad argument {item!r}", file=sys.stderr)
            return 2
        try:
            results = []
            for name in files.split(","):
                margin, crossing = phase_margin(read_loop(pathlib.Path(args.dir) / name))
                print(f"# {name}: {margin:.2f} deg at {crossing:.4g} Hz")
                results.append(margin)
            print(f"{figure} = {min(results):.3f}")
        except ShapeError as error:
            print(f"# {figure} not measured: {error}")
            print(f"phase_margin: {figure}: {error}", file=sys.stderr)
        except (OSError, LoopError) as error:
            print(f"phase_margin: {figure}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
