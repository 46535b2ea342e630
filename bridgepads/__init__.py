"""Radiation-hardened pad-ring cells for IHP SG13G2."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CELLS = ("bp_schmitt", "bp_level_up", "bp_level_down", "bp_nonoverlap", "bp_pad_out_standard")
