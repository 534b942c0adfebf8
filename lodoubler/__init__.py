"""Measurements of the LO frequency doubler's testbench records."""
