"""Huixt lane: bench, measurement and model code."""
