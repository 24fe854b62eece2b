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


def test_command_reads_wrdata(tmp_path, capsys):
    density = math.sqrt(4 * noise_ppm.BOLTZMANN * KELVIN_70C * 10e6)
    (tmp_path / "noise_input.data").write_text(
        "".join(f" {f:.9e}\t{density:.9e}\n" for f in log_grid()))
    (tmp_path / "noise_vsens.data").write_text(" 0.000000e+00\t6.000000e-01\n")
    assert noise_ppm.main(["--dir", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["res_ppm"]) == pytest.approx(43.3, abs=0.1)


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
    (tmp_path / "noise_input.data").write_text(spectrum)
    (tmp_path / "noise_vsens.data").write_text(vsens)
    assert noise_ppm.main(["--dir", str(tmp_path)]) == 1


def test_missing_files_fail(tmp_path):
    assert noise_ppm.main(["--dir", str(tmp_path)]) == 1
