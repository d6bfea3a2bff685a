"""Measurements of tenor-lband's benches."""
