#!/usr/bin/env python3
# ============================================================================
# bias_margin.py      Bias-window margin over the Rb range
# ============================================================================
"""The sweep file holds, for every bias index, the sensor current with sens
forced to the two window edges.  Between the edges the current is taken as a
straight line in V, so the sensor settles where V = I(V)·Rb."""

import argparse
import math
import os
import pathlib
import sys

WINDOW = (0.58, 0.72)
RB_RANGE = (60e3, 10e6)
RB_POINTS = 4001


class MarginError(Exception):
    pass


def read_sweep(path, window=WINDOW):
    """Rows of wrdata: vsens, current, vsens, index.  Returns {index: (ilow, ihigh)}."""
    table = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 4:
                raise MarginError(f"{path}:{number}: expected four columns")
            try:
                vsens, current, _, index = (float(field) for field in fields)
            except ValueError as error:
                raise MarginError(f"{path}:{number}: {error}") from None
            if not (math.isfinite(current) and math.isfinite(index)):
                raise MarginError(f"{path}:{number}: value is not finite")
            code = int(round(index))
            if abs(vsens - window[0]) < 1e-6:
                edge = 0
            elif abs(vsens - window[1]) < 1e-6:
                edge = 1
            else:
                raise MarginError(f"{path}:{number}: sens {vsens} is not a window edge")
            pair = table.setdefault(code, [None, None])
            if pair[edge] is not None:
                raise MarginError(f"{path}:{number}: index {code} repeated")
            pair[edge] = current
    if not table:
        raise MarginError(f"{path}: no rows")
    for code, pair in table.items():
        if None in pair:
            raise MarginError(f"{path}: index {code} lacks a window edge")
        if pair[0] <= 0 or pair[1] <= 0:
            raise MarginError(f"{path}: index {code} current is not positive")
    return {code: tuple(pair) for code, pair in table.items()}


def settled_voltage(ilow, ihigh, rb, window=WINDOW):
    slope = (ihigh - ilow) / (window[1] - window[0])
    offset = ilow - slope * window[0]
    if slope * rb >= 1:
        raise MarginError("sensor line does not cross the current curve")
    return offset * rb / (1 - slope * rb)


def best_distance(table, rb, window=WINDOW):
    best, best_code = -math.inf, None
    for code, (ilow, ihigh) in table.items():
        voltage = settled_voltage(ilow, ihigh, rb, window)
        distance = min(voltage - window[0], window[1] - voltage)
        if distance > best:
            best, best_code = distance, code
    return best, best_code


def margin(table, rb_range=RB_RANGE, points=RB_POINTS, window=WINDOW):
    """Worst over Rb of the best index's distance inside the window, in V.

    A log grid finds the worst region, and three finer grids around the worst
    point close in on the kink where two indices are equally far inside."""
    low, high = rb_range
    worst = (math.inf, None, None)
    for _ in range(4):
        ratio = (high / low) ** (1 / (points - 1)) if high > low else 1.0
        grid = [low * ratio ** step for step in range(points)]
        for rb in grid:
            distance, code = best_distance(table, rb, window)
            if distance < worst[0]:
                worst = (distance, rb, code)
        if high <= low:
            break
        low = max(rb_range[0], worst[1] / ratio)
        high = min(rb_range[1], worst[1] * ratio)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("sweep", nargs="?", default="biaswin_sweep.data")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--codes", type=int, default=60, help="indices the sweep must hold")
    args = parser.parse_args(argv)

    try:
        table = read_sweep(pathlib.Path(args.dir) / args.sweep)
        if sorted(table) != list(range(args.codes)):
            raise MarginError(f"sweep holds indices {min(table)}..{max(table)} "
                              f"({len(table)}), expected 0..{args.codes - 1}")
        worst, worst_rb, worst_code = margin(table)
    except (OSError, MarginError) as error:
        print(f"bias_margin: {error}", file=sys.stderr)
        return 1

    steps = [table[code + 1][0] / table[code][0] for code in range(args.codes - 1)]
    print(f"margin_mv = {worst * 1e3:.3f}")
    print(f"worst_rb_kohm = {worst_rb / 1e3:.2f}")
    print(f"worst_index = {worst_code}")
    print(f"step_max = {max(steps):.4f}")
    print(f"step_min = {min(steps):.4f}")
    print(f"ir0_na = {sum(table[0]) / 2 * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
