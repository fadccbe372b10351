"""The 8-bit adder slice: reference model, structural netlist, placement."""
