import pytest

from thermo import gates

LIBRARY = """
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""


def netlist(cells):
    return {"modules": {"top": {
        "ports": {"clk": {"direction": "input", "bits": [2]}, "rst_n": {"direction": "input", "bits": [3]},
                  "count": {"direction": "output", "bits": [4, 5]}},
        "cells": cells}}}


FLOP = {"type": "sg13g2_dfrbpq_1", "connections": {"Q": [4], "CLK": [2], "D": [6], "RESET_B": [3]}}
INVERTER = {"type": "sg13g2_inv_1", "connections": {"Y": [6], "A": [4]}}


def test_pins_in_the_kit_order_and_buses_most_significant_first(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(LIBRARY)
    text, counts = gates.subcircuit(netlist({"b": INVERTER, "a": FLOP}), top="top", library=library)
    lines = text.splitlines()
    assert lines[0] == ".subckt top clk rst_n count1 count0 VDD VSS"
    assert "x0 count0 clk n6 rst_n VDD VSS sg13g2_dfrbpq_1" in lines
    assert "x1 n6 count0 VDD VSS sg13g2_inv_1" in lines
    assert counts == {"sg13g2_dfrbpq_1": 1, "sg13g2_inv_1": 1}
    assert gates.flip_flops(counts) == 1


def test_a_cell_missing_from_the_kit_fails(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(LIBRARY)
    with pytest.raises(RuntimeError):
        gates.subcircuit(netlist({"a": {"type": "sg13g2_nokit_1", "connections": {}}}), top="top", library=library)


def test_an_unconnected_or_constant_pin_fails(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(LIBRARY)
    with pytest.raises(RuntimeError):
        gates.subcircuit(netlist({"a": {"type": "sg13g2_inv_1", "connections": {"Y": [6]}}}), top="top", library=library)
    with pytest.raises(RuntimeError):
        gates.subcircuit(netlist({"a": {"type": "sg13g2_inv_1", "connections": {"Y": [6], "A": ["1"]}}}), top="top",
                         library=library)
