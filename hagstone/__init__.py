"""Measurement and bench support for hagstone-sram."""
