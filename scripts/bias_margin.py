#!/usr/bin/env python3
# ============================================================================
# bias_margin.py      Bias-window margin over the Rb range
# ============================================================================
"""The sample file holds, for every bias index, the sensor current with sens
forced to the two window edges, each sampled twice 5 us apart at the end of
its stretch of one transient, and the top index of each group once more at
0.83 V.  Between the edges the current is taken as a straight line in V, so
the sensor settles where V = I(V)·Rb."""

import argparse
import math
import os
import pathlib
import sys

WINDOW = (0.58, 0.72)
HEADROOM_V = 0.83
TOP_INDICES = (13, 27, 43, 59)
RB_RANGE = (60e3, 10e6)
RB_POINTS = 4001
SETTLE_TOLERANCE = 2e-4
EDGE_TOLERANCE = 1e-3


class MarginError(Exception):
    pass


def read_samples(path, window=WINDOW, headroom=HEADROOM_V, tolerance=SETTLE_TOLERANCE):
    """Rows of index, vsens, early and final current.

    Returns the window table {index: (ilow, ihigh)}, the headroom currents
    {index: current} and the worst relative change between the two samples."""
    table, extra, worst = {}, {}, 0.0
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            if len(fields) != 4:
                raise MarginError(f"{path}:{number}: expected four columns")
            try:
                index, vsens, early, final = (float(field) for field in fields)
            except ValueError as error:
                raise MarginError(f"{path}:{number}: {error}") from None
            if not all(math.isfinite(value) for value in (index, vsens, early, final)):
                raise MarginError(f"{path}:{number}: value is not finite")
            code = int(round(index))
            if abs(index - code) > 1e-3 or code < 0:
                raise MarginError(f"{path}:{number}: index {index} is not a code")
            if early <= 0 or final <= 0:
                raise MarginError(f"{path}:{number}: current is not positive")
            change = abs(final - early) / final
            if change > tolerance:
                raise MarginError(f"{path}:{number}: index {code} at {vsens:g} V has not "
                                  f"settled ({change * 1e6:.0f} ppm in 5 us)")
            worst = max(worst, change)

            if abs(vsens - headroom) < EDGE_TOLERANCE:
                if code in extra:
                    raise MarginError(f"{path}:{number}: index {code} repeated at {headroom} V")
                extra[code] = final
                continue
            for edge, level in enumerate(window):
                if abs(vsens - level) < EDGE_TOLERANCE:
                    break
            else:
                raise MarginError(f"{path}:{number}: sens {vsens} is not a window edge")
            pair = table.setdefault(code, [None, None])
            if pair[edge] is not None:
                raise MarginError(f"{path}:{number}: index {code} repeated")
            pair[edge] = final
    if not table:
        raise MarginError(f"{path}: no rows")
    for code, pair in table.items():
        if None in pair:
            raise MarginError(f"{path}: index {code} lacks a window edge")
    return {code: tuple(pair) for code, pair in table.items()}, extra, worst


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


def droop_pct(table, extra, tops=TOP_INDICES):
    """Largest fall of the current from 0.72 V to the headroom level, in %."""
    missing = [code for code in tops if code not in extra or code not in table]
    if missing:
        raise MarginError(f"no headroom sample for index {', '.join(map(str, missing))}")
    return max((1 - extra[code] / table[code][1]) * 100 for code in tops)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("samples", nargs="?", default="biaswin_samples.data")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--codes", type=int, default=60, help="indices the run must hold")
    parser.add_argument("--tops", default=",".join(map(str, TOP_INDICES)),
                        help="indices held again at the headroom level")
    args = parser.parse_args(argv)

    try:
        tops = tuple(int(code) for code in args.tops.split(",")) if args.tops else ()
        table, extra, settle = read_samples(pathlib.Path(args.dir) / args.samples)
        if sorted(table) != list(range(args.codes)):
            raise MarginError(f"run holds indices {min(table)}..{max(table)} "
                              f"({len(table)}), expected 0..{args.codes - 1}")
        if sorted(extra) != sorted(tops):
            raise MarginError(f"headroom samples at {sorted(extra)}, expected {sorted(tops)}")
        worst, worst_rb, worst_code = margin(table)
        droop = droop_pct(table, extra, tops) if tops else None
    except (OSError, ValueError, MarginError) as error:
        print(f"bias_margin: {error}", file=sys.stderr)
        return 1

    steps = [table[code + 1][edge] / table[code][edge]
             for code in range(args.codes - 1) for edge in (0, 1)]
    print(f"margin_mv = {worst * 1e3:.3f}")
    print(f"worst_rb_kohm = {worst_rb / 1e3:.2f}")
    print(f"worst_index = {worst_code}")
    print(f"step_max = {max(steps):.4f}")
    print(f"step_min = {min(steps):.4f}")
    print(f"ir0_na = {sum(table[0]) / 2 * 1e9:.2f}")
    print(f"settle_ppm = {settle * 1e6:.1f}")
    if droop is not None:
        print(f"droop_pct = {droop:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
