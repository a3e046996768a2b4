import math

from rfmeas.errors import MeasurementError


def emit(name, value, digits=4):
    """Print a figure as 'name = value', the form the sign-off reads."""
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not a finite number ({value})")
    print(f"{name} = {value:.{digits}f}")
