"""Sizing, drawing and sign-off of a capless 1.8 V LDO for an SRAM periphery."""

__version__ = "0.1.0"
