# ============================================================================
# test_noise_share.py     Known answers for the per-block noise sum
# ============================================================================

import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import noise_share  # noqa: E402

BLOCKS = ["--block", "xgm", "--block", "xamp"]


def run(tmp_path, capsys, text, blocks=BLOCKS):
    (tmp_path / "noise.txt").write_text(text)
    code = noise_share.main(["--dir", str(tmp_path), "--file", "noise.txt"] + blocks)
    output = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in output.splitlines())
    return code, {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("case", ["gm_noise_share_hsa.txt", "gm_noise_share_plain.txt"])
def test_known_answer(tmp_path, capsys, case):
    # gm holds 3 and 4 uV, amp 12 uV and the bias 84 uV, 85 uV in all;
    # counting the generators as devices too would give 6.7 uV for gm
    code, figures = run(tmp_path, capsys, (CASES / case).read_text())
    assert code == 0
    assert figures["noise_state_ok"] == 1
    assert figures["noise_gm_uv"] == pytest.approx(5.0, abs=1e-4)
    assert figures["noise_amp_uv"] == pytest.approx(12.0, abs=1e-4)
    assert figures["noise_uv"] == pytest.approx(13.0, abs=1e-4)
    assert figures["noise_all_uv"] == pytest.approx(85.0, abs=1e-4)


def test_line_order_does_not_matter(tmp_path, capsys):
    lines = (CASES / "gm_noise_share_hsa.txt").read_text().splitlines()
    text = "\n".join(lines[:1] + lines[:0:-1]) + "\n"
    code, figures = run(tmp_path, capsys, text)
    assert code == 0
    assert figures["noise_gm_uv"] == pytest.approx(5.0, abs=1e-4)
    assert figures["noise_amp_uv"] == pytest.approx(12.0, abs=1e-4)


def test_blocks_are_told_apart(tmp_path, capsys):
    text = (CASES / "gm_noise_share_hsa.txt").read_text()
    code, figures = run(tmp_path, capsys, text, ["--block", "xexpbias"])
    assert code == 0
    assert figures["noise_expbias_uv"] == pytest.approx(84.0, abs=1e-4)
    assert figures["noise_uv"] == pytest.approx(84.0, abs=1e-4)


def test_wrong_state_leaves_the_figures_out(tmp_path, capsys):
    text = (CASES / "gm_noise_share_hsa.txt").read_text().replace("state_ok = 1", "state_ok = 0")
    code, figures = run(tmp_path, capsys, text)
    assert code == 0
    assert figures == {"noise_state_ok": 0}


def test_missing_file_fails(tmp_path, capsys):
    assert noise_share.main(["--dir", str(tmp_path), "--file", "absent.txt"] + BLOCKS) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("edit", [
    lambda text: "",
    lambda text: text.replace("state_ok = 1\n", ""),
    lambda text: text.replace("state_ok = 1", "state_ok = yes"),
    lambda text: text.replace("inoise_total = 8.5000000000e-05\n", ""),
    lambda text: text.replace("inoise_total = 8.5000000000e-05", "inoise_total = 1.7000000000e-04"),
    lambda text: text.replace("rbody = 4.0000000000e-06", "rbody = abc"),
    lambda text: text.replace("rbody = 4.0000000000e-06", "rbody = nan"),
    lambda text: text.replace("rbody = 4.0000000000e-06", "rbody 4.0000000000e-06"),
    lambda text: text + "inoise_total = 8.5000000000e-05\n",
    lambda text: "\n".join(line for line in text.splitlines() if "xamp" not in line
                           and not line.startswith("inoise_total =")) + "\ninoise_total = 8.41487e-05\n",
    lambda text: "\n".join(line for line in text.splitlines()
                           if line.startswith(("state_ok", "inoise_total =", "onoise"))) + "\n",
])
def test_garbled_input_fails(tmp_path, capsys, edit):
    text = edit((CASES / "gm_noise_share_hsa.txt").read_text())
    (tmp_path / "noise.txt").write_text(text)
    assert noise_share.main(["--dir", str(tmp_path), "--file", "noise.txt"] + BLOCKS) == 1
    assert capsys.readouterr().out == ""


def test_every_block_share(tmp_path):
    # the device lines add up to the total, which holds the bias too
    source = CASES / "gm_noise_share_plain.txt"
    shutil.copy(source, tmp_path / "noise.txt")
    state, values = noise_share.read_file(tmp_path / "noise.txt")
    total, blocks = noise_share.shares(values, ["xgm", "xamp", "xexpbias"])
    assert state
    assert total == pytest.approx(85e-6, rel=1e-9)
    assert blocks["xexpbias"] == pytest.approx(84e-6, rel=1e-9)
