#!/usr/bin/env python3
# ============================================================================
# model_records.py    Calibration and DAC records on the model
# ============================================================================
"""Runs the model with each corner's parameters over Rb from 60 kOhm to
10 MOhm and over every DAC code, and writes doc/model_records.rst.  The
parameter files come from a model bench run of signoff sim, one folder per
corner."""

import argparse
import concurrent.futures
import csv
import datetime
import math
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

ROOT = model_bench.ROOT
RB_LOW = 60e3
RB_HIGH = 10e6
CSENS = 5e-12
RESIDUAL_LIMIT = 0.6
WAKE_LIMIT_1MEG = 500.0
WAKE_LIMIT = 3000.0
JOBS = 3


def rb_values(count, low=RB_LOW, high=RB_HIGH):
    if count < 2:
        raise BenchError("at least two values of Rb")
    ratio = math.log(high / low) / (count - 1)
    return [low * math.exp(ratio * step) for step in range(count)]


def residual_worst(results):
    values = [results[f"residual_{gain}_mv"] for gain in model_bench.GAINS]
    return max(values, key=abs)


def calibrate(vvp, params, folder, rb):
    wait = model_bench.wait_for(rb, CSENS)
    command = ["vvp", "-n", str(vvp), f"+model_params={params}", f"+rb={rb:.6e}",
               f"+csens={CSENS:g}", f"+wait={wait}", "+gains=1", "+limit_us=10000"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"model at {rb:g} ohm: vvp exited with {result.returncode}")
    try:
        found = model_bench.model_results(result.stdout)
    except BenchError as error:
        return {"rb": rb, "wait": wait, "failure": str(error)}
    row = {"rb": rb, "wait": wait, "failure": ""}
    row.update(found)
    row["residual_mv"] = residual_worst(found)
    return row


def dac_steps(vvp, params, folder):
    result = subprocess.run(["vvp", "-n", str(vvp), f"+model_params={params}", "+dac_sweep=1"],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("model DAC sweep failed")
    levels = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] == "dac_level":
            if len(fields) != 3:
                raise BenchError(f"DAC line {line!r}")
            levels[int(fields[1])] = model_bench.number(fields[2], "DAC level")
    return step_summary(levels)


def step_summary(levels):
    if sorted(levels) != list(range(256)):
        raise BenchError("the DAC sweep did not give every code")
    steps = [levels[code + 1] - levels[code] for code in range(255)]
    span = levels[255] - levels[0]
    lsb = span / 255
    worst_high = max(range(255), key=lambda code: steps[code])
    worst_low = min(range(255), key=lambda code: steps[code])
    return {
        "vam0_v": levels[0],
        "span_mv": span * 1e3,
        "max_step_mv": steps[worst_high] * 1e3,
        "max_step_code": worst_high,
        "min_step_mv": steps[worst_low] * 1e3,
        "min_step_code": worst_low,
        "dnl_max_lsb": max(abs(step / lsb - 1) for step in steps),
    }


def failures(rows):
    found = []
    for row in rows:
        if row["failure"]:
            found.append((row["rb"], row["failure"]))
            continue
        if row["err"] != 0:
            found.append((row["rb"], "calibration ended with err"))
        if abs(row["residual_mv"]) > RESIDUAL_LIMIT:
            found.append((row["rb"], f"residual {row['residual_mv']:.3f} mV"))
        if row["wake_us"] > WAKE_LIMIT:
            found.append((row["rb"], f"wake-up {row['wake_us']:.0f} us"))
    return found


def summary(rows):
    good = [row for row in rows if not row["failure"]]
    worst = max(good, key=lambda row: abs(row["residual_mv"])) if good else None
    near_1meg = min(good, key=lambda row: abs(math.log(row["rb"] / 1e6))) if good else None
    return {
        "count": len(rows),
        "calibrated": sum(1 for row in good if row["err"] == 0),
        "worst_residual_mv": worst["residual_mv"] if worst else float("nan"),
        "worst_rb": worst["rb"] if worst else float("nan"),
        "wake_max_us": max(row["wake_us"] for row in good) if good else float("nan"),
        "wake_1meg_us": near_1meg["wake_us"] if near_1meg else float("nan"),
        "rb_1meg": near_1meg["rb"] if near_1meg else float("nan"),
    }


# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------
def table(header, body):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in body]
    lines.append(rule)
    return "\n".join(lines)


def ohms(value):
    if value >= 1e6:
        return f"{value / 1e6:.3f} MOhm"
    return f"{value / 1e3:.1f} kOhm"


def document(corners, calibration, dac, run, notes=""):
    out = []
    out.append("Records on the real-number model")
    out.append("=" * len(out[0]))
    out.append("")
    out.append(".. This file is written by scripts/model_records.py (make model-records).")
    out.append("")
    out.append("The records below run the real-number model of the channel, with the")
    out.append("calibration logic as RTL, far longer than CI allows. Every figure comes from")
    out.append("the model, with parameters that the model bench took from block benches on")
    out.append("the schematic (gm as its extracted layout) at each corner. None comes from a")
    out.append("whole-channel transient.")
    out.append("")
    out.append("1 Run")
    out.append("-----")
    out.append("")
    out.append("The records were made by the run below.")
    out.append("")
    out.append(table(["Item", "Value"], [[key, value] for key, value in run]))
    out.append("")
    out.append("2 Calibration over Rb")
    out.append("---------------------")
    out.append("")
    out.append(f"Each corner was calibrated at {calibration[corners[0]]['summary']['count']} values of Rb, "
               f"log-spaced from {ohms(RB_LOW)} to {ohms(RB_HIGH)}, with {CSENS * 1e12:g} pF.")
    out.append("The wait pins follow the rule of the model bench: wait + 1 clocks cover five")
    out.append("time constants of Rb·C, and a wait below 1 counts as 1. The residual is the")
    out.append("worst of gains 128, 32 and 8, input-referred, read as the channel bench reads")
    out.append(f"it. A failure is an err flag, a residual above {RESIDUAL_LIMIT} mV or a wake-up")
    out.append(f"above {WAKE_LIMIT:.0f} us. The summary for each corner is given below.")
    out.append("")
    body = []
    for corner in corners:
        info = calibration[corner]["summary"]
        body.append([corner, str(info["count"]), str(info["calibrated"]),
                     f"{info['worst_residual_mv']:.3f} mV", ohms(info["worst_rb"]),
                     f"{info['wake_1meg_us']:.0f} us at {ohms(info['rb_1meg'])}",
                     f"{info['wake_max_us']:.0f} us",
                     str(len(calibration[corner]["failures"]))])
    out.append(table(["Corner", "Values", "Calibrated", "Worst residual", "At Rb",
                      "Wake-up near 1 MOhm", "Longest wake-up", "Failures"], body))
    out.append("")
    listed = [(corner, rb, reason) for corner in corners
              for rb, reason in calibration[corner]["failures"]]
    if listed:
        out.append("Every failure is listed below.")
        out.append("")
        out.append(table(["Corner", "Rb", "Failure"],
                         [[corner, ohms(rb), reason] for corner, rb, reason in listed]))
    else:
        out.append("No value of Rb failed at any corner.")
    out.append("")
    out.append("Every twentieth value is listed below, at each corner.")
    out.append("")
    body = []
    for corner in corners:
        for row in calibration[corner]["rows"][::20]:
            if row["failure"]:
                body.append([corner, ohms(row["rb"]), str(row["wait"]), "", "", "", row["failure"]])
                continue
            body.append([corner, ohms(row["rb"]), str(row["wait"]),
                         str(model_bench.bias_index(int(row["bias"]))) if row["err"] == 0 else "0",
                         str(int(row["dac"])), f"{row['residual_mv']:.3f}", f"{row['wake_us']:.0f}"])
    out.append(table(["Corner", "Rb", "Wait", "Index", "Code", "Residual (mV)", "Wake-up (us)"], body))
    out.append("")
    out.append("3 DAC steps")
    out.append("-----------")
    out.append("")
    out.append("The model's DAC adds the measured weight of each bit, so its steps over every")
    out.append("code, with half low, follow from the bit weights alone. The transistor DAC's")
    out.append("own steps are the dac_step rows of the channel's sign-off. The steps on the")
    out.append("model are given below.")
    out.append("")
    body = []
    for corner in corners:
        info = dac[corner]
        body.append([corner, f"{info['vam0_v']:.5f} V", f"{info['span_mv']:.3f} mV",
                     f"{info['max_step_mv']:.4f} mV ({info['max_step_code']} to {info['max_step_code'] + 1})",
                     f"{info['min_step_mv']:.4f} mV ({info['min_step_code']} to {info['min_step_code'] + 1})",
                     f"{info['dnl_max_lsb']:.3f}"])
    out.append(table(["Corner", "VAM(0)", "Span", "Largest step", "Smallest step", "DNL (LSB)"], body))
    out.append("")
    if notes:
        out.append("4 Reading of the failures")
        out.append("-------------------------")
        out.append("")
        out.append(notes.strip())
        out.append("")
    return "\n".join(out)


def git_revision():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with uncommitted changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True,
                        help="folder holding CORNER/model_params.txt")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--count", type=int, default=200)
    parser.add_argument("--work", default="build/model_records")
    parser.add_argument("--out", default="doc/model_records.rst")
    parser.add_argument("--command", default="make model-records")
    parser.add_argument("--notes", help="text of the section that reads the failures")
    args = parser.parse_args(argv)

    corners = args.corners.split(",")
    work = pathlib.Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    vvp = model_bench.compile_model(work)
    values = rb_values(args.count)

    calibration = {}
    dac = {}
    for corner in corners:
        params = (pathlib.Path(args.params) / corner / "model_params.txt").resolve()
        if not params.is_file():
            raise BenchError(f"{params} is missing")
        with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
            rows = list(pool.map(lambda rb: calibrate(vvp, params, work, rb), values))
        with open(work / f"{corner}.csv", "w", newline="") as handle:
            keys = sorted({key for row in rows for key in row})
            writer = csv.DictWriter(handle, fieldnames=keys)
            writer.writeheader()
            writer.writerows(rows)
        calibration[corner] = {"rows": rows, "failures": failures(rows), "summary": summary(rows)}
        dac[corner] = dac_steps(vvp, params, work)

    run = [("Command", args.command),
           ("Parameters", f"{args.params}/CORNER/model_params.txt"),
           ("Revision", git_revision()),
           ("Date", datetime.date.today().isoformat())]
    notes = pathlib.Path(args.notes).read_text() if args.notes else ""
    pathlib.Path(args.out).write_text(document(corners, calibration, dac, run, notes))
    print(f"model_records: {args.out} written")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        sys.exit(1)
