#!/usr/bin/env python3
# ============================================================================
# datasheet_plots.py  Datasheet plots from a sign-off run
# ============================================================================
"""Reads the files that the channel's benches leave in a run folder
(spec/BENCH/POINT/...) and draws the datasheet's plots.  The parsing needs
no matplotlib, which is imported only to draw."""

import argparse
import math
import pathlib
import re
import sys

import noise_ppm

CORNERS = ("tt", "ss", "ff")
# A whole run names the channel's point by every parameter that one of its
# rows sets, and a single bench run only by those given, so both are looked for
CHANNEL_POINTS = ("tt_rb_1000000.0", "tt_csens_5p_rb_1000000.0")
CHANNEL_POINT = CHANNEL_POINTS[0]

SWEEP_FILE = "logic_sweep.csv"
TRACE_FILE = "channel_trace.data"
SPECTRUM_FILE = "noise_input.data"
DAC_FILE = "dacstep_vam.data"

SWEEP_COLUMNS = ("rb_ohm", "bias_index", "vsens_v", "dac_code", "half", "residual_mv", "wake_us")
TRACE_COLUMNS = ("time", "sens_trace", "output_trace", "pd_trace", "done_trace", "dac_trace", "bias_trace")

INDEX_MAX = 59
FINE_STEPS = 14
CODES = 256
WINDOW = (0.58, 0.72)
SPAN = (0.55, 0.75)
STEP_LIMIT_MV = 0.83
SENSOR_OHM = 10e6
SENSOR_KELVIN = 343.15
NOISE_TICKS = (100, 200, 500, 1000, 2000, 5000, 10000, 20000, 50000)
PRINTED_WAKE_TOLERANCE_US = 1.0
PRINTED_STEP_TOLERANCE_MV = 1e-3

PLOTS = {
    "sweep":    "plot_vsens_rb.png",
    "wakeup":   "plot_wakeup.png",
    "noise":    "plot_noise.png",
    "dacsteps": "plot_dac_steps.png",
}


class PlotError(Exception):
    pass


# ---------------------------------------------------------------------------
# Common readers
# ---------------------------------------------------------------------------
def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text!r} is not finite")
    return value


def whole(value, where, low, high):
    if value != int(value) or not low <= value <= high:
        raise PlotError(f"{where}: {value:g} is not a whole number from {low} to {high}")
    return int(value)


def read_rows(path, width):
    """Rows of whitespace-separated numbers, each exactly width long."""
    rows = []
    with open(path) as handle:
        for line_number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            where = f"{path}:{line_number}"
            if len(fields) != width:
                raise PlotError(f"{where}: expected {width} columns, found {len(fields)}")
            rows.append([number(field, where) for field in fields])
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def rising(values, what):
    for before, after in zip(values, values[1:]):
        if after <= before:
            raise PlotError(f"{what} does not rise ({before:g} then {after:g})")


def printed_value(log_text, name):
    """The last 'name = number' line of a bench log."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", log_text)
    if not found:
        raise PlotError(f"the log prints no {name}")
    return number(found[-1], name)


# ---------------------------------------------------------------------------
# Bias and DAC sweep of the logic bench
# ---------------------------------------------------------------------------
def read_sweep(path):
    """Rows of the sweep as dicts, in order of Rb."""
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if not lines:
        raise PlotError(f"{path}: empty")
    header = tuple(field.strip() for field in lines[0].split(","))
    if header != SWEEP_COLUMNS:
        raise PlotError(f"{path}:1: header {','.join(header)} is not {','.join(SWEEP_COLUMNS)}")

    rows = []
    for line_number, line in enumerate(lines[1:], 2):
        where = f"{path}:{line_number}"
        fields = line.split(",")
        if len(fields) != len(SWEEP_COLUMNS):
            raise PlotError(f"{where}: expected {len(SWEEP_COLUMNS)} fields, found {len(fields)}")
        row = {name: number(field.strip(), f"{where} {name}") for name, field in zip(SWEEP_COLUMNS, fields)}
        if row["rb_ohm"] <= 0:
            raise PlotError(f"{where}: Rb {row['rb_ohm']:g} is not positive")
        row["bias_index"] = whole(row["bias_index"], f"{where} bias_index", 0, INDEX_MAX)
        row["dac_code"] = whole(row["dac_code"], f"{where} dac_code", 0, CODES - 1)
        row["half"] = whole(row["half"], f"{where} half", 0, 1)
        if not 0 < row["vsens_v"] < 2:
            raise PlotError(f"{where}: Vsens {row['vsens_v']:g} V lies outside the supply")
        if row["wake_us"] <= 0:
            raise PlotError(f"{where}: wake-up {row['wake_us']:g} us is not positive")
        rows.append(row)
    if not rows:
        raise PlotError(f"{path}: header only")

    rows.sort(key=lambda row: row["rb_ohm"])
    for before, after in zip(rows, rows[1:]):
        if after["rb_ohm"] == before["rb_ohm"]:
            raise PlotError(f"{path}: Rb {after['rb_ohm']:g} appears twice")
    return rows


def worst_of(rows, name, magnitude=False):
    """The row with the largest value of name, or of its size; the first of equals."""
    def size(row):
        return abs(row[name]) if magnitude else row[name]

    worst = rows[0]
    for row in rows[1:]:
        if size(row) > size(worst):
            worst = row
    return worst


# ---------------------------------------------------------------------------
# Wake-up trace of the channel bench
# ---------------------------------------------------------------------------
def read_trace(path):
    """{column: [values]} from wrdata with one scale and vector names."""
    with open(path) as handle:
        lines = [line for line in handle if line.strip()]
    if not lines:
        raise PlotError(f"{path}: empty")
    header = tuple(lines[0].split())
    if header != TRACE_COLUMNS:
        raise PlotError(f"{path}:1: columns {' '.join(header)} are not {' '.join(TRACE_COLUMNS)}")

    columns = {name: [] for name in TRACE_COLUMNS}
    for line_number, line in enumerate(lines[1:], 2):
        where = f"{path}:{line_number}"
        fields = line.split()
        if len(fields) != len(TRACE_COLUMNS):
            raise PlotError(f"{where}: expected {len(TRACE_COLUMNS)} columns, found {len(fields)}")
        for name, field in zip(TRACE_COLUMNS, fields):
            columns[name].append(number(field, where))
    if len(columns["time"]) < 2:
        raise PlotError(f"{path}: fewer than two points")
    rising(columns["time"], f"{path}: time")
    return columns


def bias_index(code):
    """Linear index of a bias code: coarse bits 6:5 (01 is x5, 1x is x25), fine bits 4:0."""
    code = whole(code, "bias code", 0, 127)
    coarse = min(code >> 5, 2)
    return FINE_STEPS * coarse + (code & 31)


def crossing(times, values, level, falling, after=-math.inf):
    """First time after 'after' that values cross level in the given direction."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        low, high = values[index - 1], values[index]
        crossed = low > level >= high if falling else low < level <= high
        if crossed:
            share = (level - low) / (high - low)
            return times[index - 1] + share * (times[index] - times[index - 1])
    edge = "fall" if falling else "rise"
    raise PlotError(f"no {edge} through {level:g}")


def wake_up(trace):
    """(pd falls, done rises), in s; done must rise after pd falls."""
    try:
        released = crossing(trace["time"], trace["pd_trace"], 0.5, falling=True)
    except PlotError as error:
        raise PlotError(f"pd: {error}") from None
    try:
        done = crossing(trace["time"], trace["done_trace"], 0.5, falling=False, after=released)
    except PlotError as error:
        raise PlotError(f"done: {error} after pd falls") from None
    return released, done


def check_printed_wake(trace, log_text):
    released, done = wake_up(trace)
    printed = printed_value(log_text, "wake_us")
    traced = (done - released) * 1e6
    if abs(traced - printed) > PRINTED_WAKE_TOLERANCE_US:
        raise PlotError(f"the trace wakes in {traced:.1f} us, the log prints {printed:.1f} us")
    return traced


# ---------------------------------------------------------------------------
# Input noise and DAC sweep
# ---------------------------------------------------------------------------
def read_spectrum(path):
    """[(Hz, V/sqrt(Hz))] from wrdata's frequency and density."""
    rows = read_rows(path, 2)
    frequencies = [row[0] for row in rows]
    if frequencies[0] <= 0:
        raise PlotError(f"{path}: frequency {frequencies[0]:g} Hz is not positive")
    rising(frequencies, f"{path}: frequency")
    for frequency, density in rows:
        if density <= 0:
            raise PlotError(f"{path}: density {density:g} at {frequency:g} Hz is not positive")
    spectrum = [(row[0], row[1]) for row in rows]
    band_rms(spectrum)
    return spectrum


def read_dac(path):
    """VAM in V at codes 0 to 255, from wrdata's code and voltage pairs."""
    rows = read_rows(path, 2)
    if len(rows) != CODES:
        raise PlotError(f"{path}: {len(rows)} codes, not {CODES}")
    for expected, (code, _) in enumerate(rows):
        if code != expected:
            raise PlotError(f"{path}: code {code:g} where {expected} was expected")
    return [row[1] for row in rows]


def band_rms(spectrum):
    """rms in V over the resolution row's band of 1 to 100 Hz."""
    try:
        return noise_ppm.band_rms(spectrum)
    except noise_ppm.NoiseError as error:
        raise PlotError(str(error)) from None


def dac_steps_mv(vam):
    return [(high - low) * 1e3 for low, high in zip(vam, vam[1:])]


def check_printed_step(vam, log_text):
    """The largest step of the sweep must be the one that the bench printed."""
    _, step = largest_step(dac_steps_mv(vam))
    printed = printed_value(log_text, "max_step_mv")
    if abs(step - printed) > PRINTED_STEP_TOLERANCE_MV:
        raise PlotError(f"the sweep's largest step is {step:.4f} mV, the log prints {printed:.4f} mV")
    return step


def largest_step(steps):
    """(code k, step from k to k + 1 in mV) of the largest step; the first of equals."""
    code = 0
    for index, step in enumerate(steps):
        if step > steps[code]:
            code = index
    return code, steps[code]


# ---------------------------------------------------------------------------
# Inputs of a run
# ---------------------------------------------------------------------------
def find_one(runs, bench, pattern):
    """The one file of bench under the first run folder that holds any."""
    for run in runs:
        found = sorted((pathlib.Path(run) / "spec" / bench).glob(pattern))
        if len(found) > 1:
            raise PlotError(f"{run}: {len(found)} files match spec/{bench}/{pattern}")
        if found:
            return found[0]
    raise PlotError(f"no spec/{bench}/{pattern} in {', '.join(str(run) for run in runs)}")


def corner_files(runs, bench, name):
    return {corner: find_one(runs, bench, f"{corner}/{name}") for corner in CORNERS}


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3,
                         "savefig.dpi": 110, "lines.linewidth": 1.0})
    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    figure.clear()


def ohms(value):
    if value >= 1e6:
        return f"{value / 1e6:.3g} MOhm"
    return f"{value / 1e3:.3g} kOhm"


def plot_sweep(rows, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.0, 3.2))
    rb = [row["rb_ohm"] for row in rows]
    axis.axhspan(*WINDOW, color="tab:green", alpha=0.12, label="window 0.58 to 0.72 V")
    axis.semilogx(rb, [row["vsens_v"] for row in rows], "o-", markersize=2.5, color="tab:blue",
                  label="Vsens after calibration")
    axis.set_xlabel("Rb (Ohm)")
    axis.set_ylabel("Vsens (V)")
    axis.set_ylim(*SPAN)
    index_axis = axis.twinx()
    index_axis.step(rb, [row["bias_index"] for row in rows], where="mid", color="tab:orange",
                    label="bias index")
    index_axis.set_ylabel("bias index L")
    index_axis.set_ylim(0, INDEX_MAX + 1)
    index_axis.grid(False)
    lines = axis.get_legend_handles_labels()
    more = index_axis.get_legend_handles_labels()
    axis.legend(lines[0] + more[0], lines[1] + more[1], loc="lower left", fontsize=7)
    worst = worst_of(rows, "residual_mv", magnitude=True)
    wakes = [row["wake_us"] for row in rows]
    axis.set_title(f"largest residual {worst['residual_mv']:+.3f} mV at {ohms(worst['rb_ohm'])}, "
                   f"wake-up {min(wakes):.0f} to {max(wakes):.0f} us", fontsize=8)
    save(figure, path)
    plt.close(figure)


def plot_wakeup(trace, path):
    plt = pyplot()
    released, done = wake_up(trace)
    times = [time * 1e6 for time in trace["time"]]
    figure, (sens_axis, code_axis, output_axis) = plt.subplots(3, 1, sharex=True, figsize=(6.0, 5.0))

    sens_axis.plot(times, trace["sens_trace"], color="tab:blue")
    sens_axis.set_ylabel("Vsens (V)")
    sens_axis.set_ylim(bottom=0)

    code_axis.step(times, [bias_index(code) for code in trace["bias_trace"]], where="post",
                   color="tab:orange", label="bias index L")
    code_axis.set_ylabel("bias index L")
    code_axis.set_ylim(0, INDEX_MAX + 1)
    dac_axis = code_axis.twinx()
    dac_axis.step(times, trace["dac_trace"], where="post", color="tab:purple", label="DAC code")
    dac_axis.set_ylabel("DAC code")
    dac_axis.set_ylim(0, CODES)
    dac_axis.grid(False)
    lines = code_axis.get_legend_handles_labels()
    more = dac_axis.get_legend_handles_labels()
    code_axis.legend(lines[0] + more[0], lines[1] + more[1], loc="upper right", fontsize=7)

    output_axis.plot(times, trace["output_trace"], color="tab:red")
    output_axis.set_ylabel("outp - outn (V)")
    output_axis.set_xlabel("time (us)")

    for axis in (sens_axis, code_axis, output_axis):
        axis.axvline(released * 1e6, color="gray", linestyle="--")
        axis.axvline(done * 1e6, color="gray", linestyle=":")
    sens_axis.set_title(f"pd falls at {released * 1e6:.1f} us, done rises {(done - released) * 1e6:.1f} us later",
                        fontsize=8)
    save(figure, path)
    plt.close(figure)


def plot_noise(spectra, path):
    plt = pyplot()
    from matplotlib.ticker import NullFormatter, ScalarFormatter
    figure, axis = plt.subplots(figsize=(6.0, 3.2))
    for corner, spectrum in spectra.items():
        label = f"{corner}, {band_rms(spectrum) * 1e6:.2f} uV rms from 1 to 100 Hz"
        axis.loglog([point[0] for point in spectrum], [point[1] * 1e9 for point in spectrum], label=label)
    sensor = math.sqrt(4 * noise_ppm.BOLTZMANN * SENSOR_KELVIN * SENSOR_OHM) * 1e9
    axis.axhline(sensor, color="gray", linestyle="--", label="10 MOhm alone at 70 C")
    densities = [point[1] * 1e9 for spectrum in spectra.values() for point in spectrum] + [sensor]
    low, high = min(densities) / 1.3, max(densities) * 1.3
    axis.set_ylim(low, high)
    axis.set_yticks([tick for tick in NOISE_TICKS if low <= tick <= high])
    axis.yaxis.set_major_formatter(ScalarFormatter())
    axis.yaxis.set_minor_formatter(NullFormatter())
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/sqrt(Hz))")
    axis.legend(fontsize=7)
    save(figure, path)
    plt.close(figure)


def plot_dac_steps(sweeps, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.0, 3.2))
    for corner, vam in sweeps.items():
        steps = dac_steps_mv(vam)
        code, step = largest_step(steps)
        axis.plot(range(CODES - 1), steps, ".", markersize=2.5,
                  label=f"{corner}, largest {step:.3f} mV from code {code}")
    axis.axhline(STEP_LIMIT_MV, color="tab:red", linestyle="--", label="limit 0.83 mV")
    axis.set_xlabel("code k (step from k to k + 1)")
    axis.set_ylabel("step (mV)")
    axis.set_xlim(0, CODES - 1)
    axis.legend(fontsize=7, loc="lower right")
    save(figure, path)
    plt.close(figure)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def find_point(runs, bench, points, name):
    """The file of the first of several point names that a run holds."""
    for point in points:
        try:
            return find_one(runs, bench, f"{point}/{name}")
        except PlotError:
            continue
    raise PlotError(f"no spec/{bench}/{{{','.join(points)}}}/{name} in {', '.join(str(run) for run in runs)}")


def load(name, runs, channel_points=CHANNEL_POINTS):
    """The parsed input of one plot, found in the run folders."""
    if name == "sweep":
        return read_sweep(find_one(runs, "logic", f"*/{SWEEP_FILE}"))
    if name == "wakeup":
        trace_path = find_point(runs, "channel", channel_points, TRACE_FILE)
        trace = read_trace(trace_path)
        check_printed_wake(trace, (trace_path.parent / "run.log").read_text(errors="replace"))
        return trace
    if name == "noise":
        files = corner_files(runs, "noise", SPECTRUM_FILE)
        return {corner: read_spectrum(file) for corner, file in files.items()}
    if name == "dacsteps":
        sweeps = {}
        for corner, file in corner_files(runs, "dacstep", DAC_FILE).items():
            sweeps[corner] = read_dac(file)
            check_printed_step(sweeps[corner], (file.parent / "run.log").read_text(errors="replace"))
        return sweeps
    raise PlotError(f"no plot called {name}")


DRAW = {"sweep": plot_sweep, "wakeup": plot_wakeup, "noise": plot_noise, "dacsteps": plot_dac_steps}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", action="append", default=[],
                        help="run folder holding spec/BENCH/POINT; several are searched in order")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--channel-point", action="append", default=[],
                        help="point folder of the channel run at tt and 1 MOhm; several are tried in order")
    parser.add_argument("--only", action="append", choices=sorted(PLOTS), default=[])
    args = parser.parse_args(argv)

    runs = args.run or ["build/signoff/channel"]
    folder = pathlib.Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)

    # Every plot is tried, so that one missing input does not hide the rest
    failed = 0
    for name in args.only or list(PLOTS):
        try:
            data = load(name, runs, args.channel_point or CHANNEL_POINTS)
            path = folder / PLOTS[name]
            DRAW[name](data, path)
        except (OSError, ImportError, PlotError) as error:
            print(f"datasheet_plots: {name}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"{name}: {path}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
