"""Error of the project's measurement code."""


class MeasureError(Exception):
    """A raw file or record that cannot give the figures of its bench."""
