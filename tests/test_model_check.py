# ============================================================================
# test_model_check.py     Known answers for the device size check
# ============================================================================

import os
import pathlib
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import model_check  # noqa: E402

CASES = HERE / "cases"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


def test_sizes_of_a_small_netlist():
    sizes = model_check.read_sizes(CASES / "modelcheck_small.spice")
    assert sizes == {
        ("sky130_fd_pr__nfet_01v8", 2.0, 1.0, 1),
        ("sky130_fd_pr__pfet_01v8_lvt", 80.0, 8.0, 4),
        ("sky130_fd_pr__res_high_po_0p35", 0.0, 25.0, 1),
        ("sky130_fd_pr__cap_mim_m3_1", 10.0, 12.0, 1),
    }


def test_unknown_device_kind_fails(tmp_path):
    netlist = tmp_path / "diode.spice"
    netlist.write_text("XD1 a b sky130_fd_pr__diode_pw2nd_05v5 area=1 pj=4\n")
    with pytest.raises(model_check.CheckError):
        model_check.read_sizes(netlist)


def test_missing_width_fails(tmp_path):
    netlist = tmp_path / "nowidth.spice"
    netlist.write_text("XM1 d g s b sky130_fd_pr__nfet_01v8 L=1 nf=1\n")
    with pytest.raises(model_check.CheckError):
        model_check.read_sizes(netlist)


def test_size_that_is_no_number_fails(tmp_path):
    netlist = tmp_path / "expression.spice"
    netlist.write_text("XM1 d g s b sky130_fd_pr__nfet_01v8 L=lmin W=2\n")
    with pytest.raises(model_check.CheckError):
        model_check.read_sizes(netlist)


def test_missing_netlist_fails(tmp_path):
    assert model_check.main([str(tmp_path / "absent.spice"), "--out", str(tmp_path)]) == 1


def test_fatal_error_names_its_device():
    output = (CASES / "modelcheck_fatal_output.txt").read_text()
    assert model_check.judge(output) == [17]


def test_two_fatal_errors_in_either_order():
    block = ("Fatal error: detected during BSIM4v5.5.0 parameter checking for \n"
             "    model xd{0}:pshort_model.41 of device instance m.xd{0}.msky130_fd_pr__pfet_01v8\n")
    assert model_check.judge(block.format(2) + block.format(9) + "model_check_done\n") == [2, 9]
    assert model_check.judge(block.format(9) + block.format(2) + "model_check_done\n") == [9, 2]


def test_clean_run_passes():
    assert model_check.judge("Checking parameters\nmodel_check_done\nngspice-45 done\n") == []


def test_run_that_stopped_early_fails():
    with pytest.raises(model_check.CheckError):
        model_check.judge("Checking parameters for BSIM 4.5 model xd1:nshort_model.1\n")


def test_aborted_point_without_fatal_fails():
    with pytest.raises(model_check.CheckError):
        model_check.judge("op simulation(s) aborted\nmodel_check_done\n")


def test_fatal_error_without_device_fails():
    with pytest.raises(model_check.CheckError):
        model_check.judge("Fatal error: something\n\n\nmodel_check_done\n")


def test_known_bad_size_at_ss(tmp_path):
    # pfet_01v8 at 0.42/20 has no valid model at ss and 0 C (Pclm negative)
    bad = ("sky130_fd_pr__pfet_01v8", 0.42, 20.0, 1)
    good = ("sky130_fd_pr__nfet_01v8", 1.0, 1.0, 1)
    rejected = model_check.check_corner({bad, good}, "ss", 0, tmp_path, PDK_ROOT)
    assert rejected == [bad]
