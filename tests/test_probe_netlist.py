# ============================================================================
# test_probe_netlist.py   Loop-break copies of block netlists
# ============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import probe_netlist  # noqa: E402

NETLIST = """** sch_path: amp.sch
.subckt amp vdd vss iop ion outp outn
XMINP stage_p iop tail vss sky130_fd_pr__nfet_01v8_lvt L=3 W=10
+ ad=1 as=1
XMINN stage_n ion tail vss sky130_fd_pr__nfet_01v8_lvt L=3 W=10
XRD outp iop vss sky130_fd_pr__res_high_po_0p35 L=25
.ends
.subckt other a b
XMINP a b a b sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
"""


def test_gates_move_to_new_ports():
    copy = probe_netlist.probe_copy(NETLIST, "amp", "amp_probe",
                                    [("XMINP", 2, "probe_p"), ("XMINN", 2, "probe_n")])
    lines = copy.splitlines()
    assert lines[0] == ".subckt amp_probe vdd vss iop ion outp outn probe_p probe_n"
    assert lines[1].split()[:5] == ["XMINP", "stage_p", "probe_p", "tail", "vss"]
    assert lines[2] == "+ ad=1 as=1"
    assert lines[3].split()[2] == "probe_n"
    assert lines[4].split()[1:3] == ["outp", "iop"]
    assert lines[-1] == ".ends"
    assert "other" not in copy


def test_shared_port_and_exposed_net():
    copy = probe_netlist.probe_copy(NETLIST, "amp", "amp_probe",
                                    [("XMINP", 2, "probe"), ("XMINN", 2, "probe")],
                                    expose=["tail"])
    lines = copy.splitlines()
    assert lines[0] == ".subckt amp_probe vdd vss iop ion outp outn tail probe"
    assert lines[1].split()[2] == "probe"
    assert lines[3].split()[2] == "probe"


def test_missing_exposed_net_fails():
    with pytest.raises(probe_netlist.ProbeError, match="not in amp"):
        probe_netlist.probe_copy(NETLIST, "amp", "amp_probe", [("XMINP", 2, "p")], expose=["nothere"])


def test_drain_terminal_moves():
    copy = probe_netlist.probe_copy(NETLIST, "amp", "amp_probe", [("XRD", 2, "probe_r")])
    assert "XRD outp probe_r vss" in copy


@pytest.mark.parametrize("moves, message", [
    ([("XMISSING", 2, "p")], "not found"),
    ([("XMINP", 9, "p")], "no terminal"),
    ([("XMINP", 2, "iop")], "already exists"),
    ([("XMINP", 2, "p"), ("XMINP", 3, "q")], "moved twice"),
    ([("XRD", 4, "p")], "no terminal"),
])
def test_bad_moves_fail(moves, message):
    with pytest.raises(probe_netlist.ProbeError, match=message):
        probe_netlist.probe_copy(NETLIST, "amp", "amp_probe", moves)


@pytest.mark.parametrize("netlist, message", [
    ("", "no subcircuit"),
    (NETLIST.replace(".subckt amp ", ".subckt amq "), "no subcircuit"),
    (NETLIST.split(".ends")[0], "no .ends"),
    (NETLIST + NETLIST, "defined twice"),
])
def test_bad_netlists_fail(netlist, message):
    with pytest.raises(probe_netlist.ProbeError, match=message):
        probe_netlist.probe_copy(netlist, "amp", "amp_probe", [("XMINP", 2, "p")])


@pytest.mark.parametrize("text", ["XMINP", "XMINP:x=p", "XMINP:2", ":2=p"])
def test_garbled_moves_fail(text):
    with pytest.raises(probe_netlist.ProbeError):
        probe_netlist.parse_move(text)


def test_command_writes_copy(tmp_path):
    source = tmp_path / "amp.spice"
    source.write_text(NETLIST)
    output = tmp_path / "amp_probe.spice"
    assert probe_netlist.main([str(source), "amp", "amp_probe", str(output), "XMINP:2=probe_p"]) == 0
    assert ".subckt amp_probe vdd vss iop ion outp outn probe_p" in output.read_text()
    assert probe_netlist.main([str(source), "amp", "amp_probe", str(output), "XNONE:2=p"]) == 1


def test_output_folder_that_does_not_exist_fails(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text(".subckt block a b\nXM1 a b a a sky130_fd_pr__nfet_01v8 L=1 W=1\n.ends\n")
    assert probe_netlist.main([str(netlist), "block", "block_probe", str(tmp_path / "absent" / "out.spice"),
                               "XM1:2=b_gate"]) == 1


SHARED = """.subckt bias vdd vss out
XM1 nref gref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1
XM2 out gref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1
XM3 fd nref gref gref sky130_fd_pr__pfet_01v8_lvt L=1 W=4
XC1 gref vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XM4 gref gref vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1
.ends
"""


def test_every_gate_on_a_shared_line_moves():
    copy = probe_netlist.probe_copy(SHARED, "bias", "bias_probe", [], ["gref"], [("gref", "gref_gate")])
    lines = copy.splitlines()
    assert lines[0] == ".subckt bias_probe vdd vss out gref gref_gate"
    assert lines[1].split()[2] == "gref_gate"
    assert lines[2].split()[2] == "gref_gate"
    # the follower's source and body and the capacitor stay on the line
    assert lines[3].split()[3:5] == ["gref", "gref"]
    assert lines[4].split()[1] == "gref"
    # a diode on the line keeps its gate
    assert lines[5].split()[1:3] == ["gref", "gref"]


def test_gate_net_with_no_transistor_fails():
    with pytest.raises(probe_netlist.ProbeError, match="no transistor gate"):
        probe_netlist.probe_copy(SHARED, "bias", "bias_probe", [], (), [("fd", "fd_gate")])
