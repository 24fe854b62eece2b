#!/usr/bin/env python3
# ============================================================================
# noise_share.py      Input noise of chosen blocks from .noise
# ============================================================================
"""Reads the noise2 plot that ngspice prints with a summary (the
pts_per_summary argument of .noise): one "name = value" line per vector, where
inoise_total_DEVICE holds a device's input-referred rms noise over the band.
ngspice joins names with "_" in its own mode and with "." under ngbehavior=hsa.
The file's first line is "state_ok = 0 or 1" from the bench."""

import argparse
import math
import os
import pathlib
import re
import sys

TOTAL = "inoise_total"
LINE = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S+)\s*$")
TOLERANCE = 0.01


class ShareError(Exception):
    pass


def read_file(path):
    """The bench's state flag and the vectors that follow it."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise ShareError(f"{path}: empty")
    match = LINE.match(lines[0])
    if not match or match.group(1) != "state_ok" or match.group(2) not in ("0", "1"):
        raise ShareError(f"{path}:1: not 'state_ok = 0' or 'state_ok = 1'")
    state = match.group(2) == "1"

    values = {}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise ShareError(f"{path}:{number}: not a 'name = value' line")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ShareError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise ShareError(f"{path}:{number}: value is not finite")
        if name in values:
            raise ShareError(f"{path}:{number}: {name} appears twice")
        values[name] = value
    return state, values


def device_totals(values):
    """Each device's input noise, without its generators (".1overf", "_id")."""
    if TOTAL not in values:
        raise ShareError(f"no {TOTAL} in the file")
    devices = {}
    for name, value in values.items():
        if name != TOTAL and name.startswith(TOTAL) and name[len(TOTAL)] in "._":
            devices[name[len(TOTAL) + 1:]] = value
    if not devices:
        raise ShareError("no device contributions; was the summary argument given?")

    def is_generator(name):
        for cut in range(len(name)):
            if name[cut] in "._" and name[:cut] in devices:
                return True
        return False

    totals = {name: value for name, value in devices.items() if not is_generator(name)}
    if any(value < 0 for value in totals.values()):
        raise ShareError("negative device noise")
    return values[TOTAL], totals


def block_of(device):
    """Top-level instance of a device path such as m.xgm.xm1p.msky130_..."""
    parts = re.split(r"[.]", device)
    if len(parts) < 3:
        return None
    return parts[1]


def shares(values, blocks):
    total, totals = device_totals(values)
    summed = math.sqrt(sum(value * value for value in totals.values()))
    if total <= 0 or abs(summed / total - 1) > TOLERANCE:
        raise ShareError(f"devices add up to {summed:.4g} V, not the total {total:.4g} V")

    power = {block: 0.0 for block in blocks}
    found = {block: 0 for block in blocks}
    for device, value in totals.items():
        block = block_of(device)
        if block in power:
            power[block] += value * value
            found[block] += 1
    missing = [block for block in blocks if found[block] == 0]
    if missing:
        raise ShareError(f"no noisy device in {', '.join(missing)}")
    return total, {block: math.sqrt(power[block]) for block in blocks}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", required=True)
    parser.add_argument("--block", action="append", required=True,
                        help="top-level instance whose devices count, such as xgm")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)

    path = pathlib.Path(args.dir) / args.file
    try:
        state, values = read_file(path)
        total, block_rms = shares(values, args.block)
    except (OSError, ShareError) as error:
        print(f"noise_share: {error}", file=sys.stderr)
        return 1

    print(f"noise_state_ok = {int(state)}")
    if not state:
        return 0
    for block, rms in block_rms.items():
        print(f"noise_{block.removeprefix('x')}_uv = {rms * 1e6:.4f}")
    together = math.sqrt(sum(rms * rms for rms in block_rms.values()))
    print(f"noise_uv = {together * 1e6:.4f}")
    print(f"noise_all_uv = {total * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
