"""Sizer for gated-hold latched comparators on IHP SG13G2."""

__version__ = "0.1.0"


class Error(Exception):
    """An error of the model that the command reports in one line."""
