# ============================================================================
# test_noise_ppm.py       Known answers for the noise arithmetic
# ============================================================================

import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import noise_ppm  # noqa: E402

KELVIN_70C = 343.15


def log_grid(start=1.0, stop=100.0, per_decade=20):
    count = int(round(per_decade * math.log10(stop / start)))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def test_sensor_alone_known_answer():
    # a bare 10 MOhm at 70 C over 1 to 100 Hz: 4.33 uV, 43 ppm at 0.60 V
    density = math.sqrt(4 * noise_ppm.BOLTZMANN * KELVIN_70C * 10e6)
    spectrum = [(frequency, density) for frequency in log_grid()]
    rms = noise_ppm.band_rms(spectrum)
    assert rms * 1e6 == pytest.approx(4.33, abs=0.005)
    assert noise_ppm.resolution_ppm(rms, 0.60) == pytest.approx(43.3, abs=0.1)
    assert noise_ppm.resistor_rms(10e6, KELVIN_70C) * 1e6 == pytest.approx(4.33, abs=0.005)


def test_flicker_known_answer():
    # K/f in V^2/Hz integrates to K ln(100)
    constant = 1e-12
    spectrum = [(frequency, math.sqrt(constant / frequency)) for frequency in log_grid(0.5, 200, 7)]
    rms = noise_ppm.band_rms(spectrum)
    assert rms == pytest.approx(math.sqrt(constant * math.log(100)), rel=1e-6)


def test_band_is_clipped():
    spectrum = [(0.1, 1e-6), (1000.0, 1e-6)]
    assert noise_ppm.band_rms(spectrum) == pytest.approx(1e-6 * math.sqrt(99), rel=1e-9)


def test_six_sigma_is_linear_in_rms():
    # rms is not square-rooted again: doubling it doubles the figure
    assert noise_ppm.resolution_ppm(23.5e-6, 0.6) == pytest.approx(235, abs=0.1)
    assert noise_ppm.resolution_ppm(47e-6, 0.6) == pytest.approx(470, abs=0.1)


@pytest.mark.parametrize("spectrum", [
    [(2.0, 1e-6), (100.0, 1e-6)],
    [(1.0, 1e-6), (50.0, 1e-6)],
    [(1.0, 1e-6), (100.0, 0.0)],
    [(1.0, -1e-6), (100.0, 1e-6)],
    [(100.0, 1e-6), (1.0, 1e-6)],
    [(1.0, 1e-6)],
])
def test_bad_spectra_fail(spectrum):
    with pytest.raises(noise_ppm.NoiseError):
        noise_ppm.band_rms(spectrum)


PARTS = """inoise_total = 5.002010e-06
inoise_total.m.xexpbias.xmnref_1.msky130_fd_pr__nfet_01v8 = 4.000000e-06
inoise_total.m.xexpbias.xmnref_1.msky130_fd_pr__nfet_01v8.1overf = 3.900000e-06
inoise_total.m.xexpbias.xmnref_1.msky130_fd_pr__nfet_01v8.id = 8.888194e-07
inoise_total.m.xgm.xm1n.msky130_fd_pr__pfet_01v8_lvt = 2.000000e-06
inoise_total.m.xgm.xm1n.msky130_fd_pr__pfet_01v8_lvt.1overf = 2.000000e-06
inoise_total_r.xdac.xr1.x0.rbody = 1.000000e-06
inoise_total_r.xdac.xr1.x0.rbody_thermal = 1.000000e-06
inoise_total.m.xamp.xminp.msky130_fd_pr__nfet_01v8_lvt = 1.000000e-07
inoise_total.m.xcmp.xm1.msky130_fd_pr__nfet_01v8 = 1.000000e-08
inoise_total_rsensor = 2.000000e-06
inoise_total_rsensor_thermal = 2.000000e-06
inoise_total_rbase = 1.000000e-07
onoise_total = 6.400000e-04
"""

STATE = """state_ok 1
vcm_error_mv -8.2
residual_op_mv 0.06
"""


def write_run(folder, parts=PARTS, state=STATE, log="Note: Dynamic gmin stepping completed\n", vsens=0.60):
    density = math.sqrt(4 * noise_ppm.BOLTZMANN * KELVIN_70C * 10e6)
    (folder / "noise_input.data").write_text(
        "".join(f" {f:.9e}\t{density:.9e}\n" for f in log_grid()))
    (folder / "noise_vsens.data").write_text(f" 0.000000e+00\t{vsens:.6e}\n")
    (folder / "noise_parts.data").write_text(parts)
    (folder / "noise_state.data").write_text(state)
    (folder / "run.log").write_text(log)


def figures(out):
    return dict(line.split(" = ") for line in out.splitlines() if " = " in line)


def test_block_shares_known_answer():
    # 4, 2, 1 and 2 uV with a small rest: the squares add to the 5 uV total
    total, shares = noise_ppm.block_shares(noise_ppm.read_parts_text(PARTS))
    assert total == pytest.approx(5.00201e-6)
    assert shares["expbias"] == pytest.approx(4e-6, rel=1e-6)
    assert shares["gm"] == pytest.approx(2e-6, rel=1e-6)
    assert shares["dac"] == pytest.approx(1e-6, rel=1e-6)
    assert shares["sensor"] == pytest.approx(2e-6, rel=1e-6)
    assert shares["amp"] == pytest.approx(1e-7, rel=1e-6)
    assert shares["bench"] == pytest.approx(1e-7, rel=1e-6)


def test_generators_are_not_counted_twice():
    # the .1overf and .id lines belong to their device, not beside it
    _, totals = noise_ppm.device_totals(noise_ppm.read_parts_text(PARTS))
    assert "m.xexpbias.xmnref_1.msky130_fd_pr__nfet_01v8" in totals
    assert not any(name.endswith((".1overf", ".id", "_thermal")) for name in totals)


def test_parts_that_do_not_add_up_fail():
    parts = PARTS.replace("inoise_total = 5.002010e-06", "inoise_total = 1.000000e-05")
    with pytest.raises(noise_ppm.NoiseError):
        noise_ppm.block_shares(noise_ppm.read_parts_text(parts))


def test_block_without_noise_fails():
    parts = "\n".join(line for line in PARTS.splitlines() if "xcmp" not in line) + "\n"
    parts = parts.replace("inoise_total = 5.002010e-06", "inoise_total = 5.002000e-06")
    with pytest.raises(noise_ppm.NoiseError):
        noise_ppm.block_shares(noise_ppm.read_parts_text(parts))


def test_command_reads_the_run(tmp_path, capsys):
    write_run(tmp_path)
    assert noise_ppm.main(["--dir", str(tmp_path)]) == 0
    result = figures(capsys.readouterr().out)
    assert float(result["res_ppm"]) == pytest.approx(43.3, abs=0.1)
    assert float(result["noise_expbias_uv"]) == pytest.approx(4.0, abs=1e-3)
    assert float(result["share_expbias_pct"]) == pytest.approx(63.95, abs=0.01)
    assert float(result["op_fallbacks"]) == 0
    assert float(result["state_ok"]) == 1


def test_wrong_state_leaves_the_figure_out(tmp_path, capsys):
    write_run(tmp_path, state=STATE.replace("state_ok 1", "state_ok 0"))
    assert noise_ppm.main(["--dir", str(tmp_path)]) == 0
    result = figures(capsys.readouterr().out)
    assert "res_ppm" not in result
    assert "inoise_uv" in result


def test_transient_fallback_leaves_the_figure_out(tmp_path, capsys):
    write_run(tmp_path, log="Warning: source stepping failed\nNote: Transient op started\n")
    assert noise_ppm.main(["--dir", str(tmp_path)]) == 0
    result = figures(capsys.readouterr().out)
    assert "res_ppm" not in result
    assert float(result["op_fallbacks"]) == 1


@pytest.mark.parametrize("spectrum, vsens", [
    ("", " 0 0.6\n"),
    (" 1 2e-6\n 100 abc\n", " 0 0.6\n"),
    (" 1 2e-6 3\n 100 2e-6 3\n", " 0 0.6\n"),
    (" 1 2e-6\n 100 2e-6\n", ""),
    (" 1 2e-6\n 100 2e-6\n", " 0 -0.6\n"),
    (" 1 2e-6\n 100 2e-6\n", " 0 0.6\n 1 0.6\n"),
    (" 1 nan\n 100 2e-6\n", " 0 0.6\n"),
])
def test_garbled_files_fail(tmp_path, spectrum, vsens):
    write_run(tmp_path)
    (tmp_path / "noise_input.data").write_text(spectrum)
    (tmp_path / "noise_vsens.data").write_text(vsens)
    assert noise_ppm.main(["--dir", str(tmp_path)]) == 1


@pytest.mark.parametrize("name, text", [
    ("noise_parts.data", ""),
    ("noise_parts.data", "inoise_total = abc\n"),
    ("noise_parts.data", "inoise_total 5e-6\n"),
    ("noise_parts.data", PARTS + "inoise_total_rsensor = 2e-06\n"),
    ("noise_state.data", ""),
    ("noise_state.data", "state_ok 2\n"),
    ("noise_state.data", "state_ok yes\n"),
    ("noise_state.data", "state_ok 1 2\n"),
])
def test_garbled_parts_and_state_fail(tmp_path, name, text):
    write_run(tmp_path)
    (tmp_path / name).write_text(text)
    assert noise_ppm.main(["--dir", str(tmp_path)]) == 1


@pytest.mark.parametrize("name", ["noise_input.data", "noise_vsens.data", "noise_parts.data",
                                  "noise_state.data", "run.log"])
def test_missing_files_fail(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    assert noise_ppm.main(["--dir", str(tmp_path)]) == 1


BLOCK_STATE = """state_ok 1
ir0_na 60.7
vsens_v 0.607
ir_noise_uv 15.45
"""


def block_run(folder, state=BLOCK_STATE, log="Note: Dynamic gmin stepping completed\n"):
    (folder / "expbias_noise_state.data").write_text(state)
    (folder / "run.log").write_text(log)
    return ["--dir", str(folder), "--only-state", "--state", "expbias_noise_state.data",
            "--gated", "ir_noise_uv"]


def test_block_state_prints_its_figures(tmp_path, capsys):
    assert noise_ppm.main(block_run(tmp_path)) == 0
    result = figures(capsys.readouterr().out)
    assert float(result["ir_noise_uv"]) == pytest.approx(15.45)
    assert float(result["ir0_na"]) == pytest.approx(60.7)


@pytest.mark.parametrize("state, log", [
    (BLOCK_STATE.replace("state_ok 1", "state_ok 0"), ""),
    (BLOCK_STATE, "Note: Transient op started\nNote: Transient op finished successfully\n"),
])
def test_block_state_gates_its_figure(tmp_path, capsys, state, log):
    assert noise_ppm.main(block_run(tmp_path, state, log)) == 0
    result = figures(capsys.readouterr().out)
    assert "ir_noise_uv" not in result
    assert float(result["ir0_na"]) == pytest.approx(60.7)


@pytest.mark.parametrize("state", ["", "ir0_na 60.7\n", BLOCK_STATE.replace("ir_noise_uv 15.45\n", ""),
                                   BLOCK_STATE.replace("60.7", "sixty")])
def test_block_state_garbled_fails(tmp_path, state):
    assert noise_ppm.main(block_run(tmp_path, state)) == 1


def test_block_state_without_log_fails(tmp_path):
    arguments = block_run(tmp_path)
    (tmp_path / "run.log").unlink()
    assert noise_ppm.main(arguments) == 1
