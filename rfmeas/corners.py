import math
import numbers

from rfmeas.errors import MeasurementError


def worst(values, kind):
    """Worst corner of a figure, as (corner, value).

    kind is 'min' when the limit is a minimum (the lowest value is worst) and
    'max' when the limit is a maximum (the highest value is worst).
    """
    if kind not in ("min", "max"):
        raise MeasurementError(f"kind must be 'min' or 'max', got {kind!r}")
    if not values:
        raise MeasurementError("no corner values")
    for corner, value in values.items():
        real = isinstance(value, numbers.Real) and not isinstance(value, bool)
        if not real or not math.isfinite(value):
            raise MeasurementError(f"corner {corner} has no valid value ({value!r})")
    pick = min if kind == "min" else max
    corner = pick(values, key=values.get)
    return corner, values[corner]
