# ============================================================================
# test_logic_netlist.py
# Checks of the Yosys to SPICE cell netlist writer
# ============================================================================

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT        = Path(__file__).resolve().parent.parent
WRITER      = ROOT / "tools" / "logic_netlist.py"
SYNTH       = ROOT / "rtl" / "synth.tcl"
SMALL       = ROOT / "tests" / "cases" / "tick_ready_small_cells.json"
SMALL_PORTS = "clock,data,reset_n,enable,q,y"
TICK_PORTS  = "osc,pd,rst_n,clk,clk_ok,osc_pd"
RUN_TIMEOUT = 120

# Pin orders as printed on the .subckt lines of the kit cell file
KIT_ORDER = {
    "sg13g2_dfrbp_1":  ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"],
    "sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"],
    "sg13g2_nand3_1":  ["Y", "A", "B", "C", "VDD", "VSS"],
    "sg13g2_tiehi":    ["L_HI", "VDD", "VSS"],
}

# Clock gate and latches of tick_ready
GATE_ORDER = {
    "sg13g2_lgcp_1":  ["GCLK", "CLK", "GATE", "VDD", "VSS"],
    "sg13g2_dlhq_1":  ["Q", "D", "GATE", "VDD", "VSS"],
    "sg13g2_dlhrq_1": ["Q", "D", "GATE", "RESET_B", "VDD", "VSS"],
}


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit_cells_path():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    path = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        pytest.fail(f"kit cell file {path} is missing")
    return path


def run_writer(netlist, output, ports, *extra):
    return subprocess.run(
        [sys.executable, str(WRITER), str(netlist), str(output), "--ports", ports, *extra],
        capture_output=True, text=True, timeout=RUN_TIMEOUT)


def instance_lines(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def subckt_line(text):
    lines = [line.split() for line in text.splitlines() if line.startswith(".subckt")]
    assert len(lines) == 1, text
    return lines[0]


def kit_subckt_pins(path, cell):
    for line in path.read_text(errors="replace").splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    pytest.fail(f"{cell} not found in {path}")


def write_variant(tmp_path, change):
    design = json.loads(SMALL.read_text())
    change(design["modules"]["small_cells"])
    path = tmp_path / "variant.json"
    path.write_text(json.dumps(design))
    return path


def expect_failure(result, *words):
    assert result.returncode != 0, result.stdout
    assert "logic_netlist: error:" in result.stderr
    for word in words:
        assert word in result.stderr, result.stderr
    assert "Traceback" not in result.stderr


# ----------------------------------------------------------------------------
# Small netlist
# ----------------------------------------------------------------------------

def test_kit_orders_are_current(kit_cells_path):
    for cell, pins in {**KIT_ORDER, **GATE_ORDER}.items():
        assert kit_subckt_pins(kit_cells_path, cell) == pins, cell


def test_small_netlist_lines(tmp_path, kit_cells_path):
    output = tmp_path / "small.spice"
    result = run_writer(SMALL, output, SMALL_PORTS)
    assert result.returncode == 0, result.stderr
    text = output.read_text()

    assert subckt_line(text) == [".subckt", "small_cells", *SMALL_PORTS.split(","), "VDD", "VSS"]
    lines = {fields[-1]: fields[1:-1] for fields in instance_lines(text)}
    assert sorted(lines) == sorted(KIT_ORDER)

    flop = lines["sg13g2_dfrbp_1"]
    assert flop[0] == "q"
    assert flop[1].startswith("nc_")
    assert flop[2:] == ["clock", "data", "reset_n", "VDD", "VSS"]

    assert lines["sg13g2_nand3_1"] == ["y", "q", "enable", "held", "VDD", "VSS"]
    assert lines["sg13g2_tiehi"] == ["tie_hi", "VDD", "VSS"]
    assert lines["sg13g2_dfrbpq_1"] == ["held", "clock", "tie_hi", "reset_n", "VDD", "VSS"]


def test_swapped_pin_changes_line(tmp_path):
    def swap(module):
        connections = module["cells"]["capture"]["connections"]
        connections["CLK"], connections["D"] = connections["D"], connections["CLK"]

    output = tmp_path / "swapped.spice"
    result = run_writer(write_variant(tmp_path, swap), output, SMALL_PORTS)
    assert result.returncode == 0, result.stderr
    flop = [fields for fields in instance_lines(output.read_text())
            if fields[-1] == "sg13g2_dfrbp_1"][0]
    assert flop[3:6] == ["data", "clock", "reset_n"]


def test_clock_gate_and_latches_in_kit_order(tmp_path):
    # GCLK drives a new port bit, so a swap of GCLK and CLK would put the
    # clock port first
    def add_gate_cells(module):
        module["ports"]["gated"] = {"direction": "output", "bits": [20]}
        module["cells"]["clock_gate"] = {
            "type": "sg13g2_lgcp_1",
            "connections": {"CLK": [3], "GATE": [6], "GCLK": [20]},
        }
        module["cells"]["park"] = {
            "type": "sg13g2_dlhrq_1",
            "connections": {"D": ["1"], "GATE": [6], "Q": [21], "RESET_B": [5]},
        }
        module["cells"]["open"] = {
            "type": "sg13g2_dlhq_1",
            "connections": {"D": [21], "GATE": [3], "Q": [22]},
        }

    output = tmp_path / "gate.spice"
    result = run_writer(write_variant(tmp_path, add_gate_cells), output, SMALL_PORTS + ",gated")
    assert result.returncode == 0, result.stderr
    lines = {fields[-1]: fields[1:-1] for fields in instance_lines(output.read_text())}

    assert lines["sg13g2_lgcp_1"] == ["gated", "clock", "enable", "VDD", "VSS"]
    park = lines["sg13g2_dlhrq_1"]
    assert park[1:] == ["tie_hi", "enable", "reset_n", "VDD", "VSS"]
    assert lines["sg13g2_dlhq_1"][1:] == [park[0], "clock", "VDD", "VSS"]
    assert park[0] not in ("tie_hi", "enable", "reset_n", "clock")


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_missing_cell_fails(tmp_path):
    def rename(module):
        module["cells"]["gate"]["type"] = "sg13g2_nokit_1"

    output = tmp_path / "missing.spice"
    result = run_writer(write_variant(tmp_path, rename), output, SMALL_PORTS)
    expect_failure(result, "sg13g2_nokit_1", "not in the kit")
    assert not output.exists()


def test_unknown_pin_fails(tmp_path):
    def rename_pin(module):
        connections = module["cells"]["gate"]["connections"]
        connections["E"] = connections.pop("C")

    result = run_writer(write_variant(tmp_path, rename_pin), tmp_path / "pin.spice", SMALL_PORTS)
    expect_failure(result, "cannot place pin E")


def test_open_input_fails(tmp_path):
    def drop_pin(module):
        del module["cells"]["gate"]["connections"]["C"]

    result = run_writer(write_variant(tmp_path, drop_pin), tmp_path / "open.spice", SMALL_PORTS)
    expect_failure(result, "cannot place pin C")


def test_garbled_input_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text(SMALL.read_text()[: len(SMALL.read_text()) // 2])
    result = run_writer(garbled, tmp_path / "garbled.spice", SMALL_PORTS)
    expect_failure(result, "not valid JSON")


def test_unreadable_input_fails(tmp_path):
    result = run_writer(tmp_path / "absent.json", tmp_path / "absent.spice", SMALL_PORTS)
    expect_failure(result, "cannot read netlist")


def test_wrong_kit_fails(tmp_path):
    cells = tmp_path / "nokit" / "sg13g2_stdcell.spice"
    result = run_writer(SMALL, tmp_path / "kit.spice", SMALL_PORTS, "--cells", str(cells))
    expect_failure(result, "cannot read kit cell file")


def test_port_list_mismatch_fails(tmp_path):
    result = run_writer(SMALL, tmp_path / "ports.spice", "clock,data,reset_n,q,y")
    expect_failure(result, "does not match")


# ----------------------------------------------------------------------------
# tick_ready flow
# ----------------------------------------------------------------------------

def test_tick_ready_flow(tmp_path, kit_cells_path):
    yosys = shutil.which("yosys")
    if yosys is None:
        pytest.fail("yosys is not on PATH")

    environment = dict(os.environ, TMPDIR="/tmp", LOGIC_DIR=str(tmp_path))
    result = subprocess.run([yosys, "-q", "-c", str(SYNTH)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=RUN_TIMEOUT)
    assert result.returncode == 0, result.stdout + result.stderr

    output = tmp_path / "tick_ready.spice"
    result = run_writer(tmp_path / "tick_ready.json", output, TICK_PORTS)
    assert result.returncode == 0, result.stderr
    text = output.read_text()

    assert subckt_line(text) == [".subckt", "tick_ready", *TICK_PORTS.split(","), "VDD", "VSS"]
    lines = instance_lines(text)
    assert lines
    for fields in lines:
        pins = kit_subckt_pins(kit_cells_path, fields[-1])
        assert len(fields) - 2 == len(pins), fields
        assert fields[-3:-1] == ["VDD", "VSS"], fields
    assert any(fields[-1] == "sg13g2_tiehi" for fields in lines)

    # The clock leaves through the kit's gate, and the park latch has its
    # clear on RESET_B
    by_cell = {}
    for fields in lines:
        by_cell.setdefault(fields[-1], []).append(fields[1:-1])
    assert by_cell["sg13g2_lgcp_1"] == [["clk", "osc", "clock_enable", "VDD", "VSS"]]
    assert by_cell["sg13g2_dlhrq_1"] == [["osc_pd", "tie_hi", "park_set", "park_clear_n", "VDD", "VSS"]]
    assert len(by_cell["sg13g2_dlhq_1"]) == 1
    assert by_cell["sg13g2_dlhq_1"][0][0] == "reset_park"
    # every cell here has its output first
    drivers = [fields[-1] for fields in lines if fields[1] in ("clk", "osc_pd")]
    assert sorted(drivers) == ["sg13g2_dlhrq_1", "sg13g2_lgcp_1"]
