class MeasureError(Exception):
    """An input that the measurement refuses, with a one-line reason."""
