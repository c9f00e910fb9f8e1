# SPICE subcircuits from parameter objects

from .blocks.netlist import write
from .primitives.netlist import fet_lines, number, subcircuit

__all__ = ["fet_lines", "number", "subcircuit", "write"]
