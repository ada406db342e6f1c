"""Matched device arrays on IHP SG13G2, drawn from the kit's SG13_dev PCells."""

__version__ = "0.1.0"
