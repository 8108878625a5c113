"""Leaf cells, one file each. Each function returns the schematic as a Cell."""
from .unit_cell import unit_cell
from .dummy_cell import dummy_cell
from .bias_cell import bias_cell
from .bias_ref import bias_ref
from .resbias_ref import resbias_ref
from .stab_cell import stab_cell
from .decap_cell import decap_cell

__all__ = ["unit_cell", "dummy_cell", "bias_cell", "bias_ref", "resbias_ref", "stab_cell", "decap_cell"]
