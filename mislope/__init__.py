"""Mislope channel measurements, bench drivers and model."""
