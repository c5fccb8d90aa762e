"""Sequencer netlist writer"""

import json
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "seq_netlist.py"
CASES = ROOT / "tests" / "cases"
CELLS = CASES / "seq_netlist_cells.spice"


def run(json_path, output, *extra):
    command = [sys.executable, str(SCRIPT), str(json_path), str(output), "--cells", str(CELLS), *extra]
    print("running", " ".join(command[1:]))
    return subprocess.run(command, capture_output=True, text=True)


def test_known_netlist(tmp_path):
    output = tmp_path / "small.spice"
    result = run(CASES / "seq_netlist_small.json", output, "--top", "small")
    assert result.returncode == 0, result.stderr
    expected = (CASES / "seq_netlist_small.spice").read_text()
    assert output.read_text() == expected


def test_missing_input_fails(tmp_path):
    output = tmp_path / "missing.spice"
    result = run(tmp_path / "absent.json", output, "--top", "small")
    assert result.returncode != 0
    assert "cannot read Yosys netlist" in result.stderr
    assert not output.exists()


def test_garbled_input_fails(tmp_path):
    output = tmp_path / "garbled.spice"
    result = run(CASES / "seq_netlist_garbled.json", output, "--top", "small")
    assert result.returncode != 0
    assert "not valid JSON" in result.stderr
    assert not output.exists()


def test_unknown_cell_fails(tmp_path):
    source = (CASES / "seq_netlist_small.json").read_text()
    broken = tmp_path / "unknown.json"
    broken.write_text(source.replace("sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__and2_9"))
    result = run(broken, tmp_path / "unknown.spice", "--top", "small")
    assert result.returncode != 0
    assert "sky130_fd_sc_hd__and2_9" in result.stderr


def test_wrong_interface_fails(tmp_path):
    source = (CASES / "seq_netlist_small.json").read_text()
    renamed = tmp_path / "renamed.json"
    renamed.write_text(source.replace('"small"', '"kazmon_seq"'))
    result = run(renamed, tmp_path / "renamed.spice")
    assert result.returncode != 0
    assert "expected clk rst_n" in result.stderr


def test_tie_cell_without_pin_directions(tmp_path):
    design = json.loads((CASES / "seq_netlist_small.json").read_text())
    del design["modules"]["small"]["cells"]["u_tie"]["port_directions"]
    bare = tmp_path / "bare.json"
    bare.write_text(json.dumps(design))
    output = tmp_path / "bare.spice"
    result = run(bare, output, "--top", "small")
    assert result.returncode == 0, result.stderr
    expected = (CASES / "seq_netlist_small.spice").read_text().replace("seq_netlist_small.json", "bare.json")
    assert output.read_text() == expected


def test_unconnected_gate_input_fails(tmp_path):
    design = json.loads((CASES / "seq_netlist_small.json").read_text())
    del design["modules"]["small"]["cells"]["u_first"]["connections"]["A"]
    broken = tmp_path / "open.json"
    broken.write_text(json.dumps(design))
    result = run(broken, tmp_path / "open.spice", "--top", "small")
    assert result.returncode != 0
    assert "input pin A of u_first" in result.stderr
