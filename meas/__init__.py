"""Measurement and bench-generation code of the NEWT benches."""
