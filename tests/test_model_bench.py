# ============================================================================
# test_model_bench.py     Known answers for the model bench's arithmetic
# ============================================================================

import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------------------
# Log lines
# ---------------------------------------------------------------------------
def test_figures_and_need():
    found = model_bench.figures("a = 1.5\nb = -2E-03\nlevel = 1\nlevel = 2\nc = 3 at= 4\n")
    assert model_bench.need(found, "a") == 1.5
    assert model_bench.need(found, "b") == -2e-3
    assert "c" not in found
    with pytest.raises(BenchError, match="2 times"):
        model_bench.need(found, "level")
    with pytest.raises(BenchError, match="missing"):
        model_bench.need(found, "d")


@pytest.mark.parametrize("text", ["a = 1.2.3\n", "a = nan\n", "a = inf\n", "a = \n"])
def test_garbled_figure_fails(text):
    found = model_bench.figures(text)
    with pytest.raises(BenchError):
        model_bench.need(found, "a")


@pytest.mark.parametrize("line", [
    "Error: measure  tx  when(WHEN) : out of interval",
    " meas tran tx when v(a)=2 rise=1 failed!",
    "Note: Transient op started",
    "Error: &tdec_ns: no such variable.",
])
def test_bad_runs_fail(line):
    with pytest.raises(BenchError):
        model_bench.check_log("state_ok = 1\n" + line + "\n")


def test_clean_log_passes():
    model_bench.check_log(case("model_gain_tt_output.txt"))


def test_rows_count_is_held():
    assert model_bench.rows("x 1 2\ny 3\nx 4 5\n", "x", 2) == [[1, 2], [4, 5]]
    with pytest.raises(BenchError):
        model_bench.rows("x 1 2 3\n", "x", 2)
    with pytest.raises(BenchError):
        model_bench.rows("x 1 two\n", "x", 2)


# ---------------------------------------------------------------------------
# expbias
# ---------------------------------------------------------------------------
def test_expbias_known_answers():
    params = model_bench.expbias_params(case("model_expbias_tt_output.txt"))
    # 61.3517 nA against 60 nA; 705.241 nA against 60 nA * 5 * 1.121^7 = 667.3606 nA
    assert params["ir_err_0"] == pytest.approx(0.0225283, abs=1e-6)
    assert params["ir_err_21"] == pytest.approx(0.0567616, abs=1e-6)
    # 60.5546 uA against 60 nA * 25 * 1.121^31 = 51.7426 uA
    assert params["ir_err_59"] == pytest.approx(0.170259, abs=1e-5)
    # 27.5945 us to 1 % is 4.6052 time constants
    assert params["bias_tau"] == pytest.approx(5.99207e-6, rel=1e-4)
    assert params["loop_tau"] == pytest.approx(27.0698e-6 / math.log(100), rel=1e-6)
    assert params["ir_open"] == 1.8


def test_expbias_index_scale():
    assert model_bench.index_scale(0) == 1
    assert model_bench.index_scale(13) == pytest.approx(1.121 ** 13)
    assert model_bench.index_scale(14) == pytest.approx(5)
    assert model_bench.index_scale(28) == pytest.approx(25)
    assert model_bench.index_scale(59) == pytest.approx(25 * 1.121 ** 31)


def test_expbias_doubled_current():
    text = case("model_expbias_tt_output.txt").replace("ir_index 21 7.05241E-07", "ir_index 21 1.410482E-06")
    params = model_bench.expbias_params(text)
    assert params["ir_err_21"] == pytest.approx(2 * 1.0567616 - 1, abs=1e-5)


@pytest.mark.parametrize("old, new", [
    ("ir_index 30 2.05363E-06 0.708179\n", ""),
    ("ir_index 30 2.05363E-06", "ir_index 31 2.05363E-06"),
    ("ir_index 30 2.05363E-06 0.708179", "ir_index 30 2.05363E-06 1.2"),
    ("ir_index 30 2.05363E-06", "ir_index 30 -2.05363E-06"),
    ("ir_index 30 2.05363E-06", "ir_index 30 2.05x63E-06"),
    ("open_v = 1.8", "open_v = "),
    ("bias_settle_us = 27.5945", "bias_settle_us = -1"),
])
def test_expbias_garbled_fails(old, new):
    text = case("model_expbias_tt_output.txt")
    assert old in text
    with pytest.raises(BenchError):
        model_bench.expbias_params(text.replace(old, new))


# ---------------------------------------------------------------------------
# dac
# ---------------------------------------------------------------------------
def test_dac_known_answers():
    params, extra = model_bench.dac_params(case("model_dac_tt_output.txt"))
    assert params["dac_offset"] == pytest.approx(11.0348e-6, abs=1e-12)
    assert params["dac_bit_0"] == pytest.approx(0.000792503 - 11.0348e-6, abs=1e-12)
    assert params["dac_bit_7"] == pytest.approx(0.0993363 - 11.0348e-6, abs=1e-12)
    assert params["dac_half"] == pytest.approx(0.000401137 - 11.0348e-6, abs=1e-12)
    assert params["vam_pd"] == pytest.approx(-35.8208e-6, abs=1e-12)
    # VAM(255) less vref is 0.198221 V; the offset and bits sum to 0.19822872 V
    assert extra["dac_sum_err_mv"] == pytest.approx(-0.0077194, abs=1e-6)


@pytest.mark.parametrize("old, new", [
    ("vam_slot 3 0.00313889", "vam_slot 3 0.00627778"),    # bit 2 doubled
    ("vam_slot 3 0.00313889", "vam_slot 3 -0.00313889"),   # bit 2 with its sign swapped
    ("vam_slot 10 0.000401137", "vam_slot 10 0.000802274"),
    ("vam_slot 4 0.00626485\n", ""),
    ("vam_slot 4", "vam_slot 5"),
    ("vref_v = 0.55", "vref_v = 0,55"),
])
def test_dac_wrong_or_garbled_fails(old, new):
    text = case("model_dac_tt_output.txt")
    assert old in text
    with pytest.raises(BenchError):
        model_bench.dac_params(text.replace(old, new))


# ---------------------------------------------------------------------------
# gm and amp
# ---------------------------------------------------------------------------
def test_gain_known_answers():
    params, extra = model_bench.gain_params(case("model_gain_tt_output.txt"))
    # (0.27442 + 0.223766) / (0.00215326 + 0.00175635) = 127.4260
    assert params["gain_err_128"] == pytest.approx(-0.0044843, abs=1e-6)
    assert params["gain_err_8"] == pytest.approx(
        (0.250374 + 0.247257) / (0.0314422 + 0.0310512) / 8 - 1, abs=1e-9)
    # 0.171975 mV at the input against 20.1003 mV / 127.426 at the output
    assert params["offset_128"] == pytest.approx(0.171975e-3 - 20.1003e-3 / 127.4260, abs=2e-9)
    assert params["amp_tau"] == pytest.approx(3.7983e-6)
    assert params["vout_max"] == 1.79098
    assert params["vout_min"] == -1.79154
    assert extra["gain_drift_mv"] == 0.2081


def test_gain_step_of_half_size_doubles_gain():
    text = case("model_gain_tt_output.txt").replace(
        "segment 128 0.000171975 0.0201003 0.00215326 0.27442 -0.00175635 -0.223766",
        "segment 32 0.000171975 0.0201003 0.00215326 0.27442 -0.00175635 -0.223766\n"
        "segment 128 0 0 0.001 0.254 -0.001 -0.254")
    with pytest.raises(BenchError):
        model_bench.gain_params(text)


@pytest.mark.parametrize("old, new", [
    ("0.00215326 0.27442 -0.00175635 -0.223766", "0.00215326 -0.27442 -0.00175635 0.223766"),
    ("0.00215326 0.27442 -0.00175635 -0.223766", "0.00215326 0.54884 -0.00175635 -0.447532"),
    ("segment 8 0.000196261", "segment 16 0.000196261"),
    ("state_ok = 1", "state_ok = 0"),
    ("swing_high_v = 1.79098", "swing_high_v = 0.3"),
    ("tau_us = 3.7983", "tau_us = x"),
    ("segment 32 0.000196361 0.00624971", "segment 32 0.000196361"),
])
def test_gain_wrong_or_garbled_fails(old, new):
    text = case("model_gain_tt_output.txt")
    assert old in text
    with pytest.raises(BenchError):
        model_bench.gain_params(text.replace(old, new))


# ---------------------------------------------------------------------------
# Comparator
# ---------------------------------------------------------------------------
def test_cmp_known_answers():
    params, extra = model_bench.cmp_params(case("model_cmp_tt_output.txt"))
    # highest read low -0.472071 mV, lowest read high 1.51852 mV
    assert params["cmp_offset"] == pytest.approx(0.5232245e-3, abs=1e-10)
    assert extra["cmp_resolution_mv"] == pytest.approx(1.990591, abs=1e-6)
    assert params["cmp_delay"] == pytest.approx(4.3e-9)
    assert params["q_pd"] == 0


def test_comparator_offset_either_order():
    decisions = [(-3e-3, 0), (-1e-3, 0), (1e-3, 1), (3e-3, 1)]
    assert model_bench.comparator_offset(decisions) == (0.0, 2e-3)
    assert model_bench.comparator_offset(decisions[::-1]) == (0.0, 2e-3)
    shifted = [(level + 1e-3, bit) for level, bit in decisions]
    assert model_bench.comparator_offset(shifted)[0] == pytest.approx(1e-3)


@pytest.mark.parametrize("decisions", [
    [(-3e-3, 0), (-1e-3, 1), (1e-3, 0), (3e-3, 1)],
    [(-3e-3, 1), (-1e-3, 1), (1e-3, 0), (3e-3, 0)],
    [(-3e-3, 0), (3e-3, 0)],
    [(-3e-3, 1), (3e-3, 1)],
])
def test_comparator_without_clean_threshold_fails(decisions):
    with pytest.raises(BenchError):
        model_bench.comparator_offset(decisions)


@pytest.mark.parametrize("old, new", [
    ("q_pd_level = 5.20039E-09", "q_pd_level = 0.5"),
    ("tdec_ns = 4.3", "tdec_ns = "),
    ("tdec_ns = 4.3", "tdec_ns = -4.3"),
])
def test_cmp_garbled_fails(old, new):
    text = case("model_cmp_tt_output.txt")
    assert old in text
    with pytest.raises(BenchError):
        model_bench.cmp_params(text.replace(old, new))


def test_cmp_too_few_decisions_fails():
    lines = case("model_cmp_tt_output.txt").splitlines()
    kept = [line for line in lines if not line.startswith("decision")]
    kept += [line for line in lines if line.startswith("decision")][:10]
    with pytest.raises(BenchError):
        model_bench.cmp_params("\n".join(kept))


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------
def test_noise_known_answer():
    params = model_bench.noise_params(case("model_noise_tt_output.txt"), case("model_noise_state_tt.data"))
    # 19.1174 uV over 1 to 100 Hz
    assert params["noise_density"] == pytest.approx(19.1174e-6 / math.sqrt(99), rel=1e-9)
    assert params["noise_density"] == pytest.approx(1.92137e-6, rel=1e-5)
    assert params["noise_band"] == 100


@pytest.mark.parametrize("log, state", [
    ("inoise_ngspice_uv = 19.1174\n", "state_ok 0\n"),
    ("inoise_ngspice_uv = 19.1174\n", "state_ok 1 2\n"),
    ("inoise_ngspice_uv = 19.1174\n", ""),
    ("inoise_ngspice_uv = -19.1174\n", "state_ok 1\n"),
    ("bias_index = 1\n", "state_ok 1\n"),
])
def test_noise_garbled_fails(log, state):
    with pytest.raises(BenchError):
        model_bench.noise_params(log, state)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def test_read_ppm_known_answer():
    results = model_bench.model_results(case("model_run_1meg_tt_output.txt"))
    ppm = model_bench.read_ppm(results["before_v"], results["after_v"], results["vsens_v"])
    # (0.1054052 - 0.0261672) V / (128 * 0.627625 V)
    assert ppm == pytest.approx(986.3326, abs=1e-3)
    assert model_bench.read_ppm(0.0, 0.128, 1.0, gain=128) == pytest.approx(1000)
    assert model_bench.read_ppm(0.0, 0.128, 1.0, gain=64) == pytest.approx(2000)
    assert model_bench.read_ppm(0.128, 0.0, 1.0) == pytest.approx(-1000)
    with pytest.raises(BenchError):
        model_bench.read_ppm(0.0, 0.1, 0.0)


def test_step_err_known_answers():
    chain = model_bench.figures(case("model_chain_tt_output.txt"))
    transistor = model_bench.need(chain, "after_v") - model_bench.need(chain, "before_v")
    results = model_bench.model_results(case("model_run_1meg_tt_output.txt"))
    model = results["after_v"] - results["before_v"]
    assert model_bench.step_err_pct(model, transistor) == pytest.approx(0.5655, abs=1e-3)
    # the transistor step is the reference in either order of sizes
    assert model_bench.step_err_pct(1.05, 1.0) == pytest.approx(5)
    assert model_bench.step_err_pct(1.0, 1.05) == pytest.approx(4.7619, abs=1e-4)
    assert model_bench.step_err_pct(2.0, 1.0) == pytest.approx(100)
    assert model_bench.step_err_pct(-1.0, 1.0) == pytest.approx(200)
    with pytest.raises(BenchError):
        model_bench.step_err_pct(1.0, 0.0)


def test_wait_rule():
    # wait + 1 clocks of 10 us cover 5 Rb·C
    assert model_bench.wait_for(1e6, 5e-12) == 2
    assert model_bench.wait_for(10e6, 5e-12) == 24
    assert model_bench.wait_for(2e6, 5e-12) == 4
    assert model_bench.wait_for(60e3, 5e-12) == 1
    with pytest.raises(BenchError):
        model_bench.wait_for(20e6, 5e-12)
    with pytest.raises(BenchError):
        model_bench.wait_for(0.0, 5e-12)


def test_model_results():
    results = model_bench.model_results(case("model_run_1meg_tt_output.txt"))
    assert results["wake_us"] == 472
    assert results["bias"] == 38
    assert model_bench.bias_index(38) == 20


@pytest.mark.parametrize("text", [
    "result timeout 1\nresult end 1\n",
    "result wake_us 472\n",
    "result wake_us 472 us\nresult end 1\n",
    "result wake_us x\nresult end 1\n",
    "result end 1\nresult end 1\n",
])
def test_model_results_garbled_fails(text):
    with pytest.raises(BenchError):
        model_bench.model_results(text)


def test_bias_index():
    assert model_bench.bias_index(0) == 0
    assert model_bench.bias_index(13) == 13
    assert model_bench.bias_index(0b0100111) == 21
    assert model_bench.bias_index(0b1000000) == 28
    assert model_bench.bias_index(0b1011111) == 59
    with pytest.raises(BenchError):
        model_bench.bias_index(20)


# ---------------------------------------------------------------------------
# Decks and parameter files
# ---------------------------------------------------------------------------
def test_fill_deck():
    deck = model_bench.fill_deck("title line\n.param index = @INDEX@\n", "h.spice", "n.spice",
                                 "c.spice", {"INDEX": 21})
    lines = deck.splitlines()
    assert lines[0] == "title line"
    assert lines[1:4] == [".include h.spice", ".include n.spice", ".include c.spice"]
    assert ".param index = 21" in lines
    with pytest.raises(BenchError):
        model_bench.fill_deck("title\n.param x = @CODE@\n", "h", "n", "c", {"INDEX": 1})
    with pytest.raises(BenchError):
        model_bench.fill_deck("* no title\n", "h", "n", "c")


def test_strip_deck_on_the_noise_bench():
    text = (ROOT / "benches/noise.spice").read_text()
    stripped = model_bench.strip_deck(text)
    assert ".lib" not in stripped
    assert "/build/" not in stripped
    assert "sky130_fd_sc_hd.spice" not in stripped
    assert not any(line.startswith(".param vdd ") for line in stripped.splitlines())
    assert "$ROOT/benches/chain.spice" in stripped
    with pytest.raises(BenchError):
        model_bench.strip_deck(text.replace(".lib ", "* .lib "))


def test_params_round_trip(tmp_path):
    params = model_bench.read_params(CASES / "model_params_tt.txt")
    assert len(params) == 94
    assert params["gain_err_128"] == pytest.approx(-0.004484302782)
    path = tmp_path / "params.txt"
    model_bench.write_params(path, params, "tt")
    assert model_bench.read_params(path) == params
    path.write_text("gain_err_128 -0.0044 extra\n")
    with pytest.raises(BenchError):
        model_bench.read_params(path)


# ---------------------------------------------------------------------------
# The model itself on its nominal parameters
# ---------------------------------------------------------------------------
def run_model(tmp_path, *plusargs):
    vvp = model_bench.compile_model(tmp_path)
    result = subprocess.run(["vvp", "-n", str(vvp), *plusargs], cwd=tmp_path,
                            capture_output=True, text=True, check=True)
    return result.stdout


def test_model_nominal(tmp_path):
    results = model_bench.model_results(run_model(tmp_path, "+rb=1e6"))
    # 44 clocks of the wake-up budget, and 3 more for the first SAR decision
    # and the pd edge
    assert results["wake_us"] == pytest.approx(472, abs=10)
    assert results["err"] == 0
    ppm = model_bench.read_ppm(results["before_v"], results["after_v"], results["vsens_v"])
    assert ppm == pytest.approx(1000, abs=15)
    assert abs(results["residual_128_mv"]) < 0.4


def test_model_parameter_file_is_read(tmp_path):
    # gain 128 set 10 % low must read 10 % low
    path = tmp_path / "params.txt"
    path.write_text("# test\ngain_err_128 -0.1\n")
    results = model_bench.model_results(run_model(tmp_path, "+rb=1e6", f"+model_params={path}"))
    ppm = model_bench.read_ppm(results["before_v"], results["after_v"], results["vsens_v"])
    assert ppm == pytest.approx(900, abs=15)


@pytest.mark.parametrize("text", ["no_such_name 1\n", "gain_err_128\n", "amp_tau 0\n"])
def test_model_bad_parameter_file_fails(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    vvp = model_bench.compile_model(tmp_path)
    result = subprocess.run(["vvp", "-n", str(vvp), "+rb=1e6", f"+model_params={path}"],
                            cwd=tmp_path, capture_output=True, text=True)
    assert "result end 1" not in result.stdout
    assert result.returncode != 0 or "FATAL" in result.stdout


def test_model_open_and_short(tmp_path):
    for rb in ("1e12", "1"):
        results = model_bench.model_results(run_model(tmp_path, f"+rb={rb}"))
        assert results["err"] == 1
        assert results["bias"] == 0


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------
import model_records  # noqa: E402


def test_rb_values_are_log_spaced():
    values = model_records.rb_values(200)
    assert len(values) == 200
    assert values[0] == pytest.approx(60e3)
    assert values[-1] == pytest.approx(10e6)
    ratios = [high / low for low, high in zip(values, values[1:])]
    assert max(ratios) == pytest.approx(min(ratios))
    with pytest.raises(BenchError):
        model_records.rb_values(1)


def test_residual_worst_either_order():
    assert model_records.residual_worst(
        {"residual_128_mv": 0.1, "residual_32_mv": -0.5, "residual_8_mv": 0.3}) == -0.5
    assert model_records.residual_worst(
        {"residual_128_mv": 0.3, "residual_32_mv": -0.5, "residual_8_mv": 0.6}) == 0.6


def test_step_summary_known_answer():
    lsb = 0.2 / 256
    levels = {code: 0.55 + code * lsb for code in range(256)}
    for code in range(128, 256):
        levels[code] += 0.5 * lsb
    info = model_records.step_summary(levels)
    assert info["max_step_mv"] == pytest.approx(1.5 * lsb * 1e3)
    assert info["max_step_code"] == 127
    assert info["min_step_mv"] == pytest.approx(lsb * 1e3)
    assert info["dnl_max_lsb"] == pytest.approx(1.5 / (1 + 0.5 / 255) - 1, rel=1e-9)
    del levels[200]
    with pytest.raises(BenchError):
        model_records.step_summary(levels)


def test_failures_catch_either_sign():
    base = {"failure": "", "err": 0, "wake_us": 472.0}
    rows = [dict(base, rb=1e5, residual_mv=0.59), dict(base, rb=2e5, residual_mv=-0.61),
            dict(base, rb=3e5, residual_mv=0.61), dict(base, rb=4e5, residual_mv=0.1, err=1),
            dict(base, rb=5e5, residual_mv=0.1, wake_us=3100.0),
            {"rb": 6e5, "failure": "model: calibration did not finish"}]
    assert [rb for rb, _ in model_records.failures(rows)] == [2e5, 3e5, 4e5, 5e5, 6e5]
