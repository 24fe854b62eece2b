# ============================================================================
# test_phase_margin.py    Known answers for the phase-margin script
# ============================================================================

import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import phase_margin  # noqa: E402


def two_pole(gain, pole1, pole2, sign=1.0, points=400):
    rows = []
    for index in range(points):
        frequency = 10 ** (0 + 9 * index / (points - 1))
        s = 1j * frequency
        value = sign * gain / ((1 + s / pole1) * (1 + s / pole2))
        rows.append((frequency, value))
    return rows


def write(path, rows, repeat_scale=False):
    with open(path, "w") as handle:
        for frequency, value in rows:
            if repeat_scale:
                handle.write(f" {frequency:.9e}  {value.real:.9e}  {frequency:.9e}  {value.imag:.9e}\n")
            else:
                handle.write(f" {frequency:.9e}  {value.real:.9e}  {value.imag:.9e}\n")


def analytic(gain, pole1, pole2):
    # unity crossing of the exact two-pole response, by bisection
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / math.sqrt((1 + (middle / pole1) ** 2) * (1 + (middle / pole2) ** 2))
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / pole1) + math.atan(low / pole2))


@pytest.mark.parametrize("pole2, expected", [(1e6, 51.8), (1e5, 18.0), (1e7, 84.3)])
def test_two_pole_known_answer(pole2, expected):
    rows = two_pole(1000, 1e3, pole2)
    margin, _ = phase_margin.phase_margin(rows)
    assert margin == pytest.approx(analytic(1000, 1e3, pole2), abs=0.3)
    assert margin == pytest.approx(expected, abs=1.0)


def test_crossing_frequency():
    # single pole: crossing at gain times the pole
    rows = two_pole(100, 1e3, 1e12)
    margin, crossing = phase_margin.phase_margin(rows)
    assert crossing == pytest.approx(1e5, rel=0.02)
    assert margin == pytest.approx(180 - math.degrees(math.atan(100)), abs=0.1)


def test_wrong_sign_fails():
    with pytest.raises(phase_margin.LoopError, match="not positive"):
        phase_margin.phase_margin(two_pole(1000, 1e3, 1e6, sign=-1))


def test_gain_below_one_fails():
    with pytest.raises(phase_margin.LoopError, match="below 1"):
        phase_margin.phase_margin(two_pole(0.5, 1e3, 1e6))


def test_no_crossing_fails():
    rows = two_pole(1e12, 1e3, 1e12, points=50)
    with pytest.raises(phase_margin.LoopError, match="no unity"):
        phase_margin.phase_margin(rows)


def test_worst_of_both_orders(tmp_path, capsys):
    write(tmp_path / "good", two_pole(1000, 1e3, 1e7))
    write(tmp_path / "poor", two_pole(1000, 1e3, 1e5), repeat_scale=True)
    for order in ("good,poor", "poor,good"):
        assert phase_margin.main([f"pm_local_deg={order}", "--dir", str(tmp_path)]) == 0
        figure = [line for line in capsys.readouterr().out.splitlines()
                  if line.startswith("pm_local_deg")][0]
        assert float(figure.split("=")[1]) == pytest.approx(18.0, abs=1.0)


@pytest.mark.parametrize("text", [
    "",
    "1 2\n",
    "1 2 x\n2 3 4\n3 4 5\n",
    "1 2 3\n1 2 3\n1 2 3\n",
    "1 nan 0\n2 1 0\n3 1 0\n",
    "1 2 5 3\n2 2 6 3\n3 2 7 3\n",
])
def test_garbled_files_fail(tmp_path, text):
    (tmp_path / "loop").write_text(text)
    assert phase_margin.main([f"pm_x_deg=loop", "--dir", str(tmp_path)]) == 1


def test_missing_file_fails(tmp_path):
    assert phase_margin.main(["pm_x_deg=none", "--dir", str(tmp_path)]) == 1


def test_undecided_loop_leaves_its_figure_out(tmp_path, capsys):
    write(tmp_path / "good", two_pole(1000, 1e3, 1e7))
    write(tmp_path / "flipped", two_pole(1000, 1e3, 1e6, sign=-1))
    status = phase_margin.main(["pm_a_deg=good", "pm_b_deg=flipped", "pm_c_deg=good,flipped",
                                "--dir", str(tmp_path)])
    out = capsys.readouterr().out
    figures = [line.split(" = ")[0] for line in out.splitlines() if not line.startswith("#")]
    assert status == 0
    assert figures == ["pm_a_deg"]


def anchored(anchors, points=600):
    """Loop gain through (frequency, magnitude, phase in degrees) anchors,
    interpolated on log frequency and log magnitude."""
    rows = []
    low, high = anchors[0][0], anchors[-1][0]
    for index in range(points):
        frequency = low * (high / low) ** (index / (points - 1))
        for (f1, m1, p1), (f2, m2, p2) in zip(anchors, anchors[1:]):
            if f1 <= frequency <= f2:
                share = math.log(frequency / f1) / math.log(f2 / f1)
                magnitude = math.exp(math.log(m1) + share * (math.log(m2) - math.log(m1)))
                phase = p1 + share * (p2 - p1)
                break
        rows.append((frequency, magnitude * complex(math.cos(math.radians(phase)), math.sin(math.radians(phase)))))
    return rows


# |T| falls through 1 with 100 degrees left, peaks above 1 again and falls
# through 1 a second time with 40 degrees left
LATE_WORST = [(10, 500, 0), (1e5, 0.5, -80), (3e5, 3, -135), (1e6, 0.3, -145), (1e8, 0.01, -170)]
# the same margins in the other order
EARLY_WORST = [(10, 500, 0), (1e4, 5, -128), (1e5, 0.5, -146), (3e5, 3, -120), (1e6, 0.3, -70),
               (1e8, 0.01, -170)]


@pytest.mark.parametrize("anchors", [LATE_WORST, EARLY_WORST])
def test_worst_of_several_crossings(anchors):
    margin, _ = phase_margin.phase_margin(anchored(anchors))
    assert margin < 45
    assert margin == pytest.approx(40, abs=4)


def test_wrapped_margin_is_an_angle():
    assert phase_margin.wrapped(448.0) == pytest.approx(88.0)
    assert phase_margin.wrapped(-200.0) == pytest.approx(160.0)
    assert phase_margin.wrapped(180.0) == pytest.approx(180.0)
