# ============================================================================
# test_settle_time.py     Known answers for the start-up settling measure
# ============================================================================

import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import settle_time  # noqa: E402

RELEASE = 30e-6
VDD = 1.8
INDEX = 21
CODE = 205
IR = settle_time.index_current(INDEX)
VAM = settle_time.VREF + CODE * settle_time.LSB


def steady():
    """Final levels of a healthy start-up, constant in time."""
    vcm = VDD / 2
    return {"vdd": VDD, "index": INDEX, "code": CODE, "gain": 128, "ir": IR,
            "sens": VAM + 2e-3, "vcm": vcm, "iop": vcm, "ion": vcm, "vam": VAM,
            "outp": vcm + 0.128, "outn": vcm - 0.128,
            "sink_dac": 1e-6, "sink_gm": 1e-6, "sink_amp": 1e-6}


def run(tmp_path, shapes, stop=130e-6, points=1301):
    """Writes wrdata pairs for the traces; shapes maps a name to f(t)."""
    levels = steady()
    rows = []
    for step in range(points):
        time = stop * step / (points - 1)
        values = [shapes[name](time) if name in shapes else levels[name] for name in settle_time.TRACES]
        rows.append(" ".join(f"{time:.10e} {value:.10e}" for value in values))
    path = tmp_path / "startup_traces.data"
    path.write_text("\n".join(rows) + "\n")
    return path


def exponential(final, start, tau):
    return lambda t: start if t < RELEASE else final + (start - final) * math.exp(-(t - RELEASE) / tau)


def figures(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in capsys.readouterr().out.splitlines() if " = " in line}


def test_index_currents():
    assert settle_time.index_current(0) == pytest.approx(60e-9)
    assert settle_time.index_current(14) == pytest.approx(300e-9)
    assert settle_time.index_current(13) == pytest.approx(60e-9 * 1.121 ** 13)
    assert settle_time.index_current(59) == pytest.approx(60e-9 * 25 * 1.121 ** 31)
    with pytest.raises(settle_time.SettleError):
        settle_time.index_current(60)


def test_exponential_settling_known_answer(tmp_path, capsys):
    # 0.9 V to settle within 5 mV with tau = 4 us takes 4 us·ln(180) = 20.77 us
    path = run(tmp_path, {"vcm": exponential(VDD / 2, 0.0, 4e-6),
                          "iop": exponential(VDD / 2, 0.0, 4e-6),
                          "ion": exponential(VDD / 2, 0.0, 4e-6)})
    assert settle_time.main([path.name, "--dir", str(tmp_path), "--release", "30e-6"]) == 0
    result = figures(capsys)
    assert result["cmamp_us"] == pytest.approx(4 * math.log(180), abs=0.15)
    assert result["settle_us"] == pytest.approx(4 * math.log(180), abs=0.15)
    assert result["level_faults"] == 0


@pytest.mark.parametrize("slow, fast", [("ir", "vam"), ("vam", "ir")])
def test_worst_quantity_in_both_orders(tmp_path, capsys, slow, fast):
    finals = steady()
    shapes = {slow: exponential(finals[slow], 0.5 * finals[slow], 10e-6),
              fast: exponential(finals[fast], 0.5 * finals[fast], 2e-6)}
    path = run(tmp_path, shapes)
    assert settle_time.main([path.name, "--dir", str(tmp_path), "--release", "30e-6"]) == 0
    result = figures(capsys)
    assert result["settle_us"] == pytest.approx(max(result["bias_us"], result["dac_us"]))
    assert result["settle_us"] > 20


def test_stuck_bias_gives_no_settling_time(tmp_path, capsys):
    # IR that never starts is constant, so its own band alone would call it settled
    path = run(tmp_path, {"ir": lambda t: 1e-12})
    assert settle_time.main([path.name, "--dir", str(tmp_path), "--release", "30e-6"]) == 1
    result = figures(capsys)
    assert result["level_faults"] == 1
    assert "settle_us" not in result


def test_current_a_factor_of_two_off_is_a_fault():
    finals = steady()
    finals["input"] = finals["sens"] - finals["vam"]
    assert settle_time.level_faults(finals) == []
    finals["ir"] = 2 * IR
    assert len(settle_time.level_faults(finals)) == 1
    finals["ir"] = IR
    finals["sink_gm"] = 0.5e-6
    assert len(settle_time.level_faults(finals)) == 1


def test_swapped_output_is_a_fault():
    finals = steady()
    finals["input"] = finals["sens"] - finals["vam"]
    finals["outp"], finals["outn"] = finals["outn"], finals["outp"]
    assert len(settle_time.level_faults(finals)) == 1


def test_saturated_output_must_follow_the_sign():
    finals = steady()
    finals["sens"] = VAM + 50e-3
    finals["input"] = 50e-3
    finals["outp"], finals["outn"] = VDD / 2 + 0.5, VDD / 2 - 0.5
    assert settle_time.level_faults(finals) == []
    finals["outp"], finals["outn"] = finals["outn"], finals["outp"]
    assert len(settle_time.level_faults(finals)) == 1


def test_vam_ten_codes_off_is_a_fault():
    finals = steady()
    finals["input"] = 0.0
    finals["outp"] = finals["outn"] = VDD / 2
    finals["sens"] = finals["vam"] = VAM + 10 * settle_time.LSB
    assert len(settle_time.level_faults(finals)) == 1


@pytest.mark.parametrize("text", [
    "1 2 3\n",
    "0 x " * 15 + "\n",
    " ".join(["0 nan"] * 15) + "\n",
    "",
])
def test_garbled_traces_fail(tmp_path, text):
    path = tmp_path / "startup_traces.data"
    path.write_text(text)
    assert settle_time.main([path.name, "--dir", str(tmp_path), "--release", "30e-6"]) == 1


def test_time_that_does_not_rise_fails(tmp_path):
    row = " ".join(["1e-6 0.5"] * 15)
    path = tmp_path / "startup_traces.data"
    path.write_text(row + "\n" + row + "\n")
    assert settle_time.main([path.name, "--dir", str(tmp_path), "--release", "0"]) == 1


def test_missing_file_fails(tmp_path):
    assert settle_time.main(["absent.data", "--dir", str(tmp_path), "--release", "30e-6"]) == 1


def test_release_outside_the_run_fails(tmp_path):
    path = run(tmp_path, {})
    assert settle_time.main([path.name, "--dir", str(tmp_path), "--release", "1e-3"]) == 1
