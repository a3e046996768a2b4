class MeasurementError(ValueError):
    """A simulator output file or a measurement input cannot give a figure."""
