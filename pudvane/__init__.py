"""Measurement code of the Pudvane slicer's benches."""
