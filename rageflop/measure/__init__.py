"""Benches and tables of one cell at one corner."""
