"""Analog layout primitives drawn from one description on sky130A and ihp-sg13g2."""

__version__ = "0.1.0"
