#!/usr/bin/env python3
# ============================================================================
# model_check.py      Device sizes against the kit's parameter checks
# ============================================================================
"""Every primitive device size of the given netlists goes into one deck per
corner, which plain ngspice runs with its BSIM4 parameter check on.  A fatal
parameter error removes that size from the deck and the run is repeated, so
that every bad size is listed, and then the check fails."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

KIT_LIB = "sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = (("tt", 27), ("ss", 0), ("ss", 70), ("ff", 0), ("ff", 70))
DONE_MARK = "model_check_done"
PRIMITIVE = re.compile(r"^sky130_fd_pr__\w+$")
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*('[^']*'|\S+)")


class CheckError(Exception):
    pass


def device_kind(model):
    name = model[len("sky130_fd_pr__"):]
    if re.match(r"^(n|p)fet_", name):
        return "mos"
    if name.startswith("res_"):
        return "res"
    if name.startswith("cap_mim"):
        return "cap"
    raise CheckError(f"device {model} is of no kind this check knows")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise CheckError("continuation line before any device")
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def number(text):
    text = text.strip("'")
    try:
        return float(text)
    except ValueError:
        raise CheckError(f"size {text!r} is not a number") from None


def read_sizes(path):
    """Unique (model, w, l, nf) of the primitive devices in one netlist."""
    sizes = set()
    text = pathlib.Path(path).read_text()
    for line in logical_lines(text):
        fields = line.split()
        if not fields or not fields[0][0] in "xX":
            continue
        models = [field for field in fields[1:] if "=" not in field and PRIMITIVE.match(field)]
        if not models:
            continue
        model = models[0]
        params = {key.lower(): value for key, value in ASSIGNMENT.findall(line)}
        kind = device_kind(model)
        if "l" not in params:
            raise CheckError(f"{path}: {fields[0]} has no L")
        width = number(params["w"]) if "w" in params else 0.0
        if kind != "res" and "w" not in params:
            raise CheckError(f"{path}: {fields[0]} has no W")
        fingers = int(number(params.get("nf", "1")))
        sizes.add((model, width, number(params["l"]), fingers))
    return sizes


def device_line(index, size):
    model, width, length, fingers = size
    kind = device_kind(model)
    if kind == "mos":
        return (f"xd{index} mid mid 0 0 {model} w={width:g} l={length:g} nf={fingers} "
                f"ad=0.1 as=0.1 pd=1 ps=1")
    if kind == "res":
        return f"xd{index} mid 0 0 {model} l={length:g}" + (f" w={width:g}" if width else "")
    return f"xd{index} mid 0 {model} w={width:g} l={length:g}"


def write_deck(path, sizes, corner, temp, pdk_root):
    lines = [f"model check at {corner}, {temp} C",
             f".lib {pdk_root}/{KIT_LIB} {corner}",
             f".temp {temp}",
             "vmid mid 0 0.9"]
    lines += [device_line(index, size) for index, size in enumerate(sizes)]
    lines += [".control", "set num_threads=1", "op", f"echo {DONE_MARK}", "quit", ".endc", ".end"]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def fatal_devices(output):
    """Instance indices named by fatal parameter errors in ngspice's output."""
    found = []
    lines = output.splitlines()
    for number_, line in enumerate(lines):
        if line.startswith("Fatal error"):
            follow = " ".join(lines[number_:number_ + 3])
            match = re.search(r"device instance \S*?\.xd(\d+)\.", follow)
            if not match:
                raise CheckError(f"fatal error names no device: {line.strip()}")
            found.append(int(match.group(1)))
    return found


def judge(output):
    """Bad indices, or an error when the run decided nothing."""
    bad = fatal_devices(output)
    if bad:
        return bad
    if re.search(r"could not find a valid modelname|Error", output):
        raise CheckError("ngspice reported an error that is no parameter check")
    if DONE_MARK not in output.splitlines():
        raise CheckError("ngspice stopped before the end of the deck")
    if "simulation(s) aborted" in output:
        raise CheckError("the operating point was aborted")
    return []


def check_corner(sizes, corner, temp, folder, pdk_root):
    remaining = sorted(sizes)
    rejected = []
    for attempt in range(len(sizes) + 1):
        deck = folder / f"{corner}_{temp}_{attempt}.spice"
        write_deck(deck, remaining, corner, temp, pdk_root)
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                             text=True, env=dict(os.environ, HOME=str(folder)))
        output = run.stdout + run.stderr
        (folder / f"{corner}_{temp}_{attempt}.log").write_text(output)
        bad = judge(output)
        if not bad:
            return rejected
        for index in sorted(set(bad), reverse=True):
            rejected.append(remaining.pop(index))
    raise CheckError(f"{corner} {temp} C: no clean run after removing every size")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--out", default="build/modelcheck")
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = pathlib.Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)

    failures = 0
    try:
        sizes = set()
        for path in args.netlists:
            sizes |= read_sizes(path)
        if not sizes:
            raise CheckError("no primitive devices found")
        for corner, temp in CORNERS:
            rejected = check_corner(sizes, corner, temp, folder, pdk_root)
            for model, width, length, fingers in rejected:
                print(f"model_check: {corner} {temp} C: {model} W={width:g} L={length:g} nf={fingers} "
                      f"fails the parameter check")
            failures += len(rejected)
    except (OSError, CheckError) as error:
        print(f"model_check: {error}", file=sys.stderr)
        return 1
    print(f"model_check: {len(sizes)} sizes at {len(CORNERS)} corners, {failures} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
