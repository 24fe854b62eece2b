# ============================================================================
# test_datasheet_plots.py Known answers for the datasheet plot inputs
# ============================================================================

import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots as plots  # noqa: E402

SWEEP = CASES / "datasheet_sweep.csv"
TRACE = CASES / "datasheet_channel_trace.data"
SPECTRUM = CASES / "datasheet_noise_input.data"

LSB = 0.2 / 256
VREF = 0.55


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def dac_text(steps_mv):
    """wrdata pairs of code and VAM for the given 255 steps."""
    vam = VREF
    lines = [f" {0:.8e}  {vam:.8e} "]
    for code, step in enumerate(steps_mv, 1):
        vam += step * 1e-3
        lines.append(f" {code:.8e}  {vam:.8e} ")
    return "\n".join(lines) + "\n"


def ideal_steps():
    # one wide step from code 127 and one narrow from code 63
    steps = [LSB * 1e3] * 255
    steps[127] = 0.810
    steps[63] = 0.500
    return steps


# ---------------------------------------------------------------------------
# Sweep of the logic bench
# ---------------------------------------------------------------------------
def test_sweep_known_answer():
    rows = plots.read_sweep(SWEEP)
    assert [row["rb_ohm"] for row in rows] == [60e3, 250e3, 1e6, 4e6, 10e6]
    first, last = rows[0], rows[-1]
    assert first["bias_index"] == 45
    assert first["vsens_v"] == pytest.approx(0.62739, abs=1e-9)
    assert first["dac_code"] == 99
    assert last["bias_index"] == 1
    assert last["wake_us"] == pytest.approx(2452.0)
    assert last["residual_mv"] == pytest.approx(-0.334)
    assert all(row["half"] == 1 for row in rows)


def test_sweep_worst_residual_in_both_orders():
    # the residual is signed, and its size decides
    rows = plots.read_sweep(SWEEP)
    assert plots.worst_of(rows, "residual_mv", magnitude=True)["rb_ohm"] == 60e3
    assert plots.worst_of(rows[::-1], "residual_mv", magnitude=True)["rb_ohm"] == 60e3
    assert plots.worst_of(rows, "residual_mv")["rb_ohm"] == 60e3
    for row in rows:
        if row["rb_ohm"] == 10e6:
            row["residual_mv"] = -0.350
    assert plots.worst_of(rows, "residual_mv", magnitude=True)["rb_ohm"] == 10e6
    assert plots.worst_of(rows[::-1], "residual_mv", magnitude=True)["rb_ohm"] == 10e6
    assert plots.worst_of(rows, "residual_mv")["rb_ohm"] == 60e3
    assert plots.worst_of(rows, "wake_us")["rb_ohm"] == 10e6
    assert plots.worst_of(rows[::-1], "wake_us")["rb_ohm"] == 10e6


@pytest.mark.parametrize("old, new", [
    ("rb_ohm,bias_index", "rb,bias_index"),
    ("60000,45,0.62739", "60000,45,0.62739,7"),
    ("60000,45,0.62739,99", "60000,45,0.62739"),
    ("60000,45,", "60000,sixty,"),
    ("60000,45,", "60000,60,"),
    ("60000,45,0.62739,99,1", "60000,45,0.62739,99,2"),
    ("60000,45,0.62739,99", "60000,45,0.62739,256"),
    ("60000,45,0.62739,99,1,0.344", "60000,45,0.62739,99,1,0.344mV"),
    ("60000,45,0.62739", "60000,45,-0.62739"),
    ("60000,45,0.62739", "60000,45,nan"),
    ("60000,45,", "-60000,45,"),
    ("60000,45,", "1e+06,45,"),
    ("250000,33,0.66383,145,1,0.162,472.0", "250000,33,0.66383,145,1,0.162,0"),
])
def test_sweep_garbled_fails(tmp_path, old, new):
    text = SWEEP.read_text()
    assert old in text
    path = write(tmp_path, "logic_sweep.csv", text.replace(old, new, 1))
    with pytest.raises(plots.PlotError):
        plots.read_sweep(path)


def test_sweep_empty_or_header_only_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_sweep(write(tmp_path, "empty.csv", ""))
    with pytest.raises(plots.PlotError):
        plots.read_sweep(write(tmp_path, "header.csv", SWEEP.read_text().splitlines()[0] + "\n"))


# ---------------------------------------------------------------------------
# Wake-up trace of the channel bench
# ---------------------------------------------------------------------------
def test_trace_known_wake_up():
    # pd falls through half of vdd at 22 us, done rises through it at 493 us
    trace = plots.read_trace(TRACE)
    released, done = plots.wake_up(trace)
    assert released == pytest.approx(22e-6, abs=1e-12)
    assert done == pytest.approx(493e-6, abs=1e-12)
    assert (done - released) * 1e6 == pytest.approx(471.0, abs=1e-6)


def test_trace_matches_printed_wake_up():
    trace = plots.read_trace(TRACE)
    assert plots.check_printed_wake(trace, "wake_us = 471.002\n") == pytest.approx(471.0)
    with pytest.raises(plots.PlotError):
        plots.check_printed_wake(trace, "wake_us = 942.0\n")
    with pytest.raises(plots.PlotError):
        plots.check_printed_wake(trace, "residual_mv = 0.25\n")


def test_trace_with_swapped_pd_fails(tmp_path):
    # pd rising instead of falling leaves no release, so no wake-up
    lines = TRACE.read_text().splitlines()
    swapped = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[3] = f"{1 - float(fields[3]):.8e}"
        swapped.append(" ".join(fields))
    trace = plots.read_trace(write(tmp_path, "trace.data", "\n".join(swapped) + "\n"))
    with pytest.raises(plots.PlotError, match="pd"):
        plots.wake_up(trace)


def test_trace_done_before_release_is_not_wake_up(tmp_path):
    # done high from an earlier state while pd is still high does not count
    lines = TRACE.read_text().splitlines()
    changed = [lines[0]]
    for number, line in enumerate(lines[1:]):
        fields = line.split()
        if number == 1:
            fields[4] = f"{1.0:.8e}"
        changed.append(" ".join(fields))
    trace = plots.read_trace(write(tmp_path, "trace.data", "\n".join(changed) + "\n"))
    released, done = plots.wake_up(trace)
    assert (done - released) * 1e6 == pytest.approx(471.0, abs=1e-6)


@pytest.mark.parametrize("change", ["header", "column", "word", "time", "inf"])
def test_trace_garbled_fails(tmp_path, change):
    lines = TRACE.read_text().splitlines()
    if change == "header":
        lines[0] = lines[0].replace("pd_trace", "pdlevel")
    elif change == "column":
        lines[5] = " ".join(lines[5].split()[:-1])
    elif change == "word":
        lines[5] = lines[5].replace("1.92000000e+02", "1.92e+02x")
    elif change == "time":
        lines[6], lines[7] = lines[7], lines[6]
    elif change == "inf":
        lines[5] = lines[5].replace("1.92000000e+02", "inf")
    with pytest.raises(plots.PlotError):
        plots.read_trace(write(tmp_path, "trace.data", "\n".join(lines) + "\n"))


def test_trace_header_only_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_trace(write(tmp_path, "trace.data", TRACE.read_text().splitlines()[0] + "\n"))


@pytest.mark.parametrize("code, index", [(0, 0), (13, 13), (32 + 0, 14), (32 + 6, 20), (64 + 4, 32),
                                         (64 + 31, 59), (96 + 31, 59)])
def test_bias_index_known_answers(code, index):
    assert plots.bias_index(code) == index


@pytest.mark.parametrize("code", [-1, 128, 20.5])
def test_bias_index_rejects_a_code_that_is_not_one(code):
    with pytest.raises(plots.PlotError):
        plots.bias_index(code)


# ---------------------------------------------------------------------------
# Input noise
# ---------------------------------------------------------------------------
def test_spectrum_known_answer():
    # 4kTRb of a bare 10 MOhm at 70 C, 4.33 uV rms from 1 to 100 Hz
    spectrum = plots.read_spectrum(SPECTRUM)
    assert len(spectrum) == 21
    assert spectrum[0][0] == pytest.approx(1.0)
    assert spectrum[-1][0] == pytest.approx(100.0)
    assert plots.band_rms(spectrum) * 1e6 == pytest.approx(4.3316, abs=2e-4)


@pytest.mark.parametrize("change", ["negative", "zero", "order", "narrow", "column", "text", "empty"])
def test_spectrum_garbled_fails(tmp_path, change):
    lines = SPECTRUM.read_text().splitlines()
    if change == "negative":
        lines[4] = lines[4].replace(" 4.3", "-4.3")
    elif change == "zero":
        lines[4] = lines[4].split()[0] + " 0.0"
    elif change == "order":
        lines[3], lines[4] = lines[4], lines[3]
    elif change == "narrow":
        lines = lines[:-3]
    elif change == "column":
        lines[4] += " 1.0"
    elif change == "text":
        lines[4] = lines[4].replace("e-07", "e-0x")
    elif change == "empty":
        lines = []
    with pytest.raises(plots.PlotError):
        plots.read_spectrum(write(tmp_path, "noise_input.data", "\n".join(lines) + "\n"))


# ---------------------------------------------------------------------------
# DAC steps
# ---------------------------------------------------------------------------
def test_dac_known_answer(tmp_path):
    vam = plots.read_dac(write(tmp_path, "dacstep_vam.data", dac_text(ideal_steps())))
    assert len(vam) == 256
    assert vam[0] == pytest.approx(VREF)
    steps = plots.dac_steps_mv(vam)
    code, step = plots.largest_step(steps)
    assert code == 127
    assert step == pytest.approx(0.810, abs=1e-6)
    assert min(steps) == pytest.approx(0.500, abs=1e-6)
    assert steps.index(min(steps)) == 63


def test_dac_largest_step_in_both_orders():
    assert plots.largest_step([0.78, 0.81, 0.79]) == (1, 0.81)
    assert plots.largest_step([0.79, 0.81, 0.78]) == (1, 0.81)
    assert plots.largest_step([0.81, 0.78]) == (0, 0.81)
    assert plots.largest_step([0.78, 0.81]) == (1, 0.81)


def test_dac_matches_printed_step(tmp_path):
    vam = plots.read_dac(write(tmp_path, "dacstep_vam.data", dac_text(ideal_steps())))
    assert plots.check_printed_step(vam, "max_step_mv = 0.810000\n") == pytest.approx(0.810, abs=1e-6)
    with pytest.raises(plots.PlotError):
        plots.check_printed_step(vam, "max_step_mv = 1.62\n")
    with pytest.raises(plots.PlotError):
        plots.check_printed_step(vam, "max_step_mv = 0.405\n")
    with pytest.raises(plots.PlotError):
        plots.check_printed_step(vam, "state_error = 1\n")


def test_dac_falling_ladder_gives_negative_steps(tmp_path):
    steps = [-step for step in ideal_steps()]
    vam = plots.read_dac(write(tmp_path, "dacstep_vam.data", dac_text(steps)))
    code, step = plots.largest_step(plots.dac_steps_mv(vam))
    assert step == pytest.approx(-0.500, abs=1e-6)
    assert code == 63


@pytest.mark.parametrize("change", ["short", "skip", "column", "text", "empty"])
def test_dac_garbled_fails(tmp_path, change):
    lines = dac_text(ideal_steps()).splitlines()
    if change == "short":
        lines = lines[:-1]
    elif change == "skip":
        lines[10] = lines[10].replace("1.00000000e+01", "1.10000000e+01", 1)
    elif change == "column":
        lines[10] += " 0.5"
    elif change == "text":
        lines[10] = lines[10].split()[0] + " vam"
    elif change == "empty":
        lines = []
    with pytest.raises(plots.PlotError):
        plots.read_dac(write(tmp_path, "dacstep_vam.data", "\n".join(lines) + "\n"))


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------
def fake_run(folder, corners=plots.CORNERS, sweep=True, point=plots.CHANNEL_POINT):
    if sweep:
        (folder / "spec/logic/tt").mkdir(parents=True)
        shutil.copy(SWEEP, folder / "spec/logic/tt/logic_sweep.csv")
    channel = folder / "spec/channel" / point
    channel.mkdir(parents=True)
    shutil.copy(TRACE, channel / plots.TRACE_FILE)
    (channel / "run.log").write_text("wake_us = 471.002\nresidual_mv = 0.256\n")
    for corner in corners:
        (folder / "spec/noise" / corner).mkdir(parents=True)
        shutil.copy(SPECTRUM, folder / "spec/noise" / corner / plots.SPECTRUM_FILE)
        (folder / "spec/dacstep" / corner).mkdir(parents=True)
        (folder / "spec/dacstep" / corner / plots.DAC_FILE).write_text(dac_text(ideal_steps()))
        (folder / "spec/dacstep" / corner / "run.log").write_text("max_step_mv = 0.810000\n")
    return folder


def test_run_folder_inputs(tmp_path):
    run = fake_run(tmp_path / "run")
    assert len(plots.load("sweep", [run])) == 5
    assert plots.load("wakeup", [run])["bias_trace"][-1] == 38
    assert sorted(plots.load("noise", [run])) == sorted(plots.CORNERS)
    assert len(plots.load("dacsteps", [run])["ff"]) == 256


def test_run_folders_are_searched_in_order(tmp_path):
    first = fake_run(tmp_path / "first", corners=(), sweep=False)
    second = fake_run(tmp_path / "second")
    assert len(plots.load("sweep", [first, second])) == 5
    with pytest.raises(plots.PlotError, match="logic_sweep"):
        plots.load("sweep", [first])


def test_channel_point_named_with_its_capacitance(tmp_path):
    run = fake_run(tmp_path / "run", point="tt_csens_5p_rb_1000000.0")
    assert plots.load("wakeup", [run])["bias_trace"][-1] == 38


def test_channel_point_at_another_rb_is_not_taken(tmp_path):
    run = fake_run(tmp_path / "run", point="tt_csens_5p_rb_60000.0")
    with pytest.raises(plots.PlotError, match="channel"):
        plots.load("wakeup", [run])


def test_missing_corner_fails(tmp_path):
    run = fake_run(tmp_path / "run", corners=("tt", "ff"))
    with pytest.raises(plots.PlotError, match="ss"):
        plots.load("noise", [run])


def test_trace_without_its_log_fails(tmp_path):
    run = fake_run(tmp_path / "run")
    (run / "spec/channel" / plots.CHANNEL_POINT / "run.log").unlink()
    with pytest.raises(OSError):
        plots.load("wakeup", [run])


def test_missing_sweep_fails_the_run(tmp_path, capsys):
    run = fake_run(tmp_path / "run", sweep=False)
    code = plots.main(["--run", str(run), "--out", str(tmp_path / "plots"), "--only", "sweep"])
    assert code == 1
    assert "logic_sweep.csv" in capsys.readouterr().err


def test_parsing_needs_no_matplotlib():
    script = (
        "import sys\n"
        "sys.modules['matplotlib'] = None\n"
        f"sys.path.insert(0, {str(ROOT / 'scripts')!r})\n"
        "import datasheet_plots as plots\n"
        f"rows = plots.read_sweep({str(SWEEP)!r})\n"
        f"trace = plots.read_trace({str(TRACE)!r})\n"
        f"spectrum = plots.read_spectrum({str(SPECTRUM)!r})\n"
        "print(len(rows), len(trace['time']), len(spectrum))\n"
    )
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, check=True)
    assert result.stdout.split() == ["5", "14", "21"]


def test_plots_are_drawn(tmp_path):
    pytest.importorskip("matplotlib", reason="matplotlib is not installed, so nothing is drawn")
    run = fake_run(tmp_path / "run")
    out = tmp_path / "plots"
    assert plots.main(["--run", str(run), "--out", str(out)]) == 0
    for name in plots.PLOTS.values():
        path = out / name
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert path.stat().st_size < 100_000


def test_missing_sweep_leaves_the_other_plots(tmp_path, capsys):
    pytest.importorskip("matplotlib", reason="matplotlib is not installed, so nothing is drawn")
    run = fake_run(tmp_path / "run", sweep=False)
    out = tmp_path / "plots"
    assert plots.main(["--run", str(run), "--out", str(out)]) == 1
    assert "logic_sweep.csv" in capsys.readouterr().err
    assert not (out / plots.PLOTS["sweep"]).exists()
    for name in ("wakeup", "noise", "dacsteps"):
        assert (out / plots.PLOTS[name]).stat().st_size > 0
