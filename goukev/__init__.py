"""Measurements of the goukev channel's benches."""
