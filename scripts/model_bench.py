#!/usr/bin/env python3
# ============================================================================
# model_bench.py      Model parameters from block benches, model against chain
# ============================================================================
"""Runs the block benches of the model at the corner that signoff sets, turns
their logs into the parameter file of model/channel.sv, runs the model in
Icarus and the same dR step on transistors at the model's codes, and prints
the figures of the model bench."""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
STD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

IB = 60e-9
INDICES = 60
LSB = 0.2 / 256
GAINS = (128, 32, 8)
CLOCK = 10e-6
SETTLE_TAUS = 5.0
NOISE_BAND = (1.0, 100.0)
STEP_TIME = 50e-9
KNEE = 0.1
STEP_PPM = 1000.0

# signoff counts this bench as one run on one core, so its decks go one at
# a time
JOBS = 1

# Messages that void an ngspice run
BAD_RUN = ("Error", "failed!", "Transient op started", "no such variable",
           "Warning from checkvalid", "Timestep too small")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Numbers and log lines
# ---------------------------------------------------------------------------
def number(text, what="value"):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what}: {text!r} is not finite")
    return value


def check_log(text, name="run"):
    for line in text.splitlines():
        for mark in BAD_RUN:
            if mark in line:
                raise BenchError(f"{name}: {line.strip()}")


def figures(text, name="run"):
    """Every "name = number" line of a log, as lists; measures inside loops
    repeat their names, so only need() insists on one value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        key, value = match.groups()
        found.setdefault(key, []).append(value)
    return found


def need(found, key, name="run"):
    if key not in found:
        raise BenchError(f"{name}: {key} missing")
    if len(found[key]) != 1:
        raise BenchError(f"{name}: {key} printed {len(found[key])} times")
    return number(found[key][0], f"{name}: {key}")


def rows(text, tag, count, name="run"):
    """Lines "tag v1 v2 ..." with count numbers each."""
    result = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != count + 1:
            raise BenchError(f"{name}: {tag} line has {len(fields) - 1} values, not {count}")
        result.append([number(field, f"{name}: {tag}") for field in fields[1:]])
    return result


# ---------------------------------------------------------------------------
# expbias
# ---------------------------------------------------------------------------
def index_scale(index):
    coarse = min(index // 14, 2)
    fine = index - 14 * coarse
    return 5.0 ** coarse * 1.121 ** fine


def expbias_params(text):
    found = figures(text, "expbias")
    table = rows(text, "ir_index", 3, "expbias")
    if len(table) != INDICES:
        raise BenchError(f"expbias: {len(table)} indices, not {INDICES}")
    params = {}
    for position, (index, current, level) in enumerate(table):
        if round(index) != position:
            raise BenchError(f"expbias: index {index:g} out of order")
        if current <= 0:
            raise BenchError(f"expbias: current {current:g} at index {position} is not positive")
        if not 0.45 < level < 0.9:
            raise BenchError(f"expbias: sensor at {level:g} V for index {position}, off its window")
        params[f"ir_err_{position}"] = current / (IB * index_scale(position)) - 1
    settle = {}
    for key in ("bias_settle_us", "sink_settle_us"):
        settle[key] = need(found, key, "expbias")
        if settle[key] <= 0:
            raise BenchError(f"expbias: {key} is not positive")
    params["ib"] = IB
    params["ir_open"] = need(found, "open_v", "expbias")
    params["ir_knee"] = KNEE
    params["bias_tau"] = settle["bias_settle_us"] * 1e-6 / math.log(100)
    params["loop_tau"] = settle["sink_settle_us"] * 1e-6 / math.log(100)
    return params


# ---------------------------------------------------------------------------
# dac
# ---------------------------------------------------------------------------
def dac_params(text):
    found = figures(text, "dac")
    table = rows(text, "vam_slot", 2, "dac")  # VAM less vref
    if len(table) != 11:
        raise BenchError(f"dac: {len(table)} slots, not 11")
    levels = []
    for position, (slot, level) in enumerate(table):
        if round(slot) != position:
            raise BenchError(f"dac: slot {slot:g} out of order")
        levels.append(level)
    vref = need(found, "vref_v", "dac")
    zero = levels[0]
    params = {"vref": vref, "dac_offset": zero}
    for bit in range(8):
        weight = levels[bit + 1] - zero
        if not 0.5 < weight / (LSB * 2 ** bit) < 1.5:
            raise BenchError(f"dac: bit {bit} weighs {weight * 1e3:.4f} mV")
        params[f"dac_bit_{bit}"] = weight
    params["dac_half"] = levels[10] - zero
    if not 0.25 < params["dac_half"] / LSB < 0.75:
        raise BenchError(f"dac: half weighs {params['dac_half'] * 1e3:.4f} mV")
    params["vam_pd"] = need(found, "vam_pd_v", "dac")
    sum_error = levels[9] - (zero + sum(params[f"dac_bit_{bit}"] for bit in range(8)))
    return params, {"dac_sum_err_mv": sum_error * 1e3}


# ---------------------------------------------------------------------------
# gm and amp
# ---------------------------------------------------------------------------
def gain_params(text):
    found = figures(text, "gain")
    if need(found, "state_ok", "gain") != 1:
        raise BenchError("gain: the chain's state is off (vcm or output margin)")
    table = rows(text, "segment", 7, "gain")
    settings = {round(row[0]): row[1:] for row in table}
    if sorted(settings) != sorted(GAINS) or len(table) != len(GAINS):
        raise BenchError(f"gain: segments for {sorted(settings)}, not {sorted(GAINS)}")
    params = {}
    for setting in GAINS:
        in_base, out_base, in_high, out_high, in_low, out_low = settings[setting]
        if in_high == in_low:
            raise BenchError(f"gain: no input step at gain {setting}")
        measured = (out_high - out_low) / (in_high - in_low)
        if not 0.5 < measured / setting < 1.5:
            raise BenchError(f"gain: {measured:g} at setting {setting}")
        params[f"gain_err_{setting}"] = measured / setting - 1
        params[f"offset_{setting}"] = in_base - out_base / measured
    tau = need(found, "tau_us", "gain")
    if tau <= 0:
        raise BenchError("gain: settling time is not positive")
    params["amp_tau"] = tau * 1e-6
    params["vout_max"] = need(found, "swing_high_v", "gain")
    params["vout_min"] = need(found, "swing_low_v", "gain")
    if params["vout_max"] < 0.5 or params["vout_min"] > -0.5:
        raise BenchError(f"gain: swing {params['vout_min']:g} to {params['vout_max']:g} V "
                         "does not reach 0.5 V either way")
    params["vout_pd"] = need(found, "vout_pd_v", "gain")
    return params, {"gain_drift_mv": need(found, "drift_mv", "gain")}


# ---------------------------------------------------------------------------
# Comparator
# ---------------------------------------------------------------------------
def comparator_offset(decisions):
    """Threshold from (output, q) pairs: midway between the highest output
    read low and the lowest read high, which must not overlap."""
    lows = [level for level, bit in decisions if bit < 0.5]
    highs = [level for level, bit in decisions if bit >= 0.5]
    if not lows or not highs:
        raise BenchError("cmp: the ramp never crosses the comparator's threshold")
    low, high = max(lows), min(highs)
    if low >= high:
        raise BenchError(f"cmp: decisions overlap ({low * 1e3:.3f} mV low, {high * 1e3:.3f} mV high)")
    return (low + high) / 2, high - low


def cmp_params(text):
    found = figures(text, "cmp")
    table = rows(text, "decision", 3, "cmp")
    if len(table) < 20:
        raise BenchError(f"cmp: {len(table)} decisions, fewer than 20")
    offset, resolution = comparator_offset([(level, bit) for _, level, bit in table])
    q_pd = need(found, "q_pd_level", "cmp")
    if 0.1 < q_pd < 0.9:
        raise BenchError(f"cmp: q sits at {q_pd:g} of vdd in power-down")
    delay = need(found, "tdec_ns", "cmp")
    if not 0 < delay < 1000:
        raise BenchError(f"cmp: decision time {delay:g} ns")
    params = {"cmp_offset": offset, "cmp_delay": delay * 1e-9, "q_pd": round(q_pd)}
    return params, {"cmp_resolution_mv": resolution * 1e3}


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------
def noise_params(text, state_text):
    found = figures(text, "noise")
    state = {}
    for line in state_text.splitlines():
        fields = line.split()
        if fields:
            if len(fields) != 2:
                raise BenchError(f"noise: state line {line.strip()!r}")
            state[fields[0]] = number(fields[1], f"noise: {fields[0]}")
    if state.get("state_ok") != 1:
        raise BenchError("noise: the noise bench's operating point is off")
    rms = need(found, "inoise_ngspice_uv", "noise") * 1e-6
    if rms <= 0:
        raise BenchError("noise: input noise is not positive")
    density = rms / math.sqrt(NOISE_BAND[1] - NOISE_BAND[0])
    return {"noise_density": density, "noise_band": NOISE_BAND[1]}


# ---------------------------------------------------------------------------
# Figures of the model bench
# ---------------------------------------------------------------------------
def read_ppm(level_before, level_after, vsens, gain=128):
    if vsens <= 0:
        raise BenchError(f"sensor voltage {vsens:g} V is not positive")
    return (level_after - level_before) / (gain * vsens) * 1e6


def step_err_pct(model_step, transistor_step):
    if transistor_step == 0:
        raise BenchError("the transistors show no step")
    return 100 * abs(model_step - transistor_step) / abs(transistor_step)


def wait_for(rb, csens, clock=CLOCK):
    """Smallest wait whose wait + 1 clocks of a bias decision cover five
    time constants of the sensor."""
    if rb <= 0 or csens <= 0:
        raise BenchError("Rb and C must be positive")
    clocks = math.ceil(SETTLE_TAUS * rb * csens / clock * (1 - 1e-9)) - 1
    if clocks > 31:
        raise BenchError(f"Rb·C = {rb * csens * 1e6:g} us needs more than 31 clocks of wait")
    return max(clocks, 1)


def model_results(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "result":
            continue
        if len(fields) != 3:
            raise BenchError(f"model: result line {line.strip()!r}")
        if fields[1] in found:
            raise BenchError(f"model: {fields[1]} given twice")
        found[fields[1]] = number(fields[2], f"model: {fields[1]}")
    if "timeout" in found:
        raise BenchError("model: calibration did not finish")
    if found.get("end") != 1:
        raise BenchError("model: the run did not reach its end")
    return found


def bias_index(code):
    coarse = min(code >> 5, 2)
    fine = code & 31
    if coarse < 2 and fine >= 14:
        raise BenchError(f"bias code {code} is no index")
    return 14 * coarse + fine


def write_params(path, params, corner):
    lines = [f"# channel_model parameters at {corner}, from the model bench's block benches"]
    width = max(len(name) for name in params)
    for name in sorted(params):
        lines.append(f"{name:<{width}}  {params[name]:.9e}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    params = {}
    for number_line, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise BenchError(f"{path}:{number_line}: expected a name and a value")
        params[fields[0]] = number(fields[1], f"{path}:{number_line}")
    return params


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def fill_deck(template, header, netlist, std_cells, fields=None):
    lines = template.splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise BenchError("a deck needs its title line first")
    body = "\n".join(lines[1:])
    for key, value in (fields or {}).items():
        body = body.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", body)
    if left:
        raise BenchError(f"deck fields left unfilled: {' '.join(sorted(set(left)))}")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}",
                      f".include {std_cells}", body, ""])


STRIPPED = (re.compile(r"^\.lib\s"),
            re.compile(r"^\.include\s+\S*(/build/|sky130_fd_sc_hd\.spice)"),
            re.compile(r"^\.param\s+vdd\s*="))


def strip_deck(template):
    """A project deck with its own models, cells and vdd taken out, as
    signoff does with its deck benches."""
    kept = []
    dropped = [0, 0, 0]
    for line in template.splitlines():
        for position, pattern in enumerate(STRIPPED):
            if pattern.match(line):
                dropped[position] += 1
                break
        else:
            kept.append(line)
    if dropped[0] != 1 or dropped[1] < 2 or dropped[2] != 1:
        raise BenchError("deck does not carry exactly one .lib, its cell includes and one vdd")
    return "\n".join(kept)


def run_spice(name, deck, folder, env):
    path = folder / f"model_{name}.sp"
    path.write_text(deck)
    log = folder / f"model_{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}")
    check_log(text, name)
    return text


def run_model(vvp, params_file, folder, **plusargs):
    command = ["vvp", "-n", str(vvp), f"+model_params={params_file}"]
    command += [f"+{key}={value}" for key, value in plusargs.items()]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    label = "_".join(f"{key}{value}" for key, value in plusargs.items())
    (folder / f"model_run_{label}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout or "error" in result.stderr.lower():
        raise BenchError(f"model run {label} failed")
    return model_results(result.stdout)


def compile_model(folder):
    vvp = folder / "model_run.vvp"
    sources = [ROOT / "model/channel.sv", ROOT / "rtl/calib.sv", ROOT / "benches/model_run.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + [str(s) for s in sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog: " + (result.stderr.strip() or "failed"))
    return vvp


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def environment():
    keys = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "PDK_ROOT")
    missing = [key for key in keys if not os.environ.get(key)]
    if missing:
        raise BenchError("not set: " + " ".join(missing))
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not pathlib.Path(os.environ[key]).is_file():
            raise BenchError(f"{key} names no file")
    std_cells = pathlib.Path(os.environ["PDK_ROOT"]) / STD_CELLS
    if not std_cells.is_file():
        raise BenchError(f"{std_cells} is missing")
    env = dict(os.environ, ROOT=str(ROOT))
    return env, std_cells


def block_params(folder, env, std_cells):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    decks = {}
    for name in ("gain", "cmp", "dac", "expbias"):
        template = (ROOT / f"benches/model_{name}.spice").read_text()
        decks[name] = fill_deck(template, header, netlist, std_cells)
    noise = strip_deck((ROOT / "benches/noise.spice").read_text())
    decks["noise"] = fill_deck(noise, header, netlist, std_cells)

    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        jobs = {name: pool.submit(run_spice, name, deck, folder, env)
                for name, deck in decks.items()}
        logs = {name: job.result() for name, job in jobs.items()}

    params = expbias_params(logs["expbias"])
    extra = {}
    for reader in (dac_params, gain_params, cmp_params):
        part, more = reader(logs[reader.__name__.split("_")[0]])
        params.update(part)
        extra.update(more)
    state = folder / "noise_state.data"
    if not state.is_file():
        raise BenchError("noise: noise_state.data missing")
    params.update(noise_params(logs["noise"], state.read_text()))
    return params, extra


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rb", type=float, default=1e6)
    parser.add_argument("--csens", type=float, default=5e-12)
    parser.add_argument("--wait", type=int, default=2)
    parser.add_argument("--rb-slow", type=float, default=10e6)
    args = parser.parse_args(argv)

    env, std_cells = environment()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    # parameters from the block benches
    params, extra = block_params(folder, env, std_cells)
    params["noise_seed"] = seed
    params["step_time"] = STEP_TIME
    params_file = folder / "model_params.txt"
    write_params(params_file, params, corner)
    print(f"model: parameters written to {params_file}")

    # model at 1 MOhm
    vvp = compile_model(folder)
    fast = run_model(vvp, params_file, folder, rb=args.rb, csens=args.csens, wait=args.wait)
    if fast["err"] != 0 or fast["half"] != 1:
        raise BenchError("model: calibration at 1 MOhm ended with err or without half")
    model_step = fast["after_v"] - fast["before_v"]
    model_ppm = read_ppm(fast["before_v"], fast["after_v"], fast["vsens_v"])

    # transistors at the model's codes
    index = bias_index(int(fast["bias"]))
    template = (ROOT / "benches/model_chain.spice").read_text()
    deck = fill_deck(template, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                     std_cells, {"INDEX": index, "CODE": int(fast["dac"]), "HALF": int(fast["half"])})
    chain_log = run_spice("chain", deck, folder, env)
    chain = figures(chain_log, "chain")
    if need(chain, "state_ok", "chain") != 1:
        raise BenchError("chain: state off (vcm or output margin)")
    applied = (need(chain, "index_applied", "chain"), need(chain, "code_applied", "chain"),
               need(chain, "half_applied", "chain"))
    if tuple(round(value) for value in applied) != (index, fast["dac"], fast["half"]):
        raise BenchError(f"chain: codes {applied} applied, not {(index, fast['dac'], fast['half'])}")
    transistor_step = need(chain, "after_v", "chain") - need(chain, "before_v", "chain")

    # model at 10 MOhm with the wait that its Rb·C needs
    wait_slow = wait_for(args.rb_slow, args.csens)
    slow = run_model(vvp, params_file, folder, rb=args.rb_slow, csens=args.csens, wait=wait_slow,
                     limit_us=10000)
    if slow["err"] != 0:
        raise BenchError("model: calibration at 10 MOhm ended with err")

    print(f"read_ppm = {model_ppm:.4f}")
    print(f"step_err_pct = {step_err_pct(model_step, transistor_step):.4f}")
    print(f"wake10_us = {slow['wake_us']:.3f}")
    print(f"wait10 = {wait_slow}")
    print(f"wake_us = {fast['wake_us']:.3f}")
    print(f"model_step_mv = {model_step * 1e3:.4f}")
    print(f"transistor_step_mv = {transistor_step * 1e3:.4f}")
    chain_ppm = read_ppm(need(chain, "before_v"), need(chain, "after_v"), need(chain, "vsens_v"))
    print(f"transistor_read_ppm = {chain_ppm:.4f}")
    print(f"bias_index = {index}")
    print(f"dac_code = {int(fast['dac'])}")
    print(f"residual_128_mv = {fast['residual_128_mv']:.4f}")
    print(f"gain_err_128_pct = {params['gain_err_128'] * 100:.4f}")
    print(f"ir_err_index_pct = {params[f'ir_err_{index}'] * 100:.4f}")
    for key, value in sorted(extra.items()):
        print(f"{key} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
