import numpy as np

FIRST_CLOCK = 21
LAST_CLOCK = 200


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


def model_error_pct(model_x1, transistor_x1, first=FIRST_CLOCK, last=LAST_CLOCK):
    """RMS of x1A over clocks first to last (counted from 1), model against transistors, in %.

    Both series hold one value of x1A for each path clock from the first,
    taken where path A has just integrated, over the same clocks and input.
    """
    series = []
    for name, values in (("model", model_x1), ("transistor", transistor_x1)):
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or values.size < last:
            raise ValueError(f"the {name} run holds {values.size} clocks of x1A, fewer than {last}")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"the {name} run holds values of x1A that are not finite")
        series.append(values[first - 1 : last])
    model, transistor = (rms(values) for values in series)
    if transistor <= 0:
        raise ValueError("x1A of the transistor run is zero throughout")
    return 100.0 * abs(model - transistor) / transistor
