# ============================================================================
# test_logic_current.py   Known answers for the logic current step
# ============================================================================

import pathlib
import subprocess
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import logic_current  # noqa: E402

HEAD = (HERE / "cases" / "logic_run_head.sp").read_text()


def test_header_stops_at_the_cells():
    header = logic_current.deck_header(HEAD)
    assert header[0] == ".param MC_MM_SWITCH=0"
    assert header[-1] == ".param vdd=1.8"
    assert ".temp 27" in header


@pytest.mark.parametrize("text", [
    "",
    HEAD.replace(".include cells.spice", ".include other.spice"),
    HEAD.replace(".temp 27\n", ""),
    "\n".join(line for line in HEAD.splitlines() if not line.startswith(".include /")),
    HEAD.replace("* run at tt, 1.8 V, 27 C\n", "", 1),
])
def test_garbled_headers_fail(text):
    with pytest.raises(logic_current.CurrentError):
        logic_current.deck_header(text)


def test_measure_is_read():
    output = "ilogic              =  4.724158e-08 from=  2.5e-05 to=  4.5e-05\nngspice-45 done\n"
    assert logic_current.logic_current(output) == pytest.approx(4.724158e-08)


@pytest.mark.parametrize("output", [
    "ngspice-45 done\n",
    "Error: no such vector i(vlogic)\nilogic = 1e-8\n",
    "ilogic = -2e-08\n",
    "ilogic = nonsense\n",
    "ilogic = 1e-8\nilogic = 2e-8\n",
])
def test_bad_logic_runs_fail(output):
    with pytest.raises(logic_current.CurrentError):
        logic_current.logic_current(output)


def test_deck_has_the_corner_header_and_the_window():
    deck = logic_current.logic_deck(logic_current.deck_header(HEAD), 1.62, "/opt/pdk", "/x/calib.spice")
    assert ".temp 27" in deck
    assert "vsupply vdd 0 1.62" in deck
    assert "from=25u to=45u" in deck
    assert deck.count("sky130_fd_sc_hd__buf_2") == 10


def fake_folder(tmp_path, analog):
    (tmp_path / "run.sp").write_text(HEAD)
    (tmp_path / "run.log").write_text(f"wake_us = 470\nianalog_ua = {analog}\n")


def test_sum_of_analog_and_logic(tmp_path, capsys, monkeypatch):
    fake_folder(tmp_path, "68.4")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(
        args, 0, "ilogic = 5.0e-08\n", ""))
    assert logic_current.main(["--dir", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["ilogic_ua = 0.0500", "iactive_ua = 68.4500"]


def test_missing_analog_current_fails(tmp_path, monkeypatch):
    (tmp_path / "run.sp").write_text(HEAD)
    (tmp_path / "run.log").write_text("wake_us = 470\n")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert logic_current.main(["--dir", str(tmp_path)]) == 1


def test_failed_logic_run_fails(tmp_path, monkeypatch):
    fake_folder(tmp_path, "68.4")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(
        args, 1, "ilogic = 5.0e-08\n", ""))
    assert logic_current.main(["--dir", str(tmp_path)]) == 1


def test_missing_supply_setting_fails(tmp_path, monkeypatch):
    fake_folder(tmp_path, "68.4")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert logic_current.main(["--dir", str(tmp_path)]) == 1
