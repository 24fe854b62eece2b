#!/usr/bin/env python3
# ============================================================================
# noise_ppm.py        Resolution from the input noise spectrum
# ============================================================================
"""The spectrum file holds frequency and input-referred noise density in
V/sqrt(Hz), written by ngspice's wrdata from the noise1 plot.  Each interval
is integrated as a power law, which is exact for white and 1/f noise."""

import argparse
import math
import os
import pathlib
import sys

BOLTZMANN = 1.380649e-23
SIGMAS = 6
BAND = (1.0, 100.0)


class NoiseError(Exception):
    pass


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


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--spectrum", default="noise_input.data")
    parser.add_argument("--vsens", default="noise_vsens.data")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)

    folder = pathlib.Path(args.dir)
    try:
        spectrum = [(row[0], row[1]) for row in read_columns(folder / args.spectrum, 2)]
        vsens_rows = read_columns(folder / args.vsens, 2)
        if len(vsens_rows) != 1:
            raise NoiseError(f"{args.vsens}: expected one operating point")
        vsens = vsens_rows[0][1]
        rms = band_rms(spectrum)
        ppm = resolution_ppm(rms, vsens)
    except (OSError, NoiseError) as error:
        print(f"noise_ppm: {error}", file=sys.stderr)
        return 1

    print(f"inoise_uv = {rms * 1e6:.4f}")
    print(f"vsens_v = {vsens:.5f}")
    print(f"res_ppm = {ppm:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
