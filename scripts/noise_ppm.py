#!/usr/bin/env python3
# ============================================================================
# noise_ppm.py        Resolution and noise shares from the noise bench
# ============================================================================
"""The spectrum file holds frequency and input-referred noise density in
V/sqrt(Hz), written by ngspice's wrdata from the noise1 plot.  Each interval
is integrated as a power law, which is exact for white and 1/f noise.

The parts file is ngspice's print of the noise2 plot, one "name = value" line
per vector, where inoise_total.DEVICE is that device's input-referred rms over
the band.  ngspice joins resistor names with "_" and transistor names with
".", so both count as separators.  The state file holds the bench's sanity
figures as "name value" lines, led by state_ok."""

import argparse
import math
import os
import pathlib
import re
import sys

BOLTZMANN = 1.380649e-23
SIGMAS = 6
BAND = (1.0, 100.0)
TOTAL = "inoise_total"
SUM_TOLERANCE = 0.01
FALLBACK = "Transient op started"

# Top-level instances of the channel benches and the block each belongs to
BLOCKS = {
    "xexpbias": "expbias",
    "xdac": "dac",
    "xgm": "gm",
    "xamp": "amp",
    "xcmp": "cmp",
    "rsensor": "sensor",
}
SHARES = ("expbias", "dac", "gm", "amp", "cmp", "sensor", "bench")


class NoiseError(Exception):
    pass


# ---------------------------------------------------------------------------
# Spectrum and resolution
# ---------------------------------------------------------------------------
def read_columns(path, count):
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != count:
                raise NoiseError(f"{path}:{number}: expected {count} columns")
            try:
                values = [float(field) for field in fields]
            except ValueError as error:
                raise NoiseError(f"{path}:{number}: {error}") from None
            if not all(math.isfinite(value) for value in values):
                raise NoiseError(f"{path}:{number}: value is not finite")
            rows.append(values)
    if not rows:
        raise NoiseError(f"{path}: no rows")
    return rows


def band_rms(spectrum, band=BAND):
    """rms in V of a density given as [(frequency, V/sqrt(Hz))] over the band."""
    if len(spectrum) < 2:
        raise NoiseError("spectrum has fewer than two points")
    for (f_low, _), (f_high, _) in zip(spectrum, spectrum[1:]):
        if f_high <= f_low:
            raise NoiseError("frequencies do not rise")
    if spectrum[0][0] > band[0] * (1 + 1e-9) or spectrum[-1][0] < band[1] * (1 - 1e-9):
        raise NoiseError(f"spectrum {spectrum[0][0]:g}..{spectrum[-1][0]:g} Hz "
                         f"does not cover {band[0]:g}..{band[1]:g} Hz")
    if any(density < 0 for _, density in spectrum):
        raise NoiseError("negative noise density")

    power = 0.0
    for (f1, d1), (f2, d2) in zip(spectrum, spectrum[1:]):
        low, high = max(f1, band[0]), min(f2, band[1])
        if high <= low:
            continue
        a, b = d1 * d1, d2 * d2
        if a == 0 or b == 0:
            # a zero density in a band is a broken run, not silence
            raise NoiseError(f"zero noise density near {f1:g} Hz")
        exponent = math.log(b / a) / math.log(f2 / f1)
        start = a * (low / f1) ** exponent
        if abs(exponent + 1) < 1e-9:
            power += start * low * math.log(high / low)
        else:
            power += start * low / (exponent + 1) * ((high / low) ** (exponent + 1) - 1)
    return math.sqrt(power)


def resistor_rms(resistance, kelvin, band=BAND):
    return math.sqrt(4 * BOLTZMANN * kelvin * resistance * (band[1] - band[0]))


def resolution_ppm(rms, vsens):
    if vsens <= 0:
        raise NoiseError(f"sensor voltage {vsens} is not positive")
    return SIGMAS * rms / vsens * 1e6


# ---------------------------------------------------------------------------
# Shares of the blocks
# ---------------------------------------------------------------------------
def read_parts(path):
    with open(path) as handle:
        return read_parts_text(handle.read(), path)


def read_parts_text(text, path="parts"):
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise NoiseError(f"{path}:{number}: not a 'name = value' line")
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise NoiseError(f"{path}:{number}: {field!r} is not a number") from None
        if not math.isfinite(value):
            raise NoiseError(f"{path}:{number}: value is not finite")
        if name in values:
            raise NoiseError(f"{path}:{number}: {name} appears twice")
        values[name] = value
    return values


def device_totals(values):
    """Input noise of each device, without its generators (".1overf", "_thermal")."""
    if TOTAL not in values:
        raise NoiseError(f"no {TOTAL} among the parts")
    devices = {name[len(TOTAL) + 1:]: value for name, value in values.items()
               if name.startswith(TOTAL) and len(name) > len(TOTAL) + 1
               and name[len(TOTAL)] in "._"}
    if not devices:
        raise NoiseError("no device contributions; was the summary argument given?")

    def is_generator(name):
        return any(name[cut] in "._" and name[:cut] in devices for cut in range(1, len(name)))

    totals = {name: value for name, value in devices.items() if not is_generator(name)}
    if any(value < 0 for value in totals.values()):
        raise NoiseError("negative device noise")
    return values[TOTAL], totals


def block_of(device):
    """Block of a device path such as m.xgm.xm1n.msky130_... or rsensor."""
    tokens = re.split(r"[._]", device)
    top = tokens[0] if len(tokens) == 1 else tokens[1]
    return BLOCKS.get(top, "bench")


def block_shares(values):
    """Input-referred rms of each block in V, and ngspice's total."""
    total, totals = device_totals(values)
    summed = math.sqrt(sum(value * value for value in totals.values()))
    if total <= 0 or abs(summed / total - 1) > SUM_TOLERANCE:
        raise NoiseError(f"devices add up to {summed:.4g} V, not the total {total:.4g} V")
    power = dict.fromkeys(SHARES, 0.0)
    for device, value in totals.items():
        power[block_of(device)] += value * value
    missing = [block for block in SHARES[:-1] if power[block] == 0]
    if missing:
        raise NoiseError(f"no noise from {', '.join(missing)}")
    return total, {block: math.sqrt(power[block]) for block in SHARES}


# ---------------------------------------------------------------------------
# State of the operating point
# ---------------------------------------------------------------------------
def read_state(path):
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise NoiseError(f"{path}:{number}: expected a name and a value")
            try:
                value = float(fields[1])
            except ValueError:
                raise NoiseError(f"{path}:{number}: {fields[1]!r} is not a number") from None
            if not math.isfinite(value):
                raise NoiseError(f"{path}:{number}: value is not finite")
            values[fields[0]] = value
    if values.get("state_ok") not in (0.0, 1.0):
        raise NoiseError(f"{path}: no state_ok of 0 or 1")
    return values


def count_fallbacks(path):
    with open(path, errors="replace") as handle:
        return sum(line.count(FALLBACK) for line in handle)


def left_out_reason(state, fallbacks):
    if not state["state_ok"]:
        return "the operating point is wrong"
    if fallbacks:
        return "an operating point came from the transient fallback"
    return None


def print_state(state_path, log_path, gated):
    """Figures of a block bench's state file, the gated ones only from a good state."""
    try:
        state = read_state(state_path)
        fallbacks = count_fallbacks(log_path)
        missing = [name for name in gated if name not in state]
        if missing:
            raise NoiseError(f"{state_path}: no {', '.join(missing)}")
    except (OSError, NoiseError) as error:
        print(f"noise_ppm: {error}", file=sys.stderr)
        return 1
    reason = left_out_reason(state, fallbacks)
    for name, value in state.items():
        if name not in gated or reason is None:
            print(f"{name} = {value:g}")
    print(f"op_fallbacks = {fallbacks}")
    if reason:
        print(f"# {', '.join(gated)} left out: {reason}")
        print(f"noise_ppm: {', '.join(gated)} left out: {reason}", file=sys.stderr)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--spectrum", default="noise_input.data")
    parser.add_argument("--vsens", default="noise_vsens.data")
    parser.add_argument("--parts", default="noise_parts.data")
    parser.add_argument("--state", default="noise_state.data")
    parser.add_argument("--log", default="run.log")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--only-state", action="store_true",
                        help="print the state file alone, for a block bench")
    parser.add_argument("--gated", action="append", default=[],
                        help="with --only-state, a figure left out when the state is wrong")
    args = parser.parse_args(argv)

    folder = pathlib.Path(args.dir)
    if args.only_state:
        return print_state(folder / args.state, folder / args.log, args.gated)
    try:
        spectrum = [(row[0], row[1]) for row in read_columns(folder / args.spectrum, 2)]
        vsens_rows = read_columns(folder / args.vsens, 2)
        if len(vsens_rows) != 1:
            raise NoiseError(f"{args.vsens}: expected one operating point")
        vsens = vsens_rows[0][1]
        rms = band_rms(spectrum)
        ppm = resolution_ppm(rms, vsens)
        total, shares = block_shares(read_parts(folder / args.parts))
        state = read_state(folder / args.state)
        fallbacks = count_fallbacks(folder / args.log)
    except (OSError, NoiseError) as error:
        print(f"noise_ppm: {error}", file=sys.stderr)
        return 1

    print(f"inoise_uv = {rms * 1e6:.4f}")
    print(f"vsens_v = {vsens:.5f}")
    for block in SHARES:
        print(f"noise_{block}_uv = {shares[block] * 1e6:.4f}")
        print(f"share_{block}_pct = {(shares[block] / total) ** 2 * 100:.2f}")
    for name, value in state.items():
        print(f"{name} = {value:g}")
    print(f"op_fallbacks = {fallbacks}")

    # A figure from a wrong or unconverged operating point is no figure
    reason = left_out_reason(state, fallbacks)
    if reason:
        print(f"# res_ppm left out: {reason}")
        print(f"noise_ppm: res_ppm left out: {reason}", file=sys.stderr)
        return 0
    print(f"res_ppm = {ppm:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
