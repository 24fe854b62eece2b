#!/usr/bin/env python3
# ============================================================================
# settle_time.py      Start-up settling with final levels held
# ============================================================================
"""The trace file holds, in wrdata's pairs of time and value, the columns of
TRACES below.  Each quantity settles when it last leaves its band around its
own final value, and that time counts only if every final level lies where
the codes and the supply put it: a node stuck at a wrong level would
otherwise count as settled at once."""

import argparse
import math
import os
import pathlib
import sys

TRACES = ("vdd", "index", "code", "gain", "ir", "sens", "vcm", "iop", "ion", "vam",
          "outp", "outn", "sink_dac", "sink_gm", "sink_amp")

BASE_CURRENT = 60e-9
FINE_STEP = 1.121
COARSE_STEP = 5.0
VREF = 0.55
LSB = 0.2 / 256
SINK = 1.0e-6

# Settling bands around each final value, and how far a final level may lie
# from its expected one
IR_BAND = 0.01
VCM_BAND = 5e-3
CMGM_BAND = 5e-3
VAM_BAND = LSB / 2
SINK_BAND = 0.01
IR_TOLERANCE = 0.20
VCM_TOLERANCE = 20e-3
CMGM_TOLERANCE = 20e-3
VAM_TOLERANCE = 3e-3
SINK_TOLERANCE = 0.15
OUTPUT_CM_TOLERANCE = 50e-3
OUTPUT_TOLERANCE = 0.15
OUTPUT_LINEAR = 0.8


class SettleError(Exception):
    pass


def read_traces(path, names=TRACES):
    """{name: [values]} and the time axis, from wrdata's time and value pairs."""
    times, columns = [], {name: [] for name in names}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(names):
                raise SettleError(f"{path}:{number}: expected {2 * len(names)} columns")
            try:
                values = [float(field) for field in fields]
            except ValueError as error:
                raise SettleError(f"{path}:{number}: {error}") from None
            if not all(math.isfinite(value) for value in values):
                raise SettleError(f"{path}:{number}: value is not finite")
            if any(values[2 * k] != values[0] for k in range(len(names))):
                raise SettleError(f"{path}:{number}: time columns differ")
            if times and values[0] <= times[-1]:
                raise SettleError(f"{path}:{number}: time does not rise")
            times.append(values[0])
            for k, name in enumerate(names):
                columns[name].append(values[2 * k + 1])
    if len(times) < 2:
        raise SettleError(f"{path}: fewer than two time points")
    return times, columns


def settle_time(times, values, band):
    """Last time the trace lies outside band around its final value."""
    final = values[-1]
    for k in range(len(values) - 1, -1, -1):
        if abs(values[k] - final) > band:
            return times[k]
    return times[0]


def index_current(index):
    """IR of a linear bias index, Ib·5^c·1.121^f."""
    if index != int(index) or not 0 <= index <= 59:
        raise SettleError(f"bias index {index} is outside 0 to 59")
    coarse = min(int(index) // 14, 2)
    return BASE_CURRENT * COARSE_STEP ** coarse * FINE_STEP ** (int(index) - 14 * coarse)


def level_faults(final):
    """Final levels that lie away from their expected values."""
    faults = []
    expected_ir = index_current(round(final["index"]))
    if abs(final["ir"] / expected_ir - 1) > IR_TOLERANCE:
        faults.append(f"IR {final['ir'] * 1e6:.4g} uA against {expected_ir * 1e6:.4g} uA")
    if abs(final["vcm"] - final["vdd"] / 2) > VCM_TOLERANCE:
        faults.append(f"vcm {final['vcm']:.4g} V against {final['vdd'] / 2:.4g} V")
    cmgm = (final["iop"] + final["ion"]) / 2 - final["vcm"]
    if abs(cmgm) > CMGM_TOLERANCE:
        faults.append(f"gm output common mode {cmgm * 1e3:.3g} mV from vcm")
    expected_vam = VREF + round(final["code"]) * LSB
    if abs(final["vam"] - expected_vam) > VAM_TOLERANCE:
        faults.append(f"vam {final['vam']:.5g} V against {expected_vam:.5g} V")
    for name in ("sink_dac", "sink_gm", "sink_amp"):
        if abs(final[name] / SINK - 1) > SINK_TOLERANCE:
            faults.append(f"{name} {final[name] * 1e6:.4g} uA against 1 uA")

    output_cm = (final["outp"] + final["outn"]) / 2
    if abs(output_cm - final["vcm"]) > OUTPUT_CM_TOLERANCE:
        faults.append(f"output common mode {output_cm:.4g} V against vcm {final['vcm']:.4g} V")
    differential = final["outp"] - final["outn"]
    expected = final["gain"] * final["input"]
    if abs(expected) < OUTPUT_LINEAR:
        if abs(differential - expected) > OUTPUT_TOLERANCE * abs(expected) + 20e-3:
            faults.append(f"output {differential:.4g} V against {expected:.4g} V")
    elif differential * expected <= 0 or abs(differential) < OUTPUT_LINEAR / 2:
        faults.append(f"output {differential:.4g} V does not follow an input of {final['input'] * 1e3:.4g} mV")
    return faults


def analyse(times, columns, release):
    """Settling times after release, in s, and the faults of the final levels."""
    if not times[0] <= release < times[-1]:
        raise SettleError(f"release at {release:g} s lies outside the run")
    final = {name: values[-1] for name, values in columns.items()}
    final["input"] = final["sens"] - final["vam"]
    cmgm = [(p + n) / 2 - v for p, n, v in zip(columns["iop"], columns["ion"], columns["vcm"])]
    quantities = {
        "bias": settle_time(times, columns["ir"], IR_BAND * abs(final["ir"])),
        "cmamp": settle_time(times, columns["vcm"], VCM_BAND),
        "cmgm": settle_time(times, cmgm, CMGM_BAND),
        "dac": settle_time(times, columns["vam"], VAM_BAND),
        "sinks": max(settle_time(times, columns[name], SINK_BAND * abs(final[name]))
                     for name in ("sink_dac", "sink_gm", "sink_amp")),
    }
    settled = {name: max(time - release, 0.0) for name, time in quantities.items()}
    return settled, level_faults(final)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("traces", nargs="?", default="startup_traces.data")
    parser.add_argument("--release", type=float, required=True, help="pd release time in s")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)

    try:
        times, columns = read_traces(pathlib.Path(args.dir) / args.traces)
        settled, faults = analyse(times, columns, args.release)
    except (OSError, SettleError) as error:
        print(f"settle_time: {error}", file=sys.stderr)
        return 1

    final = {name: values[-1] for name, values in columns.items()}
    for name, value in settled.items():
        print(f"{name}_us = {value * 1e6:.3f}")
    print(f"ir_ua = {final['ir'] * 1e6:.4f}")
    print(f"vcm_v = {final['vcm']:.4f}")
    print(f"vam_v = {final['vam']:.5f}")
    print(f"output_v = {final['outp'] - final['outn']:.4f}")
    print(f"level_faults = {len(faults)}")
    for fault in faults:
        print(f"# final level off: {fault}")
    if faults:
        print("settle_time: a final level is off, so no settling time is given", file=sys.stderr)
        return 1
    print(f"settle_us = {max(settled.values()) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
