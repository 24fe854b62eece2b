#!/usr/bin/env python3
# ============================================================================
# logic_current.py    Supply current of the logic as kit cells
# ============================================================================
"""Runs after each channel transient, in its folder.  The channel runs the
logic as RTL, which draws no supply current, so this script simulates the
synthesised logic as kit cells at the same corner and adds its current to
the analog supply current that the transient printed.

The logic is simulated for two clocks while it counts its start-up clocks
after pd falls.  Every register is clocked then, while after done the clock
gate stops all but the reset synchroniser, so this current bounds the
logic's current while the outputs are read.  The models come from the
header that signoff wrote at the top of the transient's own deck."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
WINDOW = (25e-6, 45e-6)
MEASURE = re.compile(r"^\s*ilogic\s*=\s*(\S+)", re.M)
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


class CurrentError(Exception):
    pass


def deck_header(run_deck):
    """The model and corner lines that signoff put ahead of the deck's body."""
    lines = run_deck.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise CurrentError("the transient's deck has no title line")
    for number, line in enumerate(lines):
        if line.strip() == ".include cells.spice":
            header = lines[1:number]
            if not any(line.startswith((".lib", ".include")) for line in header):
                raise CurrentError("the header of the transient's deck holds no models")
            if not any(line.startswith(".temp") for line in header):
                raise CurrentError("the header of the transient's deck sets no temperature")
            return header
    raise CurrentError("no '.include cells.spice' ends the header of the transient's deck")


def printed_value(log, name):
    values = {key: value for key, value in VALUE.findall(log)}
    if name not in values:
        raise CurrentError(f"the transient printed no {name}")
    try:
        return float(values[name])
    except ValueError:
        raise CurrentError(f"{name} = {values[name]} is not a number") from None


def logic_deck(header, vdd, pdk_root, calib_netlist):
    high = f"{vdd:g}"
    pins = {"wait4": 0, "wait3": 0, "wait2": 0, "wait1": high, "wait0": 0,
            "gain1": high, "gain0": 0, "q": 0}
    lines = [
        "logic: kit-cell calib counting its start-up clocks",
        *header,
        f".include {pdk_root}/{KIT_CELLS}",
        f".include {calib_netlist}",
        f"vsupply vdd 0 {high}",
        "vlogic vdd vlogic 0",
        f"vclkin clkin 0 pulse(0 {high} 5u 2n 2n 4.998u 10u)",
        f"vpdin pdin 0 pwl(0 {high} 3u {high} 3.002u 0)",
        "xbufclk clkin 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2",
        "xbufpd pdin 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2",
    ]
    for pin, level in pins.items():
        lines.append(f"xbuf{pin} {pin}_level 0 0 vdd vdd {pin} sky130_fd_sc_hd__buf_2")
        lines.append(f"v{pin} {pin}_level 0 {level}")
    outputs = " ".join(f"bias{bit}" for bit in range(6, -1, -1)) + " " + \
        " ".join(f"dac{bit}" for bit in range(7, -1, -1))
    lines += [
        f"xlogic vlogic 0 clk pd wait4 wait3 wait2 wait1 wait0 gain1 gain0 q {outputs}"
        " half amp_gain1 amp_gain0 done err calib",
        ".option method=gear",
        ".control",
        "set num_threads=1",
        "save i(vlogic)",
        f"tran 0.5u {WINDOW[1] * 1e6:g}u",
        f"meas tran ilogic avg i(vlogic) from={WINDOW[0] * 1e6:g}u to={WINDOW[1] * 1e6:g}u",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def logic_current(output):
    if re.search(r"^\s*(Error|Fatal)\b|simulation\(s\) aborted|Timestep too small", output, re.M):
        raise CurrentError("ngspice failed in the logic run")
    found = MEASURE.findall(output)
    if len(found) != 1:
        raise CurrentError("the logic run measured no current")
    try:
        current = float(found[0])
    except ValueError:
        raise CurrentError(f"ilogic = {found[0]} is not a number") from None
    if current < 0:
        raise CurrentError(f"the logic returns {-current:g} A to its supply")
    return current


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--calib", default=str(ROOT / "build" / "calib.spice"))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.dir)

    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        header = deck_header((folder / "run.sp").read_text())
        analog = printed_value((folder / "run.log").read_text(), "ianalog_ua")
        deck = folder / "logic_current.sp"
        deck.write_text(logic_deck(header, vdd, os.environ.get("PDK_ROOT", "/opt/pdk"), args.calib))
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        output = run.stdout + run.stderr
        (folder / "logic_current.log").write_text(output)
        if run.returncode != 0:
            raise CurrentError(f"ngspice exited with {run.returncode} in the logic run")
        logic = logic_current(output)
    except KeyError:
        print("logic_current: SIGNOFF_VDD is not set", file=sys.stderr)
        return 1
    except (OSError, ValueError, CurrentError) as error:
        print(f"logic_current: {error}", file=sys.stderr)
        return 1

    print(f"ilogic_ua = {logic * 1e6:.4f}")
    print(f"iactive_ua = {analog + logic * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
