"""Sizing of SG13G2 reference and bias cells."""

__version__ = "0.1.0"
