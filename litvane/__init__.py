"""Measurement and stimulus helpers for the Litvane receive VGA."""
