class MeasureError(ValueError):
    """A record or a measurement that cannot give a figure."""
