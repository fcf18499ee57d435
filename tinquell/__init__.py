"""Tinquell photon-counting channel: measurements, sizing tables and the channel model."""
