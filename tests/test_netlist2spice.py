"""Tests of the Yosys JSON to SPICE subcircuit converter."""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from ingcap import netlist2spice

CASES = Path(__file__).parent / "cases" / "netlist2spice"
KIT = CASES / "kit.spice"
REPO = Path(__file__).resolve().parent.parent
PDK_KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def run(json_path, out, kit=KIT):
    return netlist2spice.main([str(json_path), str(kit), str(out)])


def tiny():
    return json.loads((CASES / "tiny.json").read_text())


def write(tmp_path, data, name="in.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


def converted(tmp_path, data, kit=KIT):
    out = tmp_path / "out.spice"
    assert run(write(tmp_path, data), out, kit) == 0
    return out.read_text().splitlines()


# CONVERSION

def test_tiny_gives_expected_lines(tmp_path):
    out = tmp_path / "out.spice"
    assert run(CASES / "tiny.json", out) == 0
    assert out.read_text() == (CASES / "tiny.expected.spice").read_text()


def test_pin_order_follows_kit_line(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT.read_text().replace(
        ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y",
        ".subckt sky130_fd_sc_hd__inv_1 Y VPWR VGND A VNB VPB"))
    lines = converted(tmp_path, tiny(), kit)
    assert "X2 Y VDD VSS N6 VSS VDD sky130_fd_sc_hd__inv_1" in lines


def test_bus_bits_named_by_index_left_to_right(tmp_path):
    data = tiny()
    mod = data["modules"]["tiny"]
    mod["ports"]["d"] = {"direction": "output", "bits": [7, 8, 9], "offset": 2}
    mod["ports"]["e"] = {"direction": "input", "bits": [10, 11], "upto": 1}
    mod["cells"]["u_inv"]["connections"]["A"] = [9]
    lines = converted(tmp_path, data)
    assert lines[1] == ".subckt tiny VDD VSS A B1 B0 Y D4 D3 D2 E0 E1"
    assert lines[3].startswith("X2 D4 ")


def test_named_internal_net_keeps_its_name(tmp_path):
    data = tiny()
    data["modules"]["tiny"]["netnames"]["mid"] = {"hide_name": 0, "bits": [6]}
    lines = converted(tmp_path, data)
    assert lines[2] == "X1 A B1 VSS VSS VDD VDD MID sky130_fd_sc_hd__nand2_1"


def test_unused_tie_output_gets_own_node(tmp_path):
    data = tiny()
    cells = data["modules"]["tiny"]["cells"]
    cells["tie"] = {"type": "sky130_fd_sc_hd__conb_1", "connections": {"HI": [12]}}
    cells["u_nand"]["connections"]["B"] = [12]
    lines = converted(tmp_path, data)
    assert "X3 VSS VSS VDD VDD N12 X3_LO sky130_fd_sc_hd__conb_1" in lines


def test_command_line(tmp_path):
    out = tmp_path / "out.spice"
    res = subprocess.run([sys.executable, "-m", "ingcap.netlist2spice",
                          str(CASES / "tiny.json"), str(KIT), str(out)],
                         cwd=REPO, capture_output=True, text=True)
    assert res.returncode == 0, res.stderr
    assert out.read_text() == (CASES / "tiny.expected.spice").read_text()


@pytest.mark.skipif(not PDK_KIT.exists(), reason="sky130 kit not installed")
def test_real_kit_port_order(tmp_path):
    kit = netlist2spice.read_kit(PDK_KIT)
    assert kit["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert kit["sky130_fd_sc_hd__sdfbbn_1"][-2:] == ["Q", "Q_N"]
    assert run(CASES / "tiny.json", tmp_path / "out.spice", PDK_KIT) == 0


# ERRORS

def fails(capsys, json_path, out, text, kit=KIT):
    assert run(json_path, out, kit) == 1
    err = capsys.readouterr().err
    assert err.startswith("netlist2spice: error:") and text in err, err
    assert not out.exists()


def test_missing_json(tmp_path, capsys):
    fails(capsys, tmp_path / "none.json", tmp_path / "out.spice", "cannot read netlist")


def test_missing_kit(tmp_path, capsys):
    fails(capsys, CASES / "tiny.json", tmp_path / "out.spice", "cannot read kit SPICE",
          kit=tmp_path / "none.spice")


def test_garbled_json(tmp_path, capsys):
    fails(capsys, CASES / "garbled.json", tmp_path / "out.spice", "is not valid JSON")


def test_truncated_json(tmp_path, capsys):
    fails(capsys, CASES / "truncated.json", tmp_path / "out.spice", "is not valid JSON")


def test_json_without_modules(tmp_path, capsys):
    fails(capsys, write(tmp_path, {"creator": "x"}), tmp_path / "out.spice", "no Yosys modules")


def test_json_with_wrong_structure(tmp_path, capsys):
    data = tiny()
    data["modules"]["tiny"]["ports"]["a"] = {"direction": "input"}
    fails(capsys, write(tmp_path, data), tmp_path / "out.spice", "is malformed")


def test_unknown_cell(tmp_path, capsys):
    fails(capsys, CASES / "unknown_cell.json", tmp_path / "out.spice",
          "type sky130_fd_sc_hd__inv_99 not found in the kit")


def test_unconnected_pin(tmp_path, capsys):
    data = tiny()
    del data["modules"]["tiny"]["cells"]["u_nand"]["connections"]["B"]
    fails(capsys, write(tmp_path, data), tmp_path / "out.spice", "pin B is unconnected")


def test_constant_on_cell_pin(tmp_path, capsys):
    data = tiny()
    data["modules"]["tiny"]["cells"]["u_nand"]["connections"]["B"] = ["1"]
    fails(capsys, write(tmp_path, data), tmp_path / "out.spice", "without a tie cell")


def test_pin_not_on_kit_cell(tmp_path, capsys):
    data = tiny()
    data["modules"]["tiny"]["cells"]["u_inv"]["connections"]["Z"] = [5]
    fails(capsys, write(tmp_path, data), tmp_path / "out.spice", "not on kit")


def test_two_ports_on_one_net(tmp_path, capsys):
    data = tiny()
    data["modules"]["tiny"]["ports"]["y"]["bits"] = [2]
    fails(capsys, write(tmp_path, data), tmp_path / "out.spice", "are the same net")


def test_command_line_error_exit(tmp_path):
    res = subprocess.run([sys.executable, "-m", "ingcap.netlist2spice",
                          str(CASES / "garbled.json"), str(KIT), str(tmp_path / "out.spice")],
                         cwd=REPO, capture_output=True, text=True)
    assert res.returncode == 1
    assert "not valid JSON" in res.stderr
