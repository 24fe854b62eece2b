# ============================================================================
# test_bias_margin.py     Known answers for the bias-window margin
# ============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import bias_margin  # noqa: E402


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


def write_sweep(path, table, reverse=False):
    rows = []
    for code, (ilow, ihigh) in table.items():
        rows.append(f"5.800000e-01 {ilow:.9e} 5.800000e-01 {code:.1f}")
        rows.append(f"7.200000e-01 {ihigh:.9e} 7.200000e-01 {code:.1f}")
    if reverse:
        rows.reverse()
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("reverse", [False, True])
def test_command_in_both_orders(tmp_path, capsys, reverse):
    write_sweep(tmp_path / "sweep", ideal(1.121, 60), reverse)
    assert bias_margin.main(["sweep", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    figure = [line for line in out.splitlines() if line.startswith("margin_mv")][0]
    assert float(figure.split("=")[1]) == pytest.approx(32.92, abs=0.05)


def test_missing_index_fails(tmp_path):
    table = ideal(1.121, 60)
    del table[31]
    write_sweep(tmp_path / "sweep", table)
    assert bias_margin.main(["sweep", "--dir", str(tmp_path)]) == 1


@pytest.mark.parametrize("text", [
    "",
    "5.8e-01 1e-6 5.8e-01\n",
    "5.8e-01 abc 5.8e-01 0\n7.2e-01 1e-6 7.2e-01 0\n",
    "6.0e-01 1e-6 6.0e-01 0\n7.2e-01 1e-6 7.2e-01 0\n",
    "5.8e-01 1e-6 5.8e-01 0\n",
    "5.8e-01 -1e-6 5.8e-01 0\n7.2e-01 1e-6 7.2e-01 0\n",
])
def test_garbled_sweep_fails(tmp_path, text):
    (tmp_path / "sweep").write_text(text)
    assert bias_margin.main(["sweep", "--dir", str(tmp_path), "--codes", "1"]) == 1


def test_missing_file_fails(tmp_path):
    assert bias_margin.main(["none", "--dir", str(tmp_path)]) == 1
