# ============================================================================
# test_bias_margin.py     Known answers for the bias-window margin
# ============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import bias_margin  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def ideal(ratio, codes, base=60e-9):
    return {code: (base * ratio ** code,) * 2 for code in range(codes)}


def test_between_codes_known_answer():
    # Two neighbours at ratio r are equally far inside at V = 1.3/(1 + r),
    # so the margin is (0.72 - 0.58 r)/(1 + r): 32.92 mV at r = 1.121.
    table = ideal(1.121, 60)
    low = 0.65 / (60e-9 * 1.121 ** 30)
    high = 0.65 / (60e-9 * 1.121 ** 20)
    worst, worst_rb, _ = bias_margin.margin(table, (low, high))
    assert worst * 1e3 == pytest.approx(32.92, abs=0.05)
    assert low < worst_rb < high


def test_window_ratio_gives_zero():
    table = ideal(0.72 / 0.58, 40)
    worst, _, _ = bias_margin.margin(table, (1e6, 2e6))
    assert worst * 1e3 == pytest.approx(0.0, abs=0.05)


def test_end_of_range_known_answer():
    # index 0 alone at 60 nA puts 0.60 V on 10 MOhm, 20 mV inside
    worst, worst_rb, worst_code = bias_margin.margin(ideal(1.121, 1), (10e6, 10e6))
    assert worst * 1e3 == pytest.approx(20.0, abs=0.05)
    assert worst_rb == pytest.approx(10e6)
    assert worst_code == 0


def test_output_conductance_moves_the_settled_voltage():
    # 1 uA at 0.58 V rising to 1.14 uA at 0.72 V: on 650 kOhm V = 0.65 exactly
    ilow, ihigh = 1.0e-6, 1.14e-6
    slope = (ihigh - ilow) / 0.14
    rb = 0.65 / (ilow + slope * (0.65 - 0.58))
    assert bias_margin.settled_voltage(ilow, ihigh, rb) == pytest.approx(0.65, abs=1e-9)


def test_too_few_codes_is_negative():
    worst, _, _ = bias_margin.margin(ideal(1.121, 1), (1e6, 2e6))
    assert worst < -0.3


def test_droop_known_answer():
    # 1 % less at 0.83 V than at 0.72 V on one top index, none on the others
    table = ideal(1.121, 60)
    extra = {code: table[code][1] for code in bias_margin.TOP_INDICES}
    extra[43] *= 0.99
    assert bias_margin.droop_pct(table, extra) == pytest.approx(1.0, abs=1e-9)


def write_samples(path, table, extra=None, reverse=False, drift=0.0, tops=bias_margin.TOP_INDICES):
    rows = []
    for code, (ilow, ihigh) in table.items():
        rows.append(f"{code} 0.58 {ilow * (1 - drift):.9e} {ilow:.9e}")
        rows.append(f"{code} 0.72 {ihigh:.9e} {ihigh:.9e}")
    if reverse:
        rows.reverse()
    for code in tops:
        current = (extra or {}).get(code, table[code][1])
        rows.append(f"{code} 0.83 {current:.9e} {current:.9e}")
    path.write_text("* index vsens early final\n" + "\n".join(rows) + "\n")


def figures(out):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in out.splitlines() if " = " in line)}


@pytest.mark.parametrize("reverse", [False, True])
def test_command_in_both_orders(tmp_path, capsys, reverse):
    write_samples(tmp_path / "samples", ideal(1.121, 60), reverse=reverse)
    assert bias_margin.main(["samples", "--dir", str(tmp_path)]) == 0
    result = figures(capsys.readouterr().out)
    assert result["margin_mv"] == pytest.approx(32.92, abs=0.05)
    assert result["step_max"] == pytest.approx(1.121, abs=1e-4)
    assert result["droop_pct"] == pytest.approx(0.0, abs=1e-6)


def test_doubled_currents_move_the_margin(tmp_path, capsys):
    # twice the current puts index 0 at 1.2 V on 10 MOhm, far above the window
    table = {code: (2 * low, 2 * high) for code, (low, high) in ideal(1.121, 60).items()}
    write_samples(tmp_path / "samples", table)
    assert bias_margin.main(["samples", "--dir", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["margin_mv"] < -100


def test_recorded_run_known_answer(capsys):
    # the tt run of the schematic, kept as a case: the worst step sets the margin
    assert bias_margin.main(["bias_samples_tt.data", "--dir", str(CASES)]) == 0
    result = figures(capsys.readouterr().out)
    assert 25 < result["margin_mv"] < 33
    assert 1.11 <= result["step_min"] <= result["step_max"] <= 1.14
    assert result["ir0_na"] == pytest.approx(61.4, abs=0.5)


def test_unsettled_point_fails(tmp_path):
    # 0.1 % of change in the last 5 us is an unsettled point, not a figure
    write_samples(tmp_path / "samples", ideal(1.121, 60), drift=1e-3)
    assert bias_margin.main(["samples", "--dir", str(tmp_path)]) == 1


def test_missing_index_fails(tmp_path):
    table = ideal(1.121, 60)
    del table[31]
    write_samples(tmp_path / "samples", table)
    assert bias_margin.main(["samples", "--dir", str(tmp_path)]) == 1


def test_missing_headroom_sample_fails(tmp_path):
    write_samples(tmp_path / "samples", ideal(1.121, 60), tops=(13, 27, 43))
    assert bias_margin.main(["samples", "--dir", str(tmp_path)]) == 1


@pytest.mark.parametrize("text", [
    "",
    "* only a comment\n",
    "0 0.58 1e-6\n",
    "0 0.58 abc 1e-6\n0 0.72 1e-6 1e-6\n",
    "0 0.60 1e-6 1e-6\n0 0.72 1e-6 1e-6\n",
    "0 0.58 1e-6 1e-6\n",
    "0 0.58 -1e-6 -1e-6\n0 0.72 1e-6 1e-6\n",
    "0.5 0.58 1e-6 1e-6\n0.5 0.72 1e-6 1e-6\n",
    "0 0.58 1e-6 1e-6\n0 0.58 1e-6 1e-6\n0 0.72 1e-6 1e-6\n",
    "0 0.58 nan 1e-6\n0 0.72 1e-6 1e-6\n",
])
def test_garbled_samples_fail(tmp_path, text):
    (tmp_path / "samples").write_text(text)
    assert bias_margin.main(["samples", "--dir", str(tmp_path), "--codes", "1", "--tops", ""]) == 1


def test_missing_file_fails(tmp_path):
    assert bias_margin.main(["none", "--dir", str(tmp_path)]) == 1
