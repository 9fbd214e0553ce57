"""Blocks built from ixant12 cells: structural netlists, their transistor counts,
and their Icarus runs on the cells' Verilog models."""
