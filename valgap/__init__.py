"""Measurement code for the Valgap bandgap reference benches."""


class Error(Exception):
    """A figure that cannot be measured from the data at hand."""
