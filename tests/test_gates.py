# ---------------------------------------------------------------------------
# test_gates.py  known answers and bad input for the gate netlister
# ---------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from r2r import gates

CASES = Path(__file__).resolve().parent / "cases"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

SMALL = (CASES / "gates_small.v").read_text()


def convert(verilog, library=None):
    cells = gates.read_cells(library or (CASES / "gates_cells.spice").read_text())
    return gates.spice_netlist(gates.parse_verilog(verilog), cells)


# ---------------------------------------------------------------- known answers

def test_small_case_gives_the_known_netlist(tmp_path):
    output = tmp_path / "gates_small.spice"
    assert gates.main([str(CASES / "gates_small.v"), str(CASES / "gates_cells.spice"), str(output)]) == 0
    assert output.read_text() == (CASES / "gates_small.spice").read_text()


def test_subcircuit_keeps_the_port_order_of_the_driver():
    header = next(line for line in convert(SMALL).splitlines() if line.startswith(".subckt r2r_ctrl"))
    assert header.split()[2:] == ["vdd", "vss", "clk", "rst_n", "gain1", "gain0", "sel2", "sel1", "sel0"]


def test_kit_flop_pins_follow_the_kit_order():
    text = convert(SMALL, KIT_CELLS.read_text())
    flop = next(line for line in text.splitlines() if line.endswith("sky130_fd_sc_hd__dfrtp_1") and line.startswith("x"))
    # kit order: CLK D RESET_B VGND VNB VPB VPWR Q
    assert flop.split()[1:-1] == ["clk", "n__0_", "rst_n", "vss", "vss", "vdd", "vdd", "n_held_0_"]
    assert ".subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q" in text


def test_swapped_bits_move_the_nodes():
    swapped = SMALL.replace(".A(gain[0])", ".A(gain[9])").replace(".A(gain[1])", ".A(gain[0])").replace(".A(gain[9])", ".A(gain[1])")
    lines = convert(swapped).splitlines()
    assert "x_1_ gain1 vss vss vdd vdd n__0_ sky130_fd_sc_hd__inv_1" in lines
    assert "xoutput2 gain0 vss vss vdd vdd n_stage_1_ sky130_fd_sc_hd__buf_1" in lines


def test_only_used_cells_are_copied():
    text = convert(SMALL)
    assert "sky130_fd_sc_hd__nand2_1" not in text
    assert "fill_1" not in text and "tapvpwrvgnd" not in text and "decap_3" not in text


# ---------------------------------------------------------------- bad input

@pytest.mark.parametrize("change, message", [
    (("endmodule", ""), "without endmodule"),
    ((".Y(_0_));", ".Y(_9_));"), "not declared"),
    (("sky130_fd_sc_hd__inv_1 _1_", "sky130_fd_sc_hd__xor9_1 _1_"), "not in the cell library"),
    ((".A(gain[0])", ".B(gain[0])"), "has no pin B"),
    ((".A(gain[0])", ".A(1'b0)"), "tie cells"),
    ((".A(gain[1])", ".A(gain[2])"), "not declared"),
    ((" output [2:0] sel;", " output [1:0] sel;"), "ports"),
    (("module r2r_ctrl", "module other"), "is not r2r_ctrl"),
    ((".RESET_B(rst_n),", ".RESET_B(rst_n) .VPWR(vdd),"), "expected ',' or"),
    (("endmodule", "assign sel[0] = clk;\nendmodule"), "assign"),
])
def test_garbled_netlist_fails(change, message):
    old, new = change
    assert old in SMALL
    with pytest.raises(gates.GatesError, match=message):
        convert(SMALL.replace(old, new))


def test_stray_characters_fail():
    with pytest.raises(gates.GatesError, match="cannot read"):
        convert(SMALL.replace("wire _0_;", "wire _0_; @"))


def test_library_without_cells_fails():
    with pytest.raises(gates.GatesError, match="no .subckt"):
        gates.read_cells("* nothing here\n")


def test_unterminated_cell_fails():
    with pytest.raises(gates.GatesError, match="no .ends"):
        gates.read_cells(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 VGND A Y VNB n w=1 l=1\n")


def test_missing_files_fail(tmp_path, capsys):
    output = tmp_path / "out.spice"
    assert gates.main([str(tmp_path / "none.v"), str(CASES / "gates_cells.spice"), str(output)]) == 1
    assert "no netlist" in capsys.readouterr().err
    assert gates.main([str(CASES / "gates_small.v"), str(tmp_path / "none.spice"), str(output)]) == 1
    assert "no cell library" in capsys.readouterr().err
    assert not output.exists()
