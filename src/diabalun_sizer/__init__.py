"""Sizing, netlists and benches for the SG13G2 active baluns."""

__version__ = "0.1.0"
